# ----------------------------------------------------------------------------
# __main__.py  Command line of the layout engine
# ----------------------------------------------------------------------------

import argparse
import json
import os
import sys
import time

from . import grid as g
from .magwriter import FingerError, write_mag
from .model import Limits
from .netlist import NetlistError, fold, read_cdl
from .search import WidthError, search


def build(name, cdl_dir, out_dir, limits, log):
    start = time.perf_counter()
    cell = fold(read_cdl(os.path.join(cdl_dir, f"{name}.cdl")),
                g.NDIFF_MAX * 0.005, g.PDIFF_MAX * 0.005)
    solution, report = search(cell, limits, log=log)
    os.makedirs(out_dir, exist_ok=True)
    command = f"python -m hazel_ring.engine {name}"
    gates = write_mag(os.path.join(out_dir, f"{name}.mag"), cell, solution, command)
    summary = {
        "cell": name,
        "sites": report.sites,
        "width_um": round(report.sites * 0.46, 3),
        "floor_sites": report.floor_sites,
        "next_width_down": report.below,
        "widths": [{"sites": w.sites, "breaks": list(w.breaks), "orders": w.orders,
                    "budget_factor": w.factor, "joint_solve": w.joint,
                    "screened": w.screened, "refused": w.refused, "excluded_by_cuts": w.excluded,
                    "tried": w.tried, "infeasible": w.infeasible, "unknown": w.unknown,
                    "routed": w.routed, "status": w.status(),
                    "refusals": dict(sorted(w.reasons.items()))} for w in report.widths],
        "trials": [{"sites": t.sites, "rank": t.rank, "status": t.status, "maze": t.maze,
                    "deterministic_time": round(t.spent, 3), "cut_choices": t.cut}
                   for t in report.trials],
        "cuts": report.cuts,
        "gates_drawn": gates,
        "deterministic_time": round(report.deterministic_time, 3),
        "budget_deterministic_time": round(report.budget, 3),
        "access": report.access,
        "routed_access_scores": [list(score) for score in report.scores],
        "objective_stages": report.stages,
    }
    log(f"{name}: {time.perf_counter() - start:.1f} s wall, "
        f"{report.deterministic_time:.2f} of {report.budget:.2f} deterministic s")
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
                        help="deterministic time of all trials together; "
                             "by default set from the cell's budget")
    parser.add_argument("--objective-limit", type=float,
                        help="deterministic time of each objective stage")
    parser.add_argument("--trial-limit", type=float,
                        help="deterministic time of one candidate's trial")
    args = parser.parse_args(argv)
    limits = None
    if args.limit or args.objective_limit or args.trial_limit:
        limits = Limits(args.limit or Limits.feasibility, args.objective_limit or Limits.objective,
                        args.trial_limit or Limits.trial)
    status = 0
    for name in args.cells:
        try:
            summary = build(name, args.cdl, args.out,
                            limits, log=lambda text: print(text, file=sys.stderr))
        except (NetlistError, WidthError, FingerError, OSError) as error:
            print(f"engine: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"{name}: {summary['sites']} sites, next down {summary['next_width_down']}, "
              f"access {summary['access']}")
    return status


if __name__ == "__main__":
    sys.exit(main())
