# Figures at two maximum steps

import os
import re
import subprocess
from pathlib import Path

import pytest

import helpers

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "compare_step.py"
compare_step = helpers.load_module(SCRIPT)


def run_folder(root, step, text, post=None, bench="bridge", corner="tt"):
    """A signoff sim output folder holding one run whose log is the text given."""
    folder = root / step / "spec" / bench / f"{corner}_tmax_{step}"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)
    if post is not None:
        (folder / "post.log").write_text(post)
    return root / step


def out_folder(root, step, figures, post=None, bench="bridge", corner="tt"):
    """A signoff sim output folder with one run whose log prints figures as ngspice's measures do."""
    text = "".join(f"{name:20}= {value:e} from= 1e-6 to= 2e-6\n" for name, value in figures.items())
    post = None if post is None else "".join(f"{name} = {value}\n" for name, value in post.items())
    return run_folder(root, step, text, post, bench, corner)


def script(fine, coarse):
    done = helpers.run_script(SCRIPT, fine, coarse)
    print(done.stdout + done.stderr)
    return done


def assert_problem(done, figure, words):
    """The script failed and named the run, the figure and what is wrong with it."""
    assert done.returncode == 1, "the script passed a figure that cannot be compared"
    pattern = rf"(?m)^compare_step: error: bridge/tt: {figure} {words}"
    assert re.search(pattern, done.stderr), f"no error names bridge/tt and {figure} ({words}): {done.stderr}"


@pytest.mark.parametrize("name, fine, coarse, agrees", [
    ("pce_pct", 79.68, 79.49, True),
    ("pce_pct", 79.68, 79.47, False),
    ("pce_pct", 79.47, 79.68, False),
    ("vdc_min_v", 3.1848, 3.1897, True),
    ("vdc_min_v", 3.1848, 3.1899, False),
    ("toff1_ns", 0.27, 0.46, True),
    ("toff1_ns", 0.27, -0.21, False),
    ("por_margin_mv", 110.8, 115.7, True),
    ("por_margin_mv", 115.9, 110.8, False),
    ("enable_us", 1.2051, 1.2053, True),
    ("enable_us", 1.2051, 1.2054, False),
    ("rdy_rises", 3, 3, True),
    ("rdy_rises", 3, 4, False),
    ("rdy_rises", 4, 3, False),
])
def test_each_kind_just_inside_and_past_its_limit(tmp_path, name, fine, coarse, agrees):
    rows, problems = compare_step.compare(out_folder(tmp_path, "0.1n", {name: fine}),
                                          out_folder(tmp_path, "0.5n", {name: coarse}))
    print(rows, problems)
    assert not problems
    assert [row.figure for row in rows] == [name]
    assert rows[0].agrees is agrees


def test_post_figures_count_and_others_are_named(tmp_path):
    fine = out_folder(tmp_path, "0.1n", {"vdc_mean": 3.4, "pce_pct": 80}, post={"model_error_pct": 4.5})
    coarse = out_folder(tmp_path, "0.5n", {"vdc_mean": 3.0, "pce_pct": 80}, post={"model_error_pct": 4.9})
    rows, problems = compare_step.compare(fine, coarse)
    print(rows, problems)
    assert not problems
    assert {row.figure: row.agrees for row in rows if row.agrees is not None} == {"model_error_pct": False,
                                                                                  "pce_pct": True}
    assert [row.figure for row in rows if row.agrees is None] == ["vdc_mean"]


def test_script_fails_when_a_figure_differs(tmp_path):
    fine = out_folder(tmp_path, "0.1n", {"pce_pct": 80})
    coarse = out_folder(tmp_path, "0.5n", {"pce_pct": 79})
    done = script(fine, coarse)
    assert done.returncode == 1 and "0 of 1 figures agree" in done.stdout


def test_uncovered_figures_are_named_with_both_values(tmp_path):
    # RDY's rises are a count and must be equal; the others have no tolerance in the rule
    fine = out_folder(tmp_path, "0.1n", {"pce_pct": 80, "vdc_mean": 3.4, "rbare_n_ohm": 10.0},
                      post={"rdy_rises": 2, "model_iloss_ua": 12.5})
    coarse = out_folder(tmp_path, "0.5n", {"pce_pct": 80.1, "vdc_mean": 3.1, "rbare_n_ohm": 10.5},
                        post={"rdy_rises": 2, "model_iloss_ua": 19.25})
    done = script(fine, coarse)
    assert done.returncode == 0, done.stderr
    for name, first, second in [("vdc_mean", "3.4", "3.1"), ("rbare_n_ohm", "10", "10.5"),
                                ("model_iloss_ua", "12.5", "19.25")]:
        assert re.search(rf"(?m)^bridge/tt +{name} +{first} +{second} .*not covered by the rule$", done.stdout), name
    assert re.search(r"(?m)^bridge/tt +rdy_rises +2 +2 .*agrees$", done.stdout)
    assert "2 of 2 figures agree, 3 more are not covered by the rule, 0 errors" in done.stdout


