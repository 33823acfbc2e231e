# ----------------------------------------------------------------------------
# test_engine.py  Layout engine: width, search, determinism, access
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
from pathlib import Path

import pytest
from ortools.sat.python import cp_model

from hazel_ring.engine import candidates as cand
from hazel_ring.engine import grid as g
from hazel_ring.engine import rules
from hazel_ring.engine import search as engine_search
from hazel_ring.engine.__main__ import main
from hazel_ring.engine.magwriter import FingerError, check_gates, shapes
from hazel_ring.engine.model import CellModel, Limits
from hazel_ring.engine.netlist import fold, read_cdl
from hazel_ring.engine.search import WidthError, floor_sites, search

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "engine"
LIMITS = Limits(30, 1, 2)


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

    # two buffers: four nets of odd degree in each row, so two trails
    cell = load(CASES / "two_buffers.cdl")
    assert cand.least_breaks(cell) == 1
    assert floor_sites(cell) == 7                          # 3.15 um in 0.46 um sites
    assert floor_sites(load(ROOT / "cdl" / "ha_fa_ema_1.cdl")) == 16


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
        step = g.du(0.17)
        closer = rules.pad_poly(2 * g.COLUMN, 2 * g.COLUMN, right_y + (step if upper_left else -step))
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
    assert floor_sites(cell) == 6                          # 0.84 + 4 x 0.42 um
    solution, report = search(cell, LIMITS, log=lambda text: None)
    assert report.sites == 6


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def test_search_reports_width_and_the_width_below():
    solution, report = search(load(CASES / "buffer.cdl"), LIMITS, log=lambda text: None)
    assert (report.floor_sites, report.sites, report.below) == (4, 4, "FLOOR")
    width = report.widths[0]
    assert width.screened >= width.tried >= width.routed >= 1
    assert report.trials[-1].status in ("OPTIMAL", "FEASIBLE")

    solution, report = search(load(ROOT / "cdl" / "ha_inv_1.cdl"), LIMITS, log=lambda text: None)
    assert report.sites == 3
    assert report.below == "FLOOR"


def test_gate_tied_to_a_supply_fails_with_message():
    with pytest.raises(WidthError, match=r"tie_gate: .* gate tied to"):
        search(load(CASES / "tie_gate.cdl"), Limits(5, 5, 1), log=lambda text: None)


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
# Routing rows and contacts (design review R18, R20)
# ----------------------------------------------------------------------------

def first_candidate(cell, sites):
    units, found, _ = cand.candidates(cell, sites, cand.least_breaks(cell))
    count = len(g.Grid(sites * g.SITE).columns)
    for candidate in found:
        if not cand.screen(cell, candidate, count)[0] and not cand.paths(cell, candidate, count):
            return candidate
    raise AssertionError("no candidate passed the screen")


def fixed_status(model, candidate, extra=()):
    """The trial copy of the model with the candidate fixed, and extra literals
    forced true."""
    literals = engine_search.fixed_literals(model, candidate) + [(var, 1) for var in extra]
    return CellModel.solver(10).Solve(engine_search.fixed_copy(model, literals))


def test_edge_track_over_a_supply_strap_but_not_a_signal_contact():
    # the supply strap's li1 ends at 0.465 um, li.3 below the n edge track's
    # node; a signal contact's li1 covers that node
    x = 0
    track = rules.node_li(x, g.EDGE_ROW["n"])
    assert rules.li_3(rules.contact_li("n", x, True), track)
    assert rules.touches(rules.contact_li("n", x, False), track)

    cell = load(ROOT / "cdl" / "ha_inv_1.cdl")
    candidate = first_candidate(cell, 3)
    model = CellModel(cell, 3 * g.SITE)
    columns = {net: c for (kind, c), net in cand.contact_nets(cell, candidate, ()).items()}
    supply = next(c for c in (1, 3) if c != columns["Y"])
    edge = g.EDGE_ROW["n"]
    assert fixed_status(model, candidate) in (cp_model.OPTIMAL, cp_model.FEASIBLE)
    over_strap = model.li[(supply, edge), "A"]
    assert fixed_status(model, candidate, [over_strap]) in (cp_model.OPTIMAL, cp_model.FEASIBLE)
    over_signal = model.li[(columns["Y"], edge), "A"]
    assert fixed_status(model, candidate, [over_signal]) == cp_model.INFEASIBLE


def test_pad_heights_of_the_adder_columns():
    # a 0.42 um nfet: licon.14 alone allows 0.93 um, li.3 from the edge
    # track's li1 (0.805 um) puts the pad at 1.06 um
    nfet = g.du(0.42)
    assert rules.pad_height("n", nfet) == g.du(1.06)
    assert rules.pad_legal("n", nfet, g.du(1.06))
    assert not rules.pad_legal("n", nfet, g.du(1.055))

    # the output inverter's column, 0.65 um nfet and 0.97 um pfet: licon.14
    # from the nfet sets 1.16 um, licon.9 with psdm.5a from the pfet 1.195 um
    low, high = rules.column_pad_range(g.du(0.65), g.du(0.97))
    assert (low, high) == (g.du(1.16), g.du(1.195))
    assert not rules.pad_legal("n", g.du(0.65), g.du(1.155))
    assert not rules.pad_legal("p", g.du(0.97), g.du(1.20))


