# Bridge, storage, power path and rectifier cells

from . import rules
from .cell import Cell, check_number
from .drivers import Drivers
from .geometry import Box, Drawing, snap_down, span
from .primitives import GuardRing, MimArray, PowerSwitch

METALS = ("m1", "m2", "m3", "m4", "m5")
VIAS = {"m2": "via1", "m3": "via2", "m4": "via3", "m5": "via4"}
VIA_INSETS = {"via1": rules.VIA_INSET, "via2": rules.VIA_INSET, "via3": rules.VIA_INSET,
              "via4": rules.M5_ENCLOSE_VIA4}
LAYER_NAMES = {"m3": "met3", "m4": "met4", "m5": "met5"}


def via_stack(drawing, box, low, high):
    """Paint metal and vias on a box from one metal up to another."""
    start, stop = METALS.index(low), METALS.index(high)
    if stop <= start:
        raise ValueError(f"no stack from {low} to {high}")
    for upper in METALS[start + 1:stop + 1]:
        drawing.paint(upper, box)
        via = VIAS[upper]
        drawing.paint(via, box.grow(-VIA_INSETS[via]))
    return box


def pad(box):
    """A pin-sized square at the centre of a box."""
    half = rules.PIN_LENGTH // 2
    return Box(box.cx - half, box.cy - half, box.cx + half, box.cy + half)


def bring_out(drawing, placed, nets):
    """Label a child's ports again in the parent, on the child's own boxes and layers."""
    for net in nets:
        box = placed.port(net)[0]
        layer = placed.layer(net)
        drawing.paint(layer, box)
        drawing.label(net, layer, box)


def stack_down(drawing, box, low):
    """Vias and pads from metal4 down to a lower metal on one box."""
    for upper in METALS[METALS.index(low) + 1:METALS.index("m4") + 1][::-1]:
        via = VIAS[upper]
        drawing.paint(via, box.grow(-VIA_INSETS[via]))
        drawing.paint(METALS[METALS.index(upper) - 1], box)
    return box


def check_width(what, layer, width, current):
    """Refuse a power wire narrower than its current needs."""
    need = rules.width_for_current(LAYER_NAMES[layer], current)
    if width < need:
        raise ValueError(f"parameter current = {current} mA needs {need} nm of {layer} for the {what}, "
                         f"which is {width} nm")
    return need


