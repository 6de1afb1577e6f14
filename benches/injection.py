# Junction injection of the bridge switches

import argparse
import concurrent.futures
import hashlib
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from pce_from_load import LEAST_POINTS_PER_CYCLE, RawError, integral, read_raw  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
STUDIES = ROOT / "doc" / "studies"
NETLIST = ROOT / "build" / "extracted" / "rectifier.spice"
OUT = ROOT / "build" / "study" / "injection"

FREQ = 13.56e6
CYCLES = 60
WINDOW_CYCLES = 20
PEAK = 4
# Active diodes enabled as in the bridge bench
ENABLE = 1e-6
CORNERS = ("tt", "ss_cold", "ff_hot")
LOADS = (1000, 300)
WINDOWS = ("steady", "cold")
SWITCHES = ("N1", "N2", "P1", "P2")
MOST_JOBS = 3
RUN_SECONDS = 900

# Hand comparison point and the accepted ratio of simulated to hand current
HAND_CASE = ("tt", 1000, "steady", "N1")
HAND_LIMITS = (0.8, 1.25)

MODELS = {"sky130_fd_pr__nfet_g5v0d10v5": "N", "sky130_fd_pr__pfet_g5v0d10v5": "P"}
BODY = {"N": "VSS", "P": "VDC"}
# The gate of each switch; other devices on an AC node belong to the active diodes
GATES = {"N1": "AC2", "N2": "AC1", "P1": "G1", "P2": "G2"}
AC_NODES = ("AC1", "AC2")
INSTANCE = "xdut"
# Deck nets of the rectifier's pins. VSS is ground, so it is never saved.
DECK_NODES = {"AC1": "ac1", "AC2": "ac2", "VDC": "vdc", "VSS": None}
MODEL_KEYS = ("jsd", "jswd", "jswgd", "njd", "xtid", "jss", "jsws", "jswgs", "njs", "xtis", "tnom", "permod")

SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set ngbehavior=hsa"]
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|failed!", re.I | re.M)

# Boltzmann constant over the electron charge as BSIM4 takes it (V/K)
KBOQ = 8.617087e-5
# ngspice's default gmin, which BSIM4 puts across every junction (S)
GMIN = 1e-12
KELVIN = 273.15

CIRCUIT = ROOT / "benches" / "bridge_circuit.inc"

# Run from a zero state as the bridge bench does
BRIDGE = f""".include "{CIRCUIT}"
.tran 0.1n {{tstop}} 0 0.1n uic
"""


class StudyError(Exception):
    """A figure of the study cannot be trusted."""


@dataclass(frozen=True)
class Finger:
    instance: str
    model: str
    switch: str
    terminal: str
    area: float
    perimeter: float
    width: float


# Netlist

