# MIM capacitor unit array with a dummy ring

from .. import rules
from ..cell import Cell, check_number
from ..geometry import Box, Drawing, nm


TOP_METALS = ("m4", "m5")


class MimArray(Cell):
    """cap_mim_m3_1 units in rows and columns on one metal3 bottom plate.

    Every unit's top plate is tied to a metal4 grid (TOP). The ring of dummy
    units around the array has its top plates tied down to the bottom plate,
    so the dummies add no capacitance between the ports. With top = "m4" the
    grid is fed through a row gap from both sides. With top = "m5" a metal5
    plane over the active units takes every top plate through via4, and the
    parent feeds that plane.
    """

    ports = ("TOP", "BOT")

    def __init__(self, unit, rows, columns, dummies=True, top="m4"):
        self.unit = check_number("unit", unit, low=rules.CAPM_MIN / 1000)
        if unit > rules.CAPM_MAX / 1000:
            raise ValueError(f"parameter unit = {unit} um is above the largest unit, {rules.CAPM_MAX / 1000} um")
        try:
            self.unit_nm = nm(unit)
        except ValueError as error:
            raise ValueError(f"parameter unit: {error}") from None
        self.rows = check_number("rows", rows, low=1, integer=True)
        self.columns = check_number("columns", columns, low=1, integer=True)
        self.dummies = bool(dummies)
        if top not in TOP_METALS:
            raise ValueError(f"parameter top must be one of {', '.join(TOP_METALS)}, not {top!r}")
        self.top = top
        if self.top == "m5" and self.rows * self.columns < 2:
            raise ValueError("parameter rows or columns must give two units or more, because the metal5 plane "
                             "reaches the top plates through the gaps between units")
        if self.dummies and self.top == "m4" and self.rows < 2:
            raise ValueError("parameter rows must be at least 2 with a dummy ring, so the top plates can be fed")
        ring = "ring" if self.dummies else "bare"
        super().__init__(f"mim_u{unit:g}_r{self.rows}_c{self.columns}_{ring}_{top}".replace(".", "p"))

    def parameters(self):
        return (self.unit, self.rows, self.columns, self.dummies, self.top)

    @property
    def count(self):
        return self.rows * self.columns

    @property
    def unit_ff(self):
        """Nominal unit value from the kit's area and perimeter terms."""
        side = self.unit
        return rules.MIM_AREA_FF_PER_UM2 * side * side + rules.MIM_PERIMETER_FF_PER_UM * 4 * side

    @property
    def nominal_pf(self):
        return self.count * self.unit_ff / 1000

    def draw(self):
        d = Drawing()
        U = self.unit_nm
        pitch = U + rules.CAPM_SPACE
        ring = 1 if self.dummies else 0
        rows = self.rows + 2 * ring
        columns = self.columns + 2 * ring
        width = columns * pitch - rules.CAPM_SPACE
        height = rows * pitch - rules.CAPM_SPACE
        plate = d.paint("m3", Box(0, 0, width, height).grow(rules.M3_ENCLOSE_CAPM))
        d.label("BOT", "m3", Box(plate.x0, plate.y0, plate.x1, plate.y0 + 2 * rules.M3_ENCLOSE_CAPM))

        # Units, top plates joined on metal4 along each row
        gap = rules.CAPM_SPACE
        for r in range(rows):
            for c in range(columns):
                cap = Box(c * pitch, r * pitch, c * pitch + U, r * pitch + U)
                d.paint("mimcap", cap)
                d.paint("mimcc", cap.grow(-rules.CAPM_ENCLOSE_MIMCC))
                d.paint("m4", cap.grow(-rules.CAPM_ENCLOSE_MIMCC + rules.METAL_ENCLOSE_VIA + 5))
                dummy = ring and (r in (0, rows - 1) or c in (0, columns - 1))
                if dummy:
                    # Dummy top plate goes down to the bottom plate beside the unit
                    tie = rules.MIM_TIE // 2
                    side = Box(cap.x1 + (gap - rules.VIA3_AREA) // 2, cap.cy - tie,
                               cap.x1 + (gap + rules.VIA3_AREA) // 2, cap.cy + tie)
                    if c == columns - 1:
                        side = side.shift(-(U + gap), 0)
                    d.paint("via3", side)
                    reach, enclose = rules.MIM_TIE_REACH, rules.METAL_ENCLOSE_VIA
                    d.paint("m4", Box(min(side.x0 - enclose, cap.x1 - reach), side.y0 - enclose,
                                      max(side.x1 + enclose, cap.x0 + reach), side.y1 + enclose))
        strap = rules.MIM_STRAP
        for r in range(ring, rows - ring):
            y = r * pitch + U // 2
            d.paint("m4", Box(ring * pitch, y - strap // 2, (columns - ring) * pitch - gap, y + strap // 2))
        for c in range(ring, columns - ring):
            x = c * pitch + U // 2
            d.paint("m4", Box(x - strap // 2, ring * pitch, x + strap // 2, (rows - ring) * pitch - gap))
        top = Box(ring * pitch, ring * pitch, ring * pitch + U, ring * pitch + U)
        if self.top == "m5":
            self._draw_plane(d, pitch, ring)
            return d
        d.label("TOP", "m4", top.grow(-rules.CAPM_ENCLOSE_MIMCC))

        # Feeds to the top plates through a row gap, past the dummies on both sides
        if ring:
            y = (rows // 2) * pitch - gap // 2
            half = rules.MIM_FEED // 2
            left = Box(plate.x0, y - half, ring * pitch + U // 2, y + half)
            right = Box((columns - 1 - ring) * pitch + U // 2, y - half, plate.x1, y + half)
            for feed in (left, right):
                d.paint("m4", feed)
            d.mark("TOP", Box(left.x0, left.y0, left.x0 + rules.PIN_LENGTH, left.y1))
            d.mark("TOP", Box(right.x1 - rules.PIN_LENGTH, right.y0, right.x1, right.y1))
        return d

    def _draw_plane(self, d, pitch, ring):
        """Metal5 over the active units, with via4 on the metal4 straps in the gaps.

        Via4 stays off the units because Magic cannot stack it on the MIM
        contact, which covers nearly all of each unit.
        """
        U = self.unit_nm
        half = rules.VIA4_AREA // 2
        middle = U // 2
        across = U + rules.CAPM_SPACE // 2
        rows = range(ring, ring + self.rows)
        columns = range(ring, ring + self.columns)
        for r in rows:
            for c in columns:
                if c < columns[-1]:
                    x, y = c * pitch + across, r * pitch + middle
                    d.paint("via4", Box(x - half, y - half, x + half, y + half))
                if r < rows[-1]:
                    x, y = c * pitch + middle, r * pitch + across
                    d.paint("via4", Box(x - half, y - half, x + half, y + half))
        plane = Box(ring * pitch, ring * pitch, (ring + self.columns) * pitch - rules.CAPM_SPACE,
                    (ring + self.rows) * pitch - rules.CAPM_SPACE)
        d.paint("m5", plane)
        d.label("TOP", "m5", plane)

    @property
    def plane(self):
        """The metal5 plane over the active units, where a parent connects TOP."""
        if self.top != "m5":
            raise ValueError(f"{self.name} has no metal5 plane")
        return self.drawing().ports["TOP"][0]

    def devices(self):
        return [f"XC1 TOP BOT {rules.KIT_PREFIX}cap_mim_m3_1 w={self.unit:g} l={self.unit:g} m={self.count}"]
