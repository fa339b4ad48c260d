"""min_pulse_width of flip-flop and latch clocks by search on the pulse width.

rise_constraint is the least width of a high clock pulse and fall_constraint that of a low one,
between 50% crossings. A width passes by the setup and hold rule (constraints.judge) against the
clock-edge arc in the same data state, and a when group takes the largest value over its states.
A state may bring its own bench, pass rules and reference arc, as a clock gate's states do.
"""
from __future__ import annotations

import dataclasses
import string
from dataclasses import dataclass, field

import numpy as np

from nudge_lib.char import constraints, grid, libwrite
from nudge_lib.char.arcs import DATA_SLEW, SETTLE_PS_PER_FF, EdgeArc, _edge, latch_enable, pwl
from nudge_lib.char.constraints import (COMMITTED_HALF_WIDTH, DECK_END_PS, PROBE, SEED_HALF_WIDTH, TMAX_PS,
                                        SearchError)
from nudge_lib.header import Header
from nudge_lib.liberty.expr import evaluate, identifiers
from nudge_lib.spice.run import Job, render

TIMING_TYPE = "min_pulse_width"
KINDS = ("rise_constraint", "fall_constraint")
# Bracket of the first point of a table, which is its middle slew. DFFHQNx1 at tt needs 19 to
# 100 ps over the slew index and 34 to 43 ps at 40 ps, so 0 to 160 ps holds the first point with
# room on both sides and takes three runs at 20, 2.2 and 0.25 ps spacing.
WIDE = (0.0, 160.0)
GAP_PS = constraints.SETTLE_PS    # between clock edges, end to start

MEASURES = string.Template("""\
* test ${i}: ${kind}, width ${width} ps, pulse from ${t_pulse} ps
.meas tran vb_${i} FIND v(${out}) AT=${t_pulse}p
.meas tran va_${i} FIND v(${out}) AT=${t_end}p
.meas tran d_${i} TRIG v(${clock}) VAL=${vin} ${clk_edge}=1 TD=${t_pulse}p \
TARG v(${out}) VAL=${vout} ${out_edge}=1 TD=${t_pulse}p""")


class PulseError(SearchError):
    """A min_pulse_width group that cannot be planned or written."""


def state_name(side: dict[str, int]) -> str:
    return " ".join(f"{p}={v}" for p, v in sorted(side.items()))


@dataclass(eq=False)
class PulseArc:
    """One min_pulse_width group of a clock pin, both kinds."""

    cell: str
    pin: str
    related_pin: str
    when: str | None
    template: str
    edge_arc: EdgeArc                # clock to output; the states' long-margin references are run from it
    ports: list[str]
    waveforms: dict[int, str | None]       # 1: the pin's driver_waveform_rise, 0: its _fall
    data_waveforms: dict[str, str | None]
    states: list[PulseState] = field(default_factory=list)
    tables: tuple[str, ...] = KINDS       # the kinds the kit's group has (a latch: its transparent pulse)

    @property
    def record_key(self) -> tuple:
        return libwrite.timing_key(self.pin, self.related_pin, TIMING_TYPE, self.when)

    @property
    def key(self) -> str:
        return "/".join((self.cell, *self.record_key))

    @property
    def out(self) -> str:
        return self.edge_arc.pin


@dataclass(eq=False)
class PulseState:
    """A data state of a pulse arc: the unit one search runs in."""

    arc: PulseArc
    side: dict[str, int]      # the data inputs through the pulse
    preset: dict[str, int]    # the data inputs of the earlier cycle, which sets the other output value
    after: int                # the output value the pulse captures

    @property
    def key(self) -> str:
        return f"{self.arc.key} [{state_name(self.side)}]"

    @property
    def bench(self):
        """The deck builder of this state's tests (pulse_job's arguments and return)."""
        return pulse_job

    def reference_table(self) -> str:
        """The delay of the reference arc that a test's output edge is held against."""
        return "cell_rise" if self.after else "cell_fall"

    def reference_arc(self) -> EdgeArc | None:
        """The clock-edge arc run from the preset state into this one, as in the pulse test (None
        where the state's tests need no reference)."""
        fall, rise = (self.side, self.preset) if self.after == 0 else (self.preset, self.side)
        return dataclasses.replace(self.arc.edge_arc, fall_states=[dict(fall)], rise_states=[dict(rise)])


