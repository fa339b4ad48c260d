"""Path playback (`nudge paths`): the worst register-to-register paths of a mapped design, timed
in OpenSTA and played back at transistor level in ngspice, fresh and aged.

Each library is timed in an OpenSTA session of its own, because a cell held by two libraries in
one session is linked to the first and timed with the last, silently. In a deck the capturing
flip-flop is an instance of its own even where the netlist has it launch the path too, which
breaks its feedback loop.
"""
from __future__ import annotations

import itertools
import re
import shlex
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from nudge_lib import build, kit, map as mapper, tools
from nudge_lib.char import comb
from nudge_lib.char.arcs import DATA_SLEW, ArcError, plan_edge_arcs, pwl
from nudge_lib.header import Header, HeaderError, project_header, unit_scale
from nudge_lib.liberty import expr
from nudge_lib.liberty.model import Group, Library, format_number
from nudge_lib.liberty.parse import LibertyError, read
from nudge_lib.liberty.table import Table
from nudge_lib.spice.run import Job, Runner, render

REPO = Path(__file__).resolve().parents[3]
STA_SCRIPT = REPO / "tcl" / "paths_sta.tcl"

CLOCK_SLEW_PS = 20.0            # deck and OpenSTA clock slew, a kit index point
PATH_COUNT = 2
ARRIVAL_LIMIT = 0.10            # of the ngspice arrival
CHANGE_SHARE = 0.25             # of the ngspice change
CHANGE_FLOOR_PS = 0.5
FIRST_EDGE_PS = 100.0           # 50% point of the deck's first clock edge
LAUNCH_EDGE = 2                 # two edges before it set the state both ways
CLOCK_EDGES = 4                 # the last is the capture edge
STOP_MARGIN_PS = 200.0          # after the capture edge
TSTEP_PS = 0.5
TMAX_PS = 0.5
RAIL_SHARE = 0.1                # of VDD, for the capture check
FLOP_KIND = "rising edge-triggered flip-flop clocked by {clock}"
MARK = {"rise": "^", "fall": "v"}
EDGE = {"^": "rise", "v": "fall"}


class PathError(RuntimeError):
    """A path that cannot be chosen, timed or played back, or an OpenSTA report that does not
    parse."""


# parsed paths

@dataclass(frozen=True)
class Point:
    pin: str
    cell: str
    edge: str
    time: float
    delay: float | None = None
    slew: float | None = None
    cap: float | None = None
    fanout: int | None = None
    net: str | None = None

    @property
    def instance(self) -> str:
        return self.pin.rpartition("/")[0]

    @property
    def name(self) -> str:
        return self.pin.rpartition("/")[2]

    @property
    def text(self) -> str:
        return f"{self.pin} {MARK[self.edge]}"


@dataclass(frozen=True)
class Stage:
    input: Point
    output: Point

    @property
    def instance(self) -> str:
        return self.output.instance

    @property
    def cell(self) -> str:
        return self.output.cell

    @property
    def arc(self) -> str:
        return f"{self.input.name} {MARK[self.input.edge]} -> {self.output.name} {MARK[self.output.edge]}"


@dataclass(frozen=True)
class TimingPath:
    start: str
    start_kind: str
    end: str
    end_kind: str
    points: tuple[Point, ...]
    arrival: float
    required: float
    slack: float

    @property
    def key(self) -> tuple[tuple[str, str], ...]:
        return tuple((p.pin, p.edge) for p in self.points)

    @property
    def label(self) -> str:
        return " ".join(p.text for p in self.points)

    def stages(self) -> list[Stage]:
        """The launching clock pin to the flip-flop output, then input to output pin of each gate;
        the last point is the capturing data pin."""
        pts = self.points
        if len(pts) < 3 or len(pts) % 2 == 0:
            raise PathError(f"path {self.label}: {len(pts)} pins do not make stages")
        out = []
        for k in range(0, len(pts) - 1, 2):
            a, b = pts[k], pts[k + 1]
            if a.instance != b.instance or b.fanout is None or b.net is None:
                raise PathError(f"path {self.label}: {a.pin} and {b.pin} are no input and output "
                                f"pin of one stage")
            out.append(Stage(a, b))
        if pts[-1].fanout is not None:
            raise PathError(f"path {self.label}: it ends on an output pin, {pts[-1].pin}")
        return out

    def select(self) -> str:
        """The path as report_checks options, for paths_sta.tcl."""
        words = ["from", self.points[0].pin]
        for p in self.points[1:-1]:
            words += [f"{p.edge}_through", p.pin]
        words += [f"{self.points[-1].edge}_to", self.points[-1].pin]
        bad = [w for w in words if any(c in w for c in ' \t{}"\\$;')]
        if bad:
            raise PathError(f"path {self.label}: pin names OpenSTA's Tcl cannot take: {', '.join(bad)}")
        return " ".join(words)


# OpenSTA report

_RE = {
    "start": re.compile(r"^Startpoint: (\S+) \((.*)\)$"),
    "end": re.compile(r"^Endpoint: (\S+) \((.*)\)$"),
    "group": re.compile(r"^Path Group: (\S+)$"),
    "type": re.compile(r"^Path Type: (\S+)$"),
    "header": re.compile(r"^\s*Fanout\s+Cap\s+Slew\s+Delay\s+Time\s+Description\s*$"),
    "rule": re.compile(r"^-+$"),
    "pin": re.compile(r"^([\^v]) (\S+) \(([^()]+)\)$"),
    "net": re.compile(r"^(\S+) \(net\)$"),
    "clock": re.compile(r"^clock (\S+) \((rise|fall) edge\)$"),
    "external": re.compile(r"^[\^v] (input|output) external delay$"),
    "slack": re.compile(r"^slack \((MET|VIOLATED)\)$"),
    "number": re.compile(r"\S+"),
    "sta_pin": re.compile(r"^paths_sta: pin (\S+) (\S+) (\S+) (input|output) (\S+)$"),
    "sta_port": re.compile(r"^paths_sta: port (\S+) (input|output|bidirect)$"),
}
_FIXED = ("clock network delay (ideal)", "clock network delay (propagated)",
          "clock reconvergence pessimism", "library setup time", "data arrival time",
          "data required time")
