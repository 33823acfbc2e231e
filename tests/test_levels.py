# ----------------------------------------------------------------------------
# test_levels.py  Levels of ha_fa_axa3_1 from its swing bench
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from hazel_ring import levels
from hazel_ring.levels import LevelsError

ROOT     = Path(__file__).resolve().parent.parent
CASES    = ROOT / "tests" / "cases" / "levels"
VALUES   = CASES / "values.csv"
CONFIG   = ROOT / "signoff" / "cells.toml"
SUPPLIES = {"ss_100C_1v60": 1.6, "tt_025C_1v80": 1.8, "ff_n40C_1v95": 1.95}
OUTPUTS  = ("COUT", "SUM")


def rows(values):
    """A values.csv of the swing rows: (output, side, corner) -> volts."""
    lines = ["row,where,value,unit,netlist"]
    for (output, side, corner), volts in values.items():
        lines.append(f"swing_axa3_{output.lower()}_{side}_v,{corner},{volts},V,layout")
    return "\n".join(lines) + "\n"


def window(low_ss, low_tt, high_ss, high_tt):
    return {("COUT", "low", "ss_100C_1v60"): low_ss, ("COUT", "low", "tt_025C_1v80"): low_tt,
            ("COUT", "high", "ss_100C_1v60"): high_ss, ("COUT", "high", "tt_025C_1v80"): high_tt}


def fitted(tmp_path, values):
    path = tmp_path / "values.csv"
    path.write_text(rows(values))
    return levels.fit(levels.measured(path, "swing_axa3", ("COUT",)), ("COUT",), SUPPLIES)["COUT"]


# ----------------------------------------------------------------------------
# Lines
# ----------------------------------------------------------------------------

def above(low):
    return (low[0], round(low[1] + 0.0001, 4))


def test_cout_low_by_hand():
    # (0.825359 - 0.773465) / 0.2 = 0.25947 V/V, 0.773465 - 1.6 * 0.25947 = 0.358313 V
    found = levels.measured(VALUES, "swing_axa3", OUTPUTS)
    low, high = levels.fit(found, OUTPUTS, SUPPLIES)["COUT"]
    assert low == (0.2595, 0.3583)
    assert levels.text(low) == "0.2595*vdd + 0.3583"
    assert levels.value(low, 1.8) == pytest.approx(0.825359, abs=1e-4)
    assert levels.value(low, 1.6) == pytest.approx(0.773465, abs=1e-4)


@pytest.mark.parametrize("output", OUTPUTS)
def test_high_under_its_low_takes_the_low(output):
    found = levels.measured(VALUES, "swing_axa3", OUTPUTS)
    low, high = levels.fit(found, OUTPUTS, SUPPLIES)[output]
    assert found[output, "high", "tt_025C_1v80"] < found[output, "low", "tt_025C_1v80"]
    assert high == above(low)


def test_window_of_zero_is_closed_and_just_over_it_is_not(tmp_path):
    low, high = fitted(tmp_path, window(0.80, 0.85, 0.80, 0.85))
    assert low == (0.25, 0.4) and high == above(low)
    low, high = fitted(tmp_path, window(0.80, 0.85, 0.8001, 0.8501))
    assert low == (0.25, 0.4) and high == (0.25, 0.4001)
    low, high = fitted(tmp_path, window(0.80, 0.85, 0.81, 0.87))
    assert high == (0.3, 0.33)
    low, high = fitted(tmp_path, window(0.80, 0.85, 0.7999, 0.87))
    assert high == above(low)
    low, high = fitted(tmp_path, window(0.80, 0.85, 0.81, 0.8499))
    assert high == above(low)


def test_lines_that_cross_before_the_fastest_corner(tmp_path):
    # lows rise 0.3 V per volt to 0.905 V at 1.95 V; highs from 0.835 V at ss
    # to 0.8751 V at tt reach 0.90515 V there, and to 0.8749 V only 0.90485 V
    low, high = fitted(tmp_path, window(0.80, 0.86, 0.835, 0.8751))
    assert high != above(low)
    low, high = fitted(tmp_path, window(0.80, 0.86, 0.835, 0.8749))
    assert high == above(low)
    # a window of 0.04 V at ss and 0.035 V at tt meets only at 3.2 V
    low, high = fitted(tmp_path, window(0.80, 0.85, 0.84, 0.885))
    assert high == (0.225, 0.48)


# ----------------------------------------------------------------------------
# Refused input
# ----------------------------------------------------------------------------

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
    path.write_text("pair 000 001 COUT 0 0\n")
    with pytest.raises(LevelsError, match="not signoff's values.csv"):
        levels.measured(path, "swing_axa3", OUTPUTS)
    with pytest.raises(LevelsError, match="No such file"):
        levels.measured(tmp_path / "none.csv", "swing_axa3", OUTPUTS)


@pytest.mark.parametrize("pair", ['["0.25*vdd + 0.4"]', '["0.25 vdd", "0.25*vdd + 0.4"]',
                                  '"0.25*vdd + 0.4"'])
def test_garbled_configuration_fails_by_name(tmp_path, pair):
    path = tmp_path / "cells.toml"
    path.write_text(f'[[cell]]\nname = "ha_fa_axa3_1"\nlevels = {{COUT = {pair}}}\n')
    with pytest.raises(LevelsError, match="levels of COUT"):
        levels.configured(path, "ha_fa_axa3_1")


# ----------------------------------------------------------------------------
# The configuration against the bench
# ----------------------------------------------------------------------------

def test_a_changed_level_is_reported():
    found = levels.fit(levels.measured(VALUES, "swing_axa3", OUTPUTS), OUTPUTS, SUPPLIES)
    config = dict(found)
    config["COUT"] = ((0.2595, 0.3582), found["COUT"][1])
    problems = levels.check(found, config, "ha_fa_axa3_1")
    assert problems == ["ha_fa_axa3_1: levels of COUT are [0.2595*vdd + 0.3582, "
                        "0.2595*vdd + 0.3584], the swing bench gives "
                        "[0.2595*vdd + 0.3583, 0.2595*vdd + 0.3584]"]
    del config["SUM"]
    assert "the configuration has no levels of SUM" in levels.check(found, config,
                                                                     "ha_fa_axa3_1")[1]


def test_configuration_holds_the_levels_of_the_case_run(capsys):
    # the case file is the swing bench's run on the extraction that the
    # configuration's levels were written from; make test checks the levels
    # against the run of that commit after signoff
    assert levels.main(["ha_fa_axa3_1", "--values", str(VALUES), "--check", str(CONFIG),
                        "--limits", str(ROOT / "signoff" / "cells.limits.toml")]) == 0
    assert "holds the swing bench's levels" in capsys.readouterr().out
