"""Edit operations on a Liberty library. Each returns a new library and leaves its input untouched.

- ``subset(lib, cells)``: only the named cells; the header (every non-cell child) unchanged.
- ``merge(libs, name, date=None, comment="")``: the cells of all inputs under the header of the
  first input; the header attributes that decide timing must be equal in every input.
- ``scale(lib, arc_class, factor)``: the tables of one arc class, each value times the factor.
- ``rename_corner(lib, name)``: library name, operating_conditions name and
  default_operating_conditions together.
- ``fit_templates(lib)``: a template of its own shape for each table whose index differs in
  length from its template's.
"""
from __future__ import annotations

import math
import re
from typing import Iterable

from nudge_lib.liberty.compare import compare
from nudge_lib.liberty.model import Attr, Complex, Group, Library, format_number, quote

__all__ = ["OpError", "ARC_CLASSES", "check_name", "fit_templates", "fitted_name", "merge", "misfit_tables",
           "rename_corner", "scale", "subset"]


class OpError(ValueError):
    """An edit that cannot be made; the message names the item."""


def _is_cell(c) -> bool:
    return isinstance(c, Group) and c.type == "cell"


def _is_template(c) -> bool:
    return isinstance(c, Group) and c.type.endswith("_template")


def _copy_shell(lib: Library, children: list) -> Library:
    """A deep copy of lib with only the given children."""
    shell = Library(lib.type, list(lib.args), list(children), lib.leading, lib.trailing)
    return shell.copy()


_NAME = re.compile(r"[A-Za-z0-9_][A-Za-z0-9_.\-]*\Z")
_NUMBER = re.compile(r"[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?\Z")


def check_name(operation: str, name: str) -> None:
    """OpError unless name can stand unquoted as a library or operating_conditions name: a letter,
    digit or underscore, then letters, digits, '_', '.' or '-', and not a number."""
    # OpenSTA reads library (1.0) as a library with an empty name, so numbers are refused too
    if not isinstance(name, str) or not _NAME.match(name) or _NUMBER.match(name):
        raise OpError(f"{operation}: {name!r} cannot be a library name: a name starts with a "
                      f"letter, digit or '_', goes on with letters, digits, '_', '.' or '-', "
                      f"and is not a number")


# subset

def subset(lib: Library, cells: Iterable[str]) -> Library:
    """Only the named cells, in library order; every non-cell child of the library unchanged.
    A name that is not a cell of lib is an OpError naming it."""
    wanted = list(dict.fromkeys(cells))
    have = {c.name for c in lib.cells()}
    unknown = [n for n in wanted if n not in have]
    if unknown:
        raise OpError(f"{lib.label()}: no cell {', '.join(unknown)}")
    keep = set(wanted)
    return _copy_shell(lib, [c for c in lib.children if not _is_cell(c) or c.name in keep])


# merge

_THRESHOLD = re.compile(r"(input|output)_threshold_pct_(rise|fall)\Z"
                        r"|slew_(lower|upper)_threshold_pct_(rise|fall)\Z")


def _header_items(g: Group, pick) -> dict:
    """{name: value text} of the group's simple and complex attributes (voltage_map apart) whose
    name pick accepts."""
    out = {}
    for c in g.children:
        if isinstance(c, Attr) and pick(c.name):
            out[c.name] = c.text
        elif isinstance(c, Complex) and pick(c.name) and c.name != "voltage_map":
            out[c.name] = ", ".join(c.values())
    return out


def _same_text(a: str | None, b: str | None) -> bool:
    if a is None or b is None:
        return a is b
    if a == b:
        return True
    pa, pb = [x.strip() for x in a.split(",")], [x.strip() for x in b.split(",")]
    if len(pa) != len(pb):
        return False
    for x, y in zip(pa, pb):
        try:
            if float(x) != float(y):
                return False
        except ValueError:
            if x != y:
                return False
    return True


