# ----------------------------------------------------------------------------
# test_libdiff.py  Delay and slew differences between two libraries
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from hazel_ring import libdiff, liberty_reader

ROOT    = Path(__file__).resolve().parent.parent
CASES   = ROOT / "tests" / "cases" / "libdiff"
OLD     = CASES / "old.lib"
NEW     = CASES / "new.lib"


def largest(old, new, cells=None):
    compared = libdiff.differences(liberty_reader.read(old), liberty_reader.read(new), cells)
    return compared, libdiff.largest(compared)


def where(point):
    return point.arc.cell, point.table, point.index_1, point.index_2


def reversed_cells(path, tmp_path):
    text = path.read_text()
    first = text.index('    cell ("ha_inv_1")')
    second = text.index('    cell ("ha_buf_1")')
    end = text.rindex("}")
    out = tmp_path / f"reversed_{path.name}"
    out.write_text(text[:first] + text[second:end] + text[first:second] + text[end:])
    return out


# ----------------------------------------------------------------------------
# Largest differences
# ----------------------------------------------------------------------------

def test_largest_against_a_hand_calculation():
    compared, found = largest(OLD, NEW)
    assert len(compared) == 8 and all(len(table.points) == 4 for table in compared)

    # Inverter rise 120 to 150 ps is the largest step, buffer fall 10 to 15 ps
    # the largest ratio. Inverter fall (70 to 80 ps) comes second in both.
    assert found["delay_ps"].ps == pytest.approx(30.0)
    assert where(found["delay_ps"]) == ("ha_inv_1", "cell_rise", 0.15, 0.012)
    assert found["delay_percent"].percent == pytest.approx(50.0)
    assert where(found["delay_percent"]) == ("ha_buf_1", "cell_fall", 0.05, 0.004)

    # Buffer rise slew 80 to 100 ps, inverter fall slew 40 to 52 ps
    assert found["slew_ps"].ps == pytest.approx(20.0)
    assert where(found["slew_ps"]) == ("ha_buf_1", "rise_transition", 0.15, 0.012)
    assert found["slew_percent"].percent == pytest.approx(30.0)
    assert where(found["slew_percent"]) == ("ha_inv_1", "fall_transition", 0.05, 0.012)
    assert found["slew_percent"].arc.timing_sense == "negative_unate"


def test_cells_in_either_order_give_the_same_largest(tmp_path):
    _, forward = largest(OLD, NEW)
    _, backward = largest(reversed_cells(OLD, tmp_path), reversed_cells(NEW, tmp_path))
    for figure in ("delay_ps", "delay_percent", "slew_ps", "slew_percent"):
        assert where(backward[figure]) == where(forward[figure])


def test_ties_go_to_the_first_point():
    _, found = largest(OLD, OLD)
    assert found["delay_ps"].ps == 0.0
    assert where(found["delay_ps"]) == ("ha_inv_1", "cell_rise", 0.05, 0.004)
    assert where(found["slew_percent"]) == ("ha_inv_1", "rise_transition", 0.05, 0.004)


# ----------------------------------------------------------------------------
# Grids
# ----------------------------------------------------------------------------

def test_different_grids_compared_at_shared_points():
    compared, found = largest(OLD, CASES / "grid.lib", ["ha_inv_1"])
    assert [len(table.points) for table in compared] == [2, 2, 2, 2]
    assert found["delay_ps"].ps == pytest.approx(8.0)
    assert where(found["delay_ps"]) == ("ha_inv_1", "cell_rise", 0.15, 0.004)
    assert found["slew_percent"].percent == pytest.approx(15.0)
    assert where(found["slew_percent"]) == ("ha_inv_1", "fall_transition", 0.05, 0.004)


@pytest.mark.parametrize("offset, count", [(0.99e-9, 2), (1.01e-9, 1)])
def test_shared_index_tolerance(offset, count):
    assert len(libdiff.shared([0.05, 0.15], [0.05, 0.15 * (1 + offset)])) == count


def test_no_shared_points_fails(tmp_path):
    path = tmp_path / "moved.lib"
    path.write_text(NEW.read_text().replace('index_2("0.004, 0.012")',
                                            'index_2("0.005, 0.010")', 1))
    with pytest.raises(libdiff.LibdiffError,
                       match="cell_rise of ha_inv_1 pin Y related A negative_unate shares no"):
        largest(OLD, path)


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("old, new", [(OLD, CASES / "missing_timing.lib"),
                                      (CASES / "missing_timing.lib", OLD)])
def test_missing_timing_group_fails(old, new):
    with pytest.raises(libdiff.LibdiffError, match="timing group ha_buf_1 pin Y related A "
                                                   "positive_unate is missing from"):
        largest(old, new)


def test_command_line_report(capsys):
    assert libdiff.main([str(OLD), str(NEW)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 5
    assert lines[0].split()[:3] == ["delay", "ps", "30.000"]
    assert lines[0].endswith("ha_inv_1 pin Y related A negative_unate cell_rise "
                             "at (0.15, 0.012), 120.000 ps to 150.000 ps")
    assert lines[4] == "compared 32 points in 8 tables of 2 timing groups in 2 cells"


@pytest.mark.parametrize("name, message", [("absent.lib", "No such file"),
                                           ("garbled.lib", "string not closed")])
def test_command_line_bad_input_fails(capsys, name, message):
    assert libdiff.main([str(OLD), str(CASES / name)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("libdiff:") and message in error
