"""The build of one cell at one corner: fresh Liberty, emulation netlists, the ageing study and the
aged Liberty (judge before write). Files go under build/:

    build/char/<corner>/<cell>.json         fresh tables, capacitances, refinement record
    build/lib/fresh/<corner>/<cell>.lib     fresh Liberty
    build/emul/<level>/<cell>.sp            emulation netlists, ready for OSDI
    build/age/<corner>/<cell>.json          R3, R5, x, S, the derate choice, held-out and direction rows
    build/lib/aged/<level>/<corner>/<cell>.lib   aged Liberty at every emulated level
"""
from __future__ import annotations

import json
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from nudge_lib import header as hdr
from nudge_lib import kit
from nudge_lib.ageing import derate, study
from nudge_lib.char import constraints, libwrite, plan, pulse
from nudge_lib.liberty import parse
from nudge_lib.liberty import write as libwriter
from nudge_lib.liberty.model import Comment
from nudge_lib.liberty.table import Table
from nudge_lib.liberty.ops import rename_corner
from nudge_lib.spice.run import Runner

GENERATOR = "nudge-lib (nudge char / nudge study ageing)"


def commit() -> str:
    try:
        rev = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                             check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True).stdout.strip()
        return rev + ("+uncommitted" if dirty else "")
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def runner(build: str = "build", workers: int | None = None) -> Runner:
    return Runner(build, workers=workers, osdi=str(kit.osdi_path()))


def _paths(build: Path, corner: str, cell: str) -> dict[str, Path]:
    return {
        "char": build / "char" / corner / f"{cell}.json",
        "fresh_lib": build / "lib" / "fresh" / corner / f"{cell}.lib",
        "age": build / "age" / corner / f"{cell}.json",
    }


def fresh_arcs(record: dict, part: str = "arcs") -> dict:
    """Arcs of a characterisation record (part "arcs": delay arcs; "constraints": setup and hold;
    "pulses": min_pulse_width) that were not left out, keyed for libwrite."""
    out = {}
    for a in record.get(part, []):
        if a["left_out"]:
            continue
        out[tuple(a["key"])] = {"template": a["template"], "index_1": a["index_1"],
                                "index_2": a.get("index_2"), "tables": a["tables"]}
    return out


def timing_arcs(record: dict) -> dict:
    """Every timing group of the fresh cell: delay arcs, setup and hold, min_pulse_width."""
    return fresh_arcs(record) | fresh_arcs(record, "constraints") | fresh_arcs(record, "pulses")


def cell_lib(corner: str, cell: str, arcs: dict, caps: dict, name: str, comment: str):
    head = hdr.project_header(corner)
    group = libwrite.cell_group(hdr.cell_interface(corner, cell), head, arcs, caps)
    return libwrite.library(head, name, [group], comment)


def write_cell_lib(corner: str, cell: str, arcs: dict, caps: dict, path: Path, name: str, comment: str):
    lib = cell_lib(corner, cell, arcs, caps, name, comment)
    path.parent.mkdir(parents=True, exist_ok=True)
    libwriter.write(lib, path)
    return lib


def fresh_left_out(record: dict) -> dict[str, str]:
    """Every table of the cell that missed (a failed run, the between-point target, a search),
    keyed by arc; any one leaves the whole cell out at that corner (second review, case 5)."""
    out = dict(record.get("left_out", {}))
    for part in ("arcs", "constraints", "pulses"):
        for a in record.get(part, []):
            if a["left_out"]:
                out.setdefault("/".join(a["key"]), a["left_out"])
    return out


class SeedError(ValueError):
    """A seed library that cannot seed this corner."""


def read_seed(path: Path, corner: str):
    """A written library to seed the searches at a corner; refused where its operating conditions
    are not the corner's, because every bracket would then start on another corner's values."""
    lib = parse.read(path)
    head = hdr.project_header(corner)
    try:
        cond = lib.group("operating_conditions", lib.attr("default_operating_conditions"))
        seed = (float(cond.attr("voltage")), float(cond.attr("temperature")))
    except (KeyError, TypeError, ValueError) as e:
        raise SeedError(f"{path}: no default operating conditions to compare with corner {corner}: {e}") from e
    if seed != (head.vdd, head.temp):
        raise SeedError(f"{path}: operating conditions {seed[0]:g} V, {seed[1]:g} C are not corner {corner}'s "
                        f"({head.vdd:g} V, {head.temp:g} C); a seed must come from the same corner")
    return lib


