# Switch wiring at the corners, by hand

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from pewter.analysis import wiring

ROOT = Path(__file__).resolve().parent.parent
SWITCHES = wiring.recorded_switches()


def test_metal1_factor_at_ss_cold_by_hand():
    # rm1 0.139 at the high corner against 0.125, tc1 3.179e-3 and tc2 3.094e-7 about 30 C:
    # 0.139 / 0.125 * (1 - 0.22253 + 0.00152) / (1 - 0.00954 + 0.0000028) = 0.87457
    factor = wiring.corner_factor("met1", "ss_cold")
    print(f"met1 at ss_cold: {factor:.5f}")
    assert math.isclose(factor, 0.87457, abs_tol=1e-4)


def test_typical_corner_is_the_extraction():
    for kind in wiring.PARAMETERS:
        factor = wiring.corner_factor(kind, "tt")
        print(f"{kind} at tt: {factor:.6f}")
        assert math.isclose(factor, 1.0, abs_tol=1e-12)


@pytest.fixture(scope="module")
def drawn_wiring(tmp_path_factory):
    """Wiring of each switch as drawn now: the extracted cell's on-resistance less the bare device's, at tt."""
    signoff = shutil.which("signoff")
    assert signoff, "signoff is not on PATH, so the switches cannot be extracted"
    out = tmp_path_factory.mktemp("switch")
    print("switch bench at tt on the switches extracted with wire resistance", flush=True)
    done = subprocess.run([signoff, "sim", "signoff/primitives.toml", "switch", "--corner", "tt", "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True, timeout=600)
    print(done.stdout + done.stderr, flush=True)
    assert done.returncode == 0
    log = (out / "spec" / "switch" / "tt" / "run.log").read_text()
    values = {name: [float(value) for value in re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)]
              for name in ("rcell_n_ohm", "rbare_n_ohm", "rcell_p_ohm", "rbare_p_ohm")}
    assert all(len(found) == 1 for found in values.values()), f"the switch bench's log lacks a figure: {values}"
    return {"switch_n_w200_l0p5_f20_i25_s": values["rcell_n_ohm"][0] - values["rbare_n_ohm"][0],
            "switch_p_w400_l0p5_f40_i25_d": values["rcell_p_ohm"][0] - values["rbare_p_ohm"][0]}


@pytest.mark.parametrize("name", SWITCHES)
def test_parts_add_up_to_the_drawn_wiring(name, drawn_wiring):
    total = wiring.wiring_ohm(SWITCHES[name]["parts_ohm"], "tt")
    print(f"{name}: parts {total:.3f} Ohm, drawn {drawn_wiring[name]:.3f} Ohm")
    assert abs(total - drawn_wiring[name]) <= 0.05 * drawn_wiring[name]


CASES_OF_SHARE = [(name, corner) for name in SWITCHES for corner in ("tt", "ss_cold", "ff_hot")]
MISSES = {("switch_n_w200_l0p5_f20_i25_s", "ss_cold"): "switch_wiring_n_ss_cold",
          ("switch_p_w400_l0p5_f40_i25_d", "ss_cold"): "switch_wiring_p_ss_cold"}


@pytest.mark.parametrize("name, corner", [
    pytest.param(name, corner, marks=[pytest.mark.miss(MISSES[name, corner])] if (name, corner) in MISSES else [])
    for name, corner in CASES_OF_SHARE])
def test_wiring_share_by_hand_within_the_limit(name, corner):
    record = SWITCHES[name]
    share = wiring.share_pct(record["parts_ohm"], record["bare_ohm"][corner], corner)
    print(f"{name} at {corner}: wiring share {share:.1f} % by hand (at most 20 %)")
    assert share <= 20


def test_share_just_past_the_limit():
    print("a wiring of 2.001 Ohm on a 10 Ohm device at tt is past 20 %")
    assert wiring.share_pct({"met1": 2.0}, 10.0, "tt") == pytest.approx(20.0)
    assert wiring.share_pct({"met1": 2.001}, 10.0, "tt") > 20


def test_missing_kit_fails(tmp_path):
    with pytest.raises(wiring.KitError, match="cannot read"):
        wiring.corner_factor("met1", "ss_cold", kit_root=tmp_path)


def test_garbled_kit_parameter_fails(tmp_path):
    rescap = tmp_path / "sky130A" / "libs.tech" / "combined" / "rescap"
    rescap.mkdir(parents=True)
    (rescap / "res_typical__cap_typical.spice").write_text("+ rm1=0.125\n+ rm1=0.125\n")
    with pytest.raises(wiring.KitError, match="2 times"):
        wiring.corner_factor("met1", "ss_cold", kit_root=tmp_path)
    (rescap / "res_typical__cap_typical.spice").write_text("+ rm1=abc\n")
    with pytest.raises(wiring.KitError, match="0 times"):
        wiring.corner_factor("met1", "ss_cold", kit_root=tmp_path)


def test_unknown_corner_or_kind_fails():
    with pytest.raises(wiring.KitError, match="corner"):
        wiring.corner_factor("met1", "nocorner")
    with pytest.raises(wiring.KitError, match="kind"):
        wiring.corner_factor("met9", "tt")
    with pytest.raises(wiring.KitError, match="positive"):
        wiring.share_pct({"met1": 1.0}, 0, "tt")
    with pytest.raises(wiring.KitError, match="no wiring"):
        wiring.wiring_ohm({}, "tt")


@pytest.mark.parametrize("ohm", [float("nan"), float("inf"), -0.1, "1.0", None])
def test_garbled_wiring_part_fails(ohm):
    print(f"a met1 part of {ohm!r} Ohm")
    with pytest.raises(wiring.KitError, match="wiring part met1"):
        wiring.share_pct({"met1": ohm}, 10.0, "ss_cold")
