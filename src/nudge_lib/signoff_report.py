"""reports/signoff-CORNER.md from the report.json and the kit comparison of signoff runs."""
from __future__ import annotations

import argparse
import csv
import json
import statistics
import subprocess
import sys
from pathlib import Path

ARC_CLASS = {"cell_rise": "delay_rise", "cell_fall": "delay_fall", "rise_transition": "transition_rise",
             "fall_transition": "transition_fall"}


class ReportError(RuntimeError):
    """A signoff run folder without the files or fields the report needs."""


def load_run(folder: Path, corner: str) -> dict:
    """report.json of one signoff run and the rows of its kit comparison at the corner (empty where
    the run compares nothing with the kit, as an aged run does)."""
    path = Path(folder) / "report.json"
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise ReportError(f"{path}: no report.json (was signoff run?)") from None
    except json.JSONDecodeError as e:
        raise ReportError(f"{path}: not JSON: {e}") from None
    for key in ("name", "verdict", "checks"):
        if key not in report:
            raise ReportError(f"{path}: no {key!r} in the report")
    rows = []
    reference = Path(folder) / "models" / f"reference.{corner}.csv"
    if report["checks"].get("reference", {}).get("status") not in (None, "n/a"):
        if not reference.exists():
            raise ReportError(f"{reference}: the reference check ran but wrote no comparison")
        with open(reference, newline="") as f:
            rows = list(csv.DictReader(f))
        for row in rows:
            for key in ("cell", "timing_type", "table", "own_ps", "kit_ps"):
                if row.get(key) in (None, ""):
                    raise ReportError(f"{reference}: a row without {key}: {row}")
    return {"folder": str(folder), "report": report, "reference": rows}


def arc_class(table: str, timing_type: str) -> str:
    if table in ARC_CLASS:
        return ARC_CLASS[table]
    if timing_type.startswith("setup"):
        return "setup"
    if timing_type.startswith("hold"):
        return "hold"
    return timing_type


def kit_medians(rows: list[dict]) -> dict[str, tuple[float, int]]:
    """Median error against the kit's table (|own − kit| / |kit|, percent) per arc class, and the
    number of values; a kit value of 0 is left out, as it has no relative error."""
    errors: dict[str, list[float]] = {}
    for row in rows:
        own, kit = float(row["own_ps"]), float(row["kit_ps"])
        if kit != 0:
            errors.setdefault(arc_class(row["table"], row["timing_type"]), []).append(100 * abs(own - kit) / abs(kit))
    return {cls: (statistics.median(v), len(v)) for cls, v in sorted(errors.items())}


def worst_arcs(report: dict) -> dict[str, dict]:
    """Per cell, the delay or slew item of the arcs check whose table value lies furthest from
    ngspice, relative to the ngspice value."""
    out: dict[str, dict] = {}
    for item in report_items(report):
        if "table_ps" not in item or not item.get("ngspice_ps"):
            continue
        sims = item["ngspice_ps"] if isinstance(item["ngspice_ps"], list) else [item["ngspice_ps"]]
        sim = max(sims, key=lambda v: abs(item["table_ps"] - v))
        err = item["table_ps"] - sim
        rel = 100 * err / sim if sim else float("inf")
        cell = item["name"].split("/")[0]
        if cell not in out or abs(rel) > abs(out[cell]["pct"]):
            out[cell] = {"item": item["name"], "table_ps": item["table_ps"], "ngspice_ps": sim, "err_ps": err,
                         "pct": rel, "status": item.get("status", "")}
    return out


def report_items(report: dict) -> list[dict]:
    items = report["checks"].get("arcs", {}).get("items", [])
    if not isinstance(items, list):
        raise ReportError(f"{report['name']}: the arcs check lists no items")
    return items


def commit() -> str:
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                              check=True, timeout=60).stdout.strip()
    except (OSError, subprocess.SubprocessError):
        return "unknown"


