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
