# ----------------------------------------------------------------------------
# test_between.py  Liberty tables between load points against ngspice
# ----------------------------------------------------------------------------

import os
import subprocess
from pathlib import Path

import pytest

from hazel_ring import between, liberty_reader, truth
from hazel_ring.between import ALLOW_PS, ALLOW_SHARE, GRID_PS, BetweenError
from hazel_ring.charz import models
from hazel_ring.charz import run as runs
from hazel_ring.charz.deck import RAMP
from hazel_ring.corners import corners

ROOT     = Path(__file__).resolve().parent.parent
FIXTURES = ROOT / "tests" / "fixtures" / "between"
CHARZ    = ROOT / "tests" / "cases" / "charz"
LOGIC    = truth.read(ROOT / "cells" / "truth.toml")
TYPICAL  = "tt_025C_1v80"

TABLE = """
            {kind} ("t") {{
                index_1("0.1, 0.5, 1.0");
                index_2("0.001, 0.004");
                values("{a}, {b}", "{c}, {d}", "{e}, {f}");
            }}"""


def inverter_liberty(rise=(0.010, 0.040, 0.020, 0.060, 0.030, 0.090), scale=None,
                     skip=(), extra=""):
    """A small Liberty of ha_inv_1; cell_rise holds rise, every other table 10 times it."""
    scale = scale or {"cell_rise": 1, "cell_fall": 10, "rise_transition": 100,
                      "fall_transition": 1000}
    tables = []
    for kind, factor in scale.items():
        if kind in skip:
            continue
        values = dict(zip("abcdef", (f"{value * factor:.6g}" for value in rise)))
        tables.append(TABLE.format(kind=kind, **values))
    return f"""library ("test") {{
    cell ("ha_inv_1") {{
        pin ("A") {{ direction : "input"; }}
        pin ("Y") {{
            direction : "output";
            timing () {{
                related_pin : "A";
                timing_sense : "negative_unate";{''.join(tables)}
            }}{extra}
        }}
    }}
}}
"""


def read(tmp_path, text):
    path = tmp_path / "test.lib"
    path.write_text(text)
    return liberty_reader.read(path)


# ----------------------------------------------------------------------------
# Points and limits
# ----------------------------------------------------------------------------

def test_points_at_a_third_and_the_middle_of_each_load_segment():
    found = between.points([0.01, 0.1, 0.5, 1.0, 1.5], [0.001, 0.004, 0.013])
    loads = [0.002, 0.0025, 0.007, 0.0085]
    assert found == [(slew, load) for slew in (0.5, 1.0, 1.5) for load in loads]


def test_points_refuse_too_small_an_index():
    with pytest.raises(BetweenError):
        between.points([0.1, 0.2], [0.001, 0.004])
    with pytest.raises(BetweenError):
        between.points([0.1, 0.2, 0.3], [0.001])


@pytest.mark.parametrize("ngspice, past", [
    (400.0, ALLOW_SHARE * 400.0),        # the share binds on a long delay
    (10.0, ALLOW_PS),                    # 2 ps binds on a short one
    (-30.0, ALLOW_PS),                   # and on a negative delay, by its size
])
def test_allowance_just_past_each_limit(ngspice, past):
    assert between.allowance(ngspice) == pytest.approx(past)
    for gap, inside in ((past * 0.99, True), (past * 1.01, False)):
        for sign in (1, -1):
            assert (abs(sign * gap) / between.allowance(ngspice) <= 1) == inside


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def fake_results(delays, output="Y"):
    """One unit result per side state, at one point, with the slew set to 10 times the delay."""
    point = (1.0, 0.0025)
    return point, [{point: {(output, edge): {"delay": delay, "slew": 10 * delay}
                            for edge in ("rise", "fall")}} for delay in delays]


@pytest.mark.parametrize("delays", [(0.1, 0.3), (0.3, 0.1)])
def test_slowest_side_state_in_either_order(delays):
    point, results = fake_results(delays)
    chosen = between.slowest(results, "Y", "rise", point)
    assert chosen == {"delay": 0.3, "slew": 3.0}


def test_slowest_tie_goes_to_the_first_state():
    point, results = fake_results((0.2, 0.2))
    results[1][point][("Y", "rise")]["slew"] = 99.0
    assert between.slowest(results, "Y", "rise", point)["slew"] == 2.0


def test_slowest_refuses_no_state():
    with pytest.raises(BetweenError):
        between.slowest([], "Y", "rise", (1.0, 0.001))


