"""Semantic comparison of two Liberty groups (usually two libraries).

Named groups match by type and name; unnamed groups by a key of attributes
(timing: related_pin, timing_type, timing_sense, when; internal_power:
related_pin, related_pg_pin, when; leakage_power: when, related_pg_pin);
table groups (those with ``values``: cell_rise, rise_power, ...) by type,
their template name compared apart; groups whose key repeats in one parent
match in order (``#2``, ``#3``).
Simple attributes compare as numbers when both read as numbers, as Boolean
functions for function, when, next_state and the like (truth table over the
identifiers used), else as strings. index_1/index_2/index_3/values compare
as float arrays. Comments and the order of children are ignored.
"""

from __future__ import annotations

import math
from functools import lru_cache

import numpy as np

from .expr import ExpressionError, _BoolParser, _names, _truth_table
from .model import Attr, Complex, Define, Group, unquote

__all__ = ["compare", "moved_values", "bool_equal", "BOOLEAN_ATTRS", "GROUP_KEYS"]

BOOLEAN_ATTRS = frozenset({
    "function", "next_state", "clocked_on", "clocked_on_also", "when", "enable", "enable_also",
    "three_state", "clear", "preset", "data_in", "state_function", "x_function",
    "power_down_function",
})
GROUP_KEYS = {
    "timing": ("related_pin", "timing_type", "timing_sense", "when"),
    "internal_power": ("related_pin", "related_pg_pin", "when"),
    "leakage_power": ("when", "related_pg_pin"),
}
TABLE_ATTRS = frozenset({"index_1", "index_2", "index_3", "values"})
MAX_BOOL_VARS = 16

@lru_cache(maxsize=4096)
def _parsed(text: str):
    """(tree, identifiers) or None when the text is no Boolean expression we read."""
    try:
        tree = _BoolParser(text).parse()
    except ExpressionError:
        return None
    names = _names(tree, set())
    return (tree, frozenset(names)) if len(names) <= MAX_BOOL_VARS else None


def bool_equal(a: str, b: str) -> bool | None:
    """Same Boolean function over the union of their identifiers? None if either does not parse."""
    pa, pb = _parsed(a), _parsed(b)
    if pa is None or pb is None or len(pa[1] | pb[1]) > MAX_BOOL_VARS:
        return None
    names = tuple(sorted(pa[1] | pb[1]))
    return bool(np.array_equal(_truth_table(pa[0], names), _truth_table(pb[0], names)))


@lru_cache(maxsize=4096)
def _bool_canon(text: str):
    """A key equal for equal Boolean functions: the identifiers it depends on and its truth table."""
    p = _parsed(text)
    if p is None:
        return ("text", " ".join(text.split()))
    names = tuple(sorted(p[1]))
    tt = _truth_table(p[0], names)
    rows = np.arange(len(tt))
    used = tuple(v for k, v in enumerate(names) if not np.array_equal(tt, tt[rows ^ (1 << k)]))
    return ("bool", used, _truth_table(p[0], used).tobytes() if used != names else tt.tobytes())


# comparison

def _float(text: str):
    try:
        return float(text)
    except ValueError:
        return None


def _close(x: float, y: float, tol) -> bool:
    return x == y or math.isclose(x, y, rel_tol=tol[0], abs_tol=tol[1])


def _attr_equal(name: str, a: str, b: str, tol) -> bool:
    if a == b:
        return True
    x, y = _float(a), _float(b)
    if x is not None and y is not None:
        return _close(x, y, tol)
    if name in BOOLEAN_ATTRS:
        return bool(bool_equal(a, b))
    return False


def _keyed(items, keyfn) -> dict:
    """{key: (label, item)} in order; a key that repeats gets #2, #3, ..."""
    out, seen = {}, {}
    for item in items:
        key, label = keyfn(item)
        n = seen[key] = seen.get(key, 0) + 1
        if n > 1:
            key, label = (key, n), f"{label}#{n}"
        out[key] = (label, item)
    return out


def _is_table(g: Group) -> bool:
    return any(isinstance(c, Complex) and c.name == "values" for c in g.children)


def _group_key(g: Group):
    if _is_table(g):
        return (g.type, "table"), g.type
    if g.args:
        return (g.type, tuple(unquote(a) for a in g.args)), g.label()
    keys = GROUP_KEYS.get(g.type)
    if not keys:
        return (g.type,), f"{g.type}()"
    vals = [g.attr(k, "") for k in keys]
    key = tuple(_bool_canon(v) if k in BOOLEAN_ATTRS and v else " ".join(v.split())
                for k, v in zip(keys, vals))
    return (g.type, key), f"{g.type}({','.join(vals)})"


def _rows(c: Complex) -> list[list[float]]:
    return [[float(v) for v in a.replace(",", " ").split()] for a in c.values()]


def _compare_table(name, a: Complex, b: Complex, path, out, tol):
    try:
        ra, rb = _rows(a), _rows(b)
    except ValueError:
        if a.values() != b.values():
            out.append(f"{path}: {name} {a.args} != {b.args}")
        return
    sa, sb = [len(r) for r in ra], [len(r) for r in rb]
    if sa != sb:
        out.append(f"{path}: {name} shape differs: rows of {sa} != rows of {sb}")
        return
    diffs = [(i, j, x, y) for i, (p, q) in enumerate(zip(ra, rb))
             for j, (x, y) in enumerate(zip(p, q)) if not _close(x, y, tol)]
    if diffs:
        i, j, x, y = diffs[0]
        at = f"[{i},{j}]" if len(ra) > 1 else f"[{j}]"
        more = f" (and {len(diffs) - 1} more)" if len(diffs) > 1 else ""
        out.append(f"{path}: {name} differ at {at}: {x!r} != {y!r}{more}")


