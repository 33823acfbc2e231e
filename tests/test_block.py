# ----------------------------------------------------------------------------
# test_block.py  Tests of the cell list and the routed block's netlist
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import pytest

from hazel_ring import library, truth
from hazel_ring.structures import block
from hazel_ring.structures.block import BlockError, Cell

ROOT      = Path(__file__).resolve().parent.parent
CASES     = ROOT / "tests" / "cases" / "block"
CONFIG    = ROOT / "signoff" / "cells.toml"
SCHEMATIC = ROOT / "cdl"
TRUTH     = ROOT / "cells" / "truth.toml"
LEF       = ROOT / "lef"                     # committed views, equal to build/lef by signoff's rebuilt

PORTS     = re.compile(r"^\s*(input|output)\s+(\w+);", re.M)
INSTANCE  = re.compile(r"^\s*(\w+)\s+(\w+)\s*\((.*)\);", re.M)
PIN       = re.compile(r"\.(\w+)\((\w+)\)")


# ----------------------------------------------------------------------------
# Verilog as written
# ----------------------------------------------------------------------------

def parse(text):
    """Ports and instances of the written netlist, read without the generator's help."""
    ports = {"input": set(), "output": set()}
    for kind, name in PORTS.findall(text):
        ports[kind].add(name)
    instances = []
    for cell, name, pins in INSTANCE.findall(text):
        if cell == "module":
            continue
        instances.append((cell, name, dict(PIN.findall(pins))))
    return ports, instances


def generate(tmp_path, *extra):
    out = tmp_path / "block.v"
    code = block.main(["--config", str(CONFIG), "--schematics", str(SCHEMATIC),
                       "--truth", str(TRUTH), "--lef", str(LEF), "--out", str(out), *extra])
    return code, out


def levels(instances, logic, inputs):
    """Cells between each net and a block input, in instance order."""
    level = {net: 0 for net in inputs}
    for cell, name, pins in instances:
        here = 1 + max(level[pins[pin]] for pin in logic[cell].inputs)
        for pin in logic[cell].outputs:
            level[pins[pin]] = here
    return level


def test_written_block_uses_every_cell_and_leaves_no_pin_open(tmp_path):
    code, out = generate(tmp_path)
    assert code == 0
    ports, instances = parse(out.read_text())
    logic = truth.read(TRUTH)
    cells = library.cells(CONFIG, SCHEMATIC)

    counts = Counter(cell for cell, _, _ in instances)
    assert set(counts) == set(cells)
    assert min(counts.values()) >= block.COPIES

    driven = set(ports["input"])
    read = Counter()
    for cell, name, pins in instances:
        assert set(pins) == set(logic[cell].inputs) | set(logic[cell].outputs), name
        for pin in logic[cell].outputs:
            assert pins[pin] not in driven, f"{name}.{pin} drives a net twice"
            driven.add(pins[pin])
    for cell, name, pins in instances:
        for pin in logic[cell].inputs:
            assert pins[pin] in driven, f"{name}.{pin} is undriven"
            read[pins[pin]] += 1

    outputs = {pins[pin] for cell, _, pins in instances for pin in logic[cell].outputs}
    unread = {net for net in outputs if not read[net] and net not in ports["output"]}
    assert not unread
    assert not (set(read) & ports["output"])
    assert not [net for net in ports["input"] if not read[net]]


def test_library_gets_copies_by_hand_count(tmp_path):
    # ha_inv_1 is 1.38 um, ha_fa_bxfa_1 3.68 um, ha_fa_ema_1 8.74 um and
    # ha_fa_axa3_1 4.60 um wide, all 2.72 um high: 50.048 um2 a round, so
    # 800 um2 needs 16 rounds (15.98), 64 instances.
    code, out = generate(tmp_path)
    ports, instances = parse(out.read_text())
    assert len(instances) == 64
    assert Counter(cell for cell, _, _ in instances) == \
        {"ha_inv_1": 16, "ha_fa_bxfa_1": 16, "ha_fa_ema_1": 16, "ha_fa_axa3_1": 16}


def test_no_path_is_longer_than_the_depth(tmp_path):
    code, out = generate(tmp_path)
    ports, instances = parse(out.read_text())
    level = levels(instances, truth.read(TRUTH), ports["input"])
    assert max(level.values()) == block.DEPTH


# ----------------------------------------------------------------------------
# Netlist from hand-made cells
# ----------------------------------------------------------------------------

