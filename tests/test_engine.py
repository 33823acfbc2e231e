# ----------------------------------------------------------------------------
# test_engine.py  Layout engine: distances, rows, model, search, writer
# ----------------------------------------------------------------------------

import json
from pathlib import Path

import pytest
from ortools.sat.python import cp_model

from hazel_ring.engine import columns as cols
from hazel_ring.engine import rules
from hazel_ring.engine import search as engine_search
from hazel_ring.engine.__main__ import main
from hazel_ring.engine.magwriter import LayoutError, check_areas, check_gates, draw, pieces
from hazel_ring.engine.model import CellModel, floor_width
from hazel_ring.engine.netlist import fold, read_cdl
from tech import sky130

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "engine"
UM = 200                        # Magic units per um


def load(path):
    return fold(read_cdl(path), rules.NDIFF_MAX * 0.005, rules.PDIFF_MAX * 0.005)


def both_orders(a, b, expected):
    """The least centre distance of a left of b and of b left of a: kept at
    it, refused 0.005 um closer, each checked on the drawn rectangles."""
    for left, right in ((a, b), (b, a)):
        need = rules.least_distance(left, right)
        assert need == expected
        assert rules.kept(left, 0, right, need)
        assert not rules.kept(left, 0, right, need - 1)


def pad(y_um, jog_um=0.0, shape="wide"):
    y = rules.du(y_um)
    return rules.Pad("test", y, y, rules.du(jog_um), shape)


# ----------------------------------------------------------------------------
# Table 4a distances
# ----------------------------------------------------------------------------

def test_gates_across_an_uncontacted_junction():
    stripe = rules.Shape("poly", (rules.stripe(rules.POLY_BOTTOM, rules.POLY_TOP),))
    both_orders(stripe, stripe, 0.36 * UM)


def test_gates_across_a_contacted_junction():
    # licon.11 on both sides of the licon: 0.21 um from each gate
    cut = rules.contact_cut("n", False)
    gate = rules.gate_region("n", rules.du(0.42))
    both_orders(cut, gate, 0.21 * UM)


def test_pad_poly_to_another_gate_line():
    stripe = rules.Shape("poly", (rules.stripe(rules.POLY_BOTTOM, rules.POLY_TOP),))
    poly = rules.Shape("poly", (pad(1.27).poly(),))
    both_orders(poly, stripe, 0.42 * UM)
    # jogged 0.06 um away from the other line
    away = rules.Shape("poly", (pad(1.27, -0.06).poly(),))
    assert rules.least_distance(away, stripe) == 0.36 * UM
    assert rules.kept(away, 0, stripe, 72) and not rules.kept(away, 0, stripe, 71)


def test_li1_of_two_nets_on_one_row():
    node = rules.li_node(rules.du(0.93))
    both_orders(node, node, 0.34 * UM)
    wide = pad(0.93).li()
    both_orders(wide, node, 0.42 * UM)


def test_a_shape_of_several_rectangles_takes_its_widest():
    # a wide pad at 1.18 um joined to the li1 of row 1.27 um: three rectangles,
    # of which the pad itself sets the distance to a node on row 1.27 um
    joined = rules.Pad("inverter_pad", rules.du(1.18), rules.du(1.27), 0, "wide").li()
    assert len(joined.rects) == 3
    both_orders(joined, rules.li_node(rules.du(1.27)), 0.42 * UM)


def test_met1_wire_beside_an_mcon_pad():
    y = rules.du(0.93)
    wire = rules.m1_node(y)
    both_orders(wire, rules.mcon_pad(y, "h"), 0.355 * UM)
    both_orders(wire, rules.mcon_pad(y, "v"), 0.325 * UM)


def test_mcon_pads_of_two_nets_on_one_row():
    y = rules.du(0.93)
    both_orders(rules.mcon_pad(y, "v"), rules.mcon_pad(y, "v"), 0.37 * UM)
    both_orders(rules.mcon_pad(y, "h"), rules.mcon_pad(y, "h"), 0.43 * UM)


