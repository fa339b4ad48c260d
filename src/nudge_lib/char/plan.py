"""Characterise one cell at one corner (design review D2: the unit of work).

Reads the project header and the cell's kit interface, plans every arc, runs the grid and the
between-point checks, refines where linear interpolation misses by more than 2% or 1 ps (at most
three splits per axis, counted), measures input capacitance and returns a record from which the
Liberty is written. An arc that fails a run or cannot reach the interpolation target is left out
and carries its reason.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from nudge_lib import header as hdr
from nudge_lib import kit
from nudge_lib.char import arcs as arcmod
from nudge_lib.char import caps as capmod
from nudge_lib.char import comb, constraints, gate, pulse
from nudge_lib.char import grid, libwrite
from nudge_lib.liberty.table import Table, interp2
from nudge_lib.spice.run import Runner, SpiceError

NETLIST_NAME = "cell.sp"


@dataclass
class ArcResult:
    key: tuple                           # libwrite.timing_key: (pin, related_pin, timing_type[, when])
    template: str
    index_1: list[float]
    index_2: list[float]
    tables: dict[str, list[list[float]]] = field(default_factory=dict)
    splits: tuple[int, int] = (0, 0)
    worst_check_miss_ps: float | None = None    # the largest (interp - sim) - bound at the last checks
    worst_check_error: str = ""
    left_out: str | None = None

    def as_dict(self) -> dict:
        return {
            "key": list(self.key), "template": self.template, "index_1": self.index_1,
            "index_2": self.index_2, "tables": self.tables, "splits": list(self.splits),
            "worst_check_miss_ps": self.worst_check_miss_ps,
            "worst_check_error": self.worst_check_error, "left_out": self.left_out,
        }


@dataclass
class CellResult:
    cell: str
    corner: str
    arcs: list[ArcResult]
    caps: dict[str, dict]
    left_out: dict[str, str] = field(default_factory=dict)
    constraints: list[dict] = field(default_factory=list)
    pulses: list[dict] = field(default_factory=list)
    constraint_load: float | None = None

    def as_dict(self) -> dict:
        return {"cell": self.cell, "corner": self.corner, "arcs": [a.as_dict() for a in self.arcs],
                "caps": self.caps, "left_out": self.left_out,
                "constraints": self.constraints, "pulses": self.pulses, "constraint_load": self.constraint_load}


def _kit_table(iface, arc):
    """The first table group (cell_rise, ...) of the kit's timing group of the arc."""
    pin = iface.group("pin", arc.pin)
    for t in pin.groups("timing"):
        ttype = t.attr("timing_type", None) or "combinational"
        if arc.related_pin in t.attr("related_pin").split() and ttype == arc.timing_type:
            for g in t.groups():
                if g.type in arc.tables:
                    return g
    raise kit.KitError(f"{arc.key}: no table in the kit's timing group")


def _kit_template_name(iface, arc) -> str:
    """The lu_table_template the kit's timing group of the arc names for its tables."""
    return _kit_table(iface, arc).name


def _variables(tpl) -> tuple[str | None, str | None]:
    return tpl.attr("variable_1", None), tpl.attr("variable_2", None)


def header_template(head, kit_tpl) -> str:
    """The project header's lu_table_template for a kit template (design review D4).

    The kit name when the header has it with the same variables; else the one header template with
    the same variable_1 and variable_2 (INVBUF and SIMPLE name delay_template_7x7_x1 what the SEQ
    header calls delay_template_7x7). None, or a name with other variables, is a KitError.
    """
    want = _variables(kit_tpl)
    same = [g for g in head.library.groups("lu_table_template", kit_tpl.name)]
    if same:
        if _variables(same[0]) != want:
            raise kit.KitError(f"lu_table_template {kit_tpl.name}: the header's has variables "
                               f"{_variables(same[0])}, the kit's {want}")
        return kit_tpl.name
    found = [g for g in head.library.groups("lu_table_template") if _variables(g) == want]
    if len(found) != 1:
        raise kit.KitError(f"lu_table_template {kit_tpl.name} (variables {want}): {len(found)} header "
                           f"templates with the same variables, expected exactly one")
    return found[0].name


def _template_of(head, iface, arc) -> str:
    """The header template the arc's tables are written against."""
    return header_template(head, _kit_template(head, iface, arc))


def _kit_template(head, iface, arc):
    _, lib = hdr.cell_library(head.corner, iface.name)
    return lib.group("lu_table_template", _kit_template_name(iface, arc))


# A gate input loads its driver with the charge it takes while the driver crosses its delay
# threshold: 0.33 fF on a flip-flop's or latch's CLK, 0.24 fF on NOR2xp33 B (INVx1 driver at
# 20 ps, tt), below the 0.72 fF first load of the kit templates. A first load of 0.18 fF is put
# where the kit's starts above it, so no such stage is timed by extrapolation;
# build.load_floor_fails holds every written input capacitance at or above it.
LOAD_FLOOR_FF = 0.18


