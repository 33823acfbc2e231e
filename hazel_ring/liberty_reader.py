# ----------------------------------------------------------------------------
# liberty_reader.py  Strict reader of Liberty files
# ----------------------------------------------------------------------------

from __future__ import annotations

import bisect
import math
import re
from dataclasses import dataclass, field

TOKEN = re.compile(r"""
      (?P<space>[ \t\r\f]+ | \\[ \t]*\r?\n)
    | (?P<newline>\n)
    | (?P<comment>/\*.*?\*/)
    | (?P<string>"[^"\\\n]*")
    | (?P<word>[A-Za-z0-9_.+\-]+)
    | (?P<mark>[(){}:;,])
    | (?P<bad>.)
""", re.S | re.X)


class LibertyError(Exception):
    pass


@dataclass
class Group:
    kind: str
    args: tuple[str, ...]
    path: str
    line: int
    attributes: dict[str, str] = field(default_factory=dict)
    complex: list[tuple[str, tuple[str, ...]]] = field(default_factory=list)
    groups: list[Group] = field(default_factory=list)

    def where(self) -> str:
        return f"{self.path}:{self.line}"

    def subgroups(self, kind: str) -> list[Group]:
        return [group for group in self.groups if group.kind == kind]

    def named(self, kind: str, name: str) -> Group | None:
        found = [group for group in self.subgroups(kind) if group.args == (name,)]
        if len(found) > 1:
            raise LibertyError(f"{found[1].where()}: second {kind} ({name})")
        return found[0] if found else None

    def complex_attribute(self, name: str) -> tuple[str, ...] | None:
        found = [args for key, args in self.complex if key == name]
        if len(found) > 1:
            raise LibertyError(f"{self.where()}: {self.kind} has {name} twice")
        return found[0] if found else None


# ----------------------------------------------------------------------------
# Tokens
# ----------------------------------------------------------------------------

def _tokens(path, text):
    tokens, line = [], 1
    for match in TOKEN.finditer(text):
        kind, value = match.lastgroup, match.group()
        if kind == "bad":
            if value == '"':
                raise LibertyError(f"{path}:{line}: string not closed on its line")
            if text.startswith("/*", match.start()):
                raise LibertyError(f"{path}:{line}: comment not closed")
            raise LibertyError(f"{path}:{line}: unexpected character {value!r}")
        if kind == "string":
            tokens.append(("string", value[1:-1], line))
        elif kind in ("word", "mark"):
            tokens.append((kind, value, line))
        line += value.count("\n")
    tokens.append(("end", "", line))
    return tokens


# ----------------------------------------------------------------------------
# Parser
# ----------------------------------------------------------------------------

class _Parser:
    def __init__(self, path, tokens):
        self.path, self.tokens, self.position = path, tokens, 0

    def next(self):
        token = self.tokens[self.position]
        self.position += 1
        return token

    def fail(self, token, message):
        shown = token[1] if token[0] != "end" else "end of file"
        raise LibertyError(f"{self.path}:{token[2]}: {message}, found {shown!r}")

    def expect(self, mark):
        token = self.next()
        if token[:2] != ("mark", mark):
            self.fail(token, f"'{mark}' expected")

    def value(self):
        token = self.next()
        if token[0] not in ("word", "string"):
            self.fail(token, "value expected")
        return token[1]

    def arguments(self):
        args = []
        if self.tokens[self.position][:2] == ("mark", ")"):
            self.next()
            return tuple(args)
        while True:
            args.append(self.value())
            token = self.next()
            if token[:2] == ("mark", ")"):
                return tuple(args)
            if token[:2] != ("mark", ","):
                self.fail(token, "',' or ')' expected")

    def body(self, group):
        while True:
            token = self.next()
            if token[:2] == ("mark", "}"):
                return
            if token[0] == "end":
                raise LibertyError(f"{group.where()}: {group.kind} "
                                   f"({', '.join(group.args)}) is not closed")
            if token[0] != "word":
                self.fail(token, "name expected")
            self.statement(group, token)

    def statement(self, group, name):
        token = self.next()
        if token[:2] == ("mark", ":"):
            if name[1] in group.attributes:
                raise LibertyError(f"{self.path}:{name[2]}: {name[1]} given twice "
                                   f"in {group.kind} ({', '.join(group.args)})")
            group.attributes[name[1]] = self.value()
            self.expect(";")
            return
        if token[:2] != ("mark", "("):
            self.fail(token, f"':' or '(' expected after {name[1]}")
        args = self.arguments()
        token = self.next()
        if token[:2] == ("mark", ";"):
            group.complex.append((name[1], args))
        elif token[:2] == ("mark", "{"):
            child = Group(name[1], args, self.path, name[2])
            group.groups.append(child)
            self.body(child)
        else:
            self.fail(token, "';' or '{' expected")