_COLUMNS = ("fanout", "cap", "slew", "delay", "time")


def _row(line: str, ends: dict[int, str], time_end: int, where: str) -> tuple[dict, str]:
    values = {}
    for m in _RE["number"].finditer(line[:time_end]):
        column = ends.get(m.end())
        try:
            if column is None:
                raise ValueError
            values[column] = int(m.group()) if column == "fanout" else float(m.group())
        except ValueError:
            raise PathError(f"{where}: line does not parse: {line!r}") from None
    return values, line[time_end:].strip()


def _block(lines: list[str], where: str, time_ps: float, cap_ff: float) -> TimingPath:
    head = {}
    for key, line in zip(("start", "end", "group", "type"), lines):
        m = _RE[key].match(line)
        if not m:
            raise PathError(f"{where}: line does not parse: {line!r}")
        head[key] = m.groups()
    if head["type"] != ("max",):
        raise PathError(f"{where}: a {head['type'][0]} path where setup paths (max) were asked for")
    rest = lines[4:]
    while rest and not rest[0].strip():
        rest = rest[1:]
    if not rest or not _RE["header"].match(rest[0]):
        raise PathError(f"{where}: no column header after {lines[0]!r}")
    header = rest[0]
    ends = {m.end(): m.group().lower() for m in _RE["number"].finditer(header)
            if m.group().lower() in _COLUMNS}
    if sorted(ends.values()) != sorted(_COLUMNS):
        raise PathError(f"{where}: column header does not parse: {header!r}")
    time_end = max(ends)
    points: list[dict] = []
    section = "data"
    arrival = required = slack = None
    for line in rest[1:]:
        if not line.strip() or _RE["rule"].match(line.strip()):
            continue
        values, text = _row(line, ends, time_end, where)
        if "time" in values:
            values["time"] *= time_ps
        if "delay" in values:
            values["delay"] *= time_ps
        if "slew" in values:
            values["slew"] *= time_ps
        if "cap" in values:
            values["cap"] *= cap_ff
        if m := _RE["pin"].match(text):
            if section == "data":
                points.append({"pin": m.group(2), "cell": m.group(3), "edge": EDGE[m.group(1)],
                               "time": values.get("time"), "delay": values.get("delay"),
                               "slew": values.get("slew"), "cap": values.get("cap"),
                               "fanout": values.get("fanout")})
        elif m := _RE["net"].match(text):
            if section == "data":
                if not points or points[-1]["fanout"] is None or points[-1].get("net"):
                    raise PathError(f"{where}: net line without an output pin before it: {line!r}")
                points[-1]["net"] = m.group(1)
        elif text == "data arrival time":
            if section == "data":
                arrival, section = values.get("time"), "capture"
        elif text == "data required time":
            if section == "capture":
                required, section = values.get("time"), "summary"
        elif m := _RE["slack"].match(text):
            slack, section = values.get("time"), "done"
        elif not (text in _FIXED or _RE["clock"].match(text) or _RE["external"].match(text)):
            raise PathError(f"{where}: line does not parse: {line!r}")
    if None in (arrival, required, slack) or section != "done":
        raise PathError(f"{where}: path from {head['start'][0]} to {head['end'][0]} has no "
                        "arrival, required time or slack")
    if any(p["time"] is None for p in points):
        raise PathError(f"{where}: a pin of the path from {head['start'][0]} has no arrival time")
    return TimingPath(start=head["start"][0], start_kind=head["start"][1], end=head["end"][0],
                      end_kind=head["end"][1], points=tuple(Point(**p) for p in points),
                      arrival=arrival, required=required, slack=slack)


def parse_paths(text: str, where: str, time_ps: float = 1.0, cap_ff: float = 1.0) -> list[TimingPath]:
    """Every path of a report_checks report (-format full_clock_expanded, -fields slew
    capacitance input_pin net fanout), times in ps and loads in fF; a line that does not parse is
    a PathError."""
    blocks: list[list[str]] = []
    for line in text.splitlines():
        if line.startswith("Startpoint: "):
            blocks.append([line])
        elif blocks:
            blocks[-1].append(line)
        elif line.strip():
            raise PathError(f"{where}: line does not parse: {line!r}")
    return [_block(b, where, time_ps, cap_ff) for b in blocks]


# netlist

@dataclass
class Netlist:
    cells: dict[str, str] = field(default_factory=dict)                # instance: cell
    pins: dict[str, dict[str, str]] = field(default_factory=dict)      # instance: pin: net
    directions: dict[tuple[str, str], str] = field(default_factory=dict)
    ports: dict[str, str] = field(default_factory=dict)

    def loads(self, net: str) -> list[tuple[str, str]]:
        return sorted((inst, pin) for inst, pins in self.pins.items() for pin, n in pins.items()
                      if n == net and self.directions[inst, pin] == "input")

    def net(self, pin: str) -> str:
        inst, _, name = pin.rpartition("/")
        try:
            return self.pins[inst][name]
        except KeyError:
            raise PathError(f"pin {pin} is not in the netlist") from None


def parse_netlist(lines: list[str], where: str) -> Netlist:
    out = Netlist()
    for line in lines:
        if m := _RE["sta_pin"].match(line):
            inst, cell, pin, direction, net = m.groups()
            if out.cells.setdefault(inst, cell) != cell:
                raise PathError(f"{where}: instance {inst} is of two cells")
            out.pins.setdefault(inst, {})[pin] = net
            out.directions[inst, pin] = direction
        elif m := _RE["sta_port"].match(line):
            out.ports[m.group(1)] = m.group(2)
        elif line.strip():
            raise PathError(f"{where}: line does not parse: {line!r}")
    if not out.cells:
        raise PathError(f"{where}: no instance in the netlist listing")
    return out


