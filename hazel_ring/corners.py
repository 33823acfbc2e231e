# ----------------------------------------------------------------------------
# corners.py  The library's corners from the locked limits
# ----------------------------------------------------------------------------

import tomllib

LIMITS = "signoff/cells.limits.toml"


class CornerError(Exception):
    pass


def corners(path=LIMITS) -> dict:
    with open(path, "rb") as handle:
        found = tomllib.load(handle).get("corner", [])
    if not found:
        raise CornerError(f"{path}: no corners")
    return {entry["name"]: entry for entry in found}
