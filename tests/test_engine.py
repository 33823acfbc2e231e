# ----------------------------------------------------------------------------
# test_engine.py  Layout engine: width, search, determinism, access
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
from pathlib import Path

import pytest
from ortools.sat.python import cp_model

from hazel_ring.engine import grid as g
from hazel_ring.engine import rules
from hazel_ring.engine.__main__ import main
from hazel_ring.engine.model import CellModel, Limits
from hazel_ring.engine.netlist import fold, read_cdl
from hazel_ring.engine.search import (WidthError, find_width, greedy_placement, greedy_strips,
                                      least_strips, search, width_sites)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "engine"
LIMITS = Limits(30, 10, 5)


def load(path):
    return fold(read_cdl(path), g.NDIFF_MAX * 0.005, g.PDIFF_MAX * 0.005)


# ----------------------------------------------------------------------------
# Width
# ----------------------------------------------------------------------------

def test_least_width_formula():
    # 0.84 + 0.42 N + 0.63 (T - 1) um
    assert g.least_width_um(1, 1) == pytest.approx(1.26)
    assert g.least_width_um(4, 2) == pytest.approx(3.15)
    assert g.least_width_um(14, 2) == pytest.approx(7.35)

    cell = load(CASES / "two_buffers.cdl")
    n_row = [d for d in cell.devices if d.kind == "n"]
    assert greedy_strips(n_row) == 2
    assert width_sites(cell, greedy_strips) == 7          # 3.15 um in 0.46 um sites


def placement_status(cell, width):
    model = CellModel(cell, width, routing=False)
    return model.solver(10).Solve(model.m)


def test_break_one_column_short_is_infeasible():
    cell = load(CASES / "pass_pair.cdl")

    # seven contact columns leave room for a break of two columns only
    narrow = 420
    wide = 462
    assert len(g.Grid(narrow).contact_columns) == 7
    assert placement_status(cell, narrow) == cp_model.INFEASIBLE
    assert placement_status(cell, wide) in (cp_model.OPTIMAL, cp_model.FEASIBLE)


# ----------------------------------------------------------------------------
# Gate contacts and shared contacts
# ----------------------------------------------------------------------------

def test_neighbour_pads_need_048_um_apart():
    # pads 0.27 x 0.33 um of gates 0.42 um apart: 0.15 um apart in x, so poly.2
    # (0.21 um corner to corner) needs 0.148 um in y, centres 0.478 um apart
    for dy in (g.du(0.34), g.du(0.475)):
        assert not rules.neighbour_pads_legal(dy)
        assert not rules.neighbour_pads_legal(-dy)
    for dy in (g.du(0.48), g.du(0.56)):
        assert rules.neighbour_pads_legal(dy)
        assert rules.neighbour_pads_legal(-dy)


def test_pad_rule_with_the_upper_pad_on_either_side():
    low, high = g.du(1.06), g.du(1.54)              # 0.48 um apart
    for upper_left in (True, False):
        left_y, right_y = (high, low) if upper_left else (low, high)
        left = rules.pad_poly(0, 0, left_y)
        right = rules.pad_poly(2 * g.COLUMN, 2 * g.COLUMN, right_y)
        assert rules.poly_2(left, right)
        closer = rules.pad_poly(2 * g.COLUMN, 2 * g.COLUMN, right_y + (g.ROW if upper_left else -g.ROW))
        assert not rules.poly_2(left, closer)        # 0.31 um apart


def test_unequal_widths_share_two_columns_from_the_narrower_gate():
    assert not rules.unequal_share_legal(1)
    assert rules.unequal_share_legal(2)

    # 4 sites leave no room for a break or the extra column; 5 sites fit only
    # with the narrower device reaching its shared contact two columns away
    cell = load(CASES / "unequal_pair.cdl")
    assert placement_status(cell, 4 * g.SITE) == cp_model.INFEASIBLE
    model = CellModel(cell, 5 * g.SITE, routing=False)
    solver = model.solver(10)
    assert solver.Solve(model.m) in (cp_model.OPTIMAL, cp_model.FEASIBLE)
    placed = {name: (k, left, right) for (name, k, _, left, right), v in model.place.items()
              if solver.Value(v)}
    k, left, right = placed["XMN0"]
    assert {k - left, right - k} == {1, 2}


