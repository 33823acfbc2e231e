# ----------------------------------------------------------------------------
# test_charz.py  Characteriser: units, queue, decks, bends, figures
# ----------------------------------------------------------------------------

import json
import os
import subprocess
from pathlib import Path

import pytest

from hazel_ring import truth
from hazel_ring.charz import deck as decks
from hazel_ring.charz import models
from hazel_ring.charz import run as runs
from hazel_ring.charz import units as plans
from hazel_ring.corners import corners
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
# Units and the queue
# ----------------------------------------------------------------------------

SLEWS = [0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.0]
LOADS = [0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05]


def grid_units(cell, netlist="netlist.spice", corner=CORNER, folder="units"):
    return plans.grid(LOGIC[cell], corner, SLEWS, LOADS, netlist, "models.lib", 10,
                      Path(folder))


def deck_of(unit):
    return decks.build(unit).text


def copies_in(text, cell):
    return [line for line in text.splitlines()
            if line[:1] in ("x", "X") and line.split()[-1] == cell]


@pytest.mark.parametrize("cell, pins, states", [
    ("ha_inv_1", 1, 1),                   # A with no side input
    ("ha_fa_bxfa_1", 3, 4 + 4 + 1),       # A and B each with four side states, CIN with no arc
])
def test_units_are_pins_times_side_states(cell, pins, states):
    for corner in ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"):
        found = grid_units(cell, corner=dict(CORNER, name=corner))
        assert len(found) == states
        assert len({unit.pin for unit in found}) == pins
        assert all(unit.corner["name"] == corner for unit in found)


def test_kit_adder_units_are_pins_times_side_states():
    logic = truth.read(ROOT / "cells" / "kitref.toml")["sky130_fd_sc_hd__fa_1"]
    found = plans.grid(logic, CORNER, SLEWS, LOADS, "netlist.spice", "models.lib", 28, "units")
    assert len(found) == 3 * 4
    assert {unit.pin for unit in found} == {"A", "B", "CIN"}


def test_no_unit_holds_more_than_one_copy():
    for unit in grid_units("ha_fa_bxfa_1", netlist=CASES / "bxfa_ports.spice"):
        text = deck_of(unit)
        assert len(copies_in(text, "ha_fa_bxfa_1")) == 1, unit.name
        assert len(unit.points) in (1, len(SLEWS) * len(LOADS))
        assert text.count("\ntran ") == len(unit.points)


def test_a_pin_without_arcs_gets_its_capacitance_point_only():
    cin = [unit for unit in grid_units("ha_fa_bxfa_1") if unit.pin == "CIN"]
    assert len(cin) == 1
    assert cin[0].points == [(SLEWS[decks.PROBE_INDEX], LOADS[decks.PROBE_INDEX])]
    assert cin[0].outputs == ()


def test_queue_takes_the_longest_unit_first_in_either_order():
    small = grid_units("ha_inv_1")[0]
    large = plans.Unit(**{**small.__dict__, "devices": small.devices * 3})
    for given in ([small, large], [large, small]):
        assert plans.order(given) == [large, small]


def test_queue_order_of_equal_units_is_fixed():
    first, second = grid_units("ha_fa_bxfa_1")[:2]
    assert plans.order([first, second]) == plans.order([second, first])


# ----------------------------------------------------------------------------
# Measurement parser
# ----------------------------------------------------------------------------

def unit_registry():
    """The registry of a real unit deck of ha_inv_1 with two points."""
    unit = grid_units("ha_inv_1", netlist=CASES / "inv_ports.spice")[0]
    unit.points = unit.points[:2]
    unit.probe = None
    built = decks.build(unit)
    return built.registry, list(built.registry.labels)


def results(names, skip=None, text=None):
    lines = [f"{name}                  =  4.720669e-11 targ=  1.09e-09" for name in names
             if name != skip]
    return "\n".join(lines + ([text] if text else [])) + "\n"


