# Control-rail figures

import math
import re
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

import helpers
from helpers import run_script
from test_pce_from_load import write_raw

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "rail_figures.py"
rail_figures = helpers.load_module(SCRIPT)

FREQ = 13.56e6
PERIOD = 1 / FREQ
OMEGA = 2 * math.pi * FREQ
WINDOW = 20 * PERIOD

# The synthetic run: 44 cycles of 100 samples, RDY ramping up from 1 us
CYCLES, PER_CYCLE = 44, 100
STEP = PERIOD / PER_CYCLE
ENABLE, RISE = 1e-6, 10e-9
LEVEL, RIPPLE, VDC = 4.8, 0.05, 2.5
# Top plates in antiphase about VDC, at most 2 V apart and 3.3 V from VSS
PLATE, PLATE_SWING = 2.3, 1.0


def grid(cycles=CYCLES, per_cycle=PER_CYCLE, thin=None):
    """Sample times; thin=(cycle, points) holds one cycle to fewer points."""
    counts = [per_cycle] * cycles
    if thin:
        counts[thin[0]] = thin[1]
    pieces = [number * PERIOD + np.arange(count) * (PERIOD / count) for number, count in enumerate(counts)]
    return np.concatenate(pieces + [[cycles * PERIOD]])


def rail(time, level=LEVEL):
    return level * (1 - np.exp(-time / (2 * PERIOD))) + RIPPLE * np.sin(OMEGA * time)


def ramp(time, start=ENABLE, rise=RISE):
    return np.clip((time - start) / rise, 0, 1)


def chatter(time, vctl, rises=(1.0e-6, 1.8e-6, 2.6e-6), falls=(1.4e-6, 2.2e-6)):
    """RDY following VCTL, dropping to ground at each fall and back up at the next rise."""
    gate = sum(ramp(time, start) for start in rises) - sum(ramp(time, start) for start in falls)
    return vctl * gate


def vectors(time, vctl=None, rdy=None, vdc=None, drop=()):
    """A run with ngspice's names; RDY follows VCTL up from 1 us unless given."""
    vctl = rail(time) if vctl is None else vctl
    found = {
        "time": time,
        "v(vctl)": vctl,
        "v(rdy)": vctl * ramp(time) if rdy is None else rdy,
        "v(vdc)": VDC + 0.1 * np.sin(2 * OMEGA * time) if vdc is None else vdc,
        "v(xctl.x1)": PLATE + PLATE_SWING * np.sin(OMEGA * time),
        "v(xctl.x2)": PLATE - PLATE_SWING * np.sin(OMEGA * time),
    }
    return {name: values for name, values in found.items() if name not in drop}


def cli(*args):
    return run_script(SCRIPT, *args, timeout=60)


printed = helpers.printed


def assert_refused(done, words):
    helpers.assert_refused(done, words, SCRIPT)


@pytest.mark.parametrize("level", [2.4, 3.3, 5.0])
def test_enable_just_past_the_level(tmp_path, level):
    # RDY climbs at 0.2 V/ns and is held 1 mV above half of VCTL, so it crosses just before the hold
    time = grid()
    vctl = rail(time, level)
    slope = 0.2e9
    rdy = np.minimum(slope * np.clip(time - ENABLE, 0, None), vctl / 2 + 1e-3)
    result, notes = rail_figures.figures(vectors(time, vctl, rdy))

    # Interpolate by hand between the samples on either side of the crossing
    excess = rdy - vctl / 2
    after = np.flatnonzero((time > ENABLE) & (excess >= 0))[0]
    before = after - 1
    hand = time[before] + (time[after] - time[before]) * -excess[before] / (excess[after] - excess[before])

    # Solve the continuous waveforms for the true crossing
    true = brentq(lambda t: slope * (t - ENABLE) - rail(t, level) / 2, ENABLE, ENABLE + level / slope)
    print(f"VCTL {level} V: enable {result['enable_us']:.6f} us, by hand {hand * 1e6:.6f} us, "
          f"true crossing {true * 1e6:.6f} us", flush=True)
    assert not notes
    assert result["enable_us"] == pytest.approx(hand * 1e6, rel=1e-12)
    assert abs(result["enable_us"] * 1e-6 - true) <= STEP
    figures = printed(cli(write_raw(tmp_path / "run.raw", vectors(time, vctl, rdy))))
    assert figures["enable_us"] == pytest.approx(hand * 1e6, rel=1e-8)


