# ----------------------------------------------------------------------------
# __main__.py  Command line of the characteriser
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .. import liberty_reader, truth
from ..corners import CornerError, corners
from .deck import DeckError
from .measure import MeasureError
from .run import CharzError, save, simulate

KIT_LIB    = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
MODELS     = "sky130A/libs.tech/combined/sky130.lib.spice"


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharzError("PDK_ROOT is not set")
    return Path(root)


def kit_grid(cell, library):
    """The slew and load index of the kit cell's first delay table."""
    group = library.named("cell", cell)
    tables = [table for pin in (group.subgroups("pin") if group else [])
              for timing in pin.subgroups("timing") for table in timing.subgroups("cell_rise")]
    if not tables:
        raise CharzError(f"{library.where()}: no delay table of {cell}")
    return tuple(tuple(float(x) for x in tables[0].complex_attribute(axis)[0].split(","))
                 for axis in ("index_1", "index_2"))


def job(arguments):
    logic, netlist, models, corner, slews, loads, folder = arguments
    try:
        result = simulate(logic, netlist, models, corner, slews, loads, folder)
    except (CharzError, MeasureError, DeckError, OSError) as error:
        return f"{logic.name} at {corner['name']}: {error}"
    save(result, Path(folder) / "result.json")
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hazel_ring.charz")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--truth", default="cells/truth.toml")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--out", default="build/charz")
    parser.add_argument("--corner", action="append", help="default: every locked corner")
    parser.add_argument("--workers", type=int, default=os.cpu_count())
    args = parser.parse_args(argv)

    try:
        root = kit_root()
        logic = truth.read(args.truth)
        known = corners()
        kit = liberty_reader.read(root / KIT_LIB)
        chosen = args.corner or list(known)
        jobs = []
        for name in args.cells:
            if name not in logic:
                raise CharzError(f"{args.truth}: no entry for {name}")
            netlist = Path(args.netlists) / f"{name}.spice"
            if not netlist.is_file():
                raise CharzError(f"no extracted netlist {netlist}")
            slews, loads = kit_grid(logic[name].kit, kit)
            for corner in chosen:
                if corner not in known:
                    raise CharzError(f"unknown corner {corner}")
                folder = Path(args.out) / name / corner
                jobs.append((logic[name], netlist, root / MODELS, known[corner],
                             slews, loads, folder))
    except (CharzError, CornerError, truth.TruthError, liberty_reader.LibertyError,
            OSError) as error:
        print(f"charz: {error}", file=sys.stderr)
        return 1

    with ProcessPoolExecutor(max_workers=max(1, min(args.workers, len(jobs)))) as pool:
        failures = [f for f in pool.map(job, jobs) if f]
    for failure in failures:
        print(f"charz: {failure}", file=sys.stderr)
    if failures:
        return 1
    for item in jobs:
        print(f"charz: {item[0].name} at {item[3]['name']} done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
