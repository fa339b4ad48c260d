"""Setup and hold of flip-flops and latches by search on the data-to-clock offset (design review
D1, D5).

Pass rules, one per kind of test (Rule), each with the bench that runs it and the measures that
must exist (a missing one is an error; a delay measure may fail, since a failed capture has no
output edge):
- flip-flop: at the test edge the output takes the value it must capture, and CLK->Q is at most 10%
  above its long-margin value, the clock-edge arc's delay at the same clock slew and bench load;
- latch setup: D->Q is at most 10% above the transparent D->Q at the same data slew and bench load,
  and the output still holds the new value at the end of the closed phase;
- latch hold: the output stays within 10% of VDD of its rail from the closing edge (or the data
  edge, where that comes first) to the end of the closed phase, then takes the new value in the
  next transparent phase.

Offsets: setup is clock 50% minus data 50% (positive: data before the clock); hold is data 50% minus
clock 50% (positive: data after the clock). Either passes at large offsets; the constraint is the
least passing offset.

Search: each ngspice run tests several offsets, one test of two clock cycles each. A bracket is seeded
from a solved neighbouring point (± 8 ps), or wide for the first point, and both its ends are
simulated in the first run. A point that a committed table holds is seeded at its value v instead,
and its first run tests v - 1, v - 0.25, v and v + 1 ps. Each later run tests eight offsets inside
the last fail-pass interval. The search stops when that interval is at most 0.25 ps or after 16
runs (an error); the passing end is written. A bracket that holds at neither end is moved
outward, and counts as a step.

Every deck starts with a warm-up test: the deck's first test with the data edge half a phase from
the clock edge, judged by the same rule, where a fail is an error. The first cycles after the DC
operating point leave internal nodes elsewhere than later ones (DFFHQNx1 CLK->QN 1 ps slower in a
deck's first test), so each test runs after the same history, a test run alone included.

A pass more than 0.25 ps below a fail is measured again: every test between the two runs alone in
its own deck at a 1 ps largest time step, and those results stand for the packed ones. A pass
still more than 0.25 ps below a fail after that is an error. An error leaves out the family of its
item (one pin, clock and timing_type); the other families go on.
"""
from __future__ import annotations

import dataclasses
import itertools
from dataclasses import dataclass, field
from typing import Callable

import numpy as np

from nudge_lib.char import libwrite
from nudge_lib.char.arcs import SETTLE_PS_PER_FF, ArcError, EdgeArc, _edge, latch_enable, pwl, slowest
from nudge_lib.liberty.expr import evaluate
from nudge_lib.header import Header
from nudge_lib.spice.run import Job, SpiceError, render, template

PUSH_OUT = 0.10           # CLK->Q (latch: D->Q) may be at most 10% above its long-margin value
RAIL = 0.10               # an output that must not move stays within this share of VDD of its rail
SEED_HALF_WIDTH = 8.0     # ps, bracket half-width around a solved neighbour
COMMITTED_HALF_WIDTH = 1.0   # ps, bracket half-width around a committed table's value
WIDE = (-120.0, 200.0)    # ps, the bracket of the first point of a table
FIRST_TESTS = 9           # offsets in the first run of a search (both ends included)
LATER_TESTS = 8           # offsets inside the fail-pass interval in each later run
RESOLUTION = 0.25         # ps
MAX_STEPS = 16            # runs per search
PROBE = 1.0               # ps, between-point probes at the interpolated value ± PROBE
BENCH_LOAD_INDEX = 0      # the bench load: the first load of the written table of the clock-edge arc
SETTLE_PS = 250.0
# Largest time step (ps). Measured on a hold deck (slew 80/5 ps, nine offsets): CLK->QN within
# 0.6 ps of a 1 ps step everywhere and the same pass and fail at every offset, in half the time;
# 20 ps passed a test that fails at 1 ps.
TMAX_PS = 5.0
# The step of a test measured again alone (the reference step of the measurement above).
FINE_TMAX_PS = 1.0
# A pulse or latch deck ends by 25 ns; more tests go to another deck. At TMAX_PS = 5 ps ngspice's least step is
# 5e-23 s, and past 29.8 ns an eighth of it is below the resolution of a double at that time. Decks
# of 44 to 52 ns stopped there on "Timestep too small" at a test that runs clean early in a deck.
DECK_END_PS = 25000.0
# Flip-flop decks keep one deck a slew pair: they ran clean at every slew of the written library.


class SearchError(RuntimeError):
    """A search that cannot give a value: no bracket, a non-monotone pass rule, or 16 steps."""


class NotMonotone(SearchError):
    """A pass more than RESOLUTION below a fail: low is the lowest such pass, high the highest fail."""

    def __init__(self, low: float, high: float):
        self.low, self.high = low, high
        super().__init__(f"pass rule not monotone in the offset: passes at {low:.3f} ps, fails at {high:.3f} ps")


@dataclass(frozen=True)
class Rule:
    """A pass rule: the bench whose decks run its tests, the measures every test must have (name
    stems, suffixed with the test's number), its check of one test, and where its long-margin
    reference comes from ("clock": the clock-edge arc at the clock slew; "data": the arc's ref_arc
    at the data slew; None: no reference)."""

    name: str
    bench: Callable
    required: tuple[str, ...]
    check: Callable             # (head, job, measures, info, reference_ps) -> bool
    reference: str | None
    deck_end_ps: float | None = None    # tests go to another deck past this simulated time