@pytest.mark.parametrize("level", [2.4, 3.3, 5.0])
def test_enable_short_of_the_level(tmp_path, level):
    time = grid()
    vctl = rail(time, level)
    rdy = np.minimum(0.2e9 * np.clip(time - ENABLE, 0, None), vctl / 2 - 1e-3)
    done = cli(write_raw(tmp_path / "run.raw", vectors(time, vctl, rdy)))
    figures = printed(done)
    print(f"VCTL {level} V, RDY 1 mV short: {figures}", flush=True)
    assert figures["enable_us"] == 1000
    assert figures["vdc_before_v"] == 0 and figures["vdc_after_v"] == 0
    assert re.search(r"(?m)^note: .*RDY never rises", done.stdout)


@pytest.mark.parametrize("offset, expected", [(1e-3, "rises"), (-1e-3, "never")])
def test_enable_floor_on_a_low_rail(tmp_path, offset, expected):
    # Half of a 1.6 V rail is below the 1 V floor, so RDY must pass the floor itself
    time = grid()
    vctl = rail(time, 1.6)
    slope = 0.2e9
    floor = rail_figures.ENABLE_FLOOR_V
    rdy = np.minimum(slope * np.clip(time - ENABLE, 0, None), floor + offset)
    figures = printed(cli(write_raw(tmp_path / "run.raw", vectors(time, vctl, rdy))))
    print(f"RDY held {offset * 1e3:+.0f} mV from the {floor} V floor on a 1.6 V rail: {figures}", flush=True)
    if expected == "never":
        assert figures["enable_us"] == rail_figures.NEVER_US
    else:
        assert figures["enable_us"] == pytest.approx((ENABLE + floor / slope) * 1e6, abs=STEP * 1e6)


@pytest.mark.parametrize("order", ["peak_early", "peak_late"])
def test_highest_vctl_in_either_order(tmp_path, order):
    # A 5.3 V overshoot at 0.3 us and a 4.9 V plateau late in the run, or a 4.9 V plateau early and 5.3 V at 2.9 us
    time = grid()
    if order == "peak_early":
        shape = {0: 0, 0.2e-6: 4.0, 0.3e-6: 5.3, 0.4e-6: 4.5, 2.6e-6: 4.5, 2.7e-6: 4.9}
    else:
        shape = {0: 0, 0.2e-6: 4.9, 0.6e-6: 4.9, 0.7e-6: 4.5, 2.8e-6: 4.5, 2.9e-6: 5.3, 3.0e-6: 4.5}
    knots = time[[round(t / STEP) for t in shape]]
    vctl = np.interp(time, knots, list(shape.values()))
    figures = printed(cli(write_raw(tmp_path / "run.raw", vectors(time, vctl))))
    print(f"{order}: vctl_peak_v {figures['vctl_peak_v']} V", flush=True)
    assert figures["vctl_peak_v"] == pytest.approx(5.3, abs=1e-9)


@pytest.mark.parametrize("order", ["dip_early", "dip_late"])
def test_lowest_vdc_after_the_enable_in_either_order(tmp_path, order):
    # Dips of 0.3 V and 0.2 V placed on samples; a deeper one within the cycle after the enable must not count
    time = grid()
    early, late = 1.2e-6, 3.0e-6
    tips = {int(round(early / STEP)): 0.3, int(round(late / STEP)): 0.2}
    if order == "dip_late":
        tips = dict(zip(tips, reversed(tips.values())))
    tips[int(round((ENABLE + RISE / 2 + PERIOD / 2) / STEP))] = 1.0
    vdc = np.full_like(time, VDC)
    for index, depth in tips.items():
        vdc -= np.interp(time, time[index] + np.array([-5, 0, 5]) * STEP, [0, depth, 0])
    figures = printed(cli(write_raw(tmp_path / "run.raw", vectors(time, vdc=vdc))))
    print(f"{order}: enable {figures['enable_us']} us, vdc_after_v {figures['vdc_after_v']} V", flush=True)
    assert figures["vdc_after_v"] == pytest.approx(VDC - 0.3, abs=1e-9)


def test_vdc_before_the_enable(tmp_path):
    # VDC ramps linearly before the enable, so its trapezoidal mean over the cycle is exact
    time = grid()
    vdc = np.where(time < ENABLE + 2 * PERIOD, 1.0 + 0.5e6 * time, 3.0)
    result, _ = rail_figures.figures(vectors(time, vdc=vdc))
    enable = result["enable_us"] * 1e-6
    hand = 1.0 + 0.5e6 * (enable - PERIOD / 2)
    print(f"enable {enable * 1e6:.6f} us: vdc_before_v {result['vdc_before_v']:.9f} V, by hand {hand:.9f} V",
          flush=True)
    assert enable == pytest.approx(ENABLE + RISE / 2, abs=STEP)
    assert result["vdc_before_v"] == pytest.approx(hand, rel=1e-9)


