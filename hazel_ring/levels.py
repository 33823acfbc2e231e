# ----------------------------------------------------------------------------
# levels.py  Logic levels of a reduced-swing cell from its swing bench
# ----------------------------------------------------------------------------

from __future__ import annotations

import argparse
import csv
import difflib
import math
import sys
from pathlib import Path

from . import swing, truth
from .corners import CornerError, corners

RUNS    = "build/signoff/cells/spec"           # signoff's run folders of the benches
OUT     = "signoff/levels.toml"
FITTED  = ("ss_100C_1v60", "tt_025C_1v80")     # the corners of the swing rows
SPAN    = ("ss_100C_1v60", "tt_025C_1v80", "ff_n40C_1v95")
RAIL    = 0.1                                  # share of VDD that a rail output may miss
STEP_NS = swing.HOLD_PS // 1000
DIGITS  = 4

BENCHES = {"ha_fa_axa3_1": "swing_axa3"}


class LevelsError(Exception):
    pass


# ----------------------------------------------------------------------------
# Signoff's figures
# ----------------------------------------------------------------------------

def measured(path, bench, outputs, wanted=FITTED) -> dict[tuple[str, str, str], float]:
    """(output, 'low' or 'high', corner) -> volts from signoff's values.csv.

    Every level must be there once, in volts, measured on the layout's
    extraction.
    """
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if not {"row", "where", "value", "unit", "netlist"} <= set(reader.fieldnames or ()):
                raise LevelsError(f"{path}: not signoff's values.csv "
                                  f"(columns {reader.fieldnames})")
            lines = list(reader)
    except OSError as error:
        raise LevelsError(f"{path}: {error.strerror or error}") from None
    except (csv.Error, UnicodeDecodeError) as error:
        raise LevelsError(f"{path}: not CSV ({error})") from None

    found = {}
    for output in outputs:
        for side in ("low", "high"):
            row = f"{bench}_{output.lower()}_{side}_v"
            for corner in wanted:
                rows = [line for line in lines if line["row"] == row and line["where"] == corner]
                if len(rows) != 1:
                    raise LevelsError(f"{path}: {len(rows)} values of {row} at {corner}, "
                                      f"one is needed")
                line = rows[0]
                try:
                    value = float(line["value"])
                except (TypeError, ValueError):
                    value = math.nan
                if not math.isfinite(value):
                    raise LevelsError(f"{path}: {row} at {corner} is {line['value']!r}, "
                                      f"not a number")
                if line["unit"] != "V":
                    raise LevelsError(f"{path}: {row} at {corner} is in {line['unit']!r}, "
                                      f"not V")
                if line["netlist"] != "layout":
                    raise LevelsError(f"{path}: {row} at {corner} was measured on the "
                                      f"{line['netlist']}, not on the extraction")
                found[output, side, corner] = value
    return found


# ----------------------------------------------------------------------------
# Thresholds of one corner
# ----------------------------------------------------------------------------

def worst_levels(path, logic, history=swing.HISTORY):
    """The supply and the worst level of each output at each vector of one
    corner's levels.txt, over the second half of every hold."""
    try:
        vdd, found = swing.read_levels(path, logic.outputs, len(logic.inputs), history)
    except swing.SwingError as error:
        raise LevelsError(str(error)) from None
    return vdd, swing.worst(found, logic.value)


def thresholds(vdd, picked, outputs):
    """Each output's highest 0 and lowest 1, and the vectors whose high lies
    at or under the highest low, which no threshold can tell from a low.

    A low is taken no lower than RAIL of VDD and a high no higher than
    1 - RAIL of it, the bounds that signoff holds a rail output to.
    """
    result, unrestorable = {}, set()
    for output in outputs:
        lows = [one.level for one in picked.values() if one.output == output and not one.high]
        highs = [one for one in picked.values() if one.output == output and one.high]
        if not lows or not highs:
            raise LevelsError(f"{output} is never both low and high")
        low = max(max(lows), RAIL * vdd)
        lost = {one.vector for one in highs if one.level <= low}
        kept = [one.level for one in highs if one.vector not in lost]
        if not kept:
            raise LevelsError(f"every high of {output} lies at or under its highest low "
                              f"({low:.4f} V)")
        result[output] = (low, min(min(kept), (1 - RAIL) * vdd))
        unrestorable |= lost
    return result, unrestorable


# ----------------------------------------------------------------------------
# Lines in the supply
# ----------------------------------------------------------------------------

def line(points) -> tuple[float, float]:
    """Slope and offset of the line through two (vdd, volts) points, rounded."""
    (x0, y0), (x1, y1) = points
    if x0 == x1:
        raise LevelsError(f"two corners at one supply ({x0} V)")
    slope = (y1 - y0) / (x1 - x0)
    return round(slope, DIGITS), round(y0 - slope * x0, DIGITS)