def test_series_junction_left_uncontacted(tmp_path):
    cell = load(CASES / "series_stack.cdl")
    assert CellModel.series_nets(cell) == ("n1",)
    assert main(["series_stack", "--cdl", str(CASES), "--out", str(tmp_path)]) == 0
    solution_cuts = mag_rects(tmp_path / "series_stack.mag", "ndiffc")
    assert len(solution_cuts) == 2                         # VGND and Y, none on n1


# ----------------------------------------------------------------------------
# mcon pads (design review R22)
# ----------------------------------------------------------------------------

def test_mcon_pads_from_their_drawn_shapes():
    row, above = g.METAL_ROWS[1], g.METAL_ROWS[2]
    two_columns = 2 * g.COLUMN
    # two h pads of two nets 0.42 um apart on one row are 0.13 um apart
    assert not rules.m1_2(rules.mcon_pad(0, row, "h"), rules.mcon_pad(two_columns, row, "h"))
    assert rules.m1_2(rules.mcon_pad(0, row, "h"), rules.mcon_pad(two_columns, above, "h"))
    assert rules.m1_2(rules.mcon_pad(0, row, "v"), rules.mcon_pad(two_columns, row, "v"))
    # h pads on neighbouring rows one column apart: 0.11 um
    assert not rules.m1_2(rules.mcon_pad(0, row, "h"), rules.mcon_pad(g.COLUMN, above, "h"))
    # two mcons of one column on neighbouring rows: 0.17 um against ct.2's 0.19 um
    assert not rules.ct_2(rules.mcon(0, row), rules.mcon(0, above))
    assert rules.ct_2(rules.mcon(0, row), rules.mcon(two_columns, above))
    # a lone h pad (0.067 um2) is widened until it meets m1.6 (0.083 um2)
    assert not rules.m1_6(rules.mcon_pad(0, row, "h"))
    lone = rules.lone_pad(0, row)
    assert rules.m1_6(lone)
    assert not rules.m1_6((lone[0] + 2, lone[1], lone[2], lone[3]))


# ----------------------------------------------------------------------------
# Screen and cuts (design review R21, R23)
# ----------------------------------------------------------------------------

def test_screen_refuses_a_candidate_without_a_crossing():
    cell = load(ROOT / "cdl" / "ha_fa_bxfa_1.cdl")
    units, found, _ = cand.candidates(cell, 7, 1)
    count = len(g.Grid(7 * g.SITE).columns)
    reasons = [cand.screen(cell, c, count)[0] for c in found]
    refused = [why for why in reasons if why.startswith("no crossing for")]
    assert refused and len(refused) < len(found)


def test_screen_counts_a_shared_poly_slot_as_a_crossing():
    # the folded inverter's second pfet finger joins the first by a bar, which
    # frees its pad slot for Y, the net with contacts in both rows
    cell = load(CASES / "folded_inverter.cdl")
    count = len(g.Grid(4 * g.SITE).columns)
    candidate = next(c for c in cand.candidates(cell, 4, 0)[1] if c.bars)
    slot = next(iter(candidate.bars))
    assert not cand.screen(cell, candidate, count)[0]
    assert ("li", slot, slot) in candidate.options["Y"]

    padded = cand.Candidate(candidate.sites, candidate.order, candidate.placement,
                            dict(candidate.pads), {})
    low, high = sorted({y for _, y in candidate.pads.values()} | {g.du(1.615)})[:2]
    padded.pads[slot] = (slot, high)
    cand.screen(cell, padded, count)
    assert ("li", slot, slot) not in padded.options.get("Y", [])


def test_cut_excludes_a_second_order_with_the_same_clash():
    cell = load(ROOT / "cdl" / "ha_fa_bxfa_1.cdl")
    units, found, _ = cand.candidates(cell, 7, 1)
    count = len(g.Grid(7 * g.SITE).columns)
    passed = []
    for c in found:
        if not cand.screen(cell, c, count)[0]:
            c.facts = cand.facts_of(cell, c)
            passed.append(c)
    model = CellModel(cell, 7 * g.SITE)
    for candidate in passed[:12]:
        status, _, _ = engine_search.trial(model, candidate, 2.0)
        if status != "INFEASIBLE":
            continue
        names, _ = engine_search.core(model, cell, candidate, 2.0)
        if not names:
            continue
        cut = engine_search.cut_of(candidate, names)
        others = [c for c in found if c.order != candidate.order and cut <= cand.facts_of(cell, c)]
        if others:
            assert cand.excluded(cand.facts_of(cell, others[0]), [cut])
            return
    pytest.fail("no refused candidate's cut reached a second order")


