# Reference cell figures

import math
import re
from pathlib import Path

import numpy as np
import pytest

import helpers
from helpers import run_script
from pewter import rules
from test_pce_from_load import write_raw

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "reference_figures.py"
reference_figures = helpers.load_module(SCRIPT)

VMIN = rules.REFERENCE_VMIN_V
VREF = rules.REFERENCE_VREF_V
SOURCE, SINK = rules.REFERENCE_SOURCE_UA, rules.REFERENCE_SINK_UA
HOLDS = ("low", "mid", "high")
OUTPUTS = ("IBA1", "IBA2", "IBSPARE", "IBPOR", "IBMODE")
SOURCES = {"IBA1": "i(va1)", "IBA2": "i(va2)", "IBSPARE": "i(vsp)", "IBPOR": "i(vpo)", "IBMODE": "i(vmo)"}
NOMINALS = {"IBA1": SOURCE, "IBA2": SOURCE, "IBSPARE": SOURCE, "IBPOR": SINK, "IBMODE": SINK}

# The steps run as the reference bench drives it: a 20 us ramp to VMIN, then 0.5 us steps to 3.3 V and 5 V,
# each level held to 10 us after the ramp before it
STEP_S = 10e-9
STEPS_KNOTS = (0, 20e-6, 30e-6, 30.5e-6, 40e-6, 40.5e-6, 50e-6)
OWN_UA = 6.0

# The start run: a ramp of ramp_us to 5 V, a 10 us hold, the same ramp down and 2 us at zero
START_STEP_S = 5e-9
TOP, HOLD_S, TAIL_S = 5.0, 10e-6, 2e-6
# REFOK follows VCTL down until it falls, rising by this many volts a volt of VCTL across its threshold
REFOK_GAIN = 10.0


def steps_grid():
    return np.arange(round(STEPS_KNOTS[-1] / STEP_S) + 1) * STEP_S


def per_hold(time, levels):
    """A waveform at each hold's level, moving to the next during each step of VCTL."""
    low, mid, high = levels
    return np.interp(time, STEPS_KNOTS, [low, low, low, mid, mid, high, high])


def steps_run(vctl_levels=(VMIN, 3.3, 5.0), vref=(VREF,) * 3, currents=None, own=(OWN_UA,) * 3, drop=()):
    """Vectors of a steps run in ngspice's names, with currents in uA and the pin current built from them."""
    time = steps_grid()
    low, mid, high = vctl_levels
    vctl = np.interp(time, STEPS_KNOTS, [0, low, low, mid, mid, high, high])
    amps = {name: (NOMINALS[name],) * 3 for name in OUTPUTS} | (currents or {})
    delivered = [sum(amps[name][hold] for name in ("IBA1", "IBA2", "IBSPARE")) for hold in range(3)]
    found = {
        "time": time,
        "v(vctl)": vctl,
        "v(vref)": per_hold(time, vref),
        "i(vmeter)": per_hold(time, [(own[hold] + delivered[hold]) * 1e-6 for hold in range(3)]),
        "v(refok)": vctl,
    }
    found |= {SOURCES[name]: per_hold(time, [value * 1e-6 for value in amps[name]]) for name in OUTPUTS}
    return {name: values for name, values in found.items() if name not in drop}


def start_grid(ramp_us):
    ramp = ramp_us * 1e-6
    return np.arange(round((2 * ramp + HOLD_S + TAIL_S) / START_STEP_S) + 1) * START_STEP_S, ramp


