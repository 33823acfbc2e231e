# ----------------------------------------------------------------------------
# test_tech.py  Rule values against the kit's decks
# ----------------------------------------------------------------------------

import math
import os
import re
from pathlib import Path

import pytest

from tech import sky130

DECK  = "sky130A/libs.tech/klayout/drc/sky130A_mr.drc"
MAGIC = "sky130A/libs.tech/magic/sky130A.tech"

TOLERANCE = 1e-6               # um, far below the 5 nm grid


class RuleError(Exception):
    pass


def kit_text(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail(f"PDK_ROOT is not set, so $PDK_ROOT/{relative} cannot be read")
    path = Path(root) / relative
    if not path.is_file():
        pytest.fail(f"missing kit file {path}")
    return path.read_text(encoding="utf-8")


# ----------------------------------------------------------------------------
# KLayout deck
# ----------------------------------------------------------------------------

OUTPUT = re.compile(
    r"""\.output\(\s*(["'])(?P<name>.*?)\1\s*,\s*(["'])(?P<message>.*?)\3\s*\)""")
DECK_VALUE = re.compile(r"(?P<number>\S+?)\s*um²?")


def deck_values(text):
    """Values in um by output name. A name whose messages give no value maps to []."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if line.lstrip().startswith("#"):
            continue
        for match in OUTPUT.finditer(line):
            name = match["name"]
            values = found.setdefault(name, [])
            tail = match["message"].rsplit(":", 1)[-1].strip()
            value = DECK_VALUE.fullmatch(tail)
            if value is None:
                continue
            try:
                values.append(float(value["number"]))
            except ValueError:
                raise RuleError(f"deck line {number}: {name} has unreadable value {tail!r}")
    return found


# ----------------------------------------------------------------------------
# Magic tech file
# ----------------------------------------------------------------------------

MESSAGE   = re.compile(r'"([^"]*)"\s*$')
RULE_NAME = re.compile(r"\(([^()]+)\)\s*$")

# word holding the distance, counted from the keyword
VALUE_FIELD = {
    "width":       2,
    "spacing":     3,
    "surround":    3,
    "overhang":    3,
    "extend":      3,
    "edge":        3,
    "edge4way":    3,
    "widespacing": 4,
}


def magic_statements(text):
    """(line number, statement) pairs of the drc section, continuations joined."""
    lines = text.splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if line.strip() == "drc")
    except StopIteration:
        raise RuleError("Magic tech text has no drc section")

    statement, first = "", None
    for index in range(start + 1, len(lines)):
        line = lines[index]
        if line.strip() == "end":
            break
        if not statement and (not line.strip() or line.lstrip().startswith("#")):
            continue
        if first is None:
            first = index + 1
        if line.rstrip().endswith("\\"):
            statement += line.rstrip()[:-1] + " "
            continue
        yield first, statement + line
        statement, first = "", None


def magic_values(text):
    """Values in um by the rule name closing each message."""
    found = {}
    for number, statement in magic_statements(text):
        message = MESSAGE.search(statement)
        if message is None:
            continue
        name = RULE_NAME.search(message[1])
        if name is None:
            continue
        words = statement[:message.start()].split()
        field = VALUE_FIELD.get(words[0])
        if field is None:
            continue
        try:
            nanometres = int(words[field])
        except (IndexError, ValueError):
            raise RuleError(f"Magic line {number}: {name[1]} has unreadable value "
                            f"in {statement.strip()!r}")
        found.setdefault(name[1], []).append(nanometres / 1000)
    return found


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def compare(name, ours, found, every):
    """Problem text, or None when the kit agrees with our value."""
    if name not in found:
        return f"{name} not found in the kit"
    values = found[name]
    if not values:
        return f"{name} found in the kit with no value"

    matches = [math.isclose(value, ours, abs_tol=TOLERANCE) for value in values]
    agreed = all(matches) if every else any(matches)
    if agreed:
        return None
    listed = ", ".join(f"{value:g}" for value in values)
    return f"{name}: ours {ours:g} um, kit has {listed} um"


# Every deck occurrence must agree, because branches of one rule share a limit.
# Magic repeats a name for other device types, so one match is enough.
def deck_mismatch(text, name, ours):
    return compare(name, ours, deck_values(text), every=True)


def magic_mismatch(text, name, ours):
    return compare(name, ours, magic_values(text), every=False)


CHECKS = {"deck": (DECK, deck_mismatch), "magic": (MAGIC, magic_mismatch)}


# ----------------------------------------------------------------------------
# Against the kit
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", sky130.RULES)
def test_rule(name):
    ours, source, _ = sky130.RULES[name]
    assert source in CHECKS, f"{name}: unknown source {source!r}"
    relative, check = CHECKS[source]
    problem = check(kit_text(relative), name, ours)
    assert problem is None, problem


def test_psd_poly_contact():
    ours, name, _ = sky130.PSD_POLY_CONTACT
    problem = magic_mismatch(kit_text(MAGIC), name, ours)
    assert problem is None, problem


# ----------------------------------------------------------------------------
# Checker
# ----------------------------------------------------------------------------

LI_SPACING = ('li.space(0.17, euclidian).output("li.3", '
              '"li.3 : min. li spacing : {value}")\n')

LICON_GATE = """\
drc
 spacing ndc,pdc nfet,pfet 55 touching_illegal \\
	"Diffusion contact to gate < %d (licon.11)"
 spacing ndc,pdc scnfet,scpfet,scpfethvt {value} touching_illegal \\
	"Diffusion contact to standard cell gate < %d (licon.11)"
end
"""


def test_deck_agreement():
    assert deck_mismatch(LI_SPACING.format(value="0.17um"), "li.3", 0.17) is None


def test_deck_past_limit():
    problem = deck_mismatch(LI_SPACING.format(value="0.175um"), "li.3", 0.17)
    assert problem is not None and "0.175" in problem


def test_deck_branches_disagree():
    text = LI_SPACING.format(value="0.17um") + LI_SPACING.format(value="0.18um")
    assert deck_mismatch(text, "li.3", 0.17) is not None


def test_deck_missing_rule():
    problem = deck_mismatch(LI_SPACING.format(value="0.17um"), "li.5", 0.08)
    assert problem == "li.5 not found in the kit"


def test_deck_commented_rule():
    problem = deck_mismatch("# " + LI_SPACING.format(value="0.17um"), "li.3", 0.17)
    assert problem == "li.3 not found in the kit"


def test_deck_garbled_value():
    with pytest.raises(RuleError, match="li.3"):
        deck_mismatch(LI_SPACING.format(value="0.1.7um"), "li.3", 0.17)


def test_deck_message_without_value():
    problem = deck_mismatch(LI_SPACING.format(value="0.17"), "li.3", 0.17)
    assert problem == "li.3 found in the kit with no value"


def test_magic_standard_cell_value():
    assert magic_mismatch(LICON_GATE.format(value="50"), "licon.11", 0.05) is None


def test_magic_no_statement_matches():
    problem = magic_mismatch(LICON_GATE.format(value="50"), "licon.11", 0.045)
    assert problem is not None and "0.055, 0.05" in problem


def test_magic_garbled_value():
    with pytest.raises(RuleError, match="licon.11"):
        magic_mismatch(LICON_GATE.format(value="5O"), "licon.11", 0.05)


def test_magic_missing_section():
    with pytest.raises(RuleError, match="drc section"):
        magic_mismatch(LICON_GATE.replace("drc\n", ""), "licon.11", 0.05)


def test_missing_kit_file(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="sky130A_mr.drc"):
        kit_text(DECK)


def test_unset_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(pytest.fail.Exception, match="PDK_ROOT is not set"):
        kit_text(DECK)
