# Figures at two maximum steps

from pathlib import Path

import pytest

import helpers

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "compare_step.py"
compare_step = helpers.load_module(SCRIPT)


def out_folder(root, step, figures, post=None, bench="bridge", corner="tt"):
    """A signoff sim output folder with one run whose log prints figures."""
    folder = root / step / "spec" / bench / f"{corner}_tmax_{step}"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("".join(f"{name:20}= {value:e} from= 1e-6 to= 2e-6\n"
                                            for name, value in figures.items()))
    if post is not None:
        (folder / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in post.items()))
    return root / step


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
])
def test_each_kind_just_inside_and_past_its_limit(tmp_path, name, fine, coarse, agrees):
    rows = compare_step.compare(out_folder(tmp_path, "0.1n", {name: fine}), out_folder(tmp_path, "0.5n", {name: coarse}))
    print(rows)
    assert [row[1] for row in rows] == [name]
    assert rows[0][-1] is agrees


def test_post_figures_count_and_others_are_left_out(tmp_path):
    fine = out_folder(tmp_path, "0.1n", {"vdc_mean": 3.4, "pce_pct": 80}, post={"model_error_pct": 4.5})
    coarse = out_folder(tmp_path, "0.5n", {"vdc_mean": 3.0, "pce_pct": 80}, post={"model_error_pct": 4.9})
    rows = compare_step.compare(fine, coarse)
    print(rows)
    assert {row[1]: row[-1] for row in rows} == {"model_error_pct": False, "pce_pct": True}


def test_script_fails_when_a_figure_differs(tmp_path):
    fine = out_folder(tmp_path, "0.1n", {"pce_pct": 80})
    coarse = out_folder(tmp_path, "0.5n", {"pce_pct": 79})
    done = helpers.run_script(SCRIPT, fine, coarse)
    assert done.returncode == 1 and "0 of 1 figures agree" in done.stdout


@pytest.mark.parametrize("case", ["missing folder", "other runs", "missing log", "figure at one step", "nothing"])
def test_missing_or_garbled_input_fails(tmp_path, case):
    fine = out_folder(tmp_path, "0.1n", {"pce_pct": 80, "vce_pct": 85})
    figures = {"pce_pct": 80, "vce_pct": 85}
    if case == "missing folder":
        coarse = tmp_path / "absent"
    elif case == "other runs":
        coarse = out_folder(tmp_path, "0.5n", figures, corner="ss_cold")
    elif case == "missing log":
        coarse = out_folder(tmp_path, "0.5n", figures)
        (coarse / "spec" / "bridge" / "tt_tmax_0.5n" / "run.log").unlink()
    elif case == "figure at one step":
        coarse = out_folder(tmp_path, "0.5n", {"pce_pct": 80})
    else:
        fine = out_folder(tmp_path / "other", "0.1n", {"vdc_mean": 3.4})
        coarse = out_folder(tmp_path / "other", "0.5n", {"vdc_mean": 3.4})
    print(f"case: {case}")
    done = helpers.run_script(SCRIPT, fine, coarse)
    helpers.assert_refused(done, "error", SCRIPT)
