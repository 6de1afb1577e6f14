# Hand analysis of the reference cell's VREF

import math
from dataclasses import dataclass, fields

from scipy.optimize import brentq

from ..cell import check_number
from ..reference import REFERENCE, RESISTORS, reference_resistors

BOLTZMANN_OVER_Q = 8.617333262e-5  # V/K
KELVIN = 273.15


def thermal_voltage(celsius):
    """kT/q in V at a temperature in C."""
    kelvin = check_number("celsius", celsius) + KELVIN
    if kelvin <= 0:
        raise ValueError(f"parameter celsius = {celsius} lies at or below absolute zero")
    return BOLTZMANN_OVER_Q * kelvin


def positive(name, value):
    if check_number(name, value) <= 0:
        raise ValueError(f"parameter {name} must be above zero, not {value!r}")
    return value


@dataclass(frozen=True)
class Nmos:
    """The 5 V NMOS of the core and of na, W = 40 and L = 2, as measured alone.

    In weak inversion, with the body at VSS, its gate-to-body voltage at drain
    current I and source-to-body voltage Vsb is

        Vgb = vgs + vgs_slope * (T - celsius) + n * VT * ln(I / current) + m * Vsb

    where n (slope_factor) is the slope of Vgs against ln(I) over VT, and m
    (body_factor) is the lift of the gate per volt of source above the body.
    """

    slope_factor: float
    body_factor: float
    vgs: float
    current: float
    vgs_slope: float
    celsius: float = 27.0

    def __post_init__(self):
        for name in ("slope_factor", "body_factor"):
            if check_number(name, getattr(self, name)) < 1:
                raise ValueError(f"parameter {name} = {getattr(self, name)} lies below 1, which no MOS has")
        positive("vgs", self.vgs)
        positive("current", self.current)
        check_number("vgs_slope", self.vgs_slope)
        thermal_voltage(self.celsius)

    @classmethod
    def from_record(cls, record):
        """The device from a record written by tests/cases/reference_record.py."""
        keys = {"slope_factor": "slope_factor", "body_factor": "body_factor", "vgs": "vgs_v",
                "current": "current_a", "vgs_slope": "vgs_slope_v_per_k", "celsius": "celsius"}
        missing = [key for key in keys.values() if key not in record]
        if missing:
            raise ValueError(f"the device record has no {', '.join(missing)}")
        return cls(**{name: record[key] for name, key in keys.items()})

    def gate(self, current, celsius):
        """Vgs in V with source on the body, at a drain current in A and a temperature in C."""
        positive("drain current", current)
        offset = self.vgs_slope * (celsius - self.celsius)
        return self.vgs + offset + self.slope_factor * thermal_voltage(celsius) * math.log(current / self.current)

    def core_voltage(self, celsius, ratio):
        """Voltage across r0 in V for n2 ratio times as wide as n1.

        n1 and n2 share the gate and carry the same current, and n2's source
        sits above its body at VSS, so ln(ratio) = m * V(s2) / (n * VT) and

            V(s2) = (n / m) * VT * ln(ratio)

        A ratio below 1 turns the term over, which is allowed here so that a
        check on its sign can be exercised.
        """
        positive("ratio", ratio)
        return self.slope_factor / self.body_factor * thermal_voltage(celsius) * math.log(ratio)

    def core_slope(self, ratio):
        """dV(s2)/dT in V/K, with n and m held."""
        positive("ratio", ratio)
        return self.slope_factor / self.body_factor * BOLTZMANN_OVER_Q * math.log(ratio)


def aspect(devices, name):
    """W/L of a named device in a table laid out as REFERENCE."""
    for entry in devices:
        if entry[0] == name:
            return positive(f"{name} width", entry[2]) / positive(f"{name} length", entry[4])
    raise ValueError(f"the device table has no {name}")