def test_mcon_pads_on_neighbouring_rows():
    # rows 0.93 and 1.27 um, 0.34 um apart: m1.2 at the corners (Euclidean)
    both_orders(rules.mcon_pad(rules.du(0.93), "h"), rules.mcon_pad(rules.du(1.27), "h"), 0.38 * UM)


def test_mcons():
    y = rules.du(0.93)
    both_orders(rules.mcon(y), rules.mcon(y), 0.36 * UM)


def test_diffusions_across_a_break():
    # two strip ends with signal contacts: 0.125 um past each cut, then difftap.3
    end = rules.flank("n", rules.du(0.42), "left", rules.DIFF_END)
    start = rules.flank("n", rules.du(0.42), "right", rules.DIFF_END)
    need = rules.least_distance(end, start)
    assert need == 0.52 * UM
    assert rules.kept(end, 0, start, need) and not rules.kept(end, 0, start, need - 1)


def test_edge_margins_are_half_the_spacing():
    assert rules.MARGIN["diff"] == rules.rule("difftap.3") // 2
    assert rules.MARGIN["poly"] == rules.rule("poly.2") // 2
    assert rules.MARGIN["li1"] == rules.rule("li.3") // 2
    assert rules.MARGIN["met1"] == rules.rule("m1.2") // 2


def test_frame_floor_of_an_inverter():
    # edge, supply contact, gate, signal contact, edge: 0.28 + 0.21 + 0.21 + 0.26 um,
    # the supply contact's diffusion running 0.145 um past its cut (licon.5c)
    cell = load(ROOT / "cdl" / "ha_inv_1.cdl")
    order = cols.orders(cell, 0)[0]
    assert floor_width(cols.build_columns(cell, order)) == 192


# ----------------------------------------------------------------------------
# Design review R27 to R30
# ----------------------------------------------------------------------------

def edge_track(y_um=0.70):
    return rules.li_node(rules.du(y_um))


def test_r27_edge_track_beside_a_supply_contact():
    strap = rules.supply_strap("n")
    assert rules.kept(strap, 0, edge_track(), 0)
    assert not rules.kept(strap, 0, edge_track(0.695), 0)


def test_r27_edge_track_beside_a_pad_at_104():
    track = edge_track()
    flush = pad(1.04, shape="wide").li()
    assert rules.kept(flush, 0, track, 0)
    assert not rules.kept(pad(1.035, shape="wide").li(), 0, track, 0)
    # a tall pad there starts 0.09 um above the track
    assert not rules.kept(pad(1.04, shape="tall").li(), 0, track, 0)


def test_r28_pad_beside_a_wider_neighbouring_diffusion():
    # a core gate (0.42 um nfet) beside a junction shared with a 0.65 um
    # nfet, at the contacted distance of 0.21 um
    wide = rules.flank("n", rules.du(0.65), "right", rules.DIFF_END)
    apart = rules.du(0.21)
    low, high = pad(1.04), pad(1.16)
    assert not rules.kept(low.cut(), 0, wide, apart)
    assert rules.kept(high.cut(), 0, wide, apart)
    assert rules.kept(rules.Shape("poly", (high.poly(),)), 0, wide, apart)
    assert rules.least_distance(low.cut(), wide) > apart


def test_r29_pad_beside_a_gate_036_away():
    stripe = rules.Shape("poly", (rules.stripe(rules.POLY_BOTTOM, rules.POLY_TOP),))
    apart = rules.du(0.36)
    assert not rules.kept(rules.Shape("poly", (pad(1.27).poly(),)), 0, stripe, apart)
    assert rules.kept(rules.Shape("poly", (pad(1.27, -0.06).poly(),)), 0, stripe, apart)
    # the same with the pad on the right of the line
    assert not rules.kept(stripe, 0, rules.Shape("poly", (pad(1.27).poly(),)), apart)
    assert rules.kept(stripe, 0, rules.Shape("poly", (pad(1.27, 0.06).poly(),)), apart)


