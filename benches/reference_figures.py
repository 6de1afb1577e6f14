# Reference cell figures from the raw waveforms

import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from pce_from_load import RawError, integral, read_raw, report, vector  # noqa: E402
from pewter import rules  # noqa: E402

VMIN = rules.REFERENCE_VMIN_V
# The reference bench holds VCTL at these levels, and each must be met within the tolerance
LEVELS_V = {"low": VMIN, "mid": 3.3, "high": 5.0}
LEVEL_TOLERANCE_V = 1e-3
# A hold is a stretch over which VCTL stays within the band, at least HOLD_LEAST_S long
HOLD_BAND_V = 1e-3
HOLD_LEAST_S = 2e-6
# Each quantity is read as its mean over the last stretch of a hold
READ_S = 0.5e-6
SETTLED_FRACTION = 0.01
# Each bias output: the bench's source that carries its current, its nominal in uA, and whether the
# cell delivers it from VCTL. ngspice counts a source's current from its + node through it to its - node,
# so the current delivered into va1's + node and the current sunk from vpo's - node are both positive.
OUTPUTS = {
    "IBA1": ("i(va1)", rules.REFERENCE_SOURCE_UA, True),
    "IBA2": ("i(va2)", rules.REFERENCE_SOURCE_UA, True),
    "IBSPARE": ("i(vsp)", rules.REFERENCE_SOURCE_UA, True),
    "IBPOR": ("i(vpo)", rules.REFERENCE_SINK_UA, False),
    "IBMODE": ("i(vmo)", rules.REFERENCE_SINK_UA, False),
}
# An output that is off leaks a few pA either way, and is read as it is. A larger current the wrong way
# means a broken output or a swapped source, so it is refused.
LEAKAGE_UA = 0.01
STEPS_NAMES = ("vref_low_v", "vref_mid_v", "vref_high_v", "ref_error_pct", "ref_bias_spread_pct", "ref_current_ua")
START_NAMES = ("vref_final_v", "ref_start_us", "refok_settled_pct", "refok_rise_v", "refok_fall_v", "refok_drop_v")
# Settling error printed when REFOK never rises, so that it fails its row
NEVER_PCT = 100.0


def holds(time, vctl, band=HOLD_BAND_V, least=HOLD_LEAST_S):
    """Start and end times of each stretch of VCTL that stays within band for the time least or longer."""
    times, values = time.tolist(), vctl.tolist()
    found, first = [], 0
    low = high = values[0]
    for index in range(1, len(values) + 1):
        if index < len(values):
            low, high = min(low, values[index]), max(high, values[index])
            if high - low <= band:
                continue
        if times[index - 1] - times[first] >= least:
            found.append((times[first], times[index - 1]))
        if index < len(values):
            first, low, high = index, values[index], values[index]
    return found


def end_mean(time, values, stop):
    """Mean of the sampled values over the READ_S before stop."""
    return integral(time, values, stop - READ_S, stop) / READ_S


def crossings(time, values, level=0.0):
    """Interpolated times at which values pass above level and fall back to it or below, as two arrays."""
    above = values > level
    rising = np.flatnonzero(~above[:-1] & above[1:])
    falling = np.flatnonzero(above[:-1] & ~above[1:])

    def place(before):
        fraction = (level - values[before]) / (values[before + 1] - values[before])
        return time[before] + fraction * (time[before + 1] - time[before])

    return place(rising), place(falling)


