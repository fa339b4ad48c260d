"""Input pin capacitance, measured in every side state of the other inputs.

Each deck holds two copies of the cell. One pin is driven by an ideal source with the header's
normalized_driver_waveform at CAP_SLEW, and its charge over a full swing over VDD is the
full-swing capacitance. The other is driven by a real INVx1 whose input gets the same waveform,
and the charge into the pin while the INVx1 moves from its input's to its output's delay
threshold, over the pin's voltage change in that window, is the window capacitance: the lumped
load that gives the INVx1 the same delay. A warm-up rise and fall come first and the second rise
and fall are measured, because the first edge after the DC operating point carries extra charge
(DFFHQNx3 D 0.012 fF, 2.2%, on its first rise only). Results are in farads; the Liberty writer
converts them.
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass

from nudge_lib import header as hdr
from nudge_lib import kit
from nudge_lib.char.arcs import pwl
from nudge_lib.header import Header
from nudge_lib.spice.run import Job, SpiceError, render

CAP_SLEW = 20.0      # ps, a kit template index value
WINDOW = 400.0       # ps of integration after each edge starts
DRIVER = "INVx1_ASAP7_75t_R"
DRIVER_NETLIST = "driver.sp"
BASES = ("window", "full")
# The window charge times a driving stage: OpenSTA against transistor playback of a chain of
# the written cells (capacitance study, reports/capacitance-tt.md).
WRITTEN_BASIS = "window"
MATCH_PCT = 1.0      # delay into the written lumped load against delay into the pin


class CapError(ValueError):
    """A capacitance record or measure that cannot give a value."""


def side_states(pin: str, inputs: list[str]) -> list[dict[str, int]]:
    """Every combination of the other inputs, the first input the slowest to change."""
    others = [p for p in inputs if p != pin]
    return [dict(zip(others, values)) for values in itertools.product((0, 1), repeat=len(others))]


def _nets(ports: list[str], pin: str, inputs: list[str], suffix: str) -> str:
    """Instance ports of one copy: its pin and outputs on nets of its own, the side inputs and
    supplies shared."""
    own = {pin: f"pin_{suffix}"}
    for p in ports:
        if p not in inputs and p not in ("VDD", "VSS"):
            own[p] = f"{p}_{suffix}"
    return " ".join(own.get(p, p) for p in ports)


EDGES = (50.0 + 2 * WINDOW, 50.0 + 3 * WINDOW)      # the measured rise and fall of the pin


def driver_pwl(head: Header) -> str:
    """The driver's input: it falls to raise the pin, with the driver waveforms of its own input
    pin at CAP_SLEW, a warm-up fall and rise first."""
    pin = hdr.cell_interface(head.corner, DRIVER).group("pin", "A")
    rise = head.driver_times(pin.attr("driver_waveform_rise", None), CAP_SLEW)
    fall = head.driver_times(pin.attr("driver_waveform_fall", None), CAP_SLEW)
    points = [(0.0, head.vdd)]
    for start in (50.0, EDGES[0]):
        points += [(start + t, head.vdd * (1 - lv)) for t, lv in zip(*fall)]
        points += [(start + WINDOW + t, head.vdd * lv) for t, lv in zip(*rise)]
    return pwl(points)


def cap_job(head: Header, cell: str, ports: list[str], pin: str, inputs: list[str],
            side: dict[str, int], waveform: str | None, netlist_name: str, netlist_text: str,
            model_file: str) -> Job:
    vdd = head.vdd
    th = head.thresholds
    times, levels = head.driver_times(waveform, CAP_SLEW)
    r0, f0 = EDGES
    pin_pts = [(0.0, 0.0)]
    for start in (50.0, r0):
        pin_pts += [(start + t, vdd * lv) for t, lv in zip(times, levels)]
        pin_pts += [(start + WINDOW + t, vdd * (1 - lv)) for t, lv in zip(times, levels)]
    sources = [f"VPIN pin_full 0 PWL({pwl(pin_pts)})", f"VDRIVER driver_in 0 PWL({driver_pwl(head)})"]
    for other in inputs:
        if other != pin:
            sources.append(f"V{other} {other} 0 {vdd * side.get(other, 0):g}")
    driver_ports = " ".join({"A": "driver_in", "Y": "driver_out"}.get(p, p) for p in kit.cell_ports(DRIVER))
    files = {netlist_name: netlist_text}
    if cell != DRIVER:
        files[DRIVER_NETLIST] = kit.cell_netlist(DRIVER)

    def volts(name: str) -> str:
        return f"{vdd * th[name] / 100:.6g}"

    deck = render("pin_cap.sp", cell=cell, pin=pin, driver=DRIVER, model_file=model_file,
                  netlist=netlist_name,
                  driver_include=f'.include "{DRIVER_NETLIST}"' if cell != DRIVER else "",
                  state=", ".join(f"{p}={v}" for p, v in side.items()) or "none",
                  temp=f"{head.temp:g}", vdd=f"{vdd:g}", sources="\n".join(sources),
                  ports_full=_nets(ports, pin, inputs, "full"),
                  ports_window=_nets(ports, pin, inputs, "window"), driver_ports=driver_ports,
                  tstep="0.5", tstop=f"{f0 + WINDOW:g}",
                  r0=f"{r0:g}", r1=f"{r0 + WINDOW:g}", f0=f"{f0:g}", f1=f"{f0 + WINDOW:g}",
                  vin_fall=volts("input_threshold_pct_fall"), vin_rise=volts("input_threshold_pct_rise"),
                  vout_rise=volts("output_threshold_pct_rise"), vout_fall=volts("output_threshold_pct_fall"))
    state = ",".join(f"{p}={v}" for p, v in side.items())
    return Job(f"{cell}/{pin} capacitance" + (f" [{state}]" if state else ""), deck, files, list(CAP_MEASURES))


CAP_MEASURES = ("q_rise", "q_fall",
                "t_rise_from", "t_rise_to", "v_rise_from", "v_rise_to", "q_window_rise",
                "t_fall_from", "t_fall_to", "v_fall_from", "v_fall_to", "q_window_fall")


def cap_values(head: Header, result: dict) -> dict[str, tuple[float, float]]:
    """{"full": (rise, fall), "window": (rise, fall)} in farads, and the driver's delay on each
    edge in seconds ("delay"). The ideal source's current is negative while it charges the pin;
    the probe's is positive. A window of no length or no voltage change is a CapError."""
    m = result["measures"]
    full = (-m["q_rise"] / head.vdd, m["q_fall"] / head.vdd)
    window, delay = [], []
    for edge in ("rise", "fall"):
        span = m[f"t_{edge}_to"] - m[f"t_{edge}_from"]
        swing = m[f"v_{edge}_to"] - m[f"v_{edge}_from"]
        if span <= 0 or abs(swing) < 0.05 * head.vdd:
            raise CapError(f"{result.get('name', 'capacitance')}: the {edge} window spans {span:g} s "
                           f"and {swing:g} V")
        window.append(m[f"q_window_{edge}"] / swing)
        delay.append(span)
    for basis, values in (("full", full), ("window", window)):
        if min(values) <= 0:
            raise CapError(f"{result.get('name', 'capacitance')}: {basis} capacitance {values} not positive")
    return {"full": full, "window": tuple(window), "delay": tuple(delay)}


