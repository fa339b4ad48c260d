"""Output-driving NMOS of a cell, found in its extracted netlist.

The cell's subcircuit and its PM_ instances are flattened: devices keep their
terminals, the extraction's resistors join nodes into nets (union-find), and
the cell's ports name the nets. Node names are compared without case, as
ngspice does (the kit writes `VSS` in the cell and `vss` on its PM_ lines).

An NMOS drives an output when it lies on a path from the output net to the
ground net through NMOS channels only: one channel terminal on the output net
and the other on VSS, or in a series stack whose inner nets touch nothing but
NMOS channel terminals. The hot-carrier resistor goes on the terminal towards
the output: for a device on VSS the one that is not on VSS, whichever the
netlist calls drain or source.
"""

from __future__ import annotations

import re
from dataclasses import dataclass, field
from typing import Mapping

from nudge_lib import kit


class DeviceError(Exception):
    """No output-driving NMOS, or a netlist line the flattener cannot read."""


@dataclass(frozen=True)
class Device:
    """One transistor after flattening. Nodes of the cell's own lines are as written."""

    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    l: float  # m
    nfin: int

    @property
    def is_nmos(self) -> bool:
        return self.model.lower().startswith("nmos")

    @property
    def is_pmos(self) -> bool:
        return self.model.lower().startswith("pmos")


@dataclass(frozen=True)
class Resistor:
    name: str
    a: str
    b: str
    ohm: float


@dataclass(frozen=True)
class Driver:
    """An output-driving NMOS and the terminal that gets the hot-carrier resistor.

    `name` is the device name as written in the netlist text given (M11 in the
    kit file, NM11 in the OSDI-ready text). `terminal` is "d" or "s" as the
    netlist names it; `node` is that terminal's node as written on the device
    line. `l` in m.
    """

    name: str
    terminal: str
    node: str
    model: str
    l: float
    nfin: int


@dataclass
class FlatCell:
    """A cell flattened: devices, resistors and nets."""

    cell: str
    ports: list[str]
    devices: list[Device] = field(default_factory=list)
    resistors: list[Resistor] = field(default_factory=list)
    _parent: dict[str, str] = field(default_factory=dict, repr=False)
    _names: dict[str, str] = field(default_factory=dict, repr=False)

    # union-find on case-folded node names
    def _find(self, key: str) -> str:
        parent = self._parent
        parent.setdefault(key, key)
        root = key
        while parent[root] != root:
            root = parent[root]
        while parent[key] != root:
            parent[key], key = root, parent[key]
        return root

    def _union(self, a: str, b: str) -> None:
        ra, rb = self._find(a), self._find(b)
        if ra != rb:
            self._parent[max(ra, rb)] = min(ra, rb)

    def net(self, node: str) -> str:
        """The net of a node: the cell port on it if there is one, else a node of it."""
        root = self._find(node.lower())
        return self._names.get(root, root)

    def _name_nets(self) -> None:
        self._names = {}
        for port in self.ports:
            root = self._find(port.lower())
            if root in self._names:
                raise DeviceError(
                    f"{self.cell}: ports {self._names[root]} and {port} are one net"
                )
            self._names[root] = port


