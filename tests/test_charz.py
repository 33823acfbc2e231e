# ----------------------------------------------------------------------------
# test_charz.py  Characteriser: measurements, side states, bends, figures
# ----------------------------------------------------------------------------

import json
import os
import subprocess
from pathlib import Path

import pytest

from hazel_ring import truth
from hazel_ring.charz import deck as decks
from hazel_ring.charz import run as runs
from hazel_ring.charz.measure import MeasureError, Registry, parse
from hazel_ring.charz.tables import (BEND_ERROR, BEND_MAX, BEND_PS, BEND_RATIO, TableError,
                                     added_points, bends, slowest)

ROOT    = Path(__file__).resolve().parent.parent
CASES   = ROOT / "tests" / "cases" / "charz"
RESULTS = ROOT / "build" / "charz"
TYPICAL = "tt_025C_1v80"
LOGIC   = truth.read(ROOT / "cells" / "truth.toml")
CORNER  = {"name": TYPICAL, "process": "tt", "vdd": 1.8, "temp": 25}


# ----------------------------------------------------------------------------
# Measurement parser
# ----------------------------------------------------------------------------

def registry():
    names = Registry("ha_inv_1", TYPICAL)
    names.name("delay A rise to Y fall, load 0")
    names.name("slew A rise to Y fall, load 0")
    return names


def test_parser_reads_every_measurement():
    text = ("m0                  =  4.720669e-11 targ=  1.09e-09 trig=  1.05e-09\n"
            "m1 = 3.1e-11\n")
    assert parse(text, registry()) == {"m0": 4.720669e-11, "m1": 3.1e-11}


@pytest.mark.parametrize("text, words", [
    ("m0 = 4.7e-11\n", "slew A rise to Y fall, load 0: no result"),
    ("m0 = 4.7e-11\n meas tran m1 trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1 failed!\n"
     "m1 = 3.1e-11\n", "slew A rise to Y fall, load 0: ngspice reports the measurement failed"),
    ("Error: measure  m0  trig(TARG) : out of interval\nm1 = 3.1e-11\n",
     "delay A rise to Y fall, load 0: ngspice reports"),
    ("m0 = 4.7e-1.1\nm1 = 3.1e-11\n", "delay A rise to Y fall, load 0: unparsable value"),
    ("m0 = nan\nm1 = 3.1e-11\n", "delay A rise to Y fall, load 0: value nan"),
    ("", "no result"),
])
def test_parser_refuses(text, words):
    with pytest.raises(MeasureError) as caught:
        parse(text, registry())
    assert "ha_inv_1 at tt_025C_1v80" in str(caught.value)
    assert words in str(caught.value)


# ----------------------------------------------------------------------------
# Slowest side state
# ----------------------------------------------------------------------------

def state(delay, slew):
    return {"cell_rise": [[delay, delay + 0.01]], "rise_transition": [[slew, slew + 0.01]]}


def test_slowest_side_state_in_either_order():
    slow, fast = state(0.30, 0.50), state(0.20, 0.10)
    for order in ([slow, fast], [fast, slow]):
        delay, slew = slowest(order, "rise")
        assert delay == [[0.30, 0.31]]
        assert slew == [[0.50, 0.51]]


def test_slowest_side_state_point_by_point():
    early = {"cell_fall": [[0.1, 0.4]], "fall_transition": [[1.0, 2.0]]}
    late = {"cell_fall": [[0.2, 0.3]], "fall_transition": [[3.0, 4.0]]}
    for order in ([early, late], [late, early]):
        assert slowest(order, "fall") == ([[0.2, 0.4]], [[3.0, 2.0]])


def test_slowest_refuses_gaps():
    with pytest.raises(TableError):
        slowest([], "rise")
    with pytest.raises(TableError):
        slowest([state(0.1, 0.1), {"cell_rise": [[None, 0.1]], "rise_transition": [[0.1, 0.1]]}],
                "rise")


# ----------------------------------------------------------------------------
# Bends
# ----------------------------------------------------------------------------

