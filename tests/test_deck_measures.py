# Deck measures on stand-in cells with known answers

import math
from pathlib import Path

import numpy as np
import pytest

import helpers

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
FREQ = 13.56e6
TWIN = 20 / FREQ

# Rectifier with a resistor across the coil and a VDC of ramp plus ripple.
# Each gate reaches VDC less the stand-in threshold (sthr) a set delay after
# its AC node falls through VDC, so the turn-off measure reads that delay.
RECTIFIER = """\
* stand-ins for the rectifier, the control rail and the PMOS of the threshold
.param sv0={v0} sk={slope} sr={ripple} sd1={delay1} sd2={delay2} sthr=0.9 srac=999
.func svdc(t) {{sv0*(1+sk*t)+sr*sin(2*pi*freq*t)}}
.func sac(t) {{0.5*peak*srac/(srac+rsrc)*sin(2*pi*freq*t)}}
.subckt rectifier ac1 ac2 vdc vctl vss en g1 g2
Rac ac1 ac2 {{srac}}
Bvdc vdc vss V=svdc(time)
Rctl vctl vss 1meg
Bg1 g1 vss V=svdc(time)-sthr-(sac(time-sd1)-svdc(time-sd1))
Bg2 g2 vss V=svdc(time)-sthr-(-sac(time-sd2)-svdc(time-sd2))
.ends rectifier
.subckt control ac1 ac2 vdc vctl vss en rdy mode
Rrdy rdy vss 1meg
.ends control
.subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b w=1 l=1
Vthr s g {{sthr}}
.ends sky130_fd_pr__pfet_g5v0d10v5
"""


def vdc(time, v0, slope, ripple):
    return v0 * (1 + slope * time) + ripple * np.sin(2 * np.pi * FREQ * time)


def by_hand(peak, load, cycles, v0, slope, ripple):
    """The bridge body's figures from the stand-in's formulas, on a fine grid."""
    stop = cycles / FREQ
    last = np.linspace(stop - TWIN, stop, 400001)
    before = last - TWIN
    mean = np.mean(vdc(last, v0, slope, ripple))
    # Source power: the coil drives 1 Ohm and 999 Ohm, and 20 MOhm through the DC paths
    across = 1 / (1 / 999 + 1 / 20e6)
    source = peak ** 2 / 2 / (1 + across)
    return {
        "vdc_mean": mean,
        "vce_pct": 100 * mean / peak,
        "drift_pct": 100 * abs(mean - np.mean(vdc(before, v0, slope, ripple))) / mean,
        "vdc_min_v": float(np.min(vdc(last, v0, slope, ripple))),
        "pce_pct": 100 * np.mean(vdc(last, v0, slope, ripple) ** 2 / load) / source,
    }


def cells(v0=1.0, slope=0.004 / TWIN, ripple=0.05, delay1=1.2e-9, delay2=-0.7e-9):
    return RECTIFIER.format(v0=v0, slope=slope, ripple=ripple, delay1=delay1, delay2=delay2)


def test_bridge_deck_against_hand(tmp_path):
    print("bridge deck on a stand-in rectifier: VDC = 1 V ramping 0.4 % a window, 50 mV ripple", flush=True)
    log, figures = helpers.run_stand_in(BENCHES / "bridge.sp", cells(), tmp_path)
    hand = by_hand(4, 1000, 55, 1.0, 0.004 / TWIN, 0.05)
    for name, expected in hand.items():
        value = figures[name][0]
        print(f"  {name}: deck {value:.6g}, by hand {expected:.6g}")
        assert value == pytest.approx(expected, rel=2e-3), name
    assert figures["drift_pct"][0] == pytest.approx(0.396, abs=0.005)
    print(f"  turn-off {figures['toff1_ns'][0]:.3f} and {figures['toff2_ns'][0]:.3f} ns, threshold "
          f"{figures['pmos_vth_v'][0]:.4f} V")
    assert figures["toff1_ns"][0] == pytest.approx(1.2, abs=0.05)
    assert figures["toff2_ns"][0] == pytest.approx(-0.7, abs=0.05)
    assert figures["pmos_vth_v"][0] == pytest.approx(0.9, abs=1e-6)
    for name, value in {"hand_peak_v": 4, "hand_load_ohm": 1000, "hand_freq_hz": FREQ, "hand_source_ohm": 1}.items():
        assert figures[name] == [pytest.approx(value)], name