def test_model_takes_the_left_shape_first():
    """A pad jogged toward its right neighbour needs more room than one jogged
    away: the model's pair distance keeps the left column's shape left."""
    from hazel_ring.engine.model import Element, pair_distance
    stripe = Element(rules.Shape("poly", (rules.stripe(rules.POLY_BOTTOM, rules.POLY_TOP),)), ())
    toward = Element(rules.Shape("poly", (pad(1.27, 0.06).poly(),)), ())
    assert pair_distance(0, toward, 2, stripe) == 0.48 * UM
    assert pair_distance(0, stripe, 2, toward) == 0.36 * UM


def test_r29_series_chain_middle_gate_needs_084():
    # the middle gate between two uncontacted junctions: 0.84 um gate to gate
    cell = load(CASES / "series_chain.cdl")
    order = [o for o in cols.orders(cell, 0) if engine_search.describe(o) == "A/A B/B C/C"][0]
    model = CellModel(cell, cols.build_columns(cell, order), rules.SITE * 20)
    model.m.Minimize(model.x[6] - model.x[2])
    solver, status = engine_search.Solver().run(model.m, 10)
    assert status == cp_model.OPTIMAL
    assert solver.Value(model.x[6] - model.x[2]) == 0.84 * UM


@pytest.mark.parametrize("shapes", [("h", "h"), ("h", "v"), ("v", "v")])
def test_r30_pad_to_pad_on_one_row(shapes):
    y = rules.du(0.93)
    a, b = rules.mcon_pad(y, shapes[0]), rules.mcon_pad(y, shapes[1])
    need = rules.least_distance(a, b)
    assert rules.kept(a, 0, b, need) and not rules.kept(a, 0, b, need - 1)


def test_r30_pad_to_wire_and_pad_on_neighbouring_rows():
    low, high = rules.du(0.93), rules.du(1.27)
    for a, b in ((rules.mcon_pad(low, "v"), rules.m1_node(high)),
                 (rules.m1_node(low), rules.mcon_pad(high, "v")),
                 (rules.mcon_pad(low, "h"), rules.mcon_pad(high, "h"))):
        for left, right in ((a, b), (b, a)):
            need = rules.least_distance(left, right)
            assert rules.kept(left, 0, right, need) and not rules.kept(left, 0, right, need - 1)
    # an h pad clears a wire on the next row at any x
    assert rules.least_distance(rules.mcon_pad(low, "h"), rules.m1_node(high)) is None


# ----------------------------------------------------------------------------
# Area rules
# ----------------------------------------------------------------------------

def test_li_6_least_area():
    assert rules.li_6(0.0561)
    assert not rules.li_6(0.0561 - 0.0001)
    # a lone contact's li1 (0.33 by 0.17 um) meets it; 0.005 um shorter does not
    assert pieces([(0, 0, 66, 34)])[0][0] == pytest.approx(0.0561)
    assert not rules.li_6(pieces([(0, 0, 65, 34)])[0][0])


def test_m1_6_and_m1_7():
    assert rules.m1_6(0.083) and not rules.m1_6(0.0829)
    # a ring of met1 around a 0.37 by 0.37 um hole (0.1369 um2)
    ring = [(0, 0, 130, 28), (0, 102, 130, 130), (0, 28, 28, 102), (102, 28, 130, 102)]
    (area, holes), = pieces(ring)
    assert holes == [pytest.approx(0.074 * 0.074 * 25)]
    assert not rules.m1_7(holes[0])
    assert rules.m1_7(0.14)


def test_check_areas_refuses_a_small_li_piece():
    class Drawing:
        layers = {"locali": [(0, 0, 65, 34)], "metal1": []}

    cell = load(ROOT / "cdl" / "ha_inv_1.cdl")
    with pytest.raises(LayoutError, match="li.6"):
        check_areas(cell, Drawing())


