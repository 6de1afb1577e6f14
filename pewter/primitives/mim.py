# MIM capacitor unit array with a dummy ring

from .. import rules
from ..cell import Cell, check_number
from ..geometry import Box, Drawing, nm


class MimArray(Cell):
    """cap_mim_m3_1 units in rows and columns on one metal3 bottom plate.

    Every unit's top plate is tied to a metal4 grid (TOP). The ring of dummy
    units around the array has its top plates tied down to the bottom plate,
    so the dummies add no capacitance between the ports.
    """

    ports = ("TOP", "BOT")

    def __init__(self, unit, rows, columns, dummies=True, name=None):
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
        if self.dummies and self.rows < 2:
            raise ValueError("parameter rows must be at least 2 with a dummy ring, so the top plates can be fed")
        super().__init__(name or f"mim_u{unit:g}_r{self.rows}_c{self.columns}".replace(".", "p"))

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
                    side = Box(cap.x1 + (gap - rules.VIA3_AREA) // 2, cap.cy - 2000,
                               cap.x1 + (gap + rules.VIA3_AREA) // 2, cap.cy + 2000)
                    if c == columns - 1:
                        side = side.shift(-(U + gap), 0)
                    d.paint("via3", side)
                    d.paint("m4", Box(min(side.x0 - 30, cap.x1 - 1000), side.y0 - 30,
                                      max(side.x1 + 30, cap.x0 + 1000), side.y1 + 30))
        strap = 2000
        for r in range(ring, rows - ring):
            y = r * pitch + U // 2
            d.paint("m4", Box(ring * pitch, y - strap // 2, (columns - ring) * pitch - gap, y + strap // 2))
        for c in range(ring, columns - ring):
            x = c * pitch + U // 2
            d.paint("m4", Box(x - strap // 2, ring * pitch, x + strap // 2, (rows - ring) * pitch - gap))
        top = Box(ring * pitch, ring * pitch, ring * pitch + U, ring * pitch + U)
        d.label("TOP", "m4", top.grow(-rules.CAPM_ENCLOSE_MIMCC))

        # Feeds to the top plates through a row gap, past the dummies on both sides
        if ring:
            y = (rows // 2) * pitch - gap // 2
            left = Box(plate.x0, y - 500, ring * pitch + U // 2, y + 500)
            right = Box((columns - 1 - ring) * pitch + U // 2, y - 500, plate.x1, y + 500)
            for feed in (left, right):
                d.paint("m4", feed)
            d.mark("TOP", Box(left.x0, left.y0, left.x0 + 1000, left.y1))
            d.mark("TOP", Box(right.x1 - 1000, right.y0, right.x1, right.y1))
        return d

    def devices(self):
        return [f"XC1 TOP BOT {rules.KIT_PREFIX}cap_mim_m3_1 w={self.unit:g} l={self.unit:g} m={self.count}"]