def test_compare_by_hand_at_the_middle_of_a_cell(tmp_path):
    # cell_rise at (0.75 ns, 2.5 fF) lies midway between its four neighbours:
    # (0.020 + 0.060 + 0.030 + 0.090) / 4 = 0.050 ns. The other tables are
    # 10, 100 and 1000 times as large, so a swapped edge or kind shows.
    library = read(tmp_path, inverter_liberty())
    groups, states = between.matched(library, LOGIC["ha_inv_1"])
    point = (0.75, 0.0025)
    figures = {("Y", "rise"): {"delay": 0.048, "slew": 4.0},
               ("Y", "fall"): {"delay": 0.5, "slew": 50.0}}
    rows = between.compare(LOGIC["ha_inv_1"], groups, states, {("A", ()): {point: figures}},
                           [point])
    found = {(row["edge"], row["kind"]): row for row in rows}
    assert found[("rise", "delay")]["liberty_ps"] == pytest.approx(50.0)
    assert found[("rise", "delay")]["gap_ps"] == pytest.approx(2.0)
    assert found[("rise", "delay")]["share"] == pytest.approx(2.0 / (ALLOW_SHARE * 48.0))
    assert found[("fall", "delay")]["liberty_ps"] == pytest.approx(500.0)
    assert found[("rise", "slew")]["liberty_ps"] == pytest.approx(5000.0)
    assert found[("fall", "slew")]["liberty_ps"] == pytest.approx(50000.0)
    assert found[("rise", "slew")]["gap_ps"] == pytest.approx(1000.0)
    assert found[("fall", "slew")]["gap_ps"] == pytest.approx(0.0)


@pytest.mark.parametrize("shares", [(0.5, 1.2), (1.2, 0.5)])
def test_worst_row_in_either_order(shares):
    rows = [{"share": share} for share in shares]
    assert between.worst(rows)["share"] == 1.2


def test_worst_refuses_no_row():
    with pytest.raises(BetweenError):
        between.worst([])


@pytest.mark.parametrize("gap, refused", [(GRID_PS * 0.99, False), (GRID_PS * 1.01, True)])
def test_grid_check_just_past_its_bound(gap, refused):
    row = {"cell": "ha_inv_1", "pin": "A", "output": "Y", "edge": "rise", "kind": "delay",
           "slew_ns": 1.5, "load_pf": 0.01, "ngspice_ps": 20.0, "liberty_ps": 20.0 + gap,
           "gap_ps": gap}
    if refused:
        with pytest.raises(BetweenError, match="not the characteriser's"):
            between.grid_check([row])
    else:
        between.grid_check([row])


# ----------------------------------------------------------------------------
# Liberty that does not fit
# ----------------------------------------------------------------------------

def test_a_missing_table_is_refused(tmp_path):
    library = read(tmp_path, inverter_liberty(skip=("fall_transition",)))
    with pytest.raises(BetweenError, match="0 fall_transition"):
        between.matched(library, LOGIC["ha_inv_1"])


def test_a_timing_group_the_truth_table_lacks_is_refused(tmp_path):
    extra = """
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
            }"""
    library = read(tmp_path, inverter_liberty(extra=extra))
    with pytest.raises(BetweenError):
        between.matched(library, LOGIC["ha_inv_1"])


def test_a_cell_without_its_timing_group_is_refused(tmp_path):
    library = read(tmp_path, inverter_liberty().replace("ha_inv_1", "ha_fa_bxfa_1"))
    with pytest.raises(BetweenError, match="not in Liberty"):
        between.matched(library, LOGIC["ha_fa_bxfa_1"])


def test_a_missing_cell_is_refused(tmp_path):
    library = read(tmp_path, inverter_liberty())
    with pytest.raises(BetweenError, match="no cell ha_fa_ema_1"):
        between.matched(library, LOGIC["ha_fa_ema_1"])


def test_tables_on_different_indexes_are_refused(tmp_path):
    text = inverter_liberty().replace('index_2("0.001, 0.004")', 'index_2("0.001, 0.005")', 1)
    library = read(tmp_path, text)
    with pytest.raises(BetweenError, match="2 different indexes"):
        between.matched(library, LOGIC["ha_inv_1"])


def test_a_garbled_table_is_refused(tmp_path):
    library = read(tmp_path, inverter_liberty().replace("0.06", "0.0x6", 1))
    with pytest.raises(liberty_reader.LibertyError):
        between.matched(library, LOGIC["ha_inv_1"])


# ----------------------------------------------------------------------------
# Models from the sign-off header
# ----------------------------------------------------------------------------

def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    return root


def header(tmp_path, drop=None):
    text = (FIXTURES / "header_tt.spice").read_text().replace("{pdk}", kit())
    if drop:
        text = "\n".join(line for line in text.splitlines() if drop not in line)
    path = tmp_path / "header.spice"
    path.write_text(text)
    return path


def extracted(cell):
    path = ROOT / "build" / "extracted" / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing; `make extract` writes it before pytest runs")
    return path


def test_header_models_hold_only_the_used_fets(tmp_path):
    used = {"sky130_fd_pr__nfet_01v8": 1, "sky130_fd_pr__pfet_01v8_hvt": 1}
    out = between.header_models(header(tmp_path), "tt", used, tmp_path / "models.spice")
    assert models.held(out) == set(used)
    text = out.read_text()
    assert "models_fet.spice" not in text and ".temp" not in text
    assert text.count(".subckt") == 2
    assert "parameters_fet_tt.spice" in text