def build_fresh(cell: str, corner: str, run: Runner, seed_library: Path | None = None) -> dict:
    """The fresh Liberty of one cell; seed_library, a written library holding the cell, seeds its
    constraint searches (each value confirmed by simulation, constraints.characterise_constraints)."""
    paths = _paths(run.build, corner, cell)
    seeds = read_seed(seed_library, corner) if seed_library else None
    res = plan.characterise(cell, corner, run,
                            committed=constraints.committed_tables(seeds, cell) if seeds else None,
                            committed_pulses=pulse.committed_tables(seeds, cell) if seeds else None)
    record = res.as_dict()
    record["ngspice_started"] = run.count
    record["cell_left_out"] = fresh_left_out(record)
    paths["char"].parent.mkdir(parents=True, exist_ok=True)
    paths["char"].write_text(json.dumps(record, indent=1))
    paths["fresh_lib"].unlink(missing_ok=True)
    if record["cell_left_out"]:
        return record
    write_cell_lib(corner, cell, timing_arcs(record), record["caps"], paths["fresh_lib"],
                   f"nudge_{cell}_{corner}",
                   f"{cell} at {corner}, characterised in ngspice by {GENERATOR}, commit {commit()}; "
                   f"generated file")
    return record


def emulation_netlists(cell: str, drivers, fits, build: Path) -> dict[float, str]:
    base = kit.cell_netlist(cell)
    out = {}
    for level in study.sweep_levels(cell):
        text = study.emulation_text(cell, drivers, fits, level, base)
        path = build / "emul" / study.level_name(level) / f"{cell}.sp"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        out[level] = text
    return out


def arc_sensitivities(network, fresh_arc: dict) -> tuple[dict, str | None]:
    """The sensitivities an arc's derate options draw on, and a note where the output's own
    capacitance cannot be had from its fresh fall_transition."""
    sens = {"x": network.x, "s": network.s, "s50": network.s50, "sm": network.sm, "s50m": network.s50m,
            "c_own": None, "ramp": None}
    try:
        sens["c_own"] = derate.own_capacitance(fresh_arc["index_2"], fresh_arc["tables"]["fall_transition"])
        return sens, None
    except derate.DerateError as e:
        return sens, str(e)


def build_aged(cell: str, corner: str, run: Runner, direction_only: bool = False) -> dict:
    """The ageing study on one cell; writes its aged Liberty only where every gate held."""
    paths = _paths(run.build, corner, cell)
    if not paths["char"].exists():
        raise FileNotFoundError(f"no characterisation record {paths['char']}: run nudge char first")
    fresh = json.loads(paths["char"].read_text())
    head = hdr.project_header(corner)
    iface = hdr.cell_interface(corner, cell)
    edge_arcs = {(a.pin, a.related_pin, a.timing_type): a
                 for a in plan.plan_arcs(cell, iface, kit.cell_ports(cell))}
    arcs = fresh_arcs(fresh)
    if not arcs:
        # every delay arc was left out fresh, so there is no output network to sweep
        record = {"cell": cell, "corner": corner, "commit": commit(), "fits": {}, "arcs": [], "review": [],
                  "notes": [], "constraints": [], "ngspice_started": run.count,
                  "left_out": {"fresh": "left out fresh: " + "; ".join(
                      f"{k}: {v.splitlines()[0]}" for k, v in fresh.get("cell_left_out", {}).items())}}
        paths["age"].parent.mkdir(parents=True, exist_ok=True)
        paths["age"].write_text(json.dumps(record, indent=1))
        for level in study.EMULATION_LEVELS:
            aged_path(run.build, corner, cell, level).unlink(missing_ok=True)
        return record
    outputs = sorted({k[0] for k in arcs})
    fresh_netlist = kit.cell_netlist(cell)
    drivers, fits = study.fit_devices(cell, corner, run, fresh_netlist, outputs)
    emul = emulation_netlists(cell, drivers, fits, run.build)
    record = {"cell": cell, "corner": corner, "commit": commit(),
              "fits": {o: [study.as_dict(f) for f in fs] for o, fs in fits.items()}, "arcs": [],
              "review": [], "notes": [], "left_out": {}}
    if fresh.get("cell_left_out"):
        record["left_out"]["fresh"] = "left out fresh: " + "; ".join(
            f"{k}: {v.splitlines()[0]}" for k, v in fresh["cell_left_out"].items())
    cons = fresh_arcs(fresh, "constraints")
    with ThreadPoolExecutor(1) as side:
        # the aged setup and hold searches go on beside the delay arcs' study, whose point runs
        # start as one batch
        searches = side.submit(aged_constraints, cell, corner, run, iface, edge_arcs, fresh, emul) \
            if cons and not direction_only else None
        run.run([job for key in arcs for job in study.study_jobs(head, cell, edge_arcs[key], arcs[key], emul,
                                                                fresh_netlist, direction_only)],
                progress=f"{cell} ageing study points")
        study_arcs(cell, corner, run, head, arcs, edge_arcs, drivers, fits, emul, fresh_netlist, record,
                   direction_only)
        rows = searches.result() if searches else []
    record["constraints"] = [row for row in rows if "error" not in row]
    for row in rows:
        if "error" in row:
            key = "/".join(row["key"])
            record["left_out"][key] = (record["left_out"].get(key, "") +
                                       f"{row['kind']} search failed at {row['point']}, level "
                                       f"{study.level_name(row['level'])}%: {row['error'].splitlines()[0]}; ")
    for row in record["constraints"]:
        if held_out_missed(row):
            key = "/".join(row["key"])
            record["left_out"][key] = (record["left_out"].get(key, "") +
                                       f"{row['kind']} {row['err']:+.2f} ps at {row['point']}, level "
                                       f"{study.level_name(row['level'])}% (gate {study.CONSTRAINT_GATE_PS:g} ps); ")
    record["ngspice_started"] = run.count
    paths["age"].parent.mkdir(parents=True, exist_ok=True)
    paths["age"].write_text(json.dumps(record, indent=1, default=float))
    if direction_only:
        return record
    # Judge before write: a cell with any miss is left out whole at every aged level, so a mapped
    # design cannot use a cell whose arc is missing (second review, case 5).
    for level in study.EMULATION_LEVELS:
        aged_path(run.build, corner, cell, level).unlink(missing_ok=True)
    if record["left_out"]:
        return record
    for level in study.EMULATION_LEVELS:
        write_aged_level(corner, cell, fresh, record, level, aged_path(run.build, corner, cell, level))
    return record