def turned(ratio, scale):
    """Delays in ns on 0, 1, 2 ns whose slope grows by ratio at the middle point."""
    return [0.0, scale, scale + scale * ratio]


def test_bend_just_past_the_slope_ratio():
    assert bends([0.0, 1.0, 2.0], turned(BEND_RATIO * 1.01, 1.0))
    assert not bends([0.0, 1.0, 2.0], turned(BEND_RATIO * 0.99, 1.0))


def test_bend_where_the_slope_changes_sign():
    found = bends([0.0, 1.0, 2.0], [1.0, 2.0, 1.9])
    assert sorted(found) == [0.5, 1.5]


def test_bend_just_past_the_least_error_in_ps():
    # The parabola's error at a segment's middle is |curvature| h^2 / 4, here 3 a / 8.
    index = [0.0, 0.01, 0.02]
    least = BEND_PS * 1e-3 * 8 / 3
    for scale, expected in ((1.01, True), (0.99, False)):
        a = least * scale
        found = bends(index, [0.01, 0.01 + a, 0.01 + 5 * a])
        assert bool(found) == expected


def test_bend_just_past_the_least_error_in_share():
    # On a 1 ns base the share binds on the left segment: 3 a / 8 = 0.02 (1 + a / 2).
    index = [0.0, 0.01, 0.02]
    least = BEND_ERROR / (3 / 8 - BEND_ERROR / 2)
    for scale, expected in ((1.01, [0.005]), (0.99, [])):
        a = least * scale
        assert sorted(bends(index, [1.0, 1.0 + a, 1.0 + 5 * a])) == expected


def test_most_bent_points_are_kept_in_either_order():
    # Bends of unequal strength at 1, 3 and 5 along one column; with BEND_MAX
    # points at most, the weakest bend's points are the ones left out.
    index = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0]
    column = [0.0, 1.0, 4.0, 7.0, 37.0, 67.0, 67.0 + 30.0 * 8]
    found = bends(index, column)
    assert len(found) > BEND_MAX
    assert found[4.5] > found[2.5] > found[0.5]
    kept = [2.5, 4.5, 5.5]           # 2.5 and 3.5 tie, and the lower point is kept
    record = {"cell_rise": [[value] for value in column], "cell_fall": [[0.0] for _ in index]}
    assert added_points([record], index, [0.001])[0] == kept
    flat = {"cell_rise": [[0.0] for _ in index], "cell_fall": [[value] for value in column]}
    assert added_points([flat, record], index, [0.001])[0] == kept
    assert added_points([record, flat], index, [0.001])[0] == kept


# ----------------------------------------------------------------------------
# Reduction
# ----------------------------------------------------------------------------

def fake_values(built, vdd, load_charge=None, settled=None):
    """Plausible results for every measurement of a deck, for reduce() alone."""
    values = {}
    for key, name in built.measures.items():
        kind = key[0]
        if kind == "leakage":
            values[name] = -1e-12
        elif kind == "charge":
            values[name] = -2e-15 * vdd if key[2] == "rise" else 2e-15 * vdd
        elif kind == "current":
            values[name] = -1e-12
        elif kind == "supply":
            values[name] = -1e-14
        elif kind in ("delay", "slew"):
            values[name] = 5e-11
        elif kind == "settled":
            values[name] = vdd if key[3] == "rise" else 0.0
        elif kind == "load":
            values[name] = 1e-15 if key[3] == "rise" else -1e-15
    return values


def small_deck():
    logic = LOGIC["ha_inv_1"]
    netlist = CASES / "inv_ports.spice"
    return logic, decks.build(logic, netlist, "models.lib", CORNER, [0.01, 0.1], [0.001, 0.01])


def test_reduce_on_plain_values():
    logic, built = small_deck()
    result = runs.reduce(logic, built, fake_values(built, 1.8), CORNER, [0.01, 0.1], [0.001, 0.01])
    arc = result["arcs"][0]
    assert arc["cell_rise"] == [[0.05, 0.05], [0.05, 0.05]]
    assert result["capacitance_pf"]["A"]["rise"] == pytest.approx(2e-3 / 2)


