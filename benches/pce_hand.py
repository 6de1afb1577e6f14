# PCE predicted by hand against the bridge bench

import argparse
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from pewter import design, drivers  # noqa: E402
from pewter.analysis import wiring  # noqa: E402
from pewter.analysis.pce import Devices, Gate, Operating, SupplyTable, predict  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", re.M)

# Figures that the operating point and the bench's measures print
NEEDED = ("hand_ron_n_ohm", "hand_ron_p_ohm", "hand_cgg_n_on_pf", "hand_cgg_n_off_pf", "hand_cgg_p_on_pf",
          "hand_cgg_p_off_pf", "hand_vth_n_v", "hand_vth_p_v", "hand_sink_ua", "hand_peak_v", "hand_load_ohm",
          "hand_freq_hz", "hand_source_ohm", "pce_pct")

# Supply current over VDC, one figure a point of the operating point's sweep
SUPPLY = "hand_quiescent_ua_v"
SUPPLY_VOLTAGES = tuple(1.0 + 0.25 * step for step in range(17))

CORNERS = ROOT / "signoff" / "frontend.limits.toml"


class LogError(Exception):
    """The bench's log cannot give the figures that the model needs."""


class UnknownSwitch(LogError):
    """The wiring record holds no parts for a switch as drawn, so the model cannot be set up."""


def supply_name(volt):
    """Figure of the supply current at volt: 2.25 V gives hand_quiescent_ua_v2p25."""
    return f"{SUPPLY}{volt:.2f}".replace(".", "p")


def read_figures(*paths):
    """Each needed figure and each point of the supply table in the logs together, exactly once and finite."""
    found = {}
    for path in paths:
        try:
            text = Path(path).read_text(errors="replace")
        except OSError as error:
            raise LogError(f"cannot read the log {path}: {error.strerror}") from None
        for name, value in FIGURE.findall(text):
            if name in NEEDED or name.startswith(SUPPLY):
                found.setdefault(name, []).append(value)
    where = " and ".join(str(path) for path in paths)

    # Refuse a supply figure that names no point of the sweep
    points = {supply_name(volt) for volt in SUPPLY_VOLTAGES}
    strays = sorted(name for name in found if name.startswith(SUPPLY) and name not in points)
    if strays:
        raise LogError(f"{where}: {', '.join(strays)} is no point of the supply table "
                       f"({supply_name(SUPPLY_VOLTAGES[0])} to {supply_name(SUPPLY_VOLTAGES[-1])} in 0.25 V steps)")

    figures = {}
    for name in (*NEEDED, *(supply_name(volt) for volt in SUPPLY_VOLTAGES)):
        values = found.get(name, [])
        if len(values) != 1:
            raise LogError(f"{where}: {len(values)} values of {name}, where one is needed")
        try:
            figures[name] = float(values[0])
        except ValueError:
            raise LogError(f"{where}: {name} = {values[0]!r} is not a number") from None
        if not math.isfinite(figures[name]):
            raise LogError(f"{where}: {name} is not finite")
    return figures


def supply_table(figures):
    """The supply current over VDC from the figures, in V and A."""
    return SupplyTable(voltages=SUPPLY_VOLTAGES,
                       currents=tuple(1e-6 * figures[supply_name(volt)] for volt in SUPPLY_VOLTAGES))


def corner_in_use(environ=os.environ):
    """Temperature and resistor corner of the run, from the configuration that signoff runs."""
    temp, res = environ.get("SIGNOFF_TEMP"), environ.get("SIGNOFF_RES")
    if not temp or not res:
        raise LogError("the corner must be given, or its temperature and resistor corner set by signoff "
                       "(SIGNOFF_TEMP and SIGNOFF_RES), to scale the switches' wiring")
    try:
        return float(temp), res
    except ValueError:
        raise LogError(f"SIGNOFF_TEMP = {temp!r} is not a number") from None