def read(path) -> Group:
    """The library group of a Liberty file."""
    with open(path, encoding="utf-8") as handle:
        text = handle.read()
    parser = _Parser(str(path), _tokens(path, text))
    token = parser.next()
    if token[:2] != ("word", "library"):
        parser.fail(token, "'library' expected")
    parser.expect("(")
    library = Group("library", parser.arguments(), str(path), token[2])
    parser.expect("{")
    parser.body(library)
    token = parser.next()
    if token[0] != "end":
        parser.fail(token, "nothing expected after the library")
    return library


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def table(group: Group) -> list[list[float]]:
    """Rows of a timing table, one per index_1 entry."""
    def numbers(text):
        try:
            found = [float(word) for word in text.split(",")]
        except ValueError:
            found = [math.nan]
        if not all(math.isfinite(number) for number in found):
            raise LibertyError(f"{group.where()}: {group.kind}: bad number in {text!r}")
        return found

    rows = group.complex_attribute("values")
    if not rows:
        raise LibertyError(f"{group.where()}: {group.kind} has no values")
    rows = [numbers(row) for row in rows]
    if len({len(row) for row in rows}) != 1:
        raise LibertyError(f"{group.where()}: {group.kind}: rows of unequal length")
    for axis, count in (("index_1", len(rows)), ("index_2", len(rows[0]))):
        index = group.complex_attribute(axis)
        if index is not None and (len(index) != 1 or len(numbers(index[0])) != count):
            raise LibertyError(f"{group.where()}: {group.kind}: {axis} does not fit "
                               f"a table of {len(rows)} by {len(rows[0])}")
    return rows


def bilinear(index_1, index_2, rows, x, y) -> float:
    """Bilinear value of a table at (x, y); past the grid the end segments are
    carried on, as OpenSTA does."""
    i = min(max(bisect.bisect_right(index_1, x) - 1, 0), len(index_1) - 2)
    j = min(max(bisect.bisect_right(index_2, y) - 1, 0), len(index_2) - 2)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
            + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])


def grid(library: Group, cell: str) -> tuple[tuple[float, ...], tuple[float, ...]]:
    """The slew and load index of a cell's first delay table."""
    group = library.named("cell", cell)
    tables = [table for pin in (group.subgroups("pin") if group else [])
              for timing in pin.subgroups("timing") for table in timing.subgroups("cell_rise")]
    if not tables:
        raise LibertyError(f"{library.where()}: no delay table of {cell}")
    return tuple(axis(tables[0], "index_1")), tuple(axis(tables[0], "index_2"))


def axis(group: Group, name: str) -> list[float]:
    """The numbers of a table's index_1 or index_2."""
    found = group.complex_attribute(name)
    if not found or len(found) != 1:
        raise LibertyError(f"{group.where()}: {group.kind} has no {name}")
    try:
        return [float(word) for word in found[0].split(",")]
    except ValueError:
        raise LibertyError(f"{group.where()}: {group.kind}: bad {name} {found[0]!r}") from None
