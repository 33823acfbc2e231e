# ----------------------------------------------------------------------------
# library.py  The library's one cell list
# ----------------------------------------------------------------------------

import re
import sys
import tomllib
from pathlib import Path

CONFIG = "signoff/cells.toml"
NAME = re.compile(r"[a-z][a-z0-9_]*$")


class LibraryError(Exception):
    pass


def cells(config=CONFIG, schematics="cdl") -> list[str]:
    """Return the cells of [library] in the sign-off configuration, in order.

    A name must be unique and have a schematic, so that a typing slip stops
    every reader of the list instead of dropping a cell.
    """
    try:
        with open(config, "rb") as handle:
            found = tomllib.load(handle).get("library", {}).get("cells")
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LibraryError(f"{config}: {error}") from error
    if not isinstance(found, list) or not found:
        raise LibraryError(f"{config}: [library] has no list of cells")

    seen = set()
    for name in found:
        if not isinstance(name, str) or not NAME.match(name):
            raise LibraryError(f"{config}: {name!r} is not a cell name")
        if name in seen:
            raise LibraryError(f"{config}: {name} is listed twice")
        if not (Path(schematics) / f"{name}.cdl").is_file():
            raise LibraryError(f"{config}: {name} is unknown (no {schematics}/{name}.cdl)")
        seen.add(name)
    return found


def main() -> int:
    try:
        print(" ".join(cells()))
    except LibraryError as error:
        print(f"library: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