_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([a-zA-Z]*)$")
_SCALE = {"t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text: str) -> float:
    """A SPICE number with an optional scale suffix (2e-08, 20n, 1.5k, 3meg)."""
    m = _NUMBER.match(text.strip())
    if not m:
        raise DeviceError(f"not a SPICE number: {text!r}")
    value, suffix = float(m.group(1)), m.group(2).lower()
    if suffix.startswith("meg"):
        return value * 1e6
    if suffix and suffix[0] in _SCALE:
        return value * _SCALE[suffix[0]]
    if not suffix:
        return value
    raise DeviceError(f"not a SPICE number: {text!r}")


def _params(tokens: list[str]) -> dict[str, str]:
    out = {}
    for t in tokens:
        if "=" in t:
            k, v = t.split("=", 1)
            out[k.lower()] = v
    return out


def _device(line: str, rename: Mapping[str, str], cell: str) -> Device:
    tokens = kit.strip_trailing(line).split()
    if len(tokens) < 6 or "=" in "".join(tokens[1:6]):
        raise DeviceError(f"{cell}: device line needs d g s b model: {line}")
    name, d, g, s, b, model = tokens[:6]
    params = _params(tokens[6:])
    if not (model.lower().startswith("nmos") or model.lower().startswith("pmos")):
        raise DeviceError(f"{cell}: device {name} has model {model}, neither nmos nor pmos")
    try:
        l = spice_number(params["l"])
        nfin = int(spice_number(params["nfin"]))
    except KeyError as missing:
        raise DeviceError(f"{cell}: device {name} has no {missing.args[0]}=") from None
    return Device(name, rename[d], rename[g], rename[s], rename[b], model, l, nfin)


class _Rename:
    """Node map of one instance: its ports to the parent's nodes, other nodes prefixed."""

    def __init__(self, prefix: str, ports: Mapping[str, str]):
        self.prefix = prefix
        self.ports = ports  # case-folded port name -> parent node

    def __getitem__(self, node: str) -> str:
        mapped = self.ports.get(node.lower())
        if mapped is not None:
            return mapped
        return f"{self.prefix}/{node}" if self.prefix else node


def flatten(netlist_text: str, cell: str) -> FlatCell:
    """Flatten the cell's subcircuit and its instances into devices and resistors.

    Node names of the cell's own lines stay as written; a node inside instance
    `x_PM_...%QN` becomes `x_PM_...%QN/4`; an instance's port nodes are the
    parent's nodes.
    """
    subckts = kit.parse_netlist(netlist_text).subckts
    if cell not in subckts:
        raise DeviceError(f"unknown cell {cell!r}: no .subckt of that name in the netlist text")
    top = subckts[cell]
    flat = FlatCell(cell, list(top.ports))
    _walk(flat, subckts, top, _Rename("", {}), depth=0)
    for r in flat.resistors:
        flat._union(r.a.lower(), r.b.lower())
    for d in flat.devices:
        for node in (d.drain, d.gate, d.source, d.bulk):
            flat._find(node.lower())
    flat._name_nets()
    return flat


def _walk(flat: FlatCell, subckts, sub: kit.Subckt, rename: _Rename, depth: int) -> None:
    if depth > 20:
        raise DeviceError(f"{flat.cell}: instances nested more than 20 deep")
    for line in sub.lines:
        kind = line[0].lower()
        if kind in "mn":
            flat.devices.append(_device(line, rename, flat.cell))
        elif kind == "r":
            tokens = kit.strip_trailing(line).split()
            if len(tokens) < 4:
                raise DeviceError(f"{flat.cell}: resistor line needs a b value: {line}")
            flat.resistors.append(
                Resistor(tokens[0], rename[tokens[1]], rename[tokens[2]], spice_number(tokens[3]))
            )
        elif kind == "c":
            continue  # capacitors join no nets
        elif kind == "x":
            tokens = kit.strip_trailing(line).split()
            child_name = kit.instance_subckt(line)
            if child_name not in subckts:
                raise DeviceError(f"{flat.cell}: instance {tokens[0]} of undefined {child_name}")
            child = subckts[child_name]
            nodes = [t for t in tokens[1:] if "=" not in t][:-1]
            if len(nodes) != len(child.ports):
                raise DeviceError(
                    f"{flat.cell}: instance {tokens[0]} has {len(nodes)} nodes, "
                    f"{child_name} has {len(child.ports)} ports"
                )
            inst = tokens[0] if not rename.prefix else f"{rename.prefix}/{tokens[0]}"
            ports = {p.lower(): rename[n] for p, n in zip(child.ports, nodes)}
            _walk(flat, subckts, child, _Rename(inst, ports), depth + 1)
        else:
            raise DeviceError(f"{flat.cell}: element the flattener does not read: {line}")


def output_driving_nmos(
    netlist_text: str, cell: str, output: str, ground: str = "VSS"
) -> list[Driver]:
    """Every NMOS on a path from `output` to `ground` through NMOS channels only.

    A path runs from the output net to the ground net; the nets inside it must
    be inner stack nets: not a port, no gate on them, no PMOS terminal on them. Each device on such a path is a
    Driver, in netlist order, with its terminal towards the output. Raises
    DeviceError when there is none, or when one device would face both ways.
    """
    flat = flatten(netlist_text, cell)
    ports_lower = {p.lower(): p for p in flat.ports}
    for pin in (output, ground):
        if pin.lower() not in ports_lower:
            raise DeviceError(f"{cell}: {pin} is not a port (ports: {' '.join(flat.ports)})")
    out_net, gnd_net = flat.net(output), flat.net(ground)
    if out_net == gnd_net:
        raise DeviceError(f"{cell}: {output} and {ground} are one net")

    # nets that may sit inside a stack: touched by NMOS channel terminals only
    blocked: set[str] = set(flat.ports)
    for d in flat.devices:
        blocked.add(flat.net(d.gate))
        if d.is_pmos:
            blocked.update(flat.net(n) for n in (d.drain, d.source, d.bulk))
    blocked.discard(out_net)
    blocked.discard(gnd_net)

    edges: list[tuple[int, str, str]] = []  # (device index, net of d, net of s)
    for i, d in enumerate(flat.devices):
        if not d.is_nmos:
            continue
        nd, ns = flat.net(d.drain), flat.net(d.source)
        if nd != ns:
            edges.append((i, nd, ns))
    adjacent: dict[str, list[tuple[int, str, str]]] = {}
    for i, nd, ns in edges:
        adjacent.setdefault(nd, []).append((i, ns, "d"))
        adjacent.setdefault(ns, []).append((i, nd, "s"))

    side: dict[int, str] = {}  # device index -> terminal towards the output

    def search(net: str, visited: set[str], path: list[tuple[int, str]]) -> None:
        for i, other, term in adjacent.get(net, ()):
            if other in visited:
                continue
            step = path + [(i, term)]
            if other == gnd_net:
                for j, t in step:
                    if side.setdefault(j, t) != t:
                        raise DeviceError(
                            f"{cell}: {flat.devices[j].name} lies towards {output} "
                            "from both terminals; not a series-parallel pull-down"
                        )
            elif other not in blocked and other != out_net:
                search(other, visited | {other}, step)

    search(out_net, {out_net}, [])
    if not side:
        raise DeviceError(
            f"{cell}: no NMOS path from {output} to {ground} through NMOS channels"
        )
    drivers = []
    for i in sorted(side):
        d = flat.devices[i]
        node = d.drain if side[i] == "d" else d.source
        drivers.append(Driver(d.name, side[i], node, d.model, d.l, d.nfin))
    return drivers