def _template_index(head, iface, arc):
    """The grid the arc starts on: the index of the kit's own table for this arc (its index_1 and
    index_2 where the table carries them, as NAND2xp5's do, else its template's), with
    LOAD_FLOOR_FF put first where the loads start above it. No value of the kit table is read."""
    slews, loads = kit_index(head, iface, arc)
    return slews, ([LOAD_FLOOR_FF] if loads[0] > LOAD_FLOOR_FF else []) + loads


def bench_load(head, iface, edge) -> float:
    """The load of setup, hold and min_pulse_width runs: the first load of the clock-edge arc's
    written table. DFFHQNx3's high-pulse width at a 5 ps clock slew is 64.1 ps at the kit's first
    load of 1.44 fF and 69 ps at 0.36 fF, so a value found at a larger load fails at the smallest."""
    return _template_index(head, iface, edge)[1][constraints.BENCH_LOAD_INDEX]


def kit_index(head, iface, arc) -> tuple[list[float], list[float]]:
    """index_1 and index_2 of the kit's own table for the arc (no value of it is read)."""
    _, lib = hdr.cell_library(head.corner, iface.name)
    tb = Table.of(_kit_table(iface, arc), lib)
    return [float(v) for v in tb.index_1], [float(v) for v in tb.index_2]


def plan_arcs(cell: str, iface, ports: list[str]) -> list:
    """Every delay arc of the cell: clock-edge arcs of a cell with an ff group; the opening-edge
    and transparent data arcs of a latch; the CLK->GCLK arcs of an integrated clock gate;
    combinational arcs of a cell with no ff, latch or statetable."""
    if iface.groups("ff"):
        return arcmod.plan_edge_arcs(cell, iface, ports)
    if iface.groups("latch"):
        return arcmod.plan_edge_arcs(cell, iface, ports) + comb.plan_latch_data_arcs(cell, iface, ports)
    if gate.is_clock_gate(iface):
        return gate.plan_gate_arcs(cell, iface, ports)
    if iface.groups("statetable"):
        raise arcmod.ArcError(f"{cell}: arcs of statetable cells are not planned yet")
    return comb.plan_comb_arcs(cell, iface, ports)


def plan_constraints(cell: str, iface, ports: list[str], arcs: list) -> list:
    """The setup and hold arcs of a flip-flop, latch or integrated clock gate, from its planned
    delay arcs."""
    if gate.is_clock_gate(iface):
        return gate.plan_gate_constraints(cell, iface, ports, arcs)
    edge_arcs = [a for a in arcs if isinstance(a, arcmod.EdgeArc)]
    if not edge_arcs:
        return []
    if iface.groups("latch"):
        return constraints.plan_latch_constraint_arcs(cell, iface, ports, edge_arcs,
                                                      [a for a in arcs if isinstance(a, comb.CombArc)])
    return constraints.plan_constraint_arcs(cell, iface, ports, edge_arcs)


def plan_pulses(cell: str, iface, ports: list[str], arcs: list) -> list:
    """The min_pulse_width groups of a flip-flop, latch or integrated clock gate, from its planned
    delay arcs."""
    if gate.is_clock_gate(iface):
        return gate.plan_gate_pulses(cell, iface, ports, arcs)
    edge_arcs = [a for a in arcs if isinstance(a, arcmod.EdgeArc)]
    return pulse.plan_pulse_arcs(cell, iface, ports, edge_arcs) if edge_arcs else []


def characterise_edge_arc(head, iface, arc, runner, netlist_text, model_file, tag="") -> ArcResult:
    template = _template_of(head, iface, arc)
    idx1, idx2 = _template_index(head, iface, arc)
    result = ArcResult(libwrite.timing_key(arc.pin, arc.related_pin, arc.timing_type, arc.when), template,
                       idx1, idx2)
    splits = (0, 0)
    while True:
        tables = arcmod.grid_tables(head, arc, idx1, idx2, runner, NETLIST_NAME, netlist_text,
                                    model_file, tag)
        checks = grid.check_points(idx1, idx2)
        sims = arcmod.point_values(head, arc, [(c.x1, c.x2) for c in checks], runner, NETLIST_NAME,
                                   netlist_text, model_file, tag + " checks", rows=True)
        misses = []
        worst, worst_text = -np.inf, ""
        for c, sim in zip(checks, sims):
            m_point = -np.inf
            for kind in arc.tables:
                table_value = interp2(idx1, idx2, tables[kind], c.x1, c.x2)
                m = grid.miss(table_value, sim[kind])
                if m > worst:
                    worst = m
                    worst_text = (f"{kind} at slew {c.x1:g} ps, load {c.x2:g} fF: table {table_value:.3f} ps, "
                                  f"ngspice {sim[kind]:.3f} ps")
                m_point = max(m_point, m)
            misses.append(m_point)
        result.index_1, result.index_2 = list(idx1), list(idx2)
        result.tables = {k: v.tolist() for k, v in tables.items()}
        result.splits = splits
        result.worst_check_miss_ps = float(worst)
        result.worst_check_error = worst_text
        if max(misses) <= 0:
            return result
        try:
            idx1, idx2, splits = grid.refine_step(idx1, idx2, checks, misses, splits)
        except grid.SplitLimit as e:
            result.left_out = f"{e}; worst check: {worst_text}"
            return result


