# Rises of RDY

import re
from pathlib import Path

import numpy as np
import pytest

import helpers
from helpers import run_script
from test_pce_from_load import write_raw
from test_rail_figures import ENABLE, OMEGA, chatter, grid, rail, rail_figures, ramp

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "rdy_rises.py"
MARGIN = rail_figures.RDY_HYSTERESIS
FLOOR = rail_figures.ENABLE_FLOOR_V
SETTLED = 3.3


def run(time, vctl, rdy, drop=()):
    """A bridge run as the midrange bench writes it, with the source and load beside VCTL and RDY."""
    found = {
        "time": time,
        "v(nsrc)": 1.5 * np.sin(OMEGA * time),
        "v(vdc)": 2.5 + 0.1 * np.sin(2 * OMEGA * time),
        "v(vctl)": vctl,
        "v(rdy)": rdy,
        "i(vsrc)": -1e-3 * np.sin(OMEGA * time),
    }
    return {name: values for name, values in found.items() if name not in drop}


def enable_level(vctl):
    return np.maximum(vctl / 2, FLOOR)


def crossings(vctl, rdy):
    """Upward crossings of the enable level with no hysteresis."""
    excess = rdy - enable_level(vctl)
    return int(np.count_nonzero((excess[:-1] < 0) & (excess[1:] >= 0)))


def cli(*args):
    return run_script(SCRIPT, *args, timeout=60)


def counted(tmp_path, vctl, rdy, binary=True):
    """The count from the function and from the command, which must agree."""
    time = grid()
    direct = rail_figures.rdy_rises(vctl, rdy)
    done = cli(write_raw(tmp_path / "pce.raw", run(time, vctl, rdy), binary))
    assert done.returncode == 0, done.stderr
    assert re.fullmatch(r"rdy_rises = \d+\n", done.stdout), done.stdout
    printed = int(done.stdout.split("=")[1])
    assert printed == direct
    return printed


def assert_refused(done, words):
    helpers.assert_refused(done, words, SCRIPT)


@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
def test_one_rise(tmp_path, binary):
    time = grid()
    vctl = rail(time, SETTLED)
    rises = counted(tmp_path, vctl, vctl * ramp(time), binary)
    print(f"RDY up once at {ENABLE * 1e6:g} us: {rises} rises", flush=True)
    assert rises == 1


def test_chatter(tmp_path):
    # RDY rises at 1.0, 1.8 and 2.6 us and falls to ground at 1.4 and 2.2 us
    time = grid()
    vctl = rail(time, SETTLED)
    rises = counted(tmp_path, vctl, chatter(time, vctl))
    print(f"chatter: {rises} rises", flush=True)
    assert rises == 3


@pytest.mark.parametrize("held", [0.0, 0.4])
def test_no_rise(tmp_path, held):
    time = grid()
    vctl = rail(time, SETTLED)
    rises = counted(tmp_path, vctl, np.full_like(time, held))
    print(f"RDY held at {held} V: {rises} rises", flush=True)
    assert rises == 0


@pytest.mark.parametrize("level", [1.6, 3.3, 5.0])
@pytest.mark.parametrize("offset, expected", [(1e-3, 1), (-1e-3, 0)], ids=["past", "short"])
def test_rise_at_the_level(tmp_path, level, offset, expected):
    # RDY climbs at 0.2 V/ns and is held 1 mV from the enable level, which on a 1.6 V rail is the floor
    time = grid()
    vctl = rail(time, level)
    rdy = np.minimum(0.2e9 * np.clip(time - ENABLE, 0, None), enable_level(vctl) + offset)
    rises = counted(tmp_path, vctl, rdy)
    print(f"VCTL {level} V, RDY held {offset * 1e3:+.0f} mV from the enable level: {rises} rises", flush=True)
    assert rises == expected


@pytest.mark.parametrize("bottom, expected", [(0.5 - 0.9 * MARGIN, 1), (0.5 - 1.1 * MARGIN, 4)],
                         ids=["above_lower", "below_lower"])
def test_dips_on_a_high_rdy(tmp_path, bottom, expected):
    # Three 10 ns dips to a fraction of VCTL, each under the enable level and either side of the lower level
    time = grid()
    vctl = rail(time, SETTLED)
    depth = sum(np.interp(time, start + np.array([0, 5e-9, 15e-9, 20e-9]), [0, 1, 1, 0])
                for start in (1.5e-6, 2.0e-6, 2.5e-6))
    rdy = vctl * ramp(time) * (1 - (1 - bottom) * depth)
    rises = counted(tmp_path, vctl, rdy)
    print(f"dips to {bottom:.2f} of VCTL: {crossings(vctl, rdy)} crossings of the enable level, {rises} rises",
          flush=True)
    assert crossings(vctl, rdy) == 4
    assert rises == expected


def test_slow_noisy_edge(tmp_path):
    # A 1 us ramp with 0.1 V of noise at seven times the input frequency crosses the enable level several times
    time = grid()
    vctl = np.full_like(time, SETTLED)
    rdy = SETTLED * ramp(time, ENABLE, 1e-6) + 0.1 * np.sin(7 * OMEGA * time)
    rises = counted(tmp_path, vctl, rdy)
    print(f"slow edge: {crossings(vctl, rdy)} crossings of the enable level, {rises} rises", flush=True)
    assert crossings(vctl, rdy) > 1
    assert rises == 1


def test_missing_file(tmp_path):
    assert_refused(cli(tmp_path / "absent.raw"), "cannot read")


def test_garbled_files(tmp_path):
    time = grid()
    whole = write_raw(tmp_path / "whole.raw", run(time, rail(time), rail(time) * ramp(time))).read_bytes()
    cases = {
        "noise": bytes(range(256)) * 40,
        "no_title": whole.replace(b"Title:", b"Tilte:", 1),
        "bad_count": whole.replace(b"No. Points: ", b"No. Points: x", 1),
        "cut_short": whole[:len(whole) // 2],
    }
    for name, data in cases.items():
        print(f"garbled: {name}", flush=True)
        path = tmp_path / f"{name}.raw"
        path.write_bytes(data)
        assert_refused(cli(path), "garbled|not an ngspice|not a positive|truncated")


@pytest.mark.parametrize("name", ["v(vctl)", "v(rdy)"])
def test_missing_vector(tmp_path, name):
    time = grid()
    path = write_raw(tmp_path / "pce.raw", run(time, rail(time), rail(time) * ramp(time), drop=(name,)))
    assert_refused(cli(path), re.escape(name))
