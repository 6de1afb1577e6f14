# Base of every drawn cell

import functools
import math
import re

from .magic import render

NAME = re.compile(r"^[a-z][a-z0-9_]*$")


def check_number(name, value, low=None, integer=False):
    """Refuse a parameter that is missing, not a number, or below its least value."""
    if value is None:
        raise ValueError(f"parameter {name} is missing")
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"parameter {name} must be a number, not {value!r}")
    if isinstance(value, float) and not math.isfinite(value):
        raise ValueError(f"parameter {name} must be finite, not {value!r}")
    if integer and int(value) != value:
        raise ValueError(f"parameter {name} must be a whole number, not {value!r}")
    if low is not None and value < low:
        raise ValueError(f"parameter {name} = {value} is below its least value {low}")
    return int(value) if integer else value


class Cell:
    """A cell whose layout and netlist come from the same parameters."""

    ports = ()

    def __init__(self, name):
        if not isinstance(name, str) or not NAME.match(name):
            raise ValueError(f"cell name {name!r} must be lower case letters, digits and '_'")
        self.name = name

    def parameters(self):
        """Everything that shapes the drawing, children included."""
        return tuple(child.key() for child in self.children())

    def key(self):
        return (type(self).__name__, self.name, self.parameters())

    def children(self):
        return []

    def hierarchy(self):
        """Every distinct cell below and including this one, leaves first.

        Magic and LVS know a cell by its name alone, so two cells that share a
        name must also share every parameter.
        """
        order, seen = [], {}

        def visit(cell):
            for child in cell.children():
                visit(child)
            if cell.name not in seen:
                seen[cell.name] = cell.key()
                order.append(cell)
            elif seen[cell.name] != cell.key():
                raise ValueError(f"two different cells are named {cell.name}")

        visit(self)
        return order

    @functools.cache
    def drawing(self):
        return self.draw()

    def draw(self):
        raise NotImplementedError

    def layout(self):
        drawing = self.drawing()
        order = {name: index for index, name in enumerate(self.ports)}
        labels = sorted(drawing.labels, key=lambda label: order.get(label.text, len(order)))
        return render("cell.tcl.j2", cell=self, drawing=drawing, labels=labels)

    def devices(self):
        """SPICE lines of this cell's own devices and instances."""
        raise NotImplementedError

    def netlist(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        lines += self.devices()
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    def netlist_tree(self):
        """This cell's subcircuit after those of every cell below it."""
        return "".join(cell.netlist() for cell in self.hierarchy())

    def netlist_file(self):
        """The netlist file of this cell and every cell below it, with its title line."""
        return f"* {self.name}, written by pewter from the cell's parameters\n" + self.netlist_tree()

    def __hash__(self):
        return hash(self.key())

    def __eq__(self, other):
        return isinstance(other, Cell) and other.key() == self.key()
