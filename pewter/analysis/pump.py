# Hand analysis of the control rail's charge pump

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from ..cell import check_number

# Steps a cycle of the stroke integral
STEPS = 2000
# Capacitor voltage in V below the lowest it can settle at, the lower end of the search
BRACKET_V = 1.0


@dataclass(frozen=True)
class Stroke:
    """One half of the pump over a cycle of its AC node.

    The AC node runs a sine from low to high in V at frequency in Hz. The
    flying capacitor (F) charges from VDC through charge_ohm while its top
    plate lies below VDC, and passes charge to VCTL through deliver_ohm while
    the plate lies above VCTL. Each path is a resistor, the on-resistance of
    its two switches in series; a switch's gate drive is taken at the stroke's
    peak and held.
    """

    vdc: float
    low: float
    high: float
    vctl: float
    capacitance: float
    charge_ohm: float
    deliver_ohm: float
    frequency: float

    def __post_init__(self):
        for name in ("vdc", "vctl", "capacitance", "charge_ohm", "deliver_ohm", "frequency"):
            if check_number(name, getattr(self, name), low=0) == 0:
                raise ValueError(f"parameter {name} must be above zero")
        check_number("low", self.low)
        check_number("high", self.high)
        if self.high <= self.low:
            raise ValueError(f"the AC node's high {self.high} V must lie above its low {self.low} V")

    def node(self):
        """The AC node over one cycle, and the step."""
        step = 1 / (self.frequency * STEPS)
        phase = 2 * math.pi * np.arange(STEPS) / STEPS
        return (self.high + self.low) / 2 + (self.high - self.low) / 2 * np.sin(phase), step

    def cycle(self, held):
        """Voltage across the flying capacitor after one cycle from held, and the charge passed to VCTL."""
        node, step = self.node()
        charging = math.exp(-step / (self.charge_ohm * self.capacitance))
        delivering = math.exp(-step / (self.deliver_ohm * self.capacitance))
        across, passed = held, 0.0

        # Each step relaxes the capacitor towards VDC or VCTL less the AC node, exactly for a held node
        for ac in node:
            plate = ac + across
            if plate < self.vdc:
                across = self.vdc - ac + (across - self.vdc + ac) * charging
            elif plate > self.vctl:
                settled = self.vctl - ac + (across - self.vctl + ac) * delivering
                passed += self.capacitance * (across - settled)
                across = settled
        return across, passed

    def ideal(self):
        """Output current in A of both halves with switches of no resistance."""
        return 2 * self.frequency * self.capacitance * max(self.vdc + self.high - self.low - self.vctl, 0.0)

    def settled(self):
        """Voltage across the flying capacitor at the start of a cycle (AC node at its middle, rising) in the
        periodic steady state."""
        # The capacitor holds VDC less the low at most, and charges no further than VCTL less the high
        top = self.vdc - self.low
        bottom = min(top, self.vctl - self.high) - BRACKET_V
        return brentq(lambda held: self.cycle(held)[0] - held, bottom, top + 1e-9, xtol=1e-9)

    def current(self):
        """Output current in A of both halves in the periodic steady state."""
        if self.ideal() == 0:
            return 0.0
        return 2 * self.frequency * self.cycle(self.settled())[1]