def start_run(ramp_us=1, settle_us=1.0, rise_after_us=1.5, fall_v=2.5, vref=None, refok=None, drop=()):
    """Vectors of a start run. VREF enters its 1 % band settle_us after VCTL passes VMIN and settles
    exponentially, REFOK steps up to VCTL rise_after_us after that and falls where VCTL passes fall_v downward."""
    time, ramp = start_grid(ramp_us)
    hold_end = ramp + HOLD_S
    vctl = np.interp(time, [0, ramp, hold_end, hold_end + ramp, time[-1]], [0, TOP, TOP, 0, 0])
    crossing = ramp * VMIN / TOP
    if vref is None:
        tau = settle_us * 1e-6 / math.log(10)
        vref = np.maximum(VREF * (1 - 0.1 * np.exp(-(time - crossing) / tau)), 0)
    if refok is None:
        rise = crossing + rise_after_us * 1e-6
        up = vctl * np.clip((time - rise) / START_STEP_S, 0, 1)
        down = np.clip(np.maximum(vctl / 2, rules.REFOK_FLOOR_V) + REFOK_GAIN * (vctl - fall_v), 0, vctl)
        refok = np.where(time <= hold_end, up, down)
    found = {"time": time, "v(vctl)": vctl, "v(vref)": vref, "v(refok)": refok}
    return {name: values for name, values in found.items() if name not in drop}


def cli(*args):
    return run_script(SCRIPT, *args, timeout=60)


printed = helpers.printed


def run_steps(tmp_path, found, binary=True):
    return printed(cli("steps", write_raw(tmp_path / "reference.raw", found, binary)))


def run_start(tmp_path, found):
    return printed(cli("start", write_raw(tmp_path / "reference_start.raw", found)))


def assert_refused(done, words):
    helpers.assert_refused(done, words, SCRIPT)