def test_parser_reads_every_measurement_of_a_unit_deck():
    registry, names = unit_registry()
    values = parse(results(names), registry)
    assert set(values) == set(names)


def test_parser_names_the_cell_unit_and_point():
    registry, names = unit_registry()
    delay = next(name for name in names if registry.labels[name].startswith("grid A, delay"))
    with pytest.raises(MeasureError) as caught:
        parse(results(names, skip=delay), registry)
    text = str(caught.value)
    assert text.startswith("ha_inv_1 at tt_025C_1v80, grid A, delay A rise to Y fall, "
                           "slew 0.01 ns, load 0.0005 pF: no result")


@pytest.mark.parametrize("line, words", [
    ("meas tran {name} trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1 failed!",
     "ngspice reports the measurement failed"),
    ("Error: measure  {name}  trig(TARG) : out of interval", "ngspice reports"),
    ("{name} = 4.7e-1.1", "unparsable value"),
    ("{name} = nan", "value nan"),
    ("{name} = 5.1e-11", "reported twice"),
])
def test_parser_refuses_with_the_label(line, words):
    registry, names = unit_registry()
    slew = next(name for name in names if registry.labels[name].startswith("grid A, slew"))
    with pytest.raises(MeasureError) as caught:
        parse(results(names, text=line.format(name=slew)), registry)
    assert f"ha_inv_1 at tt_025C_1v80, {registry.labels[slew]}: {words}" in str(caught.value)


def test_parser_refuses_an_empty_log():
    registry, _ = unit_registry()
    with pytest.raises(MeasureError, match="no result"):
        parse("", registry)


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


def smooth(ratio, a):
    """Delays in ns on 0, 0.01, 0.02 pF whose slope shrinks by ratio at the middle."""
    return [0.0, a, a + a / ratio]


def test_load_axis_takes_a_smooth_bend_that_the_slew_axis_leaves():
    # A slope ratio of 1.5 is no sharp turn, yet the parabola puts the error
    # of straight interpolation at the middle of each segment at a / 24, here
    # 4.2 ps (ha_inv_1 and ha_fa_axa3_1 at slow inputs bend so).
    index = [0.0, 0.01, 0.02]
    values = smooth(1.5, 0.1)
    assert not bends(index, values)
    assert sorted(bends(index, values, turns_only=False)) == [0.005, 0.015]
    record = {"cell_rise": [values], "cell_fall": [[0.1] * 3]}
    assert added_points([record], [0.5], index) == ([], [0.005, 0.015])


def test_smooth_load_bend_just_past_the_least_error_in_ps():
    # The estimate is a / 24 on both segments, and 2% of either segment's
    # mean delay lies under it, so the ps bound binds at a = 24 BEND_PS ps.
    index = [0.0, 0.01, 0.02]
    least = 24 * BEND_PS * 1e-3
    for scale, expected in ((1.01, True), (0.99, False)):
        assert bool(bends(index, smooth(1.5, least * scale), turns_only=False)) == expected


def test_every_load_segment_can_take_its_point():
    # A delay that bends all along the kit's load axis gets a point in every
    # segment whose estimate passes, here five of six, past the three that
    # the slew axis keeps at most. The first segment is too short to miss 1 ps.
    loads = [0.0005 * 2.7 ** k for k in range(7)]
    row = [10 * load ** 0.5 for load in loads]
    record = {"cell_rise": [row], "cell_fall": [[0.1] * 7]}
    _, added = added_points([record], [0.5], loads)
    assert len(added) == 5 > BEND_MAX
    assert added[0] > loads[1]
    assert [sum(load < point for load in loads) for point in added] == [2, 3, 4, 5, 6]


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