def test_same_net_shapes_inside_the_spacing_and_not_joined():
    """Two li1 nodes of one net in neighbouring columns closer than li.3
    must be joined by a wire on their row, or else kept apart."""
    cell = load(ROOT / "cdl" / "ha_inv_1.cdl")
    order = cols.orders(cell, 0)[0]

    def status(apart):
        model = CellModel(cell, cols.build_columns(cell, order), rules.SITE * 10)
        y = rules.du(1.615)
        model.m.Add(model.li[1, y, "A"] == 1)
        model.m.Add(model.li[2, y, "A"] == 1)
        model.m.Add(model.lh[1, y, "A"] == 0)
        model.m.Add(model.x[2] - model.x[1] == apart)
        return engine_search.Solver().run(model.m, 10)[1]

    assert status(67) == cp_model.INFEASIBLE
    assert status(68) in (cp_model.OPTIMAL, cp_model.FEASIBLE)


# ----------------------------------------------------------------------------
# Row table
# ----------------------------------------------------------------------------

def test_rows_of_table_4b():
    li, m1, pads = rules.routing_rows()
    assert [row.y for row in m1] == [rules.du(y) for y in (0.51, 0.93, 1.27, 1.615, 2.21)]
    assert [row.y for row in li] == [row.y for row in m1]
    assert rules.du(1.18) in [row.y for row in pads]
    assert all(row.reason for row in li + m1 + pads)


def test_missing_row_table_fails_by_name():
    with pytest.raises(rules.TechError, match="ROWS is missing"):
        rules.read_rows(None)
    with pytest.raises(rules.TechError, match="ROWS is missing"):
        rules.read_rows(())


@pytest.mark.parametrize("entry, words", [
    (("middle", "1.27", "li1 met1", "r"), "row middle has y '1.27', not a number"),
    (("middle", 1.271, "li1 met1", "r"), "row middle at 1.271 um is off the grid"),
    (("middle", 1.27, "li1 poly", "r"), "row middle has layers"),
    (("middle", 1.27, "li1 met1", ""), "row middle gives no reason"),
    (("middle", 1.27, "li1 met1"), "is not \\(name, y, layers, reason\\)"),
])
def test_garbled_row_fails_by_name(entry, words):
    table = tuple(row for row in sky130.ROWS if row[0] != "middle") + (entry,)
    table = tuple(sorted(table, key=lambda row: row[1] if isinstance(row[1], float) else 0))
    with pytest.raises(rules.TechError, match=words):
        rules.read_rows(table)


def test_rows_out_of_order_or_named_twice():
    rows = list(sky130.ROWS)
    with pytest.raises(rules.TechError, match="rising order"):
        rules.read_rows(tuple(reversed(rows)))
    with pytest.raises(rules.TechError, match="twice"):
        rules.read_rows(tuple(rows + [(rows[-1][0], 2.4, "li1", "again")]))


def test_rows_without_a_contact_row_fail():
    table = tuple(row for row in sky130.ROWS if row[0] != "n_contact")
    with pytest.raises(rules.TechError, match="contact row"):
        rules.routing_rows(table)


# ----------------------------------------------------------------------------
# Model and search
# ----------------------------------------------------------------------------

def inverter_model(upper_sites=10):
    cell = load(ROOT / "cdl" / "ha_inv_1.cdl")
    order = cols.orders(cell, 0)[0]
    return cell, CellModel(cell, cols.build_columns(cell, order), rules.SITE * upper_sites)


def test_bound_leaves_a_candidate_infeasible():
    """A candidate that cannot beat the best width ends INFEASIBLE under it."""
    _, model = inverter_model()
    model.m.Minimize(model.right)
    solver, status = engine_search.Solver().run(model.m, 10)
    assert status == cp_model.OPTIMAL
    least = solver.Value(model.right)
    _, bounded = inverter_model()
    bounded.m.Add(bounded.right <= least - 1)
    assert engine_search.Solver().run(bounded.m, 10)[1] == cp_model.INFEASIBLE


