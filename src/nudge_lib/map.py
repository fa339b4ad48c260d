"""Map a small design onto Liberty files with Yosys and time the netlist in OpenSTA (`nudge map`)."""
from __future__ import annotations

import argparse
import re
import string
import sys
import time
from collections import Counter
from dataclasses import dataclass, field
from importlib import resources
from pathlib import Path
from typing import Iterable

import numpy as np

from nudge_lib import tools
from nudge_lib.header import HeaderError, unit_scale
from nudge_lib.liberty import expr, ops
from nudge_lib.liberty.model import Group, Library, format_number
from nudge_lib.liberty.parse import LibertyError, read
from nudge_lib.liberty.write import write
from nudge_lib.tools import ToolError, ToolRunError, tail

__all__ = ["MapError", "MapResult", "LibrarySet", "check_netlist", "map_design", "netlist_cells",
           "main", "DESIGN", "TOP", "CLOCK", "PERIOD_PS", "TIMEOUT_S"]

REPO = Path(__file__).resolve().parents[2]
DESIGN = REPO / "tests" / "cases" / "map" / "reg4_en.v"
TOP = "reg4_en"
CLOCK = "clk"
PERIOD_PS = 1000.0
STA_SCRIPT = REPO / "tcl" / "map_sta.tcl"
ROUTE_LIBERTY = "abc -liberty"
ROUTE_NAND = "abc -g NAND, techmap"
ROUTE_NONE = "none"
TIMEOUT_S = 300.0                       # per Yosys, yosys-abc or OpenSTA run


class MapError(RuntimeError):
    """The design does not map onto the library, or OpenSTA does not time it cleanly.
    ``stray`` holds the cells of the netlist that are not library cells (type: count)."""

    def __init__(self, message: str, stray: dict[str, int] | None = None):
        super().__init__(message)
        self.stray = dict(stray or {})


@dataclass
class MapResult:
    libs: list[Path]
    top: str
    route: str                          # the combinational step Yosys ran
    cells: dict[str, int]               # instantiated cells by type
    setup_slack_ps: float               # worst slack of report_checks -path_delay max
    hold_slack_ps: float                # worst slack of report_checks -path_delay min
    setup_slack_text: str               # as OpenSTA printed it, in the first library's time unit
    hold_slack_text: str
    netlist: Path
    sta_report: str
    seconds: float                      # wall time of the whole map_design run
    yosys_warnings: list[str] = field(default_factory=list)


# libraries

@dataclass
class _Comb:
    name: str
    inputs: tuple[str, ...]
    output: str
    table: tuple[bool, ...]             # output over the inputs, first input the lowest bit


def _has_state(cell: Group) -> bool:
    return any(cell.groups(t) for t in ("ff", "latch", "ff_bank", "latch_bank", "statetable"))


def _comb(cell: Group) -> _Comb | None:
    """The cell as one Boolean function of its input pins, or None (sequential, several
    outputs, bus pins, dont_use, or an output function that is not of the input pins)."""
    if _has_state(cell) or cell.groups("bus") or cell.groups("bundle"):
        return None
    if cell.attr("dont_use", "false").lower() == "true":
        return None
    pins = cell.groups("pin")
    inputs = tuple(p.name for p in pins if p.attr("direction", "") == "input")
    outputs = [p for p in pins if p.attr("direction", "") == "output"]
    if len(outputs) != 1 or not inputs:
        return None
    text = outputs[0].attr("function", "")
    if not text:
        return None
    try:
        tree = expr.parse(text)
        if not set(expr.identifiers(text)) <= set(inputs):
            return None
        table = expr.truth_table(tree, inputs)
    except expr.ExpressionError:
        return None
    return _Comb(cell.name, inputs, outputs[0].name, tuple(bool(v) for v in np.asarray(table)))


