# Reference and bias cell

from .control import control_devices
from .primitives import ResistorString
from .routing import RoutedRow

NFET, PFET = "nfet_g5v0d10v5", "pfet_g5v0d10v5"

PORTS = ("VCTL", "VSS", "VREF", "REFOK", "IBA1", "IBA2", "IBPOR", "IBMODE", "IBSPARE")
POWER = ("VSS", "VCTL")

# Devices: name, type, width, fingers, length, design current in mA, D, G, S, B.
# Each PMOS copy is a self-cascode pair, a long device at VCTL under a wide
# short one on the same gate, so that the copies keep their ratio from the
# minimum supply to 5 V.
REFERENCE = (
    # PTAT core
    ("p1", PFET, 8, 2, 16, 0.1, "a1", "p", "VCTL", "VCTL"),
    ("p1t", PFET, 32, 4, 1, 0.1, "p", "p", "a1", "VCTL"),
    ("p2", PFET, 8, 2, 16, 0.1, "a2", "p", "VCTL", "VCTL"),
    ("p2t", PFET, 32, 4, 1, 0.1, "n1", "p", "a2", "VCTL"),
    ("n1", NFET, 40, 4, 2, 0.1, "n1", "n1", "VSS", "VSS"),
    ("n2c", NFET, 20, 2, 2, 0.1, "p", "nc", "q2", "VSS"),
    ("n2", NFET, 320, 32, 2, 0.1, "q2", "n1", "s2", "VSS"),
    # cascode gate
    ("pn", PFET, 1.04, 1, 8, 0.1, "an", "p", "VCTL", "VCTL"),
    ("pnt", PFET, 4, 2, 1, 0.1, "nc", "p", "an", "VCTL"),
    ("nc", NFET, 1.04, 1, 20, 0.1, "nc", "nc", "VSS", "VSS"),
    # Start-up. The capacitor lifts st with VCTL, ms pulls the mirror's gate
    # down until n1 rises, and mt then holds st low, so nothing flows once
    # the core runs.
    ("ms", NFET, 1.04, 1, 4, 0.1, "p", "st", "VSS", "VSS"),
    ("mt", NFET, 16, 4, 1, 0.1, "st", "n1", "VSS", "VSS"),
    ("cs", PFET, 12, 2, 12, 0.1, "VCTL", "st", "VCTL", "VCTL"),
    # bias loop
    ("ps", PFET, 9.6, 2, 8, 0.1, "as", "p", "VCTL", "VCTL"),
    ("pst", PFET, 19.2, 2, 1, 0.1, "d", "p", "as", "VCTL"),
    ("na", NFET, 40, 4, 2, 0.1, "d", "g", "VSS", "VSS"),
    ("nd", NFET, 8, 2, 4, 0.1, "d", "d", "VSS", "VSS"),
    ("nb", NFET, 8, 2, 4, 0.1, "qb", "d", "VSS", "VSS"),
    ("nbc", NFET, 10, 2, 2, 0.1, "px", "nc", "qb", "VSS"),
    ("px", PFET, 8, 2, 16, 0.1, "ax", "px", "VCTL", "VCTL"),
    ("pxt", PFET, 32, 4, 1, 0.1, "px", "px", "ax", "VCTL"),
    ("py", PFET, 8, 2, 16, 0.1, "ay", "px", "VCTL", "VCTL"),
    ("pyt", PFET, 32, 4, 1, 0.1, "g", "px", "ay", "VCTL"),
    # The clamp stops g at two thresholds while the loop starts, and the
    # capacitor behind rz sets the loop's dominant pole and its zero.
    ("gk1", NFET, 4, 2, 1, 0.1, "g", "g", "gk", "VSS"),
    ("gk2", NFET, 4, 2, 1, 0.1, "gk", "gk", "VSS", "VSS"),
    ("cg", PFET, 20, 2, 16, 0.1, "VSS", "gz", "VSS", "VSS"),
    # reference voltage
    ("v1", PFET, 8, 2, 16, 0.1, "av1", "px", "VCTL", "VCTL"),
    ("v1t", PFET, 16, 2, 1, 0.1, "VREF", "px", "av1", "VCTL"),
    ("v2", PFET, 5, 1, 16, 0.1, "av2", "p", "VCTL", "VCTL"),
    ("v2t", PFET, 20, 2, 1, 0.1, "VREF", "p", "av2", "VCTL"),
    # A quarter-scale copy of VREF for the REFOK comparator, filtered by ch, so
    # that the comparator keeps its level while VCTL collapses and VREF's own
    # node carries no filter.
    ("h1", PFET, 2, 1, 16, 0.1, "ah1", "px", "VCTL", "VCTL"),
    ("h1t", PFET, 4, 2, 1, 0.1, "vh", "px", "ah1", "VCTL"),
    ("h2", PFET, 1.3, 1, 16, 0.1, "ah2", "p", "VCTL", "VCTL"),
    ("h2t", PFET, 4, 2, 1, 0.1, "vh", "p", "ah2", "VCTL"),
    # bias outputs from VCTL
    ("oa1", PFET, 2, 1, 4, 0.1, "aa1", "px", "VCTL", "VCTL"),
    ("oa1t", PFET, 8, 2, 1, 0.1, "IBA1", "px", "aa1", "VCTL"),
    ("oa2", PFET, 2, 1, 4, 0.1, "aa2", "px", "VCTL", "VCTL"),
    ("oa2t", PFET, 8, 2, 1, 0.1, "IBA2", "px", "aa2", "VCTL"),
    ("osp", PFET, 2, 1, 4, 0.1, "asp", "px", "VCTL", "VCTL"),
    ("ospt", PFET, 8, 2, 1, 0.1, "IBSPARE", "px", "asp", "VCTL"),
    # bias outputs to VSS
    ("pd", PFET, 1.04, 1, 10, 0.1, "ad", "px", "VCTL", "VCTL"),
    ("pdt", PFET, 4, 2, 1, 0.1, "nd", "px", "ad", "VCTL"),
    ("sd", NFET, 2, 1, 4, 0.1, "nd", "nd", "VSS", "VSS"),
    ("opo", NFET, 8, 2, 4, 0.1, "apo", "nd", "VSS", "VSS"),
    ("opot", NFET, 32, 4, 1, 0.1, "IBPOR", "nd", "apo", "VSS"),
    ("omo", NFET, 8, 2, 4, 0.1, "amo", "nd", "VSS", "VSS"),
    ("omot", NFET, 32, 4, 1, 0.1, "IBMODE", "nd", "amo", "VSS"),
    # REFOK level. ce speeds the divider's tap on fast edges, rh and ch
    # set the comparator's copy of VREF, and kq holds ko high until the tail runs.
    ("mh", PFET, 4, 2, 1, 0.1, "t1", "kb", "VCTL", "VCTL"),
    ("ce", PFET, 10, 2, 10, 0.1, "VCTL", "t", "VCTL", "VCTL"),
    ("ct", NFET, 8, 2, 4, 0.1, "ks", "nd", "VSS", "VSS"),
    ("ka", NFET, 20, 2, 1, 0.1, "ko", "t", "ks", "VSS"),
    ("kr", NFET, 20, 2, 1, 0.1, "ky", "vh", "ks", "VSS"),
    ("ch", PFET, 30, 2, 20, 0.1, "VSS", "vh", "VSS", "VSS"),
    ("la", PFET, 4, 2, 2, 0.1, "ky", "ky", "VCTL", "VCTL"),
    ("lb", PFET, 8, 2, 2, 0.1, "ko", "ky", "VCTL", "VCTL"),
    ("kq", PFET, 1.04, 1, 16, 0.1, "ko", "px", "VCTL", "VCTL"),
    # settling timer and output
    ("tc", PFET, 2, 1, 8, 0.1, "tm", "px", "VCTL", "VCTL"),
    ("td", NFET, 6, 3, 0.75, 0.1, "tm", "ko", "VSS", "VSS"),
    ("tr", NFET, 4, 2, 1, 0.1, "tm", "st", "VSS", "VSS"),
    ("tk", PFET, 20, 2, 20, 0.1, "VSS", "tm", "VSS", "VSS"),
    ("kp1", PFET, 3, 2, 1.5, 0.1, "kb", "tm", "VCTL", "VCTL"),
    ("kn1", NFET, 2.08, 2, 2, 0.1, "kb", "tm", "VSS", "VSS"),
    ("kp2", PFET, 6, 3, 0.75, 0.1, "REFOK", "kb", "VCTL", "VCTL"),
    ("kn2", NFET, 4, 2, 1, 0.1, "REFOK", "kb", "VSS", "VSS"),
)

