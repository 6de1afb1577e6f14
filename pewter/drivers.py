# Active-diode comparators and drivers of the PMOS switches

from .primitives import PowerSwitch
from .routing import RoutedRow

NFET, PFET = "nfet_g5v0d10v5", "pfet_g5v0d10v5"

# Devices of one active diode: name, type, width, fingers, length, design current in mA, D, G, S, B.
# The comparator, its bias, the driver's pull-up and the passive drive work
# from VDC and the AC node. The fold, the gain stages and the gate logic run
# from VCTL, which the control rail lifts above VDC at low input.
ACTIVE_DIODE = (
    # bias from VDC, on while EN is high
    ("mb1", PFET, 2.4, 1, 9, 0.1, "vbn", "enb", "VDC", "VDC"),
    ("mb2", NFET, 2.2, 2, 3, 0.1, "vbn", "vbn", "VSS", "VSS"),
    ("mb3", NFET, 2.2, 2, 3, 0.1, "vbp", "vbn", "VSS", "VSS"),
    ("mb4", PFET, 2.2, 2, 3, 0.1, "vbp", "vbp", "VCTL", "VCTL"),
    # common-gate pair
    ("m2", PFET, 17.6, 8, 0.5, 0.1, "nb", "nb", "VDC", "VDC"),
    ("m1", PFET, 17.6, 8, 0.5, 0.1, "md", "nb", "IN", "VDC"),
    ("m3", NFET, 2.2, 2, 1, 0.1, "nb", "vbn", "VSS", "VSS"),
    # The input side's current is folded onto a load of three times the bias
    # from VCTL, so that the output swings to VCTL whatever VDC is.
    ("md", NFET, 2.2, 2, 1, 0.1, "md", "md", "mk", "VSS"),
    # Input side's current capped at about six times the bias, so that an AC
    # node well above VDC draws little through the comparator
    ("mk", NFET, 13.2, 4, 1, 0.1, "mk", "vbn", "VSS", "VSS"),
    ("mm", NFET, 2.2, 2, 1, 0.1, "out", "md", "VSS", "VSS"),
    ("ml", PFET, 8.8, 4, 1, 0.1, "out", "vbp", "VCTL", "VCTL"),
    # output held high while the bias is off, so that no gain stage idles mid-rail
    ("mc", NFET, 1.2, 1, 2.5, 0.1, "md", "enb", "VSS", "VSS"),
    ("mh", PFET, 2.08, 2, 1, 0.1, "out", "EN", "VCTL", "VCTL"),
    # gain stages
    ("i0p", PFET, 2.08, 2, 1, 0.1, "x0", "out", "VCTL", "VCTL"),
    ("i0n", NFET, 4.4, 4, 0.5, 0.2, "x0", "out", "VSS", "VSS"),
    ("i1p", PFET, 4.4, 4, 0.5, 0.5, "x1", "x0", "VCTL", "VCTL"),
    ("i1n", NFET, 4.4, 4, 0.5, 0.5, "x1", "x0", "VSS", "VSS"),
    # gate drive, each side held off until the delayed enable
    ("gpa", PFET, 8, 4, 0.5, 0.5, "gp", "x1", "VCTL", "VCTL"),
    ("gpb", PFET, 8, 4, 0.5, 0.5, "gp", "ed", "VCTL", "VCTL"),
    ("gna", NFET, 8, 4, 0.5, 0.5, "gp", "x1", "gq", "VSS"),
    ("gnb", NFET, 8, 4, 0.5, 0.5, "gq", "ed", "VSS", "VSS"),
    ("hpa", PFET, 16, 4, 0.5, 0.5, "hr", "edb", "VCTL", "VCTL"),
    ("hpb", PFET, 16, 4, 0.5, 0.5, "gn", "x1", "hr", "VCTL"),
    ("hna", NFET, 4.4, 4, 0.5, 0.5, "gn", "x1", "VSS", "VSS"),
    ("hnb", NFET, 4.4, 4, 0.5, 0.5, "gn", "edb", "VSS", "VSS"),
    # driver
    ("dp", PFET, 40, 8, 0.5, 2, "G", "gp", "VDC", "VDC"),
    ("dn", NFET, 10, 4, 0.5, 1, "G", "gn", "VSS", "VSS"),
    # passive drive until the delayed enable: the gate follows the other AC
    # node, switched by this node and so working from zero supply
    ("pa", PFET, 20, 4, 0.5, 1, "pm", "IN", "CROSS", "VDC"),
    ("pe", PFET, 20, 4, 0.5, 1, "G", "ed", "pm", "VCTL"),
    ("na", NFET, 80, 8, 0.5, 2, "G", "pg", "CROSS", "VSS"),
    ("rr", PFET, 4.4, 4, 0.5, 0.5, "pg", "ed", "IN", "VDC"),
    ("nc", NFET, 4.4, 4, 0.5, 0.5, "pg", "ed", "VSS", "VSS"),
    # enable inverter
    ("bp", PFET, 4.4, 4, 0.5, 0.5, "enb", "EN", "VCTL", "VCTL"),
    ("bn", NFET, 4.4, 4, 0.5, 0.5, "enb", "EN", "VSS", "VSS"),
    # The drive waits for the comparator's bias to settle: edb falls slowly
    # through a long NMOS against a gate capacitor, and rises at once with
    # EN's fall. The capacitor lifts edb with VCTL at power-up, and sk holds
    # ed low while VCTL is too low for the inverters, so that the passive
    # drive works from zero supply.
    ("sp", PFET, 4.4, 4, 0.5, 0.5, "edb", "EN", "VCTL", "VCTL"),
    ("sn", NFET, 1.04, 1, 20, 0.1, "edb", "EN", "VSS", "VSS"),
    ("sc", PFET, 20, 4, 5, 0.1, "VCTL", "edb", "VCTL", "VCTL"),
    ("tp", PFET, 4.4, 4, 0.5, 0.5, "ed", "edb", "VCTL", "VCTL"),
    ("tn", NFET, 4.4, 4, 0.5, 0.5, "ed", "edb", "VSS", "VSS"),
    ("sk", NFET, 1.04, 1, 16.64, 0.1, "ed", "VDC", "VSS", "VSS"),
)


