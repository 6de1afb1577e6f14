#!/usr/bin/env python3
# Device and cell figures for the reference's hand analysis

import datetime
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

CASES = Path(__file__).resolve().parent
ROOT = CASES.parent.parent
sys.path.insert(0, str(ROOT))

from pewter.reference import Reference  # noqa: E402

BOLTZMANN_OVER_Q = 8.617333262e-5
KELVIN = 273.15
TEMPERATURES = (-40, 27, 85)
NOMINAL = 27

# Fit the gate slope over a factor of 4 around 0.5 uA, all of it in weak inversion
SLOPE_RANGE_A = (0.25e-6, 1e-6)
BODY_CURRENT_A = 0.5e-6
BODY_STEP_V = 0.1

# Take na's gate voltage at 1 uA, next to its 0.9 uA in the cell at 27 C
GATE_CURRENT_A = 1e-6

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


def ngspice(folder, deck):
    """Run one deck in batch mode on one thread and return its log."""
    (folder / ".spiceinit").write_text(SPICEINIT)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, env=env)
    log = done.stdout + done.stderr
    if done.returncode != 0:
        raise RuntimeError(f"ngspice on {deck} in {folder} exited {done.returncode}: {log[-400:]}")
    return log


def gate_at(sweep, current):
    """Gate voltage at a drain current, interpolated in log current."""
    gate, drain = sweep
    return float(np.interp(math.log(current), np.log(drain), gate))


def device_figures(folder):
    """Slope factor, body factor and gate voltage of the lone NMOS at each temperature."""
    shutil.copy(CASES / "reference_nfet.sp", folder / "deck.sp")
    print("running reference_nfet.sp at -40, 27 and 85 C", flush=True)
    ngspice(folder, "deck.sp")

    figures = {}
    for celsius in TEMPERATURES:
        thermal = BOLTZMANN_OVER_Q * (celsius + KELVIN)
        grounded = np.loadtxt(folder / f"sweep_{celsius}_0.txt", unpack=True)
        raised = np.loadtxt(folder / f"sweep_{celsius}_{BODY_STEP_V:g}.txt", unpack=True)

        # Fit the gate voltage against log current in the slope range
        gate, drain = grounded
        inside = (drain >= SLOPE_RANGE_A[0]) & (drain <= SLOPE_RANGE_A[1])
        slope = np.polyfit(np.log(drain[inside]), gate[inside], 1)[0]

        # Take the body factor from the gate lift that a raised source needs
        lift = gate_at(raised, BODY_CURRENT_A) - gate_at(grounded, BODY_CURRENT_A)
        figures[str(celsius)] = {
            "slope_factor": slope / thermal,
            "body_factor": lift / BODY_STEP_V,
            "vgs_v": gate_at(grounded, GATE_CURRENT_A),
            "points_in_fit": int(inside.sum()),
        }
        print(f"  {celsius} C: n = {figures[str(celsius)]['slope_factor']:.4f}, "
              f"m = {figures[str(celsius)]['body_factor']:.4f}, "
              f"Vgs(1 uA) = {figures[str(celsius)]['vgs_v']:.4f} V", flush=True)
    return figures


def cell_figures(folder, celsius):
    """Nodes and currents of the cell at VCTL 3.3 V and one temperature."""
    corner = (ROOT / "doc" / "studies" / "corner_tt.inc").read_text()
    if ".temp 27" not in corner:
        raise RuntimeError("doc/studies/corner_tt.inc no longer sets .temp 27")
    folder.mkdir()
    (folder / "corner.inc").write_text(corner.replace(".temp 27", f".temp {celsius}"))
    (folder / "cell.inc").write_text(Reference().netlist_file())
    shutil.copy(CASES / "reference_cell.sp", folder / "deck.sp")
    sys.stdout.write(f"running reference_cell.sp at tt, {celsius} C\n")
    sys.stdout.flush()
    log = ngspice(folder, "deck.sp")

    found = dict(re.findall(r"(?m)^(\w+)\s+=\s+(\S+)", log))
    names = ("vref_v", "s2_v", "g_v", "n2_a", "na_a", "ps_a", "py_a")
    missing = [name for name in names if name not in found]
    if missing:
        raise RuntimeError(f"reference_cell.sp at {celsius} C gave no {', '.join(missing)}: {log[-400:]}")
    return {name: abs(float(found[name])) for name in names}


