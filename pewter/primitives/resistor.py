# Precision poly resistor string

from .. import rules
from ..cell import Cell, check_number
from ..geometry import Box, Drawing, nm
from .ring import paint_tap_ring, ring_sides


class ResistorString(Cell):
    """Equal res_xhigh_po segments side by side, joined in series on metal1.

    Metal1 jumpers join the end contacts of neighbouring segments at
    alternate ends, so the string runs from P at the foot of the first
    segment to N at the last. Both terminals are metal2 pads at the foot of
    the string. With an odd count N ends at the top, and a metal2 lead over
    the last segment brings it down. The p-tap ring is the body B.
    """

    ports = ("P", "N", "B")
    terminals = ports

    def __init__(self, width, length, segments):
        self.width = check_number("width", width)
        widths = ", ".join(f"{value / 1000:g}" for value in rules.XPRES_WIDTHS)
        try:
            self.width_nm = nm(self.width)
        except ValueError:
            self.width_nm = None
        if self.width_nm not in rules.XPRES_WIDTHS:
            raise ValueError(f"parameter width must be one of the kit's widths ({widths} um), not {width!r}")
        self.length = check_number("length", length, low=rules.XPRES_LMIN / 1000)
        try:
            self.length_nm = nm(self.length)
        except ValueError as error:
            raise ValueError(f"parameter length: {error}") from None
        self.segments = check_number("segments", segments, low=1, integer=True)
        super().__init__(f"res_x{self.width:g}_l{self.length:g}_n{self.segments}".replace(".", "p"))

    def parameters(self):
        return (self.width, self.length, self.segments)

    @property
    def model(self):
        return f"{rules.KIT_PREFIX}res_xhigh_po_{self.width:.2f}".replace(".", "p")

    @property
    def segment_ohm(self):
        """Nominal resistance of one segment, body and both ends, from the kit's model."""
        inverse = 1 / self.width
        ends = sum(term * inverse ** power for power, term in enumerate(rules.XPRES_END_OHM))
        return rules.XPRES_SHEET_OHM * self.length * inverse + ends

    @property
    def nominal_ohm(self):
        return self.segments * self.segment_ohm

    def draw(self):
        d = Drawing()
        W = self.width_nm
        body = self.length_nm - rules.XPRES_L_DELTA
        pitch = W + rules.XPRES_SPACE
        bands = {"bottom": (-rules.XPC_HEAD, 0), "top": (body, body + rules.XPC_HEAD)}

        # Draw the segments and their end contacts
        heads = {"bottom": [], "top": []}
        inset = min(rules.XPC_CONTACT_INSET, (W - rules.MCON) // 2)
        for index in range(self.segments):
            x0 = index * pitch
            d.paint("xpres", Box(x0, 0, x0 + W, body))
            for end, (y0, y1) in bands.items():
                head = d.paint("xpc", Box(x0, y0, x0 + W, y1))
                d.paint("m1", head)
                d.paint("mcon", head.grow(-inset, -rules.XPC_CONTACT_INSET))
                heads[end].append(head)

        # Join neighbours at alternate ends
        for index in range(self.segments - 1):
            end = "top" if index % 2 == 0 else "bottom"
            d.paint("m1", heads[end][index].union(heads[end][index + 1]))

        # Bring both terminals to the foot, N down from the top on an odd count
        first = heads["bottom"][0]
        p_pad = d.paint("m2", Box(first.x0, first.y0, first.x0 + rules.DROP, first.y1))
        self._via(d, first, p_pad)
        last = heads["top" if self.segments % 2 else "bottom"][-1]
        n_x0 = max(last.x0, p_pad.x1 + rules.DROP_SPACE)
        n_pad = Box(n_x0, first.y0, n_x0 + rules.DROP, first.y1)
        lead = d.paint("m2", Box(last.x0, last.y0, max(last.x1, n_pad.x1), last.y1))
        self._via(d, last, lead)
        if self.segments % 2:
            d.paint("m2", Box(n_pad.x0, n_pad.y0, n_pad.x1, last.y1))
        d.label("P", "m2", p_pad)
        d.label("N", "m2", n_pad)

        # Ring the string, wide enough on the left for the body's drop beside P's
        right = heads["bottom"][-1].x1
        ring_reach = rules.TAP_WIDTH + rules.RING_METAL_OVERHANG
        left = min(-rules.XPRES_SPACE, ring_reach - rules.DROP - rules.DROP_SPACE)
        inner = Box(left, -rules.XPC_HEAD - rules.XPRES_SPACE,
                    max(right + rules.XPRES_SPACE, n_pad.x1), body + rules.XPC_HEAD + rules.XPRES_SPACE)
        metal, ring_m1 = paint_tap_ring(d, "p", inner, rules.TAP_WIDTH)
        d.label("B", "m1", ring_sides(metal, ring_m1)["bottom"])
        return d

    @staticmethod
    def _via(d, head, pad):
        """Via1 from an end contact's metal1 up to the metal2 over it."""
        x0, x1 = max(head.x0, pad.x0), min(head.x1, pad.x1)
        d.paint("via1", Box(x0 + rules.VIA_INSET, head.y0 + rules.XPC_CONTACT_INSET,
                            x1 - rules.VIA_INSET, head.y1 - rules.XPC_CONTACT_INSET))

    def drops(self, placed):
        """Each terminal's drop: its x, the box under it and the box's layer."""
        ring = placed.port("B")[0]
        p_pad = placed.port("P")[0]
        n_pad = placed.port("N")[0]
        step = rules.DROP + rules.DROP_SPACE
        if ring.x0 + step > p_pad.x0 or p_pad.x0 + step > n_pad.x0:
            raise ValueError(f"{self.name} has no room for its drops side by side")
        return {"P": (p_pad.x0, p_pad, "m2"), "N": (n_pad.x0, n_pad, "m2"), "B": (ring.x0, ring, "m1")}

    def devices(self):
        nets = ["P"] + [f"n{index}" for index in range(1, self.segments)] + ["N"]
        return [f"XR{index + 1} {nets[index]} {nets[index + 1]} B {self.model} l={self.length:g}"
                for index in range(self.segments)]