def plan_pulse_arcs(cell: str, iface, ports: list[str], edge_arcs: list[EdgeArc]) -> list[PulseArc]:
    """One arc per min_pulse_width group, run in every data state its when allows.

    The earlier cycle of a test uses the nearest state (fewest inputs changed) in which the clock
    edge gives the other output value.
    """
    stores = list(iface.groups("ff")) + list(iface.groups("latch"))
    clocks = []
    if len(stores) == 1:
        clocks = (identifiers(stores[0].attr("clocked_on")) if stores[0].type == "ff"
                  else [latch_enable(cell, stores[0])[0]])
    out: list[PulseArc] = []
    for pin in iface.groups("pin"):
        for t in pin.groups("timing"):
            if t.attr("timing_type", "") != TIMING_TYPE:
                continue
            when, related = t.attr("when", None), t.attr("related_pin")
            where = f"{cell}/{pin.name} {TIMING_TYPE}" + (f" when {when}" if when else "")
            if len(stores) != 1:
                raise PulseError(f"{where}: the cell needs exactly one ff or latch group, it has {len(stores)}")
            if pin.name not in clocks:
                raise PulseError(f"{where}: {pin.name} is not a clock of the {stores[0].type}")
            if related != pin.name:
                raise PulseError(f"{where}: related_pin {related} is not the pin itself")
            edges = [a for a in edge_arcs if a.related_pin == pin.name]
            if len(edges) != 1:
                raise PulseError(f"{where}: needs one clock-edge arc from {pin.name}, found {len(edges)}")
            edge = edges[0]
            kinds = [g for g in t.groups() if g.type in KINDS]
            if not kinds:
                raise PulseError(f"{where}: no rise_constraint or fall_constraint table")
            data = sorted({p for s in edge.fall_states + edge.rise_states for p in s})
            arc = PulseArc(cell, pin.name, related, when, kinds[0].name, edge, ports,
                           {1: pin.attr("driver_waveform_rise", None), 0: pin.attr("driver_waveform_fall", None)},
                           {p: iface.group("pin", p).attr("driver_waveform_rise", None) for p in data},
                           tables=tuple(k for k in KINDS if any(g.type == k for g in kinds)))
            allowed = [s for s in edge.fall_states + edge.rise_states if not when or evaluate(when, s)]
            if not allowed:
                raise PulseError(f"{where}: the when allows no state of the data inputs {data}")
            for side in sorted(allowed, key=lambda s: [s[p] for p in data]):
                after = constraints.output_after(edge, side)
                others = edge.fall_states if after else edge.rise_states
                preset = min(others, key=lambda o: sum(o[p] != side[p] for p in data))
                arc.states.append(PulseState(arc, dict(side), dict(preset), after))
            out.append(arc)
    return out


def _threshold_level(head: Header, rising: bool) -> float:
    """The input threshold as a level of the normalized driver waveform."""
    th = head.thresholds
    return th["input_threshold_pct_rise"] / 100 if rising else 1 - th["input_threshold_pct_fall"] / 100


def _pulse(first: list[tuple[float, float]], second: list[tuple[float, float]], high: bool):
    """Both edges of a pulse as one run of points.

    Where the second edge starts before the first ends (a narrow pulse at a slow slew), the lower of
    the two edges is taken for a high pulse and the higher for a low one, so both threshold times
    stay where they were placed and the pulse becomes a runt.
    """
    times = np.array(sorted({t for t, _ in first + second}))
    a = np.interp(times, [t for t, _ in first], [v for _, v in first])
    b = np.interp(times, [t for t, _ in second], [v for _, v in second])
    pick = np.minimum if high else np.maximum
    points = []
    for k, t in enumerate(times):
        if k and (a[k - 1] - b[k - 1]) * (a[k] - b[k]) < 0:
            f = (a[k - 1] - b[k - 1]) / ((a[k - 1] - b[k - 1]) - (a[k] - b[k]))
            points.append((times[k - 1] + f * (t - times[k - 1]), a[k - 1] + f * (a[k] - a[k - 1])))
        points.append((float(t), float(pick(a[k], b[k]))))
    # pwl prints four decimals of a ps: drop points that would print at the time of the last one
    out = [points[0]]
    for t, v in points[1:]:
        if round(t, 4) > round(out[-1][0], 4):
            out.append((t, v))
    return out