def test_window_never_returns_a_wider_cell():
    cell = load(CASES / "series_chain.cdl")
    order = cols.orders(cell, 0)[0]
    model = CellModel(cell, cols.build_columns(cell, order), rules.SITE * 20)
    trial = engine_search.Trial(0, "", 0)
    limits = engine_search.Limits(first=0.3, window=0.2, total=3, objective=1)
    solver = engine_search.Solver()
    hint = engine_search.first_solve(model, limits.first, solver, trial)
    assert hint is not None
    first = trial.width
    engine_search.compact(model, hint, limits, solver, trial, log=lambda text: None)
    assert trial.width <= first
    assert all(b <= a for a, b in zip([first] + trial.passes, trial.passes))


def test_search_reports_every_candidate():
    cell = load(ROOT / "cdl" / "ha_inv_1.cdl")
    solution, report = engine_search.search(cell, log=lambda text: None)
    assert report.sites == 3 and solution.width == 3 * rules.SITE
    assert report.trials and all(t.status for t in report.trials)
    assert [s["stage"] for s in report.stages][:2] == ["routable inputs", "least access"]
    assert report.access["A"] >= 2


def test_gate_tied_to_a_supply_fails_with_message():
    cell = load(CASES / "tie_gate.cdl")
    with pytest.raises(ValueError, match="gate tied to VPWR"):
        engine_search.search(cell, log=lambda text: None)


def test_supply_on_the_other_row_is_routed_to_its_rail():
    """A pfet's source on VGND is a signal contact, never strapped to the
    rail of its own row, and reaches VGND's rail by li1 in some column."""
    cell = load(CASES / "pfet_to_ground.cdl")
    columns = cols.build_columns(cell, cols.orders(cell, 0)[0])
    grounds = [j for c in columns for j in c.rows if j.net == "VGND"]
    assert [(j.kind, j.contact) for j in grounds] == [("p", "signal")]

    solution, report = engine_search.search(cell, log=lambda text: None)
    assert list(solution.drops.values()) == [("VGND", rules.N_CONTACT)]
    drawing = draw(cell, solution)
    x = solution.x[next(iter(solution.drops))]
    drop = [r for net, r in drawing.nets["locali"]
            if net == "VGND" and r[0] <= x <= r[2] and r[1] <= 0 and r[3] >= rules.N_CONTACT]
    assert drop
    straps = [r for net, r in drawing.nets["locali"] if net == "VPWR" and r[1] < rules.HEIGHT - 100]
    assert not straps


def test_split_column_of_a_clocked_inverter():
    """n and p gates on different nets get an order: in one split column, or
    in columns of their own."""
    cell = load(CASES / "clocked_inverter.cdl")
    found = {engine_search.describe(order) for order in cols.orders(cell, 0)}
    assert "A/A CLK/CLK_B" in found
    columns = cols.build_columns(cell, cols.orders(cell, 0)[0])
    split = [c for c in columns if c.kind == "gate" and len(c.stripes) == 2]
    assert split
    low, high = pad(0.93), pad(1.615)
    assert rules.split_pads_legal(low, high)
    assert not rules.split_pads_legal(pad(1.27), high)


def test_series_junctions_are_left_uncontacted():
    cell = load(CASES / "series_chain.cdl")
    assert cols.series_nets(cell) == {"n1", "n2"}
    columns = cols.build_columns(cell, cols.orders(cell, 0)[0])
    rows = [j for c in columns for j in c.rows if j.net in ("n1", "n2")]
    assert rows and all(j.contact == "" for j in rows)


def test_mirror_orders_are_dropped():
    cell = load(ROOT / "cdl" / "ha_fa_bxfa_1.cdl")
    found = cols.orders(cell, 1)
    keys = {tuple((u.n and u.n.name, u.fn) for u in order) for order in found}
    for order in found:
        mirror = tuple((u.n and u.n.name, 1 - u.fn if u.n else 0) for u in reversed(order))
        assert mirror not in keys or mirror == tuple((u.n and u.n.name, u.fn) for u in order)


# ----------------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------------

