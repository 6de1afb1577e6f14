# Boxes, labels and placements in integer nanometres

from dataclasses import dataclass, field

GRID_NM = 5


def nm(value_um):
    """Convert microns to nanometres on Magic's 5 nm grid, refusing off-grid values."""
    value = round(value_um * 1000)
    if abs(value - value_um * 1000) > 1e-6 or value % GRID_NM:
        raise ValueError(f"{value_um} um is not on the {GRID_NM} nm grid")
    return value


def snap_down(value):
    return (int(value) // GRID_NM) * GRID_NM


def snap_up(value):
    return -((-int(value)) // GRID_NM) * GRID_NM


def span(boxes):
    """The smallest box that holds every box given."""
    result = boxes[0]
    for box in boxes[1:]:
        result = result.union(box)
    return result


@dataclass(frozen=True)
class Box:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty box {self}")
        for value in (self.x0, self.y0, self.x1, self.y1):
            if value % GRID_NM:
                raise ValueError(f"box {self} is off the {GRID_NM} nm grid")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def cx(self):
        return (self.x0 + self.x1) // 2

    @property
    def cy(self):
        return (self.y0 + self.y1) // 2

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def shift(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0),
                   max(self.x1, other.x1), max(self.y1, other.y1))


@dataclass
class Shape:
    layer: str
    box: Box


@dataclass
class Label:
    text: str
    layer: str
    box: Box
    port: bool = True


@dataclass
class Placement:
    cell: "object"
    name: str
    dx: int
    dy: int

    @property
    def bbox(self):
        return self.cell.drawing().bbox.shift(self.dx, self.dy)

    def port(self, name):
        """The boxes of a child's port, moved to the parent's coordinates."""
        return [box.shift(self.dx, self.dy) for box in self.cell.drawing().ports[name]]

    def anchor(self, name):
        """The boxes of a child's anchor, moved to the parent's coordinates."""
        return [box.shift(self.dx, self.dy) for box in self.cell.drawing().anchors[name]]

    def layer(self, name):
        """The layer on which the child labels a port."""
        return self.cell.drawing().layers[name]


@dataclass
class Drawing:
    """What one cell paints, labels and places, before it becomes Tcl."""

    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    placements: list = field(default_factory=list)
    ports: dict = field(default_factory=dict)
    anchors: dict = field(default_factory=dict)
    layers: dict = field(default_factory=dict)

    def paint(self, layer, box):
        self.shapes.append(Shape(layer, box))
        return box

    def ring(self, layer, inner, width):
        """Paint a closed ring of the given width around an inner box."""
        outer = inner.grow(width)
        self.paint(layer, Box(outer.x0, outer.y0, outer.x1, inner.y0))
        self.paint(layer, Box(outer.x0, inner.y1, outer.x1, outer.y1))
        self.paint(layer, Box(outer.x0, inner.y0, inner.x0, inner.y1))
        self.paint(layer, Box(inner.x1, inner.y0, outer.x1, inner.y1))
        return outer

    def label(self, text, layer, box, port=True):
        self.labels.append(Label(text, layer, box, port))
        if port:
            self.ports.setdefault(text, []).append(box)
            self.layers.setdefault(text, layer)

    def mark(self, text, box):
        """Record a port's box without a label, for a parent to connect to."""
        self.ports.setdefault(text, []).append(box)

    def anchor(self, name, box):
        """Record a box that a parent can build on, such as a gap or a strap."""
        self.anchors.setdefault(name, []).append(box)

    def place(self, cell, name, dx, dy):
        placement = Placement(cell, name, dx, dy)
        self.placements.append(placement)
        return placement

    @property
    def bbox(self):
        boxes = [shape.box for shape in self.shapes]
        boxes += [placement.bbox for placement in self.placements]
        if not boxes:
            raise ValueError("drawing is empty")
        return span(boxes)
