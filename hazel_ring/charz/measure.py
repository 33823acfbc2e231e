# ----------------------------------------------------------------------------
# measure.py  Named measurements of an ngspice run
# ----------------------------------------------------------------------------

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field

RESULT = re.compile(r"^\s*(?P<name>m\d+)\s*=\s*(?P<value>\S+)")
FAILED = re.compile(r"^\s*meas\s+\S+\s+(?P<name>m\d+)\s.*failed!?\s*$", re.IGNORECASE)
ERROR  = re.compile(r"^\s*Error:\s*measure\s+(?P<name>m\d+)\b", re.IGNORECASE)


class MeasureError(Exception):
    pass


@dataclass
class Registry:
    """Names the deck's measurements and says what each one is."""

    cell: str
    corner: str
    labels: dict[str, str] = field(default_factory=dict)

    def name(self, label: str) -> str:
        name = f"m{len(self.labels)}"
        self.labels[name] = label
        return name

    def where(self, name: str) -> str:
        return f"{self.cell} at {self.corner}, {self.labels.get(name, name)}"


def parse(text: str, registry: Registry) -> dict[str, float]:
    """Every registered measurement as a number; any gap stops with its label."""
    values: dict[str, float] = {}
    for line in text.splitlines():
        failed = FAILED.match(line) or ERROR.match(line)
        if failed:
            name = failed.group("name")
            raise MeasureError(f"{registry.where(name)}: ngspice reports the measurement failed")

        found = RESULT.match(line)
        if not found or found.group("name") not in registry.labels:
            continue
        name, raw = found.group("name"), found.group("value")
        try:
            value = float(raw)
        except ValueError:
            raise MeasureError(f"{registry.where(name)}: unparsable value {raw!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{registry.where(name)}: value {raw}")
        if name in values and values[name] != value:
            raise MeasureError(f"{registry.where(name)}: reported twice")
        values[name] = value

    missing = [name for name in registry.labels if name not in values]
    if missing:
        raise MeasureError(f"{registry.where(missing[0])}: no result in the ngspice output"
                           + (f" ({len(missing) - 1} more missing)" if len(missing) > 1 else ""))
    return values
