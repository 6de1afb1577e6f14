# PCE from load energy

import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

import helpers
from helpers import run_script

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "pce_from_load.py"
pce_from_load = helpers.load_module(SCRIPT)

FREQ = 13.56e6
PERIOD = 1 / FREQ

# The synthetic run: 40 cycles, 400 samples a cycle
PEAK, SOURCE_AMPS = 4.0, 0.02
VDC, RIPPLE, RLOAD = 2.5, 0.2, 1000.0
WINDOW = 20 * PERIOD
# By hand over 20 whole cycles: the source delivers PEAK*SOURCE_AMPS*sin^2, mean PEAK*SOURCE_AMPS/2;
# the load takes (VDC + RIPPLE sin 2wt)^2 / RLOAD, mean (VDC^2 + RIPPLE^2/2) / RLOAD
SOURCE_ENERGY = PEAK * SOURCE_AMPS / 2 * WINDOW
LOAD_ENERGY = (VDC**2 + RIPPLE**2 / 2) / RLOAD * WINDOW
HAND_PCE = 100 * LOAD_ENERGY / SOURCE_ENERGY


def synthetic(cycles=40, per_cycle=400, load_scale=1.0, source_sign=1.0, drop=()):
    """Vectors of a run whose energies are known by hand, with ngspice's names and sign conventions."""
    time = np.arange(cycles * per_cycle + 1) * (PERIOD / per_cycle)
    w = 2 * math.pi * FREQ
    common = 0.3 + 0.2 * np.sin(w * time / 3)  # the floating source's common mode must cancel
    vdc = VDC + RIPPLE * np.sin(2 * w * time)
    vectors = {
        "time": time,
        "v(vdc)": vdc,
        "v(nsrc)": common + PEAK * np.sin(w * time),
        "v(ac2)": common,
        # ngspice's i(vsrc) flows into the + terminal: a source that delivers power has it negative
        "i(vsrc)": -source_sign * SOURCE_AMPS * np.sin(w * time),
        "i(@rload[i])": load_scale * vdc / RLOAD,
    }
    return {name: values for name, values in vectors.items() if name not in drop}