def test_four_gate_strip_at_the_formula_width():
    cell = load(CASES / "four_gate_strip.cdl")
    assert width_sites(cell, least_strips) == 6      # 0.84 + 4 x 0.42 um
    sites, placement, pads = greedy_placement(cell)
    assert sites == 6
    ys = [y for _, (_, y) in sorted(pads.items())]
    assert all(rules.neighbour_pads_legal(b - a) for a, b in zip(ys, ys[1:]))
    report = find_width(cell, Limits(60, 10, 5), log=lambda text: None)
    assert report.sites == 6


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def test_search_reports_width_and_the_width_below():
    # two buffers need two strips a row, so the formula's one-strip floor of
    # 6 sites is refused by the placement bound
    report = find_width(load(CASES / "two_buffers.cdl"), LIMITS, log=lambda text: None)
    assert report.floor_sites == 6
    assert report.sites == 7
    assert report.below == "INFEASIBLE"
    last = report.tried[-1]
    assert (last.sites, last.status, last.by) == (6, "INFEASIBLE", "bound")

    report = find_width(load(CASES / "buffer.cdl"), LIMITS, log=lambda text: None)
    assert (report.floor_sites, report.sites, report.below) == (4, 4, "FLOOR")

    solution, report = search(load(ROOT / "cdl" / "ha_inv_1.cdl"), LIMITS, log=lambda text: None)
    assert report.sites == 3
    assert report.below == "FLOOR"


def test_past_width_cap_fails_with_message():
    with pytest.raises(WidthError, match=r"tie_gate: no solution up to \d+ sites"):
        search(load(CASES / "tie_gate.cdl"), Limits(5, 5), log=lambda text: None)


def test_refused_netlist_writes_nothing(tmp_path):
    (tmp_path / "cdl").mkdir()
    shutil.copy(ROOT / "tests" / "cases" / "netlist" / "narrow_nfet.cdl",
                tmp_path / "cdl" / "narrow_nfet.cdl")
    out = tmp_path / "layout"
    assert main(["narrow_nfet", "--cdl", str(tmp_path / "cdl"), "--out", str(out)]) == 1
    assert not out.exists() or not any(out.iterdir())


# ----------------------------------------------------------------------------
# Determinism
# ----------------------------------------------------------------------------

def test_two_runs_are_byte_identical(tmp_path):
    for run in ("first", "second"):
        assert main(["ha_inv_1", "--cdl", str(ROOT / "cdl"), "--out", str(tmp_path / run)]) == 0
    first = (tmp_path / "first" / "ha_inv_1.mag").read_bytes()
    second = (tmp_path / "second" / "ha_inv_1.mag").read_bytes()
    assert first == second


# ----------------------------------------------------------------------------
# Access points
# ----------------------------------------------------------------------------

def mag_rects(path, layer, label=None):
    rects, current = [], None
    for line in Path(path).read_text().splitlines():
        if line.startswith("<<"):
            current = line.strip("<> ")
        elif current == layer and line.startswith("rect "):
            rects.append(tuple(int(v) for v in line.split()[1:5]))
    return rects


def pieces(rects):
    """Group touching rectangles."""
    groups = []
    for rect in rects:
        joined = [grp for grp in groups if any(
            rect[0] <= r[2] and r[0] <= rect[2] and rect[1] <= r[3] and r[1] <= rect[3] for r in grp)]
        merged = [rect] + [r for grp in joined for r in grp]
        groups = [grp for grp in groups if grp not in joined] + [merged]
    return groups


def inside(square, rects):
    """Whether a square lies in the union of rectangles, by sampling its 5 nm cells."""
    x0, y0, x1, y1 = square
    return all(any(r[0] <= x < r[2] and r[1] <= y < r[3] for r in rects)
               for x in range(x0, x1) for y in range(y0, y1))


def test_access_count_of_inverter_input(tmp_path):
    # The count is redone here from the written .mag by plain rectangle
    # arithmetic: a 0.17 um mcon on a track point (x = 0.23 + 0.46 i,
    # y = 0.17 + 0.34 j, rail rows left out) inside the li1 of A, with a
    # 0.29 x 0.23 um or 0.23 x 0.29 um met1 pad 0.14 um clear of all met1.
    assert main(["ha_inv_1", "--cdl", str(ROOT / "cdl"), "--out", str(tmp_path)]) == 0
    mag = tmp_path / "ha_inv_1.mag"
    text = mag.read_text()
    label = next(line for line in text.splitlines() if line.startswith("flabel locali") and line.endswith(" A"))
    lx0, ly0, lx1, ly1 = (int(v) for v in label.split()[3:7])
    li = mag_rects(mag, "locali") + mag_rects(mag, "polycont") + mag_rects(mag, "viali")
    pin = next(grp for grp in pieces(li) if inside((lx0, ly0, lx1, ly1), grp))
    metal = mag_rects(mag, "metal1") + mag_rects(mag, "viali")

    def clear(pad):
        for r in metal:
            dx = max(0, max(pad[0], r[0]) - min(pad[2], r[2]))
            dy = max(0, max(pad[1], r[1]) - min(pad[3], r[3]))
            if (dx * dx + dy * dy) ** 0.5 < 28:
                return False
        return True

    count = 0
    for i in range(3):
        for j in range(1, 7):
            x, y = 46 + 92 * i, 34 + 68 * j
            if not inside((x - 17, y - 17, x + 17, y + 17), pin):
                continue
            if clear((x - 29, y - 23, x + 29, y + 23)) or clear((x - 23, y - 29, x + 23, y + 29)):
                count += 1

    report = (tmp_path / "ha_inv_1.json").read_text()
    assert f'"A": {count}' in report
    assert count >= 1