def _voltage_map(lib: Library) -> dict:
    return {c.values()[0]: c.values()[1] for c in lib.children
            if isinstance(c, Complex) and c.name == "voltage_map" and len(c.args) == 2}


def _unnamed(g: Group) -> Group:
    return Group(g.type, [], g.children)


def _first_difference(a: Library, b: Library, k: int) -> str | None:
    """The first header difference between input 0 (a) and input k (b) that stops a merge, as
    the OpError text, or None. Order: units, thresholds, slew_derate_from_library,
    voltage_map, operating_conditions (contents, not name), nom_*, normalized_driver_waveform."""
    def differs(item, va, vb):
        return (f"merge: {item} differs: {va} in input 0 ({a.name}) "
                f"against {vb} in input {k} ({b.name})")

    def attrs(x, y, pick, where=""):
        va, vb = _header_items(x, pick), _header_items(y, pick)
        for name in list(va) + [n for n in vb if n not in va]:
            if not _same_text(va.get(name), vb.get(name)):
                return differs(name + where, va.get(name, "absent"), vb.get(name, "absent"))
        return None

    for pick in (lambda n: n.endswith("_unit"),
                 lambda n: bool(_THRESHOLD.match(n)),
                 lambda n: n == "slew_derate_from_library"):
        if found := attrs(a, b, pick):
            return found
    ma, mb = _voltage_map(a), _voltage_map(b)
    for name in list(ma) + [n for n in mb if n not in ma]:
        if not _same_text(ma.get(name), mb.get(name)):
            return differs(f"voltage_map({name})", ma.get(name, "absent"), mb.get(name, "absent"))
    def between(item, diff):
        return (f"merge: {item} differs between input 0 ({a.name}) and input {k} ({b.name}): "
                f"{diff}")

    ga, gb = a.groups("operating_conditions"), b.groups("operating_conditions")
    if len(ga) != len(gb):
        return differs("number of operating_conditions groups", len(ga), len(gb))
    for x, y in zip(ga, gb):
        where = f" of operating_conditions ({x.name} against {y.name})"
        if found := attrs(x, y, lambda n: True, where):
            return found
        if diff := compare(_unnamed(x), _unnamed(y)):
            return between(f"operating_conditions ({x.name} against {y.name})", diff[0])
    if found := attrs(a, b, lambda n: n.startswith("nom_")):
        return found
    ga, gb = a.groups("normalized_driver_waveform"), b.groups("normalized_driver_waveform")
    if len(ga) != len(gb):
        return differs("number of normalized_driver_waveform groups", len(ga), len(gb))
    for x, y in zip(ga, gb):
        if diff := compare(x, y):
            name = x.attr("driver_waveform_name", "without driver_waveform_name")
            return between(f"normalized_driver_waveform ({name})", diff[0])
    return None


_COMPARED_GROUPS = ("operating_conditions", "normalized_driver_waveform")


def _unmerged_group(first: Library, lib: Library, k: int) -> str | None:
    """A library-level group of input k that no merge rule covers and that input 0 does not hold
    with the same content (scaling_factors, wire_load and the like), as the OpError text."""
    for g in lib.children:
        if not isinstance(g, Group) or _is_cell(g) or _is_header_group(g) or g.type in _COMPARED_GROUPS:
            continue
        if not any(compare(g, have) == [] for have in first.groups(g.type)):
            return (f"merge: {g.label()} of input {k} ({lib.name}) is not in input 0 ({first.name}) "
                    f"with the same content, and no merge rule covers it")
    return None


def _same_content(a: Group, b: Group) -> bool:
    return a.type == b.type and compare(_unnamed(a), _unnamed(b)) == []


def _set_name(g: Group, name: str) -> None:
    g.args[0] = quote(name) if g.args[0].startswith('"') else name


# header group type: the attribute by which a cell names it
_REFERENCES = {"type": "bus_type", "input_voltage": "input_voltage", "output_voltage": "output_voltage"}


