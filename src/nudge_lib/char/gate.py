"""Integrated clock gates (clock_gating_integrated_cell): the statetable, CLK->GCLK arcs, setup
and hold of the enable and test pins, and min_pulse_width of the clock.

The gate is a latch that is transparent while CLK is low and an AND of CLK with its state IQ
(GCLK = CLK & IQ for latch_posedge_precontrol). Every run sets IQ in an earlier phase of the clock,
never by an initial condition on an internal node.
"""
from __future__ import annotations

import dataclasses
import itertools
from dataclasses import dataclass, field

import numpy as np

from nudge_lib.char import constraints, libwrite, pulse
from nudge_lib.char.arcs import DATA_SLEW, TABLES, ArcError, _edge, half_period, pwl
from nudge_lib.char.comb import TABLES_OF
from nudge_lib.char.constraints import RAIL, ConstraintArc, Rule, SearchError, TMAX_PS, _pushed_out, _sense, _took
from nudge_lib.char.pulse import KINDS, PulseArc, PulseError, PulseState, state_name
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


def is_clock_gate(iface) -> bool:
    """An integrated clock gate: a statetable cell with clock_gating_integrated_cell."""
    return bool(iface.groups("statetable") and iface.attr("clock_gating_integrated_cell", None))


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

    A warm-up test at long margin comes first (the data edge half a low phase before the test edge,
    or a quarter of a high phase after it). Each test takes two clock cycles: the pin holds its old value through the low phase before the test edge
    and moves to its new value at the offset, and the next cycle checks that the gate took the new
    value."""
    arc0 = constraints.deck_arc(tests)
    if not arc0.timing_type.endswith("_rising"):
        raise SearchError(f"{arc0.key}: a clock gate transparent while the clock is low closes on its rising edge")
    vdd = head.vdd
    tc, t50c, t50d, H = constraints.deck_times(head, arc0, tests, slew_d, slew_clk, load_ff)
    n = len(tests)
    deck = constraints.labelled(tests, constraints.warm_up_test(tests[0], H / 2 if arc0.is_setup else H / 4,
                                                                t50c, t50d))
    starts = [2 * H + 4 * H * k for k in range(n + 1)]      # each test edge; the check edge is 2 H later
    clk = [(0.0, 0.0)]
    for t in [t for b in starts for t in (b, b + 2 * H)]:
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
    for (i, (arc, kind, off)), b in zip(deck, starts):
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
    text = constraints.constraint_deck(head, arc0, clk, d, slew_d, slew_clk, load_ff, netlist_name, model_file,
                                       tmax, starts[-1] + 4 * H, measures)
    required = sorted({f"{stem}_{info['i']}" for info in infos for stem in info["rule"].required})
    infos = constraints.with_warm_up(infos)
    step = "" if tmax == TMAX_PS else f", {tmax:g} ps step"
    job = Job(f"{arc0.cell}/{arc0.pin}/{arc0.related_pin} gate constraints{tag} slew {slew_d:g}/{slew_clk:g} ps, "
              f"{n} tests{step}", text, {netlist_name: netlist_text}, required,
              optional=[f"{stem}_{i}" for i, _ in deck for stem in ("d", "dip", "drop")])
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


def full_arc(gate: Gate, arcs: list) -> GateArc:
    """The unconditioned CLK->GCLK arc with both edges, from which the long-margin references are run."""
    full = [a for a in arcs if isinstance(a, GateArc) and a.when is None and a.rise_states and a.fall_states]
    if len(full) != 1:
        raise SearchError(f"{gate.cell}: needs one unconditioned {gate.clock}->{gate.out} arc with both edges, "
                          f"found {len(full)}")
    return full[0]


def plan_gate_constraints(cell: str, iface, ports: list[str], arcs: list) -> list[ConstraintArc]:
    """setup_rising and hold_rising groups of the gate's data inputs.

    A group under a when is run in the one state of the other data inputs that the when allows
    and in which GCLK follows the pin. An unconditioned group is the worst of the when groups of
    its pin and timing_type where those cover every state in which the pin is captured, and is run
    only where it has no such groups and the pin is captured in one state (as for flip-flops)."""
    gate = read_gate(cell, iface)
    edge = full_arc(gate, arcs)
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
            states = constraints.planned_states(where, pin.name, captured, when, variants, gate.out)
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


# min_pulse_width

@dataclass(eq=False)
class GatePulseState(PulseState):
    """A state of a clock gate's pulse group. after is IQ once the pulse has passed: 1 where the
    state enables the gate, 0 where the low pulse must take the disable."""

    reference: GateArc | None = None       # CLK->GCLK in this state; None where GCLK must stay low
    taken: bool = False                    # IQ = 0 before: the low pulse must let the latch take the enable

    @property
    def key(self) -> str:
        return f"{self.arc.key} [{state_name(self.side)}{', IQ=0 before' if self.taken else ''}]"

    @property
    def bench(self):
        return gate_pulse_job

    def reference_table(self) -> str:
        return "cell_rise"

    def reference_arc(self) -> GateArc | None:
        return self.reference


def plan_gate_pulses(cell: str, iface, ports: list[str], arcs: list) -> list[PulseArc]:
    """The clock's min_pulse_width groups, each run in every state its when allows. An enabled
    state takes the high and the low pulse, a disabled state only the low pulse, in which the
    latch must take the disable."""
    gate = read_gate(cell, iface)
    full = full_arc(gate, arcs)
    out: list[PulseArc] = []
    for pin in iface.groups("pin"):
        for t in pin.groups("timing"):
            if t.attr("timing_type", "") != pulse.TIMING_TYPE:
                continue
            when, related = t.attr("when", None), t.attr("related_pin")
            where = f"{cell}/{pin.name} {pulse.TIMING_TYPE}" + (f" when {when}" if when else "")
            if pin.name != gate.clock or related != gate.clock:
                raise PulseError(f"{where}: a clock gate's pulse group belongs to {gate.clock}, related to itself")
            if when and not set(identifiers(when)) <= set(gate.data):
                raise PulseError(f"{where}: the when may name only {', '.join(gate.data)}")
            kinds = [g for g in t.groups() if g.type in KINDS]
            if not kinds:
                raise PulseError(f"{where}: no rise_constraint or fall_constraint table")
            arc = PulseArc(cell, pin.name, related, when, kinds[0].name, full, ports,
                           {1: pin.attr("driver_waveform_rise", None), 0: pin.attr("driver_waveform_fall", None)},
                           {p: iface.group("pin", p).attr("driver_waveform_rise", None) for p in gate.data},
                           tables=tuple(k for k in KINDS if any(g.type == k for g in kinds)))
            for side in gate.assignments(when):
                preset = preset_of(side, gate.enable)
                if gate.table.settled({gate.clock: 0} | preset) != 1:
                    raise PulseError(f"{where}: the low phase with {state_name(preset)} does not enable the gate")
                enabled = gate.table.settled({gate.clock: 0} | side)
                if gate.fall_sequence(side) != (1, 0):
                    raise PulseError(f"{where}: {gate.out} does not fall with the clock in {state_name(side)}")
                reference = None
                if enabled:
                    if side not in full.rise_states or side not in full.fall_states:
                        raise PulseError(f"{where}: the arc {full.key} has no state {state_name(side)}")
                    reference = dataclasses.replace(full, rise_states=[dict(side)], fall_states=[dict(side)])
                elif "rise_constraint" in arc.tables:
                    raise PulseError(f"{where}: a high pulse leaves {gate.out} at 0 in {state_name(side)}, "
                                     f"so no rise_constraint can be measured there")
                arc.states.append(GatePulseState(arc, dict(side), preset, enabled, reference))
                # an enabled low pulse also runs from IQ = 0, where the latch must take the enable
                # inside the pulse: at a 20 ps clock slew the pulse from IQ = 1 passed at 19 ps and
                # the one from IQ = 0 needed about 36 ps
                if enabled and "fall_constraint" in arc.tables:
                    arc.states.append(GatePulseState(arc, dict(side), disabling(gate, side), enabled, reference,
                                                     taken=True))
            if not arc.states:
                raise PulseError(f"{where}: the when allows no state of {', '.join(gate.data)}")
            out.append(arc)
    return out


def disabling(gate: Gate, side: dict[str, int]) -> dict[str, int]:
    """The data inputs nearest to side (fewest changed) with which a low phase sets IQ = 0."""
    found = [values for values in gate.assignments()
             if gate.table.settled({gate.clock: 0} | values) == 0]
    if not found:
        raise PulseError(f"{gate.cell}: no state of {', '.join(gate.data)} disables the gate")
    return dict(min(found, key=lambda v: sum(v[p] != side[p] for p in gate.data)))


def _gclk_before(head: Header, job: Job, m: dict, info: dict, level: int) -> None:
    i = info["i"]
    if abs(m[f"vb_{i}"] - head.vdd * level) > RAIL * head.vdd:
        raise SpiceError(f"{job.name}: test {i}: the output is at {m[f'vb_{i}']:.3f} V at the pulse, where the "
                         f"earlier phase must have set {head.vdd * level:g} V", job.deck)


def _reference(job: Job, info: dict, ref: float | None) -> float:
    if ref is None:
        raise SearchError(f"{job.name}: test {info['i']}: the {info['rule'].name} rule needs a long-margin reference")
    return ref


def high_pulse_check(head, job, m, info, ref) -> bool:
    """GCLK reaches within 10% of VDD of VDD inside the pulse with CLK->GCLK at most 10% above its
    long-margin value, and is back at 0 after it. The height is judged inside the pulse because
    a runt ends at 0 like a full pulse."""
    i = info["i"]
    _gclk_before(head, job, m, info, 0)
    return (m[f"top_{i}"] >= (1 - RAIL) * head.vdd and not _pushed_out(m, i, _reference(job, info, ref))
            and _took(head, m, f"va_{i}", 0))


def low_pulse_check(head, job, m, info, ref) -> bool:
    """GCLK reaches within 10% of VDD of 0 inside the pulse, then rises again with CLK->GCLK at
    most 10% above its long-margin value. The depth is judged inside the pulse because a shallow
    dip ends at VDD like a full pulse."""
    i = info["i"]
    _gclk_before(head, job, m, info, 1)
    return (m[f"bottom_{i}"] <= RAIL * head.vdd and not _pushed_out(m, i, _reference(job, info, ref))
            and _took(head, m, f"va_{i}", 1))


def taken_low_pulse_check(head, job, m, info, ref) -> bool:
    """From IQ = 0 (GCLK low before the pulse), the latch takes the enable inside the pulse: GCLK
    rises with the clock after it, with CLK->GCLK at most 10% above its long-margin value."""
    i = info["i"]
    _gclk_before(head, job, m, info, 0)
    return not _pushed_out(m, i, _reference(job, info, ref)) and _took(head, m, f"va_{i}", 1)


def disabled_low_pulse_check(head, job, m, info, ref) -> bool:
    """GCLK reaches within 10% of VDD of 0 inside the pulse and does not rise above that again
    before the clock falls after the next high phase. The first rise through 10% of VDD is
    judged, not the level at one time, because a latch that half takes the disable lets GCLK
    glitch and settle back to 0 before any later sample."""
    i = info["i"]
    _gclk_before(head, job, m, info, 1)
    return m[f"bottom_{i}"] <= RAIL * head.vdd and m[f"up_{i}"] >= info["t_next"]


def gate_pulse_job(head: Header, tests: list[tuple[PulseState, str, float]], slew: float, load_ff: float,
                   netlist_name: str, netlist_text: str, model_file: str, tag: str = "",
                   tmax: float = TMAX_PS) -> tuple[Job, list[dict]]:
    """One deck of clock-gate pulse tests (state, kind, width) in one state at one clock slew.

    CLK idles low. The first test is a warm-up: the first test's state and kind with a pulse as
    wide as the gap between edges. Each test starts with a low phase in the preset (the enable
    asserted), which sets IQ = 1, and a rising clock edge. A high pulse follows one more low phase
    with the data inputs at the state; a low pulse follows in the high phase, after the data inputs
    moved to the state. A last cycle in the preset ends the deck, so the rise of GCLK that closes a
    disabled test's window exists for the last test too."""
    state = pulse.deck_state(tests)
    arc = state.arc
    vdd, th = head.vdd, head.thresholds
    train = pulse.ClockTrain(head, state, slew, load_ff, 0)
    meas_t = template("gate_pulse.meas")
    first, kind0, _ = tests[0]
    deck = constraints.labelled(tests, (first, kind0, train.gap))
    measures, infos = [], []
    for i, (st, kind, width) in deck:
        rule = pulse_rule(st, kind)
        high = kind == "rise_constraint"
        train.move_data(st.preset)
        train.move_clock(1)
        if high:
            train.move_clock(0)
        train.move_data(st.side)
        t_pulse, t_end = train.pulse(st, kind, width)
        t_next = train.ready
        if not high:
            train.move_clock(0)
        measures.append(meas_t.substitute(
            i=i, what=f"{kind} ({rule.name})", width=f"{width:.6g}", t_pulse=f"{t_pulse:.4f}",
            t_end=f"{t_end:.4f}", out=arc.out, clock=arc.pin,
            vin=f"{vdd * th['input_threshold_pct_rise'] / 100:.6g}",
            vout=f"{vdd * th['output_threshold_pct_rise'] / 100:.6g}", v_low=f"{vdd * RAIL:.6g}").rstrip())
        infos.append({"i": i, "rule": rule, "t_next": t_next * 1e-12})

    # closing cycle
    train.move_data(state.preset)
    train.move_clock(1)
    train.move_clock(0)

    text = render("gate_pulse.sp", cell=arc.cell, pin=arc.pin, slew_clk=f"{slew:g}",
                  state=state_name(state.side), load_ff=f"{load_ff:g}", model_file=model_file,
                  netlist=netlist_name, temp=f"{head.temp:g}", vdd=f"{vdd:g}", sources=train.sources(),
                  ports=" ".join(arc.ports), out=arc.out, tstep="1", tmax=f"{tmax:g}",
                  tstop=f"{train.ready:.4f}", measures="\n".join(measures))
    n = len(tests)
    required = [f"{stem}_{info['i']}" for info in infos for stem in info["rule"].required]
    optional = [f"{stem}_{i}" for i, _ in deck for stem in PULSE_MEASURES if f"{stem}_{i}" not in required]
    infos = constraints.with_warm_up(infos)
    step = "" if tmax == TMAX_PS else f", {tmax:g} ps step"
    job = Job(f"{arc.cell}/{arc.pin} {pulse.TIMING_TYPE}{tag} slew {slew:g} ps [{state_name(state.side)}], "
              f"{n} tests{step}", text, {netlist_name: netlist_text}, required, optional=optional)
    return job, infos


GATE_HIGH_PULSE = Rule("clock_gate_high_pulse", gate_pulse_job, ("vb", "top", "va"), high_pulse_check, "clock")
GATE_LOW_PULSE = Rule("clock_gate_low_pulse", gate_pulse_job, ("vb", "bottom", "va"), low_pulse_check, "clock")
GATE_TAKEN_LOW_PULSE = Rule("clock_gate_taken_low_pulse", gate_pulse_job, ("vb", "va"), taken_low_pulse_check,
                            "clock")
GATE_DISABLED_LOW_PULSE = Rule("clock_gate_disabled_low_pulse", gate_pulse_job, ("vb", "bottom", "up"),
                               disabled_low_pulse_check, None)
PULSE_MEASURES = ("vb", "top", "bottom", "d", "up", "va")


def pulse_rule(state: PulseState, kind: str) -> Rule:
    if kind == "rise_constraint":
        if not state.after:
            raise PulseError(f"{state.key}: a high pulse is not measured with the gate disabled")
        return GATE_HIGH_PULSE
    if not state.after:
        return GATE_DISABLED_LOW_PULSE
    return GATE_TAKEN_LOW_PULSE if getattr(state, "taken", False) else GATE_LOW_PULSE