# Liberty cells

def _cell(library: Library, name: str) -> Group:
    found = library.groups("cell", name)
    if len(found) != 1:
        raise PathError(f"cell {name} is in the library {len(found)} times")
    return found[0]


def _pins(cell: Group, direction: str) -> list[str]:
    return [p.name for p in cell.groups("pin") if p.attr("direction", "") == direction]


def _sequential(cell: Group) -> bool:
    return any(cell.groups(t) for t in ("ff", "latch", "ff_bank", "latch_bank", "statetable"))


def _clock_pins(cell: Group) -> list[str]:
    names = []
    for ff in cell.groups("ff"):
        names += expr.identifiers(ff.attr("clocked_on"))
    for latch in cell.groups("latch"):
        names += expr.identifiers(latch.attr("enable"))
    return names


def directly_clocked(netlist: Netlist, library: Library, clock: str) -> set[str]:
    """Instances whose every clock pin sits on the clock port's own net."""
    out = set()
    for inst, cell in netlist.cells.items():
        clocks = _clock_pins(_cell(library, cell))
        if clocks and all(netlist.pins[inst].get(p) == clock for p in clocks):
            out.add(inst)
    return out


# choice

def _order(path: TimingPath):
    return (path.slack, path.end, path.start, path.key)


def choose(paths: list[TimingPath], clock: str, direct: set[str], count: int = PATH_COUNT) -> list[TimingPath]:
    """The `count` worst setup paths between edge-triggered flip-flops clocked by `clock` straight
    from its port, one per endpoint; equal slacks go by endpoint, startpoint and pins."""
    kind = FLOP_KIND.format(clock=clock)
    worst: dict[str, TimingPath] = {}
    for p in sorted(paths, key=_order):
        if p.start_kind == kind and p.end_kind == kind and p.start in direct and p.end in direct:
            worst.setdefault(p.end, p)
    ranked = sorted(worst.values(), key=_order)
    if len(ranked) < count:
        raise PathError(f"{len(ranked)} paths between flip-flops clocked by {clock}, {count} wanted")
    return ranked[:count]


# OpenSTA runs

@dataclass
class Timing:
    netlist: Netlist
    paths: list[TimingPath]


def _units(library: Library, path: Path) -> tuple[float, float]:
    """The library's time unit in ps and load unit in fF."""
    try:
        time_ps = unit_scale(library.attr("time_unit", "1ns"), "s") / 1e-12
        cap = library.complex("capacitive_load_unit")
        cap_ff = float(cap.args[0]) * unit_scale(cap.args[1], "f") / 1e-15
    except (HeaderError, KeyError, IndexError, ValueError) as exc:
        raise PathError(f"{path}: units do not read: {exc}") from None
    return time_ps, cap_ff


def _section(lines: list[str], start: str, end: str, where: str) -> list[str]:
    try:
        i, j = lines.index(start), lines.index(end)
    except ValueError:
        raise PathError(f"{where}: no '{start}' to '{end}' section in the output") from None
    if j < i:
        raise PathError(f"{where}: '{end}' before '{start}'")
    return lines[i + 1:j]


def sta_paths(liberty: Path, library: Library, netlist: Path, top: str, clock: str,
              workdir: Path, select: list[TimingPath] | None = None,
              timeout_s: float = mapper.TIMEOUT_S) -> Timing:
    """One OpenSTA session on one library: the connectivity and either the worst path to each
    edge-triggered register or, with `select`, each of those paths timed again."""
    if not STA_SCRIPT.is_file():
        raise PathError(f"OpenSTA script not found: {STA_SCRIPT}")
    liberty, netlist, workdir = Path(liberty).resolve(), Path(netlist).resolve(), Path(workdir).resolve()
    time_ps, cap_ff = _units(library, liberty)
    workdir.mkdir(parents=True, exist_ok=True)
    name = "select" if select else "choice"
    log = workdir / f"sta-{name}.log"
    variables = {"PATHS_LIBERTY": str(liberty), "PATHS_NETLIST": str(netlist), "PATHS_TOP": top,
                 "PATHS_CLOCK": clock, "PATHS_PERIOD": format_number(mapper.PERIOD_PS / time_ps),
                 "PATHS_CLOCK_SLEW": format_number(CLOCK_SLEW_PS / time_ps),
                 "PATHS_SELECT": "\n".join(p.select() for p in select or [])}
    try:
        code, out = tools.sta(STA_SCRIPT, workdir, variables, log, timeout_s, splash=False)
    except tools.ToolRunError as exc:
        raise PathError(str(exc)) from None
    where = f"OpenSTA on {netlist.name} with {liberty.name} (log {log})"
    bad = [ln for ln in out.splitlines() if "Warning" in ln or "Error" in ln]
    if code != 0 or bad:
        raise PathError(f"{where}: exit {code}" + (f", {len(bad)} lines with Warning or Error" if bad else "")
                        + f":\n{tools.tail(out)}")
    lines = out.splitlines()
    connectivity = parse_netlist(_section(lines, "paths_sta: netlist", "paths_sta: paths", where), where)
    body = _section(lines, "paths_sta: paths", "paths_sta: end", where)
    if "paths_sta: no edge-triggered registers" in body:
        raise PathError(f"{where}: the design has no edge-triggered register")
    if not select:
        if any(line.strip() == "No paths found." for line in body):
            raise PathError(f"{where}: OpenSTA finds no path between edge-triggered registers")
        return Timing(connectivity, parse_paths("\n".join(body), where, time_ps, cap_ff))

    chunks: list[list[str]] = []
    for line in body:
        if line == "paths_sta: path":
            chunks.append([])
        elif chunks:
            chunks[-1].append(line)
        elif line.strip():
            raise PathError(f"{where}: line does not parse: {line!r}")
    if len(chunks) != len(select):
        raise PathError(f"{where}: {len(chunks)} reports for {len(select)} paths")
    found = []
    for wanted, chunk in zip(select, chunks):
        if any(line.strip() == "No paths found." for line in chunk):
            raise PathError(f"{where}: OpenSTA finds no path {wanted.label}")
        paths = parse_paths("\n".join(chunk), where, time_ps, cap_ff)
        if len(paths) != 1 or paths[0].key != wanted.key:
            raise PathError(f"{where}: path {wanted.label} is reported as "
                            + ("; ".join(p.label for p in paths) or "nothing"))
        found.append(paths[0])
    return Timing(connectivity, found)


