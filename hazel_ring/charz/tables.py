# ----------------------------------------------------------------------------
# tables.py  Side-state reduction of characterised arcs
# ----------------------------------------------------------------------------

from __future__ import annotations

import itertools


class TableError(Exception):
    pass


def slowest(states: list[dict], edge: str) -> tuple[list[list[float]], list[list[float]]]:
    """Delay and slew tables of the slowest side state at every point.

    states holds one arc record per side state, each with cell_EDGE and
    EDGE_transition tables. At each point the state with the larger delay
    gives both its delay and its slew; ties go to the first listed.
    """
    if not states:
        raise TableError("no side state to choose from")
    delay_key, slew_key = f"cell_{edge}", f"{edge}_transition"
    rows, columns = _shape(states, delay_key)
    delay = [[0.0] * columns for _ in range(rows)]
    slew = [[0.0] * columns for _ in range(rows)]
    for i, j in itertools.product(range(rows), range(columns)):
        best = max(states, key=lambda state: state[delay_key][i][j])
        delay[i][j] = best[delay_key][i][j]
        slew[i][j] = best[slew_key][i][j]
    return delay, slew


def mean(states: list[dict], key: str) -> list[list[float]]:
    if not states:
        raise TableError("no side state to average")
    rows, columns = _shape(states, key)
    return [[sum(state[key][i][j] for state in states) / len(states)
             for j in range(columns)] for i in range(rows)]


def _shape(states, key):
    rows, columns = len(states[0][key]), len(states[0][key][0])
    for state in states:
        table = state[key]
        if len(table) != rows or any(len(row) != columns for row in table):
            raise TableError(f"{key} tables of unequal size")
        if any(value is None for row in table for value in row):
            raise TableError(f"{key} table has a point with no value")
    return rows, columns


# ----------------------------------------------------------------------------
# Bends
# ----------------------------------------------------------------------------

BEND_RATIO = 2.0       # slopes of neighbouring segments differ by this factor, or in sign
BEND_ERROR = 0.02      # least estimated midpoint error, as a share of the delay
BEND_PS    = 1.0       # and in ps
BEND_MAX   = 3         # points added to the slew axis at most


def bends(index: list[float], values: list[float], turns_only: bool = True) -> dict[float, float]:
    """Midpoints to add along one axis, each with its estimated error in ns.

    A parabola through each point and its neighbours gives the error of
    straight interpolation at the middle of each segment beside it. With
    turns_only, only where the slope turns sharply at the point.
    """
    found: dict[float, float] = {}
    for k in range(1, len(index) - 1):
        x0, x1, x2 = index[k - 1:k + 2]
        y0, y1, y2 = values[k - 1:k + 2]
        left, right = (y1 - y0) / (x1 - x0), (y2 - y1) / (x2 - x1)
        sharp = left * right < 0 or (
            min(abs(left), abs(right)) * BEND_RATIO < max(abs(left), abs(right)))
        if turns_only and not sharp:
            continue
        curvature = (right - left) / (x2 - x0)
        for a, b, ya, yb in ((x0, x1, y0, y1), (x1, x2, y1, y2)):
            error = abs(curvature) * (b - a) ** 2 / 4
            if error * 1e3 > BEND_PS and error > BEND_ERROR * abs(ya + yb) / 2:
                middle = round((a + b) / 2, 7)
                found[middle] = max(found.get(middle, 0.0), error)
    return found


def added_points(records, slews, loads) -> tuple[list[float], list[float]]:
    """New slew points where any delay table turns sharply, and new load points
    wherever the delay bends between loads.

    The kit's load axis steps by about 2.7 times, and at slow inputs the delay
    bends smoothly over several of its segments without a sharp turn at any
    point, so every segment of that axis can take its midpoint.
    """
    on_slew: dict[float, float] = {}
    on_load: dict[float, float] = {}
    for record in records:
        for key in ("cell_rise", "cell_fall"):
            table = record[key]
            for j in range(len(loads)):
                _merge(on_slew, bends(slews, [table[i][j] for i in range(len(slews))]))
            for i in range(len(slews)):
                _merge(on_load, bends(loads, table[i], turns_only=False))
    return _largest(on_slew, BEND_MAX), sorted(on_load)


def _merge(into, found):
    for point, error in found.items():
        into[point] = max(into.get(point, 0.0), error)


def _largest(found, most):
    chosen = sorted(found, key=lambda point: (-found[point], point))[:most]
    return sorted(chosen)
