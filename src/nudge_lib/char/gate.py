"""Integrated clock gates (clock_gating_integrated_cell): the statetable, CLK->GCLK arcs, and setup
and hold of the enable and test pins.

The gate is a latch that is transparent while CLK is low and an AND of CLK with its state IQ
(GCLK = CLK & IQ for latch_posedge_precontrol). Every run sets IQ in an earlier phase of the clock,
never by an initial condition on an internal node.
"""
from __future__ import annotations

import dataclasses
import itertools
from dataclasses import dataclass, field

import numpy as np

from nudge_lib.char import constraints, libwrite
from nudge_lib.char.arcs import DATA_SLEW, TABLES, ArcError, _edge, half_period, pwl
from nudge_lib.char.comb import TABLES_OF
from nudge_lib.char.constraints import (RAIL, ConstraintArc, Rule, SearchError, TMAX_PS, _sense, _t50,
                                        _took)
from nudge_lib.header import Header
from nudge_lib.liberty.expr import evaluate, identifiers
from nudge_lib.liberty.model import unquote
from nudge_lib.spice.run import Job, SpiceError, render, template

GATE_TYPES = ("combinational", "combinational_rise", "combinational_fall")
T0_PS = 10.0


class StatetableError(ArcError):
    """A statetable the reader cannot use: an unknown symbol, no matching row or rows that disagree."""


@dataclass
class Statetable:
    """A statetable of one internal node with rows of L, H and - (inputs and current state) and
    L, H and N (next state)."""

    inputs: list[str]
    node: str
    rows: list[tuple[tuple[str, ...], str, str]]

    @classmethod
    def of(cls, group) -> Statetable:
        if len(group.args) != 2:
            raise StatetableError(f"statetable {group.args}: expected the inputs and the internal nodes")
        inputs, nodes = (unquote(a).split() for a in group.args)
        if len(nodes) != 1:
            raise StatetableError(f"statetable with internal nodes {nodes}: one is read")
        rows = []
        for text in unquote(group.attr("table")).split(","):
            parts = [p.split() for p in text.split(":")]
            if len(parts) != 3 or len(parts[0]) != len(inputs) or len(parts[1]) != 1 or len(parts[2]) != 1:
                raise StatetableError(f"statetable row {text.strip()!r} does not fit "
                                      f"inputs {inputs} and node {nodes[0]}")
            ins, (current,), (nxt,) = parts
            bad = ([s for s in ins + [current] if s not in ("L", "H", "-")]
                   + ([nxt] if nxt not in ("L", "H", "N") else []))
            if bad:
                raise StatetableError(f"statetable row {text.strip()!r}: symbol {bad[0]} is not read")
            rows.append((tuple(ins), current, nxt))
        return cls(inputs, nodes[0], rows)

    def next_state(self, values: dict[str, int], current: int) -> int:
        """The node's next value for the input values and its current value."""
        missing = [p for p in self.inputs if p not in values]
        if missing:
            raise StatetableError(f"no value for {', '.join(missing)}")
        found = set()
        for ins, cur, nxt in self.rows:
            if all(s == "-" or (s == "H") == bool(values[p]) for s, p in zip(ins, self.inputs)) \
                    and (cur == "-" or (cur == "H") == bool(current)):
                found.add(current if nxt == "N" else int(nxt == "H"))
        where = " ".join(f"{p}={values[p]}" for p in self.inputs) + f" {self.node}={current}"
        if not found:
            raise StatetableError(f"no statetable row matches {where}")
        if len(found) > 1:
            raise StatetableError(f"statetable rows disagree at {where}")
        return found.pop()

    def settled(self, values: dict[str, int]) -> int:
        """The node's value after a phase with these inputs, which must not depend on its value
        before the phase."""
        after = {self.next_state(values, c) for c in (0, 1)}
        if len(after) != 1:
            raise StatetableError(f"{self.node} keeps its value under "
                                  + " ".join(f"{p}={values[p]}" for p in self.inputs))
        return after.pop()


def preset_of(values: dict[str, int], enable: str) -> dict[str, int]:
    """The data inputs of the low phase ahead of a measured falling edge: the enable asserted,
    every other input as at the edge."""
    return values | {enable: 1}


