# ----------------------------------------------------------------------------
# test_rings.py  Ring frequency predicted from Liberty
# ----------------------------------------------------------------------------

from dataclasses import replace
from pathlib import Path

import pytest

from hazel_ring import liberty_reader, rings, truth
from hazel_ring.engine import netlist
from hazel_ring.rings import Gate, RingError

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "rings"

NAND  = Gate("test_nand2", "A", "Y")
ADDER = Gate("test_adder", "CIN", "COUT")
INV   = Gate("test_inv", "A", "Y")
RING  = [NAND, ADDER, INV, ADDER, INV]


def libraries(ours="ours_tt.lib", kit="kit_tt.lib"):
    return [liberty_reader.read(CASES / ours), liberty_reader.read(CASES / kit)]


# ----------------------------------------------------------------------------
# One period by hand
# ----------------------------------------------------------------------------

def test_period_by_hand():
    # Tables of the case files, exact on and past their grid (s slew, C load):
    #   test_nand2 A to Y, negative   rise 0.020 + 0.10 s + 10 C   fall 0.015 + 0.05 s + 6 C
    #                                 slew rise 0.02 + 20 C        slew fall 0.01 + 10 C
    #   test_adder CIN to COUT, pos.  rise 0.100 + 0.2 s + 20 C    fall 0.080 + 0.1 s + 15 C
    #                                 slew rise 0.04 + 25 C        slew fall 0.03 + 12 C
    #   test_inv A to Y, negative     rise 0.015 + 0.08 s + 12 C   fall 0.010 + 0.04 s + 7 C
    #                                 slew rise 0.02 + 30 C        slew fall 0.012 + 14 C
    # Pin capacitance (rise / fall, pF): nand A 0.0020 / 0.0018, adder CIN 0.0030 / 0.0028,
    # inverter A 0.0024 / 0.0022. Each load is the next pin's capacitance for the edge
    # that arrives there.
    #
    # Lap 1, the nand's input rising with the last inverter's rise slew 0.02 + 30 * 0.0020 = 0.080:
    #   nand fall    0.015 + 0.05 * 0.080  + 6 * 0.0028  = 0.0358     slew 0.01 + 10 * 0.0028  = 0.038
    #   adder fall   0.080 + 0.1 * 0.038   + 15 * 0.0022 = 0.1168     slew 0.03 + 12 * 0.0022  = 0.0564
    #   inv rise     0.015 + 0.08 * 0.0564 + 12 * 0.0030 = 0.055512   slew 0.02 + 30 * 0.0030  = 0.110
    #   adder rise   0.100 + 0.2 * 0.110   + 20 * 0.0024 = 0.170      slew 0.04 + 25 * 0.0024  = 0.100
    #   inv fall     0.010 + 0.04 * 0.100  + 7 * 0.0018  = 0.0266     slew 0.012 + 14 * 0.0018 = 0.0372
    # Lap 2, the nand's input falling with slew 0.0372:
    #   nand rise    0.020 + 0.10 * 0.0372 + 10 * 0.0030 = 0.05372    slew 0.02 + 20 * 0.0030  = 0.080
    #   adder rise   0.100 + 0.2 * 0.080   + 20 * 0.0024 = 0.164      slew 0.100
    #   inv fall     0.010 + 0.04 * 0.100  + 7 * 0.0028  = 0.0336     slew 0.012 + 14 * 0.0028 = 0.0512
    #   adder fall   0.080 + 0.1 * 0.0512  + 15 * 0.0022 = 0.11812    slew 0.0564
    #   inv rise     0.015 + 0.08 * 0.0564 + 12 * 0.0020 = 0.043512   slew 0.080
    # Period 0.404712 + 0.412952 = 0.817664 ns, so 1223.0 MHz.
    prediction = rings.predict(RING, libraries())
    assert prediction.period == pytest.approx(0.817664, rel=1e-9)
    assert prediction.frequency_mhz == pytest.approx(1e3 / 0.817664, rel=1e-9)
    assert [step.edge for step in prediction.steps] == [
        "fall", "fall", "rise", "rise", "fall", "rise", "rise", "fall", "fall", "rise"]
    assert [round(step.delay, 9) for step in prediction.steps] == [
        0.0358, 0.1168, 0.055512, 0.170, 0.0266, 0.05372, 0.164, 0.0336, 0.11812, 0.043512]
    assert prediction.outside == []


def test_slews_go_round():
    prediction = rings.predict(RING, libraries(), rounds=2)
    assert prediction.period == pytest.approx(0.817664, rel=1e-9)
    assert prediction.steps[0].slew == pytest.approx(0.080)
    assert prediction.steps[5].slew == pytest.approx(0.0372)