class Bridge(Cell):
    """Four switches, N1 and N2 to VSS and P1 and P2 to VDC, each gate on its own pin.

    N1 and P1 form the left column (AC1) and N2 and P2 the right one (AC2),
    with the NMOS row below. An n-well ring to VDC surrounds the NMOS row and
    a p+ ring to VSS the PMOS row, to collect what the switches inject when
    an AC node passes a rail. VSS runs along the bottom edge on metal3 and VDC
    along the top edge, where a strip takes it up to metal5. Each AC node
    leaves its column on metal4 through the gap between the rows, and the
    gates of each column leave on metal2 at that column's outer edge, so a
    driver can reach them without crossing VDC.
    """

    ports = ("AC1", "AC2", "VDC", "VSS", "G1", "G2", "GN1", "GN2")

    def __init__(self, n, p, current=rules.POWER_NET_CURRENT, name="bridge"):
        if not (isinstance(n, PowerSwitch) and not n.is_pmos):
            raise ValueError("parameter n must be an NMOS PowerSwitch")
        if not (isinstance(p, PowerSwitch) and p.is_pmos):
            raise ValueError("parameter p must be a PMOS PowerSwitch")
        if n.source_first is not True or p.source_first is not False:
            raise ValueError("the bridge needs NMOS sources at the bottom and PMOS sources at the top")
        self.n, self.p = n, p
        self.current = check_number("current", current, low=0)
        self.ac_width = rules.width_for_current("met4", self.current)
        if self.ac_width > rules.BRIDGE_ROW_GAP:
            raise ValueError(f"parameter current = {self.current} mA needs an AC bus of {self.ac_width} nm, "
                             f"wider than the {rules.BRIDGE_ROW_GAP} nm between the rows")
        self.offsets, self.rows = self._rows()
        self.collectors = {
            "N": GuardRing("n", *self._box_um(self.rows["N"]), tap=rules.N_COLLECTOR_TAP / 1000),
            "P": GuardRing("p", *self._box_um(self.rows["P"]), tap=rules.P_COLLECTOR_TAP / 1000),
        }
        self._check_gap()
        super().__init__(name)

    def parameters(self):
        return (self.n.key(), self.p.key(), self.current)

    def children(self):
        return [self.n, self.p, *self.collectors.values()]

    def _rows(self):
        """Offsets of the four switches, one column each for AC1 and AC2, and the span of each row."""
        nbox = self.n.drawing().bbox
        pbox = self.p.drawing().bbox
        pitch = pbox.width + rules.BRIDGE_COLUMN_GAP
        py = nbox.y1 - pbox.y0 + rules.BRIDGE_ROW_GAP
        offsets = {}
        for column in (0, 1):
            px = column * pitch - pbox.x0
            offsets["P", column] = (px, py)
            offsets["N", column] = (snap_down(px + pbox.cx - nbox.cx), 0)
        rows = {kind: span([box.shift(*offsets[kind, column]) for column in (0, 1)])
                for kind, box in (("N", nbox), ("P", pbox))}
        return offsets, rows

    @staticmethod
    def _box_um(row):
        """Width and height in um of the box that a collector ring leaves free around a row."""
        box = row.grow(rules.RING_CLEARANCE)
        return box.width / 1000, box.height / 1000

    def _check_gap(self):
        """Refuse collector rings that crowd each other between the rows."""
        nwell_top = self.rows["N"].y1 + rules.RING_CLEARANCE + self.collectors["N"].tap_nm + 2 * rules.NWELL_ENCLOSE
        ptap_bottom = self.rows["P"].y0 - rules.RING_CLEARANCE - rules.RING_METAL_OVERHANG - self.collectors["P"].tap_nm
        if ptap_bottom - nwell_top < rules.RING_CLEARANCE:
            raise ValueError(f"the collector rings leave {ptap_bottom - nwell_top} nm between the NMOS row's well "
                             f"and the PMOS row's p+ ring, under the {rules.RING_CLEARANCE} nm that the thick-oxide "
                             f"markers need")

    def draw(self):
        d = Drawing()
        placed = {key: d.place(self.n if key[0] == "N" else self.p, f"x{key[0].lower()}{key[1] + 1}", *offset)
                  for key, offset in self.offsets.items()}
        rings = {}
        for kind, ring in self.collectors.items():
            box = self.rows[kind].grow(rules.RING_CLEARANCE)
            rings[kind] = d.place(ring, f"x{kind.lower()}ring", box.x0, box.y0)
        outline = span([ring.bbox for ring in rings.values()])
        left = outline.x0 - rules.PIN_REACH
        right = outline.x1 + rules.PIN_REACH
        gap = Box(left, self.rows["N"].y1, right, self.rows["P"].y0)
        d.anchor("row_gap", gap)

        # Collector rings: VSS up to the PMOS row's p+ ring, VDC down to the NMOS row's n-well ring
        for column in (0, 1):
            nswitch = placed["N", column].bbox
            for net, low, high, x0 in (
                    ("VSS", placed["N", column].port("B")[1], rings["P"].anchor("bottom")[0], nswitch.cx - 2 * rules.JUMPER),
                    ("VDC", rings["N"].anchor("top")[0], placed["P", column].port("B")[0], nswitch.cx + rules.JUMPER)):
                x0 = snap_down(x0)
                d.paint("m2", Box(x0, low.y0, x0 + rules.JUMPER, high.y1))
                for end in (low, high):
                    d.paint("via1", Box(x0, end.y0, x0 + rules.JUMPER, end.y1).grow(-rules.VIA_INSET))

        # VSS along the bottom edge
        boxes = []
        for column in (0, 1):
            switch = placed["N", column]
            boxes += [via_stack(d, switch.port("S")[0], "m2", "m3"),
                      via_stack(d, switch.port("B")[0], "m1", "m3")]
        vss = d.paint("m3", span(boxes))
        check_width("VSS bus", "m3", vss.height, self.current)
        d.anchor("vss_bus", vss)
        d.label("VSS", "m3", pad(vss))

        # VDC along the top edge, up to metal5 on a strip above the rings
        boxes = []
        for column in (0, 1):
            switch = placed["P", column]
            boxes += [via_stack(d, switch.port("S")[0], "m2", "m3"),
                      via_stack(d, switch.port("B")[1], "m1", "m3")]
        vdc = d.paint("m3", span(boxes))
        strip = Box(vdc.x0, vdc.y1, vdc.x1, vdc.y1 + rules.VDC_STRIP)
        d.paint("m3", strip)
        via_stack(d, strip, "m3", "m5")
        check_width("VDC strip", "m3", strip.height, self.current)
        check_width("VDC strip", "m5", strip.height, self.current)
        cuts = rules.cuts_for_current("via4", self.current)
        if strip.height < rules.VIA4_AREA + 2 * rules.M5_ENCLOSE_VIA4 or \
                (strip.width - 2 * rules.M5_ENCLOSE_VIA4) // (2 * rules.VIA4_AREA) < cuts:
            raise ValueError(f"parameter current = {self.current} mA needs {cuts} via4 cuts, "
                             f"more than the VDC strip holds")
        d.anchor("vdc_strip", strip)
        d.label("VDC", "m3", pad(vdc))

        # AC nodes: drain bars joined by metal4 straps, out to the column's edge
        for column, net in ((0, "AC1"), (1, "AC2")):
            ndrain = placed["N", column].port("D")[0]
            pdrain = placed["P", column].port("D")[0]
            lower = Box(ndrain.x0, ndrain.y0, ndrain.x1, ndrain.y1 - rules.DRAIN_M3_SETBACK)
            upper = Box(pdrain.x0, pdrain.y0 + rules.DRAIN_M3_SETBACK, pdrain.x1, pdrain.y1)
            via_stack(d, lower, "m2", "m3")
            via_stack(d, upper, "m2", "m3")
            count = max(2, ndrain.width // (2 * rules.AC_STRAP))
            step = (ndrain.width - rules.AC_STRAP) // (count - 1)
            straps = []
            for k in range(count):
                x0 = snap_down(ndrain.x0 + k * step)
                strap = d.paint("m4", Box(x0, lower.y0, x0 + rules.AC_STRAP, pdrain.y1))
                d.paint("via3", Box(x0, lower.y0, x0 + rules.AC_STRAP, lower.y1).grow(-rules.VIA_INSET))
                d.paint("via3", Box(x0, upper.y0, x0 + rules.AC_STRAP, upper.y1).grow(-rules.VIA_INSET))
                straps.append(strap)
                d.anchor(f"{net.lower()}_straps", strap)
            y0 = snap_down(gap.cy - self.ac_width // 2)
            if column == 0:
                exit_bus = Box(left, y0, straps[-1].x1, y0 + self.ac_width)
                pin = Box(left, exit_bus.y0, left + rules.PIN_LENGTH, exit_bus.y1)
            else:
                exit_bus = Box(straps[0].x0, y0, right, y0 + self.ac_width)
                pin = Box(right - rules.PIN_LENGTH, exit_bus.y0, right, exit_bus.y1)
            d.paint("m4", exit_bus)
            d.label(net, "m4", pin)

        # Gates out to the column's edge on metal2
        for column, kind, index, net in ((0, "N", 1, "GN1"), (1, "N", 1, "GN2"),
                                         (0, "P", 0, "G1"), (1, "P", 0, "G2")):
            gate = placed[kind, column].port("G")[index]
            if column == 0:
                end = Box(gate.x0, gate.y0, gate.x0 + rules.AC_STRAP, gate.y1)
                wire = Box(left, gate.y0 - rules.GATE_WIRE_OVERHANG, end.x1, gate.y1 + rules.GATE_WIRE_OVERHANG)
                pin = Box(left, wire.y0, left + rules.PIN_LENGTH, wire.y1)
            else:
                end = Box(gate.x1 - rules.AC_STRAP, gate.y0, gate.x1, gate.y1)
                wire = Box(end.x0, gate.y0 - rules.GATE_WIRE_OVERHANG, right, gate.y1 + rules.GATE_WIRE_OVERHANG)
                pin = Box(right - rules.PIN_LENGTH, wire.y0, right, wire.y1)
            d.paint("m2", wire)
            inset = (gate.height - rules.VIA1_AREA) // 2
            d.paint("via1", Box(end.x0, gate.y0 + inset, end.x1, gate.y1 - inset).grow(-rules.VIA_INSET, 0))
            d.label(net, "m2", pin)
        return d

    def devices(self):
        return [
            "XN1 AC1 GN1 VSS VSS " + self.n.name,
            "XN2 AC2 GN2 VSS VSS " + self.n.name,
            "XP1 AC1 G1 VDC VDC " + self.p.name,
            "XP2 AC2 G2 VDC VDC " + self.p.name,
        ]


class Storage(Cell):
    """C_top, from VDC to VMID, with its top plates on a metal5 plane."""

    ports = ("VDC", "VMID")

    def __init__(self, array, name="storage"):
        if not isinstance(array, MimArray):
            raise ValueError("parameter array must be a MimArray")
        if array.top != "m5":
            raise ValueError("parameter array must have its top plates on metal5 (top='m5')")
        self.array = array
        super().__init__(name)

    def children(self):
        return [self.array]

    def draw(self):
        d = Drawing()
        placed = d.place(self.array, "xc", 0, 0)
        plane = placed.port("TOP")[0]
        d.paint("m5", plane)
        d.label("VDC", "m5", plane)
        bottom = placed.port("BOT")[0]
        d.paint("m3", bottom)
        d.label("VMID", "m3", bottom)
        d.anchor("plate", placed.bbox)
        return d

    def devices(self):
        return [f"XC VDC VMID {self.array.name}"]


class PowerPath(Cell):
    """Bridge over the storage array, with VMID on VSS as in bridge mode.

    VSS runs from the bridge's bottom edge straight into the bottom plate on
    metal3, and VDC from the bridge's top strip over the bridge onto the
    array's metal5 plane.
    """

    ports = Bridge.ports

    def __init__(self, bridge, storage, name="power_path"):
        if not isinstance(bridge, Bridge):
            raise ValueError("parameter bridge must be a Bridge")
        if not isinstance(storage, Storage):
            raise ValueError("parameter storage must be a Storage")
        self.bridge, self.storage = bridge, storage
        super().__init__(name)

    def children(self):
        return [self.bridge, self.storage]

    def draw(self):
        d = Drawing()
        sbox = self.storage.drawing().bbox
        storage = d.place(self.storage, "xstorage", -sbox.x0, -sbox.y0)
        plate = storage.anchor("plate")[0]
        plane = storage.port("VDC")[0]
        bbox = self.bridge.drawing().bbox
        bridge = d.place(self.bridge, "xbridge", snap_down(plate.cx - bbox.cx),
                         plate.y1 + rules.STORAGE_GAP - bbox.y0)
        current = self.bridge.current

        # VSS into the bottom plate
        bus = bridge.anchor("vss_bus")[0]
        tie = d.paint("m3", Box(bus.x0, plate.y1 - rules.M3_ENCLOSE_CAPM, bus.x1, bus.y1))
        check_width("VSS tie", "m3", tie.width, current)
        d.anchor("vss_tie", tie)

        # VDC from the strip onto the plane
        strip = bridge.anchor("vdc_strip")[0]
        feed = d.paint("m5", Box(strip.x0, plane.y1 - rules.PIN_LENGTH, strip.x1, strip.y1))
        check_width("VDC feed", "m5", feed.width, current)
        d.anchor("vdc_feed", feed)

        # Pins
        bring_out(d, bridge, self.ports)
        for name in ("row_gap", "ac1_straps", "ac2_straps", "vss_bus", "vdc_strip"):
            for box in bridge.anchor(name):
                d.anchor(name, box)
        d.anchor("bridge", bridge.bbox)
        return d

    def devices(self):
        return [
            f"XB {' '.join(self.ports)} {self.bridge.name}",
            f"XS VDC VSS {self.storage.name}",
        ]


class Rectifier(Cell):
    """The power path with the NMOS gates cross-coupled and the PMOS gates on their active diodes.

    The drivers sit above the bridge. Their VDC track drops onto the bridge's
    VDC strip, and AC, gate and VSS wires come down on metal4 beside the
    bridge's outer edges, G nearest the bridge and VSS outermost, so that no
    two of them cross on one layer.
    """

    ports = ("AC1", "AC2", "VDC", "VCTL", "VSS", "EN", "G1", "G2")

    def __init__(self, power_path, name="rectifier"):
        if not isinstance(power_path, PowerPath):
            raise ValueError("parameter power_path must be a PowerPath")
        self.power_path = power_path
        drawing = power_path.drawing()
        self.bridge_box = drawing.anchors["bridge"][0]
        strip = drawing.anchors["vdc_strip"][0]

        # Centre the drivers over the bridge, a gap over the strip's middle and
        # their VDC track just above the strip
        probe = Drivers()
        row = probe.drawing().bbox
        middle = min(probe.drawing().anchors["gaps"], key=lambda box: abs(box.cx - row.cx))
        dx = snap_down(strip.cx - middle.cx)
        gaps = sorted((box.shift(dx, 0) for box in probe.drawing().anchors["gaps"]), key=lambda box: box.x0)
        self.vdc_drops = [snap_down(gap.cx - rules.DOWN_WIRE // 2) for gap in gaps
                          if gap.x0 >= strip.x0 and gap.x1 <= strip.x1]
        if not self.vdc_drops:
            raise ValueError("the VDC strip is narrower than a gap between the drivers' devices")

        # Take the gaps nearest each outer edge of the bridge for the wires down
        left = [gap for gap in gaps if gap.x1 <= self.bridge_box.x0 - rules.DRIVER_GAP]
        right = [gap for gap in gaps if gap.x0 >= self.bridge_box.x1 + rules.DRIVER_GAP]
        if len(left) < 3 or len(right) < 3:
            raise ValueError("the drivers leave fewer than three gaps beside each edge of the bridge")
        self.downs = {}
        for nets, side in ((("G1", "AC1", "VSS"), left[::-1]), (("G2", "AC2", "VSS"), right)):
            for net, gap in zip(nets, side):
                self.downs.setdefault(net, []).append(snap_down(gap.cx - rules.DOWN_WIRE // 2))
        reach = {net: [x0 - dx for x0 in xs] + [x0 + rules.DOWN_WIRE - dx for x0 in xs]
                 for net, xs in self.downs.items() if net != "VSS"}
        reach["EN"] = [0]
        self.drivers = Drivers(reach=reach)
        final = self.drivers.drawing().bbox
        if (final.x0, final.x1) != (row.x0, row.x1):
            raise ValueError("the drivers' tracks reach past their row")
        self.offset = (dx, strip.y1 + rules.DRIVER_GAP - final.y0)
        super().__init__(name)

    def children(self):
        return [self.power_path, self.drivers]

    def draw(self):
        d = Drawing()
        power = d.place(self.power_path, "xpower", 0, 0)
        drivers = d.place(self.drivers, "xdrivers", *self.offset)
        gap = power.anchor("row_gap")[0]

        # Cross-coupled NMOS gates, on metal3 through the gap between the rows
        low = gap.y0 + rules.CROSS_MARGIN
        high = gap.y1 - rules.CROSS_MARGIN - rules.CROSS_WIRE
        for gate, target, level in (("GN1", "AC2", low), ("GN2", "AC1", high)):
            pin = power.port(gate)[0]
            straps = sorted(power.anchor(f"{target.lower()}_straps"), key=lambda box: abs(box.cx - pin.cx))
            strap = straps[0]
            d.paint("m3", pin)
            d.paint("via2", pin.grow(-rules.VIA_INSET))
            if pin.cx < strap.cx:
                riser = Box(pin.x0, pin.y0, pin.x0 + rules.CROSS_WIRE, level + rules.CROSS_WIRE)
            else:
                riser = Box(pin.x1 - rules.CROSS_WIRE, pin.y0, pin.x1, level + rules.CROSS_WIRE)
            d.paint("m3", riser)
            run = Box(min(riser.x0, strap.x0), level, max(riser.x1, strap.x1), level + rules.CROSS_WIRE)
            d.paint("m3", run)
            d.paint("via3", Box(strap.x0, level, strap.x1, level + rules.CROSS_WIRE).grow(-rules.VIA_INSET))

        # VDC from the drivers' track onto the strip, down the gaps between devices
        strip = power.anchor("vdc_strip")[0]
        track = drivers.anchor("track_VDC")[0]
        for x0 in self.vdc_drops:
            d.paint("m4", Box(x0, strip.y0, x0 + rules.DOWN_WIRE, track.y1))
            d.paint("via3", Box(x0, track.y0, x0 + rules.DOWN_WIRE, track.y1).grow(-rules.VIA_INSET))

        # Gates, AC nodes and VSS down beside the bridge
        bus = power.anchor("vss_bus")[0]
        for net, xs in self.downs.items():
            track = drivers.anchor(f"track_{net}")[0]
            for x0 in xs:
                if net == "VSS":
                    end = Box(x0, bus.y0, x0 + rules.DOWN_WIRE, bus.y0 + rules.POWER_TRACK)
                    edge = bus.x0 if x0 < bus.x0 else bus.x1 - rules.POWER_TRACK
                    stub = span([end, Box(edge, end.y0, edge + rules.POWER_TRACK, end.y1)])
                    layer = "m3"
                else:
                    pin = power.port(net)[0]
                    end = Box(x0, pin.y0, x0 + rules.DOWN_WIRE, pin.y1)
                    stub = span([end, pin])
                    layer = power.layer(net)
                d.paint("m4", Box(x0, end.y0, x0 + rules.DOWN_WIRE, track.y1))
                d.paint("via3", Box(x0, track.y0, x0 + rules.DOWN_WIRE, track.y1).grow(-rules.VIA_INSET))
                if layer != "m4":
                    stack_down(d, end, layer)
                d.paint(layer, stub)

        # Pins
        bring_out(d, power, ("AC1", "AC2", "VDC", "VSS", "G1", "G2"))
        bring_out(d, drivers, ("EN", "VCTL"))
        return d

    def devices(self):
        return [f"XP AC1 AC2 VDC VSS G1 G2 AC2 AC1 {self.power_path.name}",
                f"XD AC1 AC2 VDC VCTL VSS EN G1 G2 {self.drivers.name}"]