def test_heavy_deck_takes_its_own_load(tmp_path):
    log, figures = helpers.run_stand_in(BENCHES / "heavy.sp", cells(v0=1.5, slope=0, ripple=0.1), tmp_path)
    hand = by_hand(4, 300, 55, 1.5, 0, 0.1)
    print(f"  pce_pct: deck {figures['pce_pct'][0]:.5g}, by hand {hand['pce_pct']:.5g}")
    assert figures["pce_pct"][0] == pytest.approx(hand["pce_pct"], rel=2e-3)
    assert figures["drift_pct"][0] < 1e-3


@pytest.mark.parametrize("v0, margin", [(1.16, 10.0), (1.14, -10.0)])
def test_por_margin_either_side_of_the_band_edge(tmp_path, v0, margin):
    # A flat VDC with 50 mV of ripple has its valley at v0 - 0.05, against 1.1 times the 1.0 V nominal
    print(f"passive deck on a flat VDC of {v0} V with 50 mV ripple", flush=True)
    log, figures = helpers.run_stand_in(BENCHES / "passive.sp", cells(v0=v0, slope=0, ripple=0.05), tmp_path)
    print(f"  por_margin_mv = {figures['por_margin_mv'][0]:.3f}, vdc_min_v = {figures['vdc_min_v'][0]:.5f}")
    assert figures["por_margin_mv"][0] == pytest.approx(margin, abs=0.5)
    assert figures["vdc_min_v"][0] == pytest.approx(v0 - 0.05, abs=5e-4)


def test_garbled_stand_in_fails(tmp_path):
    with pytest.raises(RuntimeError, match="ngspice failed"):
        helpers.run_stand_in(BENCHES / "bridge.sp", cells().replace("V=svdc(time)\n", "V=svdc(time\n"), tmp_path)


@pytest.mark.parametrize("delay1, delay2", [(1.2e-9, -0.7e-9), (-0.4e-9, 0.9e-9)], ids=["gate1_later", "gate2_later"])
def test_midrange_takes_the_later_turn_off(tmp_path, delay1, delay2):
    print(f"midrange deck on a stand-in rectifier: gate delays {delay1 * 1e9:g} and {delay2 * 1e9:g} ns", flush=True)
    # The midrange peak of 3 V must swing the AC nodes through a 1 V VDC
    stand_in = cells(v0=1.0, slope=0, ripple=0.05, delay1=delay1, delay2=delay2)
    log, figures = helpers.run_stand_in(BENCHES / "midrange.sp", stand_in, tmp_path)
    first, second, later = (figures[name][0] for name in ("toff1_ns", "toff2_ns", "toff_ns"))
    print(f"  toff1_ns {first:.4f}, toff2_ns {second:.4f}, toff_ns {later:.4f}")
    assert first == pytest.approx(delay1 * 1e9, abs=0.05)
    assert second == pytest.approx(delay2 * 1e9, abs=0.05)
    assert later == pytest.approx(max(first, second), abs=1e-6)
    assert later == pytest.approx(max(delay1, delay2) * 1e9, abs=0.05)


def test_midrange_without_a_crossing_fails(tmp_path):
    # With VDC at 1.5 V the AC nodes never fall through it, and ngspice prints toff_ns from a stale toff1_ns
    with pytest.raises(RuntimeError, match="ngspice failed"):
        helpers.run_stand_in(BENCHES / "midrange.sp", cells(v0=1.5, slope=0, ripple=0.05), tmp_path)


# Control cell drawing set currents from AC2 and VCTL, as the mode-hold bench sees it
HOLD_CONTROL = """\
* stand-in control cell: {about}
.subckt control ac1 ac2 vdc vctl vss en rdy mode
Iac2 {ac2}
Ictl vctl vss dc {vctl}
Rrdy rdy vss 1meg
.ends control
"""
HOLD_CURRENTS = {
    "sine_on_dc": ("3 uA plus a sine of 8 uA, 4 uA from VCTL", "ac2 vss sin(3u 8u 13.56e6)", "4u",
                   (9 + 64 / 2) ** 0.5, 4.0),
    "square_returning": ("a square of 5 uA each way, 2 uA back into VCTL",
                         "ac2 vss pulse(-5u 5u 0 1p 1p {0.5/freq-1p} {1/freq})", "-2u", 5.0, -2.0),
}


