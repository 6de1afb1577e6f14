# SKY130 rules that the generators draw to, in nanometres

import math

GRID_NM = 5

# Devices that the front end may use, with their smallest drawn sizes in um
DEVICES = {
    "nfet_g5v0d10v5": {"lmin": 0.5, "wmin": 0.42},
    "pfet_g5v0d10v5": {"lmin": 0.5, "wmin": 0.42},
}

KIT_PREFIX = "sky130_fd_pr__"
KITS = ("sky130A",)

# Contacts as Magic paints them: the contact area includes the cut's own border
LICON = 170
MCON = 170
VIA1_AREA = 260
VIA2_AREA = 280
VIA3_AREA = 320
VIA4_AREA = 1180

# Via1 cuts as Magic writes them from a contact area
VIA1_CUT = 150
VIA1_BORDER = 55
VIA1_CUT_SPACE = 170

# Enclosures and spacings used by the drawings
DIFF_ENCLOSE_LICON = 60
LI_ENCLOSE_LICON = 80
M1_ENCLOSE_MCON = 60
METAL_ENCLOSE_VIA = 30
POLY_ENCLOSE_PC = 100
SD_WIDTH = LICON + 2 * DIFF_ENCLOSE_LICON
GATE_TO_BAR = 300
GATE_BAR = 370
DIFF_TO_TAP = 600
BAR_TO_TAP = 400
NWELL_ENCLOSE = 400
M1_SPACE = 140
BAR_SPACE = 400
RING_METAL_OVERHANG = 30
M3_WIDE_SPACE = 400
M4_SPACE = 300
M5_ENCLOSE_VIA4 = 120

# Tap rings. A contacted tap is at least its contact (licon.1) with 0.06 um
# of tap on the inner side and 0.12 um on the outer (licon.7).
TAP_ENCLOSE_LICON = 120
RING_TAP_MIN = LICON + DIFF_ENCLOSE_LICON + TAP_ENCLOSE_LICON
TAP_WIDTH = RING_TAP_MIN

# Spacings across a ring's hole, from the periphery rules (difftap.3, hvnwell.8)
DIFFTAP_SPACE = 270
HV_NWELL_SPACE = 2000

# Collector rings of the bridge rows (doc/bridge.md). Magic grows the
# thick-oxide marker 0.185 um around every 5 V tap and over every n-well that
# holds one, so a ring clears its neighbours by 0.9 um to keep the markers
# 0.7 um apart (hvi.2a) instead of merging them into notches.
RING_CLEARANCE = 900
N_COLLECTOR_TAP = 350
P_COLLECTOR_TAP = 1000
JUMPER = 1000

# Bridge rows and columns, between the switches' outer rings
BRIDGE_ROW_GAP = 5000
BRIDGE_COLUMN_GAP = 3000

# Rows of small devices and their routing channel
DEVICE_GAP = 2000
DROP = 500
DROP_SPACE = 400
TRACK = 500
TRACK_SPACE = 400
POWER_TRACK = 2000
CHANNEL_MARGIN = 1000
DRIVER_GAP = 1500
DOWN_WIRE = 1000

# Wiring of the front-end cells
VIA_INSET = 45
GATE_WIRE_OVERHANG = 60
AC_STRAP = 2000
PIN_REACH = 500
PIN_LENGTH = 1000
CROSS_WIRE = 600
CROSS_MARGIN = 300
VDC_STRIP = 3000
DRAIN_M3_SETBACK = 200
STORAGE_GAP = 2000

# MIM capacitor (cap_mim_m3_1)
CAPM_MIN = 2000
CAPM_MAX = 30000
CAPM_SPACE = 1600
M3_ENCLOSE_CAPM = 200
CAPM_ENCLOSE_MIMCC = 200
MIM_STRAP = 2000
MIM_FEED = 1000
MIM_TIE = 4000
MIM_TIE_REACH = 1000
MIM_AREA_FF_PER_UM2 = 2.0
MIM_PERIMETER_FF_PER_UM = 0.19

