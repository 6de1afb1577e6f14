# PCE from load energy in the raw waveforms

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

FREQ = 13.56e6
CYCLES = 20
# Fewer samples a cycle than this cannot resolve the conduction pulses
LEAST_POINTS_PER_CYCLE = 20
HEADER_KEYS = ("plotname", "flags", "no. variables", "no. points")


class RawError(Exception):
    """The raw file or the window cannot give a trustworthy figure."""


def vector_name(name):
    """One spelling for a vector: v(vdc), i(vsrc), i(@rload[i])."""
    name = name.strip().lower()
    if match := re.fullmatch(r"(\S+)#branch", name):
        return f"i({match[1]})"
    if name.startswith("@"):
        return f"i({name})" if name.endswith("[i]") else name
    if re.fullmatch(r"[vi]\(.+\)", name) or name == "time":
        return name
    return f"v({name})"


def _header(data, at, path):
    """The header fields and variable names of the plot at byte offset at, and where its values start."""
    fields, names = {}, []
    while True:
        end = data.find(b"\n", at)
        if end < 0:
            raise RawError(f"{path}: the header ends before its values start (truncated file)")
        try:
            line = data[at:end].decode("ascii").rstrip("\r")
        except UnicodeDecodeError:
            raise RawError(f"{path}: the header holds bytes that are not text (garbled file)") from None
        at = end + 1
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if line.strip() and not colon:
            raise RawError(f"{path}: the header line {line[:60]!r} is not a raw file's (garbled file)")
        if key in ("binary", "values"):
            break
        if key == "variables":
            count = _count(fields, "no. variables", path)
            for _ in range(count):
                end = data.find(b"\n", at)
                words = data[at:end].decode("ascii", "replace").split() if end >= 0 else []
                if len(words) < 3 or not words[0].isdigit() or int(words[0]) != len(names):
                    raise RawError(f"{path}: the list of variables is cut short or garbled")
                names.append(vector_name(words[1]))
                at = end + 1
        elif line.strip():
            fields[key] = value.strip()
    missing = [key for key in HEADER_KEYS if key not in fields]
    if missing or not names:
        raise RawError(f"{path}: the header lacks {', '.join(missing) or 'its variables'} (not an ngspice raw file)")
    return fields, names, key, at


def _count(fields, key, path):
    text = fields.get(key, "")
    if not text.isdigit() or int(text) < 1:
        raise RawError(f"{path}: the header's {key} is {text!r}, not a positive whole number")
    return int(text)