# Devices whose gates swing through VDC once a cycle in each active diode
SWITCHING = ("i0p", "i0n", "i1p", "i1n", "gpa", "gna", "hpb", "hna", "dp", "dn")


def switching_width(model):
    """Gate width in um of one active diode's devices of a type whose gates swing every cycle."""
    return sum(w for name, kind, w, *_ in ACTIVE_DIODE if name in SWITCHING and kind == model)


def active_diode(prefix, nets):
    """The devices of one active diode, its outer nets renamed by nets and its inner ones prefixed."""
    def net(local):
        return nets.get(local, local if local in ("VDC", "VCTL", "VSS", "EN") else f"{prefix}_{local}")

    devices = []
    for name, model, w, fingers, length, current, drain, gate, source, body in ACTIVE_DIODE:
        switch = PowerSwitch(model, w=w, fingers=fingers, current=current, l=length)
        devices.append((f"{prefix}{name}", switch, {"D": net(drain), "G": net(gate), "S": net(source), "B": net(body)}))
    return devices


class Drivers(RoutedRow):
    """Active diodes for P1 (AC1, gate G1) and P2 (AC2, gate G2) in one row.

    Each compares its AC node with VDC and pulls its gate low while the node is
    above VDC by more than the comparator's offset. EN starts the bias at once
    and releases the passive drive only after a delay. Until then the driver
    is off, and two switches that this AC node itself turns on tie the PMOS
    gate to the other AC node, as in the passive bridge. Those switches need
    no supply, so the cold start is that of the passive bridge.
    """

    def __init__(self, name="drivers", reach=None):
        devices = active_diode("a1", {"IN": "AC1", "CROSS": "AC2", "G": "G1"})
        devices += active_diode("a2", {"IN": "AC2", "CROSS": "AC1", "G": "G2"})
        super().__init__(name, ("AC1", "AC2", "VDC", "VCTL", "VSS", "EN", "G1", "G2"), devices, power=("VSS", "VDC", "VCTL"),
                         reach=reach)