@dataclass
class Gate:
    """The pins and state of an integrated clock gate, read from its kit interface."""

    cell: str
    table: Statetable
    clock: str
    enable: str
    out: str
    function: str                 # the output's state_function
    data: list[str]               # the inputs other than the clock, in statetable order

    def output(self, clock: int, state: int) -> int:
        return evaluate(self.function, {self.clock: clock, self.table.node: state})

    def state_after(self, level: int, values: dict[str, int], state: int) -> int:
        return self.table.next_state({self.clock: level} | values, state)

    def rise_sequence(self, values: dict[str, int]) -> tuple[int, int]:
        """The output just before and just after the clock's rising edge, with the data inputs at
        values through the low phase before it and the edge itself."""
        state = self.table.settled({self.clock: 0} | values)
        return self.output(0, state), self.output(1, self.state_after(1, values, state))

    def fall_sequence(self, values: dict[str, int]) -> tuple[int, int]:
        """The output just before and just after the clock's falling edge: the low phase before
        holds preset_of(values), the data inputs move to values while the clock is high."""
        preset = preset_of(values, self.enable)
        state = self.table.settled({self.clock: 0} | preset)
        state = self.state_after(1, preset, state)
        state = self.state_after(1, values, state)
        return self.output(1, state), self.output(0, self.state_after(0, values, state))

    def captured(self, values: dict[str, int]) -> int:
        """The output in the high phase after a rising edge that closed the latch on values."""
        return self.rise_sequence(values)[1]

    def assignments(self, when: str | None = None):
        """Every assignment of the data inputs that when allows, in statetable order, 0 before 1."""
        for bits in itertools.product((0, 1), repeat=len(self.data)):
            values = dict(zip(self.data, bits))
            if when is None or evaluate(when, values):
                yield values


def read_gate(cell: str, iface) -> Gate:
    """The gate's pins from its clock_gate_*_pin flags and its statetable."""
    kind = iface.attr("clock_gating_integrated_cell", None)
    if kind != "latch_posedge_precontrol":
        raise ArcError(f"{cell}: clock_gating_integrated_cell {kind!r} is not planned "
                       f"(latch_posedge_precontrol is)")
    tables = iface.groups("statetable")
    if len(tables) != 1:
        raise ArcError(f"{cell}: {len(tables)} statetable groups, expected one")
    table = Statetable.of(tables[0])

    def flagged(flag: str) -> str:
        pins = [p.name for p in iface.groups("pin") if p.attr(flag, "false") == "true"]
        if len(pins) != 1:
            raise ArcError(f"{cell}: {len(pins)} pins with {flag}, expected one")
        return pins[0]

    clock, enable = flagged("clock_gate_clock_pin"), flagged("clock_gate_enable_pin")
    out = flagged("clock_gate_out_pin")
    function = iface.group("pin", out).attr("state_function", None)
    if not function or set(identifiers(function)) != {clock, table.node}:
        raise ArcError(f"{cell}/{out}: state_function {function!r} must name {clock} and {table.node}")
    if clock not in table.inputs or enable not in table.inputs:
        raise ArcError(f"{cell}: the statetable inputs {table.inputs} must hold {clock} and {enable}")
    data = [p for p in table.inputs if p != clock]
    gate = Gate(cell, table, clock, enable, out, function, data)

    # the latch must follow its inputs while the clock is low and hold while it is high
    for values in gate.assignments():
        for held in (0, 1):
            if gate.state_after(1, values, held) != held:
                raise ArcError(f"{cell}: the statetable does not hold {table.node} while {clock} is high")
    if len({table.settled({clock: 0} | v) for v in gate.assignments()}) != 2:
        raise ArcError(f"{cell}: the statetable does not follow the data inputs while {clock} is low")
    return gate