def read_raw(path):
    """The vectors of the transient plot of an ngspice raw file (binary or ascii), as {name: array}."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawError(f"cannot read the raw file {path}: {error.strerror}") from None
    if not data.startswith(b"Title:"):
        raise RawError(f"{path}: not an ngspice raw file (no Title line at the start)")
    plots, at = [], 0
    while at < len(data):
        fields, names, kind, at = _header(data, at, path)
        if "complex" in fields["flags"].lower():
            raise RawError(f"{path}: plot {fields['plotname']!r} is complex; a transient plot is real")
        if len(names) != _count(fields, "no. variables", path):
            raise RawError(f"{path}: the header lists {len(names)} variables but announces {fields['no. variables']}")
        points = _count(fields, "no. points", path)
        if kind == "binary":
            size = points * len(names) * 8
            if len(data) - at < size:
                raise RawError(f"{path}: {len(data) - at} bytes of values where {points} points need {size} (truncated file)")
            values = np.frombuffer(data, dtype="<f8", count=points * len(names), offset=at).reshape(points, len(names))
            at += size
        else:
            values, at = _ascii_values(data, at, points, len(names), path)
        plots.append((fields["plotname"], dict(zip(names, values.T.copy()))))
        if at < len(data) and not data[at:].lstrip(b"\r\n").startswith(b"Title:"):
            if data[at:].strip():
                raise RawError(f"{path}: bytes follow the last plot that are not another plot (garbled file)")
            break
        at = len(data) - len(data[at:].lstrip(b"\r\n"))
    transient = [vectors for name, vectors in plots if name.lower().startswith("transient")]
    if len(transient) != 1:
        raise RawError(f"{path}: {len(transient)} transient plots, where one is needed")
    return _checked(transient[0], path)


def _ascii_values(data, at, points, count, path):
    """The values of an ascii plot: each point is its index and then one number a variable."""
    end = data.find(b"\nTitle:", at)
    block = data[at:] if end < 0 else data[at:end + 1]
    words = block.split()
    # ngspice ends every line with a newline, so a file cut inside a number ends without one
    if len(words) < points * (count + 1) or not block.endswith(b"\n"):
        raise RawError(f"{path}: {len(words)} numbers where {points} points need {points * (count + 1)} (truncated file)")
    if len(words) > points * (count + 1):
        raise RawError(f"{path}: more numbers than {points} points hold (garbled file)")
    table = np.array(words, dtype=object).reshape(points, count + 1)
    if [word.decode("ascii", "replace") for word in table[:, 0]] != [str(n) for n in range(points)]:
        raise RawError(f"{path}: the point numbers of the ascii values are out of order (garbled file)")
    try:
        values = np.array([[float(word) for word in row] for row in table[:, 1:]], dtype=float)
    except ValueError:
        raise RawError(f"{path}: a value is not a number (garbled file)") from None
    return values, at + len(block)


def _checked(vectors, path):
    if "time" not in vectors:
        raise RawError(f"{path}: the transient plot has no time vector")
    for name, values in vectors.items():
        if not np.all(np.isfinite(values)):
            raise RawError(f"{path}: the vector {name} holds values that are not finite (garbled file)")
    time = vectors["time"]
    if len(time) < 2 or np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise RawError(f"{path}: the time vector does not rise (garbled file)")
    return vectors


def integral(time, values, start, stop):
    """Trapezoidal integral of the sampled values from start to stop, interpolating at both ends."""
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    y = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum(np.diff(t) * (y[1:] + y[:-1]) / 2))


def vector(vectors, name):
    key = vector_name(name)
    if key not in vectors:
        raise RawError(f"the raw file has no vector {key}; it holds {', '.join(sorted(vectors))}")
    return vectors[key]


def efficiency(vectors, freq=FREQ, cycles=CYCLES, stop=None, load_node="vdc", load_current="@rload[i]",
               source="vsrc", source_plus="nsrc", source_minus="ac2"):
    """Energies over the window and the PCE in percent, as a dict.

    The window is the cycles periods of freq that end at stop (default: the end of the data).
    """
    if not (math.isfinite(freq) and freq > 0) or not (isinstance(cycles, int) and cycles > 0):
        raise RawError(f"the window needs a positive frequency and whole number of cycles, not {freq!r} and {cycles!r}")
    time = vectors["time"]
    stop = time[-1] if stop is None else float(stop)
    start = stop - cycles / freq
    slack = 1e-9 * (time[-1] - time[0])
    if stop > time[-1] + slack or start < time[0] - slack:
        raise RawError(f"the window from {start:.6g} s to {stop:.6g} s runs past the data, "
                       f"which covers {time[0]:.6g} s to {time[-1]:.6g} s")
    inside = np.count_nonzero((time >= start) & (time <= stop))
    if inside < LEAST_POINTS_PER_CYCLE * cycles:
        raise RawError(f"only {inside} time points in the window, fewer than {LEAST_POINTS_PER_CYCLE} a cycle")
    load_power = vector(vectors, f"v({load_node})") * vector(vectors, load_current)
    drive = vector(vectors, f"v({source_plus})") - vector(vectors, f"v({source_minus})")
    # ngspice's i(source) flows into the source's + terminal, so the power it delivers is -v*i
    source_power = -drive * vector(vectors, f"i({source})")
    load_energy = integral(time, load_power, start, stop)
    source_energy = integral(time, source_power, start, stop)
    if source_energy <= 0:
        raise RawError(f"the source delivers {source_energy:.4g} J over the window, no net energy: "
                       "is the source current's sign swapped?")
    if load_energy < 0:
        raise RawError(f"the load takes {load_energy:.4g} J over the window: is the load current's sign swapped?")
    pce = 100 * load_energy / source_energy
    if pce > 100:
        raise RawError(f"the load takes more energy than the source delivers ({pce:.4g} %): a scale or sign is wrong")
    return {"start": start, "stop": stop, "load_energy": load_energy, "source_energy": source_energy, "pce_pct": pce}


def report(result, names, notes):
    """Print each figure as signoff reads it, then the notes."""
    for name in names:
        print(f"{name} = {result[name]:.9g}")
    for note in notes:
        print(f"note: {note}")


def deck_figure(log, name="pce_pct"):
    """The one value that the deck printed under name in its log."""
    try:
        text = Path(log).read_text(errors="replace")
    except OSError as error:
        raise RawError(f"cannot read the deck's log {log}: {error.strerror}") from None
    found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
    if len(found) != 1:
        raise RawError(f"the deck's log {log} holds {len(found)} values of {name}, where one is needed")
    try:
        value = float(found[0])
    except ValueError:
        raise RawError(f"the deck's {name} in {log} is {found[0]!r}, not a number") from None
    if not math.isfinite(value):
        raise RawError(f"the deck's {name} in {log} is not finite")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="PCE from an ngspice raw file of a bridge-mode bench.")
    parser.add_argument("raw", help="raw file that the deck wrote (binary or ascii)")
    parser.add_argument("--log", help="the deck's log: also print the distance from its pce_pct")
    parser.add_argument("--freq", type=float, default=FREQ, help=f"source frequency in Hz (default {FREQ:g})")
    parser.add_argument("--cycles", type=int, default=CYCLES, help=f"cycles in the window (default {CYCLES})")
    parser.add_argument("--stop", type=float, help="end of the window in s (default: the end of the data)")
    parser.add_argument("--load-node", default="vdc", help="node of the load resistor (default vdc)")
    parser.add_argument("--load-current", default="@rload[i]", help="vector of the load's current (default @rload[i])")
    parser.add_argument("--source", default="vsrc", help="the ideal source (default vsrc)")
    parser.add_argument("--source-plus", default="nsrc", help="its + node (default nsrc)")
    parser.add_argument("--source-minus", default="ac2", help="its - node (default ac2)")
    args = parser.parse_args(argv)
    try:
        result = efficiency(read_raw(args.raw), args.freq, args.cycles, args.stop, args.load_node, args.load_current,
                            args.source, args.source_plus, args.source_minus)
        deck = deck_figure(args.log) if args.log else None
    except RawError as error:
        print(f"pce_from_load: error: {error}", file=sys.stderr)
        return 1
    print(f"pce_load_pct = {result['pce_pct']:.6g}")
    if deck is not None:
        print(f"pce_disagree_pct = {abs(result['pce_pct'] - deck):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
