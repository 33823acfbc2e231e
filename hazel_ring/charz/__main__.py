# ----------------------------------------------------------------------------
# __main__.py  Command line of the characteriser
# ----------------------------------------------------------------------------

import argparse
import os
import sys
import time
from pathlib import Path

from .. import liberty_reader, truth
from ..corners import CornerError, corners
from . import models as trimmed
from .deck import OPTIONS, DeckError
from .run import CharzError, Job, run_all
from .units import UnitError

KIT_LIB = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
TYPICAL = "tt_025C_1v80"


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharzError("PDK_ROOT is not set")
    return Path(root)


def jobs_of(names, truth_path, netlist, out, chosen, known, kit, models):
    """One job per cell and corner of one group of cells, whose netlists and
    corners main() has already checked."""
    logic = truth.read(truth_path)
    jobs = []
    for name in names:
        if name not in logic:
            raise CharzError(f"{truth_path}: no entry for {name}")
        path = Path(netlist.format(cell=name))
        count = sum(trimmed.devices(path).values())
        slews, loads = liberty_reader.grid(kit, logic[name].kit)
        for corner in chosen:
            trimmed.check(models[corner], path)
            jobs.append(Job(logic[name], known[corner], slews, loads, os.path.abspath(path),
                            os.path.abspath(models[corner]), count,
                            Path(out) / name / corner))
    return jobs


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hazel_ring.charz")
    parser.add_argument("cells", nargs="*", help="library cells, at every --corner")
    parser.add_argument("--truth", default="cells/truth.toml")
    parser.add_argument("--netlist", default="build/extracted/{cell}.spice")
    parser.add_argument("--out", default="build/charz")
    parser.add_argument("--corner", action="append", help="default: every locked corner")
    parser.add_argument("--reference", nargs="*", default=[],
                        help="kit cells, at the typical corner only")
    parser.add_argument("--reference-truth", default="cells/kitref.toml")
    parser.add_argument("--reference-out", default="build/kitref/charz")
    parser.add_argument("--models", default="build/models",
                        help="folder of the trimmed model files")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--options", default=OPTIONS, help="ngspice .option line")
    parser.add_argument("--step-limit", type=float, help="ns, the longest transient step")
    args = parser.parse_args(argv)

    start = time.monotonic()
    try:
        if not args.cells and not args.reference:
            raise CharzError("no cells")
        root = kit_root()
        known = corners()
        chosen = args.corner or list(known)
        kit = liberty_reader.read(root / KIT_LIB)

        netlists = [args.netlist.format(cell=name) for name in args.cells + args.reference]
        used = set()
        for path in netlists:
            if not Path(path).is_file():
                raise CharzError(f"no netlist {path}")
            used |= set(trimmed.devices(path))
        models = {}
        for corner in sorted(set(chosen) | ({TYPICAL} if args.reference else set())):
            if corner not in known:
                raise CharzError(f"unknown corner {corner}")
            models[corner] = trimmed.trim(root, known[corner]["process"], used,
                                          Path(args.models) / f"{corner}.spice")

        jobs = jobs_of(args.cells, args.truth, args.netlist, args.out, chosen, known, kit,
                       models)
        jobs += jobs_of(args.reference, args.reference_truth, args.netlist, args.reference_out,
                        [TYPICAL], known, kit, models)
    except (CharzError, CornerError, DeckError, UnitError, trimmed.ModelError, truth.TruthError,
            liberty_reader.LibertyError, OSError) as error:
        print(f"charz: {error}", file=sys.stderr)
        return 1

    count = sum(len(job.units) for job in jobs)
    print(f"charz: {len(jobs)} cells and corners, {count} first-wave units, "
          f"{args.workers} workers")
    failures = run_all(jobs, args.workers, args.options, args.step_limit)
    for failure in failures:
        print(f"charz: {failure}", file=sys.stderr)
    if failures:
        return 1

    processor = sum(job.result["processor_s"] for job in jobs)
    units = sum(job.result["units"] for job in jobs)
    print(f"charz: {units} units in {time.monotonic() - start:.1f} s of wall time, "
          f"{processor:.1f} s of ngspice processor time on {args.workers} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