def switch_wiring(corner, record=wiring.RECORD):
    """Wiring of the NMOS and the PMOS switch at a corner, in Ohm: a name in the limits file, or a pair of
    temperature and resistor corner."""
    switches = wiring.recorded_switches(record)
    ohms = {}
    for kind, switch in design.bridge_switches().items():
        if switch.name not in switches:
            raise UnknownSwitch(f"{record} holds no wiring parts for the drawn switch {switch.name}")
        ohms[kind] = wiring.wiring_ohm(switches[switch.name]["parts_ohm"], corner, limits=CORNERS)
    return ohms


def model_inputs(figures, corner):
    """The operating point and the device figures, with sizes and the storage from the layout library.

    The bench measures the gates of the bare switches. The gain stages' gates
    take the same capacitance per um, scaled by their width in the library.
    Each switch's wiring is the hand calculation at the corner.
    """
    switches = design.bridge_switches()
    gates = {}
    for kind, model in (("n", drivers.NFET), ("p", drivers.PFET)):
        scale = drivers.switching_width(model) / switches[kind].w
        gate = Gate(off=1e-12 * figures[f"hand_cgg_{kind}_off_pf"], on=1e-12 * figures[f"hand_cgg_{kind}_on_pf"],
                    threshold=figures[f"hand_vth_{kind}_v"])
        gates[kind] = (gate, Gate(off=gate.off * scale, on=gate.on * scale, threshold=gate.threshold))
    wires = switch_wiring(corner)
    operating = Operating(peak=figures["hand_peak_v"], frequency=figures["hand_freq_hz"],
                          load=figures["hand_load_ohm"], storage=design.storage_array().nominal_pf * 1e-12)
    devices = Devices(
        ron_n=figures["hand_ron_n_ohm"], ron_p=figures["hand_ron_p_ohm"], source=figures["hand_source_ohm"],
        gate_n=gates["n"][0], gate_p=gates["p"][0], stages_n=gates["n"][1], stages_p=gates["p"][1],
        quiescent=supply_table(figures), sink=1e-6 * figures["hand_sink_ua"],
        wiring_n=wires["n"], wiring_p=wires["p"])
    return operating, devices


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the bridge bench's PCE with the hand analysis.")
    parser.add_argument("--log", required=True, help="the bench's ngspice log")
    parser.add_argument("--op", required=True, help="the log of the operating point (benches/hand_op.py)")
    parser.add_argument("--corner", help="corner of the limits file, for the switches' wiring (default: the "
                        "temperature and resistor corner that signoff sets)")
    args = parser.parse_args(argv)
    try:
        corner = args.corner or corner_in_use()
        figures = read_figures(args.log, args.op)
        operating, devices = model_inputs(figures, corner)
        prediction = predict(operating, devices)
    except UnknownSwitch as error:
        # A layout with other switches (a planted fault) keeps the bench's own
        # figures, and pce_hand_model is then left without a value, which fails it.
        print(f"pce_hand: {error}; the model's figures are left out", file=sys.stderr)
        return 0
    except (LogError, wiring.KitError, ValueError, ArithmeticError) as error:
        print(f"pce_hand: {error}", file=sys.stderr)
        return 1

    # Report the prediction beside the run
    print(f"model_pce_pct = {prediction.pce:.4f}")
    print(f"model_vdc_v = {prediction.vdc:.4f}")
    print(f"model_conduction_deg = {math.degrees(prediction.conduction):.2f}")
    print(f"model_vdo_v = {prediction.vdo:.4f}")
    print(f"model_iloss_ua = {prediction.iloss * 1e6:.2f}")
    print(f"model_quiescent_ua = {prediction.quiescent * 1e6:.2f}")
    print(f"model_wire_n_ohm = {devices.wiring_n:.4f}")
    print(f"model_wire_p_ohm = {devices.wiring_p:.4f}")
    print(f"model_error_pct = {abs(prediction.pce - figures['pce_pct']):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
