# Schematic netlists against the generator's

from collections import Counter
from pathlib import Path

import pytest

import helpers
from pewter import design

ROOT = Path(__file__).resolve().parent.parent
SCHEMATICS = ROOT / "xschem"
EXPORTED = ROOT / "build" / "xschem"
COMPARED = ("w", "l", "nf", "m")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    text = text.strip().lower()
    try:
        return float(text)
    except ValueError:
        pass
    for suffix in sorted(SUFFIXES, key=len, reverse=True):
        if text.endswith(suffix):
            return float(text[: -len(suffix)]) * SUFFIXES[suffix]
    raise ValueError(f"not a number: {text!r}")


def read_subcircuits(text):
    """Ports and instance lines of every subcircuit, by lower-case name."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    subcircuits, current = {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = {"ports": [port for port in words[2:] if "=" not in port], "instances": []}
            subcircuits[words[1].lower()] = current
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("."):
            continue
        elif current is None:
            raise ValueError(f"instance outside a subcircuit: {line}")
        else:
            current["instances"].append(words)
    return subcircuits


def flatten(subcircuits, top):
    """Kit devices of one subcircuit as (path, model, sizes, nets), nets named from the top."""
    devices = []

    def visit(name, nets, path, multiplier):
        body = subcircuits[name]
        if len(nets) != len(body["ports"]):
            raise ValueError(f"{path or top}: {len(nets)} nets for the {len(body['ports'])} ports of {name}")
        local = dict(zip(body["ports"], nets))
        for words in body["instances"]:
            positional = [word for word in words[1:] if "=" not in word]
            values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            model = positional[-1].lower()
            pins = [local.get(net, f"{path}{net}") for net in positional[:-1]]
            scale = multiplier * spice_number(values.get("m", "1"))
            here = f"{path}{words[0].lower()}."
            if model in subcircuits:
                visit(model, pins, here, scale)
                continue
            sizes = {key: spice_number(values[key]) for key in COMPARED if key in values}
            sizes.setdefault("nf", 1.0)
            sizes["m"] = scale
            devices.append((here[:-1], model, sizes, pins))

    ports = subcircuits[top]["ports"]
    visit(top, ports, "", 1.0)
    return ports, devices


def is_resistor(model, nets):
    return "__res_" in model and len(nets) == 3


def terminals(model, nets):
    """Pins in a form where a MOS's drain and source, or a resistor's ends, can be exchanged."""
    # Sort each pair rather than take a frozenset, whose repr names the nets in
    # an order that can differ between two equal sets
    if "fet" in model and len(nets) == 4:
        drain, gate, source, body = nets
        return (tuple(sorted((drain, source))), gate, body)
    if is_resistor(model, nets):
        plus, minus, body = nets
        return (tuple(sorted((plus, minus))), body)
    return tuple(nets)


def role(model, nets, position):
    """A pin's place, the same for both ends that terminals() lets be exchanged."""
    if ("fet" in model and len(nets) == 4 and position in (0, 2)) or (is_resistor(model, nets) and position < 2):
        return "end"
    return str(position)


def merge_series(ports, devices):
    """Resistors of one model in series through a net that touches nothing else, joined as netgen does."""
    devices = list(devices)
    while True:
        ends = {}
        for index, (_, model, _, nets) in enumerate(devices):
            for position, net in enumerate(nets):
                ends.setdefault(net, []).append((index, position))
        for net, touching in ends.items():
            if net in ports or len(touching) != 2:
                continue
            (first, first_end), (second, second_end) = touching
            path, model, sizes, nets = devices[first]
            other_path, other_model, other_sizes, other_nets = devices[second]
            if first == second or max(first_end, second_end) > 1 or model != other_model:
                continue
            if not is_resistor(model, nets) or nets[2] != other_nets[2]:
                continue
            if {key: value for key, value in sizes.items() if key != "l"} != \
                    {key: value for key, value in other_sizes.items() if key != "l"}:
                continue
            merged = dict(sizes, l=sizes.get("l", 0.0) + other_sizes.get("l", 0.0))
            pins = [nets[1 - first_end], other_nets[1 - second_end], nets[2]]
            devices[first] = (f"{path}+{other_path}", model, merged, pins)
            del devices[second]
            break
        else:
            return devices