def test_plain_steps_run(tmp_path):
    figures = run_steps(tmp_path, steps_run())
    print(f"plain steps run: {figures}", flush=True)
    assert sorted(figures) == sorted(reference_figures.STEPS_NAMES)
    for hold in HOLDS:
        assert figures[f"vref_{hold}_v"] == pytest.approx(VREF, abs=1e-12)
    assert figures["ref_error_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["ref_bias_spread_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["ref_current_ua"] == pytest.approx(OWN_UA, rel=1e-9)


@pytest.mark.parametrize("error_pct", [3.99, 4.01, -3.99, -4.01])
def test_error_just_either_side_of_four_percent(tmp_path, error_pct):
    vref = VREF * (1 + error_pct / 100)
    figures = run_steps(tmp_path, steps_run(vref=(VREF, vref, VREF)))
    print(f"VREF {error_pct:+} % at 3.3 V: ref_error_pct {figures['ref_error_pct']}", flush=True)
    assert figures["vref_mid_v"] == pytest.approx(vref, abs=1e-12)
    assert figures["ref_error_pct"] == pytest.approx(abs(error_pct), abs=1e-7)


@pytest.mark.parametrize("order", ["worst_first", "worst_last"])
def test_error_extreme_at_either_end(tmp_path, order):
    # 4.01 % low at one end, 2 % high at the other and 1 % at 3.3 V
    errors = [-4.01, 1.0, 2.0] if order == "worst_first" else [2.0, 1.0, -4.01]
    figures = run_steps(tmp_path, steps_run(vref=[VREF * (1 + error / 100) for error in errors]))
    print(f"{order}: VREF {[figures[f'vref_{hold}_v'] for hold in HOLDS]}, "
          f"ref_error_pct {figures['ref_error_pct']}", flush=True)
    assert figures["ref_error_pct"] == pytest.approx(4.01, abs=1e-7)


@pytest.mark.parametrize("output", ["IBA2", "IBMODE"])
@pytest.mark.parametrize("order", ["worst_first", "worst_last"])
def test_bias_spread_extreme_at_either_end(tmp_path, output, order):
    # 20.5 % off at one end, against 12 % off in every other output at the other end
    worst = NOMINALS[output] * (1 - 0.205)
    place, other = (0, 2) if order == "worst_first" else (2, 0)
    currents = {}
    for name in OUTPUTS:
        levels = [NOMINALS[name]] * 3
        levels[other] = NOMINALS[name] * 1.12
        currents[name] = levels
    currents[output][place] = worst
    figures = run_steps(tmp_path, steps_run(currents=currents))
    print(f"{output} {worst:.4f} uA at the {HOLDS[place]} hold: ref_bias_spread_pct "
          f"{figures['ref_bias_spread_pct']}", flush=True)
    assert figures["ref_bias_spread_pct"] == pytest.approx(20.5, abs=1e-7)


@pytest.mark.parametrize("own", [14.99, 15.01])
def test_supply_current_just_either_side_of_fifteen(tmp_path, own):
    figures = run_steps(tmp_path, steps_run(own=(3.0, own, 30.0)))
    print(f"own current {own} uA at 3.3 V: ref_current_ua {figures['ref_current_ua']}", flush=True)
    assert figures["ref_current_ua"] == pytest.approx(own, abs=1e-7)


@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
def test_supply_current_by_hand(tmp_path, binary):
    # At 3.3 V the pin takes 21.34 uA; the cell delivers 1.31, 1.22 and 1.40 uA of it through IBA1, IBA2 and
    # IBSPARE, and sinks 1.11 and 1.02 uA from the bench through IBPOR and IBMODE, which the pin never carries
    currents = {"IBA1": (1.2, 1.31, 1.3), "IBA2": (1.2, 1.22, 1.3), "IBSPARE": (1.2, 1.40, 1.3),
                "IBPOR": (1.0, 1.11, 1.1), "IBMODE": (1.0, 1.02, 1.1)}
    found = steps_run(currents=currents)
    found["i(vmeter)"] = per_hold(found["time"], [9e-6, 21.34e-6, 30e-6])
    hand = 21.34 - (1.31 + 1.22 + 1.40)
    figures = run_steps(tmp_path, found, binary)
    print(f"ref_current_ua {figures['ref_current_ua']}, by hand {hand:.2f}", flush=True)
    assert hand == pytest.approx(17.41, abs=1e-12)
    assert figures["ref_current_ua"] == pytest.approx(hand, abs=1e-7)


@pytest.mark.parametrize("name", ["IBA1", "IBPOR"])
def test_current_the_wrong_way(tmp_path, name):
    currents = {name: (NOMINALS[name], -NOMINALS[name], NOMINALS[name])}
    assert_refused(cli("steps", write_raw(tmp_path / "run.raw", steps_run(currents=currents))),
                   rf"{name} carries .*the wrong way")


def test_dead_output_leaking_the_wrong_way(tmp_path):
    # An output that is off at VMIN leaks 0.2 pA backwards, which reads as 100 % off rather than a refusal
    figures = run_steps(tmp_path, steps_run(currents={"IBA1": (-2e-7, SOURCE, SOURCE)}))
    print(f"IBA1 off at VMIN: ref_bias_spread_pct {figures['ref_bias_spread_pct']}", flush=True)
    assert figures["ref_bias_spread_pct"] == pytest.approx(100 * (1 + 2e-7 / SOURCE), rel=1e-9)


@pytest.mark.parametrize("low", [VMIN + 2e-3, VMIN - 2e-3])
def test_lowest_hold_not_at_vmin(tmp_path, low):
    done = cli("steps", write_raw(tmp_path / "run.raw", steps_run(vctl_levels=(low, 3.3, 5.0))))
    assert_refused(done, rf"low hold of VCTL.*not at {VMIN:g} V")
    fine = run_steps(tmp_path, steps_run(vctl_levels=(VMIN + 0.5e-3, 3.3, 5.0)))
    assert fine["ref_error_pct"] == pytest.approx(0, abs=1e-9)


def test_two_holds_only(tmp_path):
    # VCTL ramps from VMIN straight to 5 V, so the hold at 3.3 V is missing
    found = steps_run()
    time = found["time"]
    found["v(vctl)"] = np.interp(time, [0, 20e-6, 30e-6, 40.5e-6, 50e-6], [0, VMIN, VMIN, 5, 5])
    assert_refused(cli("steps", write_raw(tmp_path / "run.raw", found)), "2 times")


def test_plain_start_run(tmp_path):
    figures = run_start(tmp_path, start_run())
    print(f"plain start run: {figures}", flush=True)
    assert sorted(figures) == sorted(reference_figures.START_NAMES)
    assert figures["vref_final_v"] == pytest.approx(VREF, rel=1e-9)
    assert figures["ref_start_us"] == pytest.approx(1.0, abs=1e-3)
    # REFOK counts high half a step after its rise 1.5 us past VMIN, in the hold, where VREF is
    # 10 % times 10 ** -(1.5 + 0.0025) low
    assert figures["refok_rise_v"] == pytest.approx(TOP, abs=1e-9)
    assert figures["refok_settled_pct"] == pytest.approx(100 * 0.1 * 10 ** -(1.5 + START_STEP_S / 2e-6), rel=1e-4)
    assert figures["refok_fall_v"] == pytest.approx(2.5, abs=1e-9)
    assert figures["refok_drop_v"] == 0


@pytest.mark.parametrize("settle_us", [1.99, 2.01])
@pytest.mark.parametrize("ramp_us", [1, 20])
def test_start_time_either_side_of_two_us(tmp_path, ramp_us, settle_us):
    figures = run_start(tmp_path, start_run(ramp_us, settle_us, rise_after_us=3))
    print(f"{ramp_us} us ramp, VREF within 1 % {settle_us} us after VMIN: ref_start_us {figures['ref_start_us']}",
          flush=True)
    assert figures["ref_start_us"] == pytest.approx(settle_us, abs=1e-3)


@pytest.mark.parametrize("ramp_us", [1, 20])
def test_start_time_never_settled(tmp_path, ramp_us):
    # VREF creeps up 3 % over the last 0.5 us of the hold, so it ends 1.5 % above its mean over them
    time, ramp = start_grid(ramp_us)
    hold_end = ramp + HOLD_S
    vref = np.interp(time, [0, hold_end - 0.5e-6, hold_end, time[-1]], [VREF, VREF, VREF * 1.03, VREF * 1.03])
    figures = run_start(tmp_path, start_run(ramp_us, vref=vref))
    whole = (hold_end - ramp * VMIN / TOP) * 1e6
    print(f"{ramp_us} us ramp, VREF still moving: ref_start_us {figures['ref_start_us']}, whole {whole}", flush=True)
    assert figures["ref_start_us"] == pytest.approx(whole, abs=1e-6)


@pytest.mark.parametrize("error_pct", [0.99, 1.01])
@pytest.mark.parametrize("ramp_us", [1, 20])
def test_refok_rising_either_side_of_one_percent(tmp_path, ramp_us, error_pct):
    # VREF is flat error_pct low for 0.3 us either side of REFOK's rise, then moves to VREF
    time, ramp = start_grid(ramp_us)
    rise = ramp * VMIN / TOP + 1e-6
    low = VREF * (1 - error_pct / 100)
    vref = np.interp(time, [0, rise - 0.3e-6, rise + 0.3e-6, rise + 0.6e-6, time[-1]], [0, low, low, VREF, VREF])
    figures = run_start(tmp_path, start_run(ramp_us, rise_after_us=1, vref=vref))
    hand_vctl = np.interp(rise + START_STEP_S / 2, time, np.interp(time, [0, ramp], [0, TOP]))
    print(f"{ramp_us} us ramp, VREF {error_pct} % low at REFOK's rise: refok_settled_pct "
          f"{figures['refok_settled_pct']}, refok_rise_v {figures['refok_rise_v']}", flush=True)
    assert figures["refok_settled_pct"] == pytest.approx(error_pct, abs=1e-7)
    assert figures["refok_rise_v"] == pytest.approx(hand_vctl, abs=TOP / ramp * START_STEP_S)


@pytest.mark.parametrize("fall_v", [VMIN + 0.01, VMIN - 0.01])
@pytest.mark.parametrize("ramp_us", [1, 20])
def test_refok_falling_either_side_of_vmin(tmp_path, ramp_us, fall_v):
    # REFOK still counts high just under VMIN when it falls below VMIN, so the highest VCTL is VMIN itself
    figures = run_start(tmp_path, start_run(ramp_us, fall_v=fall_v))
    print(f"{ramp_us} us ramp, REFOK falls at {fall_v} V: refok_fall_v {figures['refok_fall_v']}, "
          f"refok_drop_v {figures['refok_drop_v']}", flush=True)
    assert figures["refok_fall_v"] == pytest.approx(fall_v, abs=1e-9)
    assert figures["refok_drop_v"] == (0 if fall_v > VMIN else pytest.approx(VMIN, abs=1e-9))


def test_refok_coming_back_below_vmin(tmp_path):
    # REFOK falls at 2.5 V on the way down and counts high again from 1.5 V to 1.4 V
    time, ramp = start_grid(1)
    found = start_run()
    vctl = found["v(vctl)"]
    level = np.maximum(vctl / 2, rules.REFOK_FLOOR_V)
    back = REFOK_GAIN * np.maximum(vctl - 2.5, np.minimum(vctl - 1.4, 1.5 - vctl))
    found["v(refok)"] = np.where(time <= ramp + HOLD_S, found["v(refok)"], np.clip(level + back, 0, vctl))
    figures = run_start(tmp_path, found)
    print(f"REFOK back high below VMIN: {figures}", flush=True)
    assert figures["refok_fall_v"] == pytest.approx(2.5, abs=1e-9)
    assert figures["refok_drop_v"] == pytest.approx(1.5, abs=1e-9)


def test_refok_never_rises(tmp_path):
    found = start_run()
    found["v(refok)"] = found["v(vctl)"] / 2
    done = cli("start", write_raw(tmp_path / "run.raw", found))
    figures = printed(done)
    print(f"REFOK at the threshold and never above it: {figures}", flush=True)
    assert figures["refok_settled_pct"] == 100
    assert figures["refok_rise_v"] == 0 and figures["refok_fall_v"] == 0 and figures["refok_drop_v"] == 0
    assert re.search(r"(?m)^note: REFOK never rises", done.stdout)


def test_refok_high_at_the_start(tmp_path):
    found = start_run()
    found["v(refok)"] = np.full_like(found["time"], 1.5)
    assert_refused(cli("start", write_raw(tmp_path / "run.raw", found)), "REFOK counts high at the start")


def test_start_without_a_fall(tmp_path):
    found = start_run()
    time = found["time"]
    found["v(vctl)"] = np.interp(time, [0, 1e-6, time[-1]], [0, TOP, TOP])
    assert_refused(cli("start", write_raw(tmp_path / "run.raw", found)), "never falls below VMIN")


@pytest.mark.parametrize("mode", ["steps", "start"])
def test_missing_file(tmp_path, mode):
    assert_refused(cli(mode, tmp_path / "absent.raw"), "cannot read")


def test_garbled_files(tmp_path):
    whole = write_raw(tmp_path / "whole.raw", steps_run()).read_bytes()
    cases = {
        "noise": bytes(range(256)) * 40,
        "no_title": whole.replace(b"Title:", b"Tilte:", 1),
        "bad_count": whole.replace(b"No. Points: ", b"No. Points: x", 1),
    }
    for name, data in cases.items():
        print(f"garbled: {name}", flush=True)
        path = tmp_path / f"{name}.raw"
        path.write_bytes(data)
        assert_refused(cli("steps", path), "garbled|not an ngspice|not a positive")


@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
def test_truncated_file(tmp_path, binary):
    whole = write_raw(tmp_path / "whole.raw", start_run(), binary).read_bytes()
    for keep in (len(whole) - 8, len(whole) // 2):
        print(f"kept {keep} of {len(whole)} bytes", flush=True)
        cut = tmp_path / f"cut{keep}.raw"
        cut.write_bytes(whole[:keep])
        assert_refused(cli("start", cut), "truncated")


@pytest.mark.parametrize("mode, name", [("steps", "v(vref)"), ("steps", "i(vmeter)"), ("steps", "i(vmo)"),
                                        ("start", "v(refok)"), ("start", "v(vref)")])
def test_missing_vector(tmp_path, mode, name):
    found = steps_run(drop=(name,)) if mode == "steps" else start_run(drop=(name,))
    assert_refused(cli(mode, write_raw(tmp_path / "run.raw", found)), re.escape(name))


@pytest.mark.parametrize("mode", ["steps", "start"])
def test_nan_value(tmp_path, mode):
    found = steps_run() if mode == "steps" else start_run()
    found["v(vref)"] = found["v(vref)"].copy()
    found["v(vref)"][len(found["time"]) // 2] = np.nan
    assert_refused(cli(mode, write_raw(tmp_path / "run.raw", found)), "not finite")


# Stand-in reference cell with ideal currents: the cell takes 5 uA of its own from VCTL, delivers 1.25, 1.30 and
# 1.20 uA from VCTL through IBA1, IBA2 and IBSPARE, and sinks 1.08 and 1.00 uA through IBPOR and IBMODE.
# VREF follows VCTL up to 2 % above its nominal at VCTL = knee, and REFOK follows VCTL above 2.5 V.
STAND_IN = """\
.subckt reference vctl vss vref refok iba1 iba2 ibpor ibmode ibspare
Iown vctl vss 5u
Ia1 vctl iba1 1.25u
Ia2 vctl iba2 1.30u
Isp vctl ibspare 1.20u
Ipo ibpor vss 1.08u
Imo ibmode vss 1.00u
Bref vref vss V={vref}*min(v(vctl)/{knee}, 1)
Bok refok vss V=v(vctl)*(v(vctl) > 2.5 ? 1 : 0)
.ends reference
"""


def test_decks_on_a_stand_in_cell(tmp_path):
    # Bare ngspice gives each source's current its own sign, so a swapped sign refuses the run
    cell = STAND_IN.format(vref=VREF * 1.02, knee=1.5)
    helpers.run_stand_in(ROOT / "benches" / "reference.sp", cell, tmp_path / "steps")
    steps = printed(cli("steps", tmp_path / "steps" / "reference.raw"))
    print(f"reference deck on the stand-in: {steps}", flush=True)
    assert steps["ref_error_pct"] == pytest.approx(2.0, abs=1e-6)
    assert steps["ref_bias_spread_pct"] == pytest.approx(100 * (1.08 - 1.00) / 1.08, abs=1e-6)
    assert steps["ref_current_ua"] == pytest.approx(5.0, abs=1e-6)

    # With its knee at 2 V, VREF enters 1 % of its final value at VCTL 1.98 V, 0.18 V past VMIN on a ramp of 5 V/us
    cell = STAND_IN.format(vref=VREF * 1.02, knee=2)
    helpers.run_stand_in(ROOT / "benches" / "reference_start.sp", cell, tmp_path / "start")
    start = printed(cli("start", tmp_path / "start" / "reference_start.raw"))
    hand = (2 * (1 - 0.01) - VMIN) / 5
    print(f"reference start deck on the stand-in: {start}, ref_start_us by hand {hand:.4f}", flush=True)
    assert start["vref_final_v"] == pytest.approx(VREF * 1.02, rel=1e-9)
    # The samples, up to 10 ns apart, cut the knee of VREF, so the exit may come up to one step late
    assert hand <= start["ref_start_us"] + 1e-6 <= hand + 0.01 + 1e-6
    assert start["refok_settled_pct"] == pytest.approx(0, abs=1e-6)
    assert start["refok_rise_v"] == pytest.approx(2.5, abs=0.06)
    assert start["refok_fall_v"] == pytest.approx(2.5, abs=0.06)
    assert start["refok_drop_v"] == 0
