# ----------------------------------------------------------------------------
# test_drive.py  Liberty arc against the inverter-driven testbench
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from hazel_ring import drive, liberty_reader, rings
from hazel_ring.charz.deck import DeckError
from hazel_ring.charz.measure import MeasureError
from hazel_ring.drive import DriveError

ROOT    = Path(__file__).resolve().parent.parent
CASES   = ROOT / "tests" / "cases" / "drive"
LIBRARY = CASES / "tt.lib"
NETLIST = str(CASES / "{cell}.spice")
TYPICAL = "tt_025C_1v80"
CORNER  = {"name": TYPICAL, "process": "tt", "vdd": 1.8, "temp": 25}


def case_bench():
    arc = drive.liberty_arc(LIBRARY, TYPICAL)
    return arc, drive.bench(arc, NETLIST, "models.spice", CORNER)


def log(built, figures):
    """ngspice result lines of (kind, edge) -> ns."""
    return "\n".join(f"{built.measures[key]:<20}=  {value * 1e-9:e}"
                     for key, value in figures.items())


FIGURES = {("delay", "rise"): 0.190, ("slew", "rise"): 0.085,
           ("delay", "fall"): 0.400, ("slew", "fall"): 0.020}


# ----------------------------------------------------------------------------
# Lookup by hand
# ----------------------------------------------------------------------------

def test_lookup_by_hand():
    # Case tables of A to COUT when !B&CIN, slews 0.02 and 0.15 ns, loads 5 and 15 fF:
    #   cell_rise  0.10 0.20 / 0.16 0.30     cell_fall  0.30 0.40 / 0.36 0.50
    # ha_inv_1 A is 2.5 fF rising and 2.0 fF falling, beside the 8.8 fF capacitor.
    #   rise  slew 0.085 midway, load 11.3 fF at 0.63 of the load step
    #         0.10 + 0.10 * 0.63 = 0.163, 0.16 + 0.14 * 0.63 = 0.2482, mean 0.2056
    #   fall  slew 0.020 on the first row, load 10.8 fF at 0.58
    #         0.30 + 0.10 * 0.58 = 0.358
    arc, built = case_bench()
    rise, fall = drive.rows(arc, built, log(built, FIGURES))
    assert (rise.edge, rise.out, rise.table) == ("rise", "rise", "cell_rise")
    assert (fall.edge, fall.out, fall.table) == ("fall", "fall", "cell_fall")
    assert rise.load == pytest.approx(0.0113)
    assert rise.liberty == pytest.approx(0.2056, rel=1e-9)
    assert fall.liberty == pytest.approx(0.358, rel=1e-9)
    assert rise.difference == pytest.approx(0.0156, rel=1e-9)
    assert rise.percent == pytest.approx(0.0156 / 0.190 * 100, rel=1e-9)
    assert fall.percent == pytest.approx(-0.042 / 0.400 * 100, rel=1e-9)


@pytest.mark.parametrize("slew, load, inside", [
    (0.15,   0.0088, True),         # last slew
    (0.1501, 0.0088, False),        # just past it
    (0.0199, 0.0088, False),        # just under the first slew
    (0.085,  0.0124, True),         # under the last load, 12.4 + 2.5 fF
    (0.085,  0.0126, False),        # just past it
])
def test_point_past_the_grid_is_refused(slew, load, inside):
    arc, built = case_bench()
    text = log(built, {**FIGURES, ("slew", "rise"): slew})
    if inside:
        drive.rows(arc, built, text, load)
        return
    with pytest.raises(DriveError, match="cell_rise at slew .* lies past the table's grid"):
        drive.rows(arc, built, text, load)


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def test_failed_measurement_is_named():
    arc, built = case_bench()
    name = built.measures[("delay", "rise")]
    text = log(built, FIGURES).replace(
        f"{name:<20}", f"Error: measure  {name}  trig(TARG) : out of interval\n"
        f" meas tran {name} trig v(pin) val=0.9 rise=1 failed!\n#")
    with pytest.raises(MeasureError, match="ha_fa_axa3_1 at tt_025C_1v80, "
                                           "delay A rise to COUT rise: ngspice reports"):
        drive.rows(arc, built, text)


def test_missing_measurement_is_named():
    arc, built = case_bench()
    figures = dict(FIGURES)
    del figures[("slew", "fall")]
    with pytest.raises(MeasureError, match="slew of A fall: no result"):
        drive.rows(arc, built, log(built, figures))


def test_bench_wiring():
    _, built = case_bench()
    lines = built.text.splitlines()
    instances = {line.split()[0]: line.split()[1:] for line in lines if line.startswith("x")}
    assert instances["xdrive"] == ["in", "0", "0", "vdd", "vdd", "pin", "ha_inv_1"]
    assert instances["xcell"] == ["pin", "0", "hi", "0", "0", "vdd", "vdd", "out", "sum",
                                  "ha_fa_axa3_1"]
    assert instances["xload"] == ["out", "0", "0", "vdd", "vdd", "load_y", "ha_inv_1"]
    assert "cload out 0 8.8e-15" in lines
    assert "set num_threads=1" in lines
    assert sum(line.startswith("tran ") for line in lines) == 1


