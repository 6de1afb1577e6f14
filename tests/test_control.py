# Control rail: its table, netlist, arrays and wiring

import pytest

from pewter import rules
from pewter.control import ARRAYS, COLUMNS, CONTROL, PORTS, Control, array_shape
from pewter.routing import RoutedRow


@pytest.fixture(scope="module")
def control():
    return Control()


def changed(index, **values):
    """CONTROL with one entry's columns replaced by name."""
    table = [list(entry) for entry in CONTROL]
    for column, value in values.items():
        table[index][COLUMNS.index(column)] = value
    return [tuple(entry) for entry in table]


# Ports and netlist

def test_ports_are_labelled_on_metal(control):
    drawing = control.drawing()
    print(f"{control.name}: {' '.join(control.ports)}, {drawing.bbox.width / 1000} x {drawing.bbox.height / 1000} um")
    assert control.ports == ("AC1", "AC2", "VDC", "VCTL", "VSS", "EN", "RDY", "MODE")
    assert control.netlist().splitlines()[0] == f".subckt control {' '.join(PORTS)}"
    for port in PORTS:
        assert port in drawing.ports, f"{port} has no label"
        assert drawing.layers[port] in ("m3", "m4"), f"{port} is labelled on {drawing.layers[port]}"


def test_every_table_device_appears_once(control):
    lines = control.row.devices()
    print(f"{len(lines)} devices in {control.row.name} for {len(CONTROL)} table entries")
    assert len(lines) == len(CONTROL)
    switches = {device.name: device for _, device, _ in control.row.devices_list}
    for name, model, width, fingers, length, _, drain, gate, source, body in CONTROL:
        found = [line for line in lines if line.split()[0] == f"X{name}"]
        assert len(found) == 1, f"{name} appears {len(found)} times"
        words = found[0].split()
        assert words[1:5] == [drain, gate, source, body]
        assert switches[words[5]].netlist().splitlines()[1].endswith(
            f"sky130_fd_pr__{model} w={width:g} l={length:g} nf={fingers}")


# Refusals, as the row makes them

@pytest.mark.parametrize("devices, words", [
    (list(CONTROL[:-1]) + [CONTROL[-1][:9]], "needs the columns"),
    (changed(0, width="forty"), r"device mn1: parameter w must be a number"),
    (changed(0, width=None), r"device mn1: parameter w is missing"),
    (changed(1, model="nfet_01v8"), r"device mn2: parameter device"),
    (changed(2, gate=""), "device mp1 needs nets for D, G, S, B"),
    (changed(3, body=None), "device mp2 needs nets for D, G, S, B"),
    (changed(4, name="mn1"), "share an instance name"),
    ([entry for entry in CONTROL if "RDY" not in entry], "ports RDY reach no device"),
], ids=["missing column", "garbled width", "missing width", "unknown model", "empty net", "missing body",
        "shared name", "missing port"])
def test_bad_device_table_is_refused(devices, words):
    print(f"a device table that makes the cell say {words!r}")
    with pytest.raises(ValueError, match=words):
        Control(devices=devices)


@pytest.mark.parametrize("arrays, words", [
    (ARRAYS[:2] + (("CC", 12, "VCTL"),), "needs a name, units"),
    (ARRAYS[:2] + (("CC", "twelve", "VCTL", "VSS"),), "array CC: parameter units must be a number"),
    (ARRAYS[:2] + (("CC", 1, "VCTL", "VSS"),), "array CC: parameter units = 1"),
    (ARRAYS[:2] + (("CF1", 12, "VCTL", "VSS"),), "two arrays share the name CF1"),
    (ARRAYS[:2] + (("CC", 12, "VCTL", "VCTL"),), "two different nets"),
    (ARRAYS[:2] + (("CC", 12, "x9", "VSS"),), "net x9 is on no device and is no port"),
    (ARRAYS[:1] + (("CF2", 16, "x2", "AC1"),) + ARRAYS[2:], "net AC1 is on two plates and no device"),
    (ARRAYS[1:], "ports AC1 reach no device or plate"),
])
def test_bad_array_table_is_refused(arrays, words):
    # Without the top plates' ties, so that AC1 and AC2 are on plates alone
    print(f"an array table that makes the cell say {words!r}")
    untied = [entry for entry in CONTROL if entry[0] not in ("ta1", "ta2")]
    with pytest.raises(ValueError, match=words):
        Control(devices=untied, arrays=arrays)


