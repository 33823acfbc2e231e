# ----------------------------------------------------------------------------
# test_truth.py  Tests of the truth-table reader and its functions
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from hazel_ring import library, truth

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "truth"
CELLS = ROOT / "cells"

POSITIVE = "positive_unate"
NEGATIVE = "negative_unate"


def minterms(logic, output):
    return [index for index, value in enumerate(logic.table[output]) if value]


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, words", [
    ("rows_out_of_order", "row 2 '10 1'"),
    ("wrong_bit_count",   "row 4 '11 00'"),
    ("unknown_key",       "unknown key drive"),
    ("missing_key",       "no kit"),
    ("duplicate_pin",     "named twice"),
    ("reduced_not_an_arc", "reduced arc 'A Y B=0': A does not move Y there"),
    ("reduced_garbled",   "reduced arc 'A Y B=2' is not"),
    ("reduced_twice",     "reduced arc 'A Y B=1' is given twice"),
    ("reduced_no_side",   "reduced arc 'A Y' is not"),
    ("reduced_empty",     "reduced must be a list of arcs"),
])
def test_refused(case, words):
    path = CASES / f"{case}.toml"
    with pytest.raises(truth.TruthError) as caught:
        truth.read(path)
    assert str(caught.value).startswith(f"{path}: ha_nand2_1: ")
    assert words in str(caught.value)


def test_missing_file():
    with pytest.raises(FileNotFoundError):
        truth.read(CASES / "absent.toml")


def waiting_cells():
    """Cells whose spec:cell row in signoff/pending says they are not drawn yet."""
    keys = [line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines()
            if line.strip() and not line.startswith("#")]
    return {key.split(":")[2] for key in keys if key.startswith("spec:cell:")}


def test_library_cells():
    # every listed cell has a table; a table ahead of its layout belongs to a
    # cell still on the pending list
    logics = truth.read(CELLS / "truth.toml")
    listed = library.cells(ROOT / "signoff" / "cells.toml", ROOT / "cdl")
    assert set(listed) <= set(logics)
    assert set(logics) - set(listed) <= waiting_cells()
    kit = truth.read(CELLS / "kitref.toml")
    assert logics["ha_inv_1"].table == kit["sky130_fd_sc_hd__inv_1"].table


# ----------------------------------------------------------------------------
# Functions
# ----------------------------------------------------------------------------

def test_bxfa_sum_is_a():
    logic = truth.read(CELLS / "truth.toml")["ha_fa_bxfa_1"]
    assert truth.minimal_cover(minterms(logic, "SUM"), 3) == ["1--"]
    assert logic.function("SUM", "verilog") == "A"
    assert logic.function("COUT", "verilog") == "B"


def test_axa3_errs_only_on_sum_at_010_and_100():
    logic = truth.read(CELLS / "truth.toml")["ha_fa_axa3_1"]
    exact = truth.read(CELLS / "kitref.toml")["sky130_fd_sc_hd__fa_1"]
    wrong = [format(i, "03b") for i in range(8) if logic.table["SUM"][i] != exact.table["SUM"][i]]
    assert wrong == ["010", "100"]
    assert logic.table["COUT"] == exact.table["COUT"]
    assert set(truth.minimal_cover(minterms(logic, "SUM"), 3)) == {"001", "111"}


def test_axa3_times_only_its_full_swing_arcs():
    logic = truth.read(CELLS / "truth.toml")["ha_fa_axa3_1"]
    timed = {pin: [(output, state, sense) for output, state, sense in logic.timed_arcs(pin)]
             for pin in logic.inputs}
    assert timed == {"A": [("COUT", {"B": 0, "CIN": 1}, POSITIVE)],
                     "B": [("COUT", {"A": 0, "CIN": 1}, POSITIVE)],
                     "CIN": []}
    every = sum(len(list(logic.arcs(pin))) for pin in logic.inputs)
    assert every == 12 and len(logic.reduced) == 10


def test_exact_cells_have_no_reduced_arc():
    for name, logic in truth.read(CELLS / "truth.toml").items():
        if name != "ha_fa_axa3_1":
            assert not logic.reduced
            assert all(list(logic.arcs(pin)) == list(logic.timed_arcs(pin))
                       for pin in logic.inputs)


def test_inverter():
    logic = truth.read(CELLS / "kitref.toml")["sky130_fd_sc_hd__inv_1"]
    assert truth.minimal_cover(minterms(logic, "Y"), 1) == ["0"]
    assert logic.function("Y") == "(!A)"
    assert logic.function("Y", "verilog") == "~A"


def test_full_adder():
    logic = truth.read(CELLS / "kitref.toml")["sky130_fd_sc_hd__fa_1"]
    assert set(truth.minimal_cover(minterms(logic, "COUT"), 3)) == {"11-", "1-1", "-11"}
    assert set(logic.function("COUT").split(" | ")) == {"(A&B)", "(A&CIN)", "(B&CIN)"}
    assert len(truth.minimal_cover(minterms(logic, "SUM"), 3)) == 4


def test_constant_outputs():
    assert truth.render(truth.minimal_cover([], 2), ("A", "B"), "verilog") == "1'b0"
    assert truth.render(truth.minimal_cover([0, 1, 2, 3], 2), ("A", "B"), "verilog") == "1'b1"


# ----------------------------------------------------------------------------
# Arcs
# ----------------------------------------------------------------------------

def test_full_adder_arcs():
    logic = truth.read(CELLS / "kitref.toml")["sky130_fd_sc_hd__fa_1"]
    to_sum = {(state["B"], state["CIN"]): sense
              for output, state, sense in logic.arcs("A") if output == "SUM"}
    assert to_sum == {(0, 0): POSITIVE, (1, 1): POSITIVE, (0, 1): NEGATIVE, (1, 0): NEGATIVE}
    to_carry = {(state["B"], state["CIN"]): sense
                for output, state, sense in logic.arcs("A") if output == "COUT"}
    assert to_carry == {(0, 1): POSITIVE, (1, 0): POSITIVE}


def test_bxfa_arcs():
    logic = truth.read(CELLS / "truth.toml")["ha_fa_bxfa_1"]
    assert list(logic.arcs("CIN")) == []
    assert {(output, sense) for output, _, sense in logic.arcs("A")} == {("SUM", POSITIVE)}
    assert {(output, sense) for output, _, sense in logic.arcs("B")} == {("COUT", POSITIVE)}
    assert len(list(logic.arcs("A"))) == 4


def test_inverter_arc():
    logic = truth.read(CELLS / "truth.toml")["ha_inv_1"]
    assert list(logic.arcs("A")) == [("Y", {}, NEGATIVE)]