def test_mode_hold_beside_the_bridge(tmp_path):
    # mode_hold prints currents and its intermediate measures only, none of which the rule covers
    hold = {"iac2_sq": 1.6e2, "iac2_ua": 12.6, "ictl": -3.1e-6, "ictl_ua": 3.1}
    for step, pce in (("0.1n", 79.5), ("0.5n", 79.4)):
        out_folder(tmp_path, step, {"pce_pct": pce})
        out_folder(tmp_path, step, hold | {"iac2_ua": 12.6 if step == "0.1n" else 14.0}, bench="mode_hold",
                   corner="tt_mode_1")
    done = script(tmp_path / "0.1n", tmp_path / "0.5n")
    assert done.returncode == 0, done.stderr
    for name in hold:
        assert re.search(rf"(?m)^mode_hold/tt_mode_1 +{name} .*not covered by the rule$", done.stdout), name
    assert re.search(r"(?m)^mode_hold/tt_mode_1 +iac2_ua +12.6 +14 ", done.stdout)
    assert "1 of 1 figures agree, 4 more are not covered by the rule" in done.stdout


@pytest.mark.parametrize("form", ["equals_failed", "meas_failed", "error_measure"])
@pytest.mark.parametrize("failing", ["fine", "coarse"])
def test_failed_figure_against_a_number_fails(tmp_path, form, failing):
    failed = {
        "equals_failed": "toff1_ns            =   failed\n",
        "meas_failed": " .meas tran toff1_ns trig v(dac1) val=0 fall=1 targ v(dg1) val=0 rise=1 failed!\n",
        "error_measure": "Error: measure  toff1_ns  trig(TARG) : out of interval\n",
    }[form]
    good = "pce_pct             =  7.950000e+01\ntoff1_ns            =  5.000000e+00\n"
    bad = "pce_pct             =  7.950000e+01\n" + failed
    texts = (bad, good) if failing == "fine" else (good, bad)
    print(f"toff1_ns failed ({form}) at the {failing} step")
    done = script(run_folder(tmp_path, "0.1n", texts[0]), run_folder(tmp_path, "0.5n", texts[1]))
    assert_problem(done, "toff1_ns", "is printed as failed")
    step = "0.1n" if failing == "fine" else "0.5n"
    assert f"tt_tmax_{step}" in done.stderr


def test_failed_measure_in_a_real_ngspice_log(tmp_path):
    # The fine run's target level is never reached, so ngspice prints its own failure lines
    deck = """Failed measure probe
V1 a 0 sin(0 1 1meg)
R1 a 0 1k
.tran 1n 3u
.meas tran toff1 trig v(a) val=0.5 rise=1 targ v(a) val={level} rise=1
.meas tran toff1_ns param='1e9*toff1'
.meas tran vpeak_v max v(a)
.control
run
quit
.endc
.end
"""
    outs = []
    for step, level in (("0.1n", 2), ("0.5n", 0.9)):
        folder = tmp_path / "decks" / step
        folder.mkdir(parents=True)
        (folder / "probe.sp").write_text(deck.format(level=level))
        done = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=folder, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL, timeout=60, env=os.environ | {"OMP_NUM_THREADS": "1"})
        print(f"ngspice at target {level} V -> exit {done.returncode}")
        outs.append(run_folder(tmp_path, step, done.stdout + done.stderr))
    done = script(*outs)
    assert_problem(done, "toff1_ns", "is printed as failed")
    assert_problem(done, "toff1", "is printed as failed")
    assert re.search(r"(?m)^bridge/tt +vpeak_v .*agrees$", done.stdout)