def _compare_args(key, a: list[str], b: list[str], tol) -> bool:
    va, vb = [unquote(x) for x in a], [unquote(x) for x in b]
    return len(va) == len(vb) and all(_attr_equal(key, x, y, tol) for x, y in zip(va, vb))


def _compare_group(a: Group, b: Group, path: str, out: list, tol) -> None:
    prefix = path + "/" if path else ""

    def pairs(kind, keyfn):
        ka = _keyed((c for c in a.children if isinstance(c, kind)), keyfn)
        kb = _keyed((c for c in b.children if isinstance(c, kind)), keyfn)
        for key, (label, x) in ka.items():
            yield label, x, kb.get(key, (None, None))[1]
        for key, (label, y) in kb.items():
            if key not in ka:
                yield label, None, y

    for label, x, y in pairs(Attr, lambda c: (c.name, c.name)):
        if y is None or x is None:
            side, v = ("a", x) if y is None else ("b", y)
            out.append(f"{prefix}{label}: only in {side} ({v.text})")
        elif not _attr_equal(x.name, x.text, y.text, tol):
            out.append(f"{prefix}{label}: {x.text} != {y.text}")

    multi = {}
    for g in (a, b):
        for c in g.children:
            if isinstance(c, Complex):
                multi[(id(g), c.name)] = multi.get((id(g), c.name), 0) + 1
    many = {name for (_, name), n in multi.items() if n > 1}

    def complex_key(c):
        if c.name in many and c.args:
            label = f"{c.name}({unquote(c.args[0])})"
            return label, label
        return c.name, c.name

    for label, x, y in pairs(Complex, complex_key):
        if y is None or x is None:
            side, v = ("a", x) if y is None else ("b", y)
            out.append(f"{prefix}{label}: only in {side} ({', '.join(v.args)})")
        elif x.name in TABLE_ATTRS:
            _compare_table(x.name, x, y, path or a.label(), out, tol)
        elif not _compare_args(x.name, x.args, y.args, tol):
            out.append(f"{prefix}{label}: ({', '.join(x.args)}) != ({', '.join(y.args)})")

    for label, x, y in pairs(Define, lambda c: (tuple(c.args), f"define({','.join(c.args)})")):
        if y is None or x is None:
            out.append(f"{prefix}{label}: only in {'a' if y is None else 'b'}")

    for label, x, y in pairs(Group, _group_key):
        if y is None or x is None:
            out.append(f"{prefix}{label}: only in {'a' if y is None else 'b'}")
        else:
            if _is_table(x) and x.args != y.args:
                out.append(f"{prefix}{label}: template {x.label()} != {y.label()}")
            _compare_group(x, y, prefix + label, out, tol)


def compare(a: Group, b: Group, rel_tol: float = 0.0, abs_tol: float = 0.0) -> list[str]:
    """Differences between two groups (usually two Library objects), one
    readable line each, path first; empty when they are equal. Numbers are
    equal when equal as floats, or within rel_tol/abs_tol (math.isclose)."""
    out: list[str] = []
    if a.type != b.type or [unquote(x) for x in a.args] != [unquote(x) for x in b.args]:
        out.append(f"{a.type}: {a.label()} != {b.label()}")
    _compare_group(a, b, "", out, (rel_tol, abs_tol))
    return out


def moved_values(old: Group, new: Group, step: float) -> dict[str, list[int]]:
    """Per table type, [values that moved by more than step, values] of every table of `new`
    whose cell, pin, timing group and type `old` also holds. Where the indexes differ, each
    point of the new table is held against the old table interpolated there."""
    from .table import Table

    counts: dict[str, list[int]] = {}
    old_cells = {c.name: c for c in old.groups("cell")}
    for cell in new.groups("cell"):
        if cell.name not in old_cells:
            continue
        old_pins = {p.name: p for p in old_cells[cell.name].groups("pin")}
        for pin in cell.groups("pin"):
            if pin.name not in old_pins:
                continue
            old_timing = {k: g for k, (_, g) in _keyed(old_pins[pin.name].groups("timing"), _group_key).items()}
            for key, (_, timing) in _keyed(pin.groups("timing"), _group_key).items():
                if key not in old_timing:
                    continue
                before = {g.type: g for g in old_timing[key].groups() if _is_table(g)}
                for group in timing.groups():
                    if not _is_table(group) or group.type not in before:
                        continue
                    a, b = Table.of(before[group.type], old), Table.of(group, new)
                    if all(np.array_equal(x, y) for x, y in ((a.index_1, b.index_1), (a.index_2, b.index_2))):
                        was = a.values
                    elif b.index_2 is None:
                        was = np.array([a.interp(x) for x in b.index_1]).reshape(b.values.shape)
                    else:
                        was = np.array([[a.interp(x1, x2) for x2 in b.index_2] for x1 in b.index_1])
                    tally = counts.setdefault(group.type, [0, 0])
                    tally[0] += int(np.sum(np.abs(b.values - was) > step))
                    tally[1] += b.values.size
    return counts
