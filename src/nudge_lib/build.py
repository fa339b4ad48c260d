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
from pathlib import Path


from nudge_lib import header as hdr
from nudge_lib import kit
from nudge_lib.ageing import derate, study
from nudge_lib.char import constraints, libwrite, plan
from nudge_lib.liberty import write as libwriter
from nudge_lib.liberty.model import Comment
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
    """Arcs of a characterisation record (part "arcs": delay arcs; "constraints": setup and hold)
    that were not left out, keyed for libwrite."""
    out = {}
    for a in record.get(part, []):
        if a["left_out"]:
            continue
        out[tuple(a["key"])] = {"template": a["template"], "index_1": a["index_1"],
                                "index_2": a["index_2"], "tables": a["tables"]}
    return out


def write_cell_lib(corner: str, cell: str, arcs: dict, caps: dict, path: Path, name: str, comment: str):
    head = hdr.project_header(corner)
    iface = hdr.cell_interface(corner, cell)
    group = libwrite.cell_group(iface, head, arcs, caps)
    lib = libwrite.library(head, name, [group], comment)
    path.parent.mkdir(parents=True, exist_ok=True)
    libwriter.write(lib, path)
    return lib


def build_fresh(cell: str, corner: str, run: Runner) -> dict:
    paths = _paths(run.build, corner, cell)
    res = plan.characterise(cell, corner, run)
    record = res.as_dict()
    record["ngspice_started"] = run.count
    paths["char"].parent.mkdir(parents=True, exist_ok=True)
    paths["char"].write_text(json.dumps(record, indent=1))
    caps = {k: tuple(v) for k, v in record["caps"].items()}
    write_cell_lib(corner, cell, fresh_arcs(record) | fresh_arcs(record, "constraints"), caps, paths["fresh_lib"],
                   f"nudge_{cell}_{corner}",
                   f"{cell} at {corner}, characterised in ngspice by {GENERATOR}, commit {commit()}; "
                   f"generated file")
    return record


def emulation_netlists(cell: str, drivers, fits, build: Path) -> dict[float, str]:
    base = kit.cell_netlist(cell)
    out = {}
    for level in study.EMULATION_LEVELS:
        text = study.emulation_text(cell, drivers, fits, level, base)
        path = build / "emul" / study.level_name(level) / f"{cell}.sp"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        out[level] = text
    return out


def build_aged(cell: str, corner: str, run: Runner, direction_only: bool = False) -> dict:
    """The ageing study on one cell; writes the aged Liberty of the arcs that passed."""
    paths = _paths(run.build, corner, cell)
    if not paths["char"].exists():
        raise FileNotFoundError(f"no characterisation record {paths['char']}: run nudge char first")
    fresh = json.loads(paths["char"].read_text())
    head = hdr.project_header(corner)
    iface = hdr.cell_interface(corner, cell)
    edge_arcs = {(a.pin, a.related_pin, a.timing_type): a
                 for a in plan.plan_arcs(cell, iface, kit.cell_ports(cell))}
    arcs = fresh_arcs(fresh)
    outputs = sorted({k[0] for k in arcs})
    fresh_netlist = kit.cell_netlist(cell)
    drivers, fits = study.fit_devices(cell, corner, run, fresh_netlist, outputs)
    emul = emulation_netlists(cell, drivers, fits, run.build)
    record = {"cell": cell, "corner": corner, "commit": commit(),
              "fits": {o: [study.as_dict(f) for f in fs] for o, fs in fits.items()}, "arcs": [],
              "left_out": {}}
    for key, arc in arcs.items():
        out = key[0]
        bad = [f for f in fits[out][:1] if f.error]        # the network's x decides
        if bad:
            record["left_out"]["/".join(key)] = bad[0].error
            continue
        network = fits[out][0]                 # the output's pull-down network (study.fit_devices)
        sens = {"x": network.x, "s": network.s, "s50": network.s50, "sm": network.sm, "s50m": network.s50m}
        st = study.ArcStudy(key, out, sens)
        edge = edge_arcs[key]
        # The derate of each falling table is fixed per arc by the choice runs (grid points, 5, 10, 20%).
        st.derates, st.choice = study.choose_derates(head, edge, arc, sens, run, emul)
        if not direction_only:
            st.held_out = study.held_out_check(head, edge, arc, sens, st.derates, run, emul, fresh_netlist)
            st.worst = study.worst_rows(st.held_out)
            for cls, row in st.worst.items():
                if row["ratio"] > 1.0:
                    st.missed.append(f"{cls}: {row['err']:+.3f} ps against ngspice {row['spice']:.3f} ps at "
                                     f"{row['point']} (slew {row['slew']:.4g} ps, load {row['load']:.4g} fF), "
                                     f"level {study.level_name(row['level'])}%")
        st.direction, st.direction_fail = study.direction_check(head, edge, arc, sens, st.derates,
                                                                run, emul[study.DIRECTION_LEVEL])
        st.missed += [f"direction: {f}" for f in st.direction_fail]
        record["arcs"].append(study.as_dict(st))
        if st.missed:
            record["left_out"]["/".join(key)] = "; ".join(st.missed)
    cons = fresh_arcs(fresh, "constraints")
    record["constraints"] = []
    if cons and not direction_only:
        record["constraints"] = aged_constraints(cell, corner, run, iface, edge_arcs, fresh, emul)
        for row in record["constraints"]:
            if row["ratio"] > 1.0:
                key = "/".join(row["key"])
                record["left_out"][key] = (record["left_out"].get(key, "") +
                                           f"{row['kind']} {row['err']:+.2f} ps at {row['point']}, level "
                                           f"{study.level_name(row['level'])}% (gate {study.CONSTRAINT_GATE_PS:g} ps); ")
    record["ngspice_started"] = run.count
    paths["age"].parent.mkdir(parents=True, exist_ok=True)
    paths["age"].write_text(json.dumps(record, indent=1, default=float))
    if direction_only:
        return record
    # Judge before write: a cell with any arc left out is left out whole at every aged level, so a
    # mapped design cannot use a cell whose arc is missing (design review case of a left-out arc).
    for level in study.EMULATION_LEVELS:
        stale = run.build / "lib" / "aged" / study.level_name(level) / corner / f"{cell}.lib"
        stale.unlink(missing_ok=True)
    if record["left_out"]:
        return record
    passed = {tuple(a["key"]): a for a in record["arcs"] if not a["missed"]}
    kept_constraints = {k: v for k, v in cons.items() if "/".join(k) not in record["left_out"]}
    caps = {k: tuple(v) for k, v in fresh["caps"].items()}
    for level in study.EMULATION_LEVELS:
        aged = {}
        for key, a in passed.items():
            tables = derate.derate_tables(arcs[key]["tables"], a["sens"], level, a["derates"])
            aged[key] = dict(arcs[key], tables={k: v.tolist() for k, v in tables.items()})
        aged |= kept_constraints          # constraints are not derated (architecture section 7)
        path = run.build / "lib" / "aged" / study.level_name(level) / corner / f"{cell}.lib"
        name = f"nudge_{cell}_{corner}"
        comment = (f"{cell} at {corner}, hot-carrier aged at dR3/R3 = {study.level_name(level)}%: the degradation "
                   f"is emulated (a series resistor on each output-driving NMOS after the hot-carrier delay paper, "
                   f"not a measured aged device); derived by {GENERATOR}, commit {commit()}; generated file")
        lib = write_cell_lib(corner, cell, aged, caps, path, name, comment)
        renamed = rename_corner(lib, f"{name}_hci{study.level_name(level)}")
        libwriter.write(renamed, path)
    return record