def signatures(ports, devices, rounds=4):
    """Every device as model, sizes and pins, internal nets named by what they touch."""
    names = {net: f"port {net}" for net in ports}
    for _, _, _, nets in devices:
        for net in nets:
            names.setdefault(net, "internal")

    def describe(model, sizes, nets):
        return (model, tuple(sorted((key, round(value, 9)) for key, value in sizes.items())),
                terminals(model, [names[net] for net in nets]))

    # Refine internal net names by their neighbours, as LVS does
    for _ in range(rounds):
        touches = {net: [] for net in names}
        for _, model, sizes, nets in devices:
            shape = describe(model, sizes, nets)
            for position, net in enumerate(nets):
                touches[net].append((role(model, nets, position), repr(shape)))
        names = {net: name if name.startswith("port ") else f"internal {hash(tuple(sorted(touches[net]))):x}"
                 for net, name in names.items()}

    return Counter(describe(model, sizes, nets) for _, model, sizes, nets in devices)


def compare(schematic_text, generated_text, cell):
    """Differences between two netlists of one cell, as lines of text; none when they match."""
    schematic = read_subcircuits(schematic_text)
    generated = read_subcircuits(generated_text)
    for name, subcircuits in (("schematic", schematic), ("generator", generated)):
        if cell not in subcircuits:
            return [f"the {name} netlist has no subcircuit {cell}"]

    schematic_ports, schematic_devices = flatten(schematic, cell)
    generated_ports, generated_devices = flatten(generated, cell)
    schematic_devices = merge_series(schematic_ports, schematic_devices)
    generated_devices = merge_series(generated_ports, generated_devices)
    if schematic_ports != generated_ports:
        return [f"ports differ: schematic {' '.join(schematic_ports)}, generator {' '.join(generated_ports)}"]

    ours = signatures(schematic_ports, schematic_devices)
    theirs = signatures(generated_ports, generated_devices)
    problems = []
    for device, count in (ours - theirs).items():
        problems.append(f"only in the schematic ({count}x): {device}")
    for device, count in (theirs - ours).items():
        problems.append(f"only in the generator ({count}x): {device}")
    return problems


def pewter_cells():
    cells = {}
    for top in design.all_cells():
        for cell in top.hierarchy():
            cells[cell.name] = cell
    return cells


def schematic_only():
    """Schematics of subcircuits that pewter draws only inside a larger cell."""
    return sorted({path.stem for path in SCHEMATICS.glob("*.sch")} - set(pewter_cells()))


def cell_names():
    drawn = {path.stem for path in SCHEMATICS.glob("*.sch")}
    return sorted((drawn - set(schematic_only())) | {cell.name for cell in design.front_end()})


# Every front-end cell against its schematic

@pytest.mark.parametrize("cell", cell_names())
def test_schematic_matches_generator(cell):
    source = SCHEMATICS / f"{cell}.sch"
    symbol = SCHEMATICS / f"{cell}.sym"
    exported = EXPORTED / f"{cell}.spice"
    print(f"{cell}: {source.relative_to(ROOT)} against pewter")

    assert source.is_file(), f"{cell} has no schematic at {source.relative_to(ROOT)}"
    assert symbol.is_file(), f"{cell} has no symbol at {symbol.relative_to(ROOT)}"
    assert exported.is_file(), f"{exported.relative_to(ROOT)} is missing; run make to export it"
    assert exported.stat().st_mtime >= source.stat().st_mtime, \
        f"{exported.relative_to(ROOT)} is older than its schematic; run make to export it again"

    cells = pewter_cells()
    assert cell in cells, f"pewter draws no cell {cell}"
    problems = compare(exported.read_text(), cells[cell].netlist_tree(), cell)
    for line in problems:
        print(f"  {line}")
    assert not problems, f"{cell}: the schematic and the generator differ"

    _, devices = flatten(read_subcircuits(exported.read_text()), cell)
    unbiased = [path for path, model, _, nets in devices if "__res_" in model and len(nets) != 3]
    assert not unbiased, f"{cell}: resistors without a body pin: {', '.join(unbiased)}"
    print(f"  all {len(devices)} kit devices match")


