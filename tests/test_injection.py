# Junction injection study

import json
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

import helpers
from helpers import run_script

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "injection.py"
CASES = ROOT / "tests" / "cases"
NETLIST = CASES / "injection_netlist.spice"
injection = helpers.load_module(SCRIPT)


# Worked by hand for the finger in injection_point.json (ad=1.45 pd=10.29 w=10 at scale 1e-6, 0.5 V, 27 C):
#   Is(TNOM) = 3.75e-4 A/m2 * 1.45e-12 m2 + 5.84e-11 A/m * 0.29e-6 m = 5.4375e-16 + 1.6936e-17 = 5.6069e-16 A
#   Eg(303.15 K) = 1.114283 V, Eg(300.15 K) = 1.115088 V, Vt(303.15 K) = 26.1227 mV, Vt(300.15 K) = 25.8642 mV
#   Is(300.15 K) = Is(TNOM) * exp((42.65573 - 43.11320 + 0.76 * ln(300.15 / 303.15)) / 1.0773)
#                = 5.6069e-16 A * exp(-0.43166) = 5.6069e-16 A * 0.64943 = 3.6413e-16 A
#   nj * Vt = 1.0773 * 25.8642 mV = 27.8635 mV, exp(0.5 V / 27.8635 mV) - 1 = exp(17.9446) - 1 = 6.2123e7
#   I = 3.6413e-16 A * 6.2123e7 = 22.62 nA
HAND_POINT_A = 22.62e-9


def cli(*args):
    return run_script(SCRIPT, *args, timeout=120)


def assert_refused(done, words):
    helpers.assert_refused(done, words, SCRIPT)


def netlist_with(tmp_path, extra="", keep=lambda line: True):
    lines = [line for line in NETLIST.read_text().split("\n") if keep(line)]
    at = next(n for n, line in enumerate(lines) if line.startswith(".ends"))
    path = tmp_path / "rectifier.spice"
    path.write_text("\n".join(lines[:at] + ([extra] if extra else []) + lines[at:]))
    return path


# Netlist

def test_netlist_fingers():
    fingers = injection.parse_netlist(NETLIST)
    counts = {switch: len(members) for switch, members in fingers.items()}
    print(f"fingers: {counts}", flush=True)
    assert counts == {"N1": 3, "N2": 1, "P1": 1, "P2": 3}
    by_name = {finger.instance: finger for members in fingers.values() for finger in members}
    assert "x9" not in by_name, "a finger with AC only on its gate is no switch finger"
    for name in ("x10", "x11", "x12"):
        assert name not in by_name, "a device of the active diodes on an AC node is no switch finger"
    assert (by_name["x2"].terminal, by_name["x2"].area, by_name["x2"].perimeter) == ("s", 1.2, 9.5)
    assert (by_name["x7"].switch, by_name["x7"].terminal, by_name["x7"].area) == ("P2", "s", 2.9)
    assert (by_name["x3"].terminal, by_name["x3"].width) == ("d", 10.0), "the continuation line was not joined"
    assert injection.probe(by_name["x2"]) == "@m.xdut.x2.msky130_fd_pr__nfet_g5v0d10v5[ibs]"
    assert injection.probe(by_name["x6"]) == "@m.xdut.x6.msky130_fd_pr__pfet_g5v0d10v5[ibd]"


@pytest.mark.parametrize("line, words", [
    ("X10 AC1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5", "cannot read"),
    ("X10 AC1 AC2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=oops as=1.45 ps=10.29 w=10 l=0.5", "key=number"),
    ("X10 AC1 AC2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5", "lacks ad"),
    ("X10 AC1 AC2 AC2 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5", "both"),
    ("X10 AC2 G2 VDC VSS sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5", "body"),
], ids=["three_pins", "not_a_number", "no_area", "ac_on_both", "pmos_body"])
def test_netlist_refused(tmp_path, line, words):
    path = netlist_with(tmp_path, line)
    with pytest.raises(injection.StudyError, match=words) as error:
        injection.parse_netlist(path)
    print(f"refused: {error.value}", flush=True)


def test_netlist_without_switch_fingers(tmp_path):
    # Keep the capacitor and the finger with AC only on its gate
    path = netlist_with(tmp_path, keep=lambda line: not re.match(r"X[1-8] |\+", line))
    print("the active diodes' devices on AC1 and AC2 stay, and they are no switch fingers")
    with pytest.raises(injection.StudyError, match="no switch finger"):
        injection.parse_netlist(path)
    assert_refused(cli("--no-run", "--netlist", path, "--out", tmp_path / "runs"), "no switch finger")