@dataclass(eq=False)
class ConstraintArc:
    """setup_* or hold_* of a data pin against the clock, both kinds (rise_ and fall_constraint)."""

    cell: str
    pin: str                    # the constrained data pin
    related_pin: str            # the clock
    timing_type: str            # setup_rising, hold_rising, ...
    out: str                    # the output whose capture is judged
    out_of: dict[int, int]      # captured data value -> output value
    edge_arc: EdgeArc           # the clock-edge arc of `out`: its delay is the long-margin reference
    ports: list[str]
    clk_waveform: str | None
    d_waveform: str | None
    when: str | None = None
    side: dict = field(default_factory=dict)      # the other data inputs, held through the test
    variants: list = field(default_factory=list)  # an unconditioned group: the when groups it is the worst of
    rule: Rule | None = None    # the pass rule; None is the flip-flop's
    ref_arc: object = None      # the arc whose delay is the long-margin reference (rule.reference "data")
    tables = ("rise_constraint", "fall_constraint")

    def __post_init__(self):
        if self.rule is None:
            self.rule = FLIP_FLOP

    @property
    def key(self) -> str:
        return "/".join((self.cell, *self.record_key))

    @property
    def record_key(self) -> tuple:
        return libwrite.timing_key(self.pin, self.related_pin, self.timing_type, self.when)

    @property
    def family(self) -> tuple:
        """The groups of one pin and timing_type share one grid (the worst of them is taken point by point)."""
        return (self.pin, self.related_pin, self.timing_type)

    @property
    def is_setup(self) -> bool:
        return self.timing_type.startswith("setup")

    def reference_arc(self):
        """The arc whose delay is the long-margin reference: a latch's transparent D->Q (rule
        reference "data"), or the clock-edge arc with the other inputs held as in the test; None
        where the rule has no reference."""
        if self.rule.reference is None:
            return None
        if self.rule.reference == "data":
            return self.ref_arc
        if not self.side:
            return self.edge_arc

        def held(states):
            return [s for s in states if all(s.get(p) == v for p, v in self.side.items())]
        return dataclasses.replace(self.edge_arc, fall_states=held(self.edge_arc.fall_states),
                                   rise_states=held(self.edge_arc.rise_states))


def plan_constraint_arcs(cell: str, iface, ports: list[str], edge_arcs: list[EdgeArc]) -> list[ConstraintArc]:
    """setup_* and hold_* groups of a flip-flop's input pins.

    A group under a when is run in the one state of the other data inputs that the when allows
    and in which the output follows the pin. An unconditioned group is the worst of the when groups
    of its pin and timing_type where those cover every state in which the pin is captured (design
    review D2), and is run only where it has no such groups and the pin is captured in one state.
    """
    out: list[ConstraintArc] = []
    for pin in iface.groups("pin"):
        groups = [t for t in pin.groups("timing")
                  if t.attr("timing_type", "").startswith(("setup_", "hold_"))]
        for t in sorted(groups, key=lambda t: t.attr("when", None) is None):
            ttype, when, related = t.attr("timing_type"), t.attr("when", None), t.attr("related_pin")
            where = f"{cell}/{pin.name} {ttype}" + (f" when {when}" if when else "")
            arcs = [a for a in edge_arcs if a.related_pin == related]
            if len(arcs) != 1:
                raise SearchError(f"{where}: needs one clock-edge arc from {related}, found {len(arcs)}")
            edge = arcs[0]
            captured = captured_states(edge, pin.name)
            if not captured:
                raise SearchError(f"{where}: the output does not follow {pin.name} in any state")
            variants = [a for a in out if a.family == (pin.name, related, ttype) and a.when]
            states = planned_states(where, pin.name, captured, when, variants, "the output")
            side = dict(states[0]) if states else {}
            out_of = ({v: output_after(edge, side | {pin.name: v}) for v in (0, 1)} if states
                      else dict(variants[0].out_of))
            out.append(ConstraintArc(cell, pin.name, related, ttype, edge.pin, out_of, edge, ports,
                                     iface.group("pin", related).attr("driver_waveform_rise", None),
                                     pin.attr("driver_waveform_rise", None), when, side,
                                     variants if not states else []))
    return out


def plan_latch_constraint_arcs(cell: str, iface, ports: list[str], edge_arcs: list[EdgeArc],
                               data_arcs: list) -> list[ConstraintArc]:
    """setup_* and hold_* groups of a latch's data pin. Their edge is the closing edge, the one
    its enable leaves; the setup reference is the transparent data-to-output arc."""
    (latch,) = iface.groups("latch")
    clock, level = latch_enable(cell, latch)
    closing = "falling" if level else "rising"
    out: list[ConstraintArc] = []
    for pin in iface.groups("pin"):
        for t in pin.groups("timing"):
            ttype = t.attr("timing_type", "")
            if not ttype.startswith(("setup_", "hold_")):
                continue
            related, when = t.attr("related_pin"), t.attr("when", None)
            where = f"{cell}/{pin.name} {ttype}"
            if related != clock or not ttype.endswith(closing):
                raise ArcError(f"{where}: a latch with enable {latch.attr('enable')!r} closes on the "
                               f"{closing} edge of {clock}")
            if when:
                raise ArcError(f"{where}: a latch constraint under a when is not planned")
            data = [a for a in data_arcs if a.related_pin == pin.name]
            edges = [a for a in edge_arcs if a.related_pin == clock]
            if len(data) != 1 or len(edges) != 1:
                raise ArcError(f"{where}: needs one data arc from {pin.name} and one opening-edge arc "
                               f"from {clock}, found {len(data)} and {len(edges)}")
            positive = data[0].timing_sense == "positive_unate"
            out.append(ConstraintArc(cell, pin.name, related, ttype, data[0].pin,
                                     {0: int(not positive), 1: int(positive)}, edges[0], ports,
                                     iface.group("pin", related).attr("driver_waveform_rise", None),
                                     pin.attr("driver_waveform_rise", None),
                                     rule=LATCH_SETUP if ttype.startswith("setup_") else LATCH_HOLD,
                                     ref_arc=data[0]))
    return out


def planned_states(where: str, pin: str, captured: list[dict], when: str | None, variants: list,
                   output: str) -> list[dict]:
    """The state a group is run in, as a one-element list, or [] for an unconditioned group that
    is the worst of its when groups (variants). captured: the states of the other inputs in which
    the output follows pin."""
    if when:
        states = [s for s in captured if evaluate(when, s)]
        if len(states) != 1:
            raise SearchError(f"{where}: the when allows {len(states)} states in which {output} "
                              f"follows {pin}; one is planned")
        return states
    if variants:
        covered = [s for s in captured if any(evaluate(v.when, s) for v in variants)]
        if len(covered) != len(captured):
            raise SearchError(f"{where}: its when groups do not cover every state in which "
                              f"{pin} is captured")
        return []
    if len(captured) != 1:
        raise SearchError(f"{where}: {len(captured)} states of the other inputs capture "
                          f"{pin} and no when group names them")
    return captured


def output_after(edge: EdgeArc, values: dict[str, int]) -> int:
    """The output after the clock edge with the data inputs at values (from the edge arc's states)."""
    if values in edge.rise_states:
        return 1
    if values in edge.fall_states:
        return 0
    raise SearchError(f"{edge.key}: no state of the clock-edge arc holds {values}")


def captured_states(edge: EdgeArc, pin: str) -> list[dict[str, int]]:
    """The states of the other data inputs in which the output follows pin, in a fixed order."""
    others = sorted({p for s in edge.fall_states + edge.rise_states for p in s} - {pin})
    out = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, bits))
        if output_after(edge, side | {pin: 0}) != output_after(edge, side | {pin: 1}):
            out.append(side)
    return out


