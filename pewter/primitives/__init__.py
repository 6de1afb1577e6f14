from .mim import MimArray
from .resistor import ResistorString
from .ring import GuardRing
from .switch import PowerSwitch

__all__ = ["GuardRing", "MimArray", "PowerSwitch", "ResistorString"]
