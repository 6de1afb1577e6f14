# Switch wiring at the kit's resistor corners

import json
import math
import re
import tomllib
from pathlib import Path

from .. import magic

ROOT = Path(__file__).resolve().parent.parent.parent
LIMITS = ROOT / "signoff" / "primitives.limits.toml"

# Wiring parts of each bridge switch at tt, worked out by hand from the drawn geometry
RECORD = Path(__file__).resolve().parent / "switch_wiring.json"

# Kit parameter of each kind of wiring, and its temperature coefficients
PARAMETERS = {
    "ndiff_contact": ("rcn", "rcn"),
    "pdiff_contact": ("rcp", "rcp"),
    "mcon": ("rcl1", "rcl1"),
    "via1": ("rcvia", "rvia"),
    "met1": ("rm1", "sky130_fd_pr__res_generic_m1"),
    "met2": ("rm2", "sky130_fd_pr__res_generic_m2"),
    "li": ("rl1", "rl1"),
    "ndiff": ("rdn_hv", "rsn_h"),
    "pdiff": ("rdp_hv", "rsp_h"),
}

# Corner files of the kit for each resistor corner
RESISTOR_CORNERS = {
    None: "res_typical__cap_typical.spice",
    "typ": "res_typical__cap_typical.spice",
    "high": "res_high__cap_high.spice",
    "low": "res_low__cap_low.spice",
}

# The kit's resistor models are characterised at 30 C (tnom of the metal models)
TNOM = 30.0

# Magic extracts at its typical values, taken as the kit's typical corner at 27 C
EXTRACTED_TEMP = 27.0


class KitError(Exception):
    """A kit file or parameter that the hand calculation needs is missing or unreadable."""


def recorded_switches(record=RECORD):
    """Each recorded switch's wiring parts and bare on-resistances, by the switch's name."""
    try:
        return json.loads(Path(record).read_text())["switches"]
    except (OSError, ValueError, KeyError) as error:
        raise KitError(f"cannot read the switches' wiring parts from {record}: {error}") from None


def combined(kit_root=None):
    """The kit's combined models, under kit_root when given, else under PDK_ROOT."""
    if kit_root is not None:
        return Path(kit_root) / "sky130A" / "libs.tech" / "combined"
    try:
        return magic.kit_root() / "libs.tech" / "combined"
    except (RuntimeError, ValueError) as error:
        raise KitError(str(error)) from None


def read_parameter(path, name):
    """The one value of a parameter in a kit file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise KitError(f"cannot read {path}: {error}") from None
    found = re.findall(rf"(?<![\w]){re.escape(name)}\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)(?![\w.])", text)
    if len(found) != 1:
        raise KitError(f"{path.name} gives {name} {len(found)} times, not once")
    return float(found[0])


def corners(limits=LIMITS):
    """Temperature and resistor corner of every corner of the specification."""
    try:
        data = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise KitError(f"cannot read the corners from {limits}: {error}") from None
    return {corner["name"]: (float(corner["temp"]), corner.get("res")) for corner in data["corner"]}


def conditions(corner, limits=LIMITS):
    """Temperature and resistor corner of a corner given by name, or given as the pair itself."""
    if isinstance(corner, tuple):
        temp, res = corner
    else:
        known = corners(limits)
        if corner not in known:
            raise KitError(f"no corner {corner!r} in {limits}")
        temp, res = known[corner]
    if res not in RESISTOR_CORNERS:
        raise KitError(f"no resistor corner {res!r} in the kit, only {', '.join(map(str, RESISTOR_CORNERS))}")
    if not isinstance(temp, (int, float)) or not math.isfinite(temp):
        raise KitError(f"the temperature must be a finite number, not {temp!r}")
    return float(temp), res


def corner_factor(kind, corner, kit_root=None, limits=LIMITS):
    """Resistance of one kind of wiring at a corner, over what Magic extracts.

    The corner is a name from the limits file, or a pair of temperature in C
    and resistor corner for one that the file does not name.
    """
    if kind not in PARAMETERS:
        raise KitError(f"no kit parameter for wiring of kind {kind!r}")
    temp, res = conditions(corner, limits)
    value, coefficient = PARAMETERS[kind]
    folder = combined(kit_root)
    typical = read_parameter(folder / "rescap" / RESISTOR_CORNERS[None], value)
    at_corner = read_parameter(folder / "rescap" / RESISTOR_CORNERS[res], value)
    models = folder / "continuous" / "models_resistors.spice"
    tc1 = read_parameter(models, f"tc1{coefficient}")
    tc2 = read_parameter(models, f"tc2{coefficient}")

    def drift(t):
        return 1 + tc1 * (t - TNOM) + tc2 * (t - TNOM) ** 2

    return at_corner / typical * drift(temp) / drift(EXTRACTED_TEMP)


def wiring_ohm(parts, corner, **where):
    """Wiring resistance at a corner from its parts as extracted, in Ohm."""
    if not parts:
        raise KitError("no wiring parts given")
    for kind, ohm in parts.items():
        if not isinstance(ohm, (int, float)) or not math.isfinite(ohm) or ohm < 0:
            raise KitError(f"the wiring part {kind} must be a finite resistance of at least 0 Ohm, not {ohm!r}")
    return sum(ohm * corner_factor(kind, corner, **where) for kind, ohm in parts.items())


def share_pct(parts, bare_ohm, corner, **where):
    """Wiring at a corner as a share of the bare device's on-resistance there."""
    if not bare_ohm > 0:
        raise KitError(f"the bare device's on-resistance must be positive, not {bare_ohm!r}")
    return 100 * wiring_ohm(parts, corner, **where) / bare_ohm
