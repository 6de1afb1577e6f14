# Hand analysis of the bridge's PCE

import math
from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

from ..cell import check_number

# Points a half cycle in the integrals of the settled waveform
POINTS = 2000


@dataclass(frozen=True)
class Operating:
    """Where the bridge runs: input peak in V, frequency in Hz, load in Ohm, storage in F."""

    peak: float
    frequency: float
    load: float
    storage: float

    def __post_init__(self):
        for name in ("peak", "frequency", "load", "storage"):
            if check_number(name, getattr(self, name), low=0) == 0:
                raise ValueError(f"parameter {name} must be above zero")


@dataclass(frozen=True)
class Gate:
    """Gate capacitance of one switch off and on, in F, and its threshold in V."""

    off: float
    on: float
    threshold: float

    def __post_init__(self):
        for name in ("off", "on", "threshold"):
            check_number(name, getattr(self, name), low=0)

    def charge(self, swing):
        """Charge that takes the gate through a swing in V: the off capacitance up to the threshold, the on one above."""
        return self.off * min(swing, self.threshold) + self.on * max(swing - self.threshold, 0.0)


@dataclass(frozen=True)
class SupplyTable:
    """Supply current in A at each VDC in V, with the voltages rising."""

    voltages: tuple
    currents: tuple

    def __post_init__(self):
        if len(self.voltages) != len(self.currents):
            raise ValueError(f"supply table has {len(self.voltages)} voltages but {len(self.currents)} currents")
        if len(self.voltages) < 2:
            raise ValueError("supply table needs at least two points to interpolate")
        for index, (volt, current) in enumerate(zip(self.voltages, self.currents)):
            check_number(f"supply table voltage {index}", volt)
            check_number(f"supply table current {index}", current, low=0)
        steps = np.diff(self.voltages)
        if np.any(steps <= 0):
            at = int(np.flatnonzero(steps <= 0)[0])
            raise ValueError(f"supply table voltages must rise, but {self.voltages[at + 1]} V follows "
                             f"{self.voltages[at]} V")

    def at(self, vdc):
        """Current at vdc by linear interpolation between the two nearest points."""
        low, high = self.voltages[0], self.voltages[-1]
        if not low <= vdc <= high:
            raise ValueError(f"VDC of {vdc:.4f} V lies outside the supply table, which covers {low:g} to {high:g} V")
        return float(np.interp(vdc, self.voltages, self.currents))


@dataclass(frozen=True)
class Devices:
    """Device figures at the corner.

    On-resistances of one switch, each switch's wiring and the coil's source
    resistance in Ohm, the gate of each switch type, the active diodes' and
    control rail's supply current from VDC and VCTL (one rail at 4 V peak,
    where the control rail ties VCTL to VDC) and the sink current that a
    comparator draws from its AC node while that node is above VDC, in A. The
    supply current is a SupplyTable over VDC, or one number for every VDC.
    stages_n and stages_p are the gates of one active diode's gain stages and
    driver that swing every cycle.
    """

    ron_n: float
    ron_p: float
    source: float
    gate_n: Gate
    gate_p: Gate
    quiescent: object
    sink: float
    stages_n: Gate = Gate(0.0, 0.0, 0.0)
    stages_p: Gate = Gate(0.0, 0.0, 0.0)
    wiring_n: float = 0.0
    wiring_p: float = 0.0

    def __post_init__(self):
        for name in ("ron_n", "ron_p", "source", "sink", "wiring_n", "wiring_p"):
            check_number(name, getattr(self, name), low=0)
        if not isinstance(self.quiescent, SupplyTable):
            check_number("quiescent", self.quiescent, low=0)
        for name in ("gate_n", "gate_p", "stages_n", "stages_p"):
            if not isinstance(getattr(self, name), Gate):
                raise ValueError(f"{name} must be a Gate")
        if self.path <= 0:
            raise ValueError("the conducting path has no resistance, so its current is unbounded")

    @property
    def path(self):
        """Resistance in series with the load while a switch pair conducts: the coil's source, one NMOS and one
        PMOS, each with its wiring."""
        return self.source + self.ron_n + self.wiring_n + self.ron_p + self.wiring_p

    def supply(self, vdc):
        """Supply current of the active diodes and the control rail at vdc, in A."""
        if isinstance(self.quiescent, SupplyTable):
            return self.quiescent.at(vdc)
        return float(self.quiescent)


