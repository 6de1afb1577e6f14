# Operating point of the hand analysis beside the bridge transient

from pathlib import Path

import pytest

import helpers

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "hand_op.py"
hand_op = helpers.load_module(SCRIPT)

RUN_DECK = """\
* run at tt, 3.3 V, 27 C
.param MC_MM_SWITCH=0
.include /kit/corners/tt/specialized_cells.spice
.temp 27
.param vdd=3.3
.include cells.spice
Vsrc a 0 1
.end
"""


def test_header_stops_at_the_cells(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(RUN_DECK)
    header = hand_op.header_lines(deck)
    print("header:", header)
    assert header == [".param MC_MM_SWITCH=0", ".include /kit/corners/tt/specialized_cells.spice", ".temp 27",
                      ".param vdd=3.3"]


def test_deck_keeps_its_title_first(tmp_path):
    netlist = tmp_path / "drivers.spice"
    netlist.write_text(".subckt drivers a\n.ends\n")
    text = hand_op.deck_text([".temp 27"], [netlist])
    lines = text.split("\n")
    print("\n".join(lines[:4]))
    assert lines[0].startswith("Hand-analysis operating point")
    assert lines[1:3] == [".temp 27", f'.include "{netlist.resolve()}"']


@pytest.mark.parametrize("text, words", [
    (RUN_DECK.replace(".include cells.spice\n", ""), "no line that includes its cells"),
    ("* run\n.include cells.spice\n", "names no models"),
])
def test_garbled_run_deck_fails(tmp_path, text, words):
    deck = tmp_path / "run.sp"
    deck.write_text(text)
    with pytest.raises(hand_op.OpError, match=words):
        hand_op.header_lines(deck)


def test_missing_run_deck_fails(tmp_path):
    done = helpers.run_script(SCRIPT, "--dir", tmp_path)
    assert done.returncode != 0 and "cannot read the transient's deck" in done.stderr


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(hand_op.OpError, match="missing"):
        hand_op.deck_text([".temp 27"], [tmp_path / "none.spice"])


def test_failed_simulation_fails(tmp_path):
    # The models line names no file, so ngspice stops
    (tmp_path / "run.sp").write_text(RUN_DECK.replace("/kit/corners", str(tmp_path / "nokit")))
    print("operating point with a header whose models are missing", flush=True)
    with pytest.raises(hand_op.OpError, match="ngspice failed"):
        hand_op.run(tmp_path)


# Stand-ins with known supply currents: the drivers draw 10 uA/V^2 from VDC and
# 10 uA/V from VCTL, the rail 5 uA/V from VDC, and AC1 sinks through 1 MOhm.
# The switches are BSIM4 devices of default parameters, whose figures go unchecked.
STAND_INS = """\
* stand-ins for the switches, the drivers and the control rail
.param vdd=3.3
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b w=1 l=1 nf=1
Msky130_fd_pr__nfet_g5v0d10v5 d g s b standn w={w*1e-6} l={l*1e-6}
.model standn nmos level=54
.ends
.subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b w=1 l=1 nf=1
Msky130_fd_pr__pfet_g5v0d10v5 d g s b standp w={w*1e-6} l={l*1e-6}
.model standp pmos level=54
.ends
.subckt drivers ac1 ac2 vdc vctl vss en g1 g2
Bvdc vdc vss I=1e-5*v(vdc,vss)*v(vdc,vss)
Rvctl vctl vss 100k
Rsink ac1 vss 1meg
Rac2 ac2 vss 1meg
Ren en vss 1g
Rg1 g1 vss 1meg
Rg2 g2 vss 1meg
.ends
.subckt control ac1 ac2 vdc vctl vss en rdy mode
Rvdc vdc vss 200k
Rvctl vctl vss 1g
Rrdy rdy vss 1meg
.ends
"""


def drivers_ua(volt):
    return 10 * volt ** 2 + 10 * volt


def rail_ua(volt):
    return 5 * volt


def test_supply_table_on_stand_ins(tmp_path):
    print("operating point deck on stand-ins whose supply is 10 V^2 + 15 V uA", flush=True)
    log, figures = helpers.run_stand_in(ROOT / "benches" / "hand_op.sp", STAND_INS, tmp_path)
    pce_hand = helpers.load_module(ROOT / "benches" / "pce_hand.py")

    # Compare every point of the sweep, named as the post script reads it
    names = sorted(name for name in figures if name.startswith(pce_hand.SUPPLY))
    assert names == sorted(pce_hand.supply_name(volt) for volt in pce_hand.SUPPLY_VOLTAGES)
    for volt in pce_hand.SUPPLY_VOLTAGES:
        value = figures[pce_hand.supply_name(volt)]
        print(f"  {volt:.2f} V: {value[0]:.6g} uA, {drivers_ua(volt) + rail_ua(volt):.6g} uA by hand")
        assert value == [pytest.approx(drivers_ua(volt) + rail_ua(volt), rel=1e-6)]

    # Compare the split and the figures at vdd
    for volt, suffix in ((2.0, "_v2p00"), (3.3, ""), (4.5, "_v4p50")):
        drivers, rail = figures["hand_drivers_ua" + suffix][0], figures["hand_rail_ua" + suffix][0]
        print(f"  drivers {drivers:.6g} uA and rail {rail:.6g} uA at {volt} V")
        assert figures["hand_drivers_ua" + suffix] == [pytest.approx(drivers_ua(volt), rel=1e-6)]
        assert figures["hand_rail_ua" + suffix] == [pytest.approx(rail_ua(volt), rel=1e-6)]
    assert figures["hand_quiescent_ua"] == [pytest.approx(drivers_ua(3.3) + rail_ua(3.3), rel=1e-6)]
    assert figures["hand_sink_ua"] == [pytest.approx(3.6, rel=1e-6)]