def text(term) -> str:
    slope, offset = term
    return f"{slope:.{DIGITS}f}*vdd {'-' if offset < 0 else '+'} {abs(offset):.{DIGITS}f}"


def value(term, vdd) -> float:
    return term[0] * vdd + term[1]


def fit(per_corner, outputs, supplies) -> dict[str, tuple[tuple, tuple]]:
    """Each output's levels as lines in vdd through the two fitted corners,
    refused where the high does not stay above the low at every corner."""
    result = {}
    for output in outputs:
        low = line([(supplies[c], per_corner[c][output][0]) for c in FITTED])
        high = line([(supplies[c], per_corner[c][output][1]) for c in FITTED])
        for corner in SPAN:
            if value(high, supplies[corner]) <= value(low, supplies[corner]):
                raise LevelsError(f"the levels of {output} cross at {corner}: "
                                  f"[{text(low)}, {text(high)}]")
        result[output] = (low, high)
    return result


# ----------------------------------------------------------------------------
# The generated configuration
# ----------------------------------------------------------------------------

def sequence(logic, unjudged, history=swing.HISTORY) -> list[str]:
    """The bench's walk as signoff vectors, with the unrestorable ones not judged."""
    entries = []
    for vector in swing.walk(len(logic.inputs), history):
        setting = " ".join(f"{pin}={bit}" for pin, bit in zip(logic.inputs, vector))
        entries.append(("? " if vector in unjudged else "") + setting)
    return entries


def configuration(cell, bench, fitted, unjudged, entries) -> str:
    pairs = ", ".join(f'{output} = ["{text(low)}", "{text(high)}"]'
                      for output, (low, high) in fitted.items())
    lines = ["# " + "-" * 76,
             f"# levels.toml  Logic levels of {cell} from {bench}",
             "# " + "-" * 76,
             f"# Generated by python -m hazel_ring.levels {cell} from the levels.txt of",
             f"# {bench} at {' and '.join(FITTED)} on the extraction; edit the",
             "# generator, not this file.",
             "",
             "[[cell]]",
             f'name    = "{cell}"',
             f"levels  = {{{pairs}}}",
             f"step_ns = {STEP_NS}",
             f"# not judged, no level tells their high from a low: {' '.join(sorted(unjudged))}",
             "vectors = ["]
    for start in range(0, len(entries), 4):
        lines.append("    " + " ".join(f'"{entry}",' for entry in entries[start:start + 4]))
    lines += ["]", ""]
    return "\n".join(lines)


def build(cell, runs, truth_path, limits):
    bench = BENCHES[cell]
    try:
        logic = truth.read(truth_path)[cell]
    except KeyError:
        raise LevelsError(f"{truth_path}: no truth table of {cell}") from None
    supplies = {name: entry["vdd"] for name, entry in corners(limits).items()}
    missing = [name for name in SPAN if name not in supplies]
    if missing:
        raise LevelsError(f"{limits}: no corner {missing[0]}")

    per_corner, unjudged = {}, set()
    for corner in FITTED:
        path = Path(runs) / bench / corner / swing.LEVELS
        vdd, picked = worst_levels(path, logic, swing.BENCHES[bench].history)
        if abs(vdd - supplies[corner]) > 1e-3:
            raise LevelsError(f"{path}: vdd {vdd} V, where {corner} has {supplies[corner]} V")
        per_corner[corner], lost = thresholds(vdd, picked, logic.outputs)
        unjudged |= lost
    fitted = fit(per_corner, logic.outputs, supplies)
    return configuration(cell, bench, fitted, unjudged,
                         sequence(logic, unjudged, swing.BENCHES[bench].history))


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m hazel_ring.levels")
    parser.add_argument("cell", choices=sorted(BENCHES))
    parser.add_argument("--runs", default=RUNS, help="folder of signoff's bench runs")
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--check", action="store_true",
                        help="compare with --out instead of writing it")
    parser.add_argument("--truth", default="cells/truth.toml")
    parser.add_argument("--limits", default="signoff/cells.limits.toml")
    args = parser.parse_args(argv)

    try:
        written = build(args.cell, args.runs, args.truth, args.limits)
        if not args.check:
            Path(args.out).write_text(written, encoding="utf-8")
            return 0
        try:
            held = Path(args.out).read_text(encoding="utf-8")
        except OSError as error:
            raise LevelsError(f"{args.out}: {error.strerror or error}") from None
        if held != written:
            difference = difflib.unified_diff(held.splitlines(), written.splitlines(),
                                              args.out, "the swing bench", lineterm="", n=0)
            print(f"levels: {args.out} differs from the swing bench's run in {args.runs}:",
                  file=sys.stderr)
            print("\n".join(list(difference)[:12]), file=sys.stderr)
            return 1
        print(f"levels: {args.cell}: {args.out} holds the swing bench's levels")
    except (LevelsError, CornerError, truth.TruthError, OSError) as error:
        print(f"levels: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
