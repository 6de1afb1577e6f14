# Device blocks of the table-driven schematics

import argparse
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

from pewter.control import CONTROL  # noqa: E402
from pewter.drivers import ACTIVE_DIODE, NFET  # noqa: E402

# Schematic, its table and the first device's place; devices go six or eight to a row
SCHEMATICS = {
    "active_diode.sch": (ACTIVE_DIODE, (360, -160), 6),
    "control_row.sch": (CONTROL, (360, -340), 8),
}
PITCH = 200
FIRST_DEVICE = "C {sky130_fd_pr/"
NOTE = "Devices written by xschem/from_tables.py from the table in pewter; edit the table, not them."


def devices(table, origin, per_row):
    """xschem lines of every device in the table, with a pin label on each terminal."""
    lines, label = [], 1
    for index, (name, model, width, fingers, length, _, drain, gate, source, body) in enumerate(table):
        x = origin[0] + PITCH * (index % per_row)
        y = origin[1] + PITCH * (index // per_row)
        symbol = "nfet_g5v0d10v5" if model == NFET else "pfet_g5v0d10v5"
        lines.append(f"C {{sky130_fd_pr/{symbol}.sym}} {x} {y} 0 0 {{name=M{name.upper()}\nL={length:g}\nW={width:g}\n"
                     f"nf={fingers}\nmult=1\nmodel={symbol}\nspiceprefix=X\n}}")
        top, bottom = (drain, source) if model == NFET else (source, drain)
        for dx, dy, flip, net in ((20, -30, 1, top), (-20, 0, 0, gate), (20, 30, 1, bottom), (20, 0, 1, body)):
            lines.append(f"C {{devices/lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{label} lab={net}}}")
            label += 1
    return lines


def written(path, table, origin, per_row):
    """The schematic's text with its device block written from the table."""
    text = path.read_text()
    if FIRST_DEVICE not in text:
        raise ValueError(f"{path} holds no device block to replace")
    head = text[: text.index(FIRST_DEVICE)].rstrip("\n").split("\n")
    if not any(line.startswith("T {") and NOTE in line for line in head):
        head.append(f"T {{{NOTE}}} 40 {origin[1] - 260} 0 0 0.3 0.3 {{}}")
    return "\n".join(head + devices(table, origin, per_row)) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the device blocks of the table-driven schematics.")
    parser.add_argument("--check", action="store_true", help="only report schematics that differ from their tables")
    args = parser.parse_args(argv)
    stale = []
    for name, (table, origin, per_row) in SCHEMATICS.items():
        path = HERE / name
        text = written(path, table, origin, per_row)
        if text != path.read_text():
            stale.append(name)
            if not args.check:
                path.write_text(text)
        print(f"{name}: {'differs from' if name in stale else 'matches'} its table", flush=True)
    return 1 if args.check and stale else 0


if __name__ == "__main__":
    sys.exit(main())