def deck_state(tests: list[tuple[PulseState, str, float]]) -> PulseState:
    """The one data state of a deck's tests."""
    if len({id(s) for s, _, _ in tests}) != 1:
        raise SearchError(f"tests of one deck need one data state: {sorted({s.key for s, _, _ in tests})}")
    return tests[0][0]


class ClockTrain:
    """The clock and data sources of a deck of pulse tests in one data state, built edge by edge.
    Every clock edge starts a gap after the last one ends, and data moves in the middle of the
    gap after a clock edge, so the next edge waits for it."""

    def __init__(self, head: Header, state: PulseState, slew: float, load_ff: float, idle: int):
        self.state, self.arc = state, state.arc
        self.head, self.slew, self.vdd = head, slew, head.vdd
        self.gap = GAP_PS + SETTLE_PS_PER_FF * load_ff
        self.clock = [(0.0, self.vdd * idle)]
        self.data = {p: [(0.0, self.vdd * self.state.preset[p])] for p in sorted(self.state.side)}
        self.level = dict(self.state.preset)
        self.t = 0.0                # end of the last clock edge
        self.ready = self.gap       # the earliest start of the next one

    def clock_edge(self, t0: float, to: int):
        return _edge(self.head, self.arc.waveforms[to], self.slew, t0, self.vdd * (1 - to), self.vdd * to)

    def t_threshold(self, to: int) -> float:
        times, levels = self.head.driver_times(self.arc.waveforms[to], self.slew)
        return float(np.interp(_threshold_level(self.head, bool(to)), levels, times))

    def move_data(self, values: dict[str, int]) -> None:
        for p in self.data:
            if values[p] != self.level[p]:
                points = _edge(self.head, self.arc.data_waveforms[p], DATA_SLEW, self.t + self.gap / 2,
                               self.vdd * self.level[p], self.vdd * values[p])
                self.data[p] += points
                self.level[p] = values[p]
                self.ready = max(self.ready, points[-1][0] + self.gap / 2)

    def move_clock(self, to: int) -> None:
        self.clock.extend(self.clock_edge(self.ready, to))
        self.t = self.clock[-1][0]
        self.ready = self.t + self.gap

    def pulse(self, state: PulseState, kind: str, width: float) -> tuple[float, float]:
        """Place a pulse of the kind and width (between its threshold crossings) at the next
        start; returns its start and the time its result is read, ps."""
        high = kind == "rise_constraint"
        inner = int(high)
        t_pulse = self.ready
        first = self.clock_edge(t_pulse, inner)
        t_second = t_pulse + self.t_threshold(inner) + width - self.t_threshold(1 - inner)
        if t_second <= self.clock[-1][0]:
            raise SearchError(f"{state.key} {kind}: a width of {width:g} ps puts the pulse's second edge "
                              f"before the clock's last edge")
        self.clock.extend(_pulse(first, self.clock_edge(t_second, 1 - inner), high))
        self.t = self.clock[-1][0]
        self.ready = self.t + self.gap
        return t_pulse, self.t + self.gap / 2 - 1

    def sources(self) -> str:
        lines = [f"V{self.arc.pin} {self.arc.pin} 0 PWL({pwl(self.clock)})"]
        for p, points in self.data.items():
            lines.append(f"V{p} {p} 0 PWL({pwl(points)})" if len(points) > 1 else f"V{p} {p} 0 {points[0][1]:g}")
        return "\n".join(lines)