def write_raw(path, vectors, binary=True):
    """An ngspice raw file of one real transient plot, as ngspice writes it."""
    names = list(vectors)
    points = len(vectors["time"])
    kinds = {"t": "time", "v": "voltage", "i": "current"}
    lines = ["Title: synthetic bridge run", "Date: Thu Jan  1 00:00:00  1970", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{n}\t{name}\t{kinds[name[0]]}" for n, name in enumerate(names)]
    table = np.column_stack([vectors[name] for name in names])
    if binary:
        data = ("\n".join(lines + ["Binary:"]) + "\n").encode() + table.astype("<f8").tobytes()
    else:
        rows = []
        for n, row in enumerate(table):
            rows.append(f" {n}\t{row[0]:.15e}")
            rows += [f"\t{value:.15e}" for value in row[1:]]
            rows.append("")
        data = ("\n".join(lines + ["Values:"] + rows) + "\n").encode()
    Path(path).write_bytes(data)
    return Path(path)


def cli(*args):
    return run_script(SCRIPT, *args, timeout=60)


def assert_refused(done, words):
    helpers.assert_refused(done, words, SCRIPT)


@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
def test_energies_known_by_hand(tmp_path, binary):
    path = write_raw(tmp_path / "run.raw", synthetic(), binary)
    print(f"hand: source {SOURCE_ENERGY:.6e} J, load {LOAD_ENERGY:.6e} J, PCE {HAND_PCE:.6f} %", flush=True)
    result = pce_from_load.efficiency(pce_from_load.read_raw(path))
    print(f"read: source {result['source_energy']:.6e} J, load {result['load_energy']:.6e} J, "
          f"PCE {result['pce_pct']:.6f} %", flush=True)
    assert result["source_energy"] == pytest.approx(SOURCE_ENERGY, rel=1e-9)
    assert result["load_energy"] == pytest.approx(LOAD_ENERGY, rel=1e-9)
    assert result["pce_pct"] == pytest.approx(HAND_PCE, rel=1e-9)
    done = cli(path)
    assert done.returncode == 0
    assert float(re.search(r"(?m)^pce_load_pct = (\S+)$", done.stdout)[1]) == pytest.approx(HAND_PCE, rel=1e-5)


def test_window_is_the_last_twenty_cycles(tmp_path):
    # The first 20 cycles carry twice the load current: only a window that leaves them out gives the hand value
    vectors = synthetic()
    early = vectors["time"] < vectors["time"][-1] - WINDOW - PERIOD / 800
    vectors["i(@rload[i])"] = np.where(early, 2, 1) * vectors["i(@rload[i])"]
    result = pce_from_load.efficiency(pce_from_load.read_raw(write_raw(tmp_path / "run.raw", vectors)))
    print(f"window {result['start']:.6e} s to {result['stop']:.6e} s, PCE {result['pce_pct']:.6f} %", flush=True)
    assert result["stop"] - result["start"] == pytest.approx(WINDOW, rel=1e-12)
    assert result["pce_pct"] == pytest.approx(HAND_PCE, rel=1e-9)


@pytest.mark.parametrize("which", ["load", "source"])
def test_factor_of_two_fails_the_comparison(tmp_path, which):
    vectors = synthetic(load_scale=2.0) if which == "load" else synthetic()
    if which == "source":
        vectors["i(vsrc)"] = 2 * vectors["i(vsrc)"]
    pce = pce_from_load.efficiency(pce_from_load.read_raw(write_raw(tmp_path / "run.raw", vectors)))["pce_pct"]
    print(f"{which} current doubled: PCE {pce:.4f} % against {HAND_PCE:.4f} % by hand", flush=True)
    assert abs(pce - HAND_PCE) > 5, "a factor of 2 went unnoticed"


def test_swapped_source_sign_fails(tmp_path):
    path = write_raw(tmp_path / "run.raw", synthetic(source_sign=-1.0))
    with pytest.raises(pce_from_load.RawError, match="sign"):
        pce_from_load.efficiency(pce_from_load.read_raw(path))
    assert_refused(cli(path), "sign")


def test_window_just_past_the_end(tmp_path):
    path = write_raw(tmp_path / "run.raw", synthetic())
    end = float(pce_from_load.read_raw(path)["time"][-1])
    ok = cli(path, "--stop", repr(end))
    assert ok.returncode == 0
    assert_refused(cli(path, "--stop", repr(end + PERIOD / 400)), "runs past the data")


def test_window_longer_than_the_data(tmp_path):
    path = write_raw(tmp_path / "run.raw", synthetic(cycles=19))
    assert_refused(cli(path), "runs past the data")


def test_missing_file(tmp_path):
    assert_refused(cli(tmp_path / "absent.raw"), "cannot read")


@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
def test_truncated_file(tmp_path, binary):
    whole = write_raw(tmp_path / "whole.raw", synthetic(), binary).read_bytes()
    for keep in (len(whole) - 8, len(whole) // 2, 200):
        cut = tmp_path / f"cut{keep}.raw"
        cut.write_bytes(whole[:keep])
        assert_refused(cli(cut), "truncated|cut short")


def test_garbled_files(tmp_path):
    whole = write_raw(tmp_path / "whole.raw", synthetic()).read_bytes()
    cases = {
        "noise": bytes(range(256)) * 40,
        "no_title": whole.replace(b"Title:", b"Tilte:", 1),
        "bad_count": whole.replace(b"No. Points: ", b"No. Points: x", 1),
        "extra_bytes": whole + b"\x00" * 16,
        "nan_value": whole[:-8] + np.array([np.nan]).tobytes(),
        "complex": whole.replace(b"Flags: real", b"Flags: complex", 1),
    }
    for name, data in cases.items():
        path = tmp_path / f"{name}.raw"
        path.write_bytes(data)
        assert_refused(cli(path), "garbled|not an ngspice|not a positive|not finite|complex|truncated")


def test_time_going_back_is_garbled(tmp_path):
    vectors = synthetic()
    vectors["time"] = vectors["time"].copy()
    vectors["time"][5000] = vectors["time"][4000]
    assert_refused(cli(write_raw(tmp_path / "run.raw", vectors)), "does not rise")


@pytest.mark.parametrize("name", ["i(@rload[i])", "i(vsrc)", "v(ac2)"])
def test_missing_vector(tmp_path, name):
    path = write_raw(tmp_path / "run.raw", synthetic(drop=(name,)))
    assert_refused(cli(path), re.escape(name))


def test_disagreement_with_the_deck(tmp_path):
    path = write_raw(tmp_path / "run.raw", synthetic())
    log = tmp_path / "run.log"
    log.write_text(f"pce_pct             =  {HAND_PCE + 0.25:.6e}\n")
    done = cli(path, "--log", log)
    assert done.returncode == 0
    assert float(re.search(r"(?m)^pce_disagree_pct = (\S+)$", done.stdout)[1]) == pytest.approx(0.25, rel=1e-4)
    log.write_text("pce_pct             =   failed\n")
    assert_refused(cli(path, "--log", log), "not a number")
    log.write_text("nothing here\n")
    assert_refused(cli(path, "--log", log), "0 values")


@pytest.mark.parametrize("filetype", ["binary", "ascii"])
def test_raw_file_written_by_ngspice(tmp_path, filetype):
    """A resistive divider that ngspice simulates: PCE = R / (R + 1 Ohm), and the source's sign is ngspice's own."""
    rload = 3.0
    deck = tmp_path / "divider.sp"
    deck.write_text(f"""Resistive stand-in for the bridge
Vsrc nsrc ac2 dc 0 sin(0 4 13.56e6)
Vgnd ac2 0 0
Rsrc nsrc vdc 1
Rload vdc 0 {rload}
.tran 0.1n {40 / FREQ} 0 0.1n
.save v(vdc) v(nsrc) v(ac2) i(vsrc) @rload[i]
.control
set filetype={filetype}
run
write divider.raw
quit
.endc
.end
""")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    print(f"ngspice wrote a {filetype} raw file: exit {done.returncode}", flush=True)
    assert done.returncode == 0, done.stdout + done.stderr
    result = pce_from_load.efficiency(pce_from_load.read_raw(tmp_path / "divider.raw"))
    expected = 100 * rload / (rload + 1)
    source = 4.0**2 / (2 * (rload + 1)) * WINDOW
    print(f"PCE {result['pce_pct']:.5f} % against {expected:.5f} %, source {result['source_energy']:.6e} J "
          f"against {source:.6e} J", flush=True)
    assert result["pce_pct"] == pytest.approx(expected, abs=0.01)
    assert result["source_energy"] == pytest.approx(source, rel=1e-3)
