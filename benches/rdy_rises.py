# Rises of RDY in a raw file

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from pce_from_load import RawError, read_raw, vector  # noqa: E402
from rail_figures import rdy_rises  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="Count the rises of RDY in an ngspice raw file.")
    parser.add_argument("raw", help="raw file holding v(rdy) and v(vctl) (binary or ascii)")
    args = parser.parse_args(argv)

    # Read both nets and count
    try:
        vectors = read_raw(args.raw)
        rises = rdy_rises(vector(vectors, "v(vctl)"), vector(vectors, "v(rdy)"))
    except RawError as error:
        print(f"rdy_rises: error: {error}", file=sys.stderr)
        return 1

    print(f"rdy_rises = {rises}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