def test_even_ring_refused():
    with pytest.raises(RingError, match="even number of times"):
        rings.predict([NAND, ADDER, INV], libraries())


def test_one_round_refused():
    with pytest.raises(RingError, match="two rounds"):
        rings.predict(RING, libraries(), rounds=1)


# ----------------------------------------------------------------------------
# Past the grid
# ----------------------------------------------------------------------------

def inverter_rise():
    library = libraries()[0]
    return rings.arc([library], INV).delay["rise"]


@pytest.mark.parametrize("slew, load", [
    (0.1,   0.0101),        # just past the last load
    (0.51,  0.002),         # just past the last slew
    (0.005, 0.0004),        # under both first indices
])
def test_extrapolated(slew, load):
    value, outside = inverter_rise().at(slew, load)
    assert outside
    assert value == pytest.approx(0.015 + 0.08 * slew + 12 * load, rel=1e-12)


def test_inside_grid():
    value, outside = inverter_rise().at(0.5, 0.01)
    assert not outside
    assert value == pytest.approx(0.015 + 0.04 + 0.12)


def test_extrapolation_is_reported():
    heavy = Gate("test_adder", "A", "COUT")       # A pin, whose tables reach 0.5 ns slews
    prediction = rings.predict([NAND, heavy, INV, heavy, INV], libraries())
    assert any(text.startswith("test_inv A to Y") for text in prediction.outside)


def test_load_first_template():
    nand = rings.arc(libraries()[1:], NAND)
    assert nand.delay["rise"].at(0.3, 0.004)[0] == pytest.approx(0.020 + 0.03 + 0.04)
    assert nand.transition["fall"].at(0.3, 0.004)[0] == pytest.approx(0.01 + 0.04)


# ----------------------------------------------------------------------------
# Refused inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("gate, words", [
    (Gate("test_nor2", "A", "Y"),       "no cell test_nor2"),
    (Gate("test_inv", "B", "Y"),        "no input pin B"),
    (Gate("test_adder", "CIN", "SUM"),  "no output pin SUM"),
    (Gate("test_adder", "CIN", "CIN"),  "no output pin CIN"),
    (Gate("test_nand2", "B", "A"),      "no output pin A"),
])
def test_missing_cell_or_pin(gate, words):
    with pytest.raises(RingError, match=words):
        rings.predict([NAND, gate, INV, ADDER, INV], libraries())


@pytest.mark.parametrize("gate, words", [
    (Gate("test_inv", "A", "Y"),   "0 fall_transition tables"),
    (Gate("test_xor", "A", "Y"),   "non_unate"),
    (Gate("test_xor", "B", "Y"),   "0 timing groups from B to Y"),
    (Gate("test_buf", "A", "Y"),   "2 timing groups from A to Y"),
    (Gate("test_bare", "A", "Y"),  "no capacitance"),
])
def test_missing_arc_or_table(gate, words):
    with pytest.raises(RingError, match=words):
        rings.arc([liberty_reader.read(CASES / "faults.lib")], gate)


def test_garbled_number():
    with pytest.raises(RingError, match="bad number"):
        rings.predict(RING, libraries("garbled_number.lib"))


def test_garbled_syntax():
    with pytest.raises(liberty_reader.LibertyError, match="';' expected"):
        libraries("garbled_syntax.lib")


def test_wrong_unit():
    with pytest.raises(RingError, match="time_unit is 1ps"):
        rings.predict(RING, libraries("unit_ps.lib"))


def test_missing_library():
    with pytest.raises(FileNotFoundError):
        libraries("absent.lib")


# ----------------------------------------------------------------------------
# Measured frequency
# ----------------------------------------------------------------------------

def test_measured():
    value, netlist = rings.measured(CASES / "values.csv", "ring_ema_frequency", "ss_100C_1v60")
    assert (value, netlist) == (418.59514029, "schematic")


@pytest.mark.parametrize("row, corner, words", [
    ("ring_ema_frequency", "ff_n40C_1v95", "0 values"),
    ("ring_axa3_frequency", "tt_025C_1v80", "0 values"),
    ("ring_ema_stopped", "tt_025C_1v80", "is 'nan'"),
])
def test_measured_refused(row, corner, words):
    with pytest.raises(RingError, match=words):
        rings.measured(CASES / "values.csv", row, corner)


def test_measured_missing():
    with pytest.raises(FileNotFoundError):
        rings.measured(CASES / "absent.csv", "ring_ema_frequency", "tt_025C_1v80")


def test_measured_not_signoff():
    with pytest.raises(RingError, match="not signoff's values.csv"):
        rings.measured(CASES / "kit_tt.lib", "ring_ema_frequency", "tt_025C_1v80")