def fake_values(built, vdd):
    """Plausible results for every measurement of a deck, for the reduction alone."""
    values = {}
    for key, name in built.measures.items():
        kind = key[0]
        if kind == "charge":
            values[name] = -2e-15 * vdd if key[1] == "rise" else 2e-15 * vdd
        elif kind == "current":
            values[name] = -1e-12
        elif kind == "supply":
            values[name] = -1e-14
        elif kind in ("delay", "slew"):
            values[name] = 5e-11
        elif kind == "settled":
            values[name] = vdd if key[2] == "rise" else 0.0
        elif kind == "load":
            values[name] = 1e-15 if key[2] == "rise" else -1e-15
    return values


def small_unit():
    unit = grid_units("ha_inv_1", netlist=CASES / "inv_ports.spice")[0]
    return unit, decks.build(unit)


def test_reduce_on_plain_values():
    unit, built = small_unit()
    result = runs.reduce_unit(unit, built, fake_values(built, 1.8))
    point = result["points"][(SLEWS[0], LOADS[0])]
    assert point[("Y", "rise")]["delay"] == pytest.approx(0.05)
    assert result["capacitance"]["rise"] == pytest.approx(2e-3)
    assert len(result["points"]) == len(SLEWS) * len(LOADS)


def test_reduce_refuses_an_output_that_did_not_settle():
    unit, built = small_unit()
    values = fake_values(built, 1.8)
    key = next(k for k in built.measures if k[0] == "settled" and k[2] == "fall")
    values[built.measures[key]] = 0.1 * 1.8
    with pytest.raises(runs.CharzError, match="did not settle"):
        runs.reduce_unit(unit, built, values)


def test_reduce_refuses_input_charge_of_the_wrong_sign():
    unit, built = small_unit()
    values = fake_values(built, 1.8)
    for key, name in built.measures.items():
        if key[0] == "charge" and key[1] == "rise":
            values[name] = -values[name]
    with pytest.raises(runs.CharzError, match="wrong sign"):
        runs.reduce_unit(unit, built, values)


def test_deck_refuses_ports_that_do_not_match():
    unit = grid_units("ha_fa_bxfa_1", netlist=CASES / "bxfa_no_cin.spice")[0]
    with pytest.raises(decks.DeckError, match="do not match"):
        decks.build(unit)


def test_hold_covers_the_largest_load_at_every_slew():
    for slew in SLEWS:
        span = decks.window(slew, max(LOADS))
        hold = decks.HOLD_NS + decks.HOLD_NS_PF * max(LOADS)
        assert span.fall - span.rise - span.ramp == pytest.approx(hold)
        assert span.end - span.fall - span.ramp == pytest.approx(hold)


# ----------------------------------------------------------------------------
# One cell at one corner: grid, second wave, tables
# ----------------------------------------------------------------------------

def job_of(cell, netlist="netlist.spice"):
    return runs.Job(LOGIC[cell], CORNER, SLEWS, LOADS, netlist, "models.lib", 10,
                    Path("/nonexistent"))


def synthetic(unit, bend=False):
    """Figures of every point; with bend, the delay turns sharply at the fourth slew."""
    points = {}
    for slew, load in unit.points:
        delay = 0.05 + load
        if bend:
            delay += 10 * max(0.0, slew - SLEWS[3])
        figures = {}
        for output, _ in unit.outputs:
            for out in ("rise", "fall"):
                figures[(output, out)] = {"delay": delay, "slew": 0.02, "power": 0.001,
                                          "load_energy": 0.0}
        points[(slew, load)] = figures
    capacitance = {"rise": 0.002, "fall": 0.003} if unit.probe is not None else None
    return {"points": points, "capacitance": capacitance, "processor_s": 1.0}


def finish(job, bend=False):
    """Take every unit's figures in order, second wave included."""
    waiting = list(job.units)
    while waiting:
        unit = waiting.pop(0)
        if isinstance(unit, plans.LeakageUnit):
            result = {"leakage_nw": {"0": 0.01, "1": 0.02}, "processor_s": 0.5}
        else:
            result = synthetic(unit, bend)
        waiting += job.take(unit, result)
    return job.result


