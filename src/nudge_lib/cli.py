"""The `nudge` command: characterisation, the ageing study, the library builds and the Liberty edit operations."""
from __future__ import annotations

import argparse
import json
import os
import signal
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from nudge_lib import build, kit
from nudge_lib.ageing import derate, quasistatic, report
from nudge_lib.liberty import ops
from nudge_lib.liberty.parse import LibertyError, read
from nudge_lib.liberty.write import write
from nudge_lib.spice import run as spice_run
from nudge_lib.spice.run import SpiceError, Stopped, ToolError

CI_CELLS = ("DFFHQNx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R")
# the written library: every cell characterised so far (the rest of the macro's cells stand on
# signoff/pending)
LIBRARY_CELLS = ("DFFHQNx1_ASAP7_75t_R", "DFFHQNx3_ASAP7_75t_R", "SDFHx1_ASAP7_75t_R", "DHLx2_ASAP7_75t_R",
                 "DLLx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R")
CI_CORNER = "tt"


def _build_args(p):
    """The options of a build of several cells (nudge ci, nudge lib)."""
    p.add_argument("--kit", default="asap7")
    p.add_argument("--build", default="build")
    p.add_argument("--jobs", type=int, default=None,
                   help="ngspice workers (default: the cores this process may use)")
    p.add_argument("--pending", default="signoff/pending", help="the list of open rows")
    p.add_argument("--seed-library", type=Path, default=None, metavar="LIB",
                   help="a written library whose setup, hold and min_pulse_width tables seed the searches")


def _common(p):
    p.add_argument("--cell", required=True)
    p.add_argument("--corner", default="tt")
    p.add_argument("--kit", default="asap7")
    p.add_argument("--build", default="build")
    p.add_argument("--jobs", type=int, default=None,
                   help="ngspice workers (default: the cores this process may use)")


def _check(args) -> None:
    kit.check_kit(args.kit)
    kit.check_corner(args.corner)


def _summary_fresh(rec: dict) -> list[str]:
    lines = []
    for a in rec["arcs"]:
        what = "left out: " + a["left_out"] if a["left_out"] else "written"
        lines.append(f"  {rec['cell']} {'/'.join(a['key'])} {rec['corner']}: {len(a['index_1'])}x{len(a['index_2'])} "
                     f"grid, splits {a['splits'][0]}+{a['splits'][1]}, worst check {a['worst_check_miss_ps']:+.3f} ps "
                     f"over bound; {what}")
    for k, v in rec["left_out"].items():
        lines.append(f"  {rec['cell']} {k}: left out: {v.splitlines()[0]}")
    return lines


def _summary_aged(rec: dict) -> list[str]:
    lines = []
    for a in rec["arcs"]:
        state = "missed: " + "; ".join(a["missed"]) if a["missed"] else "passed, written"
        lines.append(f"  {rec['cell']} {'/'.join(a['key'])} {rec['corner']} x={a['sens']['x']:.4f} "
                     f"S={a['sens']['s']:.4f}, derates " +
                     ", ".join(f"{k} {v['k']} ({v['c']})" for k, v in a["derates"].items()) + f": {state}")
        for cls, row in sorted(a["worst"].items()):
            lines.append(f"    held-out worst {cls}: {row['err']:+.3f} ps ({100 * row['err'] / row['spice']:+.2f}%) "
                         f"at level {row['level'] * 100:g}%, {row['point']}")
    return lines


def cmd_char(args) -> int:
    _check(args)
    run = build.runner(args.build, args.jobs)
    rec = build.build_fresh(args.cell, args.corner, run, args.seed_library)
    print("\n".join(_summary_fresh(rec)))
    return 1 if rec["cell_left_out"] else 0


def cmd_study(args) -> int:
    _check(args)
    if args.what == "capacitance":
        from nudge_lib.macro import capstudy, playback
        from nudge_lib.map import MapError
        missing = [o for o in ("library", "records") if getattr(args, o) is None]
        if missing:
            print(f"nudge study capacitance: give --{' and --'.join(missing)}", file=sys.stderr)
            return 2
        try:
            return capstudy.run_command(args)
        except (capstudy.StudyError, playback.PathError, MapError) as e:
            print(f"nudge study capacitance: error: {e}", file=sys.stderr)
            return 2
    if args.cell is None:
        print("nudge study ageing: give --cell", file=sys.stderr)
        return 2
    run = build.runner(args.build, args.jobs)
    rec = build.build_aged(args.cell, args.corner, run, direction_only=args.direction)
    print("\n".join(_summary_aged(rec)))
    for a in rec["arcs"]:
        for f in a["direction_fail"]:
            print(f"  direction check failed: {'/'.join(a['key'])}: {f}")
    missed = rec["left_out"]
    if missed:
        print(f"nudge study ageing: {len(missed)} arc(s) missed; left out of the aged libraries")
    return 1 if missed else 0