# Arrays

def test_arrays_hold_the_units_that_the_table_asks(control):
    unit_ff = rules.MIM_AREA_FF_PER_UM2 * rules.CONTROL_MIM_UNIT ** 2 + \
        rules.MIM_PERIMETER_FF_PER_UM * 4 * rules.CONTROL_MIM_UNIT
    lines = control.devices()
    for (name, units, top, bottom), (placed, array, *_) in zip(ARRAYS, control.arrays):
        print(f"{name}: {array.rows} x {array.columns} units of {array.unit:g} um, {array.nominal_pf:.2f} pF "
              f"from {top} to {bottom}")
        assert placed == name
        assert array.count == units
        assert array.nominal_pf == pytest.approx(units * unit_ff / 1000)
        assert f"m={units}" in array.netlist()
        assert f"X{name} {top} {bottom} {array.name}" in lines


@pytest.mark.parametrize("units, shape", [(16, (4, 4)), (12, (4, 3)), (18, (6, 3)), (7, (7, 1))])
def test_array_shape_keeps_dummies_few(units, shape):
    print(f"{units} units: {array_shape(units)}")
    assert array_shape(units) == shape


# Wiring follows the table

def test_every_plate_on_the_row_reaches_its_track(control):
    for index, plate, net, gap in control.links:
        track = control.row.drawing().anchors[f"track_{net}"][0].shift(control.dx, control.dy)
        print(f"{control.arrays[index][0]} {plate} on {net}: gap at {gap}, track {track}")
        assert track.x0 <= gap and gap + rules.DOWN_WIRE <= track.x1
        risers = [box for _, layer, box in control.wires if layer == "m4" and box.x0 == gap and box.y1 == track.y1]
        vias = [box for _, layer, box in control.wires if layer == "via3" and box.x0 == gap + rules.VIA_INSET
                and track.y0 < box.cy < track.y1]
        assert risers and vias, f"nothing rises onto the {net} track"
    gaps = [gap for *_, gap in control.links]
    assert len(set(gaps)) == len(gaps), "two plates share a gap"


def test_another_table_still_draws():
    devices = [entry for entry in CONTROL if entry[0] not in ("dh", "gc")]
    devices[0] = ("mn1", *CONTROL[0][1:3], 4, *CONTROL[0][4:])
    arrays = ARRAYS[:2] + (("CC", 18, "VCTL", "VSS"),)
    other = Control(devices=devices, arrays=arrays, name="control_other")
    drawing = other.drawing()
    print(f"{len(devices)} devices and {sum(units for _, units, *_ in arrays)} units: "
          f"{drawing.bbox.width / 1000} x {drawing.bbox.height / 1000} um")
    # Both plates of each array reach the row, AC1 and AC2 through the top plates' ties
    assert len(other.links) == 6
    assert isinstance(other.row, RoutedRow) and len(other.row.devices()) == len(devices)


def test_a_track_stretches_to_a_gap_beyond_it():
    devices = [entry for entry in CONTROL if entry[0] not in ("mn2", "mp1")]
    other = Control(devices=devices, name="control_reach")
    print(f"without mn2 and mp1 the row reaches {other.row.reach}")
    assert other.row.reach
    for _, _, net, gap in other.links:
        track = other.row.drawing().anchors[f"track_{net}"][0].shift(other.dx, other.dy)
        assert track.x0 <= gap and gap + rules.DOWN_WIRE <= track.x1