@pytest.mark.parametrize("cell, old, new, words", [
    ("ha_fa_axa3_1", " CIN VGND", " VGND", "ports A B VGND VNB VPB VPWR COUT SUM, this testbench"),
    ("ha_inv_1", " Y\n", " Y KAPWR\n", "ha_inv_1 has ports A VGND VNB VPB VPWR Y KAPWR"),
    ("ha_inv_1", ".subckt ha_inv_1", ".subckt ha_inv_2", "no .subckt ha_inv_1"),
])
def test_netlist_of_other_ports_is_refused(tmp_path, cell, old, new, words):
    for name in (drive.CELL, drive.DRIVER.cell):
        text = (CASES / f"{name}.spice").read_text()
        if name == cell:
            assert old in text
            text = text.replace(old, new, 1)
        (tmp_path / f"{name}.spice").write_text(text)
    arc = drive.liberty_arc(LIBRARY, TYPICAL)
    with pytest.raises((DriveError, DeckError), match=words):
        drive.bench(arc, str(tmp_path / "{cell}.spice"), "models.spice", CORNER)


# ----------------------------------------------------------------------------
# Refused Liberty
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("old, new, error, words", [
    ('when : "!B&CIN"', 'when : "!B&!CIN"', DriveError,
     "0 timing groups of ha_fa_axa3_1 A to COUT when !B&CIN"),
    ('when : "B&!CIN"', 'when : "CIN&!B"', DriveError, "2 timing groups"),
    ('cell ("ha_fa_axa3_1")', 'cell ("ha_fa_axa3r_1")', DriveError, "no cell ha_fa_axa3_1"),
    ('pin ("COUT")', 'pin ("CO")', DriveError, "has no output pin COUT"),
    ('"positive_unate";\n                timing_type : "combinational";\n'
     '                when : "!B&CIN"',
     '"non_unate";\n                timing_type : "combinational";\n'
     '                when : "!B&CIN"', DriveError, "is non_unate"),
    ('"0.36, 0.50"', '"0.36, 0.50");\n                }\n'
     '                cell_fall ("delay_2x2") {\n                    values ("1, 2", \\\n'
     '                            "3, 4"', DriveError, "2 cell_fall tables"),
    ('"tt_025C_1v80"', '"ss_100C_1v60"', DriveError, "a library of ss_100C_1v60"),
    ('cell ("ha_inv_1")', 'cell ("ha_inv_2")', rings.RingError, "no cell ha_inv_1"),
    ('"0.30, 0.40"', '"0.30, x"', rings.RingError, "bad number"),
])
def test_wrong_liberty_fails_by_name(tmp_path, old, new, error, words):
    text = LIBRARY.read_text()
    assert old in text
    path = tmp_path / "tt.lib"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(error, match=words):
        drive.liberty_arc(path, TYPICAL)


def test_garbled_liberty_fails_by_name():
    with pytest.raises(liberty_reader.LibertyError, match=r"garbled\.lib:\d+: .* not closed"):
        drive.liberty_arc(CASES / "garbled.lib", TYPICAL)


def test_missing_liberty_fails_by_name(tmp_path, capsys):
    status = drive.main(["--lib", str(tmp_path / "absent.lib"), "--netlist", NETLIST,
                         "--out", str(tmp_path / "out")])
    assert status == 1
    assert "absent.lib" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# The built Liberty against the testbench
# ----------------------------------------------------------------------------

def built(path, target):
    path = ROOT / path
    if not path.is_file():
        pytest.fail(f"{path} is missing; `make {target}` writes it before pytest runs")
    return path


def test_built_liberty_against_the_testbench(tmp_path, monkeypatch, capsys):
    # A swapped edge would read cell_fall for a rising COUT, about twice cell_rise
    # at this point, which the ratio bound catches.
    monkeypatch.chdir(ROOT)
    library = built(f"build/lib/hazel_ring__{TYPICAL}.lib", "lib")
    built(f"build/extracted/{drive.CELL}.spice", "extract")
    built(f"build/extracted/{drive.DRIVER.cell}.spice", "extract")
    built(f"build/models/{TYPICAL}.spice", "charz")
    status = drive.main(["--lib", str(library), "--netlist", "build/extracted/{cell}.spice",
                         "--models", "build/models", "--out", str(tmp_path)])
    printed = capsys.readouterr()
    assert status == 0, printed.err

    table = [line.split(", ") for line in printed.out.splitlines()[2:]]
    assert [row[:2] for row in table] == [["rise", "rise"], ["fall", "fall"]]
    arc = drive.liberty_arc(library, TYPICAL)
    for edge, _, slew, load, bench, liberty, _, _ in table:
        assert 0.67 < float(liberty) / float(bench) < 1.5, edge
        expected, _ = arc.delay[edge].at(float(slew) / 1e3, float(load) / 1e3)
        assert float(liberty) == pytest.approx(expected * 1e3, abs=0.5)