@dataclass
class GateArc:
    """A CLK->GCLK arc of a clock gate with the EdgeArc protocol. A rise is run in the state the
    low phase sets, a fall after a low phase with the enable asserted and the data inputs moved to
    the state while the clock is high."""

    cell: str
    pin: str
    related_pin: str
    timing_type: str
    when: str | None
    fall_states: list[dict[str, int]]
    rise_states: list[dict[str, int]]
    enable: str
    ports: list[str] = field(default_factory=list)
    waveform_rise: str | None = None
    waveform_fall: str | None = None
    tables: tuple[str, ...] = TABLES

    @property
    def key(self) -> str:
        return f"{self.cell}/{self.pin}/{self.related_pin}/{self.timing_type}" + (f"/{self.when}" if self.when else "")

    @property
    def n_states(self) -> int:
        return max(len(self.fall_states), len(self.rise_states))

    def job(self, head, slew, load, k, netlist_name, netlist_text, model_file, tag=""):
        return gate_edge_job(head, self, slew, load, k, netlist_name, netlist_text, model_file, tag)

    def measure(self, head, job, result):
        return gate_edge_values(head, self, job, result)


def plan_gate_arcs(cell: str, iface, ports: list[str]) -> list[GateArc]:
    """Every CLK->GCLK timing group of a clock gate with the states its when allows. A rise state
    is one in which GCLK rises with the clock, a fall state one in which it falls with it."""
    gate = read_gate(cell, iface)
    clock = iface.group("pin", gate.clock)
    arcs: list[GateArc] = []
    for pin in iface.groups("pin"):
        if pin.attr("direction") != "output":
            continue
        for t in pin.groups("timing"):
            ttype = t.attr("timing_type", None) or "combinational"
            if ttype not in GATE_TYPES:
                continue
            related, when = t.attr("related_pin"), t.attr("when", None)
            where = f"{cell}/{pin.name} from {related} ({ttype}" + (f" when {when})" if when else ")")
            if pin.name != gate.out or related != gate.clock:
                raise ArcError(f"{where}: a clock gate's only delay arc is {gate.clock} to {gate.out}")
            if when and not set(identifiers(when)) <= set(gate.data):
                raise ArcError(f"{where}: the when may name only {', '.join(gate.data)}")
            kit_sense = t.attr("timing_sense", None)
            if kit_sense not in (None, "positive_unate"):
                raise ArcError(f"{where}: the kit says {kit_sense}, the gate gives positive_unate")
            fall, rise = [], []
            for values in gate.assignments(when):
                if gate.fall_sequence(values) == (1, 0):
                    fall.append(values)
                if gate.rise_sequence(values) == (0, 1):
                    rise.append(values)
            tables = TABLES_OF[ttype]
            if "cell_fall" not in tables:
                fall = []
            if "cell_rise" not in tables:
                rise = []
            if ("cell_fall" in tables and not fall) or ("cell_rise" in tables and not rise):
                raise ArcError(f"{where}: no state the when allows moves {gate.out} with both edges "
                               f"its tables need")
            arcs.append(GateArc(cell, pin.name, related, ttype, when, fall, rise, gate.enable, ports,
                                clock.attr("driver_waveform_rise", None), clock.attr("driver_waveform_fall", None),
                                tables))
    return arcs


def _state_text(values: dict[str, int]) -> str:
    return " ".join(f"{p}={v}" for p, v in values.items())