@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
def test_mean_vctl_known_by_hand(tmp_path, binary):
    # 3.3 + 0.4 sin + 0.2 sin^2 over whole cycles has mean 3.4 V and lowest 3.1 V, at sin = -1
    time = grid()
    start = time[-1] - WINDOW
    s = np.sin(OMEGA * time)
    vctl = np.where(time >= start - STEP / 2, 3.3 + 0.4 * s + 0.2 * s**2, 1.0)
    hand_mean, hand_lowest = 3.3 + 0.2 / 2, 3.3 - 0.4 + 0.2
    figures = printed(cli(write_raw(tmp_path / "run.raw", vectors(time, vctl), binary)))
    print(f"vctl_v {figures['vctl_v']} V against {hand_mean} V, vctl_min_v {figures['vctl_min_v']} V "
          f"against {hand_lowest} V", flush=True)
    assert figures["vctl_v"] == pytest.approx(hand_mean, rel=1e-6)
    assert figures["vctl_min_v"] == pytest.approx(hand_lowest, rel=1e-6)
    assert figures["vctl_peak_v"] == pytest.approx(3.9, rel=1e-6)
    # The window before holds 1 V but for its last step, where VCTL ramps from 1 V to 3.3 V
    before = 1.0 + 1.15 * STEP / WINDOW
    assert figures["vctl_drift_pct"] == pytest.approx(100 * (3.4 - before) / 3.4, rel=1e-6)


@pytest.mark.parametrize("slope", [1e4, -1e4])
def test_drift_of_a_ramp_either_way(slope):
    # A ramp moves the mean by slope times one window, against its mean over the last window
    time = grid()
    stop = time[-1]
    vctl = 3.0 + slope * (time - stop)
    result, _ = rail_figures.figures(vectors(time, vctl))
    hand = 100 * abs(slope) * WINDOW / (3.0 - slope * WINDOW / 2)
    print(f"slope {slope:g} V/s: vctl_drift_pct {result['vctl_drift_pct']:.6f}, by hand {hand:.6f}", flush=True)
    assert result["vctl_drift_pct"] == pytest.approx(hand, rel=1e-6)


@pytest.mark.parametrize("shape, expected", [("single", 1), ("chatter", 3)])
def test_rdy_rises_printed(tmp_path, shape, expected):
    time = grid()
    vctl = rail(time)
    rdy = chatter(time, vctl) if shape == "chatter" else None
    figures = printed(cli(write_raw(tmp_path / "run.raw", vectors(time, vctl, rdy))))
    print(f"{shape}: rdy_rises {figures['rdy_rises']}, enable {figures['enable_us']} us", flush=True)
    assert figures["rdy_rises"] == expected
    assert figures["enable_us"] == pytest.approx((ENABLE + RISE / 2) * 1e6, abs=STEP * 1e6)


def test_missing_file(tmp_path):
    assert_refused(cli(tmp_path / "absent.raw"), "cannot read")


def test_garbled_files(tmp_path):
    whole = write_raw(tmp_path / "whole.raw", vectors(grid())).read_bytes()
    cases = {
        "noise": bytes(range(256)) * 40,
        "no_title": whole.replace(b"Title:", b"Tilte:", 1),
        "bad_count": whole.replace(b"No. Points: ", b"No. Points: x", 1),
        "nan_value": whole[:-8] + np.array([np.nan]).tobytes(),
    }
    for name, data in cases.items():
        print(f"garbled: {name}", flush=True)
        path = tmp_path / f"{name}.raw"
        path.write_bytes(data)
        assert_refused(cli(path), "garbled|not an ngspice|not a positive|not finite")