def _t50(head: Header, name, slew: float) -> float:
    times, levels = head.driver_times(name, slew)
    return float(np.interp(0.5, levels, times))


def _sense(arc: ConstraintArc, kind: str) -> tuple[int, int, int, int]:
    """(old, new) data values of the constrained transition and the output (before, after) the
    test edge."""
    new = 1 if kind == "rise_constraint" else 0           # the data transition old -> new
    old = 1 - new
    captured = new if arc.is_setup else old
    before, after = arc.out_of[1 - captured], arc.out_of[captured]
    if before == after:
        raise SearchError(f"{arc.key}: the test edge does not move {arc.out}")
    return old, new, before, after


def deck_times(head: Header, arc0: ConstraintArc, tests: list, slew_d: float, slew_clk: float,
               load_ff: float) -> tuple[float, float, float, float]:
    """(clock edge length, clock 50% time, data 50% time, half period) of a setup and hold deck,
    ps. Half a period holds the data edge and the largest offset on each side of the clock edge,
    the clock edge itself and the settling."""
    tc = float(head.driver_times(arc0.clk_waveform, slew_clk)[0][-1])
    td = float(head.driver_times(arc0.d_waveform, slew_d)[0][-1])
    t50c, t50d = _t50(head, arc0.clk_waveform, slew_clk), _t50(head, arc0.d_waveform, slew_d)
    span = max(abs(o) for _, _, o in tests)
    return tc, t50c, t50d, 2 * (td + span) + tc + SETTLE_PS + SETTLE_PS_PER_FF * load_ff


def warm_up_test(test: tuple, lead: float, t50c: float, t50d: float) -> tuple:
    """The warm-up test of a deck whose first test is `test` (arc, kind, offset): the same arc and
    kind with the data edge starting `lead` ps before the clock edge (setup) or after it (hold)."""
    arc, kind, _ = test
    return arc, kind, (lead + t50c - t50d) if arc.is_setup else (lead - t50c + t50d)


def labelled(tests: list, warm: tuple) -> list[tuple]:
    """(label, test) of a deck: the warm-up as "w", then the tests by number."""
    return [("w", warm)] + list(enumerate(tests))


def constraint_deck(head: Header, arc0: ConstraintArc, clk: list, data: list, slew_d: float, slew_clk: float,
                    load_ff: float, netlist_name: str, model_file: str, tmax: float, tstop: float,
                    measures: list[str]) -> str:
    """The deck text of a setup and hold bench: the clock and data sources, the other inputs held
    at the arc's state, the cell and its load."""
    vdd = head.vdd
    sources = [f"V{arc0.related_pin} {arc0.related_pin} 0 PWL({pwl(clk)})",
               f"V{arc0.pin} {arc0.pin} 0 PWL({pwl(data)})"]
    sources += [f"V{p} {p} 0 {vdd * v:g}" for p, v in sorted(arc0.side.items())]
    return render("flop_constraint.sp", cell=arc0.cell, pin=arc0.pin, related_pin=arc0.related_pin,
                  slew_d=f"{slew_d:g}", slew_clk=f"{slew_clk:g}", model_file=model_file,
                  netlist=netlist_name, temp=f"{head.temp:g}", vdd=f"{vdd:g}", sources="\n".join(sources),
                  ports=" ".join(arc0.ports), out=arc0.out, load_ff=f"{load_ff:g}", tstep="1",
                  tmax=f"{tmax:g}", tstop=f"{tstop:.4f}", measures="\n".join(measures))


def deck_arc(tests: list[tuple[ConstraintArc, str, float]]) -> ConstraintArc:
    """The first arc of a deck's tests, which must share one cell, data pin, clock, output, clock
    edge and state of the other inputs."""
    shared = {(a.cell, a.pin, a.related_pin, a.out, a.timing_type.rsplit("_", 1)[-1],
               tuple(sorted(a.side.items()))) for a, _, _ in tests}
    if len(shared) != 1:
        raise SearchError(f"tests of one deck need one cell, data pin, clock, output, clock edge and "
                          f"state of the other inputs: {shared}")
    return tests[0][0]


def constraint_job(head: Header, tests: list[tuple[ConstraintArc, str, float]], slew_d: float,
                   slew_clk: float, load_ff: float, netlist_name: str, netlist_text: str,
                   model_file: str, tag: str = "", tmax: float = TMAX_PS) -> tuple[Job, list[dict]]:
    """One deck that runs every test (arc, kind, offset) at one pair of slews, two clock cycles
    each, after a warm-up test; returns the job and, per test, what judging it needs. The tests
    share one clock and one data pin: setup and hold, rise_ and fall_constraint may be mixed.
    tmax: the largest time step, ps."""
    arc0 = deck_arc(tests)
    vdd = head.vdd
    rising_clk = arc0.timing_type.endswith("rising")
    c0, c1 = (0.0, vdd) if rising_clk else (vdd, 0.0)
    _, t50c, t50d, H = deck_times(head, arc0, tests, slew_d, slew_clk, load_ff)
    P = 2 * H
    n = len(tests)
    deck = labelled(tests, warm_up_test(tests[0], H / 2, t50c, t50d))
    edges = [H + c * P for c in range(2 * (n + 1))]     # clock edge starts; cycle 2i sets, 2i+1 tests
    clk = [(0.0, c0)]
    for t in edges:
        clk += _edge(head, arc0.clk_waveform, slew_clk, t, c0, c1)
        clk += _edge(head, arc0.clk_waveform, slew_clk, t + H, c1, c0)
    # Data: setup captures `new` at the test edge after `old` at the set edge; hold captures `old`
    # after `new` at the set edge, and the data moves to `new` just after (or before) the test edge.
    a, k, _ = tests[0]
    old, new, _, _ = _sense(a, k)
    level = old if a.is_setup else new
    d = [(0.0, vdd * level)]

    def move(t_start: float, to: int):
        nonlocal level
        if to != level:
            d.extend(_edge(head, arc0.d_waveform, slew_d, t_start, vdd * level, vdd * to))
            level = to

    th = head.thresholds
    vin = vdd * th["input_threshold_pct_rise" if rising_clk else "input_threshold_pct_fall"] / 100
    meas_t = template("constraint_test.meas")
    measures, infos = [], []
    for at, (i, (arc, kind, off)) in enumerate(deck):
        old, new, before, after = _sense(arc, kind)
        t_set, t_test = edges[2 * at], edges[2 * at + 1]
        if arc.is_setup:
            move(t_set - H / 2, old)
            move(t_test + t50c - off - t50d, new)
            move(t_test + H / 2, old)
        else:
            move(t_set - H / 2, new)
            move(t_set + H / 2, old)
            move(t_test + t50c + off - t50d, new)
        vout = vdd * th["output_threshold_pct_rise" if after else "output_threshold_pct_fall"] / 100
        measures.append(meas_t.substitute(
            i=i, what=f"{arc.timing_type} {kind}", offset=f"{off:.6g}", t_edge=f"{t_test:.4f}",
            t_end=f"{t_test + P - 1:.4f}", out=arc.out, related_pin=arc.related_pin, vin=f"{vin:.6g}",
            vout=f"{vout:.6g}", clk_edge="RISE" if rising_clk else "FALL", out_edge="RISE" if after else "FALL"))
        infos.append({"i": i, "before": before, "after": after, "rule": arc.rule})
    infos = with_warm_up(infos)
    text = constraint_deck(head, arc0, clk, d, slew_d, slew_clk, load_ff, netlist_name, model_file, tmax,
                           edges[-1] + P, measures)
    names_req = [f"{stem}_{i}" for stem in ("vb", "va") for i, _ in deck]
    step = "" if tmax == TMAX_PS else f", {tmax:g} ps step"
    job = Job(f"{arc0.cell}/{arc0.pin}/{arc0.related_pin} constraints{tag} slew {slew_d:g}/{slew_clk:g} ps, "
              f"{n} tests{step}", text, {netlist_name: netlist_text}, names_req,
              optional=[f"d_{i}" for i, _ in deck])
    return job, infos