def gate_edge_job(head: Header, arc: GateArc, slew: float, load_ff: float, k: int, netlist_name: str,
                  netlist_text: str, model_file: str, tag: str = "") -> Job:
    """The deck for one grid point and the k-th state: a warm-up clock cycle, then a cycle whose
    rising edge is measured (rise states) and one whose falling edge is measured (fall states).
    The data inputs move in the middle of a phase: those of a low phase in the low phase, those
    of a fall state in the high phase before the falling edge."""
    vdd = head.vdd
    H = max(half_period(head, arc.waveform_rise, slew, load_ff),
            half_period(head, arc.waveform_fall, slew, load_ff))
    cycles: list[tuple[dict, dict, str | None]] = []          # (low-phase inputs, high-phase inputs, measured edge)
    states = []
    if arc.rise_states:
        rise = arc.rise_states[k % len(arc.rise_states)]
        cycles += [(rise, rise, None), (rise, rise, "rise")]
        states.append(f"rise {_state_text(rise)}")
    if arc.fall_states:
        fall = arc.fall_states[k % len(arc.fall_states)]
        preset = preset_of(fall, arc.enable)
        if not cycles:
            cycles.append((preset, preset, None))
        cycles.append((preset, fall, "fall"))
        states.append(f"fall {_state_text(fall)} after {_state_text(preset)}")
    if not cycles:
        raise ArcError(f"{arc.key}: no state to run")

    clock = [(0.0, 0.0)]
    pins = list(cycles[0][0])
    data = {p: [(0.0, vdd * cycles[0][0][p])] for p in pins}
    level = dict(cycles[0][0])

    def move(t: float, values: dict[str, int]) -> None:
        for p in pins:
            if values[p] != level[p]:
                data[p] += [(t, vdd * level[p]), (t + DATA_SLEW / 0.8, vdd * values[p])]
                level[p] = values[p]

    th = head.thresholds

    def volts(name: str) -> str:
        return f"{vdd * th[name] / 100:.6g}"

    meas_t = template("gate_edge.meas")
    measures = []
    for c, (low, high, measured) in enumerate(cycles):
        t_rise = T0_PS + 2 * c * H
        if c:
            move(t_rise - H / 2, low)
        clock += _edge(head, arc.waveform_rise, slew, t_rise, 0.0, vdd)
        move(t_rise + H / 2, high)
        clock += _edge(head, arc.waveform_fall, slew, t_rise + H, vdd, 0.0)
        if measured:
            t_edge = t_rise if measured == "rise" else t_rise + H
            edge = measured.upper()
            first, second = (("slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise") if measured == "rise"
                             else ("slew_upper_threshold_pct_fall", "slew_lower_threshold_pct_fall"))
            measures.append(meas_t.substitute(
                direction=measured, edge=edge, t_edge=f"{t_edge:.4f}", t_end=f"{t_edge + H - 1:.4f}",
                pin=arc.pin, related_pin=arc.related_pin, vin=volts(f"input_threshold_pct_{measured}"),
                vout=volts(f"output_threshold_pct_{measured}"), v_first=volts(first), v_second=volts(second),
                state=_state_text(low if measured == "rise" else high)).rstrip())
    t_stop = T0_PS + 2 * len(cycles) * H
    sources = [f"V{arc.related_pin} {arc.related_pin} 0 PWL({pwl(clock)})"]
    for p, points in data.items():
        sources.append(f"V{p} {p} 0 PWL({pwl(points)})" if len(points) > 1 else f"V{p} {p} 0 {points[0][1]:g}")
    deck = render("gate_edge.sp", cell=arc.cell, pin=arc.pin, related_pin=arc.related_pin,
                  timing_type=arc.timing_type, slew_ps=f"{slew:g}", load_ff=f"{load_ff:g}",
                  states="; ".join(states), model_file=model_file, netlist=netlist_name, temp=f"{head.temp:g}",
                  vdd=f"{vdd:g}", sources="\n".join(sources), ports=" ".join(arc.ports), tstep="0.5",
                  tstop=f"{t_stop:.4f}", measures="\n".join(measures))
    names = [f"{stem}_{d}" for _, _, d in cycles if d
             for stem in ("v_before", "v_after", "cell")] + [f"{d}_transition" for _, _, d in cycles if d]
    return Job(f"{arc.key}{tag} slew={slew:g}ps load={load_ff:g}fF state={k}", deck,
               {netlist_name: netlist_text}, names)


def gate_edge_values(head: Header, arc: GateArc, job: Job, result: dict) -> dict[str, float]:
    """Table values in ps of the edges the arc measures; the output must be at the right rail
    (within 10% of VDD) before and after each edge."""
    m = result["measures"]
    vdd = head.vdd
    out: dict[str, float] = {}
    for direction, states, start in (("rise", arc.rise_states, 0.0), ("fall", arc.fall_states, vdd)):
        if not states:
            continue
        for name, rail in ((f"v_before_{direction}", start), (f"v_after_{direction}", vdd - start)):
            if name not in m:
                raise SpiceError(f"{job.name}: measure {name} missing", job.deck)
            if abs(m[name] - rail) > RAIL * vdd:
                raise SpiceError(f"{job.name}: {arc.pin} at {m[name]:.3f} V where {name} expects {rail:g} V",
                                 job.deck)
        out[f"cell_{direction}"] = m[f"cell_{direction}"] * 1e12
        out[f"{direction}_transition"] = m[f"{direction}_transition"] * 1e12 * head.slew_derate
    return out


# setup and hold

