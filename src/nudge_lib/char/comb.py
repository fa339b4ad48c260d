"""Combinational arcs: side states, decks, runs and tables.

A timing group with timing_type combinational, combinational_rise or combinational_fall (or none,
Liberty's default combinational) is an arc from its related_pin to the pin. Its side states are
every assignment of the other inputs that the group's `when` allows and that makes the output
depend on the related pin (the Boolean difference of the pin's function is 1). Each state has its
own sense: positive_unate where the output follows the related pin, negative_unate where it
inverts it; a non_unate arc has states of both senses.

One deck a grid point and side state (template comb_arc.sp): the related pin makes one rising and
one falling edge with the header's normalized_driver_waveform, the other inputs are static. Each
edge drives its own copy of the cell from the DC operating point. With one copy the second edge
started on the first edge's tail: NAND2xp5_ASAP7_75t_R A->Y, slew 5 ps, load 46.08 fF, had 10 mV
left on Y at the rising edge fresh and 19 mV in the 20% run of the direction check (`nudge study
ageing`), which moved cell_rise by -6.6 ps and failed the check. Delays are measured between the
header's input and output thresholds, slews between its slew thresholds times
slew_derate_from_library. The output must be at the right rail (within 10% of VDD) before and
after each edge, else the run is an error.
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass, field

from nudge_lib.char.arcs import TABLES, ArcError, _edge, edge_values, half_period, pwl
from nudge_lib.header import Header
from nudge_lib.liberty.expr import ExpressionError, evaluate, identifiers
from nudge_lib.spice.run import Job, SpiceError, render, template

COMB_TYPES = ("combinational", "combinational_rise", "combinational_fall")
TABLES_OF = {
    "combinational": TABLES,
    "combinational_rise": ("cell_rise", "rise_transition"),
    "combinational_fall": ("cell_fall", "fall_transition"),
}
T0_PS = 10.0         # the related pin's first edge starts here


@dataclass
class SideState:
    """Values of the other inputs and the sense of the output to the related pin in that state."""

    values: dict[str, int]
    sense: str                      # positive_unate or negative_unate


@dataclass
class CombArc:
    """A combinational arc of one output pin from one related pin."""

    cell: str
    pin: str
    related_pin: str
    timing_type: str
    when: str | None
    states: list[SideState]
    ports: list[str] = field(default_factory=list)
    waveform_rise: str | None = None     # the related pin's driver_waveform_rise name
    waveform_fall: str | None = None     # its driver_waveform_fall name
    tables: tuple[str, ...] = TABLES     # the table kinds written for this timing_type

    @property
    def key(self) -> str:
        return f"{self.cell}/{self.pin}/{self.related_pin}/{self.timing_type}"

    @property
    def n_states(self) -> int:
        return len(self.states)

    @property
    def timing_sense(self) -> str:
        senses = {s.sense for s in self.states}
        return senses.pop() if len(senses) == 1 else "non_unate"

    def job(self, head, slew, load, k, netlist_name, netlist_text, model_file, tag=""):
        return comb_job(head, self, slew, load, k, netlist_name, netlist_text, model_file, tag)

    def measure(self, head, job, result):
        return comb_values(head, job, result)

    def row_job(self, head, slew, loads, k, netlist_name, netlist_text, model_file, tag=""):
        return comb_row_job(head, self, slew, loads, k, netlist_name, netlist_text, model_file, tag)

    def measure_row(self, head, job, result, count):
        return comb_row_values(head, job, result, count)


def side_states(function: str, related: str, others: list[str], when: str | None = None) -> list[SideState]:
    """Every assignment of `others` that `when` allows and that makes `function` depend on `related`.

    Inputs that appear neither in the function nor in `when` are held at 0 and not enumerated.
    States come in a fixed order (inputs by name, 0 before 1), whatever the order of `others`.
    """
    names = set(identifiers(function)) | (set(identifiers(when)) if when else set())
    if when and related in identifiers(when):
        raise ArcError(f"when {when!r} names the related pin {related}")
    unknown = names - set(others) - {related}
    if unknown:
        raise ArcError(f"{', '.join(sorted(unknown))} in function {function!r}"
                       + (f" or when {when!r}" if when else "") + " is not an input of the cell")
    free = sorted(p for p in others if p in names)
    held = {p: 0 for p in others if p not in names}
    out: list[SideState] = []
    for bits in itertools.product((0, 1), repeat=len(free)):
        values = dict(zip(free, bits)) | held
        try:
            if when and not evaluate(when, values):
                continue
            f0 = evaluate(function, values | {related: 0})
            f1 = evaluate(function, values | {related: 1})
        except ExpressionError as e:
            raise ArcError(str(e)) from e
        if f0 != f1:
            out.append(SideState(dict(sorted(values.items())), "positive_unate" if f1 else "negative_unate"))
    return out


def plan_comb_arcs(cell: str, iface, ports: list[str]) -> list[CombArc]:
    """Every combinational arc of the cell, with its side states.

    A group whose related pin no side state sensitises, or whose kit timing_sense differs from the
    sense the function gives, is an ArcError naming the cell, pin and related pin.
    """
    inputs = [p.name for p in iface.groups("pin") if p.attr("direction") == "input"]
    arcs: list[CombArc] = []
    for pin in iface.groups("pin"):
        if pin.attr("direction") != "output":
            continue
        for t in pin.groups("timing"):
            ttype = t.attr("timing_type", None)
            if ttype is not None and ttype not in COMB_TYPES:
                continue
            ttype = ttype or "combinational"
            func = pin.attr("function", None)
            where = f"{cell}/{pin.name}"
            if func is None:
                raise ArcError(f"{where}: a {ttype} timing group on a pin with no function")
            for related in t.attr("related_pin").split():
                if related not in inputs:
                    raise ArcError(f"{where}: related_pin {related} is not an input of the cell")
                when = t.attr("when", None)
                others = [p for p in inputs if p != related]
                try:
                    states = side_states(func, related, others, when)
                except ArcError as e:
                    raise ArcError(f"{where} from {related}: {e}") from None
                if not states:
                    raise ArcError(f"{where} from {related}: no side state"
                                   + (f" that when {when!r} allows" if when else "")
                                   + f" makes function {func!r} depend on {related}")
                rel = iface.group("pin", related)
                arc = CombArc(cell, pin.name, related, ttype, when, states, ports,
                              rel.attr("driver_waveform_rise", None), rel.attr("driver_waveform_fall", None),
                              TABLES_OF[ttype])
                kit_sense = t.attr("timing_sense", None)
                if kit_sense is not None and kit_sense != arc.timing_sense:
                    raise ArcError(f"{where} from {related}: the kit says {kit_sense}, the function "
                                   f"{func!r} gives {arc.timing_sense}")
                arcs.append(arc)
    return arcs


def plan_latch_data_arcs(cell: str, iface, ports: list[str]) -> list[CombArc]:
    """The data-to-output arcs of a latch while it is transparent: the clock is held at the level
    its enable makes transparent, so the output follows the data from the DC operating point on."""
    from nudge_lib.char.arcs import latch_enable

    (latch,) = iface.groups("latch")
    clock, level = latch_enable(cell, latch)
    state, state_n = [a.strip() for a in latch.args[0].split(",")] if len(latch.args) == 1 else latch.args
    arcs: list[CombArc] = []
    for pin in iface.groups("pin"):
        if pin.attr("direction") != "output":
            continue
        for t in pin.groups("timing"):
            ttype = t.attr("timing_type", None) or "combinational"
            if ttype not in COMB_TYPES:
                continue
            related = t.attr("related_pin")
            where = f"{cell}/{pin.name} from {related}"
            if related == clock or related not in identifiers(latch.attr("data_in")):
                raise ArcError(f"{where}: a {ttype} arc of a latch must come from its data_in "
                               f"{latch.attr('data_in')!r}")
            out = {}
            for v in (0, 1):
                nxt = evaluate(latch.attr("data_in"), {related: v})
                out[v] = evaluate(pin.attr("function"), {state: nxt, state_n: 1 - nxt})
            if out[0] == out[1]:
                raise ArcError(f"{where}: the output does not follow {related} while transparent")
            rel = iface.group("pin", related)
            arc = CombArc(cell, pin.name, related, ttype, None,
                          [SideState({clock: level}, "positive_unate" if out[1] else "negative_unate")], ports,
                          rel.attr("driver_waveform_rise", None), rel.attr("driver_waveform_fall", None),
                          TABLES_OF[ttype])
            kit_sense = t.attr("timing_sense", None)
            if kit_sense is not None and kit_sense != arc.timing_sense:
                raise ArcError(f"{where}: the kit says {kit_sense}, the latch gives {arc.timing_sense}")
            arcs.append(arc)
    return arcs


NETS = ("in_fall", "out_fall", "in_rise", "out_rise")


def _instance_ports(arc: CombArc, related_net: str, out_net: str) -> str:
    clash = set(NETS) & set(arc.ports)
    if clash:
        raise ArcError(f"{arc.cell}: port {', '.join(sorted(clash))} clashes with a deck net name")
    nets = {arc.related_pin: related_net, arc.pin: out_net}
    return " ".join(nets.get(p, p) for p in arc.ports)


def _stimulus(head: Header, arc: CombArc, slew: float, k: int, loads: list[float]) -> tuple:
    """The related pin's sources, the side inputs and the measure values of the k-th side state,
    for a deck whose longest load is the largest of `loads`."""
    vdd = head.vdd
    state = arc.states[k]
    H = max(max(half_period(head, arc.waveform_rise, slew, c), half_period(head, arc.waveform_fall, slew, c))
            for c in loads)
    negative = state.sense == "negative_unate"
    # A negative_unate state: the rising input makes the output fall; positive_unate: rise.
    in_fall, in_rise = ("RISE", "FALL") if negative else ("FALL", "RISE")

    def related(direction: str) -> list[tuple[float, float]]:
        if direction == "RISE":
            return [(0.0, 0.0)] + _edge(head, arc.waveform_rise, slew, T0_PS, 0.0, vdd)
        return [(0.0, vdd)] + _edge(head, arc.waveform_fall, slew, T0_PS, vdd, 0.0)

    sources = [f"VINFALL in_fall 0 PWL({pwl(related(in_fall))})",
               f"VINRISE in_rise 0 PWL({pwl(related(in_rise))})"]
    sources += [f"V{p} {p} 0 {vdd * v:g}" for p, v in state.values.items()]
    th = head.thresholds

    def volts(name: str) -> str:
        return f"{vdd * th[name] / 100:.6g}"

    values = dict(
        t_edge=f"{T0_PS:.6g}", t_end=f"{T0_PS + H - 1:.6g}", in_fall=in_fall, in_rise=in_rise,
        vin_fall=volts(f"input_threshold_pct_{in_fall.lower()}"),
        vin_rise=volts(f"input_threshold_pct_{in_rise.lower()}"),
        vout_fall=volts("output_threshold_pct_fall"), vout_rise=volts("output_threshold_pct_rise"),
        vslew_lo_fall=volts("slew_lower_threshold_pct_fall"), vslew_hi_fall=volts("slew_upper_threshold_pct_fall"),
        vslew_lo_rise=volts("slew_lower_threshold_pct_rise"), vslew_hi_rise=volts("slew_upper_threshold_pct_rise"))
    head_values = dict(
        cell=arc.cell, pin=arc.pin, related_pin=arc.related_pin, timing_type=arc.timing_type,
        sense=state.sense, state=", ".join(f"{p}={v}" for p, v in state.values.items()) or "none",
        slew_ps=f"{slew:g}", temp=f"{head.temp:g}", vdd=f"{vdd:g}", sources="\n".join(sources),
        tstep="0.5", tstop=f"{T0_PS + H:.6g}")
    return values, head_values


def comb_job(head: Header, arc: CombArc, slew: float, load_ff: float, k: int,
             netlist_name: str, netlist_text: str, model_file: str, tag: str = "") -> Job:
    """The deck for one grid point and the k-th side state.

    Two copies of the cell share the static side inputs: one sees the related pin's edge that makes
    the output fall, the other the edge that makes it rise. Both start from the DC operating point,
    so neither edge is measured on a tail that has not settled.
    """
    values, head_values = _stimulus(head, arc, slew, k, [load_ff])
    deck = render("comb_arc.sp", **head_values, **values, load_ff=f"{load_ff:g}", model_file=model_file,
                  netlist=netlist_name, ports_fall=_instance_ports(arc, "in_fall", "out_fall"),
                  ports_rise=_instance_ports(arc, "in_rise", "out_rise"))
    measures = ["v_before_fall", "v_after_fall", "v_before_rise", "v_after_rise", *TABLES]
    return Job(f"{arc.key}{tag} slew={slew:g}ps load={load_ff:g}fF state={k}", deck,
               {netlist_name: netlist_text}, measures)


def comb_row_job(head: Header, arc: CombArc, slew: float, loads: list[float], k: int,
                 netlist_name: str, netlist_text: str, model_file: str, tag: str = "") -> Job:
    """One deck for every load of a grid row at one slew and the k-th side state: a pair of
    copies a load (as in comb_job), all driven by the same related-pin sources. One process a row
    saves the start-up and the netlist parse of each point (architecture section 9)."""
    values, head_values = _stimulus(head, arc, slew, k, loads)
    block = template("comb_row.meas")
    loads_block = "\n".join(block.substitute(
        **values, i=i, load_ff=f"{c:g}", pin=arc.pin, cell=arc.cell,
        ports_fall=_instance_ports(arc, "in_fall", f"out_fall_{i}"),
        ports_rise=_instance_ports(arc, "in_rise", f"out_rise_{i}")).rstrip("\n") for i, c in enumerate(loads))
    deck = render("comb_row.sp", **head_values, loads=", ".join(f"{c:g}" for c in loads), model_file=model_file,
                  netlist=netlist_name, loads_block=loads_block)
    measures = [f"{m}_{i}" for i in range(len(loads))
                for m in ("v_before_fall", "v_after_fall", "v_before_rise", "v_after_rise", *TABLES)]
    return Job(f"{arc.key}{tag} slew={slew:g}ps loads={','.join(f'{c:g}' for c in loads)}fF state={k}", deck,
               {netlist_name: netlist_text}, measures)


def comb_row_values(head: Header, job: Job, result: dict, count: int) -> list[dict[str, float]]:
    """Table values of each load of a row deck, in load order, by the rule of comb_values."""
    m = result["measures"]
    out = []
    for i in range(count):
        mine = {name[: -len(f"_{i}")]: v for name, v in m.items() if name.endswith(f"_{i}")
                and name[: -len(f"_{i}")] in ("v_before_fall", "v_after_fall", "v_before_rise",
                                              "v_after_rise", *TABLES)}
        out.append(edge_values(head, job, {"measures": mine}))
    return out


def comb_values(head: Header, job: Job, result: dict) -> dict[str, float]:
    """Table values in ps from one run; the output must be at the right rail around each edge
    (the same rule and measures as a clock-edge run)."""
    return edge_values(head, job, result)