def test_folded_finger_missing_is_refused():
    cell = load(CASES / "folded_inverter.cdl")
    solution, _ = engine_search.search(cell, log=lambda text: None)
    drawing = draw(cell, solution)
    assert check_gates(cell, drawing) == 3
    drawing.layers["scpmoshvt"].pop()
    with pytest.raises(LayoutError, match="not drawn: p 0.500 um"):
        check_gates(cell, drawing)


def test_two_runs_are_byte_identical(tmp_path):
    for run in ("one", "two"):
        assert main(["ha_inv_1", "--out", str(tmp_path / run)]) == 0
    first = (tmp_path / "one" / "ha_inv_1.mag").read_bytes()
    assert first == (tmp_path / "two" / "ha_inv_1.mag").read_bytes()
    report = json.loads((tmp_path / "one" / "ha_inv_1.json").read_text())
    assert report["sites"] == 3 and report["candidates"]


def test_refused_netlist_writes_nothing(tmp_path):
    assert main(["tie_gate", "--cdl", str(CASES), "--out", str(tmp_path)]) == 1
    assert not list(tmp_path.iterdir())


def test_access_points_on_the_drawing():
    """Every access point that the engine reports for ha_inv_1's input,
    checked on the drawn rectangles alone: a 0.17 um mcon square inside one
    li1 rectangle of the pin, on the track grid, and the 0.29 by 0.23 um
    met1 pad around it 0.14 um or more from every drawn met1 rectangle."""
    cell = load(ROOT / "cdl" / "ha_inv_1.cdl")
    solution, report = engine_search.search(cell, log=lambda text: None)
    drawing = draw(cell, solution)
    points = solution.access["A"]
    assert len(points) == report.access["A"] >= 2
    pin = [r for net, r in drawing.nets["locali"] if net == "A"]
    for x, y in points:
        assert (x - 46) % 92 == 0 and (y - 34) % 68 == 0
        square = (x - 17, y - 17, x + 17, y + 17)
        assert any(r[0] <= square[0] and r[1] <= square[1] and square[2] <= r[2]
                   and square[3] <= r[3] for r in pin)
        pad = (x - 29, y - 23, x + 29, y + 23)
        assert all(rules.rect_distance(pad, r) >= 28 for r in drawing.layers["metal1"])


def test_mcon_never_on_a_licon():
    """An mcon may touch a licon of another column but never overlap it."""
    cases = [(rules.mcon(rules.du(1.27)), pad(1.27, 0.06).cut()),
             (rules.mcon(rules.du(1.27)), pad(1.18).cut()),
             (rules.mcon(rules.N_CONTACT), rules.contact_cut("n", False))]
    for via, cut in cases:
        for left, right in ((via, cut), (cut, via)):
            need = rules.least_distance(left, right)
            assert need is not None
            apart = [rules.overlaps(a, b) for a in rules.placed(left, 0)
                     for b in rules.placed(right, need)]
            closer = [rules.overlaps(a, b) for a in rules.placed(left, 0)
                      for b in rules.placed(right, need - 1)]
            assert not any(apart) and any(closer)


def test_writer_refuses_a_contact_on_another():
    cell = load(ROOT / "cdl" / "ha_inv_1.cdl")
    solution, _ = engine_search.search(cell, log=lambda text: None)
    drawing = draw(cell, solution)
    cut = drawing.layers["polycont"][0]
    drawing.layers["viali"].append(cut)

    from hazel_ring.engine import magwriter
    tiled = {}
    for plane in magwriter.PLANES:
        for t, rects in magwriter.tile(drawing.layers, plane).items():
            if t in magwriter.CONTACTS and t in tiled:
                continue
            tiled[t] = rects
    with pytest.raises(LayoutError, match="viali contact lies on another"):
        magwriter.check_contacts(cell, drawing, tiled)


@pytest.mark.parametrize("name, folder", [("ha_inv_1", ROOT / "cdl"),
                                          ("transmission_gate", CASES),
                                          ("clocked_inverter", CASES),
                                          ("pfet_to_ground", CASES)])