def load_map(path: Path) -> list[str]:
    """The lines of a `nudge map` output: one per library, then its count line, which must say that
    every run mapped and timed."""
    try:
        lines = [l for l in Path(path).read_text().splitlines() if l.strip()]
    except FileNotFoundError:
        raise ReportError(f"{path}: no nudge map output") from None
    if not lines or not lines[-1].startswith("nudge map: "):
        raise ReportError(f"{path}: no count line at the end (did nudge map finish?)")
    done, _, total = lines[-1].removeprefix("nudge map: ").partition(" of ")
    if not total or not done.isdigit() or done != total.split()[0]:
        raise ReportError(f"{path}: not every library mapped and timed: {lines[-1]}")
    return lines


def render(runs: list[dict], corner: str, command: str, map_lines: list[str] | None = None) -> str:
    checks = sorted({c for r in runs for c in r["report"]["checks"]})
    out = [f"# Sign-off of the written library at {corner}", "",
           f"Generated by `{command}` at commit {commit()} from the signoff runs below; every figure",
           "comes from their report.json and kit comparison.", "",
           "## Verdicts", "",
           "| run | folder | verdict | " + " | ".join(checks) + " |",
           "|---|---|---|" + "---|" * len(checks)]
    for r in runs:
        rep = r["report"]
        status = [rep["checks"].get(c, {}).get("status", "-") for c in checks]
        out.append(f"| {rep['name']} | {Path(r['folder']).name} | {rep['verdict']} | " + " | ".join(status) + " |")
    for r in runs:
        if not r["reference"]:
            continue
        figures = r["report"].get("figures", {})
        out += ["", f"## Kit median per arc class ({r['report']['name']})", "",
                "The median of |library − kit| / |kit| over the values of the kit's own tables at the same index, "
                "as signoff's reference check compares them. Signoff's figures: " +
                ", ".join(f"{k} {v:.2f}" for k, v in sorted(figures.items()) if k.startswith("kit_median")) + ".",
                "", "| arc class | median error (%) | values |", "|---|---|---|"]
        for cls, (median, n) in kit_medians(r["reference"]).items():
            out.append(f"| {cls} | {median:.2f} | {n} |")
    out += ["", "## Worst arc error per cell", "",
            "The delay or slew item of signoff's arcs check whose table value lies furthest from ngspice, "
            "relative to ngspice.", "",
            "| run | cell | item | table (ps) | ngspice (ps) | error (ps) | error (%) | result |",
            "|---|---|---|---|---|---|---|---|"]
    for r in runs:
        for cell, w in sorted(worst_arcs(r["report"]).items()):
            out.append(f"| {r['report']['name']} | {cell} | {w['item']} | {w['table_ps']:.3f} | {w['ngspice_ps']:.3f} | "
                       f"{w['err_ps']:+.3f} | {w['pct']:+.2f} | {w['status']} |")
    failing = [(r["report"]["name"], c, i) for r in runs for c, chk in r["report"]["checks"].items()
               for i in (chk.get("items") if isinstance(chk.get("items"), list) else [])
               if i.get("status") == "fail"]
    if map_lines is not None:
        out += ["", "## The fixed design mapped and timed on each library", "",
                "The output of `nudge map` (Yosys, then OpenSTA's report_checks) on the written library "
                "at each level:", "", "```"] + map_lines + ["```"]
    out += ["", "## Failing items", ""]
    out += [f"- {run} {check}: {i['name']}: {i.get('text', '')}" for run, check, i in failing] or ["None."]
    out.append("")
    return "\n".join(out)


def main(argv: list[str] | None = None) -> int:
    p = argparse.ArgumentParser(prog="python -m nudge_lib.signoff_report", description=__doc__)
    p.add_argument("folders", nargs="+", type=Path, help="signoff run folders (build/signoff/NAME)")
    p.add_argument("--corner", default="tt")
    p.add_argument("--out", type=Path, required=True)
    p.add_argument("--map", type=Path, help="the output of nudge map on the written libraries")
    args = p.parse_args(argv)
    try:
        runs = [load_run(f, args.corner) for f in args.folders]
        map_lines = load_map(args.map) if args.map else None
    except ReportError as e:
        print(f"signoff_report: error: {e}", file=sys.stderr)
        return 2
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(render(runs, args.corner, "make signoff-all", map_lines))
    print(f"signoff_report: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