def logical_lines(text):
    lines = []
    for number, line in enumerate(text.split("\n"), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def parse_finger(words, number):
    """The finger of one device line, or None when it is no switch finger.

    A switch finger has an AC node on its drain or source and its switch's gate.
    """
    where = f"line {number}"
    if len(words) < 6 or not words[0].lower().startswith("x") or words[5].lower() not in MODELS:
        raise StudyError(f"{where}: cannot read {' '.join(words)[:100]!r} as 'Xname d g s b model key=value ...'")
    name, model = words[0], words[5].lower()
    drain, gate, source, body = (word.upper() for word in words[1:5])

    # Read the sizes
    params = {}
    for word in words[6:]:
        key, _, value = word.partition("=")
        try:
            params[key.lower()] = float(value)
        except ValueError:
            raise StudyError(f"{where}: cannot read {word!r} of {name} as key=number") from None
        if not math.isfinite(params[key.lower()]):
            raise StudyError(f"{where}: {word!r} of {name} is not a finite number")
    missing = [key for key in ("ad", "pd", "as", "ps", "w", "l") if key not in params]
    if missing:
        raise StudyError(f"{where}: {name} lacks {', '.join(missing)}")
    for key in ("nf", "m", "mult"):
        if params.get(key, 1) != 1:
            raise StudyError(f"{where}: {name} has {key}={params[key]:g}, and every finger must be its own instance")

    # Find the AC terminal
    on_drain, on_source = drain in AC_NODES, source in AC_NODES
    if on_drain and on_source:
        raise StudyError(f"{where}: {name} has AC nodes on both drain and source ({drain}, {source})")
    if not (on_drain or on_source):
        return None
    kind = MODELS[model]
    node, terminal = (drain, "d") if on_drain else (source, "s")
    switch = f"{kind}{AC_NODES.index(node) + 1}"
    if gate != GATES[switch]:
        return None
    if body != BODY[kind]:
        raise StudyError(f"{where}: the body of {name} is {body}, where a {kind}MOS switch has {BODY[kind]}")
    return Finger(name.lower(), model, switch, terminal, params["a" + terminal], params["p" + terminal], params["w"])


def parse_netlist(path):
    """The switch fingers of the rectifier subcircuit, as {switch: [Finger]}."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise StudyError(f"cannot read the netlist {path}: {error.strerror}") from None

    # Collect the fingers inside the rectifier subcircuit
    inside, seen, fingers = False, False, {switch: [] for switch in SWITCHES}
    for number, line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == "rectifier":
            inside, seen = True, True
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or not any(model in line.lower() for model in MODELS):
            continue
        finger = parse_finger(words, number)
        if finger:
            fingers[finger.switch].append(finger)
    if not seen:
        raise StudyError(f"{path}: no .subckt rectifier")
    if not any(fingers.values()):
        raise StudyError(f"{path}: the rectifier has no switch finger with AC1 or AC2 on its drain or source")
    return fingers


def device(finger):
    return f"m.{INSTANCE}.{finger.instance}.m{finger.model}"


def probe(finger, output=None):
    """The ngspice name of a finger's output, by default the junction current on its AC node."""
    return f"@{device(finger)}[{output or 'ib' + finger.terminal}]"


# Deck and run

def deck(title, circuit, fingers, shown=()):
    """A deck that saves the AC and VDC nets and every finger's AC junction current.

    The fingers in shown also get their internal bias saved and their junction parameters printed.
    """
    probes = [probe(finger) for switch in fingers.values() for finger in switch]
    probes += [probe(finger, output) for finger in shown for output in ("vbs", "vds")]
    saves = [".save " + " ".join(f"v({net})" for net in DECK_NODES.values() if net)]
    saves += [".save " + " ".join(probes[at:at + 4]) for at in range(0, len(probes), 4)]
    showmod = [f"showmod {device(finger)} : {' '.join(MODEL_KEYS)}" for finger in shown]
    return "\n".join([title, ".include corner.inc", ".include cell.inc", "", circuit, *saves, "",
                      ".control", "set filetype=binary", "run", "write inj.raw", *showmod, "quit", ".endc", ".end", ""])


def bridge_deck(corner, rload, fingers):
    params = f".param peak={PEAK} rload={rload} ten={ENABLE:g} freq={FREQ:g} ncyc={CYCLES} tstop={{ncyc/freq}}"
    shown = fingers[HAND_CASE[3]] if (corner, rload) == HAND_CASE[:2] else ()
    return deck(f"Junction injection at {corner}: {PEAK} V peak into {rload} Ohm", params + "\n" + BRIDGE, fingers,
                shown)


def set_up(folder, corner, netlist, text):
    """Write a run folder as doc/studies/run_study.sh does."""
    source = STUDIES / f"corner_{corner}.inc"
    if not source.is_file():
        raise StudyError(f"no corner file {source}")
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("inj.raw", "run.log"):
        (folder / name).unlink(missing_ok=True)
    shutil.copyfile(source, folder / "corner.inc")
    (folder / "cell.inc").write_text(f'.include "{Path(netlist).resolve()}"\n')
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    (folder / "deck.sp").write_text(text)


def run_ngspice(folder, timeout=RUN_SECONDS):
    """Run deck.sp in folder with one thread. Returns the log and the wall time."""
    environment = os.environ | {"OMP_NUM_THREADS": "1", "SPICE_USERINIT_DIR": str(folder.resolve())}
    start = time.monotonic()
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                              capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise StudyError("ngspice is not installed or not on PATH") from None
    except subprocess.TimeoutExpired:
        raise StudyError(f"ngspice ran longer than {timeout} s in {folder}") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or ERROR.search(log):
        found = [line.strip() for line in log.split("\n") if ERROR.search(line)]
        raise StudyError(f"ngspice failed in {folder} (exit {done.returncode}): {'; '.join(found[:3]) or log[-400:]}")
    return log, time.monotonic() - start


# Run results

def read_log(folder):
    try:
        return (Path(folder) / "run.log").read_text(errors="replace")
    except OSError as error:
        raise StudyError(f"cannot read the log {Path(folder) / 'run.log'}: {error.strerror}") from None


def one_value(log, pattern, what):
    try:
        found = {float(value) for value in re.findall(pattern, log)}
    except ValueError:
        raise StudyError(f"the log gives {what} in a form that is not a number") from None
    if len(found) != 1:
        raise StudyError(f"the log gives {len(found)} values of {what}, where one is needed")
    return found.pop()


def conditions(log):
    """Temperature in K and the instance scale, from ngspice's own log lines."""
    temp = one_value(log, r"Doing analysis at TEMP = ([-+\d.eE]+)", "the analysis temperature")
    scale = one_value(log, r"option SCALE: Scale is set to ([-+\d.eE]+)", "the scale option")
    return temp + KELVIN, scale


def parse_models(log, fingers):
    """The junction parameters that showmod printed, as {instance: {key: value}} for each finger."""
    models, current = {}, None
    for line in log.split("\n"):
        if match := re.fullmatch(r"\s*model\s+(\S+)\s*", line):
            path = match[1].split(":")[0].lower()
            current = models.setdefault(path.removeprefix(f"{INSTANCE}."), {})
        elif current is not None and (match := re.fullmatch(r"\s*([a-z]\w*)\s+(\S+)\s*", line)):
            if match[1] in MODEL_KEYS:
                try:
                    current[match[1]] = float(match[2])
                except ValueError:
                    raise StudyError(f"showmod gives {match[1]} as {match[2]!r}, not a number") from None
        elif line.strip():
            current = None
    result = {}
    for finger in fingers:
        params = models.get(finger.instance)
        if params is None:
            raise StudyError(f"the log holds no showmod output for {finger.instance}")
        missing = [key for key in MODEL_KEYS if key not in params or not math.isfinite(params[key])]
        if missing:
            raise StudyError(f"the showmod output of {finger.instance} lacks {', '.join(missing)}")
        result[finger.instance] = params
    return result


def read_vectors(folder, fingers, shown=()):
    """Time, the summed junction current and the forward voltage of each switch, from inj.raw.

    For the fingers in shown, also the forward voltage across the junction itself, under "junction".
    """
    vectors = read_raw(Path(folder) / "inj.raw")

    # ngspice writes a device output as i(@...) or v(@...) in the raw file
    def get(name):
        for key in (name, f"i({name})", f"v({name})"):
            if key in vectors:
                return vectors[key]
        raise StudyError(f"{Path(folder) / 'inj.raw'} has no vector {name}")

    def voltage(pin):
        net = DECK_NODES[pin]
        return get(f"v({net})") if net else np.zeros_like(vectors["time"])

    result = {"time": vectors["time"]}
    for switch, members in fingers.items():
        if not members:
            continue
        node = AC_NODES[int(switch[1]) - 1]
        current = np.sum([get(probe(finger)) for finger in members], axis=0)
        forward = voltage("VSS") - voltage(node) if switch[0] == "N" else voltage(node) - voltage("VDC")
        result[switch] = (current, forward)

    # Take the forward bias of each junction from the device's own internal bias. ngspice gives vbs and vds
    # with the device type applied, so body to drain is vbs - vds for NMOS and PMOS alike.
    result["junction"] = {}
    for finger in shown:
        body_source = get(probe(finger, "vbs"))
        body_drain = body_source - get(probe(finger, "vds"))
        result["junction"][finger.instance] = body_drain if finger.terminal == "d" else body_source
    return result


# Figures

def window_figures(time, current, forward, start, stop):
    """Peak, its time and forward voltage, and the mean with reverse current counted as zero."""
    slack = 1e-9 * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack or stop <= start:
        raise StudyError(f"the window from {start:.6g} s to {stop:.6g} s runs past the data, "
                         f"which covers {time[0]:.6g} s to {time[-1]:.6g} s")
    inside = np.flatnonzero((time >= start - slack) & (time <= stop + slack))
    if len(inside) == 0:
        raise StudyError(f"no time point in the window from {start:.6g} s to {stop:.6g} s")
    at = int(inside[np.argmax(current[inside])])
    mean = integral(time, np.maximum(current, 0), start, stop) / (stop - start)
    return {"peak": float(current[at]), "index": at, "time": float(time[at]), "forward": float(forward[at]),
            "mean": mean}


def window_bounds(name, time, freq=FREQ):
    span = WINDOW_CYCLES / freq
    if name == "steady":
        return CYCLES / freq - span, CYCLES / freq
    # Start the cold window at the first point, because ngspice does not write the zero state of a uic run
    if time[0] > 1e-3 / freq:
        raise StudyError(f"the data starts at {time[0]:.6g} s, not at the zero state")
    return time[0], span


def run_figures(vectors, freq=FREQ):
    time = vectors["time"]
    result = {}
    for window in WINDOWS:
        start, stop = window_bounds(window, time, freq)
        points = np.count_nonzero((time >= start) & (time <= stop))
        if points < LEAST_POINTS_PER_CYCLE * WINDOW_CYCLES:
            raise StudyError(f"only {points} time points in the {window} window, fewer than "
                             f"{LEAST_POINTS_PER_CYCLE} a cycle")
        for switch in SWITCHES:
            if switch not in vectors:
                raise StudyError(f"the netlist has no fingers of {switch}")
            result[window, switch] = window_figures(time, *vectors[switch], start, stop)
    return result


# Hand calculation

def band_gap(temp):
    return 1.16 - 7.02e-4 * temp**2 / (temp + 1108)


def saturation_current(finger, params, temp, scale):
    """BSIM4 junction saturation current of one finger at temp in K, and its emission coefficient."""
    if params["permod"] != 1:
        raise StudyError(f"{finger.instance} has perMod {params['permod']:g}; the hand formula holds for perMod 1")
    side = finger.terminal
    area, perimeter, width = finger.area * scale**2, finger.perimeter * scale, finger.width * scale
    # perMod 1 leaves the gate edge out of the sidewall and gives it its own density
    nominal = (params[f"js{side}"] * area + params[f"jsw{side}"] * max(perimeter - width, 0.0)
               + params[f"jswg{side}"] * width)
    tnom, emission = params["tnom"], params[f"nj{side}"]
    exponent = (band_gap(tnom) / (KBOQ * tnom) - band_gap(temp) / (KBOQ * temp)
                + params[f"xti{side}"] * math.log(temp / tnom)) / emission
    return nominal * math.exp(exponent), emission


def hand_current(fingers, models, temp, scale, forward):
    """Junction current summed over fingers, with forward bias {instance: V} or one V for all."""
    total = 0.0
    for finger in fingers:
        bias = forward[finger.instance] if isinstance(forward, dict) else forward
        saturation, emission = saturation_current(finger, models[finger.instance], temp, scale)
        total += saturation * math.expm1(bias / (emission * KBOQ * temp)) + GMIN * bias
    return total


def check_ratio(simulated, hand):
    if not hand > 0:
        raise StudyError(f"the hand current is {hand:.4g} A, where a forward junction gives a positive current")
    ratio = simulated / hand
    if not (HAND_LIMITS[0] <= ratio <= HAND_LIMITS[1]):
        raise StudyError(f"simulated {simulated:.4g} A against {hand:.4g} A by hand, a ratio of {ratio:.4g} "
                         f"outside {HAND_LIMITS[0]} to {HAND_LIMITS[1]}: a scale or a sign is wrong")
    return ratio


# Study

def label(corner, rload):
    return f"{corner}_{rload}"


def report(text):
    # Write each line in one call, so that the lines of parallel runs do not mix
    sys.stderr.write(f"injection: {text}\n")
    sys.stderr.flush()


def simulate(cases, fingers, netlist, out, jobs):
    def one(case):
        corner, rload = case
        folder = out / label(corner, rload)
        set_up(folder, corner, netlist, bridge_deck(corner, rload, fingers))
        report(f"{label(corner, rload)} running in {folder}")
        _, seconds = run_ngspice(folder)
        report(f"{label(corner, rload)} done in {seconds:.1f} s")

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(one, case) for case in cases]
        errors = [future.exception() for future in futures if future.exception()]
    if errors:
        raise errors[0]