def latch_job(head: Header, tests: list[tuple[ConstraintArc, str, float]], slew_d: float, slew_clk: float,
              load_ff: float, netlist_name: str, netlist_text: str, model_file: str, tag: str = "",
              tmax: float = TMAX_PS) -> tuple[Job, list[dict]]:
    """One deck of latch setup and hold tests (arc, kind, offset) at one pair of slews, two clock
    cycles each: the latch opens with the data at its old value (the state), closes at the test
    edge, opens again for the next phase and closes. Setup moves the data to its new value before
    the closing edge, hold after it; the data returns to the next test's old value in the last
    closed phase. A warm-up test comes first."""
    arc0 = deck_arc(tests)
    vdd = head.vdd
    closing_rises = arc0.timing_type.endswith("rising")
    shut, open_ = (0.0, vdd) if not closing_rises else (vdd, 0.0)      # clock levels: closed, transparent
    _, t50c, t50d, H = deck_times(head, arc0, tests, slew_d, slew_clk, load_ff)
    n = len(tests)
    deck = labelled(tests, warm_up_test(tests[0], H / 2, t50c, t50d))
    starts = [H + 4 * H * k for k in range(n + 1)]      # each test's opening edge
    clk = [(0.0, shut)]
    for b in starts:
        for t, v0, v1 in ((b, shut, open_), (b + H, open_, shut), (b + 2 * H, shut, open_),
                          (b + 3 * H, open_, shut)):
            clk += _edge(head, arc0.clk_waveform, slew_clk, t, v0, v1)
    th = head.thresholds
    first_old = _sense(*tests[0][:2])[0]
    d = [(0.0, vdd * first_old)]
    level = first_old

    def move(t_start: float, to: int) -> None:
        nonlocal level
        if to != level:
            d.extend(_edge(head, arc0.d_waveform, slew_d, t_start, vdd * level, vdd * to))
            level = to

    meas_t = template("latch_test.meas")
    measures, infos = [], []
    for (i, (arc, kind, off)), b in zip(deck, starts):
        old, new, _, _ = _sense(arc, kind)
        before, after = arc.out_of[old], arc.out_of[new]      # the latch passes the data: setup and hold alike
        if before == after:
            raise SearchError(f"{arc.key}: the data does not move {arc.out}")
        t_test = b + H
        move(b - H / 2, old)
        t_move = t_test + t50c + (-off if arc.is_setup else off) - t50d
        move(t_move, new)
        t_closed = b + 2 * H - 1
        measures.append(meas_t.substitute(
            i=i, what=f"{arc.timing_type} {kind}", offset=f"{off:.6g}", t_edge=f"{t_test:.4f}",
            t_move=f"{t_move:.4f}", t_end=f"{(t_closed if arc.is_setup else b + 3 * H - 1):.4f}",
            t_from=f"{min(t_test, t_move):.4f}", t_closed=f"{t_closed:.4f}", out=arc.out))
        if arc.is_setup:
            vin = vdd * th["input_threshold_pct_rise" if new else "input_threshold_pct_fall"] / 100
            vout = vdd * th["output_threshold_pct_rise" if after else "output_threshold_pct_fall"] / 100
            measures.append(f".meas tran d_{i} TRIG v({arc.pin}) VAL={vin:.6g} {'RISE' if new else 'FALL'}=1 "
                            f"TD={t_move:.4f}p TARG v({arc.out}) VAL={vout:.6g} {'RISE' if after else 'FALL'}=1 "
                            f"TD={t_move:.4f}p")
        infos.append({"i": i, "before": before, "after": after, "rule": arc.rule})
    text = constraint_deck(head, arc0, clk, d, slew_d, slew_clk, load_ff, netlist_name, model_file, tmax,
                           starts[-1] + 4 * H, measures)
    required = sorted({f"{stem}_{info['i']}" for info in infos for stem in info["rule"].required})
    infos = with_warm_up(infos)
    step = "" if tmax == TMAX_PS else f", {tmax:g} ps step"
    job = Job(f"{arc0.cell}/{arc0.pin}/{arc0.related_pin} latch constraints{tag} slew {slew_d:g}/{slew_clk:g} ps, "
              f"{n} tests{step}", text, {netlist_name: netlist_text}, required,
              optional=[f"d_{i}" for i, (a, _, _) in deck if a.is_setup])
    return job, infos


def deck_end(job: Job) -> float:
    """The simulated end of a deck, ps."""
    tran = next(line for line in job.deck.splitlines() if line.startswith(".tran "))
    return float(tran.split()[2].rstrip("p"))


