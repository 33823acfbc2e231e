# ----------------------------------------------------------------------------
# test_verilog.py  Tests of the Liberty reader and the Verilog models
# ----------------------------------------------------------------------------

import dataclasses
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from hazel_ring import liberty_reader, truth, verilog
from hazel_ring.liberty_reader import LibertyError
from hazel_ring.verilog import VerilogError

ROOT     = Path(__file__).resolve().parent.parent
CASES    = ROOT / "tests" / "cases" / "liberty"
TRUTH    = Path("cells") / "truth.toml"
KITREF   = Path("cells") / "kitref.toml"
KIT_LIB  = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
STEP_PS  = 10000
POSITIVE = "positive_unate"
NEGATIVE = "negative_unate"
SIGNS    = {POSITIVE: "+", NEGATIVE: "-"}
PATH     = re.compile(r"^\s+(?:if \((.*)\) )?\((\w+) ([+-])=> (\w+)\) = \(([\d.]+), ([\d.]+)\);$",
                      re.M)

SOURCES = {name: path for path in (TRUTH, KITREF) for name in truth.read(ROOT / path)}
LOGICS  = {**truth.read(ROOT / TRUTH), **truth.read(ROOT / KITREF)}
FA      = "sky130_fd_sc_hd__fa_1"
POINT   = (0.08, 0.08)                  # the fourth entry of the test index on both axes
POINTS  = {name: POINT for name in LOGICS}


# ----------------------------------------------------------------------------
# Test Liberty
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Arc:
    cell: str
    pin: str
    output: str
    sense: str
    states: list
    when: str | None
    rise: int = 0                                   # entries at POINT in ps
    fall: int = 0


def arcs(logic, when):
    """The timing groups of a cell, one per sense or, with `when`, per side state."""
    for output in logic.outputs:
        for pin in logic.inputs:
            found = [(state, sense) for moved, state, sense in logic.timed_arcs(pin)
                     if moved == output]
            every = [sense for moved, _, sense in logic.arcs(pin) if moved == output]
            for sense in (POSITIVE, NEGATIVE):
                states = [state for state, other in found if other == sense]
                # a group that leaves out states of reduced swing needs its when
                partial = len(states) < every.count(sense)
                if states and (when or partial) and states[0]:
                    for state in states:
                        condition = "&".join(("" if level else "!") + name
                                             for name, level in state.items())
                        yield Arc(logic.name, pin, output, sense, [state], condition)
                elif states:
                    yield Arc(logic.name, pin, output, sense, states, None)


def liberty(logics, size=4, swap=False, when=False, drop=(), omit=None, added=()):
    """Kit-style Liberty of the cells, and the arcs it holds.

    Every entry of a table differs, so the entry taken can be told from the delay.
    cell_fall is written ahead of cell_rise, as in the kit. added holds index
    points put between the others, as the characteriser adds them.
    """
    values = sorted({0.01 * 2 ** i for i in range(size)} | set(added))
    index = ", ".join(f"{value:.4f}" for value in values)
    centre = [k for k, value in enumerate(values) if abs(value - POINT[0]) < 1e-9]
    centre = centre[0] if centre else 3
    size = len(values)

    def table(kind, ps):
        rows = [", ".join(f"{(ps + 10 * (i - centre) + j - centre) / 1000:.4f}"
                          for j in range(size)) for i in range(size)]
        values = ", \\\n                        ".join(f'"{row}"' for row in rows)
        return [f'                {kind} ("del_1_{size}_{size}") {{',
                f'                    index_1("{index}");',
                f'                    index_2("{index}");',
                f'                    values({values});',
                '                }']

    lines = ['library ("test_tt_025C_1v80") {',
             '    time_unit : "1ns";',
             '    capacitive_load_unit(1.0000000000, "pf");']
    written = []
    for logic in logics:
        lines.append(f'    cell ("{logic.name}") {{')
        lines += [f'        pin ("{pin}") {{ direction : "input"; }}' for pin in logic.inputs]
        groups = [arc for arc in arcs(logic, when)
                  if (arc.cell, arc.pin, arc.output, arc.sense, arc.when) not in drop]
        for output in logic.outputs:
            lines += [f'        pin ("{output}") {{', '            direction : "output";']
            for arc in [arc for arc in groups if arc.output == output]:
                arc.rise, arc.fall = 100 * len(written) + 130, 100 * len(written) + 170
                if swap:
                    arc.rise, arc.fall = arc.fall, arc.rise
                written.append(arc)
                lines.append('            timing () {')
                lines += [] if omit == "cell_fall" else table("cell_fall", arc.fall)
                lines += [] if omit == "cell_rise" else table("cell_rise", arc.rise)
                lines += [f'                related_pin : "{arc.pin}";',
                          f'                timing_sense : "{arc.sense}";',
                          '                timing_type : "combinational";']
                lines += [f'                when : "{arc.when}";'] if arc.when else []
                lines.append('            }')
            lines.append('        }')
        lines.append('    }')
    lines.append('}')
    return "\n".join(lines) + "\n", written


