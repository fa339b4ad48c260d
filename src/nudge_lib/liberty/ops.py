"""Edit operations on a Liberty library. Each returns a new library and leaves its input untouched."""
from __future__ import annotations

from nudge_lib.liberty.model import Library


class OpError(ValueError):
    """An edit that cannot be made; the message names the item."""


def rename_corner(lib: Library, name: str) -> Library:
    """Library name, the operating_conditions name and default_operating_conditions change
    together, to `name`; nothing else changes."""
    conds = lib.groups("operating_conditions")
    if len(conds) != 1:
        raise OpError(f"{lib.label()}: rename_corner needs one operating_conditions group, found {len(conds)}")
    if lib.attr("default_operating_conditions", None) != conds[0].name:
        raise OpError(f"{lib.label()}: default_operating_conditions does not name the operating_conditions group")
    out = lib.copy()
    out.args = [name]
    out.group("operating_conditions").args = [name]
    out.set_attr("default_operating_conditions", name)
    return out