# ----------------------------------------------------------------------------
# Folding (design review R25)
# ----------------------------------------------------------------------------

def test_every_finger_drawn_and_a_missing_one_refused():
    cell = load(CASES / "folded_inverter.cdl")
    assert sorted(d.name for d in cell.devices) == ["XMN0", "XMP0_f0", "XMP0_f1"]
    solution, report = search(cell, LIMITS, log=lambda text: None)
    drawn = shapes(cell, solution)
    assert check_gates(cell, drawn) == 3
    assert len({solution.placement[name][0] for name in ("XMP0_f0", "XMP0_f1")}) == 2

    del solution.placement["XMP0_f1"]
    with pytest.raises(FingerError, match=r"2 gates drawn for 3 .* not drawn: p 0.500 um"):
        check_gates(cell, shapes(cell, solution))

    stacked = shapes(cell, search(cell, LIMITS, log=lambda text: None)[0])
    stacked["scpmoshvt"][1] = stacked["scpmoshvt"][0]
    with pytest.raises(FingerError, match="on one another"):
        check_gates(cell, stacked)


# ----------------------------------------------------------------------------
# Split gate columns (design review R14)
# ----------------------------------------------------------------------------

def test_split_column_pads_need_054_um():
    # poly.2 end to end between the two 0.33 um pads of one column
    for low, high in ((0, g.du(0.53)), (g.du(1.06), g.du(1.59))):
        assert not rules.split_pads_legal(low, high)
        assert not rules.split_pads_legal(high, low)
    for low, high in ((0, g.du(0.54)), (g.du(1.06), g.du(1.60))):
        assert rules.split_pads_legal(low, high)
        assert rules.split_pads_legal(high, low)

    # 0.42 um nfet and 0.55 um pfet: pads at 1.06 and 1.615 um fit, while a
    # 0.79 um pfet brings its pad down to 1.375 um, too near
    assert rules.split_heights(g.du(0.42), g.du(0.55)) == (g.du(1.06), g.du(1.615))
    assert rules.split_heights(g.du(0.42), g.du(0.79)) is None


def split_placement(cell, sites, allow):
    saved = CellModel.needs_split
    CellModel.needs_split = staticmethod(lambda c: allow)
    try:
        model = CellModel(cell, sites * g.SITE, routing=False)
    finally:
        CellModel.needs_split = saved
    solver, status, _ = model.feasible(10)
    return model, solver, status


def test_transmission_gate_placed_in_one_split_column():
    cell = load(CASES / "transmission_gate.cdl")
    assert floor_sites(cell) == 3
    assert CellModel.needs_split(cell)
    model, solver, status = split_placement(cell, 3, True)
    assert status in (cp_model.OPTIMAL, cp_model.FEASIBLE)
    split = [k for k, var in model.split.items() if solver.Value(var)]
    assert len(split) == 1
    pads = sorted(y for (k, c, y), var in model.pad.items() if solver.Value(var))
    assert pads == [g.du(1.06), g.du(1.615)]

    # the same gates without split columns need two gate columns
    _, _, status = split_placement(cell, 3, False)
    assert status == cp_model.INFEASIBLE


@pytest.mark.xfail(strict=True, reason="listed miss: at its formula width of 3 sites the "
                   "transmission gate routes only without pin access points; the engine "
                   "draws it at 5 sites with the gates offset (signoff/pending "
                   "spec:review:r14_formula_width)")
def test_transmission_gate_routed_at_its_formula_width(tmp_path):
    assert main(["transmission_gate", "--cdl", str(CASES), "--out", str(tmp_path)]) == 0
    assert len(mag_rects(tmp_path / "transmission_gate.mag", "polycont")) == 2
    width = max(r[2] for r in mag_rects(tmp_path / "transmission_gate.mag", "locali"))
    assert width <= 3 * g.SITE


def test_orders_keep_a_series_junction_inside_a_strip():
    # p1 joins the two series pfets of AXA3's XNOR and is never contacted, so
    # no strip of an order may begin or end on it
    cell = load(ROOT / "cdl" / "ha_fa_axa3_1.cdl")
    assert CellModel.series_nets(cell) == ("p1",)
    units, found = cand.orders(cell, 2)
    assert found
    for order in found:
        for kind in "np":
            ends = []
            for i, fn, fp, cut in order:
                unit = units[i]
                device, flip = (unit.n, fn) if kind == "n" else (unit.p, fp)
                if device is None:
                    continue
                ends.append((cut, CellModel.sides(device, flip)))
            for index, (cut, (left, right)) in enumerate(ends):
                first = index == 0 or cut
                last = index + 1 == len(ends) or ends[index + 1][0]
                assert not (first and left == "p1") and not (last and right == "p1")