def chunked_by_end(n: int, end: float, deck_of) -> list[list[int]]:
    """Tests 0..n-1 in runs of decks that end by `end` (ps), in order; deck_of(indices) builds the
    deck of those tests. A single test whose deck ends later keeps a deck of its own."""
    chunks = [[]]
    for k in range(n):
        trial = chunks[-1] + [k]
        if chunks[-1] and deck_end(deck_of(trial)) > end:
            chunks.append([k])
        else:
            chunks[-1] = trial
    return chunks


def with_warm_up(infos: list[dict]) -> list[dict]:
    """The infos of a deck's tests, the warm-up's (first) carried by the first test as "warm_up"."""
    warm, first, *rest = infos
    return [dict(first, warm_up=warm)] + rest


def judge(head: Header, job: Job, result: dict, infos: list[dict], references_ps: list) -> list[bool]:
    """Pass or fail of each test by its rule (info "rule", the flip-flop's where none is given).
    A missing measure that the rule requires is an error, and so is a warm-up test that fails
    (judged against its test's reference)."""
    m = result["measures"]

    def passes(info, ref) -> bool:
        rule = info.get("rule", FLIP_FLOP)
        for stem in rule.required:
            if f"{stem}_{info['i']}" not in m:
                raise SpiceError(f"{job.name}: measure {stem}_{info['i']} missing ({rule.name} rule)", job.deck)
        return bool(rule.check(head, job, m, info, ref))

    out = []
    for info, ref in zip(infos, references_ps):
        if "warm_up" in info and not passes(info["warm_up"], ref):
            raise SearchError(f"{job.name}: the warm-up test fails")
        out.append(passes(info, ref))
    return out


def _state_set(head: Header, job: Job, m: dict, info: dict, phase: str) -> None:
    i = info["i"]
    if abs(m[f"vb_{i}"] - head.vdd * info["before"]) > RAIL * head.vdd:
        raise SpiceError(f"{job.name}: test {i}: the output is at {m[f'vb_{i}']:.3f} V before the test "
                         f"edge, where {phase} must have set {head.vdd * info['before']:g} V", job.deck)


def _took(head: Header, m: dict, name: str, value: int) -> bool:
    return abs(m[name] - head.vdd * value) <= RAIL * head.vdd


def _pushed_out(m: dict, i: int, ref: float) -> bool:
    delay = m.get(f"d_{i}")
    return delay is None or delay * 1e12 > (1 + PUSH_OUT) * ref


def flip_flop_check(head, job, m, info, ref) -> bool:
    """The output takes the captured value and CLK->Q is within 10% of its reference."""
    i = info["i"]
    _state_set(head, job, m, info, "the first cycle")
    return _took(head, m, f"va_{i}", info["after"]) and not _pushed_out(m, i, ref)


def latch_setup_check(head, job, m, info, ref) -> bool:
    """D->Q within 10% of the transparent D->Q, and the new value stored after the close."""
    i = info["i"]
    _state_set(head, job, m, info, "the transparent phase")
    return _took(head, m, f"va_{i}", info["after"]) and not _pushed_out(m, i, ref)


def latch_hold_check(head, job, m, info, ref) -> bool:
    """The output stays within 10% of VDD of its rail through the closed phase, then takes the
    new value in the next transparent phase."""
    i = info["i"]
    _state_set(head, job, m, info, "the transparent phase")
    if info["before"]:
        held = m[f"lo_{i}"] >= head.vdd * (1 - RAIL)
    else:
        held = m[f"hi_{i}"] <= head.vdd * RAIL
    return held and _took(head, m, f"va_{i}", info["after"])


FLIP_FLOP = Rule("flip_flop", constraint_job, ("vb", "va"), flip_flop_check, "clock")
LATCH_SETUP = Rule("latch_setup", latch_job, ("vb", "va"), latch_setup_check, "data", DECK_END_PS)
LATCH_HOLD = Rule("latch_hold", latch_job, ("vb", "va", "hi", "lo"), latch_hold_check, None, DECK_END_PS)


def least_passing(offsets: list[float], passed: list[bool]) -> tuple[float | None, float | None]:
    """(last failing offset, first passing offset above it) of a test row.

    Close to the constraint the push-out measure carries numerical noise: a pass below a fail
    within RESOLUTION is taken as noise, and the passing end stays above every failing offset
    (the conservative side). A pass more than RESOLUTION below a fail is a SearchError."""
    pairs = sorted((float(o), bool(p)) for o, p in zip(offsets, passed))
    fail = [o for o, p in pairs if not p]
    if fail:
        early = [o for o, p in pairs if p and o < fail[-1]]
        if early and fail[-1] - early[0] > RESOLUTION:
            raise NotMonotone(early[0], fail[-1])
    ok = [o for o, p in pairs if p and (not fail or o > fail[-1])]
    return (fail[-1] if fail else None), (ok[0] if ok else None)


def reference_key(ref, slew: float, load: float) -> tuple:
    """A long-margin reference run is known by its arc, the states it is run in (a latch's data
    arc lists side states, a clock-edge arc its fall and rise states), its slew and its load."""
    groups = ([s.values for s in ref.states],) if hasattr(ref, "states") else (ref.fall_states, ref.rise_states)
    return (ref.key, slew, load, tuple(tuple(tuple(sorted(s.items())) for s in g) for g in groups))