@dataclass(frozen=True)
class PinCap:
    """The written capacitance of one pin, farads: the largest over the side states, and the range."""

    rise: float
    fall: float
    rise_range: tuple[float, float]
    fall_range: tuple[float, float]
    rise_state: dict
    fall_state: dict
    delays: tuple[float | None, float | None] = (None, None)   # the driver's, into those states


def written(record: dict, basis: str = WRITTEN_BASIS) -> PinCap:
    """A pin's record {"states": [{"side", "full", "window"}]} as written on one basis."""
    if basis not in BASES:
        raise CapError(f"unknown capacitance basis {basis!r}")
    states = record.get("states") if isinstance(record, dict) else None
    if not states:
        raise CapError("no side state measured")
    try:
        rises = [float(s[basis][0]) for s in states]
        falls = [float(s[basis][1]) for s in states]
    except (KeyError, IndexError, TypeError, ValueError) as exc:
        raise CapError(f"capacitance record does not read: {exc}") from None
    if min(rises + falls) <= 0:
        raise CapError(f"{basis} capacitance not positive: {rises} {falls}")
    r, f = rises.index(max(rises)), falls.index(max(falls))
    delays = (states[r].get("delay", [None, None])[0], states[f].get("delay", [None, None])[1])
    return PinCap(rises[r], falls[f], (min(rises), max(rises)), (min(falls), max(falls)),
                  dict(states[r]["side"]), dict(states[f]["side"]), delays)


