# Auxiliary control rail

from . import rules
from .cell import Cell, check_number
from .cells import bring_out
from .geometry import Box, Drawing, snap_down
from .primitives import MimArray, PowerSwitch
from .routing import TERMINALS, RoutedRow

NFET, PFET = "nfet_g5v0d10v5", "pfet_g5v0d10v5"

PORTS = ("AC1", "AC2", "VDC", "VCTL", "VSS", "EN", "RDY", "MODE")
POWER = ("VSS", "VDC", "VCTL")
COLUMNS = ("name", "model", "width", "fingers", "length", "current", "drain", "gate", "source", "body")

# Devices of the rail: name, type, width, fingers, length, design current in mA, D, G, S, B.
# A device with fingers under 1.04 um, or too short for the row's three drops,
# is drawn at the least gate area that the row takes with the same W/L.
CONTROL = (
    # charge pump over VDC, stopped while off is high
    ("mn1", NFET, 40, 8, 0.5, 1, "x1", "x2", "pb", "VSS"),
    ("mn2", NFET, 40, 8, 0.5, 1, "x2", "x1", "pb2", "VSS"),
    ("mp1", PFET, 40, 8, 0.5, 1, "x1", "x2", "po", "VCTL"),
    ("mp2", PFET, 40, 8, 0.5, 1, "x2", "x1", "po2", "VCTL"),
    ("ms", PFET, 80, 8, 0.5, 2, "pb", "off", "VDC", "VDC"),
    # The output is cut too, because the drains' junctions would otherwise
    # pump from VSS into VCTL while the base is off.
    ("mq", PFET, 80, 8, 0.5, 2, "VCTL", "off", "po", "VCTL"),
    # second half's own base and output, also cut while MODE is high
    ("ms2", PFET, 80, 8, 0.5, 2, "pb2", "off2", "VDC", "VDC"),
    ("mq2", PFET, 80, 8, 0.5, 2, "VCTL", "off2", "po2", "VCTL"),
    # top plates tied to their AC nodes while the pump is stopped
    ("ta1", NFET, 4.16, 4, 1, 0.1, "x1", "off", "AC1", "VSS"),
    ("ta2", NFET, 4.16, 4, 1, 0.1, "x2", "off", "AC2", "VSS"),
    # off2 = off or MODE
    ("yp1", PFET, 4.16, 4, 0.52, 0.1, "ym", "off", "VCTL", "VCTL"),
    ("yp2", PFET, 4.16, 4, 0.52, 0.1, "om", "MODE", "ym", "VCTL"),
    ("yn1", NFET, 4.16, 4, 0.52, 0.1, "om", "off", "VSS", "VSS"),
    ("yn2", NFET, 4.16, 4, 0.52, 0.1, "om", "MODE", "VSS", "VSS"),
    ("zp", PFET, 4.16, 4, 0.52, 0.1, "off2", "om", "VCTL", "VCTL"),
    ("zn", NFET, 4.16, 4, 0.52, 0.1, "off2", "om", "VSS", "VSS"),
    ("zk", NFET, 1.04, 1, 16.64, 0.1, "off2", "VDC", "VSS", "VSS"),
    # OR from VDC
    ("mo", PFET, 20, 4, 0.5, 1, "VCTL", "VCTL", "VDC", "VCTL"),
    # regulation detector
    ("r1", PFET, 2.05, 1, 2.05, 0.1, "r1", "r1", "VCTL", "VCTL"),
    ("r2", PFET, 2.05, 1, 2.05, 0.1, "r2", "r2", "r1", "r1"),
    ("r3", PFET, 2.05, 1, 2.05, 0.1, "rd", "rd", "r2", "r2"),
    ("rl", NFET, 1.04, 1, 4.16, 0.1, "rd", "rd", "VSS", "VSS"),
    ("rn", NFET, 8.32, 8, 1.04, 0.1, "rs", "rd", "VSS", "VSS"),
    ("rp", PFET, 1.04, 1, 20, 0.1, "rs", "VSS", "VCTL", "VCTL"),
    ("rc", PFET, 4, 1, 4, 0.1, "VCTL", "rs", "VCTL", "VCTL"),
    # pump off while VCTL or VDC is high
    ("rip", PFET, 2.08, 2, 1.04, 0.1, "off", "rs", "VCTL", "VCTL"),
    ("riq", PFET, 2.08, 2, 1.04, 0.1, "off", "vs", "VCTL", "VCTL"),
    ("rin", NFET, 3.12, 3, 0.78, 0.1, "off", "rs", "ny", "VSS"),
    ("rim", NFET, 3.12, 3, 0.78, 0.1, "ny", "vs", "VSS", "VSS"),
    ("rk", NFET, 1.04, 1, 16.64, 0.1, "off", "VDC", "VSS", "VSS"),
    # VDC detector. It runs from VDC alone, so that its trip does not move
    # with VCTL, and its mirror is weaker than the ready detector's, so that
    # it trips above the ready level. Once it trips, vh lets go, for hysteresis.
    ("v1", PFET, 2.05, 1, 2.05, 0.1, "vd", "vd", "VDC", "VDC"),
    ("vl", NFET, 1.04, 1, 20, 0.1, "vd", "vd", "VSS", "VSS"),
    ("vn", NFET, 2.08, 2, 3, 0.1, "vq", "vd", "VSS", "VSS"),
    ("vp", PFET, 1.04, 1, 20, 0.1, "vq", "VSS", "VDC", "VDC"),
    ("vh", PFET, 1.04, 1, 20, 0.1, "vq", "vqb", "VDC", "VDC"),
    ("vc", PFET, 4, 1, 4, 0.1, "VDC", "vq", "VDC", "VDC"),
    # VDC detector's output on VCTL, through a level shifter whose switching
    # point does not move with VCTL
    ("vip", PFET, 2.08, 2, 1.04, 0.1, "vqn", "vq", "VDC", "VDC"),
    ("vin", NFET, 2.08, 2, 1.04, 0.1, "vqn", "vq", "VSS", "VSS"),
    ("vx", NFET, 2.08, 2, 1.04, 0.1, "vqb", "vq", "VSS", "VSS"),
    ("vz", NFET, 2.08, 2, 1.04, 0.1, "vs", "vqn", "VSS", "VSS"),
    ("vy", PFET, 1.04, 1, 4, 0.1, "vqb", "vs", "VCTL", "VCTL"),
    ("vw", PFET, 1.04, 1, 4, 0.1, "vs", "vqb", "VCTL", "VCTL"),
    ("vt", PFET, 4, 1, 4, 0.1, "VCTL", "vs", "VCTL", "VCTL"),
    # VCTL straight from VDC while VDC is high. Its gate swings to VCTL, so
    # that it blocks a pumped VCTL above VDC.
    ("mv", PFET, 40, 8, 0.5, 1, "VCTL", "vs", "VDC", "VCTL"),
    # drivers-ready detector, the same as the VDC detector on VCTL
    ("d1", PFET, 2.05, 1, 2.05, 0.1, "dd", "dd", "VCTL", "VCTL"),
    ("dl", NFET, 1.04, 1, 20, 0.1, "dd", "dd", "VSS", "VSS"),
    ("dn", NFET, 2.08, 2, 1.04, 0.1, "ds", "dd", "dv", "VSS"),
    # The comparators take their bias from VDC, so the ready level also waits
    # for VDC to pass a PMOS threshold by a margin.
    ("um", PFET, 3.12, 3, 1.04, 0.1, "vm", "VSS", "VDC", "VDC"),
    ("un", NFET, 1.04, 1, 20, 0.1, "vm", "VCTL", "VSS", "VSS"),
    ("dm", NFET, 2.08, 2, 1.04, 0.1, "dv", "vm", "VSS", "VSS"),
    ("dp", PFET, 1.04, 1, 20, 0.1, "ds", "VSS", "VCTL", "VCTL"),
    ("dc", PFET, 4, 1, 4, 0.1, "VCTL", "ds", "VCTL", "VCTL"),
    ("gk", NFET, 1.04, 1, 16.64, 0.1, "dsb", "VCTL", "VSS", "VSS"),
    # ready output, set by the detector and held until EN falls
    ("gip", PFET, 3.12, 3, 0.78, 0.1, "dsb", "ds", "VCTL", "VCTL"),
    ("gin", NFET, 3.12, 3, 0.78, 0.1, "dsb", "ds", "VSS", "VSS"),
    ("gp1", PFET, 3.12, 3, 0.78, 0.1, "nq", "dsb", "VCTL", "VCTL"),
    ("gp3", PFET, 3.12, 3, 0.78, 0.1, "nr", "RDY", "nq", "VCTL"),
    ("gp2", PFET, 3.12, 3, 0.78, 0.1, "nr", "EN", "VCTL", "VCTL"),
    ("gn1", NFET, 3.12, 3, 0.78, 0.1, "nr", "dsb", "nx", "VSS"),
    ("gn3", NFET, 3.12, 3, 0.78, 0.1, "nr", "RDY", "nx", "VSS"),
    ("gn2", NFET, 3.12, 3, 0.78, 0.1, "nx", "EN", "VSS", "VSS"),
    ("gc", PFET, 4, 1, 4, 0.1, "VCTL", "nr", "VCTL", "VCTL"),
    ("op", PFET, 8, 4, 0.5, 0.5, "RDY", "nr", "VCTL", "VCTL"),
    ("on", NFET, 4.16, 4, 0.52, 0.5, "RDY", "nr", "VSS", "VSS"),
    ("ok", NFET, 1.04, 1, 16.64, 0.1, "RDY", "VDC", "VSS", "VSS"),
)