# decks

@dataclass(frozen=True)
class Clock:
    period_ps: float
    slew_ps: float = CLOCK_SLEW_PS
    edges: int = CLOCK_EDGES
    launch: int = LAUNCH_EDGE

    def edge(self, k: int) -> float:
        """50% point of the k-th rising edge."""
        return FIRST_EDGE_PS + k * self.period_ps

    @property
    def launch_ps(self) -> float:
        return self.edge(self.launch)

    @property
    def capture_ps(self) -> float:
        return self.edge(self.launch + 1)

    @property
    def stop_ps(self) -> float:
        return self.capture_ps + STOP_MARGIN_PS


@dataclass
class Playback:
    path: TimingPath
    level: str
    job: Job
    stages: list[Stage]
    capture_old: int
    capture_new: int
    vdd: float
    slew_derate: float

    @property
    def name(self) -> str:
        return f"path {self.path.label} at {self.level}"


def _edge(head: Header, waveform: str | None, slew: float, t50: float, rising: bool,
          threshold: float) -> list[tuple[float, float]]:
    times, levels = head.driver_times(waveform, slew)
    # a level counts the share of the swing done, on a fall as on a rise
    level = threshold if rising else 1.0 - threshold
    start = t50 - float(np.interp(level, levels, times))
    return [(start + t, head.vdd * (lv if rising else 1.0 - lv)) for t, lv in zip(times, levels)]


def _subcircuits(texts: dict[str, str]) -> tuple[str, dict[str, list[str]]]:
    """One netlist text with every subcircuit once, and the ports of each cell."""
    seen: dict[str, tuple] = {}
    origin: dict[str, str] = {}
    ports: dict[str, list[str]] = {}
    header: tuple[str, ...] = ()
    body: list[str] = []
    for cell, text in texts.items():
        try:
            parsed = kit.parse_netlist(text, source=cell)
        except kit.KitError as exc:
            raise PathError(f"netlist of {cell}: {exc}") from None
        if cell not in parsed.subckts:
            raise PathError(f"netlist of {cell} holds no subcircuit {cell}")
        header = header or parsed.header
        ports[cell] = list(parsed.subckts[cell].ports)
        for sub in sorted(parsed.subckts.values(), key=lambda s: s.index):
            name = sub.name.lower()
            if name in seen:
                if seen[name] != (sub.ports, sub.lines):
                    raise PathError(f"subcircuit {sub.name} of {cell} differs from the one of "
                                    f"{origin[name]}, and a deck can hold one")
                continue
            seen[name], origin[name] = (sub.ports, sub.lines), cell
            body += kit.subckt_text(sub) + [""]
    return "\n".join([*header, "", *body]), ports


def _stage_side(library: Library, cell: Group, stage: Stage) -> dict[str, int]:
    """Side inputs of a gate that let the reported edge through, under the `when` of the timing
    group OpenSTA times the stage with (the slowest where there are several)."""
    pin = cell.group("pin", stage.output.name)
    function = pin.attr("function", None)
    related = stage.input.name
    if function is None:
        raise PathError(f"{stage.instance} ({stage.cell}): pin {pin.name} has no function")
    groups = [t for t in pin.groups("timing")
              if related in t.attr("related_pin", "").split()
              and (t.attr("timing_type", None) or "combinational") in comb.COMB_TYPES]
    kind = f"cell_{stage.output.edge}"
    groups = [t for t in groups if t.groups(kind)]
    if not groups:
        raise PathError(f"{stage.instance} ({stage.cell}): no {kind} arc from {related} to {pin.name}")
    if len(groups) > 1:
        def delay(t):
            return Table.of(t.group(kind), library).interp(stage.input.slew or 0.0, stage.output.cap or 0.0)
        groups.sort(key=delay, reverse=True)
    when = groups[0].attr("when", None)
    sense = "positive_unate" if stage.input.edge == stage.output.edge else "negative_unate"
    others = [p for p in _pins(cell, "input") if p != related]
    try:
        states = [s for s in comb.side_states(function, related, others, when) if s.sense == sense]
    except ArcError as exc:
        raise PathError(f"{stage.instance} ({stage.cell}): {exc}") from None
    if not states:
        raise PathError(f"{stage.instance} ({stage.cell}): no side state makes {pin.name} "
                        f"{stage.output.edge} when {related} makes a {stage.input.edge}")
    return states[0].values


def _load_side(cell: Group, pin: str) -> dict[str, int]:
    others = [p for p in _pins(cell, "input") if p != pin]
    outputs = [p for p in cell.groups("pin") if p.attr("direction", "") == "output"
               and p.attr("function", None)]
    if _sequential(cell) or not outputs:
        return {p: 0 for p in others}
    try:
        states = comb.side_states(outputs[0].attr("function"), pin, others)
    except ArcError as exc:
        raise PathError(f"{cell.name}: {exc}") from None
    return states[0].values if states else {p: 0 for p in others}


