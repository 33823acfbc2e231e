# ----------------------------------------------------------------------------
# test_swing.py  Swing and restored-level benches over vector runs
# ----------------------------------------------------------------------------

import itertools
import os
import re
from pathlib import Path

import pytest

from hazel_ring import swing, truth
from hazel_ring.charz import models
from hazel_ring.charz import run as runs
from hazel_ring.swing import Level, SwingError

ROOT    = Path(__file__).resolve().parent.parent
CASES   = ROOT / "tests" / "cases" / "swing"
TRUTH   = ROOT / "cells" / "truth.toml"
CELL    = "ha_fa_axa3_1"
SETTLED = "ha_fa_axa3r_1"
OUTPUTS = ("COUT", "SUM")
HIGH    = {"COUT": {"011", "101", "110", "111"}, "SUM": {"001", "111"}}


def high_at(output, vector):
    return vector in HIGH[output]


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

def test_walk_holds_every_ordered_pair_once():
    pairs = swing.steps(swing.walk(3))
    assert len(pairs) == 56
    assert sorted(pairs) == sorted(itertools.permutations(swing.vectors(3), 2))
    assert not [pair for pair in pairs if pair[0] == pair[1]]


def test_walk_of_the_benches_holds_every_run_of_three_once():
    order = swing.walk(3, swing.HISTORY)
    runs = swing.steps(order, swing.HISTORY)
    expected = [(a, b, c) for a in swing.vectors(3) for b in swing.vectors(3)
                for c in swing.vectors(3) if a != b and b != c]
    assert len(runs) == len(expected) == 392
    assert sorted(runs) == sorted(expected)
    assert len(order) == 394 and order[:2] == order[-2:]


def seconds(word):
    scale = {"p": 1e-12, "n": 1e-9}
    return float(word[:-1]) * scale[word[-1]] if word[-1] in scale else float(word)


def sources(deck):
    """The breakpoints of each input source, read back from its PWL."""
    text = re.sub(r"\n\+", " ", deck)
    found = {}
    for name, points in re.findall(r"^v(\w+)\s+\w+\s+0 pwl\((.*?)\)", text, re.MULTILINE):
        words = points.split()
        found[name] = ([seconds(word) for word in words[0::2]],
                       [0 if word == "0" else 1 for word in words[1::2]])
    return found


@pytest.mark.parametrize("name", sorted(swing.BENCHES))
def test_deck_applies_the_walk(name):
    bench = swing.BENCHES[name]
    text = (ROOT / bench.deck).read_text()
    points = sources(text)
    hold = swing.HOLD_PS * 1e-12
    for index, vector in enumerate(swing.walk(3, bench.history)):
        middle = (index + 0.5) * hold
        applied = ""
        for pin in ("a", "b", "cin"):
            times, values = points[pin]
            applied += str(values[max(i for i, time in enumerate(times) if time <= middle)])
        assert applied == vector, f"vector {index} of the walk"
    runs = [tuple(line.split()) for line in
            re.findall(r'^echo "step ((?:\d{3} )+)', text, re.MULTILINE)]
    assert runs == swing.steps(swing.walk(3, bench.history), bench.history)


@pytest.mark.parametrize("name", sorted(swing.BENCHES))
def test_committed_deck_is_the_generated_one(name):
    bench = swing.BENCHES[name]
    assert (ROOT / bench.deck).read_text() == swing.deck(bench, f"cdl/{bench.cell}.cdl")


@pytest.mark.parametrize("hold, accepted", [
    (200, False),           # twice the guard before the next edge
    (220, True),
    (10_005, False),        # off the 10 ps grid
    (10_010, False),        # its half is off the grid
    (10_020, True),
])
def test_hold_must_fit_the_grid(hold, accepted):
    bench = swing.BENCHES["swing_axa3"]
    if accepted:
        assert "step 000 111 000" in swing.deck(bench, f"cdl/{CELL}.cdl", hold)
    else:
        with pytest.raises(SwingError, match=f"a hold of {hold} ps"):
            swing.deck(bench, f"cdl/{CELL}.cdl", hold)


# ----------------------------------------------------------------------------
# Worst level
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("vector, first, second", [
    ("011", 1.62, 1.79),        # COUT high: the lower is kept
    ("010", 0.21, 0.02),        # COUT low: the higher is kept
])
def test_worst_in_either_order(vector, first, second):
    found = [Level("001", vector, "COUT", first, first),
             Level("111", vector, "COUT", second, second)]
    for order in (found, found[::-1]):
        picked = swing.worst(order, high_at)[("COUT", vector)]
        assert (picked.level, picked.before) == (first, "001")
        assert picked.high == high_at("COUT", vector)