def left_out_rows(fresh: dict, aged: dict) -> dict[str, str]:
    """The rows a left-out cell stands under on signoff/pending: key nudge:cells:CELL, and the
    measured misses."""
    why = list(fresh.get("cell_left_out", {}).items()) + list(aged.get("left_out", {}).items())
    if not why:
        return {}
    text = "; ".join(f"{k}: {v.splitlines()[0]}" for k, v in why)
    return {f"nudge:cells:{fresh['cell']}": f"left out at {fresh['corner']}: {text}"}


def pending_rows(path: Path) -> dict[str, str]:
    """signoff/pending as key -> reason."""
    rows = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        rows[key] = reason.strip()
    return rows


def listing_mismatch(cells, left_out: dict[str, str], pending: dict[str, str]) -> list[str]:
    """Design review D8: every left-out cell of the sample stands on the list as left out, and no
    cell of the sample that was written does."""
    out = []
    for cell in cells:
        key = f"nudge:cells:{cell}"
        listed = pending.get(key, "").startswith("left out")
        if key in left_out and not listed:
            out.append(f"{key} is left out and not listed: {left_out[key]}")
        if key not in left_out and listed:
            out.append(f"{key} is listed as left out but was written; remove the row")
    return out


def project_path(path: Path) -> str:
    """A path as a committed report may name it: inside the project relative to its root, else
    the file name alone."""
    try:
        return str(Path(path).resolve().relative_to(Path.cwd().resolve()))
    except ValueError:
        return f"{Path(path).name} (a file outside the project)"


def build_cells(args, cells, corner: str, sample: str, command: str, report_name: str) -> int:
    """Fresh and aged Liberty of each cell (one cell at one corner a unit, the cells side by side
    on one pool), one merged library per level, `nudge map` on each, the ageing report, and the
    left-out cells against signoff/pending (design review D8)."""
    kit.check_kit(args.kit)
    if args.seed_library:
        build.read_seed(args.seed_library, corner)
    t0 = time.time()
    # a stopped or failed build leaves no summary, so `make libs` finds only a finished one
    (Path(args.build) / f"{sample}-summary.json").unlink(missing_ok=True)
    run = build.runner(args.build, args.jobs)
    status = 0
    lines = []
    left_out: dict[str, str] = {}

    def unit(cell):
        rec = build.build_fresh(cell, corner, run, args.seed_library)
        return rec, build.build_aged(cell, corner, run)

    with ThreadPoolExecutor(len(cells)) as pool:
        done = list(pool.map(unit, cells))
    for rec, aged in done:
        lines += _summary_fresh(rec) + _summary_aged(aged)
        left_out |= left_out_rows(rec, aged)
    searches = (f"constraint searches seeded at {Path(args.seed_library).name}, each value confirmed by simulation"
                if args.seed_library else "constraint searches from the wide bracket")
    merged = build.merge_ci(list(cells), corner, Path(args.build), sample, searches)
    from nudge_lib import map as mapper
    for path in merged:
        # no ngspice runs here, so a stop asked for during the maps is taken between them
        if spice_run.stop_requested():
            raise spice_run.stopped()
        try:
            res = mapper.map_design([path], mapper.DESIGN, "reg4_en", Path(args.build) / "map" / path.stem)
            lines.append(f"  nudge map {path.name}: {res.route} route, cells {res.cells}, setup slack "
                         f"{res.setup_slack_ps} ps, hold slack {res.hold_slack_ps} ps")
        except mapper.MapError as e:
            lines.append(f"  nudge map {path.name}: FAILED: {e}")
            status |= 1
    summary = {"ngspice_started": run.count, "reused": run.reused, "seconds": time.time() - t0,
               "workers": run.workers, "seed_library": project_path(args.seed_library) if args.seed_library else None}
    (Path(args.build) / f"{sample}-left-out.txt").write_text("".join(f"{k}  {v}\n" for k, v in left_out.items()))
    summary["map"] = [ln.strip() for ln in lines if ln.strip().startswith("nudge map")]
    path = Path(args.build) / "reports" / report_name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(report.ageing_report(Path(args.build), list(cells), corner, command, summary,
                                         "the CI sample" if sample == "ci" else "the written library"))
    print(f"{command}: what was written and left out")
    print("\n".join(lines))
    mismatch = listing_mismatch(cells, left_out, pending_rows(Path(args.pending)))
    for m in mismatch:
        print(f"{command}: {m}")
    status |= 1 if mismatch else 0
    (Path(args.build) / f"{sample}-summary.json").write_text(json.dumps(summary | {"status": status}))
    print(f"{command}: {run.count} ngspice runs started, {run.reused} results read from the store, "
          f"{summary['seconds']:.0f} s")
    return status