def _capture_state(cell: Group, data_pin: str, new: int) -> tuple[dict[str, int], str, int, int]:
    """Static side inputs of the capturing flip-flop, the output the check reads, and its value
    before and after the capture."""
    (ff,) = cell.groups("ff") or [None]
    if ff is None:
        raise PathError(f"{cell.name} is no flip-flop")
    state, state_n = ([a.strip() for a in ff.args[0].split(",")] if len(ff.args) == 1 else ff.args)
    clocks = _clock_pins(cell)
    data = [p for p in _pins(cell, "input") if p not in clocks]
    others = [p for p in data if p != data_pin]
    next_state = ff.attr("next_state")
    try:
        sides = comb.side_states(next_state, data_pin, others)
    except ArcError as exc:
        raise PathError(f"{cell.name}: {exc}") from None
    if not sides:
        raise PathError(f"{cell.name}: no state of its other inputs lets {data_pin} through")
    side = sides[0].values
    outputs = [p for p in cell.groups("pin")
               if p.attr("direction", "") == "output" and p.attr("function", None)]
    if not outputs:
        raise PathError(f"{cell.name}: no output with a function")

    def out(value: int) -> int:
        q = expr.evaluate(next_state, side | {data_pin: value})
        return expr.evaluate(outputs[0].attr("function"), {state: q, state_n: 1 - q})

    return side, outputs[0].name, out(1 - new), out(new)


def _launch_states(cell: Group, ports: list[str], clock_pin: str, stage: Stage):
    try:
        arcs = [a for a in plan_edge_arcs(cell.name, cell, ports)
                if a.pin == stage.output.name and a.related_pin == clock_pin]
    except ArcError as exc:
        raise PathError(f"{stage.instance} ({cell.name}): {exc}") from None
    if not arcs or arcs[0].timing_type != "rising_edge":
        raise PathError(f"{stage.instance} ({cell.name}): no rising_edge arc {clock_pin} -> "
                        f"{stage.output.name}")
    arc = arcs[0]
    if stage.output.edge == "fall":
        return arc.fall_states[0], arc.rise_states[0]
    return arc.rise_states[0], arc.fall_states[0]


def playback_job(path: TimingPath, level: str, netlist: Netlist, library: Library, head: Header,
                 netlists: dict[str, str], model_file: str, clock: Clock) -> Playback:
    """The deck of one path at one level; `netlists` holds the transistor netlist text of every
    cell of the design at that level."""
    stages = path.stages()
    vdd = head.vdd
    th = head.thresholds
    launch, capture = stages[0], path.points[-1]
    launch_cell = _cell(library, launch.cell)
    clock_pins = _clock_pins(launch_cell)
    if launch.input.name not in clock_pins:
        raise PathError(f"path {path.label}: it starts on {launch.input.pin}, no clock pin")

    # nets along the path
    nodes: dict[str, str] = {}
    for k, stage in enumerate(stages):
        nodes[stage.output.net] = f"p{k + 1}"
        follower = stages[k + 1].input if k + 1 < len(stages) else capture
        if netlist.net(stage.output.pin) != stage.output.net or netlist.net(follower.pin) != stage.output.net:
            raise PathError(f"path {path.label}: net {stage.output.net} does not join "
                            f"{stage.output.pin} and {follower.pin} in the netlist")

    cells_used = {launch.cell, capture.cell} | {s.cell for s in stages}
    loads = []
    for k, stage in enumerate(stages):
        follower = stages[k + 1].input if k + 1 < len(stages) else capture
        for inst, pin in netlist.loads(stage.output.net):
            if f"{inst}/{pin}" != follower.pin:
                loads.append((stage.output.net, inst, pin))
                cells_used.add(netlist.cells[inst])
    missing = sorted(c for c in cells_used if c not in netlists)
    if missing:
        raise PathError(f"path {path.label} at {level}: no transistor netlist of {', '.join(missing)}")
    text, ports = _subcircuits({c: netlists[c] for c in sorted(cells_used)})

    opened = itertools.count(1)

    def instance(name: str, cell: str, nets: dict[str, str], note: str) -> list[str]:
        group = _cell(library, cell)
        words = []
        for port in ports[cell]:
            if port in nets:
                words.append(nets[port])
            elif port in ("VDD", "VSS"):
                words.append(port)
            elif port in _pins(group, "output"):
                words.append(f"open{next(opened)}")
            else:
                raise PathError(f"path {path.label}: {note}: pin {port} of {cell} is not connected")
        return [f"* {note}", f"X{name} {' '.join(words)} {cell}"]

    def tie(values: dict[str, int]) -> dict[str, str]:
        return {p: "VDD" if v else "VSS" for p, v in values.items()}

    # launching flip-flop, its data set on the edges before the launch edge
    new_state, old_state = _launch_states(launch_cell, ports[launch.cell], launch.input.name, launch)
    sources = []
    launch_nets = {p: "clk" for p in clock_pins} | {launch.output.name: nodes[launch.output.net]}
    for pin in sorted(new_state):
        values = [new_state[pin] if (clock.launch - k) % 2 == 0 else old_state[pin]
                  for k in range(clock.launch + 1)]
        points = [(0.0, vdd * values[0])]
        for k in range(1, clock.launch + 1):
            if values[k] != values[k - 1]:
                t = clock.edge(k) - clock.period_ps / 4
                points += [(t, vdd * values[k - 1]), (t + DATA_SLEW / 0.8, vdd * values[k])]
        sources.append(f"VLAUNCH_{pin} launch_{pin} 0 PWL({pwl(points)})")
        launch_nets[pin] = f"launch_{pin}"
    lines = instance("LAUNCH", launch.cell, launch_nets, f"{launch.instance} launches")

    for k, stage in enumerate(stages[1:], 1):
        nets = tie(_stage_side(library, _cell(library, stage.cell), stage))
        nets |= {stage.input.name: nodes[stages[k - 1].output.net], stage.output.name: nodes[stage.output.net]}
        lines += instance(f"STAGE{k}", stage.cell, nets, f"{stage.instance} {stage.arc}")

    capture_cell = _cell(library, capture.cell)
    new = 1 if capture.edge == "rise" else 0
    side, capture_out, old_value, new_value = _capture_state(capture_cell, capture.name, new)
    if old_value == new_value:
        raise PathError(f"path {path.label}: the capture cannot be seen on {capture.cell} {capture_out}")
    capture_nets = tie(side) | {p: "clk" for p in _clock_pins(capture_cell)}
    capture_nets |= {capture.name: nodes[stages[-1].output.net], capture_out: "capture_out"}
    lines += instance("CAPTURE", capture.cell, capture_nets, f"{capture.instance} captures on {capture.name}")

    load_lines = []
    for n, (net, inst, pin) in enumerate(loads, 1):
        cell = _cell(library, netlist.cells[inst])
        nets = tie(_load_side(cell, pin)) | {p: "clk" for p in _clock_pins(cell)} | {pin: nodes[net]}
        load_lines += instance(f"LOAD{n}", cell.name, nets, f"{inst}/{pin} on {net}")

    # clock
    rise_wave = launch_cell.group("pin", launch.input.name).attr("driver_waveform_rise", None)
    fall_wave = launch_cell.group("pin", launch.input.name).attr("driver_waveform_fall", None)
    wave = [(0.0, 0.0)]
    for k in range(clock.edges):
        t = clock.edge(k)
        wave += _edge(head, rise_wave, clock.slew_ps, t, True, th["input_threshold_pct_rise"] / 100)
        wave += _edge(head, fall_wave, clock.slew_ps, t + clock.period_ps / 2, False,
                      th["input_threshold_pct_fall"] / 100)
    sources.insert(0, f"VCLK clk 0 PWL({pwl(wave)})")

    def volts(name: str) -> str:
        return f"{vdd * th[name] / 100:.6g}"

    def slew(name: str, node: str, edge: str) -> str:
        lo, hi = volts(f"slew_lower_threshold_pct_{edge}"), volts(f"slew_upper_threshold_pct_{edge}")
        first, second = (lo, hi) if edge == "rise" else (hi, lo)
        word = edge.upper()
        return (f".meas tran {name} TRIG v({node}) VAL={first} {word}=1 TD={td}p "
                f"TARG v({node}) VAL={second} {word}=1 TD={td}p")

    td = f"{clock.launch_ps - clock.period_ps / 4:.4f}"
    last = nodes[stages[-1].output.net]
    measures = [slew("clock_slew", "clk", "rise"),
                f".meas tran arrival TRIG v(clk) VAL={volts('input_threshold_pct_rise')} RISE=1 TD={td}p "
                f"TARG v({last}) VAL={volts(f'output_threshold_pct_{capture.edge}')} "
                f"{capture.edge.upper()}=1 TD={td}p"]
    previous = "clk"
    for k, stage in enumerate(stages):
        node = nodes[stage.output.net]
        measures.append(
            f".meas tran delay{k} TRIG v({previous}) VAL={volts(f'input_threshold_pct_{stage.input.edge}')} "
            f"{stage.input.edge.upper()}=1 TD={td}p TARG v({node}) "
            f"VAL={volts(f'output_threshold_pct_{stage.output.edge}')} {stage.output.edge.upper()}=1 TD={td}p")
        measures.append(slew(f"slew{k}", node, stage.output.edge))
        previous = node
    measures += [f".meas tran capture_before FIND v(capture_out) AT={clock.capture_ps:.4f}p",
                 f".meas tran capture_after FIND v(capture_out) AT={clock.stop_ps:.4f}p"]

    names = ", ".join(f"p{k + 1} = {s.output.net}" for k, s in enumerate(stages))
    deck = render("path_playback.sp", label=path.label, level=level, model_file=model_file,
                  netlist="cells.sp", temp=f"{head.temp:g}", vdd=f"{vdd:g}", nets=names,
                  sources="\n".join(sources), stages="\n".join(lines),
                  loads="\n".join(load_lines) or "* none",
                  tstep=f"{TSTEP_PS:g}", tstop=f"{clock.stop_ps:.4f}", tmax=f"{TMAX_PS:g}",
                  measures="\n".join(measures))
    wanted = ["clock_slew", "arrival", "capture_before", "capture_after"]
    wanted += [f"{kind}{k}" for k in range(len(stages)) for kind in ("delay", "slew")]
    job = Job(f"path {path.label} at {level}", deck, {"cells.sp": text}, wanted)
    return Playback(path, level, job, stages, old_value, new_value, vdd, head.slew_derate)