# Resistor strings of res_xhigh_po: name, width in um, segment length in um, segments, P, N.
# Every body is the substrate at VSS.
RESISTORS = (
    ("r0", 1.41, 20, 3, "s2", "VSS"),
    ("rb", 1.41, 20, 22, "g", "VSS"),
    ("rz", 0.35, 20, 1, "g", "gz"),
    ("rv", 1.41, 20, 17, "VREF", "VSS"),
    ("rh", 0.35, 20, 18, "vh", "VSS"),
    ("rt", 0.35, 20, 3, "VCTL", "t1"),
    ("rm", 0.35, 20, 13, "t1", "t"),
    ("rd", 0.35, 20, 17, "t", "VSS"),
)


def reference_resistors(table):
    """The strings and their nets from a table laid out as RESISTORS, every entry checked."""
    strings = []
    for entry in table:
        if not isinstance(entry, (tuple, list)) or len(entry) != 6:
            raise ValueError(f"resistor entry {entry!r} needs a name, width, length, segments, P and N")
        name, width, length, segments, plus, minus = entry
        if not isinstance(name, str) or not name:
            raise ValueError(f"resistor entry {entry!r} needs a name")
        if not all(isinstance(net, str) and net for net in (plus, minus)) or plus == minus:
            raise ValueError(f"resistor {name} needs two different nets")
        try:
            string = ResistorString(width, length, segments)
        except ValueError as error:
            raise ValueError(f"resistor {name}: {error}") from None
        strings.append((name, string, {"P": plus, "N": minus, "B": "VSS"}))
    return strings