def test_header_without_the_fet_models_is_refused(tmp_path):
    with pytest.raises(BetweenError, match="no include of models_fet"):
        between.header_models(header(tmp_path, drop="models_fet"), "tt",
                              {"sky130_fd_pr__nfet_01v8": 1}, tmp_path / "models.spice")


def test_header_models_refuse_an_unknown_device(tmp_path):
    with pytest.raises(models.ModelError, match="no device nokit_fet"):
        between.header_models(header(tmp_path), "tt", {"nokit_fet": 1},
                              tmp_path / "models.spice")


def test_a_missing_header_is_refused(tmp_path):
    with pytest.raises(BetweenError, match="sign-off header"):
        between.header_models(tmp_path / "none.spice", "tt", {}, tmp_path / "models.spice")


# ----------------------------------------------------------------------------
# The run's environment
# ----------------------------------------------------------------------------

RUN = {"SIGNOFF_CORNER": TYPICAL, "SIGNOFF_NETLIST": "cells.spice",
       "SIGNOFF_HEADER": "header.spice", "SIGNOFF_DIR": ".", "SIGNOFF_PROCESS": "tt",
       "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "25"}


@pytest.mark.parametrize("change, message", [
    ({"SIGNOFF_HEADER": ""}, "SIGNOFF_HEADER not set"),
    ({"SIGNOFF_CORNER": "nokit_corner"}, "unknown corner"),
    ({"SIGNOFF_PROCESS": "ss"}, "not that of tt_025C_1v80"),
    ({"SIGNOFF_VDD": "1.6"}, "not that of tt_025C_1v80"),
    ({"SIGNOFF_TEMP": "twenty"}, "not that of tt_025C_1v80"),
])
def test_environment_refuses_a_run_that_does_not_fit(monkeypatch, change, message):
    for name, value in {**RUN, **change}.items():
        monkeypatch.setenv(name, value)
    with pytest.raises(BetweenError, match=message):
        between.environment(corners())


def test_environment_of_a_fitting_run(monkeypatch):
    for name, value in RUN.items():
        monkeypatch.setenv(name, value)
    assert between.environment(corners())["corner"]["name"] == TYPICAL


def test_command_fails_on_a_garbled_liberty(tmp_path, monkeypatch):
    for name, value in {**RUN, "SIGNOFF_DIR": str(tmp_path)}.items():
        monkeypatch.setenv(name, value)
    (tmp_path / "bad.lib").write_text('library ("x") { cell ("ha_inv_1") {')
    assert between.main(["ha_inv_1", "--lib", str(tmp_path / "bad.lib")]) == 1


# ----------------------------------------------------------------------------
# One run against a second simulation and the built Liberty
# ----------------------------------------------------------------------------

def built_liberty():
    path = ROOT / "build" / "lib" / f"hazel_ring__{TYPICAL}.lib"
    if not path.is_file():
        pytest.fail(f"{path} is missing; `make lib` writes it before pytest runs")
    return liberty_reader.read(path)


def test_inverter_between_load_points_against_a_plain_deck(tmp_path):
    # The run checks itself at a grid point against the characteriser's table;
    # here one point between loads is simulated again in a plain deck at a 1 ps step.
    library = built_liberty()
    loads = liberty_reader.grid(library, "ha_inv_1")[1]
    rows, _ = between.run(LOGIC["ha_inv_1"], corners()[TYPICAL], library,
                          extracted("ha_inv_1"), header(tmp_path), tmp_path / "run")
    slew = max(row["slew_ns"] for row in rows)
    load = min({row["load_pf"] for row in rows}, key=lambda value: abs(value - 0.015))
    found = {(row["edge"], row["kind"]): row for row in rows
             if row["slew_ns"] == slew and row["load_pf"] == load}
    assert len(rows) == 3 * 2 * (len(loads) - 1) * 4 and len(found) == 4
    assert load not in loads

    ramp = slew / RAMP
    deck = (CHARZ / "inv_single.sp").read_text().format(
        models=Path(kit()) / models.LIBRARY, netlist=extracted("ha_inv_1"),
        rise_end=f"{1 + ramp:.7g}", fall_end=f"{10 + ramp:.7g}", load=load)
    (tmp_path / "single.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text(runs.SPICEINIT)
    done = subprocess.run(["ngspice", "-b", "single.sp"], cwd=tmp_path, capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    plain = {}
    for line in done.stdout.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] in ("fall_delay", "rise_slew") and words[1] == "=":
            plain[words[0]] = float(words[2]) * 1e12
    assert set(plain) == {"fall_delay", "rise_slew"}, done.stdout[-2000:]
    assert found[("fall", "delay")]["ngspice_ps"] == pytest.approx(
        plain["fall_delay"], abs=max(0.01 * abs(plain["fall_delay"]), 0.5))
    assert found[("rise", "slew")]["ngspice_ps"] == pytest.approx(plain["rise_slew"], rel=0.01)