# Precision poly resistor (res_xhigh_po, Magic's xpres). The kit models only these widths.
# Magic extracts a body as l + 0.16 um long, so a device of length l is drawn
# 0.16 um shorter, as the kit's own generator does.
XPRES_WIDTHS = (350, 690, 1410, 2850, 5730)
XPRES_L_DELTA = 160
XPRES_LMIN = XPRES_L_DELTA + 350  # least l, a body 0.35 um long (P+ poly.1a)
XPC_HEAD = 2160  # xpc past the body (licon.1c + li.5)
XPRES_SPACE = 480  # resistor poly to other poly or to tap (poly.9)
XPC_CONTACT_INSET = 100  # mcon and via1 inside an end contact

# Nominal res_xhigh_po from the kit's base model: sheet resistance of the
# body in Ohm per square, and the end resistance as a polynomial in 1/w (um)
XPRES_SHEET_OHM = 2000.0
XPRES_END_OHM = (20.576, 331.73, -46.62)

# Current density at Tj = 90 C, from the technology LEF of sky130_fd_sc_hd
# (sky130_fd_sc_hd__nom.tlef, LAYER sections, ACCURRENTDENSITY RMS for wires
# and DCCURRENTDENSITY AVERAGE for cuts). Wires in mA per um of width, cuts
# in mA per cut.
CURRENT_DENSITY = {
    "met1": 6.1,
    "met2": 6.1,
    "met3": 14.9,
    "met4": 14.9,
    "met5": 22.34,
    "mcon": 0.36,
    "via1": 0.29,
    "via2": 0.48,
    "via3": 0.48,
    "via4": 2.49,
}

# Least area of an isolated metal pad in nm2 (met2.6, met3.6, met4.4)
MIN_AREA = {"m2": 67600, "m3": 240000, "m4": 240000}

MIN_WIDTH_NM = {"met1": 140, "met2": 140, "met3": 300, "met4": 300, "met5": 1600}

# Sheet resistance at the typical corner in Ohm per square, from the same
# technology LEF (LAYER sections, RESISTANCE RPERSQ)
SHEET_OHM = {"met1": 0.125, "met2": 0.125, "met3": 0.047, "met4": 0.047, "met5": 0.0285}

# RMS current of each power net between the switches and the storage, in mA.
# Worst case of the passive bridge at 5 V peak into 0.3 kOhm (doc/bridge.md).
POWER_NET_CURRENT = 30
SWITCH_CURRENT = 25


def _current(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise ValueError(f"current must be a number of mA at or above zero, not {value!r}")
    return float(value)


def width_for_current(layer, current_ma, floor_nm=None):
    """Narrowest wire on a layer that carries the current, in nm on the grid."""
    current = _current(current_ma)
    if layer not in MIN_WIDTH_NM:
        raise ValueError(f"no current-density rule for layer {layer!r}")
    need_nm = current / CURRENT_DENSITY[layer] * 1000.0
    need_nm = math.ceil(round(need_nm / GRID_NM, 6)) * GRID_NM
    floor = MIN_WIDTH_NM[layer] if floor_nm is None else max(floor_nm, MIN_WIDTH_NM[layer])
    return max(need_nm, floor)


def cuts_for_current(layer, current_ma):
    """Fewest cuts of a via layer that carry the current."""
    current = _current(current_ma)
    if layer not in CURRENT_DENSITY or layer in MIN_WIDTH_NM:
        raise ValueError(f"no cut rule for layer {layer!r}")
    return max(1, math.ceil(round(current / CURRENT_DENSITY[layer], 6)))


# Control rail: side of its MIM units in um, the space between its arrays,
# where each array's top-plate feed rises beside it, and the metal3 tab that
# takes a bottom plate up clear of the units' metal4
CONTROL_MIM_UNIT = 30
CONTROL_ARRAY_GAP = 3000
CONTROL_FEED_CLEARANCE = 1000
CONTROL_TAB = 1500

# Reference cell: nominal VREF, minimum supply, the nominal of each bias
# output from VCTL and to VSS, and the level above which REFOK counts high
# (with half of VCTL), below which no VCTL-domain gate reads it
REFERENCE_VREF_V = 0.825
REFERENCE_VMIN_V = 1.8
REFERENCE_SOURCE_UA = 1.25
REFERENCE_SINK_UA = 1.08
REFOK_FLOOR_V = 1.0