def _is_header_group(c) -> bool:
    return _is_template(c) or (isinstance(c, Group) and c.type in _REFERENCES)


def _insert_header_group(out: Library, group: Group, pick) -> None:
    """Put group after the last header group that pick accepts, else after the last template or
    referenced group, else before the first cell."""
    spots = ([i for i, c in enumerate(out.children) if pick(c)]
             or [i for i, c in enumerate(out.children) if _is_header_group(c)])
    if spots:
        at = spots[-1] + 1
    else:
        at = next((i for i, c in enumerate(out.children) if _is_cell(c)), len(out.children))
    out.children.insert(at, group)


def _merge_by_content(out: Library, lib: Library, pick) -> dict[str, str]:
    """Add lib's header groups that pick accepts to out by content; returns {old name: new name}
    for those that had to take another name."""
    have = {t.name: t for t in out.children if pick(t)}
    renames = {}
    for t in (c for c in lib.children if pick(c)):
        if t.name in have and _same_content(have[t.name], t):
            continue
        if t.name in have:
            k = 2
            while f"{t.name}_{k}" in have and not _same_content(have[f"{t.name}_{k}"], t):
                k += 1
            new = f"{t.name}_{k}"
            renames[t.name] = new
            if new in have:
                continue
        else:
            new = t.name
        added = t.copy()
        _set_name(added, new)
        _insert_header_group(out, added, pick)
        have[new] = added
    return renames


def _merge_referenced(out: Library, lib: Library) -> dict[str, dict[str, str]]:
    """Add lib's type, input_voltage and output_voltage groups to out by content, each type of
    group a name space of its own; returns {referring attribute: {old name: new name}}."""
    renames = {}
    for kind, attr in _REFERENCES.items():
        pick = lambda c, kind=kind: isinstance(c, Group) and c.type == kind
        if found := _merge_by_content(out, lib, pick):
            renames[attr] = found
    return renames


def _rename_tables(cell: Group, renames: dict[str, str]) -> None:
    for g in cell.walk():
        if g.args and g.name in renames and g.complex("values", None) is not None:
            _set_name(g, renames[g.name])


def _rename_references(cell: Group, renames: dict[str, dict[str, str]]) -> None:
    for g in cell.walk():
        for attr, names in renames.items():
            old = g.attr(attr, None)
            if old is not None and old in names:
                g.set_attr(attr, names[old])


_PIN_DIRECTIONS = ("input", "output", "inout")


def _add_max_transition(g: Group, text: str, inherited: bool = False, direction: str = "") -> None:
    """max_transition on every input, output and inout pin below g that has none of its own
    and none from an enclosing bus or bundle."""
    for c in g.groups():
        if c.type not in ("pin", "bus", "bundle"):
            continue
        own = c.attr("max_transition", None) is not None
        pin_direction = c.attr("direction", direction)
        if c.type == "pin" and not own and not inherited and pin_direction in _PIN_DIRECTIONS:
            c.set_attr("max_transition", text)
        _add_max_transition(c, text, inherited or own, pin_direction)