def build(tmp_path, names, **options):
    text, written = liberty([LOGICS[name] for name in names], **options)
    path = tmp_path / "test.lib"
    path.write_text(text)
    models = {}
    for name in names:
        models.update(verilog.models(ROOT / SOURCES[name], path, [name], POINTS))
    return models, written


# ----------------------------------------------------------------------------
# Icarus Verilog
# ----------------------------------------------------------------------------

def tool(name):
    if shutil.which(name) is None:
        pytest.fail(f"{name} is not on PATH")
    return name


def simulate(tmp_path, models, bench, defines=()):
    files = []
    for name, text in {**models, "bench": bench}.items():
        path = tmp_path / f"{name}.v"
        path.write_text(text)
        files.append(str(path))
    image = str(tmp_path / "bench.vvp")
    command = [tool("iverilog"), "-g2005", "-gspecify", *[f"-D{name}" for name in defines],
               "-o", image, *files]
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode or compiled.stdout or compiled.stderr:
        pytest.fail(f"{' '.join(command)}\n{compiled.stdout}{compiled.stderr}")
    run = subprocess.run([tool("vvp"), "-n", image], capture_output=True, text=True)
    if run.returncode or run.stderr:
        pytest.fail(f"vvp {image}\n{run.stdout}{run.stderr}")
    return run.stdout.splitlines()


def bench(logic, body, power=False):
    width = len(logic.inputs)
    ports = [f".{pin}(vector[{width - 1 - place}])" for place, pin in enumerate(logic.inputs)]
    ports += [f".{pin}({pin})" for pin in logic.outputs]
    if power:
        ports += [".VGND(1'b0)", ".VNB(1'b0)", ".VPB(1'b1)", ".VPWR(1'b1)"]
    return "\n".join([
        "`timescale 1ns / 1ps",
        "module bench;",
        f"    reg [{width - 1}:0] vector;",
        *[f"    wire {pin};" for pin in logic.outputs],
        "    integer index;",
        f"    {logic.name} dut ({', '.join(ports)});",
        *body,
        "endmodule",
        ""])


def row(logic, index):
    bits = format(index, f"0{len(logic.inputs)}b")
    return f"{bits} {''.join(str(logic.table[pin][index]) for pin in logic.outputs)}"


def test_icarus_present():
    version = subprocess.run([tool("iverilog"), "-V"], capture_output=True, text=True)
    assert version.stdout.startswith("Icarus Verilog version")
    tool("vvp")


# ----------------------------------------------------------------------------
# Function
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("power", [False, True])
@pytest.mark.parametrize("name", sorted(LOGICS))
def test_function(tmp_path, name, power):
    logic = LOGICS[name]
    models, _ = build(tmp_path, [name])
    count = 2 ** len(logic.inputs)
    body = ["    initial begin",
            f"        for (index = 0; index < {count}; index = index + 1) begin",
            "            vector = index;",
            f'            #10 $display("row %b %b", vector, {{{", ".join(logic.outputs)}}});',
            "        end",
            "        $finish;",
            "    end"]
    lines = simulate(tmp_path, models, bench(logic, body, power),
                     ["USE_POWER_PINS"] if power else [])
    assert [line for line in lines if line.startswith("row ")] == \
        [f"row {row(logic, index)}" for index in range(count)]