@pytest.mark.parametrize("name", schematic_only())
def test_schematic_only_cells_sit_in_a_drawn_cell(name):
    parents = [cell for cell in cell_names() if (EXPORTED / f"{cell}.spice").is_file()
               and f".subckt {name} " in (EXPORTED / f"{cell}.spice").read_text()]
    print(f"{name} is drawn inside {', '.join(parents) or 'no cell'}")
    assert parents, f"{name} has a schematic but no drawn cell holds it, so nothing compares it"


# The comparison itself

GENERATED = """\
.subckt sw D G S B
XM1 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=20
.ends sw
.subckt pair A B VSS
XN1 A B VSS VSS sw
XN2 B A VSS VSS sw
.ends pair
"""

FLAT = """\
.subckt pair A B VSS
XN1 A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=200 nf=20 m=1
XN2 B A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5
+ W=200 nf=20 m=1
.ends
"""


def test_flat_schematic_matches_hierarchy():
    print("flat devices against the same devices in switch subcircuits")
    assert compare(FLAT, GENERATED, "pair") == []


def test_drain_and_source_may_be_exchanged():
    print("a MOS with drain and source written the other way round")
    swapped = FLAT.replace("XN1 A B VSS VSS", "XN1 VSS B A VSS")
    assert compare(swapped, GENERATED, "pair") == []


CHANGES = [
    ("crossed gate", "XN2 B A VSS", "XN2 B B VSS"),
    ("width", "W=200 nf=20 m=1\n.ends", "W=100 nf=20 m=1\n.ends"),
    ("fingers", "L=0.5 W=200 nf=20", "L=0.5 W=200 nf=10"),
    ("multiplier", "nf=20 m=1\n.ends", "nf=20 m=2\n.ends"),
    ("model", "XN1 A B VSS VSS sky130_fd_pr__nfet", "XN1 A B VSS VSS sky130_fd_pr__pfet"),
    ("missing device", "XN1 A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=200 nf=20 m=1\n", ""),
    ("port order", ".subckt pair A B VSS", ".subckt pair B A VSS"),
]


@pytest.mark.parametrize("change, old, new", CHANGES, ids=[change for change, _, _ in CHANGES])
def test_mismatch_is_found(change, old, new):
    print(f"a changed {change} is reported")
    changed = FLAT.replace(old, new, 1)
    assert changed != FLAT
    assert compare(changed, GENERATED, "pair") != []


def test_internal_nets_match_up_to_naming():
    print("two devices in series, the middle net named differently")
    first = ".subckt s A B\nXM1 A A MID A sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5\nXM2 MID B B B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5\n.ends\n"
    second = first.replace("MID", "net7")
    assert compare(first, second, "s") == []
    rewired = ".subckt s A B\nXM1 A A N1 A sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5\nXM2 N2 B B B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5\n.ends\n"
    assert compare(first, rewired, "s") != []


def test_missing_subcircuit_is_reported():
    print("a netlist without the cell's subcircuit")
    assert compare(FLAT, GENERATED, "bridge") != []


STRING = """\
.subckt res_x0p35_l20_n3 P N B
XR1 P n1 B sky130_fd_pr__res_xhigh_po_0p35 l=20
XR2 n1 n2 B sky130_fd_pr__res_xhigh_po_0p35 l=20
XR3 n2 N B sky130_fd_pr__res_xhigh_po_0p35 l=20
.ends res_x0p35_l20_n3
.subckt div A T VSS
Xr A T VSS res_x0p35_l20_n3
XM1 VSS T VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
.ends div
"""