def cmd_ci(args) -> int:
    return build_cells(args, CI_CELLS, CI_CORNER, "ci", "nudge ci",
                       f"ageing-{CI_CELLS[0].split('_')[0]}-{CI_CORNER}.md")


def cmd_lib(args) -> int:
    kit.check_corner(args.corner)
    return build_cells(args, LIBRARY_CELLS, args.corner, "all", "nudge lib", f"ageing-library-{args.corner}.md")


def refuse_output_over_input(command: str, output, inputs) -> None:
    """OpError when the output names one of the inputs: the same path, another spelling of it,
    a symbolic link either way, or a hard link."""
    for source in inputs:
        same = os.path.realpath(output) == os.path.realpath(source)
        if not same:
            try:
                same = os.path.samefile(output, source)
            except OSError:
                same = False
        if same:
            raise ops.OpError(f"{command}: the output {output} is the input {source} "
                              f"(both are {os.path.realpath(source)}); nothing written")


def _written(lib, path: str, what: str) -> int:
    write(lib, path)
    print(f"nudge {what}: wrote {path} ({len(lib.cells())} cells)")
    return 0


def cmd_subset(args) -> int:
    refuse_output_over_input("subset", args.output, [args.input])
    cells = [c.strip() for c in args.cells.split(",") if c.strip()]
    if not cells:
        raise ops.OpError("subset: --cells names no cell")
    return _written(ops.subset(read(args.input), cells), args.output, "subset")


def cmd_scale(args) -> int:
    refuse_output_over_input("scale", args.output, [args.input])
    if args.arc_class not in ops.ARC_CLASSES:
        raise ops.OpError(f"scale: unknown arc class {args.arc_class!r}; the classes are "
                          f"{', '.join(ops.ARC_CLASSES)}")
    return _written(ops.scale(read(args.input), args.arc_class, args.factor), args.output, "scale")


def cmd_rename_corner(args) -> int:
    refuse_output_over_input("rename-corner", args.output, [args.input])
    return _written(ops.rename_corner(read(args.input), args.name), args.output, "rename-corner")


def cmd_merge(args) -> int:
    if args.inputs or args.output is not None:
        missing = [what for what, have in (("-o OUT", args.output),
                                           ("--name NAME", args.name is not None),
                                           ("input files", args.inputs)) if not have]
        if missing:
            raise ops.OpError(f"merge of files needs {', '.join(missing)} "
                              f"(nudge merge -o OUT --name NAME IN [IN ...])")
        refuse_output_over_input("merge", args.output, args.inputs)
        libs = [read(path) for path in args.inputs]
        merged = ops.merge(libs, args.name, date=args.date, comment=args.comment)
        return _written(merged, args.output, "merge")
    kit.check_kit(args.kit)
    for path in build.merge_ci(list(CI_CELLS), CI_CORNER, Path(args.build)):
        print(f"nudge merge: wrote {path}")
    return 0


def cmd_paths(args) -> int:
    from nudge_lib import map as mapper
    from nudge_lib.header import HeaderError
    from nudge_lib.macro import playback

    try:
        return playback.run_command(args)
    except (playback.PathError, mapper.MapError, HeaderError) as e:
        print(f"nudge paths: error: {e}", file=sys.stderr)
        return 2