def main():
    ran = datetime.datetime.now().astimezone().isoformat(timespec="seconds")
    version = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    version = next((word for word in version.split() if word.startswith("ngspice-")), "ngspice")
    command = f"{os.path.relpath(sys.executable, ROOT)} {Path(__file__).resolve().relative_to(ROOT)}"

    with tempfile.TemporaryDirectory(prefix="reference_record_") as scratch:
        scratch = Path(scratch)
        (scratch / "device").mkdir()
        device = device_figures(scratch / "device")
        with ThreadPoolExecutor(len(TEMPERATURES)) as pool:
            cells = list(pool.map(lambda celsius: cell_figures(scratch / f"cell_{celsius}", celsius), TEMPERATURES))

    # Record the device at 27 C and its gate voltage's slope from -40 to 85 C
    low, high = str(TEMPERATURES[0]), str(TEMPERATURES[-1])
    span = TEMPERATURES[-1] - TEMPERATURES[0]
    nominal = device[str(NOMINAL)]
    record = {
        "about": "sky130_fd_pr__nfet_g5v0d10v5 W=40 L=2 nf=4 (na, n1) alone at 1 V drain, body at 0, tt, "
                 "from tests/cases/reference_nfet.sp with the kit's own library. slope_factor n is the slope "
                 "of Vgs against ln(Id) over 0.25 to 1 uA divided by kT/q. body_factor m is the gate lift at "
                 "0.5 uA when the source rises 0.1 V above the body, divided by 0.1 V. vgs_v is taken at "
                 "current_a, vgs_slope_v_per_k from -40 to 85 C.",
        "command": command,
        "ran": ran,
        "simulator": version,
        "celsius": NOMINAL,
        "slope_factor": nominal["slope_factor"],
        "body_factor": nominal["body_factor"],
        "current_a": GATE_CURRENT_A,
        "vgs_v": nominal["vgs_v"],
        "vgs_slope_v_per_k": (device[high]["vgs_v"] - device[low]["vgs_v"]) / span,
        "temperatures": device,
    }
    (CASES / "reference_nfet.json").write_text(json.dumps(record, indent=2) + "\n")
    print(f"wrote reference_nfet.json: n = {record['slope_factor']:.4f}, m = {record['body_factor']:.4f}, "
          f"dVgs/dT = {record['vgs_slope_v_per_k'] * 1e3:.4f} mV/K", flush=True)

    # Record the cell at each temperature and the slopes from -40 to 85 C
    by_temperature = dict(zip(map(str, TEMPERATURES), cells))
    slopes = {f"{name}_per_k": (by_temperature[high][name] - by_temperature[low][name]) / span
              for name in ("vref_v", "s2_v", "g_v")}
    record = {
        "about": "The reference cell's schematic (pewter.reference.Reference().netlist_file()) at tt, VCTL stepped from 1.8 "
                 "to 3.3 V and measured 9.4 us later, as benches/reference.sp's 3.3 V step, with its bias "
                 "outputs loaded as there. tests/cases/reference_cell.sp with doc/studies/corner_tt.inc and "
                 ".temp set to each temperature. Currents are magnitudes in A, slopes from -40 to 85 C.",
        "command": command,
        "ran": ran,
        "simulator": version,
        "temperatures": by_temperature,
        **slopes,
    }
    (CASES / "reference_cell.json").write_text(json.dumps(record, indent=2) + "\n")
    print("wrote reference_cell.json: " + ", ".join(f"d{name} = {value * 1e3:.4f} mV/K"
                                                     for name, value in slopes.items()), flush=True)


if __name__ == "__main__":
    main()