def test_series_segments_merge_into_one_resistor():
    print("a string of 3 segments of 20 um against one resistor of 60 um, its ends written the other way round")
    single = (".subckt div A T VSS\nXR1 T A VSS sky130_fd_pr__res_xhigh_po_0p35 L=60 mult=1 m=1\n"
              "XM1 VSS T VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 nf=1 m=1\n.ends\n")
    assert compare(single, STRING, "div") == []
    assert compare(single.replace("L=60", "L=40"), STRING, "div") != []
    assert compare(single.replace("0p35 L=60", "1p41 L=60"), STRING, "div") != []


TAPPED = """\
.subckt div A T VSS
XR1 A n1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=20
XR2 n1 n2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=20
XR3 n2 T VSS sky130_fd_pr__res_xhigh_po_0p35 l=20
XM1 VSS n1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
.ends div
"""


def test_series_segments_through_a_gate_stay_apart():
    print("a string of 3 segments with its first inner net on a gate, then with that gate on T")
    _, devices = flatten(read_subcircuits(TAPPED), "div")
    merged = merge_series(["A", "T", "VSS"], devices)
    lengths = sorted(sizes["l"] for _, model, sizes, _ in merged if "__res_" in model)
    print(f"  resistors of {lengths} um after merging")
    assert lengths == [20, 40]
    assert compare(STRING, TAPPED, "div") != []
    untapped = TAPPED.replace("XM1 VSS n1", "XM1 VSS T")
    assert compare(STRING, untapped, "div") == []


# Table-driven schematics

def load_from_tables():
    return helpers.load_module(SCHEMATICS / "from_tables.py")


def test_table_driven_schematics_match_their_tables():
    from_tables = load_from_tables()
    assert from_tables.main(["--check"]) == 0


def test_table_driven_schematic_with_a_changed_width_differs(tmp_path):
    from_tables = load_from_tables()
    table, origin, per_row = from_tables.SCHEMATICS["active_diode.sch"]
    path = tmp_path / "active_diode.sch"
    text = (SCHEMATICS / "active_diode.sch").read_text()
    path.write_text(text.replace("name=MDP\nL=0.5\nW=40", "name=MDP\nL=0.5\nW=4", 1))
    print("MDP drawn at 4 um against the table's 40 um", flush=True)
    assert path.read_text() != text
    assert from_tables.written(path, table, origin, per_row) == text


def test_table_driven_schematic_without_devices_is_refused(tmp_path):
    from_tables = load_from_tables()
    table, origin, per_row = from_tables.SCHEMATICS["control_row.sch"]
    path = tmp_path / "control_row.sch"
    path.write_text("v {xschem version=3.4.5 file_version=1.2}\nG {}\n")
    with pytest.raises(ValueError, match="no device block"):
        from_tables.written(path, table, origin, per_row)


# Wired schematic of the reference cell

def load_reference_sheet():
    return helpers.load_module(SCHEMATICS / "reference_sheet.py")


def test_reference_sheet_matches_its_tables():
    reference_sheet = load_reference_sheet()
    assert reference_sheet.main(["--check"]) == 0, "run xschem/reference_sheet.py to write the sheet again"


def test_reference_sheet_takes_its_sizes_from_the_tables():
    reference_sheet = load_reference_sheet()
    devices = [row if row[0] != "n2" else row[:2] + (160,) + row[3:] for row in reference_sheet.REFERENCE]
    resistors = [row if row[0] != "r0" else row[:3] + (4,) + row[4:] for row in reference_sheet.RESISTORS]
    text = reference_sheet.written(devices, resistors)
    print("n2 at 160 um and r0 with 4 segments", flush=True)
    assert "name=MN2\nL=2\nW=160\n" in text
    assert "name=R0\nL=80\n" in text
    assert text.count("\nN ") == reference_sheet.written().count("\nN ")


def test_reference_sheet_refuses_a_changed_topology():
    reference_sheet = load_reference_sheet()
    devices = [row if row[0] != "mt" else row[:7] + ("p",) + row[8:] for row in reference_sheet.REFERENCE]
    print("mt with its gate on p instead of n1", flush=True)
    with pytest.raises(ValueError, match="joined|pieces"):
        reference_sheet.written(devices)