@dataclass(frozen=True)
class Circuit:
    """Resistances in Ohm and copy ratios of the reference.

    core_ratio    K  = (W/L n2) / (W/L n1)
    small_ratio   a  = (W/L ps) / (W/L p1), the current into d over I_P
    bias_copy     m1 = (W/L v1) / (W/L py), I_B's share of the VREF current
    core_copy     m2 = (W/L v2) / (W/L p1), I_P's share
    """

    core_ohm: float
    bias_ohm: float
    output_ohm: float
    core_ratio: float
    small_ratio: float
    bias_copy: float
    core_copy: float

    def __post_init__(self):
        for field in fields(self):
            positive(field.name, getattr(self, field.name))

    @classmethod
    def from_tables(cls, devices=REFERENCE, resistors=RESISTORS):
        """The circuit from the cell's tables, each string at its model resistance with the end terms."""
        ohms = {name: string.nominal_ohm for name, string, _ in reference_resistors(resistors)}
        missing = [name for name in ("r0", "rb", "rv") if name not in ohms]
        if missing:
            raise ValueError(f"the resistor table has no {', '.join(missing)}")
        return cls(core_ohm=ohms["r0"], bias_ohm=ohms["rb"], output_ohm=ohms["rv"],
                   core_ratio=aspect(devices, "n2") / aspect(devices, "n1"),
                   small_ratio=aspect(devices, "ps") / aspect(devices, "p1"),
                   bias_copy=aspect(devices, "v1") / aspect(devices, "py"),
                   core_copy=aspect(devices, "v2") / aspect(devices, "p1"))

    def ptat_part(self, nmos, celsius):
        """PTAT part of VREF in V and its slope in V/K.

            VREF_PTAT = m2 * (R_V / R0) * V(s2)
        """
        gain = self.core_copy * self.output_ohm / self.core_ohm
        return gain * nmos.core_voltage(celsius, self.core_ratio), gain * nmos.core_slope(self.core_ratio)


@dataclass(frozen=True)
class Vref:
    """The reference's operating point and its temperature slopes, in V, A and V/K."""

    celsius: float
    vref: float
    ctat: float
    ptat: float
    core_voltage: float
    core_current: float
    gate: float
    bias_current: float
    small_current: float
    ctat_slope: float
    ptat_slope: float

    @property
    def slope(self):
        return self.ctat_slope + self.ptat_slope


def vref(nmos, celsius=27.0, circuit=None):
    """VREF of the reference at a temperature in C.

    The core sets I_P = V(s2) / R0. ps feeds a * I_P into d, where na takes
    I_a and nd the rest, which nb, px and py return to g as I_B. So

        V(g) = Vgs_a(I_a),   I_a = a * I_P - V(g) / R_B,   I_B = V(g) / R_B

    and V(g) is the one root of that pair, found by bisection between 0 and
    a * I_P * R_B. VREF is the current of v1 and v2 in rv:

        VREF = m1 * (R_V / R_B) * V(g) + m2 * (R_V / R0) * V(s2)

    The first term falls with temperature (CTAT) and the second rises (PTAT).
    Differentiating the loop, with n, m and every resistor held:

        dV(g)/dT = (dVgs/dT + n * k/q * ln(I_a / I0) + n * VT * a * I_P / (T * I_a))
                   / (1 + n * VT / (I_a * R_B))

    and dVREF/dT is the sum of m1 * (R_V / R_B) * dV(g)/dT and the PTAT slope.
    """
    circuit = circuit or Circuit.from_tables()
    thermal = thermal_voltage(celsius)
    core_voltage = nmos.core_voltage(celsius, circuit.core_ratio)
    core_current = core_voltage / circuit.core_ohm
    if core_current <= 0:
        raise ValueError(f"the core carries {core_current:.3g} A with a ratio of {circuit.core_ratio:g}, "
                         "so the bias loop has no operating point")

    # Solve the bias loop for V(g)
    small = circuit.small_ratio * core_current
    top = small * circuit.bias_ohm

    def excess(gate):
        return nmos.gate(small - gate / circuit.bias_ohm, celsius) - gate

    if excess(0.0) <= 0:
        raise ValueError(f"na needs no gate voltage at {small:.3g} A, so the bias loop has no operating point")
    gate = brentq(excess, 0.0, top * (1 - 1e-12), xtol=1e-12)
    bias_current = gate / circuit.bias_ohm
    na_current = small - bias_current

    # Sum the two parts and their slopes
    ctat_gain = circuit.bias_copy * circuit.output_ohm / circuit.bias_ohm
    ptat, ptat_slope = circuit.ptat_part(nmos, celsius)
    n = nmos.slope_factor
    kelvin = celsius + KELVIN
    rise = (nmos.vgs_slope + n * BOLTZMANN_OVER_Q * math.log(na_current / nmos.current)
            + n * thermal * small / (kelvin * na_current))
    gate_slope = rise / (1 + n * thermal / (na_current * circuit.bias_ohm))
    return Vref(celsius=celsius, vref=ctat_gain * gate + ptat, ctat=ctat_gain * gate, ptat=ptat,
                core_voltage=core_voltage, core_current=core_current, gate=gate, bias_current=bias_current,
                small_current=small, ctat_slope=ctat_gain * gate_slope, ptat_slope=ptat_slope)