class Searcher:
    """Runs searches of many points at once: one ngspice run per point and step."""

    def __init__(self, head, runner, netlist_name, netlist_text, model_file, tag=""):
        self.head, self.runner = head, runner
        self.netlist_name, self.netlist_text, self.model_file = netlist_name, netlist_text, model_file
        self.tag = tag
        self.refs: dict[tuple, dict] = {}

    @staticmethod
    def reference_slew(arc: ConstraintArc, point: tuple[float, float]) -> float | None:
        """The slew of the arc's long-margin reference at a (data slew, clock slew) point; None
        where its rule has no reference."""
        return {"clock": point[1], "data": point[0], None: None}[arc.rule.reference]

    def run_with_references(self, jobs, needs, load, progress):
        """Run the decks and, in the same batch, every long-margin reference run that needs
        ((reference arc, slew) pairs) lacks. Returns the decks' results and a lookup (reference
        arc, slew, table) -> delay in ps of the arc's slowest state. A reference run that failed
        raises its error at the lookup and is run again by the next batch that needs it."""
        pending = {}
        for ref, slew in needs:
            key = reference_key(ref, slew, load)
            if key in self.refs or key in pending:
                continue
            pending[key] = (ref, [ref.job(self.head, slew, load, k, self.netlist_name, self.netlist_text,
                                          self.model_file, self.tag + " long-margin reference")
                                  for k in range(ref.n_states)])
        results = self.runner.try_run(jobs + [j for _, js in pending.values() for j in js], progress=progress)
        failed, at = {}, len(jobs)
        for key, (ref, ref_jobs) in pending.items():
            got = results[at:at + len(ref_jobs)]
            at += len(ref_jobs)
            try:
                for res in got:
                    if isinstance(res, Exception):
                        raise res
                self.refs[key] = slowest([ref.measure(self.head, j, res) for j, res in zip(ref_jobs, got)])
            except SpiceError as e:
                failed[key] = e

        def delay(ref, slew: float, table: str) -> float:
            key = reference_key(ref, slew, load)
            if key in failed:
                raise failed[key]
            return self.refs[key][table]
        return results[:len(jobs)], delay

    def test_rows(self, items, offsets_per_item, load, fine=False):
        """Pass flags of each item's offsets; items are (arc, kind, (slew_d, slew_clk)). The tests of
        all items at one pair of slews run in one deck; with fine, each test runs alone in its own
        deck at FINE_TMAX_PS. An item whose run, reference run or judgement fails gets that error
        in place of its flags."""
        groups: dict[tuple, list[int]] = {}
        for k, (arc, _, point) in enumerate(items):
            groups.setdefault((arc.cell, arc.pin, point, tuple(sorted(arc.side.items())), arc.rule.bench),
                              []).append(k)
        jobs, metas = [], []
        for (_, _, (sd, sc), _, bench), members in groups.items():
            tests, owner = [], []
            for k in members:
                for off in offsets_per_item[k]:
                    tests.append((items[k][0], items[k][1], float(off)))
                    owner.append(k)
            end = max((items[k][0].rule.deck_end_ps or 0.0) for k in members) or None
            decks = ([[n] for n in range(len(tests))] if fine
                     else self.chunked(bench, tests, sd, sc, load, end))
            for deck in decks:
                job, infos = bench(self.head, [tests[n] for n in deck], sd, sc, load, self.netlist_name,
                                   self.netlist_text, self.model_file, self.tag,
                                   FINE_TMAX_PS if fine else TMAX_PS)
                jobs.append(job)
                metas.append((((sd, sc), [tests[n] for n in deck]), [owner[n] for n in deck], infos))
        needs = [(arc.reference_arc(), self.reference_slew(arc, point)) for arc, _, point in items
                 if arc.rule.reference]
        group = (f"{items[0][0].cell} {self.head.corner} constraints{self.tag}"
                 f"{' measured again' if fine else ''}: {len(jobs)} runs")
        results, delay = self.run_with_references(jobs, needs, load, group)

        def references(ctx, infos):
            point, tests = ctx
            return [None if not arc.rule.reference
                    else delay(arc.reference_arc(), self.reference_slew(arc, point),
                               "cell_rise" if info["after"] else "cell_fall")
                    for (arc, _, _), info in zip(tests, infos)]
        return self.flag_rows(len(items), jobs, results, metas, references)

    def chunked(self, bench, tests, slew_d, slew_clk, load, end) -> list[list[int]]:
        """The tests in runs of decks that end by `end` (ps), in order; one deck where end is None."""
        if end is None:
            return [list(range(len(tests)))]
        return chunked_by_end(len(tests), end, lambda picked: bench(
            self.head, [tests[k] for k in picked], slew_d, slew_clk, load, "", "", "")[0])

    def flag_rows(self, n_items, jobs, results, metas, references):
        """Each item's pass flags in test order, or the first error of a run, reference or judgement
        of its tests. metas: (context, owner item of each test, infos) per job; references(context,
        infos) gives the long-margin reference of each test."""
        rows: list = [[] for _ in range(n_items)]
        for job, res, (ctx, owner, infos) in zip(jobs, results, metas):
            try:
                if isinstance(res, Exception):
                    raise res
                flags = judge(self.head, job, res, infos, references(ctx, infos))
            except (SpiceError, SearchError) as e:
                for k in owner:
                    if not isinstance(rows[k], Exception):
                        rows[k] = e
                continue
            for k, flag in zip(owner, flags):
                if not isinstance(rows[k], Exception):
                    rows[k].append(flag)
        return rows

    def solve(self, items, seeds, load, half_width=SEED_HALF_WIDTH, at_seed=False):
        """Constraint values (the passing end) of each item, searched side by side.

        items: (arc, kind, (slew_d, slew_clk)); seeds: a value per item or None (the wide bracket).
        With at_seed, the first run tests the bracket's ends, the seed and the seed less RESOLUTION
        only, so a seed that still holds is confirmed in that run. Returns the values, the runs each
        search took, how often each bracket was widened and each search's error (None where it
        gave a value; its value is then None). Tests that conflict (NotMonotone) are measured
        again alone (test_rows with fine) before the search goes on.
        """
        state = []
        for seed in seeds:
            lo, hi = WIDE if seed is None else (seed - half_width, seed + half_width)
            first = list(np.linspace(lo, hi, FIRST_TESTS))
            if at_seed and seed is not None:
                first = [lo, seed - RESOLUTION, seed, hi]
            state.append({"offsets": first, "fail": None, "pass": None, "steps": 0, "widened": 0,
                          "value": None, "error": None})
        while True:
            todo = [k for k, st in enumerate(state) if st["value"] is None and st["error"] is None]
            if not todo:
                return ([st["value"] for st in state], [st["steps"] for st in state],
                        [st["widened"] for st in state], [st["error"] for st in state])
            again = [k for k in todo if state[k].get("again")]
            if again:
                rows = self.test_rows([items[k] for k in again], [state[k]["again"] for k in again], load,
                                      fine=True)
                step = measured_again
            else:
                again = todo
                rows = self.test_rows([items[k] for k in todo], [state[k]["offsets"] for k in todo], load)
                step = advance
            for k, flags in zip(again, rows):
                try:
                    if isinstance(flags, Exception):
                        raise flags
                    step(state[k], flags, items[k])
                except (SpiceError, SearchError) as e:
                    arc, kind, point = items[k]
                    state[k]["error"] = (str(e) if isinstance(e, SearchError) and str(e).startswith(arc.key)
                                         else f"{arc.key} {kind} at slews {point} ps: {e}")

    def probe(self, items, values, load):
        """Between-point check: value + PROBE must pass and value - PROBE must fail.
        Returns True where the interpolated value holds, False where not, and the error of an
        item whose run failed."""
        offs = [[v - PROBE, v + PROBE] for v in values]
        rows = self.test_rows(items, offs, load)
        return [r if isinstance(r, Exception) else (not r[0]) and r[1] for r in rows]