def steps_figures(vectors):
    """Figures of the reference bench as a dict, and notes on where the extremes are."""
    time = vectors["time"]
    vctl = vector(vectors, "v(vctl)")
    vref = vector(vectors, "v(vref)")
    meter = vector(vectors, "i(vmeter)")
    currents = {name: vector(vectors, source) for name, (source, _, _) in OUTPUTS.items()}

    # Find the three holds and check their levels
    found = holds(time, vctl)
    if len(found) != len(LEVELS_V):
        raise RawError(f"VCTL holds still for {HOLD_LEAST_S * 1e6:g} us or more {len(found)} times, "
                       f"where the bench holds it at {len(LEVELS_V)} levels")
    ends = sorted((end_mean(time, vctl, stop), stop) for _, stop in found)
    for (name, nominal), (level, stop) in zip(LEVELS_V.items(), ends):
        if abs(level - nominal) > LEVEL_TOLERANCE_V:
            raise RawError(f"the {name} hold of VCTL, ending at {stop * 1e6:.6g} us, is at {level:.6g} V, "
                           f"not at {nominal:g} V within {LEVEL_TOLERANCE_V * 1e3:g} mV")
    stops = {name: stop for name, (_, stop) in zip(LEVELS_V, ends)}

    # Read VREF and its error at each hold
    result, notes = {}, []
    errors = {}
    for name, stop in stops.items():
        result[f"vref_{name}_v"] = end_mean(time, vref, stop)
        errors[name] = 100 * abs(result[f"vref_{name}_v"] - rules.REFERENCE_VREF_V) / rules.REFERENCE_VREF_V
    worst = max(errors, key=errors.get)
    result["ref_error_pct"] = errors[worst]
    notes.append(f"the largest VREF error is at the {LEVELS_V[worst]:g} V hold")

    # Read each output at each hold, refusing one that flows the wrong way
    amps = {}
    for output, (source, nominal, _) in OUTPUTS.items():
        for name, stop in stops.items():
            amps[output, name] = end_mean(time, currents[output], stop)
            if amps[output, name] * 1e6 < -LEAKAGE_UA:
                raise RawError(f"{output} carries {amps[output, name] * 1e6:.4g} uA through {source} at the "
                               f"{LEVELS_V[name]:g} V hold, the wrong way for the cell's output: "
                               "a broken output or a swapped source")
    spreads = {key: 100 * abs(value * 1e6 - OUTPUTS[key[0]][1]) / OUTPUTS[key[0]][1] for key, value in amps.items()}
    output, name = max(spreads, key=spreads.get)
    result["ref_bias_spread_pct"] = spreads[output, name]
    notes.append(f"the largest bias deviation is {output}'s at the {LEVELS_V[name]:g} V hold")

    # Take the delivered outputs from the current into the VCTL pin at 3.3 V
    pin = end_mean(time, meter, stops["mid"])
    if pin * 1e6 < -LEAKAGE_UA:
        raise RawError(f"i(vmeter) is {pin * 1e6:.4g} uA at the {LEVELS_V['mid']:g} V hold, "
                       "the wrong way for a current into the cell's VCTL pin")
    delivered = sum(amps[output, "mid"] for output, (_, _, from_vctl) in OUTPUTS.items() if from_vctl)
    result["ref_current_ua"] = (pin - delivered) * 1e6
    return result, notes


