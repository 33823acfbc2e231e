# ----------------------------------------------------------------------------
# truth.py  Truth tables of the cells and their functions
# ----------------------------------------------------------------------------

from __future__ import annotations

import itertools
import re
import tomllib
from dataclasses import dataclass

NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*$")
KEYS = {"kit", "inputs", "outputs", "rows"}


class TruthError(Exception):
    pass


@dataclass(frozen=True)
class Logic:
    name: str
    kit: str
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    table: dict[str, tuple[int, ...]]      # output -> value per input vector, counting order

    def vectors(self):
        return list(itertools.product((0, 1), repeat=len(self.inputs)))

    def value(self, output: str, vector) -> int:
        return self.table[output][_index(vector)]

    def arcs(self, pin: str):
        """Yield (output, side state, sense) for every state in which pin moves an output.

        The side state maps each other input to its level; the sense is
        'positive_unate' when the output follows the pin, 'negative_unate' otherwise.
        """
        others = [name for name in self.inputs if name != pin]
        for output in self.outputs:
            for levels in itertools.product((0, 1), repeat=len(others)):
                state = dict(zip(others, levels))
                low = self.value(output, self.vector(state, pin, 0))
                high = self.value(output, self.vector(state, pin, 1))
                if low == high:
                    continue
                sense = "positive_unate" if high > low else "negative_unate"
                yield output, state, sense

    def vector(self, state, pin, level):
        return [level if name == pin else state[name] for name in self.inputs]

    def function(self, output: str, style: str = "liberty") -> str:
        terms = minimal_cover([i for i, v in enumerate(self.table[output]) if v],
                              len(self.inputs))
        return render(terms, self.inputs, style)


def _index(vector) -> int:
    index = 0
    for bit in vector:
        index = 2 * index + int(bit)
    return index


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

def read(path) -> dict[str, Logic]:
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise TruthError(f"{path}: {error}") from None
    if not data:
        raise TruthError(f"{path}: no cells")
    return {name: _cell(path, name, entry) for name, entry in data.items()}


def _cell(path, name, entry) -> Logic:
    where = f"{path}: {name}"
    if not isinstance(entry, dict):
        raise TruthError(f"{where}: not a table")
    unknown = set(entry) - KEYS
    missing = KEYS - set(entry)
    if unknown:
        raise TruthError(f"{where}: unknown key {sorted(unknown)[0]}")
    if missing:
        raise TruthError(f"{where}: no {sorted(missing)[0]}")

    inputs, outputs = entry["inputs"], entry["outputs"]
    for kind, pins in (("inputs", inputs), ("outputs", outputs)):
        if not isinstance(pins, list) or not pins:
            raise TruthError(f"{where}: {kind} must be a list of pin names")
        for pin in pins:
            if not isinstance(pin, str) or not NAME.match(pin):
                raise TruthError(f"{where}: bad pin name {pin!r}")
    if len(set(inputs + outputs)) != len(inputs) + len(outputs):
        raise TruthError(f"{where}: a pin is named twice")

    rows = entry["rows"]
    count = 2 ** len(inputs)
    if not isinstance(rows, list) or len(rows) != count:
        raise TruthError(f"{where}: {count} rows expected")
    columns = [[] for _ in outputs]
    for index, row in enumerate(rows):
        expected = format(index, f"0{len(inputs)}b")
        parts = row.split() if isinstance(row, str) else []
        if (len(parts) != 2 or parts[0] != expected or len(parts[1]) != len(outputs)
                or set(parts[1]) - {"0", "1"}):
            raise TruthError(f"{where}: row {index + 1} {row!r} is not "
                             f"'{expected} ' and {len(outputs)} output bits")
        for column, bit in zip(columns, parts[1]):
            column.append(int(bit))

    return Logic(name=name, kit=str(entry["kit"]), inputs=tuple(inputs),
                 outputs=tuple(outputs),
                 table={pin: tuple(column) for pin, column in zip(outputs, columns)})


# ----------------------------------------------------------------------------
# Functions
# ----------------------------------------------------------------------------

def minimal_cover(minterms: list[int], width: int) -> list[str]:
    """Smallest sum of products by Quine-McCluskey; terms use 0, 1 and '-'."""
    if not minterms:
        return []
    if len(minterms) == 2 ** width:
        return ["-" * width]

    terms = {format(m, f"0{width}b") for m in minterms}
    primes = set()
    while terms:
        merged, used = set(), set()
        for a, b in itertools.combinations(sorted(terms), 2):
            diff = [i for i in range(width) if a[i] != b[i]]
            if len(diff) == 1 and "-" not in (a[diff[0]], b[diff[0]]):
                merged.add(a[:diff[0]] + "-" + a[diff[0] + 1:])
                used.update((a, b))
        primes |= terms - used
        terms = merged

    def covers(term, m):
        bits = format(m, f"0{width}b")
        return all(t in ("-", b) for t, b in zip(term, bits))

    # Few inputs, so the least cover is found by trying subsets in size order.
    ordered = sorted(primes, key=lambda t: (-t.count("-"), t))
    for size in range(1, len(ordered) + 1):
        for chosen in itertools.combinations(ordered, size):
            if all(any(covers(t, m) for t in chosen) for m in minterms):
                return list(chosen)
    raise TruthError("no cover found")


def render(terms: list[str], inputs, style: str) -> str:
    if style == "liberty":
        negate, conjoin, disjoin, zero, one = "!", "&", " | ", "0", "1"
    elif style == "verilog":
        negate, conjoin, disjoin, zero, one = "~", " & ", " | ", "1'b0", "1'b1"
    else:
        raise ValueError(f"unknown style {style}")
    if not terms:
        return zero
    if terms == ["-" * len(inputs)]:
        return one

    products = []
    for term in terms:
        literals = [(negate if bit == "0" else "") + pin
                    for bit, pin in zip(term, inputs) if bit != "-"]
        product = conjoin.join(literals)
        products.append(f"({product})" if len(literals) > 1 or len(terms) > 1 else product)
    text = disjoin.join(products)
    return f"({text})" if style == "liberty" and len(products) == 1 else text
