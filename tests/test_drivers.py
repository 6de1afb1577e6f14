# Active-diode drivers, their routed row and the rectifier's wiring

import subprocess
from pathlib import Path

import pytest

from pewter import design, rules
from pewter.drivers import ACTIVE_DIODE, Drivers
from pewter.geometry import Box, Drawing
from pewter.primitives import PowerSwitch
from pewter.routing import RoutedRow, stack_to_m4

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"

INVERTER = [
    ("p", PowerSwitch("pfet_g5v0d10v5", w=4.4, fingers=4, current=0.5), {"D": "Y", "G": "A", "S": "VDC", "B": "VDC"}),
    ("n", PowerSwitch("nfet_g5v0d10v5", w=4.4, fingers=4, current=0.5), {"D": "Y", "G": "A", "S": "VSS", "B": "VSS"}),
]


def overlaps(first, second, space=0):
    return (first.x0 < second.x1 + space and second.x0 < first.x1 + space
            and first.y0 < second.y1 + space and second.y0 < first.y1 + space)


# Routed row

@pytest.mark.parametrize("change, words", [
    (lambda devices: devices + [("q", "not a switch", {"D": "Y", "G": "A", "S": "VSS", "B": "VSS"})], "PowerSwitch"),
    (lambda devices: [devices[0], (devices[1][0], devices[1][1], {"D": "Y", "G": "A", "S": "VSS"})], "needs nets"),
    (lambda devices: [devices[0], ("p", devices[1][1], devices[1][2])], "share an instance name"),
])
def test_row_refuses_bad_devices(change, words):
    print(f"a row refuses devices that make it say {words!r}")
    with pytest.raises(ValueError, match=words):
        RoutedRow("row", ("A", "Y"), change(list(INVERTER)))


def test_row_refuses_ports_and_reach_on_no_device():
    with pytest.raises(ValueError, match="ports Z reach no device"):
        RoutedRow("row", ("A", "Z"), INVERTER)
    with pytest.raises(ValueError, match="nets Z to reach"):
        RoutedRow("row", ("A", "Y"), INVERTER, reach={"Z": [0]})


def test_row_refuses_a_device_too_short_for_its_drops():
    short = PowerSwitch("nfet_g5v0d10v5", w=2.2, fingers=2, current=0.2)
    row = RoutedRow("row", ("A", "Y"), [INVERTER[0], ("n", short, INVERTER[1][2])])
    print(f"{short.name} is {short.drawing().bbox.width} nm wide with its ring")
    with pytest.raises(ValueError, match="too short"):
        row.drawing()


def test_row_tracks_and_drops_keep_apart():
    drivers = design.front_end()[-1].drivers
    drawing = drivers.drawing()
    tracks = {name.removeprefix("track_"): boxes[0] for name, boxes in drawing.anchors.items()
              if name.startswith("track_")}
    print(f"{len(tracks)} tracks in a channel {drawing.bbox.height} nm deep")
    for net, track in tracks.items():
        for other, box in tracks.items():
            if other != net:
                assert not overlaps(track, box, rules.TRACK_SPACE - 5), f"tracks {net} and {other} touch"
    drops = [shape.box for shape in drawing.shapes if shape.layer == "m4"]
    for index, drop in enumerate(drops):
        for other in drops[index + 1:]:
            touching = overlaps(drop, other, 0)
            close = overlaps(drop, other, rules.M4_SPACE - 5)
            assert touching or not close, f"metal4 {drop} and {other} lie closer than the kit allows"


def test_row_reach_stretches_a_track_both_ways():
    row = RoutedRow("row", ("A", "Y"), INVERTER)
    track = row.drawing().anchors["track_A"][0]
    for xs in ([track.x0 - 3000, track.x1 + 4000], [track.x1 + 4000, track.x0 - 3000]):
        stretched = RoutedRow("row_reach", ("A", "Y"), INVERTER, reach={"A": xs}).drawing().anchors["track_A"][0]
        print(f"reach {xs}: {stretched}")
        assert (stretched.x0, stretched.x1) == (track.x0 - 3000, track.x1 + 4000)


@pytest.mark.parametrize("height, grown", [(280, True), (600, False)])
def test_stack_pads_meet_the_least_area(height, grown):
    drawing = Drawing()
    stack_to_m4(drawing, Box(0, 0, rules.DROP, height), "m2")
    pad = next(shape.box for shape in drawing.shapes if shape.layer == "m3")
    print(f"a {height} nm bar gets a {pad.width} x {pad.height} nm metal3 pad")
    assert pad.width * pad.height >= rules.MIN_AREA["m3"]
    around_cut = max(rules.VIA2_AREA, height - 2 * rules.VIA_INSET) + 2 * rules.VIA_INSET
    assert (pad.height > around_cut) == grown


def test_drivers_hold_two_active_diodes():
    drivers = Drivers()
    lines = drivers.devices()
    print(f"{len(lines)} devices in {drivers.name}")
    assert len(lines) == 2 * len(ACTIVE_DIODE)
    gate = {line.split()[0]: line.split()[2] for line in lines}
    assert [gate[f"Xa1{name}"] for name in ("mb1", "gpb", "gnb", "hpa", "hnb")] == ["a1_enb", "a1_ed", "a1_ed", "a1_edb",
                                                                                   "a1_edb"]
    assert gate["Xa2mb1"] == "a2_enb"


# Rectifier

def test_rectifier_wires_come_down_in_order():
    rectifier = design.front_end()[-1]
    bridge = rectifier.bridge_box
    for edge, nets in ((bridge.x0, ("G1", "AC1", "VSS")), (bridge.x1, ("G2", "AC2", "VSS"))):
        xs = [min(rectifier.downs[net], key=lambda x: abs(x - edge)) for net in nets]
        distances = [abs(x - edge) for x in xs]
        print(f"edge {edge}: {dict(zip(nets, distances))}")
        assert distances == sorted(distances), "the wires down beside the bridge would cross on metal4"


def test_rectifier_vdc_drops_lie_in_gaps_over_the_strip():
    rectifier = design.front_end()[-1]
    strip = rectifier.power_path.drawing().anchors["vdc_strip"][0]
    print(f"{len(rectifier.vdc_drops)} VDC drops over {strip}")
    assert rectifier.vdc_drops
    for x0 in rectifier.vdc_drops:
        assert strip.x0 <= x0 and x0 + rules.DOWN_WIRE <= strip.x1


# Fault patches

@pytest.mark.parametrize("patch", sorted(FAULTS.glob("*.patch")), ids=lambda path: path.stem)
def test_fault_patch_applies_and_says_so(patch, tmp_path):
    first = patch.read_text().split("\n", 1)[0]
    print(f"{patch.name}: {first}")
    assert first.startswith("# Deliberate test bug")
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    for name in files:
        target = tmp_path / name
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_bytes((ROOT / name).read_bytes())
    done = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=tmp_path, capture_output=True,
                          text=True)
    print(done.stdout + done.stderr)
    assert done.returncode == 0
    assert "offset" not in done.stdout and "fuzz" not in done.stdout


def test_switching_width_sums_the_gain_stages_and_driver():
    from pewter.drivers import NFET, PFET, switching_width
    print(f"switching gates: {switching_width(PFET)} um PMOS, {switching_width(NFET)} um NMOS")
    assert switching_width(PFET) == pytest.approx(2.08 + 4.4 + 8 + 16 + 40)
    assert switching_width(NFET) == pytest.approx(4.4 + 4.4 + 8 + 4.4 + 10)
