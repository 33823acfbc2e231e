# ----------------------------------------------------------------------------
# levels.py  Logic levels of a reduced-swing cell from its swing bench
# ----------------------------------------------------------------------------

from __future__ import annotations

import argparse
import csv
import math
import re
import sys
import tomllib

from .corners import CornerError, corners

VALUES  = "build/signoff/cells/spec/values.csv"
CONFIG  = "signoff/cells.toml"
FITTED  = ("ss_100C_1v60", "tt_025C_1v80")     # the corners of the swing rows
SPAN    = ("ss_100C_1v60", "ff_n40C_1v95")     # the supplies the levels must hold over
DIGITS  = 4
STEP    = 10 ** -DIGITS                        # V, the least step of a written level

CELLS = {"ha_fa_axa3_1": ("swing_axa3", ("COUT", "SUM"))}

TERM = re.compile(r"^\s*(?P<slope>-?\d+(\.\d+)?)\*vdd\s*(?P<sign>[+-])\s*(?P<offset>\d+(\.\d+)?)\s*$")


class LevelsError(Exception):
    pass


# ----------------------------------------------------------------------------
# Measured levels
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


def fit(found, outputs, supplies) -> dict[str, tuple[tuple, tuple]]:
    """Each output's highest 0 and lowest 1 as lines in vdd through the two
    fitted corners.

    Where an output's lowest high lies under its highest low at a fitted
    corner, or the lines cross between the library's least and greatest
    supply, no pair holds every vector: the high takes the low's line one
    written step higher (signoff needs the high above the low), so that
    exactly the vectors whose high lies under it fail.
    """
    result = {}
    for output in outputs:
        low = line([(supplies[c], found[output, "low", c]) for c in FITTED])
        high = line([(supplies[c], found[output, "high", c]) for c in FITTED])
        window = all(found[output, "high", c] >= found[output, "low", c] for c in FITTED)
        span = [supplies[c] for c in SPAN]
        if not window or any(value(high, v) <= value(low, v) for v in span):
            high = (low[0], round(low[1] + STEP, DIGITS))
        result[output] = (low, high)
    return result


def toml(fitted) -> str:
    pairs = ", ".join(f'{output} = ["{text(low)}", "{text(high)}"]'
                      for output, (low, high) in fitted.items())
    return f"levels = {{{pairs}}}"


# ----------------------------------------------------------------------------
# The configuration
# ----------------------------------------------------------------------------

def configured(path, cell) -> dict[str, tuple[tuple, tuple]]:
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LevelsError(f"{path}: {error}") from None
    entries = [entry for entry in data.get("cell", []) if entry.get("name") == cell]
    if len(entries) != 1 or "levels" not in entries[0]:
        raise LevelsError(f"{path}: no [[cell]] {cell} with levels")
    result = {}
    for output, pair in entries[0]["levels"].items():
        terms = []
        for word in pair if isinstance(pair, list) and len(pair) == 2 else [None]:
            match = TERM.match(word) if isinstance(word, str) else None
            if not match:
                raise LevelsError(f"{path}: {cell} levels of {output}: {pair!r} is not "
                                  f"two 'SLOPE*vdd + OFFSET' strings")
            sign = -1 if match["sign"] == "-" else 1
            terms.append((float(match["slope"]), sign * float(match["offset"])))
        result[output] = tuple(terms)
    return result


def check(fitted, found_in_config, cell) -> list[str]:
    problems = []
    for output in sorted(set(fitted) | set(found_in_config)):
        if output not in found_in_config:
            problems.append(f"{cell}: the configuration has no levels of {output}")
        elif output not in fitted:
            problems.append(f"{cell}: the configuration has levels of {output}, "
                            f"which the bench does not measure")
        elif found_in_config[output] != fitted[output]:
            low, high = fitted[output]
            problems.append(f"{cell}: levels of {output} are "
                            f"[{', '.join(map(text, found_in_config[output]))}], "
                            f"the swing bench gives [{text(low)}, {text(high)}]")
    return problems


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m hazel_ring.levels")
    parser.add_argument("cell", choices=sorted(CELLS))
    parser.add_argument("--values", default=VALUES, help="signoff's spec/values.csv")
    parser.add_argument("--check", metavar="CONFIG",
                        help=f"compare with the cell's levels in CONFIG (such as {CONFIG})")
    parser.add_argument("--limits", default="signoff/cells.limits.toml")
    args = parser.parse_args(argv)

    bench, outputs = CELLS[args.cell]
    try:
        supplies = {name: entry["vdd"] for name, entry in corners(args.limits).items()}
        missing = [name for name in FITTED + SPAN if name not in supplies]
        if missing:
            raise LevelsError(f"{args.limits}: no corner {missing[0]}")
        fitted = fit(measured(args.values, bench, outputs), outputs, supplies)
        if args.check:
            problems = check(fitted, configured(args.check, args.cell), args.cell)
            for problem in problems:
                print(f"levels: {problem}", file=sys.stderr)
            if problems:
                return 1
            print(f"levels: {args.cell}: {args.check} holds the swing bench's levels")
        else:
            print(toml(fitted))
    except (LevelsError, CornerError, OSError) as error:
        print(f"levels: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