def study_arcs(cell, corner, run, head, arcs, edge_arcs, drivers, fits, emul, fresh_netlist, record,
               direction_only) -> None:
    """The derate choice and every gate of each delay arc of the cell, into the ageing record."""
    for key, arc in arcs.items():
        out = key[0]
        bad = [f for f in fits[out][:1] if f.error]        # the network's x decides
        if bad:
            record["left_out"]["/".join(key)] = bad[0].error
            continue
        sens, note = arc_sensitivities(fits[out][0], arc)
        if note:
            record["notes"].append(f"{'/'.join(key)}: no own capacitance: {note}")
        edge = edge_arcs[key]
        sens["ramp"] = study.fit_ramp(cell, corner, run, fresh_netlist, out, drivers[out],
                                      fits[out], edge, arc, sens["c_own"])
        st = study.ArcStudy(key, out, sens)
        st.derates, st.choice = study.choose_derates(head, edge, arc, sens, run, emul)
        if not direction_only:
            st.held_out = study.held_out_check(head, edge, arc, sens, st.derates, run, emul, fresh_netlist)
            st.worst = study.worst_rows(st.held_out)
            for cls, row in st.worst.items():
                if held_out_missed(row):
                    st.missed.append(f"{cls}: {row['err']:+.3f} ps against ngspice {row['spice']:.3f} ps at "
                                     f"{row['point']} (slew {row['slew']:.4g} ps, load {row['load']:.4g} fF), "
                                     f"level {study.level_name(row['level'])}%")
            st.changes = study.change_check(head, edge, arc, sens, st.derates, run, emul)
            st.missed += [f"change rule: {f}" for r in st.held_out + st.changes for f in r["change_fail"]]
            st.missed += [f"{r['kind']} beyond {study.GATE_PCT:g}% or {study.GATE_PS:g} ps at {r['point']}, "
                          f"level {study.level_name(r['level'])}%" for r in st.changes if held_out_missed(r)]
            record["review"] += study.review_check(head, cell, edge, arc, sens, st.derates, run, emul,
                                                   fresh_netlist)
        st.direction, st.direction_fail = study.direction_check(head, edge, arc, sens, st.derates,
                                                                run, emul[study.DIRECTION_LEVEL])
        st.missed += [f"direction: {f}" for f in st.direction_fail]
        record["arcs"].append(study.as_dict(st))
        if st.missed:
            record["left_out"]["/".join(key)] = "; ".join(st.missed)