def gate_job(head: Header, tests: list[tuple[ConstraintArc, str, float]], slew_d: float, slew_clk: float,
             load_ff: float, netlist_name: str, netlist_text: str, model_file: str, tag: str = "",
             tmax: float = TMAX_PS) -> tuple[Job, list[dict]]:
    """One deck of clock-gate setup and hold tests (arc, kind, offset) at one pair of slews.

    A warm-up cycle with the gate enabled comes first. Each test then takes two clock cycles: the
    pin holds its old value through the low phase before the test edge and moves to its new value
    at the offset, and the next cycle checks that the gate took the new value."""
    keys = {(a.cell, a.pin, a.related_pin, a.out, a.timing_type[-6:], tuple(sorted(a.side.items())))
            for a, _, _ in tests}
    if len(keys) != 1:
        raise SearchError(f"tests of one gate deck need one cell, pin, clock, output, clock edge and state "
                          f"of the other inputs: {keys}")
    arc0 = tests[0][0]
    if not arc0.timing_type.endswith("_rising"):
        raise SearchError(f"{arc0.key}: a clock gate transparent while the clock is low closes on its rising edge")
    vdd = head.vdd
    tc = float(head.driver_times(arc0.clk_waveform, slew_clk)[0][-1])
    td = float(head.driver_times(arc0.d_waveform, slew_d)[0][-1])
    t50c, t50d = _t50(head, arc0.clk_waveform, slew_clk), _t50(head, arc0.d_waveform, slew_d)
    span = max(abs(o) for _, _, o in tests)
    H = 2 * (td + span) + tc + constraints.SETTLE_PS + 15.0 * load_ff
    n = len(tests)
    warm = H
    starts = [warm + 2 * H + 4 * H * k for k in range(n)]      # each test edge; the check edge is 2 H later
    clk = [(0.0, 0.0)]
    for t in [warm] + [t for b in starts for t in (b, b + 2 * H)]:
        clk += _edge(head, arc0.clk_waveform, slew_clk, t, 0.0, vdd)
        clk += _edge(head, arc0.clk_waveform, slew_clk, t + H, vdd, 0.0)

    enabling = next(v for v in (0, 1) if arc0.out_of[v])
    level = enabling
    d = [(0.0, vdd * level)]

    def move(t_start: float, to: int) -> None:
        nonlocal level
        if to != level:
            d.extend(_edge(head, arc0.d_waveform, slew_d, t_start, vdd * level, vdd * to))
            level = to

    th = head.thresholds
    meas_t = template("gate_test.meas")
    measures, infos = [], []
    for i, ((arc, kind, off), b) in enumerate(zip(tests, starts)):
        old, new, _, after = _sense(arc, kind)
        move(b - 1.5 * H, old)
        t_move = b + t50c + (-off if arc.is_setup else off) - t50d
        if not b - H < t_move < b + H / 2:
            raise SearchError(f"{arc.key} {kind}: an offset of {off:g} ps moves {arc.pin} out of its phase")
        move(t_move, new)
        measures.append(meas_t.substitute(
            i=i, what=f"{arc.timing_type} {kind}", offset=f"{off:.6g}", t_edge=f"{b:.4f}",
            t_low=f"{b + H + tc:.4f}", t_end=f"{b + 3 * H - 1:.4f}", out=arc.out, clock=arc.related_pin,
            vin=f"{vdd * th['input_threshold_pct_rise'] / 100:.6g}",
            vout_rise=f"{vdd * th['output_threshold_pct_rise'] / 100:.6g}",
            vout_fall=f"{vdd * th['output_threshold_pct_fall'] / 100:.6g}", v_high=f"{vdd * (1 - RAIL):.6g}").rstrip())
        infos.append({"i": i, "after": after, "next": arc.out_of[new], "rule": rule_of(after),
                      "t_fall": (b + H) * 1e-12, "t_next": (b + 2 * H) * 1e-12})
    sources = [f"V{arc0.related_pin} {arc0.related_pin} 0 PWL({pwl(clk)})",
               f"V{arc0.pin} {arc0.pin} 0 PWL({pwl(d)})"]
    sources += [f"V{p} {p} 0 {vdd * v:g}" for p, v in sorted(arc0.side.items())]
    deck = render("flop_constraint.sp", cell=arc0.cell, pin=arc0.pin, related_pin=arc0.related_pin,
                  slew_d=f"{slew_d:g}", slew_clk=f"{slew_clk:g}", model_file=model_file,
                  netlist=netlist_name, temp=f"{head.temp:g}", vdd=f"{vdd:g}", sources="\n".join(sources),
                  ports=" ".join(arc0.ports), out=arc0.out, load_ff=f"{load_ff:g}", tstep="1",
                  tmax=f"{tmax:g}", tstop=f"{starts[-1] + 4 * H:.4f}", measures="\n".join(measures))
    required = sorted({f"{stem}_{info['i']}" for info in infos for stem in info["rule"].required})
    step = "" if tmax == TMAX_PS else f", {tmax:g} ps step"
    job = Job(f"{arc0.cell}/{arc0.pin}/{arc0.related_pin} gate constraints{tag} slew {slew_d:g}/{slew_clk:g} ps, "
              f"{n} tests{step}", deck, {netlist_name: netlist_text}, required,
              optional=[f"{stem}_{i}" for i in range(n) for stem in ("d", "dip", "drop")])
    return job, infos