def merge(libs: list[Library], name: str, date: str | None = None, comment: str = "") -> Library:
    """The cells of all inputs in one library named `name`.

    The header (every non-cell child) is the first input's, so the operating_conditions name
    and default_operating_conditions come from the first input; the other inputs must agree
    on units, the *_threshold_pct_* thresholds, slew_derate_from_library, voltage_map, the
    contents of operating_conditions (its name may differ), nom_* and the
    normalized_driver_waveform groups, else an OpError names the first difference with both
    values. date is set to `date` (dropped when None), comment to `comment`.

    Templates (lu_table_template, power_lut_template, ...) merge by content: a name with the
    same content is kept once; a name that clashes with other content takes the first free
    NAME_2, NAME_3, ... (or the one that already holds that content), and the tables of the
    cells from that input are rewritten to it. The groups a cell names (type by bus_type,
    input_voltage and output_voltage by the pin attributes of those names) merge the same way,
    and the referring attributes are rewritten. default_max_transition is the smallest of the
    inputs; every input, output and inout pin of a cell whose library allowed more, and that
    has no max_transition of its own (or of its bus), gets max_transition equal to its
    library's default_max_transition. A cell in two inputs is an OpError naming the cell, and so
    is a name that Liberty cannot carry (check_name).
    """
    check_name("merge", name)
    libs = list(libs)
    if not libs:
        raise OpError("merge: no input libraries")
    where = {}
    for k, lib in enumerate(libs):
        for c in lib.cells():
            if c.name in where:
                j = where[c.name]
                raise OpError(f"merge: cell {c.name} is in input {j} ({libs[j].name}) "
                              f"and input {k} ({lib.name})")
            where[c.name] = k
    for k, lib in enumerate(libs[1:], 1):
        if found := _first_difference(libs[0], lib, k):
            raise OpError(found)
        if found := _unmerged_group(libs[0], lib, k):
            raise OpError(found)

    dmt = [lib.attr("default_max_transition", None) for lib in libs]
    missing = [k for k, text in enumerate(dmt) if text is None]
    if missing and len(missing) < len(libs):
        k = missing[0]
        raise OpError(f"merge: input {k} ({libs[k].name}) has no default_max_transition; "
                      f"the others have one")

    out = libs[0].copy()
    out.args = [name]
    if date is None:
        for old in [c for c in out.children if isinstance(c, Attr) and c.name == "date"]:
            out.remove(old)
    else:
        out.set_attr("date", date)
    out.set_attr("comment", comment)

    smallest = None if missing else min(range(len(libs)), key=lambda k: float(dmt[k]))
    if smallest is not None:
        out.set_attr("default_max_transition", dmt[smallest])
    added_cells = []
    for k, lib in enumerate(libs):
        cells = out.cells() if k == 0 else [c.copy() for c in lib.cells()]
        if k > 0:
            renames = _merge_by_content(out, lib, _is_template)
            references = _merge_referenced(out, lib)
            for c in cells:
                _rename_tables(c, renames)
                _rename_references(c, references)
            added_cells.extend(cells)
        if smallest is not None and float(dmt[k]) > float(dmt[smallest]):
            for c in cells:
                _add_max_transition(c, dmt[k])
    last_cell = max((i for i, c in enumerate(out.children) if _is_cell(c)), default=len(out.children) - 1)
    out.children[last_cell + 1:last_cell + 1] = added_cells
    return out


# scale

_CONSTRAINT = frozenset({"rise_constraint", "fall_constraint"})
_ANY = ""

# class: (parent group type, prefix of the parent's timing_type, table group types)
ARC_CLASSES = {
    "delay_rise": ("timing", _ANY, frozenset({"cell_rise"})),
    "delay_fall": ("timing", _ANY, frozenset({"cell_fall"})),
    "transition_rise": ("timing", _ANY, frozenset({"rise_transition"})),
    "transition_fall": ("timing", _ANY, frozenset({"fall_transition"})),
    "setup": ("timing", "setup_", _CONSTRAINT),
    "hold": ("timing", "hold_", _CONSTRAINT),
    "recovery": ("timing", "recovery_", _CONSTRAINT),
    "removal": ("timing", "removal_", _CONSTRAINT),
    "min_pulse_width": ("timing", "min_pulse_width", _CONSTRAINT),
    "power": ("internal_power", _ANY, frozenset({"rise_power", "fall_power", "power"})),
}


# OpenSTA reads tables into 32-bit floats and warns on a value it cannot hold
FLOAT32_MAX = 3.4028235e38
FLOAT32_MIN_NORMAL = 1.1754944e-38


