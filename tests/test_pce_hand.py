# Hand analysis of the bridge's PCE and its post script

import json
import math
import subprocess
import sys
from pathlib import Path

import pytest
from scipy.optimize import brentq

from pewter.analysis.pce import Devices, Gate, Operating, predict

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "pce_hand.py"
CASES = ROOT / "tests" / "cases"
FREQ = 13.56e6


def lossless(ron_n=10.0, ron_p=18.0, **extra):
    values = {"ron_n": ron_n, "ron_p": ron_p, "source": 1.0, "gate_n": Gate(0, 0, 0), "gate_p": Gate(0, 0, 0),
              "quiescent": 0.0, "sink": 0.0}
    values.update(extra)
    return Devices(**values)


# Worked by hand for 4 V peak, 29 Ohm in the path, 1 kOhm and a storage so large that VDC has no ripple.
# Conduction runs from a = asin(V/4) to pi - a, and the charge a half cycle equals the load's:
#   2 * 4 * cos(a) - V * (pi - 2a) = pi * 29 * V / 1000
# which V = 3.51516 V solves (a = 1.07332 rad = 61.50 deg, a conduction angle of 57.01 deg).
# Pout = V^2 / 1000 = 12.3564 mW.
# Pcond = [16 ((pi - 2a)/2 + sin(2a)/2) - 16 V cos(a) + V^2 (pi - 2a)] / (29 pi) = 1.36100 mW.
# With no lost current, PCE = Pout / (Pout + Pcond) = 90.078 %.
HAND_VDC = 3.51516
HAND_PCE = 90.078


def test_operating_point_worked_by_hand():
    prediction = predict(Operating(4, FREQ, 1000, 1e-6), lossless())
    print(f"model {prediction.pce:.4f} % at {prediction.vdc:.5f} V, "
          f"conduction {math.degrees(prediction.conduction):.2f} deg")
    assert prediction.pce == pytest.approx(HAND_PCE, abs=0.1)
    assert prediction.vdc == pytest.approx(HAND_VDC, abs=0.001)
    assert math.degrees(prediction.conduction) == pytest.approx(57.01, abs=0.5)


def test_lost_current_enters_as_the_second_factor():
    # 1 mA lost beside an output of about 3.5 mA takes about a fifth off the PCE
    base = predict(Operating(4, FREQ, 1000, 1e-6), lossless())
    lossy = predict(Operating(4, FREQ, 1000, 1e-6), lossless(quiescent=1e-3))
    ratio = lossy.iout / (lossy.iout + lossy.iloss)
    print(f"{base.pce:.3f} % without, {lossy.pce:.3f} % with 1 mA lost, current factor {ratio:.4f}")
    assert lossy.iloss == pytest.approx(1e-3)
    assert 0.75 < ratio < 0.8
    assert lossy.pce < base.pce * 0.8


def test_conduction_widens_past_half_the_peak():
    operating = lambda load: Operating(4, FREQ, load, 200.5e-12)  # noqa: E731
    devices = lossless()
    half = brentq(lambda load: predict(operating(load), devices).vdc - 2.0, 20, 1000, xtol=0.01)
    above, below = predict(operating(half * 1.02), devices), predict(operating(half * 0.98), devices)
    print(f"VDC falls through half the peak at {half:.2f} Ohm: {above.vdc:.3f} V and "
          f"{math.degrees(above.conduction):.1f} deg at 2 % more, {below.vdc:.3f} V and "
          f"{math.degrees(below.conduction):.1f} deg at 2 % less")
    assert above.vdc > 2.0 > below.vdc
    assert below.conduction > above.conduction


@pytest.mark.parametrize("first, second", [(8.0, 20.0), (20.0, 8.0)])
def test_unequal_switches_in_both_orders(first, second):
    one = predict(Operating(4, FREQ, 1000, 200.5e-12), lossless(ron_n=first, ron_p=second))
    other = predict(Operating(4, FREQ, 1000, 200.5e-12), lossless(ron_n=second, ron_p=first))
    print(f"{first} and {second} Ohm: {one.pce:.4f} %, swapped {other.pce:.4f} %")
    assert one.pce == pytest.approx(other.pce, abs=1e-6)


@pytest.mark.parametrize("first, second", [(Gate(0.1e-12, 0.3e-12, 0.8), Gate(0.2e-12, 0.5e-12, 1.0)),
                                           (Gate(0.2e-12, 0.5e-12, 1.0), Gate(0.1e-12, 0.3e-12, 0.8))])
def test_unequal_gates_in_both_orders(first, second):
    one = predict(Operating(4, FREQ, 1000, 200.5e-12), lossless(gate_n=first, gate_p=second))
    other = predict(Operating(4, FREQ, 1000, 200.5e-12), lossless(gate_n=second, gate_p=first))
    assert one.iloss == pytest.approx(other.iloss)
    expected = 2 * FREQ * (first.charge(one.vdc) + second.charge(one.vdc))
    print(f"gate current {one.iloss * 1e6:.3f} uA against {expected * 1e6:.3f} uA by hand")
    assert one.iloss == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("swing, charge", [(0.99, 0.99e-13), (1.01, 1e-13 + 0.01 * 3e-13), (3.0, 1e-13 + 2 * 3e-13)])