def test_missing_netlist(tmp_path):
    assert_refused(cli("--no-run", "--netlist", tmp_path / "absent.spice", "--out", tmp_path), "cannot read")


# Peak and mean

@pytest.mark.parametrize("order", ["small_first", "large_first"])
def test_peak_and_mean(order):
    # Triangles of 3 and 5 A, 2 s wide at the base, and a reverse stretch of -2 A that counts as zero.
    # Mean over 0 to 12 s = (3 + 5) A * 2 s / 2 / 12 s = 2/3 A
    small, large = [0, 3, 0], [0, 5, 0]
    first, second = (small, large) if order == "small_first" else (large, small)
    current = np.array([0, *first, -2, -2, *second, 0, 0, 0, 0], dtype=float)
    time = np.arange(len(current), dtype=float)
    forward = 0.1 * time
    result = injection.window_figures(time, current, forward, 0.0, 12.0)
    print(f"{order}: {result}", flush=True)
    peak_at = 7.0 if order == "small_first" else 2.0
    assert result["peak"] == 5.0 and result["time"] == peak_at and result["index"] == int(peak_at)
    assert result["forward"] == pytest.approx(0.1 * peak_at, rel=1e-12)
    assert result["mean"] == pytest.approx(2 / 3, rel=1e-12)


def test_window_just_past_the_end():
    time = np.linspace(0, 1e-6, 1001)
    current = np.sin(2e7 * time)
    ok = injection.window_figures(time, current, current, 0.0, time[-1])
    print(f"window to the last point: peak {ok['peak']:.4f} at {ok['time']:.3e} s", flush=True)
    with pytest.raises(injection.StudyError, match="runs past the data"):
        injection.window_figures(time, current, current, 0.0, time[-1] + 1e-12)


# Hand formula

def test_hand_formula_at_recorded_point():
    case = json.loads((CASES / "injection_point.json").read_text())
    finger = injection.Finger(**case["finger"])
    log = "\n".join(case["log"])
    temp, scale = injection.conditions(log)
    models = injection.parse_models(log, [finger])
    hand = injection.hand_current([finger], models, temp, scale, case["forward_v"])
    print(f"hand {hand * 1e9:.4f} nA, worked {HAND_POINT_A * 1e9:.2f} nA, ngspice {case['ngspice_ibd_a'] * 1e9:.4f} nA",
          flush=True)
    assert hand == pytest.approx(HAND_POINT_A, rel=0.01)
    assert hand == pytest.approx(case["ngspice_ibd_a"], rel=0.01)


def test_hand_formula_refuses_other_permod():
    case = json.loads((CASES / "injection_point.json").read_text())
    finger = injection.Finger(**case["finger"])
    log = "\n".join(case["log"]).replace("permod                     1", "permod                     0")
    models = injection.parse_models(log, [finger])
    with pytest.raises(injection.StudyError, match="perMod"):
        injection.hand_current([finger], models, 300.15, 1e-6, 0.5)


def test_showmod_output_missing_or_garbled():
    case = json.loads((CASES / "injection_point.json").read_text())
    finger = injection.Finger(**case["finger"])
    log = "\n".join(case["log"])
    with pytest.raises(injection.StudyError, match="lacks njd"):
        injection.parse_models(log.replace("njd ", "nXd "), [finger])
    with pytest.raises(injection.StudyError, match="not a number"):
        injection.parse_models(log.replace("0.000375", "abc", 1), [finger])
    with pytest.raises(injection.StudyError, match="no showmod output"):
        injection.parse_models(log.replace("xdut.x1:", "xdut.x5:"), [finger])


SINGLE = """\
.subckt rectifier AC1 AC2 VDC VSS G1 G2
X1 AC1 AC2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X2 VDC G2 AC2 VDC sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=0.5
.ends rectifier
"""

# N1 0.5 V below VSS, P2 0.5 V above VDC, both switches off. VDC sits below
# VSS so that AC2 can hold N1's gate at VSS.
BIAS = """\
Vac1 ac1 0 -0.5
Vac2 ac2 0 0
Vvdc vdc 0 -0.5
xdut ac1 ac2 vdc 0 vdc vdc rectifier
.tran 0.1n 1n
"""


