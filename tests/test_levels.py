# ----------------------------------------------------------------------------
# test_levels.py  Levels of ha_fa_axa3_1 from its swing bench
# ----------------------------------------------------------------------------

import shutil
import tomllib
from pathlib import Path

import pytest

from hazel_ring import levels, swing, truth
from hazel_ring.levels import LevelsError
from hazel_ring.swing import Worst

ROOT     = Path(__file__).resolve().parent.parent
CASES    = ROOT / "tests" / "cases" / "levels"
VALUES   = CASES / "values.csv"
RUNS     = CASES                                # swing_axa3/CORNER/levels.txt
LIMITS   = ROOT / "signoff" / "cells.limits.toml"
TRUTH    = ROOT / "cells" / "truth.toml"
CONFIG   = ROOT / "signoff" / "levels.toml"
SUPPLIES = {"ss_100C_1v60": 1.6, "tt_025C_1v80": 1.8, "ff_n40C_1v95": 1.95}
OUTPUTS  = ("COUT", "SUM")
CELL     = "ha_fa_axa3_1"


def worst(*entries):
    """Worst records of COUT: (vector, high, level)."""
    return {("COUT", vector): Worst("COUT", vector, high, level, "000")
            for vector, high, level in entries}


def build(runs=RUNS):
    return levels.build(CELL, runs, TRUTH, LIMITS)


# ----------------------------------------------------------------------------
# Thresholds of one corner
# ----------------------------------------------------------------------------

def test_thresholds_by_hand():
    picked = worst(("010", False, 0.85), ("100", False, 0.82), ("011", True, 1.8),
                   ("110", True, 0.49), ("111", True, 1.2))
    found, lost = levels.thresholds(1.8, picked, ("COUT",))
    # the highest low is 0.85 V; 110 lies under it, and the lowest other high
    # (1.2 V) is under 90% of 1.8 V
    assert found["COUT"] == (0.85, 1.2)
    assert lost == {"110"}


@pytest.mark.parametrize("order", [1, -1])
def test_highest_low_and_lowest_high_in_either_order(order):
    entries = [("010", False, 0.80), ("100", False, 0.84), ("011", True, 1.30), ("101", True, 1.25)]
    found, _ = levels.thresholds(1.8, worst(*entries[::order]), ("COUT",))
    assert found["COUT"] == (0.84, 1.25)


def test_a_high_just_over_the_low_is_kept_and_one_at_it_is_not():
    kept = worst(("010", False, 0.85), ("110", True, 0.8501), ("011", True, 1.8))
    found, lost = levels.thresholds(1.8, kept, ("COUT",))
    assert not lost and found["COUT"] == (0.85, 0.8501)
    at = worst(("010", False, 0.85), ("110", True, 0.85), ("011", True, 1.8))
    found, lost = levels.thresholds(1.8, at, ("COUT",))
    assert lost == {"110"} and found["COUT"] == (0.85, pytest.approx(1.62))


def test_rail_outputs_take_the_rail_bounds():
    # 0.1 and 0.9 of 1.8 V, the bounds of an output without levels
    found, _ = levels.thresholds(1.8, worst(("010", False, 0.0), ("011", True, 1.8)), ("COUT",))
    assert found["COUT"] == (pytest.approx(0.18), pytest.approx(1.62))


def test_no_high_above_the_low_fails():
    with pytest.raises(LevelsError, match="every high of COUT lies at or under its highest low"):
        levels.thresholds(1.8, worst(("010", False, 0.85), ("110", True, 0.5)), ("COUT",))


# ----------------------------------------------------------------------------
# Lines in the supply
# ----------------------------------------------------------------------------

def test_line_by_hand():
    # (0.85 - 0.81) / 0.2 = 0.2 V/V, 0.81 - 1.6 * 0.2 = 0.49 V
    assert levels.line([(1.6, 0.81), (1.8, 0.85)]) == (0.2, 0.49)
    assert levels.text((0.2, 0.49)) == "0.2000*vdd + 0.4900"
    assert levels.text((1.0631, -0.8144)) == "1.0631*vdd - 0.8144"


def test_lines_that_cross_at_ff_fail():
    # lows rise 0.4 V per volt, highs 0.1: equal at 1.9333 V, crossed at 1.95 V
    per_corner = {"ss_100C_1v60": {"COUT": (0.81, 0.91)}, "tt_025C_1v80": {"COUT": (0.89, 0.93)}}
    with pytest.raises(LevelsError, match="the levels of COUT cross at ff_n40C_1v95"):
        levels.fit(per_corner, ("COUT",), SUPPLIES)
    per_corner["tt_025C_1v80"] = {"COUT": (0.89, 0.95)}
    assert levels.fit(per_corner, ("COUT",), SUPPLIES)["COUT"] == ((0.4, 0.17), (0.2, 0.59))


# ----------------------------------------------------------------------------
# The case run
# ----------------------------------------------------------------------------