def test_gate_charge_either_side_of_the_threshold(swing, charge):
    # 0.1 pF off up to the 1 V threshold, 0.3 pF on above it
    gate = Gate(off=1e-13, on=3e-13, threshold=1.0)
    print(f"{swing} V takes {gate.charge(swing) * 1e12:.4f} pC")
    assert gate.charge(swing) == pytest.approx(charge)


@pytest.mark.parametrize("name, value", [("peak", 0), ("load", -1), ("storage", float("nan")), ("frequency", "x")])
def test_bad_operating_point(name, value):
    values = {"peak": 4, "frequency": FREQ, "load": 1000, "storage": 2e-10} | {name: value}
    with pytest.raises(ValueError, match=name):
        Operating(**values)


@pytest.mark.parametrize("name, value", [("ron_n", -1), ("sink", None), ("gate_p", 0.3e-12)])
def test_bad_devices(name, value):
    with pytest.raises(ValueError, match=name):
        lossless(**{name: value})


@pytest.mark.parametrize("name, value", [("off", -1e-13), ("on", float("inf")), ("threshold", "one")])
def test_bad_gate(name, value):
    values = {"off": 1e-13, "on": 3e-13, "threshold": 1.0} | {name: value}
    with pytest.raises(ValueError, match=name):
        Gate(**values)


def test_path_without_resistance_is_refused():
    with pytest.raises(ValueError, match="no resistance"):
        lossless(ron_n=0, ron_p=0, source=0)


# Post script

# Figures that the transient prints; the operating point prints the others
TRANSIENT = ("hand_peak_v", "hand_load_ohm", "hand_freq_hz", "hand_source_ohm", "pce_pct")


def log_texts(case="pce_hand_log.json", **changes):
    """The transient's and the operating point's logs of a recorded bridge run, with changes."""
    figures = json.loads((CASES / case).read_text())
    figures.update(changes)
    lines = {True: [], False: []}
    for name, value in figures.items():
        if value is not None and name.startswith(("hand_", "pce_pct")):
            lines[name in TRANSIENT].append(f"{name} = {value}")
    return "\n".join(lines[True]) + "\n", "\n".join(lines[False]) + "\n"


def cli(tmp_path, texts):
    paths = tmp_path / "run.log", tmp_path / "op.log"
    for path, text in zip(paths, texts):
        if text is not None:
            path.write_text(text)
    done = subprocess.run([sys.executable, str(SCRIPT), "--log", str(paths[0]), "--op", str(paths[1])],
                          capture_output=True, text=True, timeout=120)
    print(f"  pce_hand.py -> exit {done.returncode}: {(done.stdout + done.stderr).strip()[-200:]}")
    return done


def test_recorded_log_gives_the_error(tmp_path):
    done = cli(tmp_path, log_texts())
    assert done.returncode == 0
    figures = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    simulated = json.loads((CASES / "pce_hand_log.json").read_text())["pce_pct"]
    assert float(figures["model_error_pct"]) == pytest.approx(abs(float(figures["model_pce_pct"]) - simulated),
                                                              abs=1e-3)


@pytest.mark.parametrize("changes, words", [
    ({"hand_ron_n_ohm": None}, "0 values of hand_ron_n_ohm"),
    ({"hand_sink_ua": "abc"}, "not a number"),
    ({"hand_quiescent_ua": "nan"}, "not finite"),
    ({"hand_ron_p_ohm": -3}, "ron_p"),
    ({"hand_vth_p_v": None}, "0 values of hand_vth_p_v"),
])
def test_missing_or_garbled_figures_fail(tmp_path, changes, words):
    done = cli(tmp_path, log_texts(**changes))
    assert done.returncode != 0 and words in done.stderr
    assert "model_error_pct" not in done.stdout


@pytest.mark.parametrize("missing", [0, 1])
def test_missing_log_fails(tmp_path, missing):
    texts = list(log_texts())
    texts[missing] = None
    done = cli(tmp_path, texts)
    assert done.returncode != 0 and "cannot read" in done.stderr


@pytest.mark.parametrize("repeated", [0, 1])
def test_repeated_figure_fails(tmp_path, repeated):
    print("pce_pct printed a second time in " + ("the transient's log", "the operating point's log")[repeated])
    texts = list(log_texts())
    texts[repeated] += "pce_pct = 80\n"
    done = cli(tmp_path, texts)
    assert done.returncode != 0 and "2 values of pce_pct" in done.stderr


def test_bench_devices_match_the_layout_library():
    from pewter import design
    text = (ROOT / "benches" / "hand_op.sp").read_text()
    for kind, switch in design.bridge_switches().items():
        line = next(line for line in text.split("\n") if line.startswith(f"Xh{kind} "))
        print(line)
        assert f"w={switch.w:g} l={switch.l:g} nf={switch.fingers}" in line


@pytest.mark.miss("pce_hand_model_wire")
def test_wire_resistance_run_within_the_band(tmp_path):
    # The recorded run holds the rectifier extracted with wire resistance, whose
    # switches' wiring the model's path leaves out
    done = cli(tmp_path, log_texts("pce_hand_wire_log.json"))
    assert done.returncode == 0
    figures = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    print(f"model_error_pct {figures['model_error_pct']} points against the 5-point band")
    assert float(figures["model_error_pct"]) <= 5