@dataclass(frozen=True)
class Prediction:
    vdc: float
    start: float
    stop: float
    vdo: float
    iout: float
    iloss: float
    quiescent: float
    pce: float

    @property
    def conduction(self):
        """Conduction angle a half cycle, in rad."""
        return self.stop - self.start


def _half_cycle(operating, devices, vdc_start):
    """The storage voltage over one half cycle of the rectified sine, from vdc_start at its zero crossing."""
    omega = 2 * math.pi * operating.frequency
    tau_load = operating.load * operating.storage
    tau_path = devices.path * operating.storage

    def slope(theta, v):
        source = operating.peak * math.sin(theta)
        charge = max(source - v[0], 0.0) / tau_path
        return [(charge - v[0] / tau_load) / omega]

    theta = np.linspace(0.0, math.pi, POINTS + 1)
    solution = solve_ivp(slope, (0.0, math.pi), [vdc_start], t_eval=theta, max_step=math.pi / POINTS,
                         rtol=1e-9, atol=1e-12)
    if not solution.success:
        raise ArithmeticError(f"the half-cycle integration failed: {solution.message}")
    return theta, solution.y[0]


def settle(operating, devices):
    """The settled half cycle: angle and storage voltage, with the start equal to the end."""

    def mismatch(vdc_start):
        return _half_cycle(operating, devices, vdc_start)[1][-1] - vdc_start

    # The settled voltage lies between zero and the peak
    low, high = 1e-9, operating.peak
    if mismatch(low) <= 0:
        raise ArithmeticError("the bridge delivers no charge at this operating point")
    vdc_start = brentq(mismatch, low, high, xtol=1e-9)
    return _half_cycle(operating, devices, vdc_start)


def predict(operating, devices):
    """PCE by the efficiency product, eta = Vout/(Vout+Vdo) x Iout/(Iout+Iloss).

    Vdo is the conduction loss over the output current, so that Vout x Iout
    over (Vout + Vdo) x Iout is the share of the input power that the path's
    resistance leaves. Iloss holds the supply current of the active diodes
    and the control rail at the mean VDC, the charge that swings the four
    switches' gates through VDC once a cycle each, and each comparator's sink
    current while its switch conducts.

    The storage voltage is settled with the load alone, so it does not move
    with Iloss, and the supply current taken at its mean is consistent
    without iteration.
    """
    theta, vdc = settle(operating, devices)
    source = operating.peak * np.sin(theta)
    current = np.clip(source - vdc, 0.0, None) / devices.path

    # Conduction angle, where the source is above the storage voltage
    above = np.flatnonzero(current > 0)
    if len(above) == 0:
        raise ArithmeticError("the switches never conduct at this operating point")
    start, stop = theta[above[0]], theta[above[-1]]

    # Output and conduction loss
    iout = float(np.trapezoid(vdc / operating.load, theta) / math.pi)
    pout = float(np.trapezoid(vdc ** 2 / operating.load, theta) / math.pi)
    pcond = float(np.trapezoid(current ** 2 * devices.path, theta) / math.pi)
    vout = pout / iout
    vdo = pcond / iout

    # Currents lost beside the load
    mean_vdc = float(np.trapezoid(vdc, theta) / math.pi)
    gates = 2 * operating.frequency * sum(gate.charge(mean_vdc) for gate in
                                          (devices.gate_n, devices.gate_p, devices.stages_n, devices.stages_p))
    sink = devices.sink * (stop - start) / math.pi
    quiescent = devices.supply(mean_vdc)
    iloss = quiescent + gates + sink

    pce = 100 * vout / (vout + vdo) * iout / (iout + iloss)
    return Prediction(vdc=mean_vdc, start=float(start), stop=float(stop), vdo=vdo, iout=iout, iloss=float(iloss),
                      quiescent=quiescent, pce=float(pce))
