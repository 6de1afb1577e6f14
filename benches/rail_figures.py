# Control-rail figures from the raw waveforms

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from pce_from_load import CYCLES, FREQ, LEAST_POINTS_PER_CYCLE, RawError, integral, read_raw, report, vector  # noqa: E402

# Enable time reported when RDY never rises, finite so that it fails any row rather than the parse
NEVER_US = 1000.0
# RDY must also pass this level, because below it no enable device is on at ss_cold (NMOS threshold
# 0.91 V), and both nets start at zero
ENABLE_FLOOR_V = 1.0
# A rise of RDY counts only once RDY has fallen this fraction of VCTL below the enable level, so that a slow or
# noisy edge counts once. Above a 2 V rail the lower level is then 30 % of VCTL, the usual CMOS input-low level.
RDY_HYSTERESIS = 0.2
NAMES = ("vctl_v", "vctl_min_v", "vctl_peak_v", "vctl_drift_pct", "enable_us", "rdy_rises", "vdc_before_v",
         "vdc_after_v", "pump_stress_v")
# The pump's flying capacitors' top plates, as the decks save them
TOP_PLATES = ("v(xctl.x1)", "v(xctl.x2)")


def lowest(time, values, start, stop):
    """Lowest value of the sampled waveform from start to stop, with both ends interpolated."""
    inside = values[(time > start) & (time < stop)]
    ends = np.interp([start, stop], time, values)
    return float(min(ends.min(), inside.min(initial=np.inf)))


def window(time, freq=FREQ, cycles=CYCLES):
    """Start and stop of the last cycles periods of the run."""
    period = 1 / freq
    stop = float(time[-1])
    start = stop - cycles * period
    span = stop - time[0]
    if span < 2 * cycles * period * (1 - 1e-9):
        raise RawError(f"the run covers {span * 1e6:.6g} us, shorter than two windows of {cycles} cycles "
                       f"({2 * cycles * period * 1e6:.6g} us)")

    # Count each cycle on its own, because ngspice steps finely at the edges and coarsely in between
    edges = start + period * np.arange(cycles + 1)
    edges[-1] = stop
    for number in range(cycles):
        points = np.searchsorted(time, edges[number + 1], "right") - np.searchsorted(time, edges[number], "left")
        if points < LEAST_POINTS_PER_CYCLE:
            raise RawError(f"cycle {number + 1} of the window ({edges[number] * 1e6:.6g} us to "
                           f"{edges[number + 1] * 1e6:.6g} us) holds {points} time points, "
                           f"fewer than {LEAST_POINTS_PER_CYCLE}")
    return start, stop


def enable_time(time, vctl, rdy):
    """First time at which RDY rises through half of VCTL and the floor, or None."""
    excess = rdy - np.maximum(vctl / 2, ENABLE_FLOOR_V)
    rising = np.flatnonzero((excess[:-1] < 0) & (excess[1:] >= 0))
    if not rising.size:
        return None
    before = rising[0]
    fraction = -excess[before] / (excess[before + 1] - excess[before])
    return float(time[before] + fraction * (time[before + 1] - time[before]))


def rdy_rises(vctl, rdy):
    """How many times RDY rises through the enable level over the run, with hysteresis.

    A rise counts when RDY reaches max(VCTL/2, ENABLE_FLOOR_V) after having been below that level less
    RDY_HYSTERESIS of VCTL. A run that starts with RDY below the enable level starts ready to count, as
    enable_time does.
    """
    enable = np.maximum(vctl / 2, ENABLE_FLOOR_V)
    lower = enable - RDY_HYSTERESIS * vctl

    # Mark each sample high, low or in between
    state = np.where(rdy >= enable, 1, np.where(rdy < lower, -1, 0))
    state[0] = 1 if rdy[0] >= enable[0] else -1

    # Count the low-to-high steps, skipping the samples in between
    marked = state[state != 0]
    return int(np.count_nonzero((marked[:-1] < 0) & (marked[1:] > 0)))


def pump_stress(x1, x2, vctl):
    """Highest voltage over the run between the top plates, and from either plate to VCTL or VSS."""
    return float(max(np.abs(difference).max() for difference in (x1 - x2, x1 - vctl, x2 - vctl, x1, x2)))


def figures(vectors, freq=FREQ, cycles=CYCLES):
    """The figures as a dict, and the notes that go with them."""
    time = vectors["time"]
    vctl = vector(vectors, "v(vctl)")
    rdy = vector(vectors, "v(rdy)")
    vdc = vector(vectors, "v(vdc)")
    x1, x2 = (vector(vectors, name) for name in TOP_PLATES)
    period = 1 / freq
    start, stop = window(time, freq, cycles)

    # Rail over the window and the run, and its change from the window before
    mean = integral(time, vctl, start, stop) / (stop - start)
    before = integral(time, vctl, 2 * start - stop, start) / (stop - start)
    result = {
        "vctl_v": mean,
        "vctl_drift_pct": 100 * abs(mean - before) / mean,
        "vctl_min_v": lowest(time, vctl, start, stop),
        "vctl_peak_v": float(vctl.max()),
        "pump_stress_v": pump_stress(x1, x2, vctl),
    }
    notes = []

    # Enable and VDC on either side of it
    enable = enable_time(time, vctl, rdy)
    if enable is None:
        result.update(enable_us=NEVER_US, vdc_before_v=0.0, vdc_after_v=0.0)
        notes.append(f"RDY never rises through half of VCTL and {ENABLE_FLOOR_V:g} V, so enable_us is {NEVER_US:g} "
                     "and the VDC figures around the enable are 0")
    else:
        # Take VDC before an enable in the first cycle from the start of the run
        early = max(enable - period, float(time[0]))
        if enable <= early:
            raise RawError(f"RDY rises at {enable * 1e6:.6g} us, at the start of the run, "
                           "so VDC before the enable cannot be read")
        if enable + period > stop:
            raise RawError(f"RDY rises at {enable * 1e6:.6g} us, less than one input cycle before the run ends, "
                           "so VDC after the enable cannot be read")
        result["enable_us"] = enable * 1e6
        result["vdc_before_v"] = integral(time, vdc, early, enable) / (enable - early)
        result["vdc_after_v"] = lowest(time, vdc, enable + period, stop)
    result["rdy_rises"] = rdy_rises(vctl, rdy)

    for name, value in result.items():
        if not math.isfinite(value):
            raise RawError(f"{name} is {value}, not a finite number")
    return result, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description="Control-rail figures from an ngspice raw file.")
    parser.add_argument("raw", help="raw file that the deck wrote (binary or ascii)")
    parser.add_argument("--log", help="the deck's log, accepted as the other post scripts accept it and not read")
    args = parser.parse_args(argv)
    try:
        result, notes = figures(read_raw(args.raw))
    except RawError as error:
        print(f"rail_figures: error: {error}", file=sys.stderr)
        return 1
    report(result, NAMES, notes)
    return 0


if __name__ == "__main__":
    sys.exit(main())