def _low_before(head: Header, job: Job, m: dict, info: dict) -> None:
    i = info["i"]
    if abs(m[f"vb_{i}"]) > RAIL * head.vdd:
        raise SpiceError(f"{job.name}: test {i}: the output is at {m[f'vb_{i}']:.3f} V at the test edge, "
                         f"where the low phase must have held it at 0 V", job.deck)


def enable_check(head, job, m, info, ref) -> bool:
    """GCLK follows the clock through the high phase after the test edge: CLK->GCLK at most 10%
    above its long-margin value, no drop below 90% of VDD before the clock falls, low again before
    the next rising edge, and the right value in the next high phase."""
    i = info["i"]
    _low_before(head, job, m, info)
    delay, dip, drop = m.get(f"d_{i}"), m.get(f"dip_{i}"), m.get(f"drop_{i}")
    if delay is None or delay * 1e12 > (1 + constraints.PUSH_OUT) * ref:
        return False
    if dip is None or dip < info["t_fall"]:
        return False
    if drop is None or not info["t_fall"] <= drop <= info["t_next"]:
        return False
    return _took(head, m, f"va_{i}", info["next"])


def disable_check(head, job, m, info, ref) -> bool:
    """GCLK stays within 10% of VDD of ground through the high phase after the test edge, then
    takes the right value in the next high phase."""
    i = info["i"]
    _low_before(head, job, m, info)
    return m[f"hi_{i}"] <= RAIL * head.vdd and _took(head, m, f"va_{i}", info["next"])


GATE_ENABLE = Rule("clock_gate_enable", gate_job, ("vb", "va"), enable_check, "clock")
GATE_DISABLE = Rule("clock_gate_disable", gate_job, ("vb", "va", "hi"), disable_check, "clock")


def rule_of(after: int) -> Rule:
    # A test is judged by what the captured value asks of GCLK: setup rise and hold fall capture
    # the enable, so GCLK must pulse, and setup fall and hold rise capture the disable, so it must
    # stay low.
    return GATE_ENABLE if after else GATE_DISABLE