# MIM arrays: name, units, top plate, bottom plate
ARRAYS = (
    ("CF1", 16, "x1", "AC1"),
    ("CF2", 16, "x2", "AC2"),
    ("CC", 12, "VCTL", "VSS"),
)


def control_devices(table):
    """The row's switches and nets from a table laid out as CONTROL, every entry checked."""
    devices = []
    for entry in table:
        if not isinstance(entry, (tuple, list)) or len(entry) != len(COLUMNS):
            raise ValueError(f"device entry {entry!r} needs the columns {', '.join(COLUMNS)}")
        name, model, width, fingers, length, current, *nets = entry
        if not isinstance(name, str) or not name:
            raise ValueError(f"device entry {entry!r} needs a name")
        if not all(isinstance(net, str) and net for net in nets):
            raise ValueError(f"device {name} needs nets for {', '.join(TERMINALS)}")
        try:
            switch = PowerSwitch(model, w=width, fingers=fingers, current=current, l=length)
        except ValueError as error:
            raise ValueError(f"device {name}: {error}") from None
        devices.append((name, switch, dict(zip(TERMINALS, nets))))
    return devices


def array_shape(units):
    """Rows and columns for a count of units with the fewest dummies, the taller shape on a tie."""
    units = check_number("units", units, low=2, integer=True)
    shapes = [(rows, units // rows) for rows in range(2, units + 1) if units % rows == 0]
    return min(shapes, key=lambda shape: (sum(shape), -shape[0]))


def control_arrays(table, on_devices):
    """MIM arrays and their plate nets from a table laid out as ARRAYS, every entry checked.

    A plate net that no device carries must be a port, and on one plate only,
    because only the row could join two such plates.
    """
    arrays, alone = [], []
    for entry in table:
        if not isinstance(entry, (tuple, list)) or len(entry) != 4:
            raise ValueError(f"array entry {entry!r} needs a name, units, top net and bottom net")
        name, units, top, bottom = entry
        if not isinstance(name, str) or not name:
            raise ValueError(f"array entry {entry!r} needs a name")
        if name in [other for other, *_ in arrays]:
            raise ValueError(f"two arrays share the name {name}")
        if not all(isinstance(net, str) and net for net in (top, bottom)) or top == bottom:
            raise ValueError(f"array {name} needs two different nets for its top and bottom plates")
        for net in (top, bottom):
            if net in on_devices:
                continue
            if net not in PORTS:
                raise ValueError(f"array {name}: net {net} is on no device and is no port")
            if net in alone:
                raise ValueError(f"array {name}: net {net} is on two plates and no device")
            alone.append(net)
        try:
            rows, columns = array_shape(units)
        except ValueError as error:
            raise ValueError(f"array {name}: {error}") from None
        arrays.append((name, MimArray(rules.CONTROL_MIM_UNIT, rows, columns, top="m4"), top, bottom))
    return arrays


class Control(Cell):
    """Charge pump, OR device and detectors of VCTL in one row over their MIM arrays.

    The arrays stand side by side under the row's channel with the row centred
    over them. A top plate is taken from its array's left feed and a bottom
    plate from a metal3 tab on its upper edge. Each such wire rises on metal4
    to a metal3 level of its own between the arrays and the row, runs along it
    to a gap between devices, and rises there to its net's track. A plate whose
    net is on no device carries that net's port label.
    """

    ports = PORTS

    def __init__(self, devices=CONTROL, arrays=ARRAYS, name="control"):
        super().__init__(name)
        switches = control_devices(devices)
        on_devices = {net for _, _, nets in switches for net in nets.values()}
        self.arrays = control_arrays(arrays, on_devices)
        plates = [net for _, _, top, bottom in self.arrays for net in (top, bottom)]
        missing = [port for port in PORTS if port not in on_devices and port not in plates]
        if missing:
            raise ValueError(f"ports {', '.join(missing)} reach no device or plate")
        inner = [net for net in plates if net in on_devices and net not in PORTS]
        row_ports = [port for port in PORTS if port in on_devices] + list(dict.fromkeys(inner))

        # Place the arrays, then centre a first row over them to find its gaps
        probe = RoutedRow(f"{name}_row", row_ports, switches, power=POWER)
        self.offsets, self.plates, self.feeds = self._place_arrays()
        self.outline = Box(0, 0, self.plates[-1].x1, max(box.y1 for box in self.plates))
        row = probe.drawing().bbox
        self.dx = snap_down(self.outline.cx - row.cx)
        self.links, reach = self._choose_gaps(probe)

        # Stretch the tracks that a chosen gap lies beyond
        self.row = RoutedRow(f"{name}_row", row_ports, switches, power=POWER, reach=reach) if reach else probe
        final = self.row.drawing().bbox
        if (final.x0, final.x1) != (row.x0, row.x1):
            raise ValueError("the control row's tracks reach past its devices")
        pitch = rules.DOWN_WIRE + rules.TRACK_SPACE
        self.base = self.outline.y1 + rules.CONTROL_TAB + rules.CHANNEL_MARGIN
        top = self.base + len(self.links) * pitch - rules.TRACK_SPACE
        self.dy = top + rules.CHANNEL_MARGIN - final.y0
        self.wires = self._wires()

    def children(self):
        return [self.row] + [array for _, array, _, _ in self.arrays]

    def _place_arrays(self):
        """Offset and outline of each array from x = 0, and the left edge of the wire up from its top-plate feed."""
        if rules.CONTROL_ARRAY_GAP < rules.CONTROL_FEED_CLEARANCE + rules.DOWN_WIRE + rules.M4_SPACE:
            raise ValueError(f"the {rules.CONTROL_ARRAY_GAP} nm between arrays leaves no room for a top-plate feed")
        offsets, boxes, feeds = [], [], []
        x = 0
        for _, array, _, _ in self.arrays:
            box = array.drawing().bbox
            offsets.append((x - box.x0, -box.y0))
            boxes.append(box.shift(x - box.x0, -box.y0))
            feeds.append(x - rules.CONTROL_FEED_CLEARANCE - rules.DOWN_WIRE)
            x += box.width + rules.CONTROL_ARRAY_GAP
        return offsets, boxes, feeds

    def _choose_gaps(self, probe):
        """A gap for every plate on the row, nearest its array and on its track where one can be.

        Returns (array index, plate, net, gap) for each plate on the row, and the
        reach that takes a track to a gap beyond it.
        """
        width = rules.DOWN_WIRE
        drawing = probe.drawing()
        gaps = [snap_down(gap.cx - width // 2) + self.dx for gap in drawing.anchors["gaps"]]
        free = [x for x in gaps if all(abs(x - feed) >= width + rules.M4_SPACE for feed in self.feeds)]
        links, reach = [], {}
        for index, (name, _, top, bottom) in enumerate(self.arrays):
            for plate, net in (("TOP", top), ("BOT", bottom)):
                if net not in probe.ports:
                    continue
                track = drawing.anchors[f"track_{net}"][0].shift(self.dx, 0)
                source = self.feeds[index] if plate == "TOP" else self.plates[index].cx
                inside = [x for x in free if track.x0 <= x and x + width <= track.x1]
                pool = inside or free
                if not pool:
                    raise ValueError(f"array {name}: no gap between the devices is free for {net}")
                gap = min(pool, key=lambda x: abs(x + width // 2 - source))
                free.remove(gap)
                if gap not in inside:
                    reach.setdefault(net, []).extend([gap - self.dx, gap + width - self.dx])
                links.append((index, plate, net, gap))
        return links, reach

    def _wires(self):
        """Net, layer and box of every shape that joins a plate to its track."""
        width = rules.DOWN_WIRE
        pitch = width + rules.TRACK_SPACE
        wires = []
        for level, (index, plate, net, gap) in enumerate(self.links):
            box = self.plates[index]
            y0 = self.base + level * pitch
            track = self.row.drawing().anchors[f"track_{net}"][0].shift(self.dx, self.dy)

            # Leave the array on metal4
            if plate == "TOP":
                feeds = self.arrays[index][1].drawing().ports["TOP"]
                feed = min(feeds, key=lambda feed: feed.x0).shift(*self.offsets[index])
                lane = self.feeds[index]
                wires.append((net, "m4", Box(lane, feed.y0, feed.x1, feed.y1)))
                start = feed.y0
            else:
                lane = min(max(gap, box.x0), box.x1 - width)
                tab = Box(lane, box.y1 - rules.M3_ENCLOSE_CAPM, lane + width, box.y1 + rules.CONTROL_TAB)
                wires.append((net, "m3", tab))
                start = tab.y1 - width
                wires.append((net, "via3", Box(lane, start, lane + width, tab.y1).grow(-rules.VIA_INSET)))
            wires.append((net, "m4", Box(lane, start, lane + width, y0 + width)))

            # Run to the gap on this link's own level
            wires.append((net, "m3", Box(min(lane, gap), y0, max(lane, gap) + width, y0 + width)))
            for x in sorted({lane, gap}):
                wires.append((net, "via3", Box(x, y0, x + width, y0 + width).grow(-rules.VIA_INSET)))

            # Rise through the gap onto the track
            wires.append((net, "m4", Box(gap, y0, gap + width, track.y1)))
            wires.append((net, "via3", Box(gap, track.y0, gap + width, track.y1).grow(-rules.VIA_INSET)))

        # Refuse metal4 of two nets closer than the kit allows
        metal4 = [(net, box) for net, layer, box in wires if layer == "m4"]
        for position, (net, box) in enumerate(metal4):
            for other, near in metal4[position + 1:]:
                grown = box.grow(rules.M4_SPACE)
                if other != net and grown.x0 < near.x1 and near.x0 < grown.x1 and grown.y0 < near.y1 \
                        and near.y0 < grown.y1:
                    raise ValueError(f"the wires of {net} and {other} would meet on metal4")
        return wires

    def draw(self):
        d = Drawing()
        row = d.place(self.row, "xrow", self.dx, self.dy)
        placed = [d.place(array, f"x{name.lower()}", *offset)
                  for (name, array, _, _), offset in zip(self.arrays, self.offsets)]
        for _, layer, box in self.wires:
            d.paint(layer, box)

        # Label the ports on the row's tracks and on plates that no device shares
        bring_out(d, row, [port for port in PORTS if port in self.row.ports])
        for (_, _, top, bottom), array in zip(self.arrays, placed):
            for plate, net in (("TOP", top), ("BOT", bottom)):
                if net not in self.row.ports:
                    box = array.port(plate)[0]
                    layer = array.layer(plate)
                    d.paint(layer, box)
                    d.label(net, layer, box)
        return d

    def devices(self):
        lines = [f"XR {' '.join(self.row.ports)} {self.row.name}"]
        lines += [f"X{name} {top} {bottom} {array.name}" for name, array, top, bottom in self.arrays]
        return lines
