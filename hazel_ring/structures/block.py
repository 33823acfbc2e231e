# ----------------------------------------------------------------------------
# block.py  Netlist of the routed block of every row cell
# ----------------------------------------------------------------------------

from __future__ import annotations

import argparse
import math
import re
import sys
from collections import deque
from dataclasses import dataclass, field
from pathlib import Path

from .. import library, truth

MODULE    = "hazel_ring_block"
COMMAND   = "python -m hazel_ring.structures.block"
COPIES    = 4               # least instances of each cell
DEPTH     = 8               # most cells on a path from port to port

# A pair of the platform's met4 or met5 straps needs 28.8 um of core, and the
# core loses up to a row and a site to snapping. This much cell area gives
# about 33 um at 65% utilisation.
AREA      = 800.0           # um2, least total cell area

PIN       = re.compile(r"^\s*PIN\s+(\S+)\s*$")
END       = re.compile(r"^\s*END\s+(\S+)\s*$")
DIRECTION = re.compile(r"^\s*DIRECTION\s+(INPUT|OUTPUT|INOUT)\s*;\s*$")
SIZE      = re.compile(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;\s*$")


class BlockError(Exception):
    pass


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict[str, str] = field(default_factory=dict)


@dataclass
class Block:
    inputs: list[str]
    outputs: list[str]
    wires: list[str]
    instances: list[Instance]


# ----------------------------------------------------------------------------
# Cells from their LEF
# ----------------------------------------------------------------------------

@dataclass
class Cell:
    name: str
    inputs: list[str]
    outputs: list[str]
    area: float                             # um2


def read_lef(path: Path, cell: str) -> tuple[float, dict[str, str]]:
    """Area and pin directions of MACRO cell in one LEF file."""
    if not path.is_file():
        raise BlockError(f"{cell}: no LEF at {path}")
    pins, area, current, inside = {}, None, None, False
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == ["MACRO", cell]:
            inside = True
        elif not inside:
            continue
        elif (match := SIZE.match(line)) and current is None:
            area = float(match.group(1)) * float(match.group(2))
        elif (match := PIN.match(line)):
            current = match.group(1)
        elif current and (match := DIRECTION.match(line)):
            pins[current] = match.group(1)
        elif (match := END.match(line)):
            if match.group(1) == current:
                current = None
            elif match.group(1) == cell:
                break
    if not pins or not area:
        raise BlockError(f"{cell}: {path} has no MACRO {cell} with a SIZE and pins")
    return area, pins


def read_cell(name: str, logic: dict, lef_dir: Path) -> Cell:
    if name not in logic:
        raise BlockError(f"{name}: no truth table")
    inputs, outputs = list(logic[name].inputs), list(logic[name].outputs)
    area, drawn = read_lef(lef_dir / f"{name}.lef", name)
    for pin, direction in [(p, "INPUT") for p in inputs] + [(p, "OUTPUT") for p in outputs]:
        if drawn.get(pin) != direction:
            raise BlockError(f"{name}: pin {pin} is {drawn.get(pin, 'missing')} in the LEF, "
                             f"{direction} in the truth table")
    return Cell(name, inputs, outputs, area)


def copies_for(cells: list[Cell], area: float = AREA) -> int:
    """Copies of the whole list that reach the least area, and never under COPIES."""
    return max(COPIES, math.ceil(area / sum(cell.area for cell in cells) - 1e-9))


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def build(cells: list[Cell], copies: int, depth: int = DEPTH) -> Block:
    """Instantiate every cell `copies` times, feeding each input from an unread output.

    Instances go round the cell list, so cells of every kind sit side by side.
    An input takes the oldest unread output that the instance does not already
    use and that leaves the instance within `depth` cells of a block input,
    else a new block input. Outputs left unread become block outputs.
    """
    if copies < 1 or depth < 1:
        raise BlockError(f"copies and depth must be at least 1, not {copies} and {depth}")
    inputs, wires, instances = [], [], []
    level = {}                               # net -> cells between it and a block input
    unread = deque()
    for copy in range(copies):
        for cell in cells:
            instance = Instance(f"u{len(instances)}_{cell.name}", cell.name)
            for pin in cell.inputs:
                taken = set(instance.pins.values())
                net = next((n for n in unread if n not in taken and level[n] < depth), None)
                if net is None:
                    net = f"x{len(inputs)}"
                    inputs.append(net)
                    level[net] = 0
                else:
                    unread.remove(net)
                instance.pins[pin] = net
            here = 1 + max(level[net] for net in instance.pins.values())
            for pin in cell.outputs:
                net = f"n{len(wires)}"
                wires.append(net)
                unread.append(net)
                level[net] = here
                instance.pins[pin] = net
            instances.append(instance)

    # unread outputs leave the block under their own names
    outputs = [net for net in wires if net in unread]
    names = {net: f"y{index}" for index, net in enumerate(outputs)}
    for instance in instances:
        instance.pins = {pin: names.get(net, net) for pin, net in instance.pins.items()}
    wires = [net for net in wires if net not in names]
    return Block(inputs, list(names.values()), wires, instances)


def verilog(block: Block, source: str) -> str:
    lines = [f"// generated by {COMMAND} from {source}; do not edit",
             f"module {MODULE} (",
             ",\n".join(f"    {port}" for port in block.inputs + block.outputs),
             ");"]
    lines += [f"  input  {port};" for port in block.inputs]
    lines += [f"  output {port};" for port in block.outputs]
    lines += [f"  wire   {net};" for net in block.wires]
    lines.append("")
    for instance in block.instances:
        ports = ", ".join(f".{pin}({net})" for pin, net in instance.pins.items())
        lines.append(f"  {instance.cell} {instance.name} ({ports});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--config", default=library.CONFIG)
    parser.add_argument("--schematics", default="cdl")
    parser.add_argument("--truth", default="cells/truth.toml")
    parser.add_argument("--lef", default="build/lef", help="folder of CELL.lef")
    parser.add_argument("--area", type=float, default=AREA, help="least cell area, um2")
    parser.add_argument("--out", default="build/block/block.v")
    args = parser.parse_args(argv)

    try:
        names = library.cells(args.config, args.schematics)
        logic = truth.read(args.truth)
        cells = [read_cell(name, logic, Path(args.lef)) for name in names]
        block = build(cells, copies_for(cells, args.area))
    except (library.LibraryError, truth.TruthError, BlockError, OSError) as error:
        print(f"block: {error}", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(verilog(block, f"{args.config}, {args.truth} and {args.lef}"))
    print(f"block: {len(block.instances)} instances of {len(cells)} cells, "
          f"{len(block.inputs)} inputs, {len(block.outputs)} outputs -> {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