def start_figures(vectors):
    """Figures of the reference start bench as a dict, and notes on what could not be seen."""
    time = vectors["time"]
    vctl = vector(vectors, "v(vctl)")
    vref = vector(vectors, "v(vref)")
    refok = vector(vectors, "v(refok)")

    # Find the hold at the top of VCTL
    top = float(vctl.max())
    at_top = np.flatnonzero(vctl >= top - HOLD_BAND_V)
    first, last = at_top[0], at_top[-1]
    if at_top.size != last - first + 1:
        raise RawError(f"VCTL leaves its top of {top:.6g} V and comes back, where the bench holds it there once")
    hold_start, hold_end = float(time[first]), float(time[last])
    if hold_end - hold_start < HOLD_LEAST_S:
        raise RawError(f"VCTL holds its top of {top:.6g} V for {(hold_end - hold_start) * 1e6:.6g} us, "
                       f"shorter than {HOLD_LEAST_S * 1e6:g} us")
    if top <= VMIN or vctl[0] >= VMIN:
        raise RawError(f"VCTL goes from {vctl[0]:.6g} V to {top:.6g} V, so it never rises through VMIN ({VMIN:g} V)")
    if vctl[last:].min() >= VMIN:
        raise RawError(f"VCTL never falls below VMIN ({VMIN:g} V) after its hold")

    # Take VREF's final value and VCTL's rise through VMIN
    final = end_mean(time, vref, hold_end)
    if final <= 0:
        raise RawError(f"VREF ends the hold at {final:.6g} V, so no settling can be read against it")
    rising, _ = crossings(time, vctl, VMIN)
    start = float(rising[0])
    result = {"vref_final_v": final}
    notes = []

    # Find the last exit of VREF into its 1 % band before the hold ends
    inside = (time > start) & (time <= hold_end)
    t = np.concatenate(([start], time[inside]))
    v = np.concatenate(([np.interp(start, time, vref)], vref[inside]))
    band = SETTLED_FRACTION * final
    outside = np.abs(v - final) > band
    if not outside.any():
        result["ref_start_us"] = 0.0
    elif outside[-1]:
        result["ref_start_us"] = (hold_end - start) * 1e6
        notes.append(f"VREF is still more than {SETTLED_FRACTION:.0%} from its final value when the hold ends")
    else:
        before = np.flatnonzero(outside)[-1]
        bound = final + math.copysign(band, v[before] - final)
        fraction = (bound - v[before]) / (v[before + 1] - v[before])
        result["ref_start_us"] = (t[before] + fraction * (t[before + 1] - t[before]) - start) * 1e6

    # Find REFOK's rise and its fall after the hold
    excess = refok - np.maximum(vctl / 2, rules.REFOK_FLOOR_V)
    if excess[0] > 0:
        raise RawError(f"REFOK counts high at the start of the run, with VCTL at {vctl[0]:.6g} V")
    rises, falls = crossings(time, excess)
    if rises.size:
        rise = rises[0]
        result["refok_settled_pct"] = 100 * abs(np.interp(rise, time, vref) - final) / final
        result["refok_rise_v"] = float(np.interp(rise, time, vctl))
    else:
        result["refok_settled_pct"], result["refok_rise_v"] = NEVER_PCT, 0.0
        notes.append(f"REFOK never rises, so refok_settled_pct is {NEVER_PCT:g} and refok_rise_v is 0")
    later = falls[falls > hold_end]
    if later.size:
        result["refok_fall_v"] = float(np.interp(later[0], time, vctl))
    else:
        result["refok_fall_v"] = 0.0
        notes.append("REFOK does not fall after the hold, so refok_fall_v is 0")

    # Take the highest VCTL below VMIN on the way down at which REFOK counts high, including each edge of
    # REFOK, since VCTL falls between the samples
    _, down = crossings(time, vctl, VMIN)
    below = float(down[down >= hold_end][0])
    after = time > below
    edges = np.concatenate((rises, falls))
    edges = edges[edges > below]
    highs = [level for level in [*vctl[after & (excess > 0)], *np.interp(edges, time, vctl)] if level <= VMIN]
    if np.interp(below, time, excess) > 0:
        highs.append(VMIN)
    result["refok_drop_v"] = float(max(highs, default=0.0))

    return result, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description="Reference cell figures from an ngspice raw file.")
    parser.add_argument("mode", choices=("steps", "start"),
                        help="steps for the reference bench, start for the reference start bench")
    parser.add_argument("raw", help="raw file that the deck wrote (binary or ascii)")
    args = parser.parse_args(argv)
    figures, names = (steps_figures, STEPS_NAMES) if args.mode == "steps" else (start_figures, START_NAMES)
    try:
        result, notes = figures(read_raw(args.raw))
        for name in names:
            if not math.isfinite(result[name]):
                raise RawError(f"{name} is {result[name]}, not a finite number")
    except RawError as error:
        print(f"reference_figures: error: {error}", file=sys.stderr)
        return 1
    report(result, names, notes)
    return 0


if __name__ == "__main__":
    sys.exit(main())
