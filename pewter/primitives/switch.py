# Multi-finger power switch

from .. import rules
from ..cell import Cell, check_number
from ..geometry import Box, Drawing, nm, snap_down
from .ring import paint_tap_ring, ring_sides


class PowerSwitch(Cell):
    """One row of fingers with source and drain bars on metal2 and a guard ring.

    The drain and source strips run along each finger on metal1. Metal2 bars
    cross the row and take every source or every drain strip. The gate is a
    poly comb with a metal1 bar at both ends, and the ring is the body tap.
    """

    ports = ("D", "G", "S", "B")
    terminals = ports

    def __init__(self, device, w, fingers, current, l=0.5, source_first=True):
        if device not in rules.DEVICES:
            raise ValueError(f"parameter device must be one of {', '.join(rules.DEVICES)}, not {device!r}")
        limits = rules.DEVICES[device]
        self.device = device
        self.w = check_number("w", w, low=limits["wmin"])
        self.fingers = check_number("fingers", fingers, low=1, integer=True)
        self.current = check_number("current", current, low=0)
        self.l = check_number("l", l, low=limits["lmin"])
        self.source_first = bool(source_first)
        self.finger_w = self.w / self.fingers
        if self.finger_w < limits["wmin"]:
            raise ValueError(f"parameter w = {w} gives fingers of {self.finger_w:.3f} um, "
                             f"below the kit's {limits['wmin']} um")
        try:
            self.finger_nm = nm(self.finger_w)
            self.l_nm = nm(self.l)
        except ValueError as error:
            raise ValueError(f"parameter w or l: {error}") from None
        kind = "n" if device.startswith("n") else "p"
        order = "s" if self.source_first else "d"
        name = f"switch_{kind}_w{self.w:g}_l{self.l:g}_f{self.fingers}_i{self.current:g}_{order}"
        super().__init__(name.replace(".", "p"))
        self.sizing = self._size_metal()

    def parameters(self):
        return (self.device, self.w, self.l, self.fingers, self.current, self.source_first)

    @property
    def is_pmos(self):
        return self.device.startswith("p")

    def _size_metal(self):
        """Widths and cut counts from the current that the switch must carry."""
        strips = self.fingers // 2 + 1
        per_strip = self.current / max(self.fingers // 2, 1)
        strip_width = rules.width_for_current("met1", per_strip, floor_nm=rules.VIA1_AREA + 2 * rules.METAL_ENCLOSE_VIA)
        pitch = rules.SD_WIDTH + self.l_nm
        if strip_width > pitch - rules.M1_SPACE:
            raise ValueError(f"parameter current = {self.current} mA needs metal1 strips of "
                             f"{strip_width} nm, wider than the finger pitch allows")
        bar_width = rules.width_for_current("met2", self.current)
        room = snap_down((self.finger_nm - rules.BAR_SPACE) // 2)
        if bar_width > room:
            raise ValueError(f"parameter current = {self.current} mA needs metal2 bars of "
                             f"{bar_width} nm, but fingers of {self.finger_w} um leave {room} nm")
        cuts_needed = rules.cuts_for_current("via1", per_strip)
        span = room - 2 * rules.METAL_ENCLOSE_VIA - 2 * rules.VIA1_BORDER
        cut_rows = (span + rules.VIA1_CUT_SPACE) // (rules.VIA1_CUT + rules.VIA1_CUT_SPACE)
        if cut_rows < cuts_needed:
            raise ValueError(f"parameter current = {self.current} mA needs {cuts_needed} via1 cuts "
                             f"a strip, but the bar holds {cut_rows}")
        return {"strips": strips, "strip_width": strip_width, "bar_width": room,
                "bar_need": bar_width, "via1_cuts": cut_rows, "via1_need": cuts_needed}

    def draw(self):
        d = Drawing()
        L = self.l_nm
        WF = self.finger_nm
        SD = rules.SD_WIDTH
        pitch = SD + L
        length = self.fingers * L + (self.fingers + 1) * SD
        diff, contact = ("mvpdiff", "mvpdc") if self.is_pmos else ("mvndiff", "mvndc")

        # Diffusion and gates
        d.paint(diff, Box(0, 0, length, WF))
        bar_lo = Box(SD, -rules.GATE_TO_BAR - rules.GATE_BAR, length - SD, -rules.GATE_TO_BAR)
        bar_hi = Box(SD, WF + rules.GATE_TO_BAR, length - SD, WF + rules.GATE_TO_BAR + rules.GATE_BAR)
        for i in range(self.fingers):
            x0 = SD + i * pitch
            d.paint("poly", Box(x0, bar_lo.y1, x0 + L, bar_hi.y0))
        for bar in (bar_lo, bar_hi):
            d.paint("poly", bar)
            pc = Box(bar.x0 + rules.POLY_ENCLOSE_PC, bar.cy - rules.LICON // 2,
                     bar.x1 - rules.POLY_ENCLOSE_PC, bar.cy + rules.LICON // 2)
            d.paint("pc", pc)
            d.paint("li", pc.grow(rules.LI_ENCLOSE_LICON, 0))
            d.paint("mcon", pc)
            gate = d.paint("m1", pc.grow(rules.M1_ENCLOSE_MCON))
            d.mark("G", gate)
        d.label("G", "m1", d.ports["G"][1])

        # Source and drain strips
        strip_w = self.sizing["strip_width"]
        strips = {"S": [], "D": []}
        for j in range(self.fingers + 1):
            cx = j * pitch + SD // 2
            cut = Box(cx - rules.LICON // 2, rules.DIFF_ENCLOSE_LICON, cx + rules.LICON // 2, WF - rules.DIFF_ENCLOSE_LICON)
            d.paint(contact, cut)
            d.paint("li", cut.grow(0, rules.LI_ENCLOSE_LICON))
            d.paint("mcon", cut)
            d.paint("m1", Box(cx - strip_w // 2, 0, cx + strip_w // 2, WF))
            strips["S" if j % 2 == 0 else "D"].append(cx)

        # Metal2 bars, one for each terminal
        bar_w = self.sizing["bar_width"]
        lower = Box(0, 0, length, bar_w)
        upper = Box(0, WF - bar_w, length, WF)
        bars = {"S": lower, "D": upper} if self.source_first else {"S": upper, "D": lower}
        for net, bar in bars.items():
            d.paint("m2", bar)
            for cx in strips[net]:
                half = max(rules.VIA1_AREA, strip_w - 2 * rules.METAL_ENCLOSE_VIA) // 2
                d.paint("via1", Box(max(cx - half, bar.x0), bar.y0 + rules.METAL_ENCLOSE_VIA,
                                    min(cx + half, bar.x1), bar.y1 - rules.METAL_ENCLOSE_VIA))
            d.label(net, "m2", bar)

        # Body ring
        inner = Box(-rules.DIFF_TO_TAP, bar_lo.y0 - rules.BAR_TO_TAP,
                    length + rules.DIFF_TO_TAP, bar_hi.y1 + rules.BAR_TO_TAP)
        metal, ring_m1 = paint_tap_ring(d, "n" if self.is_pmos else "p", inner, rules.TAP_WIDTH)
        sides = ring_sides(metal, ring_m1)
        d.label("B", "m1", sides["bottom"])
        d.mark("B", sides["top"])
        if self.is_pmos:
            d.paint("nwell", inner.grow(rules.TAP_WIDTH + rules.NWELL_ENCLOSE))
        return d

    def drops(self, placed):
        """Each terminal's drop: its x, the box under it and the box's layer.

        The bar nearest the channel drops at the left end, the other bar
        beside it, the gate from the right end of its lower bar and the body
        from the lower left corner of the ring.
        """
        lower, upper = ("S", "D") if self.source_first else ("D", "S")
        gate = placed.port("G")[0]
        ring = placed.port("B")[0]
        x0 = placed.dx
        step = rules.DROP + rules.DROP_SPACE
        if x0 + step + rules.DROP + rules.DROP_SPACE > gate.x1 - rules.DROP:
            raise ValueError(f"{self.name} is too short for three drops side by side")
        return {
            lower: (x0, placed.port(lower)[0], "m2"),
            upper: (x0 + step, placed.port(upper)[0], "m2"),
            "G": (gate.x1 - rules.DROP, gate, "m1"),
            "B": (ring.x0, ring, "m1"),
        }

    def devices(self):
        model = rules.KIT_PREFIX + self.device
        return [f"XM1 D G S B {model} w={self.w:g} l={self.l:g} nf={self.fingers}"]