def main(argv: list[str] | None = None) -> int:
    p = argparse.ArgumentParser(prog="nudge", description=__doc__.splitlines()[0])
    sub = p.add_subparsers(dest="cmd", required=True)
    c = sub.add_parser("char", help="characterise one cell at one corner")
    _common(c)
    c.add_argument("--seed-library", type=Path, default=None, metavar="LIB",
                   help="a written library whose setup and hold tables seed the searches")
    c.set_defaults(func=cmd_char)
    s = sub.add_parser("study", help="run a study")
    s.add_argument("what", choices=["ageing", "capacitance"])
    s.add_argument("--cell", help="the cell (ageing)")
    s.add_argument("--corner", default="tt")
    s.add_argument("--kit", default="asap7")
    s.add_argument("--build", default="build")
    s.add_argument("--jobs", type=int, default=None,
                   help="ngspice workers (default: the cores this process may use)")
    s.add_argument("--direction", action="store_true", help="the direction check (D3) alone")
    s.add_argument("--library", type=Path, help="the fresh library written on the window basis (capacitance)")
    s.add_argument("--records", type=Path, help="its cells' characterisation records, CELL.json (capacitance)")
    s.add_argument("--workdir", type=Path, default=Path("build") / "capacitance")
    s.add_argument("--report", type=Path, default=Path("build") / "reports" / "capacitance-tt.md")
    s.set_defaults(func=cmd_study)
    ci = sub.add_parser("ci", help="the CI sample")
    _build_args(ci)
    ci.set_defaults(func=cmd_ci)
    lb = sub.add_parser("lib", help="the whole written library at one corner")
    lb.add_argument("--corner", default="tt")
    _build_args(lb)
    lb.set_defaults(func=cmd_lib)
    mg = sub.add_parser("merge", help="merge Liberty files into one (with no -o: merge the CI "
                                      "sample's per-cell Liberty into one library per level)")
    mg.add_argument("inputs", nargs="*", metavar="IN", help="Liberty files to merge")
    mg.add_argument("-o", "--output", metavar="OUT", help="the merged library (.lib or .lib.gz)")
    mg.add_argument("--name", help="library name of the merged library")
    mg.add_argument("--date", help="date attribute of the merged library (default: none)")
    mg.add_argument("--comment", default="", help="comment attribute of the merged library")
    mg.add_argument("--kit", default="asap7")
    mg.add_argument("--build", default="build")
    mg.set_defaults(func=cmd_merge)
    ss = sub.add_parser("subset", help="only the named cells of a library")
    ss.add_argument("input", metavar="IN")
    ss.add_argument("-o", "--output", metavar="OUT", required=True)
    ss.add_argument("--cells", required=True, help="cell names, comma-separated")
    ss.set_defaults(func=cmd_subset)
    sc = sub.add_parser("scale", help="every table of one arc class times a factor")
    sc.add_argument("input", metavar="IN")
    sc.add_argument("-o", "--output", metavar="OUT", required=True)
    sc.add_argument("--class", dest="arc_class", required=True, help=", ".join(ops.ARC_CLASSES))
    sc.add_argument("--factor", type=float, required=True)
    sc.set_defaults(func=cmd_scale)
    rc = sub.add_parser("rename-corner", help="rename library, operating_conditions and "
                                              "default_operating_conditions together")
    rc.add_argument("input", metavar="IN")
    rc.add_argument("-o", "--output", metavar="OUT", required=True)
    rc.add_argument("--name", required=True)
    rc.set_defaults(func=cmd_rename_corner)
    pt = sub.add_parser("paths", help="play back the worst register-to-register paths of the mapped "
                                      "design in ngspice, fresh and aged, against OpenSTA")
    pt.add_argument("--fresh", type=Path, required=True, metavar="LIB", help="the fresh library")
    pt.add_argument("--aged", action="append", default=[], metavar="LEVEL=LIB", help="an aged library")
    pt.add_argument("--emul", action="append", default=[], metavar="LEVEL=DIR",
                    help="the emulation netlists of that level (DIR/CELL.sp)")
    pt.add_argument("--corner", default="tt")
    pt.add_argument("--build", default="build", help="the run store's build folder, of this process alone")
    pt.add_argument("--workdir", type=Path, default=Path("build") / "paths")
    pt.add_argument("--report", type=Path, required=True, metavar="FILE")
    pt.add_argument("--design", type=Path, action="append", metavar="V",
                    help="a Verilog design, once per design (default: the fixed design of nudge map and "
                         "the counter tests/cases/paths/count4.v)")
    pt.add_argument("--top", action="append", metavar="TOP", help="its top module, once per --design")
    pt.add_argument("--jobs", type=int, default=None,
                    help="ngspice workers (default: the cores this process may use)")
    pt.set_defaults(func=cmd_paths)
    m = sub.add_parser("map", help="map the fixed small design onto Liberty files (nudge_lib.map)",
                       add_help=False)
    m.set_defaults(func=None)
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] == "map":
        from nudge_lib import map as mapper
        return mapper.main(argv[1:])
    args = p.parse_args(argv)
    replaced = {}
    if args.func in (cmd_char, cmd_study, cmd_ci, cmd_lib, cmd_paths):
        replaced = spice_run.install_stop_handlers()
        store = Path(args.build) / "runs"
        before = sum(1 for _ in store.glob("*.json")) if store.is_dir() else 0
    try:
        return args.func(args)
    except Stopped as e:
        after = sum(1 for _ in store.glob("*.json")) if store.is_dir() else 0
        print(f"nudge {args.cmd}: {e}: {after} results stored in {store} ({after - before} by this run); "
              f"the same command resumes from the store", file=sys.stderr)
        return 128 + (e.signum or 2)
    except (kit.KitError, ToolError, LibertyError, ops.OpError, OSError, build.ReadbackError,
            build.LoadFloorError, build.SeedError, derate.DerateError, quasistatic.RampError) as e:
        print(f"nudge: error: {e}", file=sys.stderr)
        return 2
    except SpiceError as e:
        print(f"nudge: ngspice run failed: {e}", file=sys.stderr)
        return 3
    finally:
        for sig, handler in replaced.items():
            signal.signal(sig, handler)


if __name__ == "__main__":
    sys.exit(main())