# ----------------------------------------------------------------------------
# The bench
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(rings.RINGS))
def test_deck_holds_the_ring(name):
    ring = rings.RINGS[name]
    assert rings.stages_in(ROOT / ring.deck, ring.stage[0].cell) == ring.stages
    assert rings.stages_in(ROOT / ring.deck, "ha_inv_1") == ring.stages
    assert rings.stages_in(ROOT / ring.deck, ring.enable.cell) == 1
    assert ring.stages % 2 == 0


@pytest.mark.parametrize("name", sorted(rings.RINGS))
def test_deck_ties_are_the_entry(name):
    ring = rings.RINGS[name]
    adder = ring.stage[0]
    cell = netlist.read_cdl(ROOT / "cdl" / f"{adder.cell}.cdl")
    levels = {"0": 0, "vpwr": 1}
    stages = [line.split() for line in (ROOT / ring.deck).read_text().splitlines()
              if line[:1] in ("x", "X") and line.split()[-1] == adder.cell]
    assert len(stages) == ring.stages
    for words in stages:
        pins = dict(zip(cell.ports, words[1:-1]))
        assert pins[adder.pin] not in levels
        tied = {pin: levels[pins[pin]] for pin in cell.inputs if pin != adder.pin}
        assert tied == dict(ring.tie), words[0]


# ----------------------------------------------------------------------------
# Ties
# ----------------------------------------------------------------------------

def logic_of(cell):
    return truth.read(ROOT / "cells" / "truth.toml")[cell]


@pytest.mark.parametrize("name", sorted(rings.RINGS))
def test_ring_tie_sensitises_its_path(name):
    # each adder stage follows its input, so with ha_inv_1 a stage inverts once
    ring = rings.RINGS[name]
    adder = ring.stage[0]
    sense = rings.tie_sense(logic_of(adder.cell), adder.pin, adder.output, ring.tie)
    assert sense == "positive_unate"


@pytest.mark.parametrize("name, cell", [("axa3", "ha_fa_axa3_1"), ("axa3r", "ha_fa_axa3r_1")])
def test_axa3_tie_from_a_to_cout(name, cell):
    ring = rings.RINGS[name]
    assert ring.stage[0] == Gate(cell, "A", "COUT")
    assert dict(ring.tie) == {"B": 0, "CIN": 1}
    logic = logic_of(cell)
    assert rings.tie_sense(logic, "A", "COUT", {"B": 0, "CIN": 1}) == "positive_unate"
    assert rings.ties(logic, "A", "COUT") == [({"B": 0, "CIN": 1}, "positive_unate"),
                                              ({"B": 1, "CIN": 0}, "positive_unate")]


@pytest.mark.parametrize("pin, output, tie, words", [
    ("A",   "COUT", {"B": 1, "CIN": 1},          "A does not move COUT at B = 1, CIN = 1, "
                                                  "where COUT stays 1"),
    ("A",   "COUT", {"B": 0, "CIN": 0},          "COUT stays 0"),
    ("A",   "SUM",  {"B": 0, "CIN": 0},          "A does not move SUM"),
    ("A",   "COUT", {"B": 0},                    "sets B, CIN to 0 or 1"),
    ("A",   "COUT", {"A": 1, "B": 0, "CIN": 1},  "sets B, CIN to 0 or 1"),
    ("A",   "COUT", {"B": 0, "CIN": 2},          "sets B, CIN to 0 or 1"),
    ("D",   "COUT", {"B": 0, "CIN": 1},          "no input D"),
    ("A",   "Y",    {"B": 0, "CIN": 1},          "no output Y"),
])
def test_tie_refused(pin, output, tie, words):
    with pytest.raises(RingError, match=words):
        rings.tie_sense(logic_of("ha_fa_axa3_1"), pin, output, tie)


def test_inverting_tie():
    logic = truth.read(ROOT / "cells" / "kitref.toml")["sky130_fd_sc_hd__inv_1"]
    assert rings.tie_sense(logic, "A", "Y", {}) == "negative_unate"


def test_command_checks_the_tie(monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    wrong = replace(rings.RINGS["axa3"], tie=(("B", 1), ("CIN", 1)))
    monkeypatch.setitem(rings.RINGS, "axa3", wrong)
    assert rings.main(["axa3"]) == 1
    assert "A does not move COUT at B = 1, CIN = 1" in capsys.readouterr().err


@pytest.mark.parametrize("name", sorted(rings.RINGS))
def test_command_needs_the_truth_table(monkeypatch, capsys, name):
    monkeypatch.chdir(ROOT)
    assert rings.main([name, "--truth", str(ROOT / "cells" / "kitref.toml")]) == 1
    assert f"has no truth table of {rings.RINGS[name].stage[0].cell}" in capsys.readouterr().err
