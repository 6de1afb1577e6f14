# Mismatch samples of the reference bench in brief

import argparse
import csv
import math
import re
import statistics
import sys
from pathlib import Path

COLUMNS = ("row", "where", "value")
ERROR_ROW = "ref_error"
VREF_ROW = "mc_vref_mid"
# A standard deviation needs two samples, and signoff draws no fewer
LEAST_SAMPLES = 2
NAMES = ("mc_samples", "ref_error_worst_pct", "ref_error_worst_sample", "vref_mid_mean_v", "vref_mid_sigma_v",
         "vref_mid_spread_v")


class SummaryError(Exception):
    """The values file cannot give a trustworthy summary."""


def read_samples(path, rows):
    """{row: {sample: value}} for the named rows of signoff's values.csv, each value from one mismatch sample."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SummaryError(f"cannot read the values file {path}: {getattr(error, 'strerror', None) or error}") from None
    table = csv.DictReader(text.splitlines())
    missing = [name for name in COLUMNS if name not in (table.fieldnames or [])]
    if missing:
        raise SummaryError(f"{path}: the header lacks the column {', '.join(missing)}")

    # Keep the named rows, one value a sample
    found = {row: {} for row in rows}
    for number, line in enumerate(table, start=2):
        if line["row"] not in found:
            continue
        sample = re.search(r"\bsample (\d+)$", (line["where"] or "").strip())
        if not sample:
            raise SummaryError(f"{path}, line {number}: {line['row']} at {line['where']!r} is not a mismatch sample")
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise SummaryError(f"{path}, line {number}: {line['row']} is {line['value']!r}, not a number") from None
        if not math.isfinite(value):
            raise SummaryError(f"{path}, line {number}: {line['row']} is {line['value']}, not a finite number")
        if int(sample[1]) in found[line["row"]]:
            raise SummaryError(f"{path}, line {number}: {line['row']} appears twice for sample {sample[1]}")
        found[line["row"]][int(sample[1])] = value
    return found


def summary(found, expect=LEAST_SAMPLES, error_row=ERROR_ROW, vref_row=VREF_ROW):
    """The worst error and its sample, and VREF at 3.3 V over the samples, as a dict."""
    errors, vref = found[error_row], found[vref_row]
    if not errors or not vref:
        raise SummaryError(f"no sample rows of {error_row if not errors else vref_row}")
    if set(errors) != set(vref):
        raise SummaryError(f"{error_row} and {vref_row} come from different samples: "
                           f"{sorted(errors)} against {sorted(vref)}")
    least = max(expect, LEAST_SAMPLES)
    if len(errors) < least:
        raise SummaryError(f"the file holds {len(errors)} of the {least} samples expected")

    # Take the largest magnitude, so that a signed figure reads the same
    worst = max(errors, key=lambda sample: abs(errors[sample]))
    levels = list(vref.values())
    return {
        "mc_samples": len(errors),
        "ref_error_worst_pct": abs(errors[worst]),
        "ref_error_worst_sample": worst,
        "vref_mid_mean_v": statistics.fmean(levels),
        "vref_mid_sigma_v": statistics.stdev(levels),
        "vref_mid_spread_v": max(levels) - min(levels),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Worst VREF error and VREF's spread over the mismatch samples "
                                                 "of a signoff sim run.")
    parser.add_argument("values", help="spec/values.csv that signoff sim left")
    parser.add_argument("--expect", type=int, default=LEAST_SAMPLES, help="fail on fewer samples than this")
    parser.add_argument("--error-row", default=ERROR_ROW, help=f"row of VREF's error (default {ERROR_ROW})")
    parser.add_argument("--vref-row", default=VREF_ROW, help=f"row of VREF at VCTL 3.3 V (default {VREF_ROW})")
    args = parser.parse_args(argv)
    try:
        result = summary(read_samples(args.values, (args.error_row, args.vref_row)), args.expect, args.error_row,
                         args.vref_row)
    except SummaryError as error:
        print(f"mc_summary: error: {error}", file=sys.stderr)
        return 1
    for name in NAMES:
        print(f"{name} = {result[name]:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
