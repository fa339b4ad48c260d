"""Input pin capacitance: the charge into the pin over a full swing, rise and fall, over VDD.

The pin is driven with the header's normalized_driver_waveform at CAP_SLEW; every other input
holds a side state (0 unless given). A warm-up rise and fall come first and the second rise and
fall are measured, because the first edge after the DC operating point carries extra charge
(DFFHQNx3 D 0.012 fF, 2.2%, on its first rise only). The charge is integrated over a window long
enough for the cell's internal nodes to settle. Results are in farads; the Liberty writer
converts them.
"""
from __future__ import annotations

from nudge_lib.char.arcs import pwl
from nudge_lib.header import Header
from nudge_lib.spice.run import Job, render

CAP_SLEW = 20.0      # ps, a kit template index value
WINDOW = 400.0       # ps of integration after each edge starts


def cap_job(head: Header, cell: str, ports: list[str], pin: str, inputs: list[str],
            side: dict[str, int], waveform: str | None, netlist_name: str, netlist_text: str,
            model_file: str) -> Job:
    vdd = head.vdd
    times, levels = head.driver_times(waveform, CAP_SLEW)
    r0, f0 = 50.0 + 2 * WINDOW, 50.0 + 3 * WINDOW
    pts = [(0.0, 0.0)]
    for start in (50.0, r0):
        pts += [(start + t, vdd * lv) for t, lv in zip(times, levels)]
        pts += [(start + WINDOW + t, vdd * (1 - lv)) for t, lv in zip(times, levels)]
    sources = [f"VPIN {pin} 0 PWL({pwl(pts)})"]
    for other in inputs:
        if other != pin:
            sources.append(f"V{other} {other} 0 {vdd * side.get(other, 0):g}")
    deck = render("pin_cap.sp", cell=cell, pin=pin, model_file=model_file, netlist=netlist_name,
                  temp=f"{head.temp:g}", vdd=f"{vdd:g}", sources="\n".join(sources),
                  ports=" ".join(ports), tstep="0.5", tstop=f"{f0 + WINDOW:g}",
                  r0=f"{r0:g}", r1=f"{r0 + WINDOW:g}", f0=f"{f0:g}", f1=f"{f0 + WINDOW:g}")
    return Job(f"{cell}/{pin} capacitance", deck, {netlist_name: netlist_text}, ["q_rise", "q_fall"])


def cap_values(head: Header, result: dict) -> tuple[float, float]:
    """(rise, fall) capacitance in farads. The source's current is negative while it charges the pin."""
    m = result["measures"]
    return -m["q_rise"] / head.vdd, m["q_fall"] / head.vdd