def test_reduce_refuses_an_output_that_did_not_settle():
    logic, built = small_deck()
    values = fake_values(built, 1.8)
    key = next(k for k in built.measures if k[0] == "settled" and k[3] == "fall")
    values[built.measures[key]] = 0.1 * 1.8
    with pytest.raises(runs.CharzError, match="did not settle"):
        runs.reduce(logic, built, values, CORNER, [0.01, 0.1], [0.001, 0.01])


def test_reduce_refuses_input_charge_of_the_wrong_sign():
    logic, built = small_deck()
    values = fake_values(built, 1.8)
    for key, name in built.measures.items():
        if key[0] == "charge" and key[2] == "rise":
            values[name] = -values[name]
    with pytest.raises(runs.CharzError, match="wrong sign"):
        runs.reduce(logic, built, values, CORNER, [0.01, 0.1], [0.001, 0.01])


def test_deck_refuses_ports_that_do_not_match():
    logic = LOGIC["ha_fa_bxfa_1"]
    with pytest.raises(decks.DeckError, match="do not match"):
        decks.build(logic, CASES / "bxfa_no_cin.spice", "models.lib", CORNER, [0.01], [0.001])


def test_merge_refuses_a_missing_point():
    first = {"cell": "ha_inv_1", "corner": TYPICAL, "index_1": [0.01], "index_2": [0.001],
             "arcs": [dict(pin="A", output="Y", sense="negative_unate", state={},
                           **{name: [[0.1]] for name in runs.TABLES})]}
    second = dict(first, index_1=[0.02])
    with pytest.raises(runs.CharzError, match="no cell_rise"):
        runs.merge(first, second, [0.01, 0.02, 0.05], [0.001])


# ----------------------------------------------------------------------------
# Figures against a second simulation and a hand calculation
# ----------------------------------------------------------------------------

def built_result(cell):
    path = RESULTS / cell / TYPICAL / "result.json"
    if not path.is_file():
        pytest.fail(f"{path} is missing; `make charz` writes it before pytest runs")
    return json.loads(path.read_text())


def test_single_copy_deck_agrees(tmp_path):
    result = built_result("ha_inv_1")
    slew_index, load_index = 3, 3
    slew = result["index_1"][slew_index]
    load = result["index_2"][load_index]
    ramp = slew / decks.RAMP
    deck = (CASES / "inv_single.sp").read_text().format(
        models=Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice",
        netlist=ROOT / "build" / "extracted" / "ha_inv_1.spice",
        rise_end=f"{1 + ramp:.7g}", fall_end=f"{10 + ramp:.7g}", load=load)
    (tmp_path / "single.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text(runs.SPICEINIT)
    done = subprocess.run(["ngspice", "-b", "single.sp"], cwd=tmp_path, capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    names = Registry("ha_inv_1", TYPICAL)
    names.labels = {"fall_delay": "fall delay", "rise_slew": "rise slew",
                    "supply_current": "supply current at A = 0"}
    found = {}
    for line in done.stdout.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] in names.labels and words[1] == "=":
            found[words[0]] = float(words[2])
    assert set(found) == set(names.labels), done.stdout[-2000:]

    arc = result["arcs"][0]
    assert arc["cell_fall"][slew_index][load_index] == pytest.approx(found["fall_delay"] * 1e9,
                                                                       rel=0.01)
    assert arc["rise_transition"][slew_index][load_index] == pytest.approx(
        found["rise_slew"] * 1e9, rel=0.01)
    assert result["leakage_nw"]["0"] == pytest.approx(-1.8 * found["supply_current"] * 1e9,
                                                      rel=0.01)


def test_load_energy_is_c_vdd_squared():
    result = built_result("ha_inv_1")
    arc = result["arcs"][0]
    vdd = result["vdd"]
    for i in (0, 6):
        for j in (1, 6):
            load = result["index_2"][j]
            assert arc["rise_load_energy"][i][j] == pytest.approx(load * vdd ** 2, rel=0.01)
            assert arc["fall_load_energy"][i][j] == 0.0
