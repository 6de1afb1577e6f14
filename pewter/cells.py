# Bridge, storage and rectifier cells

from .cell import Cell
from .geometry import Box, Drawing, snap_down
from .primitives import MimArray, PowerSwitch

METALS = ("m1", "m2", "m3", "m4")
VIAS = {("m1", "m2"): "via1", ("m2", "m3"): "via2", ("m3", "m4"): "via3"}
VIA_INSET = 45
STRAP = 2000
WIRE = 1000


def via_stack(drawing, box, low, high):
    """Paint metal and vias on a box from one metal up to another."""
    start, stop = METALS.index(low), METALS.index(high)
    if stop <= start:
        raise ValueError(f"no stack from {low} to {high}")
    for level in range(start, stop):
        lower, upper = METALS[level], METALS[level + 1]
        drawing.paint(upper, box)
        drawing.paint(VIAS[(lower, upper)], box.grow(-VIA_INSET))
    return box


def centred(value):
    return snap_down(value)


class Bridge(Cell):
    """Gate cross-coupled NMOS pair to VSS and PMOS switches to VDC.

    N1 and N2 sit in the lower row and P1 and P2 above them, one column for
    each AC node. The PMOS gates come out on G1 and G2 for the active-diode
    drivers.
    """

    ports = ("AC1", "AC2", "VDC", "VSS", "G1", "G2")

    def __init__(self, n, p, name="bridge"):
        if not (isinstance(n, PowerSwitch) and not n.is_pmos):
            raise ValueError("parameter n must be an NMOS PowerSwitch")
        if not (isinstance(p, PowerSwitch) and p.is_pmos):
            raise ValueError("parameter p must be a PMOS PowerSwitch")
        if n.source_first is not True or p.source_first is not False:
            raise ValueError("the bridge needs NMOS sources at the bottom and PMOS sources at the top")
        self.n, self.p = n, p
        super().__init__(name)

    def children(self):
        return [self.n, self.p]

    def draw(self):
        d = Drawing()
        nbox = self.n.drawing().bbox
        pbox = self.p.drawing().bbox
        column_pitch = pbox.width + 3000
        row_gap = 4000

        # Switches, one column each for AC1 and AC2
        py = nbox.y1 - pbox.y0 + row_gap
        placed = {}
        for column in (0, 1):
            px = column * column_pitch - pbox.x0
            pcentre = px + pbox.cx
            nx = centred(pcentre - nbox.cx)
            placed["N", column] = d.place(self.n, f"xn{column + 1}", nx, 0)
            placed["P", column] = d.place(self.p, f"xp{column + 1}", px, py)

        # Supplies along the outer edges
        supplies = {}
        for kind, net, layer_box in (("P", "VDC", "top"), ("N", "VSS", "bottom")):
            boxes = []
            for column in (0, 1):
                switch = placed[kind, column]
                source = switch.port("S")[0]
                ring = switch.port("B")[1 if layer_box == "top" else 0]
                via_stack(d, source, "m2", "m3")
                via_stack(d, ring, "m1", "m3")
                boxes += [source, ring]
            bus = boxes[0]
            for box in boxes[1:]:
                bus = bus.union(box)
            d.paint("m3", bus)
            d.label(net, "m3", bus)
            supplies[net] = bus

        # AC nodes: drain bars joined by metal4 straps across the row gap
        straps = {}
        for column, net in ((0, "AC1"), (1, "AC2")):
            ndrain = placed["N", column].port("D")[0]
            pdrain = placed["P", column].port("D")[0]
            lower = Box(ndrain.x0, ndrain.y0, ndrain.x1, ndrain.y1 - 200)
            via_stack(d, lower, "m2", "m3")
            via_stack(d, pdrain, "m2", "m3")
            count = max(2, ndrain.width // (2 * STRAP))
            step = (ndrain.width - STRAP) // (count - 1)
            straps[net] = []
            for k in range(count):
                x0 = centred(ndrain.x0 + k * step)
                strap = d.paint("m4", Box(x0, lower.y0, x0 + STRAP, pdrain.y1))
                d.paint("via3", Box(x0, lower.y0, x0 + STRAP, lower.y1).grow(-VIA_INSET))
                d.paint("via3", Box(x0, pdrain.y0, x0 + STRAP, pdrain.y1).grow(-VIA_INSET))
                straps[net].append(strap)
            d.label(net, "m4", Box(straps[net][0].x0, lower.y1 + 500, straps[net][0].x1, lower.y1 + 1500))

        # Cross-coupled NMOS gates, on metal3 through the row gap
        gap_base = nbox.y1 + 1000
        levels = {1: gap_base, 0: gap_base + WIRE + 1000}
        for column, target in ((0, straps["AC2"][0]), (1, straps["AC1"][-1])):
            gate = placed["N", column].port("G")[1]
            reach = Box(gate.x0, gate.y0 - 60, gate.x0 + STRAP, gate.y1 + 60) if column == 0 else \
                Box(gate.x1 - STRAP, gate.y0 - 60, gate.x1, gate.y1 + 60)
            d.paint("m2", reach)
            d.paint("via1", Box(reach.x0, gate.y0 + 15, reach.x1, gate.y1 - 15).grow(-VIA_INSET, 0))
            d.paint("m3", reach)
            d.paint("via2", reach.grow(-VIA_INSET))
            y = levels[column]
            jog = Box(reach.x0, reach.y0, reach.x1, y + WIRE)
            d.paint("m3", jog)
            run = Box(min(jog.x0, target.x0), y, max(jog.x1, target.x1), y + WIRE)
            d.paint("m3", run)
            d.paint("via3", Box(target.x0, y, target.x1, y + WIRE).grow(-VIA_INSET))

        # PMOS gates to their pins
        for column, net in ((0, "G1"), (1, "G2")):
            gate = placed["P", column].port("G")[1]
            d.paint("m1", gate)
            d.label(net, "m1", gate)
        return d

    def devices(self):
        return [
            "XN1 AC1 AC2 VSS VSS " + self.n.name,
            "XN2 AC2 AC1 VSS VSS " + self.n.name,
            "XP1 AC1 G1 VDC VDC " + self.p.name,
            "XP2 AC2 G2 VDC VDC " + self.p.name,
        ]


class Storage(Cell):
    """C_top, from VDC to VMID."""

    ports = ("VDC", "VMID")

    def __init__(self, array, name="storage"):
        if not isinstance(array, MimArray):
            raise ValueError("parameter array must be a MimArray")
        self.array = array
        super().__init__(name)

    def children(self):
        return [self.array]

    def draw(self):
        d = Drawing()
        placed = d.place(self.array, "xc", 0, 0)
        for net, port, layer in (("VDC", "TOP", "m4"), ("VMID", "BOT", "m3")):
            for box in placed.port(port):
                d.paint(layer, box)
            d.label(net, layer, placed.port(port)[0])
        for box in placed.port("TOP")[1:]:
            d.mark("VDC", box)
        return d

    def devices(self):
        return [f"XC VDC VMID {self.array.name}"]


class Rectifier(Cell):
    """Bridge and storage, with VMID tied to VSS in bridge mode."""

    ports = ("AC1", "AC2", "VDC", "VSS", "G1", "G2")

    def __init__(self, bridge, storage, name="rectifier"):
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
        bbox = self.bridge.drawing().bbox
        sbox = self.storage.drawing().bbox
        bridge = d.place(self.bridge, "xbridge", -bbox.x0, -bbox.y0)
        storage = d.place(self.storage, "xstorage", bbox.width + 6000 - sbox.x0, -sbox.y0)

        # VSS on metal3 into the bottom plate
        vss = bridge.port("VSS")[0]
        vmid = storage.port("VMID")[0]
        d.paint("m3", Box(vss.x0, vss.y0, vmid.x0 + 1000, vss.y0 + 3000))
        d.paint("m3", Box(vmid.x0, vss.y0, vmid.x0 + 1000, vmid.y1))

        # VDC on metal4 into the top-plate feed
        vdc = bridge.port("VDC")[0]
        feed = storage.port("VDC")[1]
        tap = Box(vdc.x1 - 3000, vdc.y0, vdc.x1, vdc.y1)
        d.paint("via3", tap.grow(-VIA_INSET))
        x_jog = bridge.bbox.x1 + 2000
        d.paint("m4", Box(tap.x0, tap.y0, x_jog + 2000, tap.y1))
        d.paint("m4", Box(x_jog, min(feed.y0, tap.y0), x_jog + 2000, max(feed.y1, tap.y1)))
        d.paint("m4", Box(x_jog, feed.y0, feed.x1, feed.y1))

        # Pins
        for net in self.ports:
            box = bridge.port(net)[0]
            layer = {"AC1": "m4", "AC2": "m4", "VDC": "m3", "VSS": "m3", "G1": "m1", "G2": "m1"}[net]
            d.paint(layer, box)
            d.label(net, layer, box)
        return d

    def devices(self):
        return [
            f"XB AC1 AC2 VDC VSS G1 G2 {self.bridge.name}",
            f"XS VDC VSS {self.storage.name}",
        ]