# Places in the row, left to right. The devices on the mirrors' gates p and px
# stand together, and each resistor beside the devices on its nets, so that
# the tracks of those gates and of the divider's tap stay short: a gate's
# wiring to VSS-side nets draws current from its diode while VCTL ramps.
ORDER = (
    # VCTL mirrors on p, and the devices that pull p
    "v2", "v2t", "h2", "h2t", "ps", "pst", "p1", "p1t", "p2", "p2t", "pn", "pnt", "ms", "n2c",
    # core and start-up
    "n2", "r0", "n1", "nc", "mt", "cs",
    # bias loop
    "na", "nd", "nb", "nbc", "gk1", "gk2", "rz", "cg", "rb",
    # VCTL mirrors on px, and VREF's resistors
    "py", "pyt", "px", "pxt", "v1", "v1t", "rv", "h1", "h1t", "rh", "oa1", "oa1t", "oa2", "oa2t", "osp", "ospt",
    "pd", "pdt", "kq", "tc",
    # outputs to VSS
    "sd", "opo", "opot", "omo", "omot",
    # REFOK
    "ct", "ka", "kr", "ch", "la", "lb", "rt", "rm", "rd", "ce", "mh",
    "td", "tr", "tk", "kp1", "kn1", "kp2", "kn2",
)


def placed(parts, order=ORDER):
    """The parts in the order of their places, each exactly once."""
    named = {name: part for name, *part in parts}
    missing = [name for name in named if name not in order]
    unknown = [name for name in order if name not in named]
    if missing or unknown or len(set(order)) != len(order):
        raise ValueError(f"the row's order misses {missing}, names unknown parts {unknown}, or repeats one")
    return [(name, *named[name]) for name in order]


class Reference(RoutedRow):
    """MOS reference voltage, bias currents and REFOK in one row over its channel."""

    def __init__(self, devices=REFERENCE, resistors=RESISTORS, order=ORDER, name="reference", reach=None):
        parts = placed(control_devices(devices) + reference_resistors(resistors), order)
        super().__init__(name, PORTS, parts, power=POWER, reach=reach)

