# Summary of the reference bench's mismatch samples

import statistics
from pathlib import Path

import pytest

import helpers
from helpers import run_script

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "mc_summary.py"

HEADER = "row,where,value,unit,netlist"
# Two samples as signoff sim writes them, with a plain run of another row between
ROWS = {
    "worse": [("ref_error", "tt sample 1", "3.61"), ("mc_vref_mid", "tt sample 1", "0.8548")],
    "better": [("ref_error", "tt sample 2", "1.22"), ("mc_vref_mid", "tt sample 2", "0.8151")],
}
PLAIN = ("ref_current", "tt", "9.7")


def values_file(path, lines, header=HEADER):
    rows = [",".join([*line, "%" if line[0] == "ref_error" else "V", "layout"]) for line in lines]
    path.write_text("\n".join([header, *rows]) + "\n")
    return path


def cli(*args):
    return run_script(SCRIPT, *args, timeout=60)


printed = helpers.printed


def assert_refused(done, words):
    helpers.assert_refused(done, words, SCRIPT)


@pytest.mark.parametrize("order", ["worst_first", "worst_last"])
def test_worst_sample_in_either_order(tmp_path, order):
    lines = ROWS["worse"] + [PLAIN] + ROWS["better"]
    if order == "worst_last":
        lines = ROWS["better"] + [PLAIN] + ROWS["worse"]
    figures = printed(cli(values_file(tmp_path / "values.csv", lines), "--expect", 2))
    print(f"{order}: {figures}", flush=True)
    assert figures["mc_samples"] == 2
    assert figures["ref_error_worst_pct"] == pytest.approx(3.61)
    assert figures["ref_error_worst_sample"] == 1


def test_worst_sample_found_when_it_is_the_last(tmp_path):
    # The same two samples with their errors swapped, so the worst is sample 2
    lines = [("ref_error", "tt sample 1", "1.22"), ("mc_vref_mid", "tt sample 1", "0.8548"),
             ("ref_error", "tt sample 2", "3.61"), ("mc_vref_mid", "tt sample 2", "0.8151")]
    figures = printed(cli(values_file(tmp_path / "values.csv", lines)))
    assert figures["ref_error_worst_sample"] == 2
    assert figures["ref_error_worst_pct"] == pytest.approx(3.61)


def test_vref_statistics_by_hand(tmp_path):
    # Two values 39.7 mV apart: mean 0.83495 V, standard deviation 39.7 mV / sqrt(2)
    figures = printed(cli(values_file(tmp_path / "values.csv", ROWS["worse"] + ROWS["better"])))
    print(f"VREF at 3.3 V: {figures}", flush=True)
    assert figures["vref_mid_mean_v"] == pytest.approx(0.83495, abs=1e-9)
    assert figures["vref_mid_sigma_v"] == pytest.approx(0.0397 / 2 ** 0.5, rel=1e-6)
    assert figures["vref_mid_sigma_v"] == pytest.approx(statistics.stdev([0.8548, 0.8151]), rel=1e-6)
    assert figures["vref_mid_spread_v"] == pytest.approx(0.0397, abs=1e-9)


def test_missing_file(tmp_path):
    assert_refused(cli(tmp_path / "absent.csv"), "cannot read")


@pytest.mark.parametrize("column", ["row", "where", "value"])
def test_missing_column(tmp_path, column):
    header = HEADER.replace(column, "other", 1)
    assert_refused(cli(values_file(tmp_path / "values.csv", ROWS["worse"] + ROWS["better"], header)), column)


def test_no_sample_rows(tmp_path):
    assert_refused(cli(values_file(tmp_path / "values.csv", [PLAIN])), "no sample rows")
    assert_refused(cli(values_file(tmp_path / "empty.csv", [])), "no sample rows")


@pytest.mark.parametrize("value", ["", "abc", "nan", "inf"])
def test_garbled_value(tmp_path, value):
    lines = ROWS["worse"] + [("ref_error", "tt sample 2", value), ROWS["better"][1]]
    assert_refused(cli(values_file(tmp_path / "values.csv", lines)), "not a (finite )?number")


def test_garbled_files(tmp_path):
    path = tmp_path / "noise.csv"
    path.write_bytes(bytes(range(256)) * 4)
    assert_refused(cli(path), "cannot read|lacks the column")
    plain = values_file(tmp_path / "plain.csv", ROWS["worse"] + [("ref_error", "tt", "1.0")])
    assert_refused(cli(plain), "not a mismatch sample")
    twice = values_file(tmp_path / "twice.csv", ROWS["worse"] + ROWS["better"] + [ROWS["better"][0]])
    assert_refused(cli(twice), "twice")


def test_fewer_samples_than_expected(tmp_path):
    path = values_file(tmp_path / "values.csv", ROWS["worse"] + ROWS["better"])
    assert_refused(cli(path, "--expect", 3), "holds 2 of the 3 samples expected")
    assert_refused(cli(values_file(tmp_path / "one.csv", ROWS["worse"])), "holds 1 of the 2 samples")


def test_rows_from_different_samples(tmp_path):
    lines = ROWS["worse"] + [ROWS["better"][0], ("mc_vref_mid", "tt sample 3", "0.8151")]
    assert_refused(cli(values_file(tmp_path / "values.csv", lines)), "different samples")