def test_drawn_li1_of_two_nets_keeps_li3(name, folder):
    """The drawn li1 of every two nets stands 0.17 um apart or more, checked
    on the rectangles alone, the rails and straps included."""
    cell = load(folder / f"{name}.cdl")
    solution, _ = engine_search.search(cell, log=lambda text: None)
    drawing = draw(cell, solution)
    shapes = drawing.nets["locali"]
    for i, (net, a) in enumerate(shapes):
        for other, b in shapes[i + 1:]:
            if net != other:
                assert rules.rect_distance(a, b) >= rules.rule("li.3"), (net, a, other, b)


def test_pad_sweep_by_hand():
    """The met1 pad around an access point, over every place the point may
    take: on a 0.17 um shape the 0.29 by 0.23 um pad itself, on a 0.33 um
    shape that pad 0.08 um wider on each side."""
    pad = rules.mcon_pad(0, "h").rects[0]
    y = rules.du(1.19)
    assert rules.pad_sweep(pad, -17, 17, y).rects[0] == (-29, y - 23, 29, y + 23)
    assert rules.pad_sweep(pad, -33, 33, y).rects[0] == (-45, y - 23, 45, y + 23)
    assert rules.pad_sweep(pad, -33, 33, y).rects[0][2] - 29 == 0.08 * UM


# ----------------------------------------------------------------------------
# Access stages
# ----------------------------------------------------------------------------

def width_solution(path, limit=2.0):
    cell = load(path)
    ranked, _ = engine_search.candidates(cell, 1)
    model = CellModel(cell, ranked[0].columns, rules.SITE * (cols.sites(ranked[0].floor) + 10))
    trial = engine_search.Trial(0, "", 0)
    hint = engine_search.first_solve(model, limit, engine_search.Solver(), trial)
    assert hint is not None
    return cell, model, engine_search.names(hint), trial.width


def test_access_windows_never_lower_the_score_and_report_the_drawn_counts():
    cell, model, named, width = width_solution(CASES / "series_chain.cdl")
    sites = cols.sites(width)
    stage_model, start = engine_search.access_model(cell, model, named, sites)
    limits = engine_search.Limits(first=1, window=0.3, total=3, objective=0.3)
    stages = []
    found = engine_search.finish(stage_model, sites, start, limits, engine_search.Solver(),
                                 stages, log=lambda text: None)
    assert found is not None
    names = [s["stage"] for s in stages]
    assert names == ["routable inputs", "least access", "access points", "access windows", "wire"]
    before = {s["stage"]: s["value"] for s in stages[:3]}
    after = stages[3]
    key = lambda c: (c["routable inputs"], c["least access"], c["access points"])
    assert key(after) >= key(before)
    value = {var.Index(): v for var, v in found}
    solution = stage_model.solution(lambda var: value[var.Index()])
    counts = [len(solution.access.get(pin, [])) for pin in cell.inputs]
    assert after["access points"] == sum(counts)
    assert after["least access"] == min(counts)


def test_stages_stop_where_an_input_is_proved_unroutable():
    """ha_fa_bxfa_1 at 7 sites: no placement gives all three inputs a point
    that the router can use, which the first stage proves, so the later
    stages are skipped; without the need they all run."""
    cell, model, named, width = width_solution(ROOT / "cdl" / "ha_fa_bxfa_1.cdl")
    assert cols.sites(width) == 7
    limits = engine_search.Limits(first=1, window=0.3, total=3, objective=5)
    for need, expected in ((3, ["routable inputs"]),
                           (None, ["routable inputs", "least access", "access points",
                                   "access windows", "wire"])):
        stage_model, start = engine_search.access_model(cell, model, named, 7)
        stages = []
        found = engine_search.finish(stage_model, 7, start, limits, engine_search.Solver(),
                                     stages, log=lambda text: None, need=need)
        assert found is not None
        assert [s["stage"] for s in stages] == expected
        assert stages[0]["status"] == "OPTIMAL" and stages[0]["value"] == 2