def plan_gate_constraints(cell: str, iface, ports: list[str], arcs: list) -> list[ConstraintArc]:
    """setup_rising and hold_rising groups of the gate's data inputs.

    A group under a when is run in the one state of the other data inputs that the when allows
    and in which GCLK follows the pin. An unconditioned group is the worst of the when groups of
    its pin and timing_type where those cover every state in which the pin is captured, and is run
    only where it has no such groups and the pin is captured in one state (as for flip-flops)."""
    gate = read_gate(cell, iface)
    full = [a for a in arcs if isinstance(a, GateArc) and a.when is None and a.rise_states and a.fall_states]
    if len(full) != 1:
        raise SearchError(f"{cell}: needs one unconditioned {gate.clock}->{gate.out} arc with both edges, "
                          f"found {len(full)}")
    edge = full[0]
    out: list[ConstraintArc] = []
    for pin in iface.groups("pin"):
        groups = [t for t in pin.groups("timing") if t.attr("timing_type", "").startswith(("setup_", "hold_"))]
        for t in sorted(groups, key=lambda t: t.attr("when", None) is None):
            ttype, when, related = t.attr("timing_type"), t.attr("when", None), t.attr("related_pin")
            where = f"{cell}/{pin.name} {ttype}" + (f" when {when}" if when else "")
            if related != gate.clock or ttype not in ("setup_rising", "hold_rising"):
                raise SearchError(f"{where}: the gate closes on the rising edge of {gate.clock}")
            if pin.name not in gate.data:
                raise SearchError(f"{where}: {pin.name} is not a data input of the statetable")
            others = [p for p in gate.data if p != pin.name]
            captured = []
            for bits in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, bits))
                if gate.captured(side | {pin.name: 0}) != gate.captured(side | {pin.name: 1}):
                    captured.append(side)
            if not captured:
                raise SearchError(f"{where}: {gate.out} does not follow {pin.name} in any state")
            variants = [a for a in out if a.family == (pin.name, related, ttype) and a.when]
            if when:
                states = [s for s in captured if evaluate(when, s)]
                if len(states) != 1:
                    raise SearchError(f"{where}: the when allows {len(states)} states in which {gate.out} "
                                      f"follows {pin.name}; one is planned")
            elif variants:
                covered = [s for s in captured if any(evaluate(v.when, s) for v in variants)]
                if len(covered) != len(captured):
                    raise SearchError(f"{where}: its when groups do not cover every state in which "
                                      f"{pin.name} is captured")
                states = []
            else:
                states = captured
                if len(states) != 1:
                    raise SearchError(f"{where}: {len(states)} states of the other inputs capture "
                                      f"{pin.name} and no when group names them")
            side = dict(states[0]) if states else dict(variants[0].side)
            out_of = {v: gate.captured(side | {pin.name: v}) for v in (0, 1)}
            enabled = side | {pin.name: next(v for v in (0, 1) if out_of[v])}
            enabled = {p: enabled[p] for p in gate.data}
            if enabled not in edge.rise_states or enabled not in edge.fall_states:
                raise SearchError(f"{where}: the arc {edge.key} has no state {_state_text(enabled)}")
            # the long-margin reference: both edges of GCLK with the pin held at its enabling value
            reference = dataclasses.replace(edge, rise_states=[enabled], fall_states=[enabled])
            clock = iface.group("pin", related)
            # the arc's rule gives the bench and the reference; gate_job judges each test by rule_of
            out.append(ConstraintArc(cell, pin.name, related, ttype, gate.out, out_of, reference, ports,
                                     clock.attr("driver_waveform_rise", None), pin.attr("driver_waveform_rise", None),
                                     when, side if states else {}, variants if not states else [],
                                     rule=GATE_ENABLE))
    return out


def kit_point(lib, cell: str, key: tuple, kind: str, x1: float, x2: float | None = None) -> float:
    """A kit table's value at a point, by linear interpolation (for printed comparisons only)."""
    from nudge_lib.liberty.table import Table

    group = lib.cell(cell)
    for pin in group.groups("pin"):
        for t in pin.groups("timing"):
            tk = libwrite.timing_key(pin.name, t.attr("related_pin"), t.attr("timing_type", "combinational"),
                                     t.attr("when", None))
            if tk != tuple(key):
                continue
            for g in t.groups():
                if g.type == kind:
                    table = Table.of(g, lib)
                    if table.index_2 is None:
                        return float(np.interp(x1, table.index_1, table.values[:, 0]))
                    return float(table.interp(x1, x2))
    raise KeyError(f"{cell}: no {kind} table under {key}")


def unplanned_pulses(cell: str, iface) -> dict[str, str]:
    """The min_pulse_width groups of a clock gate by timing key, each with the reason it is left
    out. The pulse bench judges the output value some time after the pulse, but GCLK returns to
    its idle value after every pulse, so a runt would pass."""
    out = {}
    for pin in iface.groups("pin"):
        for t in pin.groups("timing"):
            if t.attr("timing_type", "") == "min_pulse_width":
                key = libwrite.timing_key(pin.name, t.attr("related_pin"), "min_pulse_width", t.attr("when", None))
                out["/".join(key)] = (f"{cell}: min_pulse_width of a clock gate is not characterised (the pulse "
                                      f"bench judges the output after the pulse, and GCLK returns to 0 after every "
                                      f"high pulse)")
    return out