class LibrarySet:
    """The Liberty files of one map run, read with the project's object model."""

    def __init__(self, paths: Iterable[Path]):
        self.paths = [Path(p) for p in paths]
        if not self.paths:
            raise MapError("nudge map: no Liberty file given")
        self.libraries: list[Library] = []
        where: dict[str, Path] = {}
        for p in self.paths:
            if not p.is_file():
                raise MapError(f"Liberty file not found: {p}")
            try:
                lib = read(p)
            except LibertyError as exc:
                raise MapError(f"Liberty file {p} does not read: {exc}") from None
            for c in lib.cells():
                if c.name in where:
                    raise MapError(f"cell {c.name} is in {where[c.name]} and in {p}")
                where[c.name] = p
            self.libraries.append(lib)
        self.cells = set(where)
        self.comb = [c for lib in self.libraries for cell in lib.cells() if (c := _comb(cell))]
        self.inverters = [c for c in self.comb if len(c.inputs) == 1 and c.table == (True, False)]
        self.buffers = [c for c in self.comb if len(c.inputs) == 1 and c.table == (False, True)]
        self.nand2 = [c for c in self.comb if len(c.inputs) == 2 and c.table == (True, True, True, False)]
        self.classes = {(len(c.inputs), c.table) for c in self.comb}

    def label(self) -> str:
        return ", ".join(p.name for p in self.paths)

    def time_unit_ps(self) -> float:
        """The time_unit of the files in ps; files that differ are a MapError."""
        units = {}
        for p, lib in zip(self.paths, self.libraries):
            text = lib.attr("time_unit", "1ns")
            try:
                units[p] = unit_scale(text, "s") / 1e-12
            except HeaderError as exc:
                raise MapError(f"{p}: time_unit: {exc}") from None
        if len(set(units.values())) > 1:
            raise MapError("Liberty files differ in time_unit: "
                           + ", ".join(f"{p.name} {v:g} ps" for p, v in units.items()))
        return next(iter(units.values()))

    def route(self) -> str:
        # ABC in Yosys 0.69 refuses a library with fewer than 3 combinational cell classes and
        # stops without a buffer ("ABC failed with status B"). Smaller sets go through
        # abc -g NAND, whose NAND and NOT templates/map_cells.v maps onto library cells.
        if len(self.classes) >= 3 and self.buffers:
            return ROUTE_LIBERTY
        if self.inverters and self.nand2:
            return ROUTE_NAND
        return ROUTE_NONE

    def missing_note(self) -> str:
        """Why the files give ABC no route, for the error text."""
        parts = [f"{len(self.classes)} combinational cell classes"
                 + (f" ({', '.join(sorted(c.name for c in self.comb))})" if self.comb else "")
                 + (", a buffer" if self.buffers else ", no buffer")]
        parts.append("an inverter" if self.inverters else
                     "no inverter (no cell whose function is a single inversion of one input)")
        parts.append("a two-input NAND" if self.nand2 else "no two-input NAND")
        return ("the files hold " + "; ".join(parts) + "; abc -liberty needs at least 3 classes "
                "with a buffer, the NAND route an inverter and a two-input NAND")


# netlist check

_COMMENT = re.compile(r"/\*.*?\*/|//[^\n]*|\(\*.*?\*\)", re.DOTALL)
_IDENT = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
_INSTANCE = re.compile(rf"^\s*({_IDENT})\s+(?:#\s*\(.*?\)\s*)?({_IDENT})\s*(?:\[[^\]]*\]\s*)?\(", re.DOTALL)
_MODULE = re.compile(rf"\bmodule\s+({_IDENT})")
_KEYWORDS = frozenset({"module", "macromodule", "input", "output", "inout", "wire", "reg", "assign",
                       "always", "initial", "parameter", "localparam", "function", "task",
                       "generate", "genvar", "integer", "real", "specify", "supply0", "supply1",
                       "tri", "wand", "wor", "defparam"})


def _name(ident: str) -> str:
    return ident[1:] if ident.startswith("\\") else ident


