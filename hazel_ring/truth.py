# ----------------------------------------------------------------------------
# truth.py  Truth tables of the cells and their functions
# ----------------------------------------------------------------------------

from __future__ import annotations

import itertools
import re
import tomllib
from dataclasses import dataclass, replace

NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*$")
KEYS = {"kit", "inputs", "outputs", "rows"}
OPTIONAL = {"reduced"}


class TruthError(Exception):
    pass


@dataclass(frozen=True)
class Logic:
    name: str
    kit: str
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    table: dict[str, tuple[int, ...]]      # output -> value per input vector, counting order
    reduced: frozenset = frozenset()       # (pin, output, side state) that reach no rail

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

    def is_reduced(self, pin: str, output: str, state: dict) -> bool:
        """Whether pin moves output short of a rail in this side state."""
        return (pin, output, tuple(sorted(state.items()))) in self.reduced

    def timed_arcs(self, pin: str):
        """The arcs of pin whose output reaches both rails, so that Liberty's
        thresholds give them a delay."""
        for output, state, sense in self.arcs(pin):
            if not self.is_reduced(pin, output, state):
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
    unknown = set(entry) - KEYS - OPTIONAL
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

    logic = Logic(name=name, kit=str(entry["kit"]), inputs=tuple(inputs),
                  outputs=tuple(outputs),
                  table={pin: tuple(column) for pin, column in zip(outputs, columns)})
    if "reduced" in entry:
        logic = replace(logic, reduced=_reduced(where, logic, entry["reduced"]))
    return logic


def _reduced(where, logic, entries) -> frozenset:
    """Arcs given as 'PIN OUTPUT NAME=LEVEL ...', each an arc of the table."""
    if not isinstance(entries, list) or not entries:
        raise TruthError(f"{where}: reduced must be a list of arcs")
    found = set()
    for text in entries:
        words = text.split() if isinstance(text, str) else []
        shape = f"reduced arc {text!r} is not 'PIN OUTPUT' and a level of every other input"
        if len(words) < 2:
            raise TruthError(f"{where}: {shape}")
        pin, output = words[0], words[1]
        state = {}
        for word in words[2:]:
            name, _, level = word.partition("=")
            if level not in ("0", "1") or name in state:
                raise TruthError(f"{where}: {shape}")
            state[name] = int(level)
        if pin not in logic.inputs or output not in logic.outputs or \
                sorted(state) != sorted(name for name in logic.inputs if name != pin):
            raise TruthError(f"{where}: {shape}")
        if not any(moved == output and level == state for moved, level, _ in logic.arcs(pin)):
            raise TruthError(f"{where}: reduced arc {text!r}: {pin} does not move {output} there")
        key = (pin, output, tuple(sorted(state.items())))
        if key in found:
            raise TruthError(f"{where}: reduced arc {text!r} is given twice")
        found.add(key)
    return frozenset(found)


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