@dataclass
class Played:
    arrival: float                  # ps
    delays: list[float]             # ps, one a stage
    slews: list[float]              # ps, each stage's output
    clock_slew: float


def played(playback: Playback, result: dict) -> Played:
    """Figures of one run in ps; a missing measure or a capture that does not happen is a
    PathError naming the path."""
    m = result.get("measures", {})
    missing = [n for n in playback.job.measures if n.lower() not in m]
    if missing:
        raise PathError(f"{playback.name}: no result for .meas {', '.join(missing)}")
    vdd, band = playback.vdd, RAIL_SHARE * playback.vdd
    before, after = m["capture_before"], m["capture_after"]
    if abs(before - vdd * playback.capture_old) > band:
        raise PathError(f"{playback.name}: the capturing flip-flop holds {before:.3f} V before the "
                        f"capture edge, not {vdd * playback.capture_old:g} V")
    if abs(after - vdd * playback.capture_new) > band:
        raise PathError(f"{playback.name}: the capture never happens: the capturing flip-flop stands "
                        f"at {after:.3f} V after the capture edge, not {vdd * playback.capture_new:g} V")
    ps = 1e12
    n = len(playback.stages)
    return Played(arrival=m["arrival"] * ps,
                  delays=[m[f"delay{k}"] * ps for k in range(n)],
                  slews=[m[f"slew{k}"] * ps * playback.slew_derate for k in range(n)],
                  clock_slew=m["clock_slew"] * ps * playback.slew_derate)


# gates

def arrival_gate(sta_ps: float, spice_ps: float) -> bool:
    return abs(sta_ps - spice_ps) <= ARRIVAL_LIMIT * abs(spice_ps)


def change_allowance(spice_change_ps: float) -> float:
    return max(CHANGE_SHARE * abs(spice_change_ps), CHANGE_FLOOR_PS)


def change_gate(sta_change_ps: float, spice_change_ps: float) -> bool:
    return abs(sta_change_ps - spice_change_ps) <= change_allowance(spice_change_ps)


