# The front end's cells and the primitives' signed-off sizes

from . import rules
from .cells import Bridge, PowerPath, Rectifier, Storage
from .control import Control
from .primitives import MimArray, PowerSwitch
from .reference import Reference


def bridge_switches():
    return {
        "n": PowerSwitch("nfet_g5v0d10v5", w=200, fingers=20, current=rules.SWITCH_CURRENT, source_first=True),
        "p": PowerSwitch("pfet_g5v0d10v5", w=400, fingers=40, current=rules.SWITCH_CURRENT, source_first=False),
    }


def storage_array():
    return MimArray(unit=30, rows=10, columns=11, top="m5")


def front_end():
    bridge = Bridge(**bridge_switches())
    storage = Storage(storage_array())
    power_path = PowerPath(bridge, storage)
    rectifier = Rectifier(power_path)
    control = Control()
    reference = Reference()
    return [bridge, storage, power_path, control.row, control, reference, rectifier.drivers, rectifier]


def primitives():
    switches = bridge_switches()
    rings = Bridge(**switches).collectors
    return [switches["n"], switches["p"], rings["N"], rings["P"], storage_array()]


def all_cells():
    return primitives() + front_end()