@pytest.mark.parametrize("values", [(3.1848, 4.1848), (3.1848, 3.1848)], ids=["apart", "equal"])
@pytest.mark.parametrize("where", ["run_log", "run_and_post"])
@pytest.mark.parametrize("repeated", ["fine", "coarse"])
def test_repeated_figure_fails(tmp_path, repeated, where, values):
    print(f"vdc_min_v printed as {values} at the {repeated} step ({where})")
    once = {"pce_pct": 80, "vdc_min_v": values[0]}
    twice = {"vdc_min_v": values[1]}
    if where == "run_log":
        text = "".join(f"{name:20}= {value:e}\n" for name, value in [*once.items(), *twice.items()])
        folder = run_folder(tmp_path, "0.1n" if repeated == "fine" else "0.5n", text)
    else:
        folder = out_folder(tmp_path, "0.1n" if repeated == "fine" else "0.5n", once, post=twice)
    other = out_folder(tmp_path, "0.5n" if repeated == "fine" else "0.1n", once)
    done = script(*((folder, other) if repeated == "fine" else (other, folder)))
    assert_problem(done, "vdc_min_v", "is printed 2 times")


@pytest.mark.parametrize("name", ["vdc_min_v", "vdc_mean"])
@pytest.mark.parametrize("only", ["fine", "coarse"])
def test_figure_at_one_step_only_fails(tmp_path, only, name):
    print(f"{name} printed at the {only} step only")
    both = {"pce_pct": 80}
    fine = out_folder(tmp_path, "0.1n", both | ({name: 3.2} if only == "fine" else {}))
    coarse = out_folder(tmp_path, "0.5n", both | ({name: 3.2} if only == "coarse" else {}))
    done = script(fine, coarse)
    assert_problem(done, name, "is missing")
    assert f"tt_tmax_{'0.5n' if only == 'fine' else '0.1n'}" in done.stderr


@pytest.mark.parametrize("line, words", [
    ("vdc_min_v           =  \n", "reads '', which is not a number"),
    ("vdc_min_v           =  n/a\n", "reads 'n/a'"),
    ("vdc_min_v           =  3.18x5\n", "reads '3.18x5'"),
    ("vdc_min_v           =  nan from= 1e-6 to= 2e-6\n", "reads 'nan"),
    ("vdc_min_v           =  1e999\n", "reads '1e999', which is not finite"),
])
@pytest.mark.parametrize("garbled", ["fine", "coarse"])
def test_garbled_figure_line_fails(tmp_path, garbled, line, words):
    print(f"{line.strip()!r} at the {garbled} step")
    good = "pce_pct             =  7.950000e+01\nvdc_min_v           =  3.184800e+00\n"
    bad = "pce_pct             =  7.950000e+01\n" + line
    texts = (bad, good) if garbled == "fine" else (good, bad)
    done = script(run_folder(tmp_path, "0.1n", texts[0]), run_folder(tmp_path, "0.5n", texts[1]))
    assert_problem(done, "vdc_min_v", re.escape(words))


@pytest.mark.parametrize("case, words", [
    ("missing folder", "is missing"),
    ("other runs", "the runs differ"),
    ("missing log", "cannot read .*run.log"),
    ("unreadable log", "cannot read .*run.log"),
    ("empty log", "tt_tmax_0.5n prints no figure"),
    ("figure at one step", "vce_pct is missing"),
    ("nothing", "no run prints a figure that the rule covers"),
])
def test_missing_or_garbled_input_fails(tmp_path, case, words):
    # A sound heavy run beside the bridge's, so that only the broken folder can fail the comparison
    figures = {"pce_pct": 80, "vce_pct": 85}
    fine = out_folder(tmp_path, "0.1n", figures)
    for step in ("0.1n", "0.5n"):
        out_folder(tmp_path, step, {"pce_pct": 70}, bench="heavy")
    if case == "missing folder":
        coarse = tmp_path / "absent"
    elif case == "other runs":
        coarse = out_folder(tmp_path, "0.5n", figures, corner="ss_cold")
    elif case in ("missing log", "unreadable log", "empty log"):
        coarse = out_folder(tmp_path, "0.5n", figures)
        log = coarse / "spec" / "bridge" / "tt_tmax_0.5n" / "run.log"
        log.unlink()
        if case == "unreadable log":
            log.mkdir()
        elif case == "empty log":
            log.write_text("")
    elif case == "figure at one step":
        coarse = out_folder(tmp_path, "0.5n", {"pce_pct": 80})
    else:
        fine = out_folder(tmp_path / "other", "0.1n", {"vdc_mean": 3.4})
        coarse = out_folder(tmp_path / "other", "0.5n", {"vdc_mean": 3.4})
    print(f"case: {case}")
    done = helpers.run_script(SCRIPT, fine, coarse)
    helpers.assert_refused(done, words, SCRIPT)