def advance(st: dict, flags: list[bool], item) -> None:
    """One step of a search: narrow, move or finish the bracket; SearchError past the limits.
    The bracket comes from every offset tested so far at this point."""
    st["steps"] += 1
    st.setdefault("tested", []).extend(zip(st["offsets"], flags))
    decide(st, item)


def measured_again(st: dict, flags: list[bool], item) -> None:
    """The tests of st["again"], each run alone at FINE_TMAX_PS: their flags stand for the packed
    ones from now on. Counts as a step."""
    st["steps"] += 1
    st.setdefault("alone", {}).update(zip(st.pop("again"), flags))
    decide(st, item)


def decide(st: dict, item) -> None:
    """Narrow, move or finish the bracket from every test so far (a test run alone stands for the
    packed one at its offset). A conflict (NotMonotone) among packed tests puts each test in its
    range in st["again"]; a conflict among tests all run alone is an error."""
    arc, kind, point = item
    where = f"{arc.key} {kind} at slews {point} ps"
    alone = st.get("alone", {})
    tested = [(o, alone.get(o, f)) for o, f in st["tested"]] + [(o, f) for o, f in alone.items()]
    try:
        fail, ok = least_passing([o for o, _ in tested], [f for _, f in tested])
    except NotMonotone as e:
        again = sorted({o for o, _ in st["tested"] if e.low <= o <= e.high and o not in alone})
        if not again:
            raise SearchError(f"{where}: {e}, each test run alone at a {FINE_TMAX_PS:g} ps step") from e
        if st["steps"] >= MAX_STEPS:
            raise SearchError(f"{where}: no value after {MAX_STEPS} runs ({e})") from e
        st["again"] = again
        return
    st["fail"], st["pass"] = fail, ok
    if ok is not None and fail is not None and ok - fail <= RESOLUTION:
        st["value"] = ok
        return
    if st["steps"] >= MAX_STEPS:
        raise SearchError(f"{where}: no value after {MAX_STEPS} runs (fail {fail}, pass {ok})")
    width = max(st["offsets"]) - min(st["offsets"])
    if ok is None:                       # nothing passed above the last fail: move the bracket up
        lo = max(o for o, _ in st["tested"])
        st["offsets"] = list(np.linspace(lo, lo + 2 * width, FIRST_TESTS))
        st["widened"] = st.get("widened", 0) + 1
    elif fail is None:                   # every test passed: move the bracket down
        hi = min(o for o, _ in st["tested"])
        st["offsets"] = list(np.linspace(hi - 2 * width, hi, FIRST_TESTS))
        st["widened"] = st.get("widened", 0) + 1
    else:
        st["offsets"] = list(np.linspace(fail, ok, LATER_TESTS + 2)[1:-1])

GRID = [5.0, 20.0, 80.0, 320.0]     # ps, both axes: the 4×4 subset of the kit's constraint index


def _seed(solved: dict, idx1, idx2, i: int, j: int):
    """The value of the nearest solved grid point (index distance), or None."""
    best = None
    for (a, b), v in solved.items():
        if a in idx1 and b in idx2:
            d = abs(idx1.index(a) - i) + abs(idx2.index(b) - j)
            if best is None or d < best[0]:
                best = (d, v)
    return None if best is None else best[1]


def solve_grids(searcher: Searcher, tables: dict, load: float) -> dict:
    """Fill every missing grid point of every table, in waves: a point is searched once a
    neighbour is solved (its seed), the first point of a table with the wide bracket. Points that
    a committed table seeds (tables' "committed": point -> value) are searched in the first wave,
    at that value ± COMMITTED_HALF_WIDTH. A search that ends in an error puts it in its table's
    "error", and that table is searched no further.

    tables: {(arc, kind): {"index_1", "index_2", "values": {(sd, sc): v}, "steps": int, "widened": int}}."""
    while True:
        items, seeds, owners, at_seed = [], [], [], []
        for (arc, kind), t in tables.items():
            idx1, idx2, vals = t["index_1"], t["index_2"], t["values"]
            committed = t.get("committed", {})
            missing = [(i, j) for i in range(len(idx1)) for j in range(len(idx2))
                       if (idx1[i], idx2[j]) not in vals]
            if not missing:
                continue
            if t.get("error"):
                continue
            wave = [(i, j) for i, j in missing if (idx1[i], idx2[j]) in committed]
            if not wave and not vals:
                wave = [min(missing, key=lambda ij: ij[0] + ij[1])]
            elif not wave:
                wave = [(i, j) for i, j in missing
                        if any((idx1[a], idx2[b]) in vals for a, b in ((i - 1, j), (i + 1, j), (i, j - 1), (i, j + 1))
                               if 0 <= a < len(idx1) and 0 <= b < len(idx2))]
            for i, j in wave:
                point = (idx1[i], idx2[j])
                items.append((arc, kind, point))
                seeds.append(committed[point] if point in committed else _seed(vals, idx1, idx2, i, j))
                at_seed.append(point in committed)
                owners.append((arc, kind))
        if not items:
            return tables
        results = [None] * len(items)
        for flag, half_width in ((True, COMMITTED_HALF_WIDTH), (False, SEED_HALF_WIDTH)):
            pick = [k for k, a in enumerate(at_seed) if a is flag]
            if pick:
                out = searcher.solve([items[k] for k in pick], [seeds[k] for k in pick], load,
                                     half_width=half_width, at_seed=flag)
                for k, v, n, w, err in zip(pick, *out):
                    results[k] = (v, n, w, err)
        for (arc, kind, point), (v, n, w, err), owner in zip(items, results, owners):
            tables[owner]["steps"] += n
            tables[owner]["widened"] += w
            if err is not None:
                tables[owner]["error"] = tables[owner].get("error") or err
                continue
            tables[owner]["values"][point] = v
            tables[owner].get("committed", {}).pop(point, None)


def constraint_groups(lib, cell: str, wanted):
    """(timing key, table group) of every rise_ or fall_constraint table of the cell's timing
    groups whose timing_type wanted accepts; none where the library does not hold the cell."""
    group = next((c for c in lib.cells() if c.name == cell), None)
    for pin in (group.groups("pin") if group is not None else []):
        for t in pin.groups("timing"):
            ttype = t.attr("timing_type", "")
            if not wanted(ttype):
                continue
            key = libwrite.timing_key(pin.name, t.attr("related_pin"), ttype, t.attr("when", None))
            for g in t.groups():
                if g.type in ("rise_constraint", "fall_constraint"):
                    yield key, g


