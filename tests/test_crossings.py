# Shortest benches at the crossings of the corners

import json
import tomllib
from pathlib import Path

import pytest

import helpers

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "crossings.py"
crossings = helpers.load_module(SCRIPT)
RECORD = json.loads((ROOT / "tests" / "cases" / "crossings.json").read_text())

# Cases that miss their row at a crossing, by row and corner
MISSES = {
    ("midrange_pce", "ss_hot"): "crossing_midrange_pce",
    ("midrange_toff", "ss_hot"): "crossing_midrange_toff",
    ("midrange_toff", "fs"): "crossing_midrange_toff",
    ("midrange_toff", "sf"): "crossing_midrange_toff",
    **{("ref_error_nominal", corner): "crossing_ref_error" for corner in ("ss_hot", "ff_cold", "fs", "sf")},
    **{("ref_start", f"{corner} ramp_us={ramp}"): "crossing_ref_start"
       for corner in ("ss_hot", "ff_cold", "fs", "sf") for ramp in ("1.0", "20.0")},
    **{("refok_settled", f"{corner} ramp_us=20.0"): "crossing_refok_settled" for corner in ("ss_hot", "ff_cold", "fs", "sf")},
    **{("refok_drop", f"{corner} ramp_us=1.0"): "crossing_refok_drop" for corner in ("ss_hot", "ff_cold", "fs", "sf")},
}


def limits():
    """Each row's bounds, from the project's configuration and the locked limits."""
    rows = {}
    for path in (ROOT / "signoff" / "frontend.toml", ROOT / "signoff" / "frontend.limits.toml",
                 ROOT / "doc" / "studies" / "crossings.toml"):
        for spec in tomllib.loads(path.read_text()).get("spec", []):
            rows[spec["name"]] = (spec.get("min"), spec.get("max"))
    return rows


BOUNDS = limits()


def cases():
    for row, values in RECORD["rows"].items():
        for place, value in values.items():
            corner = place.split()[0]
            listed = MISSES.get((row, place), MISSES.get((row, corner)))
            marks = [pytest.mark.miss(listed)] if listed else []
            yield pytest.param(row, place, value, marks=marks, id=f"{row}-{corner}")


@pytest.mark.parametrize("row, place, value", list(cases()))
def test_crossing_holds_its_row(row, place, value):
    low, high = BOUNDS[row]
    print(f"{row} at {place}: {value:g} (at least {low}, at most {high})")
    assert low is None or value >= low
    assert high is None or value <= high


def test_record_holds_every_row_at_every_crossing():
    wanted = {}
    for name, (_, options, rows) in crossings.SWEEPS.items():
        for row in rows:
            wanted.setdefault(row, set()).update(crossings.where(corner, options) for corner in crossings.CORNERS)
    for row, places in wanted.items():
        print(f"{row} at {', '.join(sorted(places))}")
        assert sorted(RECORD["rows"][row]) == sorted(places)
    recorded = {(row, key) for row, values in RECORD["rows"].items() for place in values
                for key in (place, place.split()[0])}
    assert set(MISSES) <= recorded, f"listed crossings with no figure in the record: {set(MISSES) - recorded}"


# Values of a signoff run

HEADER = "row,where,value,unit,netlist\n"


def values_file(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def test_values_read_at_every_place(tmp_path):
    path = values_file(tmp_path, ["pce_bridge,ss_hot,73.4982,%,layout", "pce_bridge,fs,71.5,%,layout",
                                  "vce_bridge,ss_hot,82.65,%,layout", "vce_bridge,fs,84.4,%,layout"])
    values = crossings.read_values(path, ["pce_bridge", "vce_bridge"], ["ss_hot", "fs"])
    print(values)
    assert values == {"pce_bridge": {"ss_hot": 73.4982, "fs": 71.5}, "vce_bridge": {"ss_hot": 82.65, "fs": 84.4}}


def test_place_under_a_parameter():
    assert crossings.where("sf", ["--at", "peak=2.5"]) == "sf peak=2.5"
    assert crossings.where("sf", []) == "sf"
    assert crossings.where("sf", ["--samples", "0"]) == "sf"


@pytest.mark.parametrize("lines, words", [
    (["pce_bridge,ss_hot,73.4982,%,layout"], "0 values of pce_bridge at fs"),
    (["pce_bridge,ss_hot,73.4982,%,layout", "pce_bridge,fs,71.5,%,layout", "pce_bridge,fs,71.6,%,layout"],
     "2 values of pce_bridge at fs"),
    (["pce_bridge,ss_hot,73.4982,%,layout", "pce_bridge,fs,,%,layout"], "not a number"),
    (["pce_bridge,ss_hot,abc,%,layout", "pce_bridge,fs,71.5,%,layout"], "not a number"),
    (["pce_bridge,ss_hot,nan,%,layout", "pce_bridge,fs,71.5,%,layout"], "not finite"),
])
def test_missing_or_garbled_values_fail(tmp_path, lines, words):
    print(f"values.csv with {lines}")
    with pytest.raises(crossings.CrossingError, match=words):
        crossings.read_values(values_file(tmp_path, lines), ["pce_bridge"], ["ss_hot", "fs"])


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(crossings.CrossingError, match="cannot read"):
        crossings.read_values(tmp_path / "values.csv", ["pce_bridge"], ["ss_hot"])