def test_case_run_leaves_110_and_111_unjudged():
    logic = truth.read(TRUTH)[CELL]
    for corner in levels.FITTED:
        vdd, picked = levels.worst_levels(RUNS / "swing_axa3" / corner / "levels.txt", logic)
        _, lost = levels.thresholds(vdd, picked, OUTPUTS)
        assert lost == {"110", "111"}
    entries = levels.sequence(logic, {"110", "111"})
    assert len(entries) == 394
    assert sum(entry.startswith("? ") for entry in entries) == 2 * 49
    assert entries[0] == "A=0 B=0 CIN=0"


def test_configuration_is_the_case_run():
    # the case files are the swing bench's run on the extraction that wrote
    # signoff/levels.toml; make test checks it against the run of its build
    assert CONFIG.read_text() == build()
    cell = tomllib.loads(CONFIG.read_text())["cell"][0]
    assert cell["name"] == CELL and cell["step_ns"] == 10
    assert set(cell["levels"]) == set(OUTPUTS)


def test_check_reports_a_changed_file(tmp_path, capsys):
    changed = tmp_path / "levels.toml"
    changed.write_text(CONFIG.read_text().replace("step_ns = 10", "step_ns = 9"))
    assert levels.main([CELL, "--runs", str(RUNS), "--out", str(changed), "--check",
                        "--truth", str(TRUTH), "--limits", str(LIMITS)]) == 1
    assert "+step_ns = 10" in capsys.readouterr().err
    assert levels.main([CELL, "--runs", str(RUNS), "--out", str(CONFIG), "--check",
                        "--truth", str(TRUTH), "--limits", str(LIMITS)]) == 0


def copy_runs(tmp_path):
    shutil.copytree(RUNS / "swing_axa3", tmp_path / "swing_axa3")
    return tmp_path


def test_levels_file_missing_a_step_fails_by_name(tmp_path):
    runs = copy_runs(tmp_path)
    path = runs / "swing_axa3" / "ss_100C_1v60" / "levels.txt"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("step 000 010 110 ")))
    with pytest.raises(LevelsError, match="ss_100C_1v60/levels.txt: no line for step 000 010 110$"):
        build(runs)


def test_garbled_levels_file_fails_by_name(tmp_path):
    runs = copy_runs(tmp_path)
    path = runs / "swing_axa3" / "tt_025C_1v80" / "levels.txt"
    path.write_text(path.read_text().replace("step 000 001 000 COUT 9.57279E-09",
                                             "step 000 001 000 COUT x"))
    with pytest.raises(LevelsError, match="tt_025C_1v80/levels.txt: line 4 .*: not 'step"):
        build(runs)


def test_missing_corner_or_supply_fails_by_name(tmp_path):
    runs = copy_runs(tmp_path)
    shutil.rmtree(runs / "swing_axa3" / "tt_025C_1v80")
    with pytest.raises(LevelsError, match="tt_025C_1v80/levels.txt: No such file"):
        build(runs)
    runs = copy_runs(tmp_path / "other")
    path = runs / "swing_axa3" / "ss_100C_1v60" / "levels.txt"
    path.write_text(path.read_text().replace("vdd 1.6", "vdd 1.8"))
    with pytest.raises(LevelsError, match="vdd 1.8 V, where ss_100C_1v60 has 1.6 V"):
        build(runs)


# ----------------------------------------------------------------------------
# signoff's values.csv, read by the comparison table too
# ----------------------------------------------------------------------------

def test_values_by_name():
    found = levels.measured(VALUES, "swing_axa3", OUTPUTS)
    assert found["COUT", "low", "tt_025C_1v80"] == 0.825359
    assert found["SUM", "high", "ss_100C_1v60"] == 0.358789


def test_missing_row_fails_by_name(tmp_path):
    text = VALUES.read_text().splitlines()
    path = tmp_path / "values.csv"
    path.write_text("\n".join(line for line in text if "sum_high_v,ss_100C" not in line) + "\n")
    with pytest.raises(LevelsError, match="0 values of swing_axa3_sum_high_v at ss_100C_1v60"):
        levels.measured(path, "swing_axa3", OUTPUTS)


def test_garbled_value_fails_by_name(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES.read_text().replace("0.533958", "n/a"))
    with pytest.raises(LevelsError, match="swing_axa3_cout_high_v at tt_025C_1v80 is 'n/a'"):
        levels.measured(path, "swing_axa3", OUTPUTS)


def test_schematic_figures_are_refused(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES.read_text().replace("0.358789,V,layout", "0.358789,V,schematic"))
    with pytest.raises(LevelsError, match="measured on the schematic"):
        levels.measured(path, "swing_axa3", OUTPUTS)


def test_not_a_values_file(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("step 000 001 000 COUT 0 0\n")
    with pytest.raises(LevelsError, match="not signoff's values.csv"):
        levels.measured(path, "swing_axa3", OUTPUTS)
    with pytest.raises(LevelsError, match="No such file"):
        levels.measured(tmp_path / "none.csv", "swing_axa3", OUTPUTS)