def netlist_cells(text: str) -> dict[str, int]:
    """Instances in a structural Verilog netlist by cell type (escaped names unescaped);
    instances of modules defined in the same text are hierarchy and are not counted."""
    text = _COMMENT.sub(" ", text)
    modules = {_name(m) for m in _MODULE.findall(text)}
    count: Counter = Counter()
    for stmt in re.sub(r"\bendmodule\b", ";", text).split(";"):
        m = _INSTANCE.match(stmt)
        if not m:
            continue
        cell = _name(m.group(1))
        if cell in _KEYWORDS or cell in modules:
            continue
        count[cell] += 1
    return dict(sorted(count.items()))


def check_netlist(text: str, library_cells: Iterable[str], inverters: Iterable[str] = (),
                  where: str = "netlist") -> dict[str, int]:
    """The netlist's cells by type, or MapError naming every cell that is not a library cell:
    Yosys internal cells ($_...) and cells from anywhere else. When $_NOT_ remains and
    `inverters` is empty, the error says the library lacks an inverter."""
    cells = netlist_cells(text)
    lib = set(library_cells)
    stray = {c: n for c, n in cells.items() if c not in lib}
    if not stray:
        return cells
    internal = {c: n for c, n in stray.items() if c.startswith("$")}
    other = {c: n for c, n in stray.items() if not c.startswith("$")}
    parts = []
    if internal:
        parts.append("Yosys internal cells remain: " + ", ".join(f"{c} x{n}" for c, n in internal.items()))
    if other:
        parts.append("cells that are not in the library: " + ", ".join(f"{c} x{n}" for c, n in other.items()))
    if "$_NOT_" in internal and not list(inverters):
        parts.append("the library has no inverter (no cell whose function is a single inversion), "
                     "so the $_NOT_ cells cannot be mapped")
    raise MapError(f"{where}: " + "; ".join(parts), stray)


# tool runs

def _template(name: str) -> string.Template:
    return string.Template(resources.files("nudge_lib").joinpath("templates", name).read_text())


def _yosys_path(p: Path) -> str:
    text = str(p)
    if '"' in text:
        raise MapError(f"a path with a double quote cannot go into a Yosys script: {text}")
    return text


def _liberty_args(paths: list[Path]) -> str:
    return " ".join(f'-liberty "{_yosys_path(p)}"' for p in paths)


def _comb_map(libset: LibrarySet, workdir: Path) -> tuple[str, str]:
    route = libset.route()
    if route == ROUTE_LIBERTY:
        if len(libset.paths) == 1 and not libset.paths[0].name.endswith(".gz"):
            abc_lib = libset.paths[0]
        else:
            # ABC checks each file on its own and reads no gzip: one plain merged copy.
            abc_lib = workdir / "abc.lib"
            try:
                write(ops.merge(libset.libraries, "nudge_map_abc"), abc_lib)
            except ops.OpError as exc:
                raise MapError(f"{libset.label()}: the files do not merge for ABC: {exc}") from None
        return route, f'abc -liberty "{_yosys_path(abc_lib)}"'
    if route == ROUTE_NAND:
        inv, nand = libset.inverters[0], libset.nand2[0]
        rules = workdir / "map_cells.v"
        rules.write_text(_template("map_cells.v").substitute(
            inv_cell=inv.name, inv_a=inv.inputs[0], inv_y=inv.output,
            nand_cell=nand.name, nand_a=nand.inputs[0], nand_b=nand.inputs[1], nand_y=nand.output))
        return route, f'abc -g NAND\ntechmap -map "{_yosys_path(rules)}"'
    return route, "# no combinational step: " + libset.missing_note()


def _abc_reads(libset: LibrarySet, workdir: Path, timeout_s: float) -> None:
    """ABC's Liberty reader on each file, as Yosys users' abc -liberty and dfflibmap flows meet it,
    whichever route this run takes."""
    for path in libset.paths:
        log = workdir / f"yosys-abc.{path.name.removesuffix('.gz').removesuffix('.lib')}.log"
        try:
            tools.abc_read_lib(path, log, timeout_s)
        except ToolRunError as exc:
            raise MapError(str(exc)) from None