@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
def test_truncated_file(tmp_path, binary):
    whole = write_raw(tmp_path / "whole.raw", vectors(grid()), binary).read_bytes()
    for keep in (len(whole) - 8, len(whole) // 2):
        print(f"kept {keep} of {len(whole)} bytes", flush=True)
        cut = tmp_path / f"cut{keep}.raw"
        cut.write_bytes(whole[:keep])
        assert_refused(cli(cut), "truncated|cut short")


# Plate voltages (x1, x2, VCTL) at one sample, putting 5.6 V across exactly one pair, 0.1 V past the row's
# 5.5 V, and at most 2.8 V across each other pair
STRESSED = {
    "x1_over_x2": (2.8, -2.8, 0.0),
    "x2_over_x1": (-2.8, 2.8, 0.0),
    "x1_under_vctl": (0.0, 2.8, 5.6),
    "x2_under_vctl": (2.8, 0.0, 5.6),
    "x1_over_vss": (5.6, 2.8, 5.6),
    "x2_over_vss": (2.8, 5.6, 5.6),
}


def stressed(plant):
    """The plain run with plate voltages planted at given sample indices."""
    found = vectors(grid())
    for index, (x1, x2, vctl) in plant.items():
        found["v(xctl.x1)"][index], found["v(xctl.x2)"][index], found["v(vctl)"][index] = x1, x2, vctl
    return found


@pytest.mark.parametrize("pair", STRESSED)
@pytest.mark.parametrize("place", ["first", "last"])
def test_pump_stress_at_either_end(tmp_path, place, pair):
    found = stressed({0 if place == "first" else -1: STRESSED[pair]})
    figures = printed(cli(write_raw(tmp_path / "run.raw", found)))
    print(f"{place} sample, {pair}: pump_stress_v {figures['pump_stress_v']} V", flush=True)
    assert figures["pump_stress_v"] == pytest.approx(5.6, abs=1e-9)


@pytest.mark.parametrize("order", ["plates_first", "plates_last"])
def test_pump_stress_takes_the_higher_of_two(order):
    # 5.6 V across the plates and 5.3 V from x1 to VSS, at opposite ends of the run
    plates, plate = (2.8, -2.8, 0.0), (5.3, 2.8, 5.3)
    plant = {0: plates, -1: plate} if order == "plates_first" else {0: plate, -1: plates}
    result, _ = rail_figures.figures(stressed(plant))
    print(f"{order}: pump_stress_v {result['pump_stress_v']} V", flush=True)
    assert result["pump_stress_v"] == pytest.approx(5.6, abs=1e-9)


def test_pump_stress_of_the_plain_run():
    # The lower plate, PLATE less PLATE_SWING, against VCTL at its top, LEVEL plus RIPPLE, in phase
    result, _ = rail_figures.figures(vectors(grid()))
    hand = LEVEL + RIPPLE - (PLATE - PLATE_SWING)
    print(f"plain run: pump_stress_v {result['pump_stress_v']} V, by hand {hand} V", flush=True)
    assert result["pump_stress_v"] == pytest.approx(hand, abs=1e-3)


@pytest.mark.parametrize("name", ["v(vctl)", "v(rdy)", "v(vdc)", "v(xctl.x1)", "v(xctl.x2)"])
def test_missing_vector(tmp_path, name):
    assert_refused(cli(write_raw(tmp_path / "run.raw", vectors(grid(), drop=(name,)))), re.escape(name))


def test_run_too_short(tmp_path):
    # 39.5 cycles, half a cycle short of two windows
    time = grid(cycles=40)
    time = time[time <= 39.5 * PERIOD]
    assert_refused(cli(write_raw(tmp_path / "run.raw", vectors(time))), "shorter than two windows")


def test_too_few_samples_in_one_cycle(tmp_path):
    # One cycle of the window holds 12 points; the window as a whole still holds far more than 20 a cycle
    path = write_raw(tmp_path / "run.raw", vectors(grid(thin=(CYCLES - 7, 12))))
    assert_refused(cli(path), "fewer than 20")
    fine = printed(cli(write_raw(tmp_path / "fine.raw", vectors(grid(thin=(CYCLES - 7, 24))))))
    assert fine["vctl_v"] > 0


def test_enable_too_near_the_end_of_the_run(tmp_path):
    # A cycle of VDC is needed after the enable
    time = grid()
    vctl = np.full_like(time, LEVEL)
    done = cli(write_raw(tmp_path / "run.raw", vectors(time, vctl, vctl * ramp(time, time[-1] - 0.5 * PERIOD, STEP / 2))))
    assert_refused(done, "less than one input cycle before the run ends")


def test_enable_in_the_first_cycle(tmp_path):
    # VDC before an early enable is the mean from the start of the run, here of a linear ramp
    time = grid()
    vctl = np.full_like(time, LEVEL)
    enable = 0.3 * PERIOD
    slope = 1e6
    figures = printed(cli(write_raw(tmp_path / "run.raw",
                                    vectors(time, vctl, vctl * ramp(time, enable - STEP / 2, STEP), vdc=slope * time))))
    print(f"enable in the first cycle: {figures}", flush=True)
    assert figures["enable_us"] == pytest.approx(enable * 1e6, abs=STEP * 1e6)
    assert figures["vdc_before_v"] == pytest.approx(slope * figures["enable_us"] * 1e-6 / 2, rel=1e-3)