INV = Cell("inv", ["A"], ["Y"], 2.0)
MAJ = Cell("maj", ["A", "B", "C"], ["Y"], 6.0)


def test_copies_just_past_the_area():
    assert block.copies_for([INV, MAJ], 8.0 * 10) == 10
    assert block.copies_for([INV, MAJ], 8.0 * 10 + 0.01) == 11
    assert block.copies_for([INV, MAJ], 1.0) == block.COPIES


def test_depth_just_at_and_past_its_limit():
    for depth in (1, 2, 3):
        made = block.build([INV], copies=6, depth=depth)
        text = block.verilog(made, "case")
        ports, instances = parse(text)
        logic = {"inv": truth.Logic("inv", "", ("A",), ("Y",), {})}
        assert max(levels(instances, logic, ports["input"]).values()) == depth
    with pytest.raises(BlockError, match="at least 1"):
        block.build([INV], copies=1, depth=0)


@pytest.mark.parametrize("order", [[INV, MAJ], [MAJ, INV]])
def test_depth_holds_where_inputs_arrive_at_unequal_levels(order):
    made = block.build(order, copies=12, depth=3)
    ports, instances = parse(block.verilog(made, "case"))
    logic = {"inv": truth.Logic("inv", "", ("A",), ("Y",), {}),
             "maj": truth.Logic("maj", "", ("A", "B", "C"), ("Y",), {})}
    level = levels(instances, logic, ports["input"])
    assert max(level.values()) == 3
    mixed = [pins for cell, _, pins in instances if cell == "maj"
             and len({level[pins[pin]] for pin in "ABC"}) > 1]
    assert mixed


def test_one_instance_never_takes_one_net_twice():
    made = block.build([INV, MAJ], copies=8)
    for instance in made.instances:
        nets = [instance.pins[pin] for pin in ("A", "B", "C") if pin in instance.pins]
        assert len(nets) == len(set(nets)), instance.name


def test_added_cell_joins_the_block():
    grown = block.build([INV, MAJ, Cell("buf", ["A"], ["X"], 3.0)], copies=4)
    assert Counter(i.cell for i in grown.instances) == {"inv": 4, "maj": 4, "buf": 4}


# ----------------------------------------------------------------------------
# Refused inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, says", [("unknown.toml", "ha_inv_7 is unknown"),
                                        ("duplicate.toml", "ha_inv_1 is listed twice"),
                                        ("no_list.toml", "no list of cells"),
                                        ("bad_name.toml", "'HA-FA-BXFA-1' is not a cell name")])
def test_garbled_list_is_refused_and_nothing_written(tmp_path, capsys, case, says):
    out = tmp_path / "block.v"
    code = block.main(["--config", str(CASES / case), "--schematics", str(SCHEMATIC),
                       "--truth", str(TRUTH), "--lef", str(LEF), "--out", str(out)])
    assert code == 1
    assert says in capsys.readouterr().err
    assert not out.exists()


def test_missing_config_is_refused():
    with pytest.raises(library.LibraryError, match="nokit.toml"):
        library.cells(CASES / "nokit.toml", SCHEMATIC)


def test_lef_without_size_is_refused():
    with pytest.raises(BlockError, match="no MACRO ha_inv_1 with a SIZE"):
        block.read_lef(CASES / "no_size.lef", "ha_inv_1")


def test_lef_with_swapped_directions_is_refused(tmp_path):
    shutil.copy(CASES / "swapped_direction.lef", tmp_path / "ha_inv_1.lef")
    with pytest.raises(BlockError, match="pin A is OUTPUT in the LEF"):
        block.read_cell("ha_inv_1", truth.read(TRUTH), tmp_path)


def test_cell_with_no_truth_table_is_refused():
    with pytest.raises(BlockError, match="ha_inv_7: no truth table"):
        block.read_cell("ha_inv_7", truth.read(TRUTH), LEF)


def test_make_block_stops_on_a_missing_lef(tmp_path):
    build = tmp_path / "build"
    (build / "lef").mkdir(parents=True)
    shutil.copy(LEF / "ha_inv_1.lef", build / "lef")
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    done = subprocess.run(["make", "--no-print-directory", "block", f"BUILD={build}"],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "ha_fa_bxfa_1: no LEF at" in done.stdout + done.stderr
    assert not (build / "block" / "block.v").exists()
    assert not (build / "block" / "logs").exists()