# command

@dataclass
class Level:
    name: str                       # "fresh" or the percentage
    liberty: Path
    emulation: Path | None = None

    @property
    def label(self) -> str:
        return self.name if self.emulation is None else f"{self.name}%"


def cell_netlists(level: Level, cells: set[str]) -> dict[str, str]:
    if level.emulation is None:
        return {c: kit.cell_netlist(c) for c in cells}
    out = {}
    for c in cells:
        path = level.emulation / f"{c}.sp"
        if not path.is_file():
            raise PathError(f"emulation netlist not found at {level.label}: {path}")
        out[c] = path.read_text()
    return out


def _read(path: Path) -> Library:
    if not path.is_file():
        raise PathError(f"Liberty file not found: {path}")
    try:
        return read(path)
    except LibertyError as exc:
        raise PathError(f"Liberty file {path} does not read: {exc}") from None


@dataclass
class Outcome:
    chosen: dict[str, list[str]]                     # level: labels chosen there
    paths: list[tuple[str, ...]]                     # keys in report order
    timed: dict[tuple, dict[str, TimingPath]]              # key: level: OpenSTA's path
    played: dict[tuple, dict[str, Played]]
    failures: list[str]
    runs: int
    reused: int
    seconds: float


def play(levels: list[Level], corner: str, design: Path, top: str, workdir: Path, runner: Runner,
         clock_name: str = mapper.CLOCK) -> Outcome:
    t0 = time.monotonic()
    fresh = levels[0]
    mapped = mapper.map_design([fresh.liberty], design, top, workdir / "map")
    libraries = {lv.name: _read(lv.liberty) for lv in levels}
    structure = libraries[fresh.name]

    choice: dict[str, Timing] = {}
    for lv in levels:
        choice[lv.name] = sta_paths(lv.liberty, libraries[lv.name], mapped.netlist, top,
                                    clock_name, workdir / "sta" / lv.name)
    connectivity = choice[fresh.name].netlist
    if connectivity.ports.get(clock_name) != "input":
        raise PathError(f"{top} has no clock input port {clock_name}")
    direct = directly_clocked(connectivity, structure, clock_name)
    union: dict[tuple, TimingPath] = {}
    chosen = {}
    for lv in levels:
        picked = choose(choice[lv.name].paths, clock_name, direct)
        chosen[lv.name] = [p.label for p in picked]
        for p in picked:
            union.setdefault(p.key, p)
    selected = list(union.values())

    timed: dict[tuple, dict[str, TimingPath]] = {key: {} for key in union}
    for lv in levels:
        again = sta_paths(lv.liberty, libraries[lv.name], mapped.netlist, top, clock_name,
                          workdir / "sta" / lv.name, select=selected)
        for p in again.paths:
            timed[p.key][lv.name] = p

    head = project_header(corner)
    model_file = str(kit.model_path(corner))
    clock = Clock(mapper.PERIOD_PS)
    designs = set(connectivity.cells.values())
    runs = []
    for lv in levels:
        netlists = cell_netlists(lv, designs)
        for key in union:
            runs.append((lv.name, key, playback_job(timed[key][lv.name], lv.label, connectivity, structure,
                                                    head, netlists, model_file, clock)))
    count, reused = runner.count, runner.reused
    results = runner.run([pb.job for _, _, pb in runs], progress="path playback")
    figures: dict[tuple, dict[str, Played]] = {key: {} for key in union}
    for (level, key, pb), result in zip(runs, results):
        figures[key][level] = played(pb, result)

    failures = []
    for key in union:
        for lv in levels:
            sta, spice = timed[key][lv.name].arrival, figures[key][lv.name].arrival
            if not arrival_gate(sta, spice):
                failures.append(f"path {union[key].label} at {lv.label}: OpenSTA {sta:.3f} ps, ngspice "
                                f"{spice:.3f} ps, {sta - spice:+.3f} ps ({100 * (sta - spice) / spice:+.2f}%, "
                                f"limit {100 * ARRIVAL_LIMIT:g}%)")
            if lv is fresh:
                continue
            sta_change = sta - timed[key][fresh.name].arrival
            spice_change = spice - figures[key][fresh.name].arrival
            if not change_gate(sta_change, spice_change):
                failures.append(f"path {union[key].label} at {lv.label}: change OpenSTA "
                                f"{sta_change:+.3f} ps, ngspice {spice_change:+.3f} ps, allowance "
                                f"{change_allowance(spice_change):.3f} ps")
    return Outcome(chosen, list(union), timed, figures, failures, runner.count - count,
                   runner.reused - reused, time.monotonic() - t0)