def test_equal_levels_keep_one_predecessor_in_either_order():
    found = [Level("001", "011", "COUT", 1.7, 1.7), Level("111", "011", "COUT", 1.7, 1.7)]
    kept = {swing.worst(order, high_at)[("COUT", "011")].before for order in (found, found[::-1])}
    assert kept == {"001"}


@pytest.mark.parametrize("middle, end, high, kept", [
    (1.50, 1.60, True, 1.50),   # a high still rising: its middle is the worse
    (1.60, 1.50, True, 1.50),
    (0.85, 0.82, False, 0.85),  # a low still falling: its middle is the worse
    (0.82, 0.85, False, 0.85),
])
def test_worst_over_the_second_half_of_a_hold(middle, end, high, kept):
    vector = "011" if high else "010"
    picked = swing.worst([Level("001", vector, "COUT", middle, end)], high_at)
    assert picked[("COUT", vector)].level == kept


@pytest.mark.parametrize("first, second", [(0.53, 0.88), (0.88, 0.53)])
def test_worst_high_over_two_vectors_before(first, second):
    # COUT floats at 010, so 110 reached through 000 starts from a low and
    # through 100 from a pfet-passed low of 0.8 V
    found = [Level("010", "110", "COUT", first, first, "000"),
             Level("010", "110", "COUT", second, second, "100")]
    for order in (found, found[::-1]):
        picked = swing.worst(order, high_at)[("COUT", "110")]
        assert picked.level == 0.53
        assert picked.earlier == ("000" if first == 0.53 else "100")


def test_figures_take_the_worst_vector_in_either_order():
    found = [Level("000", "011", "COUT", 1.70, 1.70), Level("000", "101", "COUT", 1.50, 1.50),
             Level("001", "010", "COUT", 0.30, 0.30), Level("001", "100", "COUT", 0.10, 0.10)]
    for order in (found, found[::-1]):
        figures = swing.figures(2.0, order, swing.worst(order, high_at))
        assert figures["cout_high_share"] == pytest.approx(0.75)
        assert figures["cout_low_share"] == pytest.approx(0.15)
        assert figures["cout_high_v"] == pytest.approx(1.50)
        assert figures["cout_low_v"] == pytest.approx(0.30)


def test_settle_takes_the_largest_change_in_either_direction():
    found = [Level("000", "011", "COUT", 1.70, 1.75), Level("000", "010", "COUT", 0.30, 0.20)]
    for order in (found, found[::-1]):
        figures = swing.figures(2.0, order, swing.worst(order, high_at))
        assert figures["settle_share"] == pytest.approx(0.05)


@pytest.mark.parametrize("adder", ["axa3"])
def test_restored_levels_expect_the_inverse(tmp_path, adder):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "levels.txt").write_text((CASES / "levels_tt.txt").read_text())
    swing_figures = swing.post(swing.BENCHES[f"swing_{adder}"], folder, TRUTH)
    restored = swing.post(swing.BENCHES[f"restored_{adder}"], folder, TRUTH)
    # the same file read as restored levels is all wrong, so every share moves to the far rail
    assert swing_figures["cout_high_share"] > 0.99 and restored["cout_high_share"] < 0.01
    assert swing_figures["sum_low_share"] < 0.01 and restored["sum_low_share"] > 0.99


# ----------------------------------------------------------------------------
# Levels file
# ----------------------------------------------------------------------------

def test_complete_file():
    vdd, found = swing.read_levels(CASES / "levels_tt.txt", OUTPUTS, 3)
    assert vdd == 1.8
    assert len(found) == 392 * 2
    assert found[0] == Level("001", "000", "COUT", 1.15469e-08, 1.15554e-08, "000")


def test_complete_file_of_pairs():
    vdd, found = swing.read_levels(CASES / "levels_pairs_tt.txt", OUTPUTS, 3, 1)
    assert vdd == 1.8
    assert len(found) == 56 * 2
    assert {(one.before, one.after) for one in found} == set(itertools.permutations(
        swing.vectors(3), 2))
    assert all(one.earlier == "" for one in found)
    with pytest.raises(SwingError, match="not 'step BEFORE AFTER COUT MIDDLE END"):
        swing.read_levels(CASES / "levels_tt.txt", OUTPUTS, 3, 1)