def _run_yosys(libset: LibrarySet, verilog: Path, top: str, workdir: Path,
               timeout_s: float) -> tuple[str, Path, list[str]]:
    route, comb = _comb_map(libset, workdir)
    netlist = workdir / f"{top}.mapped.v"
    netlist.unlink(missing_ok=True)
    script = workdir / "map.ys"
    script.write_text(_template("map.ys").substitute(
        read_liberty="\n".join(f'read_liberty -lib "{_yosys_path(p)}"' for p in libset.paths),
        verilog=_yosys_path(verilog), top=top, liberty_args=_liberty_args(libset.paths),
        comb_map=comb, netlist=_yosys_path(netlist)))
    log = workdir / "yosys.log"
    log.unlink(missing_ok=True)
    try:
        code, out = tools.yosys(script, workdir, log, timeout_s)
    except ToolRunError as exc:
        raise MapError(str(exc)) from None

    if code != 0 or not netlist.is_file():
        note = "" if route != ROUTE_NONE else "\n" + libset.missing_note()
        raise MapError(f"yosys failed on {verilog.name} with {libset.label()} (exit {code}, "
                       f"route {route}; log {log}):\n{tail(out)}{note}")
    warnings = [ln.strip() for ln in out.splitlines() if "Warning" in ln]
    return route, netlist, warnings


_SLACK = re.compile(r"^\s*(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s+slack\s+\((MET|VIOLATED)\)", re.MULTILINE)


_REGISTERS = re.compile(r"^map_sta: registers (\d+), data pins with setup and hold paths (\d+)$", re.MULTILINE)


def _section(text: str, start: str, end: str) -> str | None:
    i = text.find(start)
    j = text.find(end, i + 1) if i >= 0 else -1
    return text[i + len(start):j] if i >= 0 and j >= 0 else None


def _run_sta(libset: LibrarySet, netlist: Path, top: str, workdir: Path,
             timeout_s: float) -> tuple[str, str, str]:
    if not STA_SCRIPT.is_file():
        raise MapError(f"OpenSTA script not found: {STA_SCRIPT}")
    unit_ps = libset.time_unit_ps()
    variables = {"MAP_LIBERTY": "\n".join(str(p) for p in libset.paths),
                 "MAP_NETLIST": str(netlist), "MAP_TOP": top, "MAP_CLOCK": CLOCK,
                 "MAP_PERIOD": format_number(PERIOD_PS / unit_ps)}
    log = workdir / "sta.log"
    try:
        code, out = tools.sta(STA_SCRIPT, workdir, variables, log, timeout_s)
    except ToolRunError as exc:
        raise MapError(str(exc)) from None
    where = f"OpenSTA on {netlist.name} with {libset.label()} (log {log})"
    bad = [ln for ln in out.splitlines() if "Warning" in ln or "Error" in ln]
    if code != 0 or bad:
        raise MapError(f"{where}: exit {code}"
                       + (", " + str(len(bad)) + " lines with Warning or Error" if bad else "")
                       + f":\n{tail(out)}")
    m = _REGISTERS.search(out)
    if not m:
        raise MapError(f"{where}: no register count in the output:\n{tail(out)}")
    registers, timed = int(m.group(1)), int(m.group(2))
    if timed < registers:
        untimed = re.findall(r"^map_sta: untimed (.*)$", out, re.MULTILINE)
        raise MapError(f"{where}: {registers} registers, {timed} data pins with setup and hold paths; "
                       "a flip-flop cell without a setup_rising and a hold_rising timing group on its "
                       "data pin leaves register inputs untimed"
                       + (": " + "; ".join(untimed) if untimed else ""))
    slacks = []
    for start, end in (("map_sta: path_delay max", "map_sta: path_delay min"),
                       ("map_sta: path_delay min", "map_sta: end")):
        sec = _section(out, start, end)
        m = _SLACK.search(sec or "")
        if not m:
            raise MapError(f"{where}: no path report after '{start}':\n{tail(out)}")
        slacks.append(m.group(1))
    return slacks[0], slacks[1], out


