# ----------------------------------------------------------------------------
# __main__.py  Command line of the layout engine
# ----------------------------------------------------------------------------

import argparse
import json
import os
import sys
import time

from . import rules
from .magwriter import LayoutError, write_mag
from .netlist import NetlistError, fold, read_cdl
from .search import Limits, WidthError, search


def build(name, cdl_dir, out_dir, limits, log):
    start = time.perf_counter()
    cell = fold(read_cdl(os.path.join(cdl_dir, f"{name}.cdl")),
                rules.NDIFF_MAX * 0.005, rules.PDIFF_MAX * 0.005)
    limits = limits or Limits.for_cell(cell)
    solution, report = search(cell, limits, log=log)
    os.makedirs(out_dir, exist_ok=True)
    command = f"python -m hazel_ring.engine {name}"
    gates = write_mag(os.path.join(out_dir, f"{name}.mag"), cell, solution, command)
    wall = time.perf_counter() - start
    summary = {
        "cell": name,
        "sites": report.sites,
        "width_um": round(report.sites * 0.46, 3),
        "floor_sites": report.floor_sites,
        "next_width_down": report.below,
        "orders": report.orders,
        "candidates": [{"rank": t.rank, "order": t.order, "floor_um": round(t.floor * 0.005, 3),
                        "status": t.status, "first_width_um": t.first_width and round(t.first_width * 0.005, 3),
                        "width_um": t.width and round(t.width * 0.005, 3),
                        "window_passes_um": [round(w * 0.005, 3) for w in t.passes],
                        "deterministic_time": round(t.deterministic_time, 3)} for t in report.trials],
        "objective_stages": report.stages,
        "access": report.access,
        "gates_drawn": gates,
        "deterministic_time": round(report.deterministic_time, 3),
        "budget_deterministic_time": round(report.budget, 3),
        "wall_time": round(wall, 1),
    }
    log(f"{name}: {report.sites} sites, {wall:.1f} s wall, "
        f"{report.deterministic_time:.2f} deterministic s")
    with open(os.path.join(out_dir, f"{name}.json"), "w") as handle:
        json.dump(summary, handle, indent=2, sort_keys=True)
        handle.write("\n")
    return summary


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hazel_ring.engine")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--cdl", default="cdl")
    parser.add_argument("--out", default="build/layout")
    parser.add_argument("--limit", type=float,
                        help="deterministic seconds of the width search; "
                             "by default set from the cell's budget")
    args = parser.parse_args(argv)
    status = 0
    for name in args.cells:
        limits = None
        if args.limit:
            limits = Limits(first=args.limit / 4, window=args.limit / 40, total=args.limit,
                            objective=args.limit / 15)
        try:
            summary = build(name, args.cdl, args.out, limits,
                            log=lambda text: print(text, file=sys.stderr, flush=True))
        except (NetlistError, WidthError, LayoutError, ValueError, OSError) as error:
            print(f"engine: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"{name}: {summary['sites']} sites, floor {summary['floor_sites']}, "
              f"access {summary['access']}")
    return status


if __name__ == "__main__":
    sys.exit(main())