def test_second_wave_only_where_a_table_bends():
    assert finish(job_of("ha_inv_1"))["added"] == {"index_1": [], "index_2": []}
    job = job_of("ha_inv_1")
    result = finish(job, bend=True)
    assert result["added"]["index_1"]
    assert result["index_1"] == sorted(set(SLEWS) | set(result["added"]["index_1"]))
    second = [unit for unit in job.units if unit.wave == "bends"]
    assert len(second) == 1
    assert len(second[0].points) == len(result["added"]["index_1"]) * len(LOADS)


def test_tables_join_both_waves():
    result = finish(job_of("ha_inv_1"), bend=True)
    arc = result["arcs"][0]
    assert len(arc["cell_rise"]) == len(result["index_1"])
    assert all(value is not None for row in arc["cell_rise"] for value in row)
    assert result["capacitance_pf"]["A"] == {"rise": 0.002, "fall": 0.003}
    # one grid unit, the leakage unit and one second-wave unit
    assert result["processor_s"] == pytest.approx(1.0 + 0.5 + 1.0)


def test_tables_refuse_a_missing_point():
    job = job_of("ha_inv_1")
    unit = job.first[0]
    result = synthetic(unit)
    del result["points"][(SLEWS[2], LOADS[5])]
    with pytest.raises(runs.CharzError, match="no figure at slew 0.05 ns, load 0.02 pF"):
        job.take(unit, result)


@pytest.mark.parametrize("error, message", [
    (runs.CharzError("ngspice exited with 1"),
     "ha_inv_1 at tt_025C_1v80, grid A: ngspice exited with 1"),
    (MeasureError("ha_inv_1 at tt_025C_1v80, grid A, delay: no result"),
     "ha_inv_1 at tt_025C_1v80, grid A, delay: no result"),
])
def test_a_failed_unit_stops_its_own_job_only(monkeypatch, error, message):
    broken = job_of("ha_inv_1")
    whole = job_of("ha_fa_bxfa_1")
    started = []

    def run_unit(unit, options, step_limit):
        started.append(unit)
        if unit.key == broken.first[0].key and unit.wave == "grid":
            raise error
        if isinstance(unit, plans.LeakageUnit):
            return {"leakage_nw": {}, "processor_s": 0.0}
        return synthetic(unit)

    monkeypatch.setattr(runs, "run_unit", run_unit)
    monkeypatch.setattr(runs, "save", lambda result, path: None)
    failures = runs.run_all([broken, whole], 1, report=lambda text: None)
    assert failures == [message]
    assert broken.result is None
    assert whole.result is not None
    # With one worker the inverter's grid unit runs before its shorter leakage
    # unit, so the leakage unit is still waiting when the grid unit fails.
    assert not [unit for unit in started if unit.key == broken.first[0].key
                and isinstance(unit, plans.LeakageUnit)]


# ----------------------------------------------------------------------------
# Trimmed model file
# ----------------------------------------------------------------------------

def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    return Path(root)


def extracted(cell):
    path = ROOT / "build" / "extracted" / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing; `make extract` writes it before pytest runs")
    return path


def test_devices_of_a_netlist():
    assert models.devices(CASES / "inv_ports.spice") == {"sky130_fd_pr__nfet_01v8": 1,
                                                          "sky130_fd_pr__pfet_01v8_hvt": 1}


def test_netlist_with_a_device_the_trimmed_file_lacks_fails(tmp_path):
    trimmed = models.trim(kit(), "tt", models.devices(CASES / "inv_ports.spice"),
                          tmp_path / "tt.spice")
    with pytest.raises(models.ModelError, match="sky130_fd_pr__pfet_01v8_lvt"):
        models.check(trimmed, CASES / "inv_lvt.spice")


def test_trimming_a_device_the_kit_lacks_fails(tmp_path):
    with pytest.raises(models.ModelError, match="sky130_fd_pr__nokit_01v8"):
        models.trim(kit(), "tt", {"sky130_fd_pr__nokit_01v8"}, tmp_path / "tt.spice")