def pulse_job(head: Header, tests: list[tuple[PulseState, str, float]], slew: float, load_ff: float,
              netlist_name: str, netlist_text: str, model_file: str, tag: str = "",
              tmax: float = TMAX_PS) -> tuple[Job, list[dict]]:
    """One deck of pulse tests (state, kind, width) in one data state at one clock slew, after a
    warm-up test (the first test's state and kind, a pulse as wide as the gap between edges);
    returns the job and, per test, what judging it needs (constraints.judge). tmax: the largest
    time step, ps."""
    state = deck_state(tests)
    arc = state.arc
    rising = arc.edge_arc.timing_type == "rising_edge"
    idle = 0 if rising else 1
    train = ClockTrain(head, state, slew, load_ff, idle)
    vdd, th = head.vdd, head.thresholds

    first, kind0, _ = tests[0]
    deck = constraints.labelled(tests, (first, kind0, train.gap))
    measures, infos = [], []
    for i, (st, kind, width) in deck:
        inner = 1 if kind == "rise_constraint" else 0
        # a pulse at the active level starts with the capture edge, one at the idle level ends with it
        follows = inner != idle
        train.move_data(st.preset)
        train.move_clock(1 - idle)
        if follows:
            train.move_clock(idle)
        train.move_data(st.side)
        t_pulse, t_end = train.pulse(st, kind, width)
        if not follows:
            train.move_clock(idle)
        vin = vdd * th["input_threshold_pct_rise" if rising else "input_threshold_pct_fall"] / 100
        vout = vdd * th["output_threshold_pct_rise" if st.after else "output_threshold_pct_fall"] / 100
        measures.append(MEASURES.substitute(
            i=i, kind=kind, width=f"{width:.6g}", t_pulse=f"{t_pulse:.4f}", t_end=f"{t_end:.4f}",
            out=arc.out, clock=arc.pin, vin=f"{vin:.6g}", vout=f"{vout:.6g}",
            clk_edge="RISE" if rising else "FALL", out_edge="RISE" if st.after else "FALL"))
        infos.append({"i": i, "before": 1 - st.after, "after": st.after})
    infos = constraints.with_warm_up(infos)
    text = render("flop_pulse.sp", cell=arc.cell, pin=arc.pin, slew_clk=f"{slew:g}",
                  state=state_name(state.side), load_ff=f"{load_ff:g}", model_file=model_file,
                  netlist=netlist_name, temp=f"{head.temp:g}", vdd=f"{vdd:g}", sources=train.sources(),
                  ports=" ".join(arc.ports), out=arc.out, tstep="1", tmax=f"{tmax:g}",
                  tstop=f"{train.ready:.4f}", measures="\n".join(measures))
    n = len(tests)
    step = "" if tmax == TMAX_PS else f", {tmax:g} ps step"
    job = Job(f"{arc.cell}/{arc.pin} {TIMING_TYPE}{tag} slew {slew:g} ps [{state_name(state.side)}], {n} tests{step}",
              text, {netlist_name: netlist_text}, [f"{stem}_{i}" for stem in ("vb", "va") for i, _ in deck],
              optional=[f"d_{i}" for i, _ in deck])
    return job, infos


class PulseSearcher(constraints.Searcher):
    """Width searches of many points at once. The tests of one data state and clock slew share
    decks (as few as DECK_END_PS allows), and the long-margin reference runs go in the same batch.
    Items are (state, kind, slew)."""

    def packed(self, tests, slew, load) -> list[list[int]]:
        """The tests in runs of decks that end by DECK_END_PS, in order."""
        bench = tests[0][0].bench
        return constraints.chunked_by_end(len(tests), DECK_END_PS, lambda picked: bench(
            self.head, [tests[k] for k in picked], slew, load, "", "", "")[0])

    def test_rows(self, items, widths_per_item, load, fine=False):
        """Pass flags of each item's widths, or the error of a run, reference or judgement of its
        tests; with fine, each test runs alone in its own deck at FINE_TMAX_PS."""
        groups: dict[tuple, list[int]] = {}
        for k, (state, _, slew) in enumerate(items):
            groups.setdefault((id(state), slew), []).append(k)
        jobs, metas = [], []
        for members in groups.values():
            state, _, slew = items[members[0]]
            tests, owner = [], []
            for k in members:
                for width in widths_per_item[k]:
                    tests.append((state, items[k][1], float(width)))
                    owner.append(k)
            chunks = [[n] for n in range(len(tests))] if fine else self.packed(tests, slew, load)
            for chunk in chunks:
                job, infos = state.bench(self.head, [tests[n] for n in chunk], slew, load, self.netlist_name,
                                         self.netlist_text, self.model_file, self.tag,
                                         constraints.FINE_TMAX_PS if fine else TMAX_PS)
                jobs.append(job)
                metas.append((state, slew, [owner[n] for n in chunk], infos))
        needs = [(state.reference_arc(), slew) for state, slew, _, _ in metas if state.reference_arc() is not None]
        group = (f"{items[0][0].arc.cell} {self.head.corner} {TIMING_TYPE}{self.tag}"
                 f"{' measured again' if fine else ''}: {len(jobs)} runs")
        results, delay = self.run_with_references(jobs, needs, load, group)

        def refs(ctx, infos):
            state, slew = ctx
            ref = state.reference_arc()
            return [None if ref is None else delay(ref, slew, state.reference_table())] * len(infos)

        return self.flag_rows(len(items), jobs, results,
                              [((state, slew), owner, infos) for state, slew, owner, infos in metas], refs)


