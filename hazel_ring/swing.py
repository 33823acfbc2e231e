# ----------------------------------------------------------------------------
# swing.py  Output and restored levels over every vector pair
# ----------------------------------------------------------------------------

from __future__ import annotations

import argparse
import itertools
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from . import truth
from .engine import netlist

TRUTH    = "cells/truth.toml"
LEVELS   = "levels.txt"

# The slowest output settles to 1 mV in 1.3 ns at ss_100C_1v60, so a vector
# is held about eight times as long.
HOLD_PS  = 10_000
EDGE_PS  = 100                  # input ramp, 0 to 100%
STEP_PS  = 10                   # transient step and the grid the levels are read on
HISTORY  = 2                    # vectors before each level that a pass output's walk varies
GUARD_PS = 100                  # the end level is read this long before the next edge


class SwingError(Exception):
    pass


@dataclass(frozen=True)
class Bench:
    name: str
    cell: str
    restored: bool              # levels are those of ha_inv_1 after each output
    deck: str
    history: int = HISTORY      # vectors before each level that the walk varies


# Every node of ha_fa_axa3r_1 is driven at every vector, so its levels depend
# on the vector before alone and its walk takes each ordered pair once.
BENCHES = {
    "swing_axa3":     Bench("swing_axa3", "ha_fa_axa3_1", False, "benches/swing_axa3.sp"),
    "restored_axa3":  Bench("restored_axa3", "ha_fa_axa3_1", True, "benches/restored_axa3.sp"),
    "swing_axa3r":    Bench("swing_axa3r", "ha_fa_axa3r_1", False, "benches/swing_axa3r.sp", 1),
    "restored_axa3r": Bench("restored_axa3r", "ha_fa_axa3r_1", True, "benches/restored_axa3r.sp",
                            1),
}


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

def vectors(width: int) -> list[str]:
    return ["".join(bits) for bits in itertools.product("01", repeat=width)]


def walk(width: int, depth: int = 1) -> list[str]:
    """Vectors in an order that holds every run of depth + 1 vectors, each
    differing from the one before, exactly once.

    A run is a step between two runs of depth vectors, and every such run has
    as many steps leaving it as entering it, so one closed walk (an Euler
    circuit, by Hierholzer's method) takes them all. Steps leave each run in
    counting order, so the walk is always the same.
    """
    names = vectors(width)
    runs = [(name,) for name in names]
    for _ in range(depth - 1):
        runs = [run + (name,) for run in runs for name in names if name != run[-1]]
    leaving = {run: [run[1:] + (name,) for name in names if name != run[-1]] for run in runs}
    stack, found = [runs[0]], []
    while stack:
        here = stack[-1]
        if leaving[here]:
            stack.append(leaving[here].pop(0))
        else:
            found.append(stack.pop())
    found.reverse()
    return list(found[0][:-1]) + [run[-1] for run in found]


def steps(order: list[str], depth: int = 1) -> list[tuple[str, ...]]:
    """Every run of depth + 1 vectors of the walk, in order."""
    return list(zip(*(order[shift:] for shift in range(depth + 1))))


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def spice_time(picoseconds: int) -> str:
    return f"{picoseconds}p" if picoseconds % 1000 else f"{picoseconds // 1000}n"


def pwl_source(name: str, net: str, bits: list[str], hold_ps: int) -> list[str]:
    points = [f"0 {'{vdd}' if bits[0] == '1' else '0'}"]
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        start = index * hold_ps
        old, new = ("{vdd}", "0") if bits[index] == "0" else ("0", "{vdd}")
        points.append(f"{spice_time(start)} {old} {spice_time(start + EDGE_PS)} {new}")
    lines = [f"{name:<5} {net:<4} 0 pwl("]
    for chunk in range(0, len(points), 4):
        lines.append("+ " + " ".join(points[chunk:chunk + 4]))
    lines[-1] += ")"
    return lines