def characterise_caps(head, cell: str, iface, ports: list[str], runner: Runner, netlist_text: str,
                       model_file: str) -> dict[str, dict]:
    """Every input pin in every side state of the other inputs, and the delay-matched run of the
    written value of each pin; a pin whose written value misses its delay-matched run is a
    CapError naming it."""
    inputs = [p.name for p in iface.groups("pin") if p.attr("direction") == "input"]
    jobs, owners = [], []
    for pin in inputs:
        waveform = iface.group("pin", pin).attr("driver_waveform_rise", None)
        for side in capmod.side_states(pin, inputs):
            jobs.append(capmod.cap_job(head, cell, ports, pin, inputs, side, waveform, NETLIST_NAME,
                                       netlist_text, model_file))
            owners.append((pin, side))
    results = runner.run(jobs, progress=f"{cell} capacitance")
    caps = {pin: capmod.pin_record([s for p, s in owners if p == pin],
                                   [r for (p, _), r in zip(owners, results) if p == pin], head)
            for pin in inputs}
    written = {pin: capmod.written(caps[pin]) for pin in inputs}
    checks = runner.run([capmod.match_job(head, cell, pin, written[pin], model_file) for pin in inputs],
                        progress=f"{cell} capacitance, delay-matched")
    misses = [f"{pin} {m}" for pin, res in zip(inputs, checks) for m in capmod.match_misses(written[pin], res)]
    if misses:
        raise capmod.CapError(f"{cell}: the written capacitance does not give the driver's delay into the "
                              f"pin within {capmod.MATCH_PCT:g}%: " + "; ".join(misses))
    return caps


def characterise(cell: str, corner: str, runner: Runner, netlist_text: str | None = None,
                 tag: str = "", with_caps: bool = True, committed: dict | None = None,
                 committed_pulses: dict | None = None) -> CellResult:
    """committed, committed_pulses: the cell's setup and hold, and min_pulse_width, tables in a
    written library (constraints.committed_tables, pulse.committed_tables), which seed the searches."""
    head = hdr.project_header(corner)
    iface = hdr.cell_interface(corner, cell)
    ports = kit.cell_ports(cell)
    netlist_text = netlist_text if netlist_text is not None else kit.cell_netlist(cell)
    model_file = kit.model_path(corner)
    arcs = plan_arcs(cell, iface, ports)
    out = CellResult(cell, corner, [], {})
    for arc in arcs:
        try:
            out.arcs.append(characterise_edge_arc(head, iface, arc, runner, netlist_text, model_file, tag))
        except SpiceError as e:
            out.left_out["/".join(libwrite.timing_key(arc.pin, arc.related_pin, arc.timing_type, arc.when))] = str(e)
    c_arcs = plan_constraints(cell, iface, ports, arcs)
    if c_arcs:
        done = {tuple(a.key): a for a in out.arcs if not a.left_out}
        edge = c_arcs[0].edge_arc
        ref = done.get(libwrite.timing_key(edge.pin, edge.related_pin, edge.timing_type, edge.when))
        if ref is None:
            for a in c_arcs:
                out.left_out["/".join(a.record_key)] = \
                    "no clock-edge arc to give the long-margin reference"
        else:
            out.constraint_load = bench_load(head, iface, edge)
            searcher = constraints.Searcher(head, runner, NETLIST_NAME, netlist_text, str(model_file), tag)
            try:
                out.constraints = constraints.characterise_constraints(c_arcs, searcher, out.constraint_load,
                                                                       committed)
            except (SpiceError, constraints.SearchError) as e:
                for a in c_arcs:
                    out.left_out["/".join(a.record_key)] = str(e)
    p_arcs = plan_pulses(cell, iface, ports, arcs)
    if p_arcs:
        load = bench_load(head, iface, p_arcs[0].edge_arc)
        out.constraint_load = out.constraint_load or load
        searcher = pulse.PulseSearcher(head, runner, NETLIST_NAME, netlist_text, str(model_file), tag)
        try:
            out.pulses = pulse.characterise_pulses(p_arcs, searcher, load, committed_pulses)
        except (SpiceError, constraints.SearchError) as e:
            for a in p_arcs:
                out.left_out["/".join(a.record_key)] = str(e)
    if with_caps:
        try:
            out.caps = characterise_caps(head, cell, iface, ports, runner, netlist_text, str(model_file))
        except (SpiceError, capmod.CapError) as e:
            out.left_out["capacitance"] = str(e)
    return out