def write_aged_level(corner: str, cell: str, fresh: dict, age: dict, level: float, path: Path) -> None:
    """The aged Liberty of one cell at one level, read back before it stands (readback_fails)."""
    name = f"nudge_{cell}_{corner}"
    arcs = aged_arcs(fresh, age, level)
    comment = (f"{cell} at {corner}, hot-carrier aged at dR3/R3 = {study.level_name(level)}%: the degradation "
               f"is emulated (a series resistor on each output-driving NMOS after the hot-carrier delay paper, "
               f"not a measured aged device; only the output stage is aged); derived by {GENERATOR}, "
               f"commit {commit()}; generated file")
    lib = cell_lib(corner, cell, arcs, fresh["caps"], name, comment)
    path.parent.mkdir(parents=True, exist_ok=True)
    libwriter.write(rename_corner(lib, f"{name}_hci{study.level_name(level)}"), path)
    fails = readback_fails(parse.read(path), {cell: (fresh, age)}, level)
    if fails:
        path.unlink()
        raise ReadbackError(f"{path}: " + "; ".join(fails[:4]))


def held_out_missed(row: dict) -> bool:
    """A row past its bound (ratio = error over the bound)."""
    return row["ratio"] > 1.0


def aged_path(build: Path, corner: str, cell: str, level: float) -> Path:
    return build / "lib" / "aged" / study.level_name(level) / corner / f"{cell}.lib"


def aged_arcs(fresh: dict, age: dict, level: float) -> dict:
    """Every arc of the cell at a level: the delay arcs derated as judged, constraints as fresh."""
    arcs = fresh_arcs(fresh)
    out = {}
    for a in age["arcs"]:
        key = tuple(a["key"])
        tables = derate.derate_tables(arcs[key], a["sens"], level, a["derates"])
        out[key] = dict(arcs[key], tables={k: v.tolist() for k, v in tables.items()})
    return out | fresh_arcs(fresh, "constraints") | fresh_arcs(fresh, "pulses")


class ReadbackError(RuntimeError):
    """An aged file whose tables are not the judged derate of the fresh ones."""


READBACK_PS = 1e-6      # the writer's rounding of table values (six decimals of a ps)


def readback_fails(lib, records: dict, level: float) -> list[str]:
    """Each table of each cell in an aged library read back: aged minus fresh must equal the judged
    derate at that level (falling delay tables) or zero (every other table), to the writer's
    rounding. records: cell -> (fresh characterisation record, ageing record)."""
    fails = []
    for cell, (fresh, age) in records.items():
        group = next((c for c in lib.cells() if c.name == cell), None)
        if group is None:
            fails.append(f"{cell}: not in the file")
            continue
        want = aged_arcs(fresh, age, level)
        seen = set()
        for pin in group.groups("pin"):
            for t in pin.groups("timing"):
                key = libwrite.timing_key(pin.name, t.attr("related_pin"),
                                          t.attr("timing_type", "combinational"), t.attr("when", None))
                if key not in want:
                    fails.append(f"{cell}/{'/'.join(key)}: a timing group that was not judged")
                    continue
                for table in t.groups():
                    if table.type not in want[key]["tables"]:
                        fails.append(f"{cell}/{'/'.join(key)} {table.type}: a table that was not judged")
                        continue
                    seen.add((key, table.type))
                    got = Table.of(table, lib).values
                    expected = np.asarray(want[key]["tables"][table.type], float)
                    if want[key].get("index_2") is None:           # 1-D: one row in the record
                        got, expected = got.ravel(), expected.ravel()
                    if got.shape != expected.shape:
                        fails.append(f"{cell}/{'/'.join(key)} {table.type}: shape {got.shape}, judged {expected.shape}")
                        continue
                    worst = float(np.max(np.abs(got - expected)))
                    if worst > READBACK_PS:
                        fails.append(f"{cell}/{'/'.join(key)} {table.type}: {worst:.4g} ps from the judged "
                                     f"derate at {study.level_name(level)}%")
        missing = {(k, kind) for k, a in want.items() for kind in a["tables"]} - seen
        fails += [f"{cell}/{'/'.join(k)} {kind}: judged but not in the file" for k, kind in sorted(missing)]
    return fails


