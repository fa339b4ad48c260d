"""Clock-edge arcs of flip-flops and latches: decks, runs and tables.

One deck a grid point and side state: three clock edges with the header's
normalized_driver_waveform; the first sets the state, the second makes the output fall and the third
makes it rise. A latch's edges are its opening edges, and its data moves while it is closed. Delays
are measured between the header's input and output thresholds, slews between
its slew thresholds times slew_derate_from_library. The output must take the new value (within 10%
of its rail after the edge, at the other rail before it), else the run is an error.
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass, field

import numpy as np

from nudge_lib.liberty.expr import evaluate, identifiers
from nudge_lib.header import Header
from nudge_lib.spice.run import Job, SpiceError, render

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
DATA_SLEW = 10.0       # ps, the slew of the data inputs (they switch far from the clock edges)
SETTLE_PS = 300.0      # ps added to each half period beyond the clock edge itself
SETTLE_PS_PER_FF = 15.0
EDGE_TMAX_PS = 5.0     # largest time step of a clock-edge deck, that of the constraint decks


@dataclass
class EdgeArc:
    """A rising_edge or falling_edge arc of a flip-flop output."""

    cell: str
    pin: str
    related_pin: str
    timing_type: str
    when: str | None
    fall_states: list[dict[str, int]]    # side-input values that make the output fall at the edge
    rise_states: list[dict[str, int]]
    ports: list[str] = field(default_factory=list)
    waveform: str | None = None          # the related pin's driver_waveform_rise name

    tables = TABLES

    @property
    def key(self) -> str:
        return f"{self.cell}/{self.pin}/{self.related_pin}/{self.timing_type}"

    @property
    def n_states(self) -> int:
        return max(len(self.fall_states), len(self.rise_states))

    def job(self, head, slew, load, k, netlist_name, netlist_text, model_file, tag=""):
        return edge_job(head, self, slew, load, k, netlist_name, netlist_text, model_file, tag)

    def measure(self, head, job, result):
        return edge_values(head, job, result)


class ArcError(ValueError):
    """An arc the characteriser cannot plan."""


def latch_enable(cell: str, latch) -> tuple[str, int]:
    """The clock pin of a latch group and the level at which the latch is transparent, read from
    its enable (DHLx2: CLK, 1; DLLx1: !CLK, 0)."""
    enable = latch.attr("enable", None)
    names = identifiers(enable) if enable else []
    if len(names) != 1:
        raise ArcError(f"{cell}: latch enable {enable!r} must name exactly one pin")
    level = evaluate(enable, {names[0]: 1})
    if evaluate(enable, {names[0]: 0}) == level:
        raise ArcError(f"{cell}: latch enable {enable!r} does not depend on {names[0]}")
    return names[0], level


def plan_edge_arcs(cell: str, iface, ports: list[str]) -> list[EdgeArc]:
    """Every rising_edge/falling_edge arc of a cell with one ff or one latch group, with its side
    states.

    Side states are every assignment of the data inputs that the arc's `when` allows; the next
    state (ff next_state, latch data_in) decides whether the output falls or rises at the edge.
    A latch's edge arc is its opening edge, which must be the edge the kit's timing_type names.
    """
    ffs, latches = list(iface.groups("ff")), list(iface.groups("latch"))
    if len(ffs) + len(latches) != 1:
        raise ArcError(f"{cell}: edge arcs need exactly one ff or latch group, found {len(ffs)} ff "
                       f"and {len(latches)} latch")
    store = (ffs + latches)[0]
    state, state_n = [a.strip() for a in store.args[0].split(",")] if len(store.args) == 1 else store.args
    if store.attr("clear", None) or store.attr("preset", None):
        raise ArcError(f"{cell}: {store.type} with clear or preset is not planned yet")
    if ffs:
        next_state, clocks, opening = store.attr("next_state"), identifiers(store.attr("clocked_on")), None
    else:
        next_state = store.attr("data_in")
        clock, level = latch_enable(cell, store)
        clocks, opening = [clock], "rising_edge" if level else "falling_edge"
    inputs = [p.args[0] for p in iface.groups("pin") if p.attr("direction") == "input"]
    data = [p for p in inputs if p not in clocks]
    arcs: list[EdgeArc] = []
    for pin in iface.groups("pin"):
        if pin.attr("direction") != "output":
            continue
        func = pin.attr("function")
        for t in pin.groups("timing"):
            ttype = t.attr("timing_type")
            if ttype not in ("rising_edge", "falling_edge"):
                continue
            if opening and ttype != opening:
                raise ArcError(f"{cell}/{pin.args[0]}: the kit's {ttype} arc cannot open a latch with "
                               f"enable {store.attr('enable')!r}, which opens on its {opening}")
            related = t.attr("related_pin")
            when = t.attr("when", None)
            fall, rise = [], []
            for bits in itertools.product((0, 1), repeat=len(data)):
                values = dict(zip(data, bits))
                if when and not evaluate(when, values):
                    continue
                nxt = evaluate(next_state, values)
                out = evaluate(func, {state: nxt, state_n: 1 - nxt})
                (rise if out else fall).append(values)
            if not fall or not rise:
                raise ArcError(f"{cell}/{pin.args[0]}: no side state makes the output both fall and rise")
            related_pin = iface.group("pin", related)
            arcs.append(EdgeArc(cell, pin.args[0], related, ttype, when, fall, rise, ports,
                                related_pin.attr("driver_waveform_rise", None)))
    return arcs


def pwl(points: list[tuple[float, float]]) -> str:
    """PWL source text, times in ps with fixed decimals (a rounding to significant digits would
    merge the close points of a fast edge late in a long deck). Times must increase."""
    for (t0, _), (t1, _) in zip(points, points[1:]):
        if not t1 > t0:
            raise ValueError(f"PWL times do not increase: {t0} ps then {t1} ps")
    return " ".join(f"{t:.4f}p {v:.6g}" for t, v in points)


def _edge(head: Header, name: str | None, slew: float, t0: float, v0: float, v1: float):
    times, levels = head.driver_times(name, slew)
    return [(t0 + t, v0 + (v1 - v0) * lv) for t, lv in zip(times, levels)]


def half_period(head: Header, name, slew: float, load_ff: float) -> float:
    times, _ = head.driver_times(name, slew)
    return float(times[-1]) + SETTLE_PS + SETTLE_PS_PER_FF * load_ff


def edge_job(head: Header, arc: EdgeArc, slew: float, load_ff: float, k: int,
             netlist_name: str, netlist_text: str, model_file: str, tag: str = "") -> Job:
    """The deck for one grid point and the k-th pair of side states."""
    vdd = head.vdd
    fall_state = arc.fall_states[k % len(arc.fall_states)]
    rise_state = arc.rise_states[k % len(arc.rise_states)]
    H = half_period(head, arc.waveform, slew, load_ff)
    rising = arc.timing_type == "rising_edge"
    lo, hi = (0.0, vdd) if rising else (vdd, 0.0)
    t0 = 10.0
    edges = [t0, t0 + 2 * H, t0 + 4 * H]            # the active edges
    clk: list[tuple[float, float]] = [(0.0, lo)]
    for t in edges:
        clk += _edge(head, arc.waveform, slew, t, lo, hi)
        clk += _edge(head, arc.waveform, slew, t + H, hi, lo)
    sources = [f"V{arc.related_pin} {arc.related_pin} 0 PWL({pwl(clk)})"]
    # Data: the rise state before edge 0, the fall state before edge 1, the rise state before edge 2,
    # each set in the middle of the inactive phase.
    states = [rise_state, fall_state, rise_state]
    data_pins = sorted(set(fall_state) | set(rise_state))
    for p in data_pins:
        pts = [(0.0, vdd * states[0][p])]
        for e in range(1, 3):
            t = edges[e] - 0.5 * H
            pts += [(t, vdd * states[e - 1][p]), (t + DATA_SLEW / 0.8, vdd * states[e][p])]
        sources.append(f"V{p} {p} 0 PWL({pwl(pts)})")
    th = head.thresholds
    deck = render(
        "flop_edge.sp",
        cell=arc.cell, pin=arc.pin, related_pin=arc.related_pin, timing_type=arc.timing_type,
        slew_ps=f"{slew:g}", load_ff=f"{load_ff:g}", model_file=model_file, netlist=netlist_name,
        temp=f"{head.temp:g}", vdd=f"{vdd:g}", sources="\n".join(sources),
        ports=" ".join(arc.ports), tstep="0.5", tstop=f"{edges[2] + H:.6g}", tmax=f"{EDGE_TMAX_PS:g}",
        t_fall=f"{edges[1]:.6g}", t_fall_end=f"{edges[1] + H - 1:.6g}",
        t_rise=f"{edges[2]:.6g}", t_rise_end=f"{edges[2] + H - 1:.6g}",
        vin_edge=f"{vdd * (th['input_threshold_pct_rise'] if rising else th['input_threshold_pct_fall']) / 100:.6g}",
        clk_edge="RISE" if rising else "FALL",
        vout_fall=f"{vdd * th['output_threshold_pct_fall'] / 100:.6g}",
        vout_rise=f"{vdd * th['output_threshold_pct_rise'] / 100:.6g}",
        vslew_lo_fall=f"{vdd * th['slew_lower_threshold_pct_fall'] / 100:.6g}",
        vslew_hi_fall=f"{vdd * th['slew_upper_threshold_pct_fall'] / 100:.6g}",
        vslew_lo_rise=f"{vdd * th['slew_lower_threshold_pct_rise'] / 100:.6g}",
        vslew_hi_rise=f"{vdd * th['slew_upper_threshold_pct_rise'] / 100:.6g}",
    )
    measures = ["v_before_fall", "v_after_fall", "v_before_rise", "v_after_rise", *TABLES]
    return Job(f"{arc.key}{tag} slew={slew:g}ps load={load_ff:g}fF state={k}", deck,
               {netlist_name: netlist_text}, measures)


def edge_values(head: Header, job: Job, result: dict) -> dict[str, float]:
    """Table values in ps from one run; the output must take the new value."""
    m = result["measures"]
    vdd = head.vdd
    checks = {"v_before_fall": vdd, "v_after_fall": 0.0, "v_before_rise": 0.0, "v_after_rise": vdd}
    for name, rail in checks.items():
        if abs(m[name] - rail) > 0.1 * vdd:
            raise SpiceError(f"{job.name}: output at {m[name]:.3f} V where {name} expects {rail:g} V "
                             f"(the output did not take the new value)", job.deck)
    ps = 1e12
    return {
        "cell_fall": m["cell_fall"] * ps,
        "cell_rise": m["cell_rise"] * ps,
        "fall_transition": m["fall_transition"] * ps * head.slew_derate,
        "rise_transition": m["rise_transition"] * ps * head.slew_derate,
    }


def slowest(values_per_state: list[dict[str, float]]) -> dict[str, float]:
    """The slowest side state's value of each table (delays and their slews from the same state).

    A delay table takes the state with the largest delay; its transition table takes the slew of
    that same state.
    """
    if not values_per_state:
        raise ValueError("no side state to pick from")
    out: dict[str, float] = {}
    for delay, slew in (("cell_fall", "fall_transition"), ("cell_rise", "rise_transition")):
        # an arc of one edge (a clock gate's combinational_fall) has no values of the other
        if not any(delay in v for v in values_per_state):
            continue
        worst = max(values_per_state, key=lambda v: v[delay])
        out[delay] = worst[delay]
        out[slew] = worst[slew]
    return out


def grid_tables(head, arc, idx1, idx2, runner, netlist_name, netlist_text, model_file, tag=""):
    """Run every grid point and side state; tables of the slowest side state."""
    points = [(s, c) for s in idx1 for c in idx2]
    vals = point_values(head, arc, points, runner, netlist_name, netlist_text, model_file,
                        f"{tag} grid {len(idx1)}x{len(idx2)}", rows=True)
    return {t: np.array([v[t] for v in vals]).reshape(len(idx1), len(idx2)) for t in arc.tables}


def point_values(head, arc, points, runner, netlist_name, netlist_text, model_file, tag="", rows=False):
    """Simulated values (slowest side state) at (slew, load) points.

    `arc` is any arc with the protocol of EdgeArc: tables, n_states, job(...), measure(...). With
    rows, an arc that also has row_job and measure_row runs the points of each slew in one deck a
    side state.
    """
    jobs, owner = [], []
    if rows and hasattr(arc, "row_job"):
        by_slew: dict[float, list[int]] = {}
        for n, (s, c) in enumerate(points):
            by_slew.setdefault(s, []).append(n)
        for s, members in by_slew.items():
            loads = sorted({points[n][1] for n in members})
            for k in range(arc.n_states):
                jobs.append(arc.row_job(head, s, loads, k, netlist_name, netlist_text, model_file, tag))
                owner.append([(n, loads.index(points[n][1])) for n in members])
    else:
        for n, (s, c) in enumerate(points):
            for k in range(arc.n_states):
                jobs.append(arc.job(head, s, c, k, netlist_name, netlist_text, model_file, tag))
                owner.append(None)
    results = runner.run(jobs, progress=f"{arc.key}{tag} {len(points)} points")
    per: dict[int, list] = {}
    for n, (job, res, members) in enumerate(zip(jobs, results, owner)):
        if members is None:
            per.setdefault(n // arc.n_states, []).append(arc.measure(head, job, res))
            continue
        values = arc.measure_row(head, job, res, 1 + max(i for _, i in members))
        for point, i in members:
            per.setdefault(point, []).append(values[i])
    return [slowest(per[n]) for n in range(len(points))]