@pytest.mark.parametrize("name", sorted(LOGICS))
def test_ports(tmp_path, name):
    logic = LOGICS[name]
    text = build(tmp_path, [name])[0][name]
    header = text.split(f"module {name} (\n")[1].split("\n);")[0]
    ports = re.findall(r"^    (\w+),?$", header, re.M)
    assert ports == [*logic.inputs, *logic.outputs, "VGND", "VNB", "VPB", "VPWR"]
    assert header.index("`ifdef USE_POWER_PINS") < header.index("VGND")
    assert text.splitlines()[3] == (f"// Generated by `python -m hazel_ring.verilog` from "
                                    f"{ROOT / SOURCES[name]} and {tmp_path / 'test.lib'}; "
                                    f"do not edit.")
    assert "`timescale 1ns / 1ps" in text


# ----------------------------------------------------------------------------
# Delays
# ----------------------------------------------------------------------------

def specify(text):
    return sorted((pin, sign, output, round(float(rise) * 1000), round(float(fall) * 1000))
                  for _, pin, sign, output, rise, fall in PATH.findall(text))


@pytest.mark.parametrize("added", [(0.015,), (0.015, 0.03, 0.06, 0.12)])
def test_specify_entries_by_value_past_added_points(tmp_path, added):
    # Points added below the fourth move it along the index, and the delay
    # must still be the one at POINT.
    models, written = build(tmp_path, ["ha_fa_bxfa_1"], size=7, added=added)
    assert specify(models["ha_fa_bxfa_1"]) == sorted(
        (arc.pin, SIGNS[arc.sense], arc.output, arc.rise, arc.fall) for arc in written)


def test_kit_point_is_the_fourth_of_the_kit_grid(kit):
    _, library = kit
    assert verilog.kit_point(library, LOGICS["ha_inv_1"]) == pytest.approx((0.122474, 0.00952062),
                                                                           rel=1e-5)
    assert verilog.kit_point(library, LOGICS["ha_fa_ema_1"]) == pytest.approx(
        (0.122474, 0.00884774), rel=1e-5)


def test_kit_point_refuses_a_small_grid(tmp_path):
    path = write(tmp_path, liberty([LOGICS[FA]], size=3)[0])
    with pytest.raises(VerilogError, match="grid of 3x3, 4x4 at least is needed"):
        verilog.kit_point(liberty_reader.read(path), LOGICS["ha_fa_ema_1"])


@pytest.mark.parametrize("size", [4, 7])
@pytest.mark.parametrize("name", sorted(LOGICS))
def test_specify_entries(tmp_path, name, size):
    models, written = build(tmp_path, [name], size=size)
    assert specify(models[name]) == sorted(
        (arc.pin, SIGNS[arc.sense], arc.output, arc.rise, arc.fall) for arc in written)


