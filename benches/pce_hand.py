# PCE predicted by hand against the bridge bench

import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from pewter import design, drivers  # noqa: E402
from pewter.analysis.pce import Devices, Gate, Operating, predict  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", re.M)

# Figures that the operating point and the bench's measures print
NEEDED = ("hand_ron_n_ohm", "hand_ron_p_ohm", "hand_cgg_n_on_pf", "hand_cgg_n_off_pf", "hand_cgg_p_on_pf",
          "hand_cgg_p_off_pf", "hand_vth_n_v", "hand_vth_p_v", "hand_quiescent_ua", "hand_sink_ua", "hand_peak_v", "hand_load_ohm",
          "hand_freq_hz", "hand_source_ohm", "pce_pct")


class LogError(Exception):
    """The bench's log cannot give the figures that the model needs."""


def read_figures(*paths):
    """Each needed figure of the logs together, exactly once and finite."""
    found = {}
    for path in paths:
        try:
            text = Path(path).read_text(errors="replace")
        except OSError as error:
            raise LogError(f"cannot read the log {path}: {error.strerror}") from None
        for name, value in FIGURE.findall(text):
            if name in NEEDED:
                found.setdefault(name, []).append(value)
    where = " and ".join(str(path) for path in paths)
    figures = {}
    for name in NEEDED:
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


def model_inputs(figures):
    """The operating point and the device figures, with sizes and the storage from the layout library.

    The bench measures the gates of the bare switches. The gain stages' gates
    take the same capacitance per um, scaled by their width in the library.
    """
    switches = design.bridge_switches()
    gates = {}
    for kind, model in (("n", drivers.NFET), ("p", drivers.PFET)):
        scale = drivers.switching_width(model) / switches[kind].w
        gate = Gate(off=1e-12 * figures[f"hand_cgg_{kind}_off_pf"], on=1e-12 * figures[f"hand_cgg_{kind}_on_pf"],
                    threshold=figures[f"hand_vth_{kind}_v"])
        gates[kind] = (gate, Gate(off=gate.off * scale, on=gate.on * scale, threshold=gate.threshold))
    operating = Operating(peak=figures["hand_peak_v"], frequency=figures["hand_freq_hz"],
                          load=figures["hand_load_ohm"], storage=design.storage_array().nominal_pf * 1e-12)
    devices = Devices(
        ron_n=figures["hand_ron_n_ohm"], ron_p=figures["hand_ron_p_ohm"], source=figures["hand_source_ohm"],
        gate_n=gates["n"][0], gate_p=gates["p"][0], stages_n=gates["n"][1], stages_p=gates["p"][1],
        quiescent=1e-6 * figures["hand_quiescent_ua"], sink=1e-6 * figures["hand_sink_ua"])
    return operating, devices


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the bridge bench's PCE with the hand analysis.")
    parser.add_argument("--log", required=True, help="the bench's ngspice log")
    parser.add_argument("--op", required=True, help="the log of the operating point (benches/hand_op.py)")
    args = parser.parse_args(argv)
    try:
        figures = read_figures(args.log, args.op)
        operating, devices = model_inputs(figures)
        prediction = predict(operating, devices)
    except (LogError, ValueError, ArithmeticError) as error:
        print(f"pce_hand: {error}", file=sys.stderr)
        return 1

    # Report the prediction beside the run
    print(f"model_pce_pct = {prediction.pce:.4f}")
    print(f"model_vdc_v = {prediction.vdc:.4f}")
    print(f"model_conduction_deg = {math.degrees(prediction.conduction):.2f}")
    print(f"model_vdo_v = {prediction.vdo:.4f}")
    print(f"model_iloss_ua = {prediction.iloss * 1e6:.2f}")
    print(f"model_error_pct = {abs(prediction.pce - figures['pce_pct']):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