def map_design(libs: list[Path], verilog: Path, top: str, workdir: Path,
               timeout_s: float = TIMEOUT_S) -> MapResult:
    """Read each of `libs` with ABC's Liberty reader, map `verilog` (top module `top`) onto their
    union with Yosys, check that every cell is a library cell, time it in OpenSTA; MapError (or
    ToolError) otherwise. Each tool run is bounded by timeout_s."""
    t0 = time.perf_counter()
    libs = [Path(p).resolve() for p in libs]
    verilog = Path(verilog).resolve()
    if not verilog.is_file():
        raise MapError(f"design not found: {verilog}")
    libset = LibrarySet(libs)
    tools.require("yosys", "sta", "yosys-abc")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    _abc_reads(libset, workdir, timeout_s)
    route, netlist, warnings = _run_yosys(libset, verilog, top, workdir, timeout_s)
    where = f"{top} on {libset.label()} (route {route})"
    try:
        cells = check_netlist(netlist.read_text(), libset.cells, [c.name for c in libset.inverters], where)
    except MapError as exc:
        note = "\n" + libset.missing_note() if route == ROUTE_NONE else ""
        raise MapError(f"{exc}{note}", exc.stray) from None
    setup, hold, report = _run_sta(libset, netlist, top, workdir, timeout_s)
    unit_ps = libset.time_unit_ps()
    return MapResult(libs=libs, top=top, route=route, cells=cells,
                     setup_slack_ps=float(setup) * unit_ps, hold_slack_ps=float(hold) * unit_ps,
                     setup_slack_text=setup, hold_slack_text=hold, netlist=netlist, sta_report=report,
                     seconds=time.perf_counter() - t0, yosys_warnings=warnings)


# command

def _line(res: MapResult) -> str:
    cells = ", ".join(f"{c} {n}" for c, n in res.cells.items())
    return (f"{' + '.join(p.name for p in res.libs)}: {res.top} mapped ({res.route}): {cells}; "
            f"setup slack {res.setup_slack_ps:.3f} ps, hold slack {res.hold_slack_ps:.3f} ps "
            f"(clock {PERIOD_PS:g} ps); {res.seconds:.2f} s"
            + (f"; {len(res.yosys_warnings)} Yosys warnings" if res.yosys_warnings else ""))


def main(argv: list[str] | None = None) -> int:
    """nudge map LIB [LIB ...] [--merged] [--design V --top T] [--workdir DIR]

    Maps the design onto each LIB in turn, or with --merged onto the union of all LIBs in one
    run. Prints one line per run; exit 0 when every run mapped and timed, 1 otherwise."""
    p = argparse.ArgumentParser(prog="nudge map", description="map a small design onto Liberty files "
                                "with Yosys and time it in OpenSTA (design review D6)")
    p.add_argument("libs", nargs="+", type=Path, metavar="LIB")
    p.add_argument("--merged", action="store_true", help="map onto the union of all LIB files at once")
    p.add_argument("--design", type=Path, default=DESIGN, help="Verilog design (default: the 4-bit "
                   "register with enable, tests/cases/map/reg4_en.v)")
    p.add_argument("--top", default=TOP)
    p.add_argument("--workdir", type=Path, default=Path("build") / "map")
    args = p.parse_args(argv)
    runs = [(list(args.libs), args.workdir / "merged")] if args.merged else \
           [([lib], args.workdir / lib.name.removesuffix(".gz").removesuffix(".lib")) for lib in args.libs]
    failed = 0
    for libs, workdir in runs:
        try:
            print(_line(map_design(libs, args.design, args.top, workdir)), flush=True)
        except (MapError, ToolError) as exc:
            failed += 1
            print(f"nudge map: {' + '.join(str(l) for l in libs)}: {type(exc).__name__}: {exc}",
                  file=sys.stderr, flush=True)
    print(f"nudge map: {len(runs) - failed} of {len(runs)} runs mapped and timed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