def aged_constraints(cell, corner, run, iface, edge_arcs, fresh, emul) -> list[dict]:
    """D12: held-out searches of setup and hold on the emulation netlists at the held-out levels,
    seeded at the written value ± 3 ps, with the aged delay run as the long-margin reference."""
    head = hdr.project_header(corner)
    ports = kit.cell_ports(cell)
    c_arcs = {(a.pin, a.related_pin, a.timing_type): a
              for a in constraints.plan_constraint_arcs(cell, iface, ports, list(edge_arcs.values()))}
    model_file = str(kit.model_path(corner))
    searchers = {level: constraints.Searcher(head, run, plan.NETLIST_NAME, emul[level], model_file,
                                             f" hci{study.level_name(level)} held-out")
                 for level in study.HELD_OUT_LEVELS}
    records = [c for c in fresh.get("constraints", []) if not c["left_out"]]
    return study.constraint_held_out(searchers, c_arcs, records, fresh["constraint_load"])


def merged_path(build: Path, corner: str, level: float | None) -> Path:
    tag = "fresh" if level is None else study.level_name(level)
    name = f"nudge_ci_{corner}" + ("" if level is None else f"_hci{tag}")
    return build / "lib" / "ci" / tag / corner / f"{name}.lib"


def merge_ci(cells: list[str], corner: str, build: Path) -> list[Path]:
    """One CI library per corner and level from the per-cell files, by merge (architecture
    section 5); a cell whose file is missing at a level (left out) is named in the comment."""
    from nudge_lib.liberty import parse
    from nudge_lib.liberty.ops import merge

    written = []
    for level in (None, *study.EMULATION_LEVELS):
        folder = build / "lib" / ("fresh" if level is None else f"aged/{study.level_name(level)}") / corner
        present = [c for c in cells if (folder / f"{c}.lib").exists()]
        missing = [c for c in cells if c not in present]
        if not present:
            continue
        libs = [parse.read(folder / f"{c}.lib") for c in present]
        path = merged_path(build, corner, level)
        name = path.stem
        what = ("fresh" if level is None else
                f"hot-carrier aged at dR3/R3 = {study.level_name(level)}%: the degradation is emulated "
                f"(a series resistor on each output-driving NMOS after the hot-carrier delay paper, not a "
                f"measured aged device)")
        comment = (f"nudge-lib CI library at {corner}, {what}; cells {', '.join(present)}"
                   + (f"; left out: {', '.join(missing)}" if missing else "")
                   + f"; merged by {GENERATOR}, commit {commit()}; generated file")
        lib = merge(libs, name, comment=comment)
        lib = rename_corner(lib, name)
        lib.leading = [lib.leading[0], Comment(" " + comment + " ")]   # the kit licence, then ours
        path.parent.mkdir(parents=True, exist_ok=True)
        libwriter.write(lib, path)
        written.append(path)
    return written