def simulated_delays(tmp_path, logic, models, written):
    """Toggle every input in every side state; compare each output edge with its arc."""
    width = len(logic.inputs)
    steps = []
    for place in range(width):
        for index in range(2 ** width):
            if not index >> (width - 1 - place) & 1:
                steps += [index, index | 1 << (width - 1 - place), index]
    body = [f'    always @({pin}) $display("edge %t {pin} %b", $realtime, {pin});'
            for pin in logic.outputs]
    body += ["    initial begin", '        $timeformat(-12, 0, "", 0);']
    body += [f"        vector = {width}'d{index}; #10;" for index in steps]
    body += ["        $finish;", "    end"]
    lines = simulate(tmp_path, models, bench(logic, body))

    delays = {}
    for arc in written:
        for state in arc.states:
            delays[arc.pin, arc.output, tuple(state.values())] = (arc.rise, arc.fall)
    expected, checked = [], set()
    for number, (before, after) in enumerate(zip(steps, steps[1:]), 1):
        moved = before ^ after
        if bin(moved).count("1") != 1:
            continue
        checked.add(number)
        place = width - moved.bit_length()
        bits = format(after, f"0{width}b")
        state = tuple(int(bit) for other, bit in enumerate(bits) if other != place)
        for output in logic.outputs:
            old, new = logic.table[output][before], logic.table[output][after]
            if old != new:
                pin = logic.inputs[place]
                others = dict(zip([n for n in logic.inputs if n != pin], state))
                if logic.is_reduced(pin, output, others):
                    # an arc of reduced swing has no path, so the model moves at once
                    rise, fall = 0, 0
                else:
                    rise, fall = delays[pin, output, state]
                expected.append((number * STEP_PS + (rise if new else fall), output, str(new)))
    found = [(int(time), pin, level) for _, time, pin, level in
             (line.split() for line in lines if line.startswith("edge "))]
    found = [event for event in found if event[0] // STEP_PS in checked]
    assert checked and expected
    assert sorted(found) == sorted(expected)


@pytest.mark.parametrize("when", [False, True])
@pytest.mark.parametrize("name", sorted(LOGICS))
def test_simulated_delays(tmp_path, name, when):
    models, written = build(tmp_path, [name], when=when)
    simulated_delays(tmp_path, LOGICS[name], models, written)


def test_rise_is_rise(tmp_path):
    name = "ha_inv_1"
    models, written = build(tmp_path, [name])
    swapped, written_swapped = build(tmp_path, [name], swap=True)
    assert models[name] != swapped[name]
    assert [(arc.rise, arc.fall) for arc in written] == \
        [(arc.fall, arc.rise) for arc in written_swapped]
    assert specify(swapped[name]) == [("A", "-", "Y", written[0].fall, written[0].rise)]
    simulated_delays(tmp_path, LOGICS[name], swapped, written_swapped)


# ----------------------------------------------------------------------------
# Refused Liberty
# ----------------------------------------------------------------------------

def write(tmp_path, text):
    path = tmp_path / "test.lib"
    path.write_text(text)
    return path


def test_missing_cell(tmp_path):
    path = write(tmp_path, liberty([LOGICS["ha_inv_1"]])[0])
    with pytest.raises(VerilogError, match=r": no cell group for ha_fa_bxfa_1$"):
        verilog.models(ROOT / TRUTH, path, ["ha_inv_1", "ha_fa_bxfa_1"], POINTS)


def test_unknown_cell(tmp_path):
    path = write(tmp_path, liberty([LOGICS["ha_inv_1"]])[0])
    with pytest.raises(VerilogError, match=r"truth.toml: no cell ha_nand2_1$"):
        verilog.models(ROOT / TRUTH, path, ["ha_nand2_1"], POINTS)


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        verilog.models(ROOT / TRUTH, tmp_path / "absent.lib", ["ha_inv_1"], POINTS)


@pytest.mark.parametrize("name, options, words", [
    ("ha_inv_1", {"drop": {("ha_inv_1", "A", "Y", NEGATIVE, None)}},
     "cell ha_inv_1: pin Y: arc A -> Y: no negative_unate timing group"),
    (FA, {"drop": {(FA, "A", "SUM", NEGATIVE, None)}},
     f"cell {FA}: pin SUM: arc A -> SUM: no negative_unate timing group"),
    (FA, {"drop": {(FA, "CIN", "SUM", NEGATIVE, "A&!B")}, "when": True},
     f"cell {FA}: pin SUM: arc CIN -> SUM: no negative_unate timing group "
     f"for side states A=1 B=0"),
    ("ha_inv_1", {"omit": "cell_fall"}, "cell ha_inv_1: pin Y: arc A -> Y: no cell_fall"),
    ("ha_inv_1", {"omit": "cell_rise"}, "cell ha_inv_1: pin Y: arc A -> Y: no cell_rise"),
    ("ha_fa_bxfa_1", {"size": 3},
     "cell ha_fa_bxfa_1: pin COUT: arc B -> COUT: cell_rise has no entry at 0.08 ns and 0.08 pF"),
])
def test_missing_arc(tmp_path, name, options, words):
    path = write(tmp_path, liberty([LOGICS[name]], **options)[0])
    with pytest.raises(VerilogError) as caught:
        verilog.models(ROOT / SOURCES[name], path, [name], POINTS)
    assert str(caught.value).startswith(str(path) + ":")
    assert str(caught.value).endswith(words)


def test_sequential_arc(tmp_path):
    text = liberty([LOGICS["ha_inv_1"]])[0].replace('"combinational"', '"setup_rising"')
    with pytest.raises(VerilogError, match=r"cell ha_inv_1: pin Y: "
                                           r"timing_type setup_rising is not combinational$"):
        verilog.models(ROOT / TRUTH, write(tmp_path, text), ["ha_inv_1"], POINTS)


def test_arc_not_in_truth(tmp_path):
    text = liberty([dataclasses.replace(LOGICS[FA], name="ha_fa_bxfa_1")])[0]
    with pytest.raises(VerilogError, match=r"cell ha_fa_bxfa_1: pin COUT: arc A -> COUT: "
                                           r"timing_sense positive_unate is not in the truth"):
        verilog.models(ROOT / TRUTH, write(tmp_path, text), ["ha_fa_bxfa_1"], POINTS)


@pytest.mark.parametrize("old, new, words", [
    ('when : "!B&CIN"',   'when : "!B&D"',     "is not a condition on B CIN"),
    ('when : "!B&CIN"',   'when : "!B&&CIN"',  "is garbled"),
    ('when : "!B&CIN"',   'when : "B^CIN"',    "is not a condition on B CIN"),
    ('when : "!B&CIN"',   'when : "B&!CIN"',   "arc A -> COUT: second positive_unate timing group"),
    ('when : "!B&!CIN"',  'when : "!B&CIN"',   "allows states that are not positive_unate"),
    ('time_unit : "1ns"', 'time_unit : "1ps"', "time_unit is 1ps, 1ns is needed"),
])
def test_refused_liberty(tmp_path, old, new, words):
    text = liberty([LOGICS[FA]], when=True)[0]
    assert old in text
    path = write(tmp_path, text.replace(old, new, 1))
    with pytest.raises(VerilogError, match=re.escape(words)):
        verilog.models(ROOT / KITREF, path, [FA], POINTS)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def command(tmp_path, lib, *cells):
    # A kit of the test's own, whose grids put POINT fourth on both axes
    kit = tmp_path / "kit.lib"
    kit.write_text(liberty([LOGICS["sky130_fd_sc_hd__inv_1"], LOGICS[FA]])[0])
    return subprocess.run([sys.executable, "-m", "hazel_ring.verilog", "--truth", str(TRUTH),
                           "--lib", str(lib), "--kit-lib", str(kit),
                           "--out", str(tmp_path / "verilog"), *cells],
                          cwd=ROOT, capture_output=True, text=True)


def test_command(tmp_path):
    names = ["ha_inv_1", "ha_fa_bxfa_1"]
    path = write(tmp_path, liberty([LOGICS[name] for name in names])[0])
    run = command(tmp_path, path, *names)
    assert run.returncode == 0, run.stderr
    for name in names:
        text = (tmp_path / "verilog" / f"{name}.v").read_text()
        assert text == verilog.models(TRUTH, path, [name], POINTS)[name]
        assert text.splitlines()[:4] == [
            "// " + "-" * 76,
            f"// {name}.v  Behavioural model of {name}",
            "// " + "-" * 76,
            f"// Generated by `python -m hazel_ring.verilog` from cells/truth.toml and {path}; "
            "do not edit."]


def test_command_refuses(tmp_path):
    path = write(tmp_path, liberty([LOGICS["ha_inv_1"]])[0])
    run = command(tmp_path, path, "ha_inv_1", "ha_fa_bxfa_1")
    assert run.returncode == 1
    assert "no cell group for ha_fa_bxfa_1" in run.stderr
    assert not (tmp_path / "verilog").exists()


# ----------------------------------------------------------------------------
# Liberty reader
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, line, words", [
    ("unclosed_group",     4,  "library (unclosed) is not closed"),
    ("missing_semicolon",  8,  "';' expected, found 'pin'"),
    ("unquoted_function",  9,  "unexpected character '!'"),
    ("unclosed_comment",   6,  "comment not closed"),
    ("unclosed_string",    7,  "string not closed"),
    ("text_after_library", 10, "nothing expected after the library"),
    ("attribute_twice",    8,  "area given twice in cell (ha_inv_1)"),
    ("no_library",         4,  "'library' expected"),
])
def test_reader_refused(case, line, words):
    path = CASES / f"{case}.lib"
    with pytest.raises(LibertyError) as caught:
        liberty_reader.read(path)
    assert str(caught.value).startswith(f"{path}:{line}: ")
    assert words in str(caught.value)