def _scale_values(c: Complex, factor: float, where: str) -> int:
    """Multiply every value of c by factor in place; returns how many values changed."""
    rows, changed = [], 0
    for arg in c.values():
        row = []
        for text in arg.replace(",", " ").split():
            try:
                value = float(text)
            except ValueError:
                raise OpError(f"scale: {where}: {text!r} is not a number") from None
            new = value * factor
            if abs(new) > FLOAT32_MAX or (value != 0 and abs(new) < FLOAT32_MIN_NORMAL):
                raise OpError(f"scale: {where}: {text} x {factor!r} = {new!r} is outside the "
                              f"32-bit float range that OpenSTA reads tables into (a magnitude "
                              f"from {FLOAT32_MIN_NORMAL!r} to {FLOAT32_MAX!r}, or 0)")
            changed += new != value
            row.append(format_number(new))
        rows.append(quote(", ".join(row)))
    c.args = rows
    return changed


def _with_pins(group: Group, pins: tuple = ()):
    """(group, labels of the pin, bus and bundle groups around it) for group and every group below."""
    yield group, pins
    for c in group.groups():
        yield from _with_pins(c, pins + (c.label(),) if c.type in ("pin", "bus", "bundle") else pins)


def _arc_label(g: Group) -> str:
    keys = [f"{k} {g.attr(k)}" for k in ("related_pin", "timing_type", "when") if g.attr(k, None) is not None]
    return f"{g.type}({', '.join(keys)})"


def scale(lib: Library, arc_class: str, factor: float) -> Library:
    """Every table of one arc class, each value times factor; nothing else changes.

    Classes: delay_rise (cell_rise), delay_fall (cell_fall), transition_rise (rise_transition),
    transition_fall (fall_transition) in any timing group; setup, hold, recovery, removal and
    min_pulse_width: rise_constraint and fall_constraint in timing groups whose timing_type
    starts with setup_, hold_, recovery_, removal_ or is min_pulse_width (non_seq_setup_* and
    non_seq_hold_* are not included); power: rise_power, fall_power and power in
    internal_power groups.

    OpError: an unknown class; a factor that is not a finite number above 0; a value that is
    not a number, or whose product lies outside the range of a 32-bit float (a magnitude above
    FLOAT32_MAX, or a nonzero one below FLOAT32_MIN_NORMAL), naming cell, pin, timing group and
    table; a library with no table of the class; and a scale that changes no value (factor 1,
    or tables of zeros only), because an edit that changes nothing must not pass for one that
    did."""
    if arc_class not in ARC_CLASSES:
        raise OpError(f"scale: unknown arc class {arc_class!r}; the classes are {', '.join(ARC_CLASSES)}")
    try:
        factor = float(factor)
    except (TypeError, ValueError):
        raise OpError(f"scale: factor {factor!r} is not a number") from None
    if not math.isfinite(factor) or factor <= 0:
        raise OpError(f"scale: factor {factor!r} must be a finite number above 0")
    parent_type, prefix, table_types = ARC_CLASSES[arc_class]
    out = lib.copy()
    tables = changed = 0
    for top in out.groups():
        for g, pins in _with_pins(top):
            if g.type != parent_type or not g.attr("timing_type", "").startswith(prefix):
                continue
            for t in g.groups():
                values = t.complex("values", None) if t.type in table_types else None
                if values is not None:
                    tables += 1
                    where = " ".join([top.label(), *pins, _arc_label(g), t.type])
                    changed += _scale_values(values, factor, where)
    if not tables:
        kinds = ", ".join(sorted(table_types))
        raise OpError(f"scale: {lib.label()} has no {arc_class} table ({kinds} in {parent_type} "
                      f"groups{' of timing_type ' + prefix + '*' if prefix else ''}); nothing to scale")
    if not changed:
        raise OpError(f"scale: factor {factor!r} changes no value of the {tables} {arc_class} "
                      f"tables of {lib.label()}")
    return out


# rename_corner