@pytest.mark.parametrize("case", HOLD_CURRENTS)
def test_mode_hold_currents_against_hand(tmp_path, case):
    about, ac2, vctl, rms, drawn = HOLD_CURRENTS[case]
    print(f"mode_hold deck on a stand-in control cell: {about}", flush=True)
    stand_in = HOLD_CONTROL.format(about=about, ac2=ac2, vctl=vctl)
    log, figures = helpers.run_stand_in(BENCHES / "mode_hold.sp", stand_in, tmp_path)
    print(f"  iac2_ua {figures['iac2_ua']} against {rms:.5g}, ictl_ua {figures['ictl_ua']} against {drawn:g}")
    assert figures["iac2_ua"] == [pytest.approx(rms, rel=2e-3)]
    assert figures["ictl_ua"] == [pytest.approx(drawn, rel=2e-3)]


BROKEN_AC2 = {
    "missing_node": "ac2 sin(3u 8u 13.56e6)",
    "unknown_parameter": "ac2 vss sin(3u {iamp} 13.56e6)",
    "ac2_shorted": "ac2 vss dc 0\nVshort ac2 vss 0",
}


@pytest.mark.parametrize("case", BROKEN_AC2)
def test_mode_hold_on_a_broken_stand_in_fails(tmp_path, case):
    print(f"mode_hold deck with a broken stand-in: {case}", flush=True)
    stand_in = HOLD_CONTROL.format(about=case, ac2=BROKEN_AC2[case], vctl="4u")
    with pytest.raises(RuntimeError, match="ngspice failed"):
        helpers.run_stand_in(BENCHES / "mode_hold.sp", stand_in, tmp_path)


# Primitive benches: resistors stand in for the switches and ideal capacitors for the MIM units
SWITCHES = """\
* stand-in switches with wiring of 1.5 Ohm (NMOS) and 2 Ohm (PMOS) in series
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b w=1 l=1 nf=1
R1 d s {2000/w}
.ends
.subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b w=1 l=1 nf=1
R1 d s {4000/w}
.ends
.subckt switch_n_w200_l0p5_f20_i25_s D G S B
Rwire D inner 1.5
X1 inner G S B sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=20
.ends
.subckt switch_p_w400_l0p5_f40_i25_d D G S B
Rwire D inner 2
X1 inner G S B sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=40
.ends
"""

MIM = """\
* stand-in MIM unit of 2 fF/um2 and an array 3 % above 110 units
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
C1 c0 c1 {{2e-15*w*l}}
.ends
.subckt mim_u30_r10_c11_ring_m5 TOP BOT
C1 TOP BOT {capacitance}
.ends
"""


def test_switch_bench_reads_each_share(tmp_path):
    # 1.5 Ohm on 10 Ohm, then 2 Ohm on 10 Ohm
    log, figures = helpers.run_stand_in(BENCHES / "switch.sp", SWITCHES, tmp_path)
    print(f"  metal_share_pct = {figures['metal_share_pct']}")
    assert figures["metal_share_pct"] == [pytest.approx(15.0, abs=1e-3), pytest.approx(20.0, abs=1e-3)]
    assert figures["rbare_n_ohm"] == [pytest.approx(10.0, abs=1e-4)]


@pytest.mark.parametrize("factor, error", [(1.03, 3.0), (0.97, 3.0)])
def test_mim_bench_reads_the_array_error(tmp_path, factor, error):
    capacitance = 110 * 2e-15 * 900 * factor
    log, figures = helpers.run_stand_in(BENCHES / "mim.sp", MIM.format(capacitance=capacitance), tmp_path)
    print(f"  array {figures['carray_pf'][0]:.4f} pF, unit {figures['cunit_pf'][0]:.5f} pF, "
          f"error {figures['cap_error_pct'][0]:.4f} %")
    assert figures["cunit_pf"][0] == pytest.approx(1.8, rel=1e-6)
    assert figures["cap_error_pct"][0] == pytest.approx(error, abs=1e-3)
    assert math.isclose(figures["carray_pf"][0], capacitance * 1e12, rel_tol=1e-6)
