# ----------------------------------------------------------------------------
# compare.py  Cells beside their kit counterparts from Liberty
# ----------------------------------------------------------------------------

from __future__ import annotations

import argparse
import sys

from . import liberty_reader, truth

SLEW = 0.1        # ns
LOAD = 0.0088     # pF


class CompareError(Exception):
    pass


def interpolate(group, slew, load) -> float:
    """Bilinear value of an NLDM table, as a timer reads it inside the grid."""
    rows = liberty_reader.table(group)
    index_1 = [float(x) for x in group.complex_attribute("index_1")[0].split(",")]
    index_2 = [float(x) for x in group.complex_attribute("index_2")[0].split(",")]
    for value, index, name in ((slew, index_1, "slew"), (load, index_2, "load")):
        if not index[0] <= value <= index[-1]:
            raise CompareError(f"{group.where()}: {name} {value} lies outside the table")
    return liberty_reader.bilinear(index_1, index_2, rows, slew, load)


def figures(library, name, slew=SLEW, load=LOAD) -> dict:
    cell = library.named("cell", name)
    if cell is None:
        raise CompareError(f"{library.where()}: no cell {name}")
    delays = []
    for pin in cell.subgroups("pin"):
        for timing in pin.subgroups("timing"):
            for kind in ("cell_rise", "cell_fall"):
                for group in timing.subgroups(kind):
                    delays.append(interpolate(group, slew, load))
    inputs = [pin for pin in cell.subgroups("pin")
              if pin.attributes.get("direction") == "input"]
    if not delays or not inputs:
        raise CompareError(f"{cell.where()}: {name} has no delay table or no input")
    for key in ("area", "cell_leakage_power"):
        if key not in cell.attributes:
            raise CompareError(f"{cell.where()}: {name} has no {key}")
    return {
        "area_um2": float(cell.attributes["area"]),
        "worst_delay_ps": max(delays) * 1e3,
        "input_capacitance_ff": max(float(pin.attributes["capacitance"]) for pin in inputs) * 1e3,
        "leakage_pw": float(cell.attributes["cell_leakage_power"]) * 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hazel_ring.compare")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--truth", default="cells/truth.toml")
    parser.add_argument("--lib", required=True, help="the library's Liberty")
    parser.add_argument("--kit", required=True, help="Liberty of the kit cells")
    args = parser.parse_args(argv)

    try:
        logic = truth.read(args.truth)
        ours = liberty_reader.read(args.lib)
        kit = liberty_reader.read(args.kit)
        print("cell, kit cell, area um2, worst delay ps, input capacitance fF, leakage pW")
        for name in args.cells:
            if name not in logic:
                raise CompareError(f"{args.truth}: no cell {name}")
            for cell, library in ((name, ours), (logic[name].kit, kit)):
                found = figures(library, cell)
                print(f"{name}, {cell}, {found['area_um2']:.3f}, {found['worst_delay_ps']:.1f}, "
                      f"{found['input_capacitance_ff']:.3f}, {found['leakage_pw']:.2f}")
    except (CompareError, liberty_reader.LibertyError, truth.TruthError, OSError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