def analyse(cases, fingers, out):
    figures, hand = {}, None
    for corner, rload in cases:
        folder = out / label(corner, rload)
        members = fingers[HAND_CASE[3]] if (corner, rload) == HAND_CASE[:2] else ()
        vectors = read_vectors(folder, fingers, members)
        for (window, switch), values in run_figures(vectors).items():
            figures[corner, rload, window, switch] = values
        if members:
            log = read_log(folder)
            temp, scale = conditions(log)
            models = parse_models(log, members)

            # Compare at the peak, at each finger's junction bias and at the terminal voltage
            point = figures[HAND_CASE]
            junction = {name: float(values[point["index"]]) for name, values in vectors["junction"].items()}
            by_hand = hand_current(members, models, temp, scale, junction)
            at_terminals = hand_current(members, models, temp, scale, point["forward"])
            hand = point | {"hand": by_hand, "ratio": check_ratio(point["peak"], by_hand), "temp": temp,
                            "junction": float(np.mean(list(junction.values()))),
                            "terminal_hand": at_terminals, "terminal_ratio": point["peak"] / at_terminals}
    return figures, hand


def significant(value, digits=4):
    """A number with digits significant figures and no exponent."""
    if value == 0 or not math.isfinite(value):
        return f"{value:g}"
    decimals = max(digits - 1 - math.floor(math.log10(abs(value))), 0)
    return f"{value:.{decimals}f}"


