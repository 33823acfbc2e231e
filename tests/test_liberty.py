# ----------------------------------------------------------------------------
# test_liberty.py  Liberty writer and the comparison with kit cells
# ----------------------------------------------------------------------------

import json
from pathlib import Path

import pytest

from hazel_ring import compare, liberty, liberty_reader, truth
from hazel_ring.charz import run as runs

ROOT    = Path(__file__).resolve().parent.parent
CASES   = ROOT / "tests" / "cases" / "compare"
LOGIC   = truth.read(ROOT / "cells" / "truth.toml")
CORNER  = {"name": "tt_025C_1v80", "process": "tt", "vdd": 1.8, "temp": 25}


# ----------------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------------

def arc(pin, output, state, delay):
    tables = {name: [[0.01, 0.02], [0.03, 0.04]] for name in runs.TABLES}
    tables["cell_rise"] = [[delay, delay], [delay, delay]]
    return dict(pin=pin, output=output, sense="positive_unate", state=state, **tables)


def bxfa_result():
    return {
        "cell": "ha_fa_bxfa_1", "corner": CORNER["name"], "vdd": 1.8, "temp": 25,
        "index_1": [0.01, 0.1], "index_2": [0.001, 0.01],
        "leakage_nw": {format(i, "03b"): 0.01 * (i + 1) for i in range(8)},
        "capacitance_pf": {pin: {"rise": 0.002, "fall": 0.003} for pin in ("A", "B", "CIN")},
        "arcs": [arc("A", "SUM", {"B": 0, "CIN": 0}, 0.05),
                 arc("A", "SUM", {"B": 1, "CIN": 0}, 0.07),
                 arc("B", "COUT", {"A": 0, "CIN": 0}, 0.04)],
    }


def write(tmp_path, result):
    folder = tmp_path / "charz" / "ha_fa_bxfa_1" / CORNER["name"]
    folder.mkdir(parents=True)
    (folder / "result.json").write_text(json.dumps(result))
    out = tmp_path / "lib" / "test.lib"
    liberty.write("test", CORNER, ["ha_fa_bxfa_1"], LOGIC, tmp_path / "charz",
                  {"ha_fa_bxfa_1": 4.14}, out)
    return liberty_reader.read(out)


def test_written_library_reads_back(tmp_path):
    library = write(tmp_path, bxfa_result())
    cell = library.named("cell", "ha_fa_bxfa_1")
    assert float(cell.attributes["area"]) == pytest.approx(4.14 * 2.72)
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(0.045)
    assert cell.named("pin", "SUM").attributes["function"] == "(A)"

    timing = cell.named("pin", "SUM").subgroups("timing")
    assert len(timing) == 1
    assert liberty_reader.table(timing[0].subgroups("cell_rise")[0]) == [[0.07, 0.07]] * 2
    assert not cell.named("pin", "CIN").subgroups("timing")
    assert float(cell.named("pin", "CIN").attributes["capacitance"]) == pytest.approx(0.0025)


def test_when_only_where_states_of_reduced_swing_are_left_out():
    logic = LOGIC["ha_fa_axa3_1"]
    kept = [arc("A", "COUT", {"B": 0, "CIN": 1}, 0.05)]
    assert liberty.timed_states(logic, "A", "COUT", "positive_unate", kept) == "!B&CIN"
    both = kept + [arc("A", "COUT", {"B": 1, "CIN": 0}, 0.07)]
    assert liberty.timed_states(logic, "A", "COUT", "positive_unate", both) is None
    ema = LOGIC["ha_fa_ema_1"]
    every = [arc("A", "COUT", state, 0.05) for output, state, sense in ema.arcs("A")
             if output == "COUT"]
    assert liberty.timed_states(ema, "A", "COUT", "positive_unate", every) is None


def test_writer_refuses_missing_results(tmp_path):
    with pytest.raises(liberty.LibertyWriteError, match="no characterisation"):
        liberty.write("test", CORNER, ["ha_fa_bxfa_1"], LOGIC, tmp_path, {"ha_fa_bxfa_1": 4.14},
                      tmp_path / "out.lib")


