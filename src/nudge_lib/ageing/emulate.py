"""Emulation netlist: hot-carrier wear as a series resistor on the channel.

After the hot-carrier delay paper, section "Model for Circuit Degradation":
wear raises the triode resistance R3 of each NMOS that pulls an output down.
The emulation puts a resistor of level * R3 (level = dR3/R3) in series with
that device's channel, on the terminal towards the output. It is an
emulation, not a measured aged device. Only the output-driving NMOS get one.
"""

from __future__ import annotations

import math
import numbers
from typing import Mapping, Sequence

from nudge_lib import kit
from nudge_lib.ageing.devices import Driver


class EmulationError(Exception):
    """A level, R3 or driver the emulation netlist cannot be written with."""


def _value(ohm: float) -> str:
    """Ohms as SPICE text that reads back to the same float."""
    return repr(float(ohm))


def _drivers_by_device(
    output_drivers: Mapping[str, Sequence[Driver]],
) -> dict[str, tuple[Driver, list[str]]]:
    """Drivers keyed by case-folded device name, with the outputs each drives."""
    found: dict[str, tuple[Driver, list[str]]] = {}
    for output, drivers in output_drivers.items():
        for drv in drivers:
            if drv.terminal not in ("d", "s"):
                raise EmulationError(f"{drv.name}: terminal {drv.terminal!r} is not 'd' or 's'")
            key = drv.name.lower()
            if key in found:
                prev, outs = found[key]
                if (prev.terminal, prev.node.lower()) != (drv.terminal, drv.node.lower()):
                    raise EmulationError(
                        f"{drv.name} drives {outs[0]} on {prev.terminal} and "
                        f"{output} on {drv.terminal}; one resistor cannot serve both"
                    )
                outs.append(output)
            else:
                found[key] = (drv, [output])
    return found


def emulation_netlist(
    cell: str,
    output_drivers: Mapping[str, Sequence[Driver]],
    r3_ohm: Mapping[str, float],
    level: float,
    netlist_text: str,
) -> str:
    """OSDI-ready netlist of `cell` with a hot-carrier resistor on each driver.

    For each Driver, its terminal ("d" or "s") moves to node `<node>_hci` and
    `Rhci_<device> <node>_hci <node> <level*R3>` joins it to the old node. When
    two drivers move the same node (a diffusion they share), each gets
    `<node>_hci_<device>`. r3_ohm is keyed by device name as in the Drivers,
    in ohm. level is dR3/R3, 0 or more; at 0 no resistor is written and the
    cell is as fresh. netlist_text is the kit netlist, or text of the cell
    from kit.cell_netlist; it must open with the licence comment.
    """
    if not isinstance(level, numbers.Real) or not math.isfinite(level):
        raise EmulationError(f"level dR3/R3 must be a finite number, got {level!r}")
    level = float(level)
    if level < 0:
        raise EmulationError(f"level dR3/R3 must be 0 or more, got {level!r}")

    netlist = kit.parse_netlist(netlist_text)
    if not netlist.header:
        raise EmulationError("netlist text has no leading licence comment to keep")
    if cell not in netlist.subckts:
        raise EmulationError(f"unknown cell {cell!r}: no .subckt of that name in the netlist text")

    drivers = _drivers_by_device(output_drivers)
    if not drivers:
        raise EmulationError(f"{cell}: no output-driving NMOS given")
    r3 = {name.lower(): float(value) if isinstance(value, numbers.Real) else value
          for name, value in r3_ohm.items()}
    for key, (drv, _) in drivers.items():
        value = r3.get(key)
        if value is None:
            raise EmulationError(f"{cell}: no R3 for {drv.name}")
        if not (isinstance(value, numbers.Real) and math.isfinite(value) and value > 0):
            raise EmulationError(f"{cell}: R3 of {drv.name} must be a positive number of ohm, got {value!r}")

    shared: dict[str, int] = {}
    for drv, _ in drivers.values():
        shared[drv.node.lower()] = shared.get(drv.node.lower(), 0) + 1

    top = netlist.subckts[cell]
    used_nodes = {t.lower() for line in top.lines for t in kit.strip_trailing(line).split()[1:]}
    used_nodes.update(p.lower() for p in top.ports)

    body: list[str] = []
    placed: list[tuple[Driver, list[str], float]] = []
    found: set[str] = set()
    for line in top.lines:
        tokens = kit.strip_trailing(line).split()
        key = tokens[0].lower() if tokens else ""
        if key not in drivers:
            body.append(line)
            continue
        drv, outs = drivers[key]
        if len(tokens) < 6 or not tokens[5].lower().startswith("nmos"):
            raise EmulationError(f"{cell}: {drv.name} is not an NMOS device line: {line}")
        index = 1 if drv.terminal == "d" else 3
        if tokens[index].lower() != drv.node.lower():
            raise EmulationError(
                f"{cell}: {drv.name} {drv.terminal} is on {tokens[index]}, the driver says {drv.node}"
            )
        old = tokens[index]
        new = f"{old}_hci"
        if shared[drv.node.lower()] > 1:
            new = f"{new}_{drv.name}"
        if new.lower() in used_nodes:
            raise EmulationError(f"{cell}: node {new} already exists")
        used_nodes.add(new.lower())
        found.add(key)
        if level == 0:
            body.append(line)
            continue
        ohm = level * r3[key]
        tokens[index] = new
        body.append(" ".join(tokens))
        body.append(f"Rhci_{drv.name} {new} {old} {_value(ohm)}")
        placed.append((drv, outs, ohm))

    missing = sorted(set(drivers) - found)
    if missing:
        names = ", ".join(drivers[m][0].name for m in missing)
        raise EmulationError(f"{cell}: no device line for {names} in its .subckt")

    subckts = dict(netlist.subckts)
    subckts[cell] = kit.Subckt(top.name, top.ports, tuple(body), top.index)
    note = [
        f"* Emulation netlist of {cell}: hot-carrier wear is emulated, not measured.",
        f"* Level dR3/R3 = {level!r} ({100 * level:g} %). Each output-driving NMOS has a",
        "* series resistor of level * R3 on its channel terminal towards the output,",
        "* after the hot-carrier delay paper, section \"Model for Circuit Degradation\"",
        "* (wear raises the triode resistance R3). Other devices are unchanged.",
    ]
    if placed:
        for drv, outs, ohm in placed:
            note.append(
                f"* Rhci_{drv.name}: output {'/'.join(outs)}, terminal {drv.terminal}, "
                f"R3 = {r3[drv.name.lower()]:.6g} ohm, level * R3 = {ohm:.6g} ohm"
            )
    else:
        note.append("* Level 0: no resistor written; the cell is as fresh.")
    note.append("* Ready for ngspice with OSDI: devices N..., no W=, no $... tokens.")
    return "\n".join([*netlist.header, "", *note, "", *kit.osdi_cell_lines(subckts, cell)])
