"""R3 and R5 of one NMOS by a DC sweep of that device alone (its model card, l and nfin), at the
corner's voltage and temperature, Vgs = VDD.

R3 = dVds/dId as Vds -> 0: the least-squares slope of Vds against Id over 0 to 20 mV.
R5 = VDD / Id(Vds = VDD).
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from nudge_lib.spice.run import Job, render

TRIODE_MAX_V = 0.020     # V, the top of the least-squares fit for R3
SWEEP_STEP_V = 0.001     # V
FAMILY_OUT_STEP_V = 0.002    # V, output steps of the ramp model's I-V family
FAMILY_GATE_STEP_V = 0.01    # V, its gate steps


@dataclass
class Resistances:
    device: str
    r3: float            # ohm
    r5: float            # ohm

    @property
    def x(self) -> float:
        return self.r3 / self.r5


def sweep_job(device: str, model: str, l: str, nfin: str, vdd: float, temp: float, model_file: str) -> Job:
    deck = render("dc_sweep.sp", device=device, model=model, l=l, nfin=nfin, vdd=f"{vdd:g}",
                  temp=f"{temp:g}", model_file=model_file, vstep=f"{SWEEP_STEP_V:g}")
    return Job(f"dc sweep {device} {model} l={l} nfin={nfin}", deck, {}, [], data_file="sweep.txt")


def op_job(device: str, model: str, l: str, nfin: str, vdd: float, temp: float, model_file: str,
           vd1: float = 0.005, vd2: float = 0.015) -> Job:
    deck = render("dc_op.sp", device=device, model=model, l=l, nfin=nfin, vdd=f"{vdd:g}",
                  temp=f"{temp:g}", model_file=model_file, vd1=f"{vd1:g}", vd2=f"{vd2:g}")
    return Job(f"dc op {device} {model} l={l} nfin={nfin}", deck, {}, ["id1", "id2", "id5"])


def resistances(device: str, sweep_text: str, vdd: float) -> Resistances:
    """R3 and R5 from the sweep's wrdata text (columns: Vds, Id)."""
    rows = [ln.split() for ln in sweep_text.splitlines() if ln.strip()]
    try:
        data = np.array([[float(a), float(b)] for a, b in rows])
    except ValueError as e:
        raise ValueError(f"{device}: unreadable DC sweep data") from e
    v, i = data[:, 0], data[:, 1]
    low = v <= TRIODE_MAX_V + 1e-12
    if low.sum() < 3:
        raise ValueError(f"{device}: fewer than 3 sweep points below {TRIODE_MAX_V * 1e3:g} mV")
    r3 = float(np.polyfit(i[low], v[low], 1)[0])
    top = np.argmin(abs(v - vdd))
    if abs(v[top] - vdd) > 1e-6:
        raise ValueError(f"{device}: the sweep does not reach VDD = {vdd} V")
    r5 = float(vdd / i[top])
    if not (r3 > 0 and r5 > 0):
        raise ValueError(f"{device}: R3 = {r3} ohm, R5 = {r5} ohm: not a conducting NMOS")
    return Resistances(device, r3, r5)


def network_job(cell: str, output: str, flat, drivers, vdd: float, temp: float, model_file: str,
                ground: str = "VSS", series: dict[str, float] | None = None, tag: str = "",
                gates: dict[str, float] | None = None, swept: str | None = None) -> Job:
    """A DC sweep of the output's whole pull-down network (the drivers as connected in the cell):
    gates at VDD, the output net swept from 0 to VDD, the ground net at 0. series: ohms per driver
    name, a resistor on the driver's chosen terminal, as the emulation netlist has it.

    With `swept` (a port), the devices that port drives take its gate voltage from a second sweep
    from 0 to VDD (the I-V family of the ramp model, template dc_network_gate.sp); `gates` gives
    other ports a fixed voltage (a side input at 0 turns its devices off)."""
    out_net, gnd_net = flat.net(output), flat.net(ground)
    names: dict[str, str] = {out_net: "out", gnd_net: "0"}

    def node(n: str) -> str:
        net = flat.net(n)
        if net not in names:
            names[net] = f"n{len(names) - 1}"
        return names[net]

    by_name = {d.name.lower(): d for d in flat.devices}
    ports = {flat.net(p): p for p in flat.ports}
    fixed: list[str] = []

    def gate_node(n: str) -> str:
        port = ports.get(flat.net(n))
        if port is not None and port == swept:
            return "gs"
        if port is not None and gates and port in gates:
            node = f"g_{port}"
            if not any(f.startswith(f"V{node} ") for f in fixed):
                fixed.append(f"V{node} {node} 0 {gates[port]:g}")
            return node
        return "g"

    lines = []
    for drv in drivers:
        d = by_name[drv.name.lower()]
        name = d.name if d.name.upper().startswith("N") else "N" + d.name
        dn, sn = node(d.drain), node(d.source)
        ohm = (series or {}).get(drv.name)
        if ohm:
            moved = f"{name}_hci"
            if drv.terminal == "d":
                lines.append(f"R{moved} {moved} {dn} {ohm!r}")
                dn = moved
            else:
                lines.append(f"R{moved} {moved} {sn} {ohm!r}")
                sn = moved
        lines.append(f"{name} {dn} {gate_node(d.gate)} {sn} 0 {d.model} l={d.l!r} nfin={d.nfin}")
    if swept is None:
        deck = render("dc_network.sp", cell=cell, output=output, ndev=len(drivers), vdd=f"{vdd:g}",
                      temp=f"{temp:g}", model_file=model_file, devices="\n".join(lines),
                      vstep=f"{SWEEP_STEP_V:g}", fixed="\n".join(fixed))
        return Job(f"dc sweep {cell} {output} pull-down network{tag}", deck, {}, [], data_file="sweep.txt")
    deck = render("dc_network_gate.sp", cell=cell, output=output, swept=swept, ndev=len(drivers),
                  vdd=f"{vdd:g}", temp=f"{temp:g}", model_file=model_file, devices="\n".join(lines),
                  vstep=f"{FAMILY_OUT_STEP_V:g}", gstep=f"{FAMILY_GATE_STEP_V:g}", fixed="\n".join(fixed))
    return Job(f"dc sweep {cell} {output} pull-down network, {swept} swept{tag}", deck, {}, [],
               data_file="family.txt")