@pytest.fixture(scope="module")
def single_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("single")
    netlist = folder / "rectifier.spice"
    netlist.write_text(SINGLE)
    fingers = injection.parse_netlist(netlist)
    shown = fingers["N1"] + fingers["P2"]
    injection.set_up(folder / "run", "tt", netlist, injection.deck("One finger of N1 and P2", BIAS, fingers, shown))
    log, seconds = injection.run_ngspice(folder / "run")
    print(f"ngspice ran one finger of N1 and P2 in {seconds:.1f} s", flush=True)
    return folder / "run", fingers, shown, log


def test_single_finger_against_hand(single_run):
    folder, fingers, shown, log = single_run
    vectors = injection.read_vectors(folder, fingers, shown)
    temp, scale = injection.conditions(log)
    models = injection.parse_models(log, shown)
    for switch in ("N1", "P2"):
        current, forward = vectors[switch]
        junction = {finger.instance: float(vectors["junction"][finger.instance][-1]) for finger in fingers[switch]}
        hand = injection.hand_current(fingers[switch], models, temp, scale, junction)
        ratio = injection.check_ratio(current[-1], hand)
        print(f"{switch}: {forward[-1]:.4f} V at the terminals, {list(junction.values())[0]:.4f} V at the junction, "
              f"simulated {current[-1]:.4e} A, hand {hand:.4e} A, ratio {ratio:.4f}", flush=True)
        assert forward[-1] == pytest.approx(0.5, abs=1e-3)
        for wrong in (2 * current[-1], -current[-1]):
            with pytest.raises(injection.StudyError, match="outside"):
                injection.check_ratio(wrong, hand)


def test_bridge_deck():
    fingers = injection.parse_netlist(NETLIST)
    text = injection.bridge_deck("tt", 1000, fingers)
    lines = text.split("\n")
    print(f"deck title {lines[0]!r}, {sum(line.startswith('.save') for line in lines)} .save lines", flush=True)
    assert lines[0] and lines[0][0] not in ".*", "the first line of a deck is its title"
    assert ".tran 0.1n {tstop} 0 0.1n uic" in lines
    assert f'.include "{injection.CIRCUIT}"' in lines
    assert "Xdut ac1 ac2 vdc vctl 0 rdy g1 g2 rectifier" in injection.CIRCUIT.read_text().split("\n")
    assert any(line.startswith(".param") and "ten=1e-06" in line for line in lines)
    saved = " ".join(line for line in lines if line.startswith(".save"))
    for finger in (finger for members in fingers.values() for finger in members):
        assert injection.probe(finger) in saved
    control = text.split(".control", 1)[1].split(".endc")[0].split()
    assert control[-1] == "quit" and "inj.raw" in control
    assert text.count("showmod") == 3, "the hand case shows the models of its three N1 fingers"
    assert "showmod" not in injection.bridge_deck("ff_hot", 300, fingers)


def test_ngspice_failing(tmp_path):
    netlist = tmp_path / "rectifier.spice"
    netlist.write_text(SINGLE.replace("nfet_g5v0d10v5", "nfet_g5v0d10v6"))
    fingers = injection.parse_netlist(NETLIST)
    injection.set_up(tmp_path / "run", "tt", netlist, injection.deck("Unknown model", BIAS, fingers))
    with pytest.raises(injection.StudyError, match="ngspice failed") as error:
        injection.run_ngspice(tmp_path / "run")
    print(f"refused: {str(error.value)[:200]}", flush=True)


def test_ngspice_missing(tmp_path, monkeypatch):
    netlist = tmp_path / "rectifier.spice"
    netlist.write_text(SINGLE)
    injection.set_up(tmp_path / "run", "tt", netlist, "No ngspice\n.end\n")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(injection.StudyError, match="not installed"):
        injection.run_ngspice(tmp_path / "run")


# Raw files

def test_missing_raw_file(tmp_path):
    assert_refused(cli("--no-run", "--netlist", NETLIST, "--out", tmp_path), "cannot read the raw file")


def test_truncated_raw_file(tmp_path, single_run):
    whole = (single_run[0] / "inj.raw").read_bytes()
    for keep in (len(whole) - 8, len(whole) // 2, 200):
        folder = tmp_path / str(keep) / "tt_1000"
        folder.mkdir(parents=True)
        (folder / "inj.raw").write_bytes(whole[:keep])
        assert_refused(cli("--no-run", "--netlist", NETLIST, "--out", folder.parent), "truncated|cut short")


def test_missing_vector(tmp_path, single_run):
    folder = tmp_path / "tt_1000"
    folder.mkdir()
    shutil.copyfile(single_run[0] / "inj.raw", folder / "inj.raw")
    assert_refused(cli("--no-run", "--netlist", NETLIST, "--out", tmp_path), r"no vector @m\.xdut\.x\d+")