def figure_lines(figures, hand):
    lines = ["# forward junction current on the AC node, summed over each switch's fingers, in uA",
             "# the mean counts reverse current as zero"]
    for (corner, rload, window, switch), values in figures.items():
        name = f"{label(corner, rload)}_{window}_{switch.lower()}"
        lines += [f"{name}_peak_ua = {significant(values['peak'] * 1e6)}",
                  f"{name}_peak_forward_v = {values['forward']:.4f}",
                  f"{name}_mean_ua = {significant(values['mean'] * 1e6)}"]
    lines += [f"hand_time_ns = {hand['time'] * 1e9:.2f}",
              f"hand_forward_v = {hand['forward']:.4f}",
              f"hand_junction_v = {hand['junction']:.4f}",
              f"hand_simulated_ua = {significant(hand['peak'] * 1e6)}",
              f"hand_ua = {significant(hand['hand'] * 1e6)}",
              f"hand_ratio = {hand['ratio']:.4f}",
              f"hand_terminal_ua = {significant(hand['terminal_hand'] * 1e6)}",
              f"hand_terminal_ratio = {hand['terminal_ratio']:.4f}"]
    return lines


def table(figures, hand, command, netlist, fingers):
    digest = hashlib.sha256(Path(netlist).read_bytes()).hexdigest()[:12]
    counts = ", ".join(f"{switch} {len(fingers[switch])}" for switch in SWITCHES)
    corner, rload, window, switch = HAND_CASE
    lines = [
        "# Junction injection of the bridge switches",
        "",
        f"This file is generated by `{command}` from `{netlist}` (sha256 {digest}). Do not edit it by hand.",
        "",
        f"The rectifier is driven at {PEAK} V peak and {FREQ / 1e6:g} MHz in the circuit of the bridge bench "
        f"for {CYCLES} cycles from a zero state. The steady-state window is the last {WINDOW_CYCLES} cycles, "
        f"and the cold-start window is the first {WINDOW_CYCLES}. The current is the junction current on the AC "
        f"node summed over the fingers of the switch ({counts} fingers), and it is positive in the forward "
        "direction. The peak is the largest summed value in the window. The mean is taken over the whole window "
        "with reverse current counted as zero. The forward voltage at the peak is V(VSS) - V(AC) for N1 and N2 "
        "and V(AC) - V(VDC) for P1 and P2.",
        "",
        "| Corner | Load (Ohm) | Window | Switch | Peak (uA) | Forward voltage at peak (V) | Mean (uA) |",
        "|---|---|---|---|---|---|---|",
    ]
    for (corner_name, load, window_name, switch_name), values in figures.items():
        lines.append(f"| {corner_name} | {load} | {window_name} | {switch_name} | "
                     f"{significant(values['peak'] * 1e6)} | {values['forward']:.3f} | "
                     f"{significant(values['mean'] * 1e6)} |")
    lines += [
        "",
        "## Hand comparison",
        "",
        f"The {switch} peak at {corner}, {rload} Ohm and {window} state falls at {hand['time'] * 1e9:.2f} ns, "
        f"at {hand['temp'] - KELVIN:g} C. The BSIM4 junction formula with the parameters that showmod printed "
        "in that run is evaluated for every finger at its own junction bias (body to drain or body to source "
        "from the device's vbs and vds), with ngspice's gmin of 1 pS across each junction.",
        "",
        "| Forward voltage | Value (V) | Hand (uA) | Simulated (uA) | Simulated / hand |",
        "|---|---|---|---|---|",
        f"| Junction (finger mean) | {hand['junction']:.4f} | {significant(hand['hand'] * 1e6)} | "
        f"{significant(hand['peak'] * 1e6)} | {hand['ratio']:.4f} |",
        f"| Terminals | {hand['forward']:.4f} | {significant(hand['terminal_hand'] * 1e6)} | "
        f"{significant(hand['peak'] * 1e6)} | {hand['terminal_ratio']:.4f} |",
        "",
        "The junction bias is lower than the terminal voltage while the switch conducts, because the channel "
        "current flows through the series resistance between the AC terminal and the junction of each finger. "
        f"The ratio on the junction row must stay within {HAND_LIMITS[0]} to {HAND_LIMITS[1]}.",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Forward drain-to-body junction current of the bridge switches.")
    parser.add_argument("--netlist", default=str(NETLIST.relative_to(ROOT)),
                        help="extracted rectifier (default build/extracted/rectifier.spice)")
    parser.add_argument("--out", default=str(OUT.relative_to(ROOT)), help="folder of the run folders")
    parser.add_argument("--table", help="write the Markdown table here")
    parser.add_argument("--jobs", type=int, default=MOST_JOBS, help=f"ngspice runs at once (1 to {MOST_JOBS})")
    parser.add_argument("--no-run", action="store_true", help="read the run folders of an earlier run")
    args = parser.parse_args(argv)
    command = shlex.join([os.path.relpath(sys.executable), os.path.relpath(__file__),
                          *(argv if argv is not None else sys.argv[1:])])
    cases = [(corner, rload) for corner in CORNERS for rload in LOADS]
    try:
        if not 1 <= args.jobs <= MOST_JOBS:
            raise StudyError(f"--jobs must be 1 to {MOST_JOBS}, not {args.jobs}")
        fingers = parse_netlist(args.netlist)
        empty = [switch for switch in SWITCHES if not fingers[switch]]
        if empty:
            raise StudyError(f"{args.netlist}: no fingers of {', '.join(empty)}")

        # Run the corners and loads, then read every figure before printing any
        out = Path(args.out)
        if not args.no_run:
            simulate(cases, fingers, args.netlist, out, args.jobs)
        figures, hand = analyse(cases, fingers, out)
        text = table(figures, hand, command, args.netlist, fingers)
    except (StudyError, RawError) as error:
        print(f"injection: error: {error}", file=sys.stderr)
        return 1

    # Write the table and the figures
    if args.table:
        Path(args.table).parent.mkdir(parents=True, exist_ok=True)
        Path(args.table).write_text(text)
    print("\n".join(figure_lines(figures, hand)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