def deck(bench: Bench, schematic: str, hold_ps: int = HOLD_PS) -> str:
    cell = netlist.read_cdl(schematic)
    order = walk(len(cell.inputs), bench.history)
    stop = len(order) * hold_ps
    if hold_ps % STEP_PS or (hold_ps // 2) % STEP_PS or hold_ps <= 2 * GUARD_PS:
        raise SwingError(f"a hold of {hold_ps} ps does not fit the {STEP_PS} ps grid")

    nets = {port: port.lower() for port in cell.inputs + cell.outputs}
    nets.update(VGND="0", VNB="0", VPB="vpwr", VPWR="vpwr")
    measured = {pin: (f"{nets[pin]}_restored" if bench.restored else nets[pin])
                for pin in cell.outputs}

    run = "every vector pair" if bench.history == 1 else f"every run of {bench.history + 1} vectors"
    if bench.restored:
        title = f"Restored levels of {cell.name} over {run}"
    else:
        title = f"Output levels of {cell.name} over {run}"
    lines = [f"* {Path(bench.deck).name}  {title}",
             "* " + "-" * 76,
             "* Generated by python -m hazel_ring.swing write (hazel_ring/swing.py);",
             "* edit the generator, not this file.",
             "",
             f"* The deck brings the schematic of {cell.name} for runs on it. signoff",
             "* drops this copy and simulates its own netlist, the extraction where the",
             "* cell is listed.",
             f'.include "$ROOT/{schematic}"',
             "",
             ".param vdd=1.8",
             "",
             "* supply",
             "vpwr  vpwr 0 {vdd}",
             "",
             f"* inputs, ideal, {len(order)} vectors of {hold_ps / 1000:g} ns"]
    if bench.history == 1:
        lines += ["* The vectors follow one walk in which every ordered pair of distinct",
                  "* vectors is one step, so each level is read after each possible",
                  "* predecessor and stored charge cannot hide a bad level."]
    else:
        lines += ["* The vectors follow one walk that holds every run of three vectors, each",
                  "* differing from the one before, once, so each level is read after every",
                  "* two vectors that can come before it. A pass output that floats keeps",
                  "* the level of the vector before, so a single predecessor can hide a",
                  "* bad level."]
    lines += ["*   " + " ".join(order[start:start + 19]) for start in range(0, len(order), 19)]
    for position, pin in enumerate(cell.inputs):
        lines += pwl_source(f"v{nets[pin]}", nets[pin], [vector[position] for vector in order],
                         hold_ps)

    lines += ["", "* cell under test",
              f"xdut {' '.join(nets[port] for port in cell.ports)} {cell.name}", ""]
    if bench.restored:
        lines += ["* restoring inverters into the D pins of the kit's flip-flop",
                  "* The clock is held low, so each master latch is transparent and its D",
                  "* pin presents the load of a flip-flop in the array.",
                  "vclock clock 0 0"]
        for pin in cell.outputs:
            net = nets[pin]
            lines += [f"xrestore_{net} {net} 0 0 vpwr vpwr {measured[pin]} ha_inv_1",
                      f"xcapture_{net} clock {measured[pin]} 0 0 vpwr vpwr {net}_q "
                      f"sky130_fd_sc_hd__dfxtp_1"]
    else:
        lines.append("* loads, one ha_inv_1 on each output as in the array and the rings")
        for pin in cell.outputs:
            net = nets[pin]
            lines.append(f"xload_{net} {net} 0 0 vpwr vpwr {net}_load ha_inv_1")

    saved = " ".join(measured[pin] for pin in cell.outputs)
    lines += ["",
              "* levels at the middle and the end of each hold, one line per run",
              ".control",
              "set num_threads=1",
              f"save vpwr {saved}",
              f"tran {spice_time(STEP_PS)} {spice_time(stop)}",
              "let supply = mean(v(vpwr))",
              f'echo "vdd $&supply" > {LEVELS}',
              f"linearize {saved}"]
    for index, history in enumerate(steps(order, bench.history), start=bench.history):
        middle = (index * hold_ps + hold_ps // 2) // STEP_PS
        end = ((index + 1) * hold_ps - GUARD_PS) // STEP_PS
        words = ["step " + " ".join(history)]
        for pin in cell.outputs:
            net = measured[pin]
            lines += [f"let {nets[pin]}_middle = v({net})[{middle}]",
                      f"let {nets[pin]}_end = v({net})[{end}]"]
            words.append(f"{pin} $&{nets[pin]}_middle $&{nets[pin]}_end")
        lines.append(f'echo "{" ".join(words)}" >> {LEVELS}')
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Levels
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Level:
    before: str
    after: str
    output: str
    middle: float               # V, half way through the hold
    end: float                  # V, at the end of the hold
    earlier: str = ""           # the vector before `before`


@dataclass(frozen=True)
class Worst:
    output: str
    vector: str
    high: bool                  # the level should be high
    level: float                # V
    before: str                 # the vector it was reached from
    earlier: str = ""           # and the one before that


def _number(text: str) -> float:
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(text)
    return value


def read_levels(path, outputs, width, history=HISTORY) -> tuple[float, list[Level]]:
    """The supply and every level of a levels file, refused unless complete."""
    path = Path(path)
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except OSError as error:
        raise SwingError(f"{path}: {error.strerror}") from None
    known = set(vectors(width))
    count = history + 1
    names = ("EARLIER " if history > 1 else "") + "BEFORE AFTER"
    shape = f"step {names} " + " ".join(f"{pin} MIDDLE END" for pin in outputs)

    vdd, found, seen = None, [], {}
    for number, text in enumerate(lines, start=1):
        words = text.split()
        where = f"{path}: line {number} {text!r}"
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "vdd":
            if vdd is not None:
                raise SwingError(f"{where}: a second vdd line")
            try:
                vdd = _number(words[1]) if len(words) == 2 else math.nan
            except ValueError:
                vdd = math.nan
            if not vdd > 0:
                raise SwingError(f"{where}: not 'vdd VOLTS'")
            continue

        try:
            if words[0] != "step" or len(words) != 1 + count + 3 * len(outputs):
                raise ValueError
            run = tuple(words[1:1 + count])
            if set(run) - known:
                raise ValueError
            levels = []
            for position, pin in enumerate(outputs):
                first = 1 + count + 3 * position
                name, middle, end = words[first:first + 3]
                if name != pin:
                    raise ValueError
                levels.append(Level(run[-2], run[-1], pin, _number(middle), _number(end),
                                    run[-3] if count > 2 else ""))
        except ValueError:
            raise SwingError(f"{where}: not '{shape}'") from None
        for one, two in zip(run, run[1:]):
            if one == two:
                raise SwingError(f"{where}: holds vector {one} twice")
        if run in seen:
            raise SwingError(f"{where}: step {' '.join(run)} repeats line {seen[run]}")
        seen[run] = number
        found += levels

    if vdd is None:
        raise SwingError(f"{path}: no vdd line")
    missing = [run for run in steps(walk(width, history), history) if run not in seen]
    if missing:
        raise SwingError(f"{path}: no line for step {' '.join(sorted(missing)[0])}"
                         + (f" and {len(missing) - 1} more" if len(missing) > 1 else ""))
    return vdd, found


def worst(levels, expected) -> dict[tuple[str, str], Worst]:
    """The lowest high and the highest low of each output at each vector,
    over the second half of every hold (its middle and its end).

    A passed level still creeps at the end of a hold, so a level read
    anywhere in the second half stays on the safe side of this one.
    expected(output, vector) gives the logic level that the output should
    hold. Levels are taken in a fixed order, so equal levels give the same
    predecessor whatever order they were simulated in.
    """
    picked = {}
    for level in sorted(levels, key=lambda one: (one.output, one.after, one.before, one.earlier)):
        key = (level.output, level.after)
        high = bool(expected(level.output, level.after))
        value = min(level.middle, level.end) if high else max(level.middle, level.end)
        held = picked.get(key)
        if held is None or (value < held.level if high else value > held.level):
            picked[key] = Worst(level.output, level.after, high, value, level.before,
                                level.earlier)
    return picked


def figures(vdd, levels, picked) -> dict[str, float]:
    found = {}
    for output in sorted({one.output for one in picked.values()}):
        name = output.lower()
        highs = [one.level for one in picked.values() if one.output == output and one.high]
        lows = [one.level for one in picked.values() if one.output == output and not one.high]
        if highs:
            found[f"{name}_high_share"] = min(highs) / vdd
            found[f"{name}_high_v"] = min(highs)
        if lows:
            found[f"{name}_low_share"] = max(lows) / vdd
            found[f"{name}_low_v"] = max(lows)
    found["settle_share"] = max(abs(one.end - one.middle) for one in levels) / vdd
    for key in sorted(picked):
        found[f"{key[0].lower()}_at_{key[1]}"] = picked[key].level
    return found


def post(bench: Bench, folder, truth_path=TRUTH) -> dict[str, float]:
    try:
        logic = truth.read(truth_path)[bench.cell]
    except KeyError:
        raise SwingError(f"{truth_path}: no truth table of {bench.cell}") from None
    vdd, levels = read_levels(Path(folder) / LEVELS, logic.outputs, len(logic.inputs),
                              bench.history)

    def expected(output, vector):
        value = logic.value(output, vector)
        return 1 - value if bench.restored else value

    return figures(vdd, levels, worst(levels, expected))


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m hazel_ring.swing")
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("write", help="write the decks of every bench")
    write.add_argument("benches", nargs="*", default=sorted(BENCHES))
    reader = commands.add_parser("post", help="print the figures of one run")
    reader.add_argument("bench", choices=sorted(BENCHES))
    reader.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"),
                        help="the run's folder (default: $SIGNOFF_DIR)")
    reader.add_argument("--truth", default=TRUTH)
    args = parser.parse_args(argv)

    try:
        if args.command == "write":
            for name in args.benches:
                if name not in BENCHES:
                    raise SwingError(f"no bench {name}; there are {', '.join(sorted(BENCHES))}")
                bench = BENCHES[name]
                text = deck(bench, f"cdl/{bench.cell}.cdl")
                Path(bench.deck).write_text(text, encoding="utf-8")
            return 0

        if not args.folder:
            raise SwingError("no run folder: give --folder or set SIGNOFF_DIR")
        for name, value in post(BENCHES[args.bench], args.folder, args.truth).items():
            print(f"{name} = {value:.6g}")
    except (SwingError, truth.TruthError, netlist.NetlistError, OSError) as error:
        print(f"swing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
