# Active-diode comparators and drivers of the PMOS switches

from .primitives import PowerSwitch
from .routing import RoutedRow

NFET, PFET = "nfet_g5v0d10v5", "pfet_g5v0d10v5"

# Devices of one active diode: name, type, width, fingers, length, design current in mA, D, G, S, B.
# The comparator's inputs and the passive drive stay on VDC and the AC node.
# Bias, gain stages and driver run from VCTL, which the control rail lifts
# above VDC at low input.
ACTIVE_DIODE = (
    # bias, off while EN is low
    ("mb1", PFET, 2.4, 1, 6, 0.1, "vbn", "enb", "VCTL", "VCTL"),
    ("mb2", NFET, 2.2, 2, 1, 0.1, "vbn", "vbn", "VSS", "VSS"),
    # common-gate pair, the sink of the input side three times the other's
    ("m2", PFET, 4.4, 4, 0.5, 0.1, "nb", "nb", "VDC", "VDC"),
    ("m1", PFET, 4.4, 4, 0.5, 0.1, "cmp", "nb", "IN", "VDC"),
    ("m3", NFET, 2.2, 2, 1, 0.1, "nb", "vbn", "VSS", "VSS"),
    ("m4", NFET, 6.6, 2, 1, 0.1, "cmp", "vbn", "VSS", "VSS"),
    # comparator output held low while the bias is off, so that no gain stage idles mid-rail
    ("mc", NFET, 1.2, 1, 2.5, 0.1, "cmp", "enb", "VSS", "VSS"),
    # gain stages
    ("i1p", PFET, 4.4, 4, 0.5, 0.5, "x1", "cmp", "VCTL", "VCTL"),
    ("i1n", NFET, 4.4, 4, 0.5, 0.5, "x1", "cmp", "VSS", "VSS"),
    ("i2p", PFET, 16, 4, 0.5, 1, "x2", "x1", "VCTL", "VCTL"),
    ("i2n", NFET, 8, 4, 0.5, 1, "x2", "x1", "VSS", "VSS"),
    # driver, cut off while EN is low
    ("dp", PFET, 60, 8, 0.5, 2, "dp", "x2", "VCTL", "VCTL"),
    ("ep", PFET, 60, 8, 0.5, 2, "G", "enb", "dp", "VCTL"),
    ("dn", NFET, 20, 4, 0.5, 2, "dn", "x2", "VSS", "VSS"),
    ("en", NFET, 20, 4, 0.5, 2, "G", "EN", "dn", "VSS"),
    # passive drive while EN is low: the gate follows the other AC node,
    # switched by this node and so working from zero supply
    ("pa", PFET, 20, 4, 0.5, 1, "pm", "IN", "CROSS", "VDC"),
    ("pe", PFET, 20, 4, 0.5, 1, "G", "EN", "pm", "VCTL"),
    ("na", NFET, 80, 8, 0.5, 2, "G", "pg", "CROSS", "VSS"),
    ("rr", PFET, 4.4, 4, 0.5, 0.5, "pg", "EN", "IN", "VDC"),
    ("nc", NFET, 4.4, 4, 0.5, 0.5, "pg", "EN", "VSS", "VSS"),
    # enable inverter
    ("bp", PFET, 4.4, 4, 0.5, 0.5, "enb", "EN", "VCTL", "VCTL"),
    ("bn", NFET, 4.4, 4, 0.5, 0.5, "enb", "EN", "VSS", "VSS"),
)


# Devices whose gates swing through VDC once a cycle in each active diode
SWITCHING = ("i1p", "i1n", "i2p", "i2n", "dp", "dn")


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
    above VDC by more than the comparator's offset. While EN is low the
    comparator has no bias, its driver floats, and two switches that this AC
    node itself turns on tie the PMOS gate to the other AC node, as in the
    passive bridge. Those switches need no supply, so the cold start is that
    of the passive bridge. The bias, gain stages and driver run from VCTL.
    """

    def __init__(self, name="drivers", reach=None):
        devices = active_diode("a1", {"IN": "AC1", "CROSS": "AC2", "G": "G1"})
        devices += active_diode("a2", {"IN": "AC2", "CROSS": "AC1", "G": "G2"})
        super().__init__(name, ("AC1", "AC2", "VDC", "VCTL", "VSS", "EN", "G1", "G2"), devices, power=("VSS", "VDC", "VCTL"),
                         reach=reach)