def start_index(head: Header, arc: PulseArc) -> list[float]:
    """The slew index every table starts on: the header template's."""
    try:
        tpl = head.template(arc.template)
    except KeyError as e:
        raise PulseError(f"{arc.key}: the header has no template {arc.template}") from e
    if tpl.attr("variable_1", None) != "constrained_pin_transition" or tpl.complex("index_2", None):
        raise PulseError(f"{arc.key}: template {arc.template} is not a 1-D table on constrained_pin_transition")
    return [float(v) for v in tpl.complex("index_1").numbers()]


def committed_tables(lib, cell: str) -> dict:
    """min_pulse_width tables of a cell in a written library, by timing key: index_1 and each kind's
    values. A cell the library does not hold gives {}."""
    from nudge_lib.liberty.table import Table

    out: dict = {}
    for key, g in constraints.constraint_groups(lib, cell, lambda ttype: ttype == TIMING_TYPE):
        table = Table.of(g, lib)
        if table.index_2 is not None:
            raise PulseError(f"{cell}/{'/'.join(key)} {g.type}: a 2-D table")
        entry = out.setdefault(key, {"tables": {}})
        entry["index_1"] = table.index_1.tolist()
        entry["tables"][g.type] = table.values[:, 0].tolist()
    return out


def _largest(tables: dict, arc: PulseArc, kind: str, slew: float) -> float:
    return max(tables[(s, kind)]["values"][slew] for s in arc.states)