def test_trimming_a_section_the_kit_lacks_fails(tmp_path):
    with pytest.raises(models.ModelError, match="no .lib section nokit"):
        models.trim(kit(), "nokit", {"sky130_fd_pr__nfet_01v8"}, tmp_path / "nokit.spice")


def test_a_file_that_is_not_trimmed_is_refused():
    with pytest.raises(models.ModelError, match="not a trimmed model file"):
        models.check(CASES / "inv_ports.spice", CASES / "inv_ports.spice")


def one_point_unit(cell, corner, model_file, folder, points):
    logic = LOGIC[cell]
    pin = logic.inputs[0]
    state, outputs = next(iter(plans.side_states(logic, pin).items()))
    return plans.Unit(logic, corner, pin, state, tuple(outputs), points, None, max(LOADS),
                      str(extracted(cell)), str(model_file), 2, Path(folder))


POINT = (0.1, 0.005)


@pytest.mark.parametrize("name", ["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"])
def test_trimmed_file_gives_the_full_library_figures(tmp_path, name):
    corner = corners()[name]
    full = kit() / models.LIBRARY
    trimmed = models.trim(kit(), corner["process"], models.devices(extracted("ha_inv_1")),
                          tmp_path / f"{name}.spice")
    figures = []
    for label, model_file in (("full", full), ("trimmed", trimmed)):
        unit = one_point_unit("ha_inv_1", corner, model_file, tmp_path / label, [POINT])
        figures.append(runs.run_unit(unit)["points"][POINT][("Y", "fall")])
    assert figures[0]["delay"] == pytest.approx(figures[1]["delay"], rel=1e-9)
    assert figures[0]["slew"] == pytest.approx(figures[1]["slew"], rel=1e-9)


def test_load_loop_gives_the_figures_of_separate_decks(tmp_path):
    corner = corners()[TYPICAL]
    trimmed = models.trim(kit(), "tt", models.devices(extracted("ha_inv_1")),
                          tmp_path / "tt.spice")
    points = [(0.1, min(LOADS)), (0.1, max(LOADS))]
    loop = runs.run_unit(one_point_unit("ha_inv_1", corner, trimmed, tmp_path / "loop",
                                        points))
    for number, point in enumerate(points):
        alone = runs.run_unit(one_point_unit("ha_inv_1", corner, trimmed,
                                             tmp_path / f"alone{number}", [point]))
        for out in ("rise", "fall"):
            assert loop["points"][point][("Y", out)]["delay"] == pytest.approx(
                alone["points"][point][("Y", out)]["delay"], rel=1e-6)


# ----------------------------------------------------------------------------
# Figures against a second simulation and a hand calculation
# ----------------------------------------------------------------------------

def built_result(cell):
    path = RESULTS / cell / TYPICAL / "result.json"
    if not path.is_file():
        pytest.fail(f"{path} is missing; `make charz` writes it before pytest runs")
    return json.loads(path.read_text())


def test_unit_deck_agrees_with_a_plain_deck_at_a_1ps_step(tmp_path):
    result = built_result("ha_inv_1")
    slew_index, load_index = 3, 3
    slew = result["index_1"][slew_index]
    load = result["index_2"][load_index]
    ramp = slew / decks.RAMP
    deck = (CASES / "inv_single.sp").read_text().format(
        models=kit() / models.LIBRARY, netlist=extracted("ha_inv_1"),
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


def test_every_grid_unit_holds_one_copy_on_the_built_decks():
    folder = RESULTS / "ha_fa_bxfa_1" / TYPICAL / "units"
    decks_found = sorted(folder.glob("*/deck.sp"))
    if not decks_found:
        pytest.fail(f"no unit decks under {folder}; `make charz` writes them before pytest runs")
    for path in decks_found:
        if path.parent.name != "leakage":
            assert len(copies_in(path.read_text(), "ha_fa_bxfa_1")) == 1, path
