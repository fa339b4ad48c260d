"""The choice of the written input capacitance (`nudge study capacitance`).

The same fresh library is written twice, once with the window charge of every input pin and once
with its full-swing charge, from the characterisation records of its cells. Designs that are not
the path gate's are mapped and timed in OpenSTA on each, and their worst register-to-register
paths are played back in ngspice (macro.playback). The basis whose worst arrival error is smaller
is the one the library must write (caps.WRITTEN_BASIS); the study fails where they differ.
"""
from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path

from nudge_lib import build
from nudge_lib.char import caps as capmod
from nudge_lib.char import libwrite
from nudge_lib.header import project_header
from nudge_lib.liberty.model import Attr, Complex, Library
from nudge_lib.liberty.parse import read
from nudge_lib.liberty.write import write
from nudge_lib.macro import playback
from nudge_lib.spice.run import Runner

REPO = Path(__file__).resolve().parents[3]
DESIGNS = (("chain8", REPO / "tests" / "cases" / "paths" / "chain8.v"),)
CAP_ATTRS = ("capacitance", "rise_capacitance", "rise_capacitance_range", "fall_capacitance",
             "fall_capacitance_range")


class StudyError(RuntimeError):
    """A record or library the study cannot use, or a written basis the study does not choose."""


def with_basis(lib: Library, records: dict[str, dict], basis: str, corner: str) -> Library:
    """A copy of lib whose input pins carry the capacitance of one basis, from the cells' records,
    written as the library writer writes it."""
    head = project_header(corner)
    out = lib.copy()
    for cell in out.cells():
        if cell.name not in records:
            raise StudyError(f"no characterisation record of {cell.name}")
        for pin in cell.groups("pin"):
            if pin.attr("direction", None) != "input":
                continue
            record = records[cell.name]["caps"].get(pin.name)
            if record is None:
                raise StudyError(f"{cell.name}/{pin.name}: no capacitance record")
            attrs = libwrite.cap_attrs(capmod.written(record, basis), head)
            written = [n for n, c in enumerate(pin.children)
                       if isinstance(c, (Attr, Complex)) and c.name in CAP_ATTRS]
            if not written:
                raise StudyError(f"{cell.name}/{pin.name}: no capacitance attribute to replace")
            kept = [c for n, c in enumerate(pin.children) if n not in written]
            pin.children[:] = kept[:written[0]] + attrs + kept[written[0]:]
    return out


@dataclass
class Figure:
    design: str
    basis: str
    path: str
    sta: float
    spice: float

    @property
    def error(self) -> float:
        return (self.sta - self.spice) / self.spice


def worst(figures: list[Figure], basis: str) -> Figure:
    """The figure of the basis with the largest error in size."""
    mine = [f for f in figures if f.basis == basis]
    if not mine:
        raise StudyError(f"no path was timed on the {basis} basis")
    return max(mine, key=lambda f: abs(f.error))


def choose_basis(figures: list[Figure]) -> str:
    """The basis whose worst arrival error is the smaller; a tie is undecided, an error."""
    errors = {b: abs(worst(figures, b).error) for b in capmod.BASES}
    ranked = sorted(errors, key=errors.get)
    if errors[ranked[0]] == errors[ranked[1]]:
        raise StudyError(f"the bases give the same worst error, {errors[ranked[0]]:.4%}")
    return ranked[0]


def study(library: Path, records_dir: Path, corner: str, workdir: Path, runner: Runner) -> list[Figure]:
    lib = read(library)
    records = {}
    for cell in lib.cells():
        path = records_dir / f"{cell.name}.json"
        if not path.is_file():
            raise StudyError(f"no characterisation record of {cell.name}: {path}")
        records[cell.name] = json.loads(path.read_text())
    figures = []
    for basis in capmod.BASES:
        variant = workdir / f"{library.stem}_{basis}.lib"
        variant.parent.mkdir(parents=True, exist_ok=True)
        write(with_basis(lib, records, basis, corner), variant)
        for name, design in DESIGNS:
            outcome = playback.play([playback.Level("fresh", variant)], corner, design, name,
                                    workdir / basis / name, runner)
            for key in outcome.paths:
                timed = outcome.timed[key]["fresh"]
                figures.append(Figure(name, basis, timed.label, timed.arrival,
                                      outcome.played[key]["fresh"].arrival))
    return figures


def report(figures: list[Figure], chosen: str, library: Path, command: str) -> str:
    out = ["# Choice of the written input capacitance", "",
           "Each input pin's capacitance is measured in every side state of the other inputs on two "
           "bases: the charge over a full swing from an ideal source, over VDD, and the charge that "
           f"the pin takes while an {capmod.DRIVER} driver moves between its delay thresholds, over "
           "the pin's voltage change in that window. The library "
           f"{library.name} was written on each basis from the same records, and designs that are "
           "not the path gate's were mapped, timed in OpenSTA and played back in ngspice on each.", "",
           "| Design | Basis | Path | OpenSTA arrival (ps) | ngspice arrival (ps) | Error |",
           "|---|---|---|---|---|---|"]
    for f in figures:
        out.append(f"| {f.design} | {f.basis} | `{f.path}` | {f.sta:.3f} | {f.spice:.3f} | {100 * f.error:+.2f}% |")
    out.append("")
    for basis in capmod.BASES:
        w = worst(figures, basis)
        out.append(f"- {basis}: worst error {100 * w.error:+.2f}% ({w.design}, `{w.path}`).")
    out += ["", f"The {chosen} basis has the smaller worst error and is the one the library writes.", "",
            f"Generated by `{command}` at commit {build.commit()}.", ""]
    return "\n".join(out)


def run_command(args) -> int:
    runner = build.runner(args.build, args.jobs)
    figures = study(Path(args.library), Path(args.records), args.corner, Path(args.workdir), runner)
    chosen = choose_basis(figures)
    command = (f"nudge study capacitance --library {args.library} --records {args.records} "
               f"--corner {args.corner}")
    Path(args.report).parent.mkdir(parents=True, exist_ok=True)
    Path(args.report).write_text(report(figures, chosen, Path(args.library), command))
    for f in figures:
        print(f"{f.design} {f.basis} {f.path}: OpenSTA {f.sta:.3f} ps, ngspice {f.spice:.3f} ps "
              f"({100 * f.error:+.2f}%)")
    if chosen != capmod.WRITTEN_BASIS:
        print(f"nudge study capacitance: the study chooses the {chosen} basis and the library writes "
              f"the {capmod.WRITTEN_BASIS} one", flush=True)
        return 1
    print(f"nudge study capacitance: the {chosen} basis, as written; report {args.report}")
    return 0