@pytest.mark.parametrize("kind, line, words", [
    ("cell_rise",       11, "rows of unequal length"),
    ("cell_fall",       18, "bad number in '0.020, 0.021, 0.02x2'"),
    ("rise_transition", 25, "index_1 does not fit a table of 3 by 3"),
])
def test_reader_tables(kind, line, words):
    path = CASES / "tables.lib"
    timing = liberty_reader.read(path).named("cell", "ha_inv_1").named("pin", "Y")
    (group,) = timing.subgroups("timing")[0].subgroups(kind)
    with pytest.raises(LibertyError) as caught:
        liberty_reader.table(group)
    assert str(caught.value).startswith(f"{path}:{line}: {kind}: ")
    assert words in str(caught.value)
    good = timing.subgroups("timing")[0].subgroups("fall_transition")[0]
    assert liberty_reader.table(good)[1] == [0.020, 0.021, 0.022]


@pytest.fixture(scope="module")
def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    path = Path(root) / KIT_LIB
    return path, liberty_reader.read(path)


def test_kit_inverter(kit):
    _, library = kit
    assert library.args == ("sky130_fd_sc_hd__tt_025C_1v80",)
    assert library.attributes["time_unit"] == "1ns"
    pin = library.named("cell", "sky130_fd_sc_hd__inv_1").named("pin", "Y")
    assert pin.attributes["function"] == "(!A)"
    (timing,) = pin.subgroups("timing")
    assert (timing.attributes["related_pin"], timing.attributes["timing_sense"]) == ("A", NEGATIVE)
    rise = timing.named("cell_rise", "del_1_7_7")
    rows = liberty_reader.table(rise)
    assert [len(entries) for entries in rows] == [7] * 7
    assert rows[3][3] == 0.1211221
    assert liberty_reader.table(timing.named("cell_fall", "del_1_7_7"))[3][3] == 0.087258
    transitions = [float(word) for word in rise.complex_attribute("index_1")[0].split(",")]
    loads = [float(word) for word in rise.complex_attribute("index_2")[0].split(",")]
    assert transitions[3] == pytest.approx(0.1224745, abs=1e-6)
    assert loads[3] == pytest.approx(0.0095206, abs=1e-7)