def test_writer_refuses_a_result_of_another_corner(tmp_path):
    result = dict(bxfa_result(), vdd=1.6)
    with pytest.raises(liberty.LibertyWriteError, match="characterised at 1.6 V"):
        write(tmp_path, result)


def test_writer_refuses_a_table_with_a_gap(tmp_path):
    result = bxfa_result()
    result["arcs"][0]["cell_fall"][1][1] = None
    with pytest.raises(liberty.LibertyWriteError, match="no value"):
        write(tmp_path, result)


def test_lef_width_and_height(tmp_path):
    path = tmp_path / "cell.lef"
    text = "MACRO ha_inv_1\n  SIZE 1.380 BY 2.720 ;\nEND ha_inv_1\n"
    path.write_text(text)
    assert liberty.lef_width(path, "ha_inv_1") == pytest.approx(1.38)
    path.write_text(text.replace("2.720", "2.730"))
    with pytest.raises(liberty.LibertyWriteError, match="2.73 um tall"):
        liberty.lef_width(path, "ha_inv_1")
    with pytest.raises(liberty.LibertyWriteError, match="no MACRO"):
        liberty.lef_width(path, "ha_fa_bxfa_1")


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def test_interpolation_against_a_hand_calculation():
    library = liberty_reader.read(CASES / "two_cells.lib")
    found = compare.figures(library, "ha_inv_1", slew=0.1, load=0.008)

    # Middle of both axes: rise (0.040 + 0.080 + 0.060 + 0.120) / 4 = 0.075 ns,
    # fall (0.030 + 0.050 + 0.070 + 0.090) / 4 = 0.060 ns, so the worst is the rise.
    assert found["worst_delay_ps"] == pytest.approx(75.0)
    assert found["input_capacitance_ff"] == pytest.approx(2.4)
    assert found["leakage_pw"] == pytest.approx(5.0)
    assert found["area_um2"] == pytest.approx(3.7536)

    # A quarter along each axis: 0.040 + 0.25 * 0.020 + 0.25 * 0.040 + 1/16 * 0.020
    near = compare.figures(library, "ha_inv_1", slew=0.075, load=0.006)
    assert near["worst_delay_ps"] == pytest.approx(1e3 * (0.040 + 0.005 + 0.010 + 0.00125))


ONE_PIN = '''pin ("A") {
            direction : "input";
            capacitance : 0.0024;
        }'''
TWO_PINS = ONE_PIN + '''
        pin ("B") {
            direction : "input";
            capacitance : 0.0031;
        }'''


def swap(text, first, second):
    return text.replace(first, "@").replace(second, first).replace("@", second)


def test_worst_delay_and_largest_pin_in_either_order(tmp_path):
    text = (CASES / "two_cells.lib").read_text()
    assert ONE_PIN in text
    two_pins = text.replace(ONE_PIN, TWO_PINS, 1)
    variants = [(text, 2.4), (swap(text, "cell_rise", "cell_fall"), 2.4),
                (two_pins, 3.1), (swap(two_pins, "0.0024", "0.0031"), 3.1)]
    for number, (variant, largest) in enumerate(variants):
        path = tmp_path / f"variant{number}.lib"
        path.write_text(variant)
        found = compare.figures(liberty_reader.read(path), "ha_inv_1", slew=0.1, load=0.008)
        assert found["worst_delay_ps"] == pytest.approx(75.0)
        assert found["input_capacitance_ff"] == pytest.approx(largest)


@pytest.mark.parametrize("slew, load", [(0.16, 0.008), (0.1, 0.0039), (0.04, 0.008)])
def test_interpolation_refuses_points_outside_the_grid(slew, load):
    library = liberty_reader.read(CASES / "two_cells.lib")
    with pytest.raises(compare.CompareError, match="outside the table"):
        compare.figures(library, "ha_inv_1", slew=slew, load=load)


def test_comparison_refuses_a_cell_without_figures():
    library = liberty_reader.read(CASES / "two_cells.lib")
    with pytest.raises(compare.CompareError, match="no cell_leakage_power"):
        compare.figures(library, "no_leakage", slew=0.1, load=0.008)
    with pytest.raises(compare.CompareError, match="no cell nokit_inv_1"):
        compare.figures(library, "nokit_inv_1")