def committed_tables(lib, cell: str) -> dict:
    """Setup and hold tables of a cell in a written library, by timing key: index_1, index_2 and
    each kind's values. A cell the library does not hold gives {}."""
    from nudge_lib.liberty.table import Table

    out: dict = {}
    for key, g in constraint_groups(lib, cell, lambda ttype: ttype.startswith(("setup_", "hold_"))):
        entry = out.setdefault(key, {"tables": {}})
        tb = Table.of(g, lib)
        entry["index_1"], entry["index_2"] = tb.index_1.tolist(), tb.index_2.tolist()
        entry["tables"][g.type] = tb.values.tolist()
    return out


def characterise_constraints(arcs: list[ConstraintArc], searcher: Searcher, load: float,
                             committed: dict | None = None) -> list[dict]:
    """Constraint tables of every arc and kind, refined until each between-point probe holds
    (interpolated value ± 1 ps), at most three splits per axis. The groups of one pin and
    timing_type (its when groups and the unconditioned one) share a grid, split together, so the
    unconditioned group is the worst of the others point by point and costs no run. Returns one
    record per arc. A search or probe error leaves out its family (its "left_out") and no other.

    committed: tables of a written library (committed_tables). They place only the first bracket
    of a point they hold (its value ± COMMITTED_HALF_WIDTH): every family starts on GRID and its
    probes decide the splits afresh, so a seeded build never inherits a grid from an earlier one
    (review of the corners revision, C6)."""
    from nudge_lib.char import grid
    from nudge_lib.liberty.table import interp2

    committed = committed or {}
    searched = [a for a in arcs if not a.variants]
    families: dict[tuple, list[ConstraintArc]] = {}
    for a in arcs:
        families.setdefault(a.family, []).append(a)
    state = {}
    for fam, members in families.items():
        seeded = any(a.record_key in committed for a in members)
        state[fam] = {"index_1": list(GRID), "index_2": list(GRID), "splits": (0, 0), "left_out": None,
                      "check": "", "seeded": seeded}
    tables = {}
    for a in searched:
        st, seed = state[a.family], committed.get(a.record_key)
        for k in a.tables:
            tables[(a, k)] = {"index_1": st["index_1"], "index_2": st["index_2"], "values": {}, "steps": 0,
                              "widened": 0, "committed": {}}
            if seed:
                tables[(a, k)]["committed"] = {(s1, s2): float(seed["tables"][k][i][j])
                                               for i, s1 in enumerate(seed["index_1"])
                                               for j, s2 in enumerate(seed["index_2"])}
    while True:
        solve_grids(searcher, tables, load)
        for (a, k), t in tables.items():
            if t.get("error") and not state[a.family]["left_out"]:
                state[a.family]["left_out"] = t["error"]
        items, vals, owners, checks_of = [], [], [], {}
        for fam, members in families.items():
            st = state[fam]
            if st["left_out"] or st.get("done"):
                continue
            idx1, idx2 = st["index_1"], st["index_2"]
            checks = grid.check_points(idx1, idx2)
            checks_of[fam] = checks
            for a in members:
                if a.variants:
                    continue
                for k in a.tables:
                    z = np.array([[tables[(a, k)]["values"][(s1, s2)] for s2 in idx2] for s1 in idx1])
                    for n, c in enumerate(checks):
                        items.append((a, k, (c.x1, c.x2)))
                        vals.append(float(interp2(idx1, idx2, z, c.x1, c.x2)))
                        owners.append((fam, n))
        if not items:
            break
        held = searcher.probe(items, vals, load)
        misses: dict[tuple, list[float]] = {fam: [-1.0] * len(c) for fam, c in checks_of.items()}
        for (fam, n), ok, (a, k, pt), v in zip(owners, held, items, vals):
            if isinstance(ok, Exception):
                state[fam]["left_out"] = state[fam]["left_out"] or f"{a.key} {k} probe at slews {pt}: {ok}"
                continue
            if not ok:
                misses[fam][n] = 1.0
                state[fam]["check"] = (f"{'/'.join(a.record_key)} {k} at slews {pt[0]:g}/{pt[1]:g} ps: "
                                       f"interpolated {v:.2f} ps does not hold ± {PROBE:g} ps")
        for fam, members in families.items():
            st = state[fam]
            if fam not in misses or st["left_out"]:
                continue
            if max(misses[fam]) <= 0:
                st["done"] = True
                continue
            try:
                n1, n2, st["splits"] = grid.refine_step(st["index_1"], st["index_2"], checks_of[fam],
                                                        misses[fam], st["splits"])
            except grid.SplitLimit as e:
                st["left_out"] = f"{e}; {st['check']}"
                continue
            st["index_1"], st["index_2"] = n1, n2
            for a in members:
                for k in (a.tables if not a.variants else ()):
                    tables[(a, k)]["index_1"], tables[(a, k)]["index_2"] = n1, n2
    out = []
    for a in arcs:
        st = state[a.family]
        rec = {"key": list(a.record_key), "template": "constraint_template_7x7",
               "index_1": st["index_1"], "index_2": st["index_2"], "splits": list(st["splits"]),
               "left_out": st["left_out"], "worst_check_error": st["check"], "seeded": st["seeded"],
               "side": dict(a.side), "tables": {}}
        if a.variants:
            rec["worst_of"] = ["/".join(v.record_key) for v in a.variants]
            rec["steps"] = {k: 0 for k in a.tables}
            rec["widened"] = {k: 0 for k in a.tables}
            for k in a.tables:
                rec["tables"][k] = worst_of([table_values(tables[(v, k)], st) for v in a.variants])
        else:
            rec["steps"] = {k: tables[(a, k)]["steps"] for k in a.tables}
            rec["widened"] = {k: tables[(a, k)]["widened"] for k in a.tables}
            for k in a.tables:
                rec["tables"][k] = table_values(tables[(a, k)], st)
        out.append(rec)
    return out


def table_values(table: dict, st: dict) -> list[list[float | None]]:
    vals = table["values"]
    return [[vals.get((s1, s2)) for s2 in st["index_2"]] for s1 in st["index_1"]]


def worst_of(variants: list[list[list[float | None]]]) -> list[list[float | None]]:
    """The unconditioned constraint: the largest of its when groups' values at each point (a
    point missing in any of them stays missing)."""
    rows = []
    for cells in zip(*variants):
        rows.append([None if any(v is None for v in vals) else max(vals) for vals in zip(*cells)])
    return rows