def test_kit_full_adder(kit):
    _, library = kit
    cell = library.named("cell", FA)
    assert cell.named("pin", "COUT").attributes["function"] == "(A&B) | (A&CIN) | (B&CIN)"
    groups = [(timing.attributes["related_pin"], timing.attributes["timing_sense"])
              for timing in cell.named("pin", "SUM").subgroups("timing")]
    assert groups == [(pin, sense) for pin in ("A", "B", "CIN") for sense in (POSITIVE, NEGATIVE)]
    assert ("capacitive_load_unit", ("1.0000000000", "pf")) in library.complex


def test_kit_model_refuses_tables_on_another_index(kit):
    # The kit's fa_1 puts SUM on a load index of its own, so the point of its
    # first table (COUT's) is no entry of SUM's tables.
    path, library = kit
    with pytest.raises(VerilogError, match="pin SUM: arc A -> SUM: cell_rise has no entry at"):
        verilog.model(LOGICS[FA], library.named("cell", FA), KITREF, path,
                      verilog.kit_point(library, LOGICS[FA]))


@pytest.mark.parametrize("name", ["sky130_fd_sc_hd__inv_1"])
def test_kit_model(tmp_path, kit, name):
    path, library = kit
    cell = library.named("cell", name)
    text = verilog.model(LOGICS[name], cell, KITREF, path, verilog.kit_point(library, LOGICS[name]))
    expected = []
    for pin in cell.subgroups("pin"):
        for timing in pin.subgroups("timing"):
            rise, fall = (liberty_reader.table(timing.subgroups(kind)[0])[3][3]
                          for kind in ("cell_rise", "cell_fall"))
            expected.append((timing.attributes["related_pin"],
                             SIGNS[timing.attributes["timing_sense"]], pin.args[0],
                             round(rise * 1000), round(fall * 1000)))
    assert specify(text) == sorted(expected)
    assert len(expected) == 1


def test_grid_of_a_cell_by_hand(tmp_path):
    path = write(tmp_path, liberty([LOGICS["ha_inv_1"]])[0])
    assert liberty_reader.grid(liberty_reader.read(path), "ha_inv_1") == (
        (0.01, 0.02, 0.04, 0.08), (0.01, 0.02, 0.04, 0.08))


@pytest.mark.parametrize("old, new, words", [
    ('cell ("ha_inv_1")', 'cell ("ha_fa_bxfa_1")', "no delay table of ha_inv_1"),
    ('index_2("0.0100, 0.0200', 'index_2("0.0100, 0.02x0', "bad index_2"),
])
def test_grid_refuses(tmp_path, old, new, words):
    text = liberty([LOGICS["ha_inv_1"]])[0]
    assert old in text
    path = write(tmp_path, text.replace(old, new))
    with pytest.raises(LibertyError, match=words):
        liberty_reader.grid(liberty_reader.read(path), "ha_inv_1")