# ----------------------------------------------------------------------------
# Stream
# ----------------------------------------------------------------------------

def test_stream_fails_by_name_without_magic(tmp_path):
    for part in ("Makefile", "magic/stream.tcl", "cdl/ha_inv_1.cdl"):
        (tmp_path / part).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / part, tmp_path / part)
    (tmp_path / "build" / "layout").mkdir(parents=True)
    (tmp_path / "build" / "layout" / "ha_inv_1.mag").write_text("magic\n")
    env = dict(os.environ, PATH="/usr/bin:/bin")
    if shutil.which("magic", path=env["PATH"]):
        pytest.fail("magic is on the reduced PATH, so the test cannot hide it")
    result = subprocess.run(
        ["make", "CELLS=ha_inv_1", "-o", "setup", "-o", "build/layout/ha_inv_1.mag",
         "build/gds/ha_inv_1.gds"],
        cwd=tmp_path, env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "magic is not on PATH" in result.stdout + result.stderr


# ----------------------------------------------------------------------------
# Bounds
# ----------------------------------------------------------------------------

def crossed_chain(path, devices):
    """n and p chains on one gate order whose inner nets meet in reverse
    order: inner net i sits at contact i of the n row and contact N - i of the
    p row, so every inner net but the middle one crosses the middle."""
    name = f"crossed_chain_{devices}"
    gates = [f"G{i}" for i in range(1, devices + 1)]
    inner = [f"m{i}" for i in range(1, devices)]
    n_nets = ["VGND"] + inner + ["Y"]
    p_nets = ["VPWR"] + inner[::-1] + ["Y"]
    lines = [f".SUBCKT {name} {' '.join(gates)} VGND VNB VPB VPWR Y",
             f"*.PININFO {' '.join(gate + ':I' for gate in gates)} VGND:I VNB:I VPB:I VPWR:I Y:O"]
    for i, gate in enumerate(gates):
        lines.append(f"XMN{i} {n_nets[i]} {gate} {n_nets[i + 1]} VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15")
        lines.append(f"XMP{i} {p_nets[i]} {gate} {p_nets[i + 1]} VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15")
    lines.append(".ENDS")
    cdl = path / f"{name}.cdl"
    cdl.write_text("\n".join(lines) + "\n")
    return load(cdl)


def chain_status(cell, cut_bound):
    """The placement bound with every device on its chain position."""
    sites = width_sites(cell, least_strips)
    model = CellModel(cell, sites * g.SITE, routing=False, cut_bound=cut_bound)
    first = model.grid.contact_columns[0] + 1
    for d in model.devices:
        k = first + 2 * int(d.name[3:])
        model.m.Add(model.place[d.name, k, 1, k - 1, k + 1] == 1)     # drain on the left
    return model.solver(10).Solve(model.m)


def best_access(cell, sites, exclude_mirror):
    model = CellModel(cell, sites * g.SITE, exclude_mirror=exclude_mirror)
    solution, _, _ = model.optimise(Limits(30, 30, 5))
    assert model.stages[:2] == ["OPTIMAL", "OPTIMAL"]     # least and total access proved best
    counts = [len(points) for points in solution.access.values()]
    return min(counts), sum(counts)


def test_mirror_exclusion_loses_no_access_on_inverter():
    cell = load(ROOT / "cdl" / "ha_inv_1.cdl")
    assert best_access(cell, 3, False) == best_access(cell, 3, True)


@pytest.mark.parametrize("devices, crossing", [(14, 12), (16, 14)])
def test_cut_bound(tmp_path, devices, crossing):
    # 6 li1 and 6 met1 track rows and one jogged poly contact: 13 nets may
    # cross a column boundary
    cell = crossed_chain(tmp_path, devices)
    assert chain_status(cell, cut_bound=False) in (cp_model.OPTIMAL, cp_model.FEASIBLE)
    status = chain_status(cell, cut_bound=True)
    if crossing > 13:
        assert status == cp_model.INFEASIBLE
    else:
        assert status in (cp_model.OPTIMAL, cp_model.FEASIBLE)
