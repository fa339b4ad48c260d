"""Write a characterised cell as Liberty against the project header.

From the kit cell only the interface is taken: pins, directions, function, ff, latch and
statetable groups, a clock gate's pin flags, state_function and clock_gating_integrated_cell, area,
pg_pin, the pins' supply and driver-waveform names, and which timing groups exist with their
related_pin, timing_type, timing_sense and when. Tables and capacitances come from the project's
runs. Timing groups not characterised yet are left out and stand on signoff/pending.
"""
from __future__ import annotations

from nudge_lib.char import caps as capmod
from nudge_lib.header import Header
from nudge_lib.liberty.model import Attr, Comment, Complex, Group, Library, format_number, quote
from nudge_lib.liberty.ops import fit_templates

PIN_INTERFACE = (
    "direction", "function", "clock", "power_down_function", "related_ground_pin",
    "related_power_pin", "input_signal_level", "input_voltage", "output_voltage",
    "driver_waveform_rise", "driver_waveform_fall", "internal_node", "state_function",
    "clock_gate_clock_pin", "clock_gate_enable_pin", "clock_gate_test_pin", "clock_gate_out_pin",
)
CELL_INTERFACE = ("area", "clock_gating_integrated_cell")
TIMING_KEYS = ("related_pin", "timing_sense", "timing_type", "when", "sdf_cond")
TABLE_ORDER = ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_constraint",
               "fall_constraint")


def timing_key(pin: str, related_pin: str, timing_type: str, when: str | None = None) -> tuple:
    """The key of a timing group: (pin, related_pin, timing_type), with its when where it has one."""
    return (pin, related_pin, timing_type) + ((when,) if when else ())


def cap_to_liberty(farads: float, head: Header) -> float:
    """A capacitance in farads in the header's capacitive_load_unit."""
    return farads / head.cap_unit


def _cap(value: float) -> str:
    return format_number(round(value, 6))


def cap_attrs(cap: capmod.PinCap, head: Header) -> list:
    """A pin's capacitance attributes in the header's unit: capacitance (the larger edge), each
    edge's value and its range over the side states."""
    rise, fall = (cap_to_liberty(c, head) for c in (cap.rise, cap.fall))
    ranges = [[cap_to_liberty(c, head) for c in r] for r in (cap.rise_range, cap.fall_range)]
    return [Attr("capacitance", _cap(max(rise, fall))), Attr("rise_capacitance", _cap(rise)),
            Complex("rise_capacitance_range", [_cap(c) for c in ranges[0]]),
            Attr("fall_capacitance", _cap(fall)),
            Complex("fall_capacitance_range", [_cap(c) for c in ranges[1]])]


def _row(values) -> str:
    return quote(", ".join(format_number(round(float(v), 6)) for v in values))


def table_group(kind: str, template: str, idx1, idx2, values) -> Group:
    """A table; with idx2 None a 1-D table (min_pulse_width), its values one row."""
    g = Group(kind, [template])
    g.children.append(Complex("index_1", [_row(idx1)]))
    if idx2 is not None:
        g.children.append(Complex("index_2", [_row(idx2)]))
    g.children.append(Complex("values", [_row(r) for r in values]))
    return g


def _copy_attrs(src: Group, dst: Group, names) -> None:
    for a in src.children:
        if isinstance(a, Attr) and a.name in names:
            dst.children.append(Attr(a.name, a.value))


def cell_group(iface: Group, head: Header, arcs: dict, caps: dict) -> Group:
    """arcs: {(pin, related_pin, timing_type): {"template", "index_1", "index_2", "tables": {kind: 2-D}}}
    caps: {pin: {"states": [...]}} (caps.pin_record). Only the timing groups named in arcs are
    written."""
    cell = Group("cell", list(iface.args))
    _copy_attrs(iface, cell, CELL_INTERFACE)
    for pg in iface.groups("pg_pin"):
        cell.children.append(pg.copy())
    for pin in iface.groups("pin"):
        out = Group("pin", list(pin.args))
        _copy_attrs(pin, out, PIN_INTERFACE)
        direction = pin.attr("direction")
        if direction == "input":
            if pin.name not in caps:
                raise KeyError(f"{iface.name}/{pin.name}: no measured capacitance")
            cap = capmod.written(caps[pin.name])
            out.children += cap_attrs(cap, head)
        for t in pin.groups("timing"):
            key = timing_key(pin.name, t.attr("related_pin"), t.attr("timing_type", "combinational"),
                             t.attr("when", None))
            if key not in arcs:
                continue
            arc = arcs[key]
            tg = Group("timing", [])
            _copy_attrs(t, tg, TIMING_KEYS)
            for kind in TABLE_ORDER:
                if kind in arc["tables"]:
                    tg.children.append(table_group(kind, arc["template"], arc["index_1"],
                                                   arc["index_2"], arc["tables"][kind]))
            out.children.append(tg)
        if direction == "output":
            loads = [arc["index_2"][-1] for k, arc in arcs.items() if k[0] == pin.name]
            if loads:
                out.children.insert(1, Attr("max_capacitance", format_number(max(loads))))
        cell.children.append(out)
    for store in list(iface.groups("ff")) + list(iface.groups("latch")) + list(iface.groups("statetable")):
        cell.children.append(store.copy())
    return cell


def library(head: Header, name: str, cells: list[Group], comment: str | None = None) -> Library:
    """The project header with its cells; the kit's licence comment stays at the top. A table on a
    grid of other lengths than its kit template's names a template of its own shape, added to the
    header (ops.fit_templates), because ABC's Liberty reader stops on any other."""
    lib = head.library.copy()
    lib.args = [name]
    # The kit's own tool comment, date and revision describe the kit file, not this one.
    for child in list(lib.children):
        if isinstance(child, Comment) or (isinstance(child, Attr) and child.name in ("date", "revision")):
            lib.remove(child)
    lib.set_attr("comment", quote(comment or ""))
    if comment:
        lib.leading.append(Comment(" " + comment + " "))
    for c in cells:
        lib.children.append(c)
    return fit_templates(lib)