def match_job(head: Header, cell: str, pin: str, cap: PinCap, model_file: str) -> Job:
    """The driver into lumped loads of the written rise and fall capacitance, timed as in the
    window deck: the delay-matched run that the window charge must reproduce."""
    vdd = head.vdd
    th = head.thresholds
    r0, f0 = EDGES

    def volts(name: str) -> str:
        return f"{vdd * th[name] / 100:.6g}"

    def ports(out: str) -> str:
        return " ".join({"A": "driver_in", "Y": out}.get(p, p) for p in kit.cell_ports(DRIVER))

    deck = render("cap_match.sp", cell=cell, pin=pin, driver=DRIVER, model_file=model_file,
                  netlist=DRIVER_NETLIST, temp=f"{head.temp:g}", vdd=f"{vdd:g}",
                  driver_pwl=driver_pwl(head), ports_rise=ports("load_rise"), ports_fall=ports("load_fall"),
                  c_rise=f"{cap.rise * 1e15:.6g}", c_fall=f"{cap.fall * 1e15:.6g}",
                  tstep="0.5", tstop=f"{f0 + WINDOW:g}", r0=f"{r0:g}", f0=f"{f0:g}",
                  vin_fall=volts("input_threshold_pct_fall"), vin_rise=volts("input_threshold_pct_rise"),
                  vout_rise=volts("output_threshold_pct_rise"), vout_fall=volts("output_threshold_pct_fall"))
    return Job(f"{cell}/{pin} capacitance, delay-matched run", deck,
               {DRIVER_NETLIST: kit.cell_netlist(DRIVER)}, ["delay_rise", "delay_fall"])


def match_misses(cap: PinCap, result: dict, pct: float = MATCH_PCT) -> list[str]:
    """Edges whose delay into the lumped load differs from the driver's delay into the pin, in
    the side state that gave the load, by more than pct."""
    m = result["measures"]
    misses = []
    for edge, into_pin, lumped, c in (("rise", cap.delays[0], m["delay_rise"], cap.rise),
                                      ("fall", cap.delays[1], m["delay_fall"], cap.fall)):
        if into_pin is None or not into_pin > 0 or not lumped > 0:
            raise CapError(f"delay-matched run: {edge} delays {into_pin!r} and {lumped!r} s")
        error = 100.0 * (lumped - into_pin) / into_pin
        if abs(error) > pct:
            misses.append(f"{edge}: {c * 1e15:.4f} fF gives {lumped * 1e12:.3f} ps against "
                          f"{into_pin * 1e12:.3f} ps into the pin ({error:+.2f}%)")
    return misses


def pin_record(states: list[dict], results: list[dict], head: Header) -> dict:
    """The record of one pin from its side states and their runs."""
    out = []
    for side, res in zip(states, results):
        if isinstance(res, SpiceError):
            raise res
        values = cap_values(head, res)
        out.append({"side": dict(side), "full": list(values["full"]), "window": list(values["window"]),
                    "delay": list(values["delay"])})
    return {"states": out}


def summary(pin: str, record: dict) -> str:
    """One line on a pin: the written value on each basis and the states that gave it."""
    parts = []
    for basis in BASES:
        cap = written(record, basis)
        parts.append(f"{basis} rise {cap.rise * 1e15:.4f} fF ({cap.rise_range[0] * 1e15:.4f} to "
                     f"{cap.rise_range[1] * 1e15:.4f}), fall {cap.fall * 1e15:.4f} fF "
                     f"({cap.fall_range[0] * 1e15:.4f} to {cap.fall_range[1] * 1e15:.4f})")
    states = len(record["states"])
    return (f"- {pin} capacitance over {states} side state{'s' if states > 1 else ''}, written on the "
            f"{WRITTEN_BASIS} basis: " + "; ".join(parts) + ".")
