# Resistor strings and the routed row that holds them

import pytest

from pewter import rules
from pewter.primitives import PowerSwitch, ResistorString
from pewter.routing import RoutedRow

SWITCH = PowerSwitch("nfet_g5v0d10v5", w=4.4, fingers=4, current=0.5)


# Names and netlists

@pytest.mark.parametrize("width, length, segments, name", [
    (0.35, 20, 1, "res_x0p35_l20_n1"),
    (0.35, 20, 4, "res_x0p35_l20_n4"),
    (0.69, 8, 3, "res_x0p69_l8_n3"),
    (5.73, 2.5, 2, "res_x5p73_l2p5_n2"),
])
def test_string_names_and_netlist(width, length, segments, name):
    string = ResistorString(width, length, segments)
    lines = string.devices()
    print(f"{string.name}: {lines}")
    assert string.name == name
    assert len(lines) == segments
    chain = ["P"] + [f"n{index}" for index in range(1, segments)] + ["N"]
    model = f"sky130_fd_pr__res_xhigh_po_{width:.2f}".replace(".", "p")
    for index, line in enumerate(lines):
        assert line == f"XR{index + 1} {chain[index]} {chain[index + 1]} B {model} l={length:g}"
    assert string.netlist().splitlines()[0] == f".subckt {name} P N B"


def test_segment_resistance_follows_the_kit_model():
    string = ResistorString(0.35, 20, 2)
    print(f"{string.name}: {string.segment_ohm:.1f} Ohm a segment")
    assert string.segment_ohm == pytest.approx(2000 * 20 / 0.35 + 587.8, abs=0.5)
    assert string.nominal_ohm == pytest.approx(2 * string.segment_ohm)


@pytest.mark.parametrize("name, kwargs", [
    ("width", {"width": 0.5}),
    ("width", {"width": 0.36}),
    ("width", {"width": -0.35}),
    ("width", {"width": "0.35"}),
    ("width", {"width": None}),
    ("length", {"length": 0}),
    ("length", {"length": -4}),
    ("length", {"length": 0.5}),
    ("length", {"length": 10.002}),
    ("length", {"length": "long"}),
    ("segments", {"segments": 0}),
    ("segments", {"segments": 2.5}),
    ("segments", {"segments": True}),
])
def test_string_rejects_bad_parameters(name, kwargs):
    values = {"width": 0.35, "length": 20, "segments": 2}
    values.update(kwargs)
    print(f"resistor string with {kwargs} names {name}")
    with pytest.raises(ValueError, match=rf"parameter {name}\b"):
        ResistorString(**values)


# Drawing

@pytest.mark.parametrize("segments", [1, 2, 3, 6])
def test_string_draws_its_terminals_at_the_foot(segments):
    string = ResistorString(0.35, 5, segments)
    drawing = string.drawing()
    box = drawing.bbox
    body = min(shape.box.y0 for shape in drawing.shapes if shape.layer == "xpres")
    print(f"{string.name}: {box.width} x {box.height} nm")
    for port in string.ports:
        assert drawing.ports[port][0].y1 <= body, f"{port} is not below the body"
    segments_drawn = [shape for shape in drawing.shapes if shape.layer == "xpres"]
    assert len(segments_drawn) == segments
    assert {shape.box.height for shape in segments_drawn} == {5000 - rules.XPRES_L_DELTA}


# Routed row

def test_row_writes_each_device_in_its_own_terminal_order():
    string = ResistorString(0.35, 10, 3)
    row = RoutedRow("row", ("IN", "OUT", "VSS"), [
        ("n", SWITCH, {"D": "OUT", "G": "IN", "S": "VSS", "B": "VSS"}),
        ("r", string, {"B": "VSS", "N": "IN", "P": "OUT"}),
    ], power=("VSS",))
    lines = row.devices()
    print("\n".join(lines))
    assert lines == [f"Xn OUT IN VSS VSS {SWITCH.name}", f"Xr OUT IN VSS {string.name}"]
    assert [cell.name for cell in row.hierarchy()] == [SWITCH.name, string.name, "row"]


@pytest.mark.parametrize("segments", [1, 2, 5])
def test_row_drops_every_string_terminal_apart(segments):
    string = ResistorString(0.69, 4, segments)
    row = RoutedRow("row", ("A", "B"), [
        ("r", string, {"P": "A", "N": "B", "B": "VSS"}),
        ("n", SWITCH, {"D": "A", "G": "B", "S": "VSS", "B": "VSS"}),
    ], power=("VSS",))
    placed = row.drawing().placements[0]
    drops = sorted(x for x, _, _ in string.drops(placed).values())
    print(f"{string.name}: drops at {drops}")
    assert len(drops) == 3
    for left, right in zip(drops, drops[1:]):
        assert right - left >= rules.DROP + rules.DROP_SPACE


def test_row_refuses_nets_for_another_device():
    string = ResistorString(0.35, 10, 2)
    with pytest.raises(ValueError, match="needs nets for P, N, B"):
        RoutedRow("row", ("A",), [("r", string, {"D": "A", "G": "A", "S": "A", "B": "A"})])