@pytest.mark.parametrize("case, words", [
    ("missing_step",  "no line for step 000 010 011$"),
    ("repeated_step", "line 395 'step 001 000 001 .*': step 001 000 001 repeats line 4$"),
    ("garbled_level", "line 29 'step 000 010 011 COUT  1.8 .*': not 'step EARLIER BEFORE "
                      "AFTER COUT MIDDLE END SUM MIDDLE END'"),
    ("no_vdd",        "no vdd line"),
])
def test_refused(case, words):
    with pytest.raises(SwingError, match=words):
        swing.read_levels(CASES / f"{case}.txt", OUTPUTS, 3)


def test_equal_vectors_refused(tmp_path):
    path = tmp_path / "levels.txt"
    path.write_text("vdd 1.8\nstep 010 011 011 COUT 1.8 1.8 SUM 0 0\n")
    with pytest.raises(SwingError, match="line 2 .*: holds vector 011 twice"):
        swing.read_levels(path, OUTPUTS, 3)


def test_missing_file():
    with pytest.raises(SwingError, match="absent.txt"):
        swing.read_levels(CASES / "absent.txt", OUTPUTS, 3)


@pytest.mark.parametrize("name", sorted(swing.BENCHES))
def test_post_without_a_truth_table(name):
    bench = swing.BENCHES[name]
    with pytest.raises(SwingError, match=f"no truth table of {bench.cell}$"):
        swing.post(bench, CASES, ROOT / "cells" / "kitref.toml")


def test_post_command_fails_on_a_garbled_file(tmp_path, capsys):
    (tmp_path / "levels.txt").write_text((CASES / "garbled_level.txt").read_text())
    assert swing.main(["post", "swing_axa3", "--folder", str(tmp_path), "--truth", str(TRUTH)]) == 1
    assert "line 29" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Against a second simulation
# ----------------------------------------------------------------------------

def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    return Path(root)


def header(folder):
    trimmed = models.trim(kit(), "tt", {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"},
                          folder / "tt.spice")
    return [f'.lib "{trimmed}" tt', ".temp 25",
            f'.include "{ROOT / "cdl" / "ha_inv_1.cdl"}"']


def operating_points(folder, cell):
    """COUT and SUM of the same cell and loads at each vector, by DC operating points."""
    lines = [f"* operating points of {cell}", *header(folder),
             f'.include "{ROOT / "cdl" / (cell + ".cdl")}"',
             "vpwr vpwr 0 1.8", "va a 0 0", "vb b 0 0", "vcin cin 0 0",
             f"xdut a b cin 0 0 vpwr vpwr cout sum {cell}",
             "xload_cout cout 0 0 vpwr vpwr cout_load ha_inv_1",
             "xload_sum sum 0 0 vpwr vpwr sum_load ha_inv_1",
             ".control", "set num_threads=1"]
    for vector in swing.vectors(3):
        for source, bit in zip(("va", "vb", "vcin"), vector):
            lines.append(f"alter {source} dc={1.8 if bit == '1' else 0}")
        lines += ["op", "let cout_level = v(cout)", "let sum_level = v(sum)",
                  f'echo "{vector} $&cout_level $&sum_level" >> op.txt']
    lines += ["quit", ".endc", ".end", ""]
    runs.ngspice("\n".join(lines), folder)
    found = {}
    for line in (folder / "op.txt").read_text().split("\n"):
        if line:
            vector, cout, sum_ = line.split()
            found[("COUT", vector)], found[("SUM", vector)] = float(cout), float(sum_)
    assert len(found) == 16
    return found


def test_swing_share_against_operating_points(tmp_path):
    # Run on the restored adder, whose levels settle within the hold. The
    # eight-device adder's pass-device levels still creep after 10 ns, so its
    # hold levels stand up to 0.93 V from the DC operating points at tt.
    bench = swing.BENCHES["swing_axa3r"]
    text = (ROOT / bench.deck).read_text().replace("$ROOT", str(ROOT))
    title, rest = text.split("\n", 1)
    runs.ngspice("\n".join([title, *header(tmp_path), rest]), tmp_path / "bench")
    figures = swing.post(bench, tmp_path / "bench", TRUTH)
    points = operating_points(tmp_path / "op", SETTLED)

    for (output, vector), level in points.items():
        assert figures[f"{output.lower()}_at_{vector}"] == pytest.approx(level, abs=1e-3)
    logic = truth.read(TRUTH)[SETTLED]
    for output in OUTPUTS:
        highs = [level for (pin, vector), level in points.items()
                 if pin == output and logic.value(pin, vector)]
        lows = [level for (pin, vector), level in points.items()
                if pin == output and not logic.value(pin, vector)]
        assert figures[f"{output.lower()}_high_share"] == pytest.approx(min(highs) / 1.8, abs=1e-3)
        assert figures[f"{output.lower()}_low_share"] == pytest.approx(max(lows) / 1.8, abs=1e-3)