def report(outcome: Outcome, levels: list[Level], design: Path, top: str, command: str) -> str:
    fresh = levels[0]
    out = [f"## {top}", "",
           f"The design {top} ({_shown(design)}) was mapped by Yosys onto the fresh library and timed "
           "in OpenSTA against each library below in a session of its own, with an ideal clock of period "
           f"{mapper.PERIOD_PS:g} ps and a clock slew of {CLOCK_SLEW_PS:g} ps. At each level the "
           f"{PATH_COUNT} worst setup paths between rising edge-triggered flip-flops clocked straight "
           "from the clock port were chosen, one per endpoint, and every path chosen at any level was "
           "played back in ngspice at every level. Latch paths and paths through a gated clock are "
           "not played back.", "",
           "| Level | Liberty | Transistor netlists | Paths chosen |", "|---|---|---|---|"]
    for lv in levels:
        nets = "kit netlist" if lv.emulation is None else f"emulation, {_shown(lv.emulation)}"
        out.append(f"| {lv.label} | {_shown(lv.liberty)} | {nets} | "
                   + ", ".join(f"`{label}`" for label in outcome.chosen[lv.name]) + " |")
    out += ["", f"A path passes where OpenSTA's arrival lies within {100 * ARRIVAL_LIMIT:g}% of "
            "ngspice's, and an aged path where its change from fresh agrees with ngspice's within "
            f"{100 * CHANGE_SHARE:g}% of ngspice's change or {CHANGE_FLOOR_PS:g} ps, whichever is "
            "larger. Arrivals run from 50% of the launching clock edge to 50% of the data pin.", ""]
    for n, key in enumerate(outcome.paths, 1):
        timed, figures = outcome.timed[key], outcome.played[key]
        first = timed[fresh.name]
        out += [f"### Path {n}", "", f"`{first.label}`", "",
                "| Level | Instance | Cell | Arc | OpenSTA delay (ps) | ngspice delay (ps) | "
                "OpenSTA slew (ps) | ngspice slew (ps) |", "|---|---|---|---|---|---|---|---|"]
        for lv in levels:
            for stage, delay, slew in zip(timed[lv.name].stages(), figures[lv.name].delays,
                                          figures[lv.name].slews):
                out.append(f"| {lv.label} | `{stage.instance}` | {stage.cell} | {stage.arc} | "
                           f"{stage.output.delay:.3f} | {delay:.3f} | {stage.output.slew:.3f} | {slew:.3f} |")
        out += ["", "| Level | OpenSTA arrival (ps) | ngspice arrival (ps) | Difference (ps) | "
                "Difference | OpenSTA change (ps) | ngspice change (ps) | Arrival gate | Change gate |",
                "|---|---|---|---|---|---|---|---|---|"]
        for lv in levels:
            sta, spice = timed[lv.name].arrival, figures[lv.name].arrival
            arrival = "pass" if arrival_gate(sta, spice) else "FAIL"
            if lv is fresh:
                changes, verdict = "| | |", "n/a"
            else:
                sta_change = sta - first.arrival
                spice_change = spice - figures[fresh.name].arrival
                changes = f"| {sta_change:+.3f} | {spice_change:+.3f} |"
                verdict = "pass" if change_gate(sta_change, spice_change) else "FAIL"
            out.append(f"| {lv.label} | {sta:.3f} | {spice:.3f} | {sta - spice:+.3f} | "
                       f"{100 * (sta - spice) / spice:+.2f}% {changes} {arrival} | {verdict} |")
        out.append("")
    verdict = "Every gate passed." if not outcome.failures else \
        f"{len(outcome.failures)} gates failed: " + "; ".join(outcome.failures) + "."
    out += [verdict, "",
            f"Generated by `{command}` at commit {build.commit()}, with {outcome.runs} ngspice runs "
            f"started and {outcome.reused} results read from the store in {outcome.seconds:.0f} s.", ""]
    return "\n".join(out)


def _shown(path: Path) -> str:
    try:
        return str(Path(path).resolve().relative_to(Path.cwd().resolve()))
    except ValueError:
        return str(path)


def _pairs(values: list[str], what: str) -> dict[str, Path]:
    out = {}
    for text in values or []:
        level, sep, path = text.partition("=")
        if not sep or not level or not path:
            raise PathError(f"--{what} takes LEVEL=PATH, not {text!r}")
        if level in out:
            raise PathError(f"--{what} names level {level} twice")
        out[level] = Path(path)
    return out


def levels_of(args) -> list[Level]:
    aged, emul = _pairs(args.aged, "aged"), _pairs(args.emul, "emul")
    if set(aged) != set(emul):
        raise PathError(f"--aged names levels {sorted(aged)} and --emul levels {sorted(emul)}; "
                        "each aged library needs its emulation netlists")
    return [Level("fresh", Path(args.fresh))] + [Level(name, aged[name], emul[name]) for name in aged]


def command_line(args, design: Path, top: str) -> str:
    words = ["nudge", "paths", "--fresh", str(args.fresh)]
    for text in args.aged or []:
        words += ["--aged", text]
    for text in args.emul or []:
        words += ["--emul", text]
    words += ["--corner", args.corner, "--design", _shown(design), "--top", top]
    return shlex.join(words)


# The gated designs: the fixed design of nudge map, and a counter whose paths are deep enough to
# tell a library written with the full-swing pin charge (reg4_en's four stages move by 8.9% with
# it, count4's eleven by 13.2%)
GATED = ((mapper.DESIGN, mapper.TOP), (REPO / "tests" / "cases" / "paths" / "count4.v", "count4"))


def designs_of(args) -> list[tuple[Path, str]]:
    designs, tops = args.design or [], args.top or []
    if len(designs) != len(tops):
        raise PathError("each --design takes its --top")
    return [(Path(d), t) for d, t in zip(designs, tops)] or list(GATED)


def run_command(args) -> int:
    kit.check_corner(args.corner)
    report_path = Path(args.report)
    report_path.unlink(missing_ok=True)
    levels = levels_of(args)
    runner = build.runner(args.build, args.jobs)
    sections, failures = [], []
    for design, top in designs_of(args):
        outcome = play(levels, args.corner, design, top, Path(args.workdir) / top, runner)
        for key in outcome.paths:
            for lv in levels:
                sta, spice = outcome.timed[key][lv.name].arrival, outcome.played[key][lv.name].arrival
                print(f"{top} path {outcome.timed[key][lv.name].label} at {lv.label}: OpenSTA {sta:.3f} ps, "
                      f"ngspice {spice:.3f} ps ({100 * (sta - spice) / spice:+.2f}%)")
        sections.append(report(outcome, levels, design, top, command_line(args, design, top)))
        failures += [f"{top}: {f}" for f in outcome.failures]
        print(f"nudge paths: {top}: {len(outcome.paths)} paths, {len(levels)} levels, {outcome.runs} ngspice "
              f"runs started, {outcome.reused} results read from the store, {outcome.seconds:.0f} s")
    report_path.parent.mkdir(parents=True, exist_ok=True)
    report_path.write_text("# Path playback\n\n" + "\n".join(sections))
    for failure in failures:
        print(f"path gate failed: {failure}")
    print(f"nudge paths: report {report_path}")
    return 1 if failures else 0
