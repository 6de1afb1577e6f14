from .mim import MimArray
from .switch import PowerSwitch

__all__ = ["MimArray", "PowerSwitch"]