def rename_corner(lib: Library, name: str) -> Library:
    """Library name, the operating_conditions name and default_operating_conditions change
    together, to `name`; nothing else changes. A name that Liberty cannot carry is an OpError
    (check_name)."""
    check_name("rename_corner", name)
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


# fit_templates

_AXES = (1, 2, 3)


def _lengths(g: Group) -> tuple[int | None, ...]:
    """The length of index_1, index_2 and index_3 of a group, None where it has none."""
    return tuple(None if (c := g.complex(f"index_{k}", None)) is None else len(c.numbers())
                 for k in _AXES)


def _templated_tables(lib: Library):
    """(cell, table, template) for each table of a cell that names a template of lib."""
    templates = {g.name: g for g in lib.children if _is_template(g)}
    for cell in lib.cells():
        for g in cell.walk():
            if g.args and g.name in templates and g.complex("values", None) is not None:
                yield cell, g, templates[g.name]


def _shape(table: Group, template: Group) -> tuple[int, ...]:
    """The table's index lengths, each index it does not carry taken from the template."""
    lengths = [n if n is not None else m for n, m in zip(_lengths(table), _lengths(template))]
    return tuple(n for n in lengths if n is not None)


def _fits(table: Group, template: Group) -> bool:
    return all(n is None or n == m for n, m in zip(_lengths(table), _lengths(template)))


def fitted_name(template: str, shape: tuple[int, ...]) -> str:
    """The name of a template of that shape made from the named one (delay_template_7x7 with a
    9x10 table gives delay_template_7x7_9x10, mpw_constraint_template_7x7 with 8 points
    mpw_constraint_template_7x7_8)."""
    return f"{template}_{'x'.join(str(n) for n in shape)}"


def misfit_tables(lib: Library) -> list[str]:
    """Each table of a cell whose own index differs in length from its template's index, as text.
    ABC's Liberty reader stops on an assertion at the first such table of a combinational cell."""
    out = []
    for cell, table, template in _templated_tables(lib):
        if not _fits(table, template):
            theirs = "x".join(str(n) for n in _lengths(template) if n is not None) or "no index"
            out.append(f"{cell.name}: {table.type} ({template.name}) is "
                       f"{'x'.join(str(n) for n in _shape(table, template))} against {theirs}")
    return out


def fit_templates(lib: Library) -> Library:
    """Each table whose own index differs in length from its template's names a template of its
    own shape (fitted_name), with the variables of the template it named and the index of the
    first table of that shape; nothing else changes, and the templates already there stay as
    they are. Each new template is placed after the one it is made from. A template of the new
    name already in lib with another shape or other variables is an OpError."""
    out = lib.copy()
    anchors: dict[str, Group] = {}
    made: dict[str, Group] = {}
    for cell, table, template in list(_templated_tables(out)):
        if _fits(table, template):
            continue
        name = fitted_name(template.name, _shape(table, template))
        fitted = made.get(name) or next((g for g in out.children if _is_template(g) and g.name == name), None)
        if fitted is None:
            fitted = template.copy()
            _set_name(fitted, name)
            for k in _AXES:
                if (own := table.complex(f"index_{k}", None)) is not None:
                    fitted.set_complex(f"index_{k}", own.args)
            anchor = anchors.get(template.name, template)
            at = next(i for i, c in enumerate(out.children) if c is anchor)
            out.children.insert(at + 1, fitted)
            anchors[template.name] = fitted
        elif (fitted.type != template.type or not _fits(table, fitted)
              or _shape(table, fitted) != _shape(table, template)
              or any(fitted.attr(f"variable_{k}", None) != template.attr(f"variable_{k}", None) for k in _AXES)):
            raise OpError(f"{lib.label()}: {cell.name} {table.type} needs a template {name} of "
                          f"{template.name}'s variables and its own shape, and {lib.label()} "
                          f"holds another of that name")
        made[name] = fitted
        _set_name(table, name)
    return out