def aged_constraints(cell, corner, run, iface, edge_arcs, fresh, emul) -> list[dict]:
    """D12: held-out searches of setup and hold on the emulation netlists at the held-out levels,
    seeded at the written value ± 3 ps, with the aged delay run as the long-margin reference."""
    head = hdr.project_header(corner)
    ports = kit.cell_ports(cell)
    c_arcs = {a.record_key: a
              for a in plan.plan_constraints(cell, iface, ports, list(edge_arcs.values()))}
    model_file = str(kit.model_path(corner))
    searchers = {level: constraints.Searcher(head, run, plan.NETLIST_NAME, emul[level], model_file,
                                             f" hci{study.level_name(level)} held-out")
                 for level in study.HELD_OUT_LEVELS}
    records = [c for c in fresh.get("constraints", []) if not c["left_out"]]
    return study.constraint_held_out(searchers, c_arcs, records, fresh["constraint_load"])


class LoadFloorError(RuntimeError):
    """A written input capacitance below the first load of the library's delay tables."""


def load_floor_fails(lib) -> list[str]:
    """Input pins whose capacitance lies below the largest first load of the library's delay and
    slew tables, so a stage driving them would be timed by extrapolation (plan.LOAD_FLOOR_FF)."""
    firsts = [Table.of(g, lib).index_2[0] for cell in lib.cells() for pin in cell.groups("pin")
              for t in pin.groups("timing") for g in t.groups()
              if g.type in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")]
    if not firsts:
        return []
    floor = max(firsts)
    fails = []
    for cell in lib.cells():
        for pin in cell.groups("pin"):
            if pin.attr("direction", None) != "input":
                continue
            for attr in ("capacitance", "rise_capacitance", "fall_capacitance"):
                value = pin.attr(attr, None)
                if value is not None and float(value) < floor:
                    fails.append(f"{cell.name}/{pin.name} {attr} {float(value):g} below the first load "
                                 f"{floor:g} of a delay table")
    return fails


# merged libraries: the CI sample (nudge_ci_tt.lib under build/lib/ci) and the whole written
# library (nudge_tt.lib under build/lib/all)
SAMPLES = {"ci": ("nudge_ci", "nudge-lib CI library"), "all": ("nudge", "nudge-lib library")}


def merged_path(build: Path, corner: str, level: float | None, sample: str = "ci") -> Path:
    tag = "fresh" if level is None else study.level_name(level)
    name = f"{SAMPLES[sample][0]}_{corner}" + ("" if level is None else f"_hci{tag}")
    return build / "lib" / sample / tag / corner / f"{name}.lib"


def merge_ci(cells: list[str], corner: str, build: Path, sample: str = "ci", searches: str | None = None) -> list[Path]:
    """One library per corner and level from the per-cell files, by merge (architecture
    section 5); a cell whose file is missing at a level (left out) is named in the comment, and
    so is how the constraint searches started where `searches` says it. Each aged library is
    read back after writing (readback_fails)."""
    from nudge_lib.liberty.ops import merge

    written = []
    for level in (None, *study.EMULATION_LEVELS):
        folder = build / "lib" / ("fresh" if level is None else f"aged/{study.level_name(level)}") / corner
        present = [c for c in cells if (folder / f"{c}.lib").exists()]
        missing = [c for c in cells if c not in present]
        path = merged_path(build, corner, level, sample)
        path.unlink(missing_ok=True)
        if not present:
            continue
        libs = [parse.read(folder / f"{c}.lib") for c in present]
        name = path.stem
        what = ("fresh" if level is None else
                f"hot-carrier aged at dR3/R3 = {study.level_name(level)}%: the degradation is emulated "
                f"(a series resistor on each output-driving NMOS after the hot-carrier delay paper, not a "
                f"measured aged device; only the output stage is aged)")
        comment = (f"{SAMPLES[sample][1]} at {corner}, {what}; cells {', '.join(present)}"
                   + (f"; left out: {', '.join(missing)}" if missing else "")
                   + (f"; {searches}" if searches else "")
                   + f"; merged by {GENERATOR}, commit {commit()}; generated file")
        lib = merge(libs, name, comment=comment)
        lib = rename_corner(lib, name)
        lib.leading = [lib.leading[0], Comment(" " + comment + " ")]   # the kit licence, then ours
        path.parent.mkdir(parents=True, exist_ok=True)
        libwriter.write(lib, path)
        if level is None and (fails := load_floor_fails(lib)):
            path.unlink()
            raise LoadFloorError(f"{path}: " + "; ".join(fails[:4]))
        if level is not None:
            records = {c: tuple(json.loads((build / part / corner / f"{c}.json").read_text())
                                for part in ("char", "age")) for c in present}
            fails = readback_fails(parse.read(path), records, level)
            if fails:
                path.unlink()
                raise ReadbackError(f"{path}: " + "; ".join(fails[:4]))
        written.append(path)
    return written
