import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import offset_budget  # noqa: E402

DECK = """* run at tt
.param MC_MM_SWITCH=1
.param mismatch_factor=1
.include cells.spice
.param vdd=1.8
.param mismatch_factor=1
.end
"""

CELLS = """.subckt sylis_dac VDD VSS
xr1 VDD VSS VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
.ends
.subckt sylis_preamp VDD VSS PD
+ OUTP OUTN
xm1 OUTP PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
"""


def test_offset_read_from_the_log():
    assert offset_budget.read_offset("x\noffset_mv = -0.0699723\nTotal analysis time = 3\n") == pytest.approx(-0.0699723)


def test_log_without_an_offset_fails():
    with pytest.raises(ValueError):
        offset_budget.read_offset("no decision above threshold in the search range, offset not printed\n")


def test_log_with_two_offsets_fails():
    with pytest.raises(ValueError):
        offset_budget.read_offset("offset_mv = 0.1\noffset_mv = 0.2\n")


def test_garbled_offset_fails():
    with pytest.raises(ValueError):
        offset_budget.read_offset("offset_mv = nan-ish\n")


def test_mismatch_off_everywhere_and_on_in_the_named_block_only():
    deck, cells = offset_budget.only_mismatch_in(DECK, CELLS, ["sylis_preamp"])
    assert ".param mismatch_factor=1" not in deck
    assert deck.count(".param mismatch_factor=0") == 2
    lines = cells.split("\n")
    # after the continuation line of the header, not inside it
    assert lines[lines.index("+ OUTP OUTN") + 1] == ".param mismatch_factor=1"
    assert cells.count(".param mismatch_factor=1") == 1
    dac = cells.index(".subckt sylis_dac")
    assert ".param" not in cells[dac:cells.index(".ends")]


def test_missing_block_fails():
    with pytest.raises(ValueError):
        offset_budget.only_mismatch_in(DECK, CELLS, ["sylis_latch"])


def test_deck_without_the_mismatch_switch_fails():
    with pytest.raises(ValueError):
        offset_budget.only_mismatch_in("* run\n.end\n", CELLS, ["sylis_preamp"])


def test_spread_of_a_known_set():
    mean, sigma = offset_budget.spread([1.0, 2.0, 3.0, 4.0])
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(1.2910, rel=1e-4)
