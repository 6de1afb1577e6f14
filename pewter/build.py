# Build layouts and netlists of every cell

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import design, magic


def write_netlists(cells, out_dir):
    folder = Path(out_dir) / "netlist"
    folder.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        path = folder / f"{cell.name}.spice"
        path.write_text(cell.netlist_file())
        print(f"netlist {path}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the front end's cells with Magic.")
    parser.add_argument("--out", default="build", help="build folder")
    parser.add_argument("--jobs", type=int, default=2, help="Magic runs at once")
    parser.add_argument("--drc", action="store_true", help="also write Magic's own DRC counts")
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    args = parser.parse_args(argv)

    cells = design.all_cells()
    if args.cells:
        known = {cell.name: cell for cell in cells}
        missing = [name for name in args.cells if name not in known]
        if missing:
            parser.error(f"unknown cells: {', '.join(missing)}")
        cells = [known[name] for name in args.cells]
    write_netlists(cells, args.out)

    def one(cell):
        gds = magic.run(cell, args.out, drc=args.drc)
        print(f"layout {gds}", flush=True)
        return gds

    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        list(pool.map(one, cells))
    return 0


if __name__ == "__main__":
    sys.exit(main())