def _solve(searcher: constraints.Searcher, arcs, grids: dict, tables: dict, load: float) -> None:
    """Fill every missing point of every table, in waves: a committed point at its value, the first
    point of a table (the middle slew) with the wide bracket, then the neighbours of solved points."""
    centre, half = 0.5 * (WIDE[0] + WIDE[1]), 0.5 * (WIDE[1] - WIDE[0])
    while True:
        waves = {"committed": [], "wide": [], "near": []}
        for arc in arcs:
            index = grids[arc]["index"]
            if grids[arc]["left_out"]:
                continue
            for state in arc.states:
                for kind in arc.tables:
                    table = tables[(state, kind)]
                    values, seeds = table["values"], table["committed"]
                    missing = [k for k, s in enumerate(index) if s not in values]
                    if not missing:
                        continue
                    if any(index[k] in seeds for k in missing):
                        waves["committed"] += [((state, kind, index[k]), seeds[index[k]])
                                               for k in missing if index[k] in seeds]
                    elif not values:
                        waves["wide"].append(((state, kind, index[len(index) // 2]), centre))
                    else:
                        for k in missing:
                            near = [index[j] for j in (k - 1, k + 1) if 0 <= j < len(index) and index[j] in values]
                            if near:
                                waves["near"].append(((state, kind, index[k]), values[near[0]]))
        if not any(waves.values()):
            return
        for name, half_width, at_seed in (("committed", COMMITTED_HALF_WIDTH, True), ("wide", half, False),
                                          ("near", SEED_HALF_WIDTH, False)):
            picks = waves[name]
            if not picks:
                continue
            found = searcher.solve([item for item, _ in picks], [seed for _, seed in picks], load,
                                   half_width=half_width, at_seed=at_seed)
            for ((state, kind, slew), _), value, steps, widened, err in zip(picks, *found):
                table = tables[(state, kind)]
                table["steps"] += steps
                table["widened"] += widened
                if err is not None:
                    arc = next(a for a in arcs if state in a.states)
                    grids[arc]["left_out"] = grids[arc]["left_out"] or err
                    continue
                table["values"][slew] = value
                table["committed"].pop(slew, None)


def characterise_pulses(arcs: list[PulseArc], searcher: PulseSearcher, load: float,
                        committed: dict | None = None) -> list[dict]:
    """min_pulse_width tables of every arc, refined until each between-point probe holds, at most
    three splits per table. Returns one record per arc.

    committed: tables of a written library (committed_tables). They place only the first bracket
    of a point they hold (its value ± COMMITTED_HALF_WIDTH): every arc starts on the template's
    index and its probes decide the splits afresh (review of the corners revision, C6). A search
    or probe error leaves out its arc (its "left_out") and no other."""
    committed = committed or {}
    grids: dict[PulseArc, dict] = {}
    tables: dict[tuple, dict] = {}
    for arc in arcs:
        seed = committed.get(arc.record_key)
        index = start_index(searcher.head, arc)
        grids[arc] = {"index": index, "splits": 0, "left_out": None, "check": "", "seeded": bool(seed),
                      "held": set()}
        for state in arc.states:
            for kind in arc.tables:
                seeds = {}
                if seed and kind in seed["tables"]:
                    held = [float(v) for v in seed["index_1"]]
                    seeds = dict(zip(held, np.ravel(np.asarray(seed["tables"][kind], dtype=float)).tolist()))
                tables[(state, kind)] = {"values": {}, "steps": 0, "widened": 0, "committed": seeds}

    while True:
        _solve(searcher, arcs, grids, tables, load)

        # between-point probes: the lower must fail in some state, the upper pass in every state
        items, widths, owners = [], [], []
        for arc in arcs:
            g = grids[arc]
            if g["left_out"]:
                continue
            for a, b in zip(g["index"], g["index"][1:]):
                if (a, b) in g["held"]:
                    continue
                for kind in arc.tables:
                    value = 0.5 * (_largest(tables, arc, kind, a) + _largest(tables, arc, kind, b))
                    for state in arc.states:
                        items.append((state, kind, 0.5 * (a + b)))
                        widths.append([value - PROBE, value + PROBE])
                        owners.append((arc, (a, b), kind, value))
        if not items:
            break
        rows = searcher.test_rows(items, widths, load)
        verdicts: dict[tuple, dict] = {}
        for (arc, interval, kind, value), (state, _, _), row in zip(owners, items, rows):
            if isinstance(row, Exception):
                grids[arc]["left_out"] = grids[arc]["left_out"] or f"{arc.key} {kind} probe at {interval}: {row}"
                continue
            lower, upper = row
            v = verdicts.setdefault((arc, interval, kind), {"value": value, "lower_fails": False, "upper_fails": []})
            v["lower_fails"] |= not lower
            if not upper:
                v["upper_fails"].append(state_name(state.side))
        misses: dict[PulseArc, dict] = {arc: {} for arc, _, _ in verdicts}
        for (arc, (a, b), kind), v in verdicts.items():
            value, m = v["value"], 0.5 * (a + b)
            texts = misses[arc].setdefault((a, b), [])
            if v["upper_fails"]:
                texts.append(f"{kind} at {m:g} ps: interpolated {value:.2f} ps, {value + PROBE:.2f} ps fails "
                             f"in {', '.join(v['upper_fails'])}")
            elif not v["lower_fails"]:
                texts.append(f"{kind} at {m:g} ps: interpolated {value:.2f} ps, {value - PROBE:.2f} ps passes "
                             f"in every state")
        for arc, checked in misses.items():
            g = grids[arc]
            if g["left_out"]:
                continue
            missed = {ab: "; ".join(texts) for ab, texts in checked.items() if texts}
            g["held"] |= {ab for ab in checked if ab not in missed}
            if not missed:
                continue
            g["check"] = f"{'/'.join(arc.record_key)} {'; '.join(missed.values())}"
            if g["splits"] + len(missed) > grid.MAX_SPLITS:
                g["left_out"] = (f"the interpolation target needs {g['splits'] + len(missed)} splits "
                                 f"(at most {grid.MAX_SPLITS}); {'; '.join(missed.values())}")
                continue
            g["index"] = grid.split(g["index"], {g["index"].index(a) for a, _ in missed})
            g["splits"] += len(missed)

    out = []
    for arc in arcs:
        g = grids[arc]
        index = g["index"]
        rec = {"key": list(arc.record_key), "template": arc.template, "index_1": index, "index_2": None,
               "splits": [g["splits"]], "left_out": g["left_out"], "worst_check_error": g["check"],
               "seeded": g["seeded"], "states": [dict(s.side) for s in arc.states], "tables": {},
               "steps": {}, "widened": {}, "by_state": {}}
        for kind in arc.tables:
            per_state = [[tables[(s, kind)]["values"].get(x) for x in index] for s in arc.states]
            rec["by_state"][kind] = per_state
            rec["tables"][kind] = constraints.worst_of([[row] for row in per_state])
            rec["steps"][kind] = sum(tables[(s, kind)]["steps"] for s in arc.states)
            rec["widened"][kind] = sum(tables[(s, kind)]["widened"] for s in arc.states)
        out.append(rec)
    return out
