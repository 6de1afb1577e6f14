# Bench decks and the cells they hold

import re
from pathlib import Path

import pytest

import helpers
from pewter import design

ROOT = Path(__file__).resolve().parent.parent

BENCHES = ROOT / "benches"
DECKS = {"bridge": ["rectifier", "control"], "heavy": ["rectifier", "control"], "passive": ["rectifier", "control"],
         "rail": ["rectifier", "control"], "handover": ["rectifier", "control"], "midrange": ["rectifier", "control"],
         "levels": ["control"], "mode_hold": ["control"], "hand_op": ["drivers", "control"],
         "esr": ["power_path"],
         "switch": ["switch_n_w200_l0p5_f20_i25_s", "switch_p_w400_l0p5_f40_i25_d"],
         "mim": ["mim_u30_r10_c11_ring_m5"], "reference": ["reference"], "reference_start": ["reference"]}


def test_every_deck_is_listed():
    found = sorted(path.stem for path in BENCHES.glob("*.sp"))
    print(f"decks in benches: {', '.join(found)}", flush=True)
    assert sorted(DECKS) == found, f"unlisted decks {sorted(set(found) - set(DECKS))}, " \
                                   f"listed but missing {sorted(set(DECKS) - set(found))}"


def text_of(path):
    """The deck with its project includes read in."""
    return "\n".join(helpers.deck_with_includes(path))


@pytest.mark.parametrize("bench", DECKS)
def test_bench_conventions(bench):
    path = BENCHES / f"{bench}.sp"
    first = path.read_text().split("\n")[0]
    print(f"{bench}: title {first!r}", flush=True)
    assert first.strip() and first[0] not in ".*", "the first line of a deck is its title"
    text = text_of(path)
    cards = [line.strip().lower() for line in text.split("\n") if line.strip() and line.strip()[0] != "*"]
    for card in cards:
        assert not re.match(r"\.(ic|nodeset)\b", card), f"{bench}: every transient starts from a zero state: {card!r}"
        if re.match(r"\.?tran\b", card):
            assert re.search(r"\buic\b", card), f"{bench}: a transient starts from a zero state: {card!r}"
    assert any(card.startswith(".save") for card in cards), f"{bench} saves every net"
    blocks = [block.split(".endc")[0].split() for block in text.lower().split(".control")[1:]]
    assert blocks, f"{bench} has no control block"
    assert blocks[-1][-1] == "quit", f"{bench}: without quit, batch ngspice runs the analysis twice"


@pytest.mark.parametrize("bench", DECKS)
def test_deck_instantiates_the_design_cells(bench):
    names = {cell.name for cell in design.all_cells()}
    text = text_of(BENCHES / f"{bench}.sp").lower()
    for cell in DECKS[bench]:
        print(f"{bench}: instantiates {cell}", flush=True)
        assert cell in names, f"the design has no cell {cell}"
        assert re.search(rf"(?m)^x\S*\s.*\s{cell}\s*$", text), f"{bench} does not instantiate {cell}"
