"""The ageing study: R3 and R5 by DC sweep, the derate choice, the held-out check and the direction
check, all against direct ngspice runs on the emulation netlist. Judge before write (D8): the aged
libraries are written only after the study, without the arcs that missed.

The degradation is an emulation of hot-carrier wear: a series resistor of (ΔR3/R3)·R3 on the
channel terminal of each output-driving NMOS that is not on VSS.
"""
from __future__ import annotations

from dataclasses import asdict, dataclass, field

import numpy as np

from nudge_lib import header as hdr
from nudge_lib import kit
from nudge_lib.ageing import dcsweep, derate, devices, emulate, sakurai
from nudge_lib.char import arcs as arcmod
from nudge_lib.char import grid
from nudge_lib.liberty.table import interp2
from nudge_lib.char.plan import NETLIST_NAME
from nudge_lib.spice.run import Runner

WRITTEN_LEVELS = (0.05, 0.10, 0.20)
HELD_OUT_LEVELS = (0.075, 0.15)
EMULATION_LEVELS = (0.05, 0.075, 0.10, 0.15, 0.20)
CHOICE_LEVELS = (0.05, 0.10, 0.20)
DIRECTION_LEVEL = 0.20
GATE_PCT = 5.0          # held-out and direction bound, percent of the ngspice value
GATE_PS = 2.0           # the same in ps, where this is the larger
RISE_SHARE = 0.25       # ngspice's rising change must stay under this share of the falling change
ARC_CLASS = {"cell_fall": "delay_fall", "fall_transition": "transition_fall",
             "cell_rise": "delay_rise", "rise_transition": "transition_rise"}


def level_name(level: float) -> str:
    """Percent as written in paths and names: 0.075 -> '7.5'."""
    return f"{level * 100:g}"


def bound(simulated: float) -> float:
    return max(abs(simulated) * GATE_PCT / 100.0, GATE_PS)


@dataclass
class DeviceFit:
    output: str
    device: str
    terminal: str
    node: str
    model: str
    l: float
    nfin: int
    r3: float
    r5: float
    x: float
    s: float | None
    s50: float | None
    error: str | None = None


def fit_devices(cell: str, corner: str, runner: Runner, netlist_text: str, outputs: list[str]):
    """Drivers of each output and their R3, R5, x, S and S50 at the corner."""
    head = hdr.project_header(corner)
    model_file = str(kit.model_path(corner))
    drivers = {out: devices.output_driving_nmos(netlist_text, cell, out) for out in outputs}
    kinds = {}
    for out, ds in drivers.items():
        for d in ds:
            kinds.setdefault((d.model, d.l, d.nfin), d.name)
    jobs = [dcsweep.sweep_job(name, m, repr(l), str(n), head.vdd, head.temp, model_file)
            for (m, l, n), name in kinds.items()]
    results = runner.run(jobs, progress=f"{cell} DC sweeps")
    res = {k: dcsweep.resistances(name, r["data"], head.vdd)
           for (k, name), r in zip(kinds.items(), results)}
    fits: dict[str, list[DeviceFit]] = {}
    for out, ds in drivers.items():
        for d in ds:
            r = res[(d.model, d.l, d.nfin)]
            s = s50 = None
            err = None
            try:
                s, s50 = sakurai.sensitivity(r.x), sakurai.sensitivity_50(r.x)
            except sakurai.RangeError as e:
                err = str(e)
            fits.setdefault(out, []).append(DeviceFit(out, d.name, d.terminal, d.node, d.model, d.l,
                                                      d.nfin, r.r3, r.r5, r.x, s, s50, err))
    return drivers, fits


def emulation_text(cell: str, drivers, fits, level: float, netlist_text: str) -> str:
    r3 = {f.device: f.r3 for fs in fits.values() for f in fs}
    return emulate.emulation_netlist(cell, drivers, r3, level, netlist_text)


def held_out_points(idx1, idx2) -> list[tuple[float, float, str]]:
    """Points between index values, never used for a choice in the method: both axes between,
    the last interval of both axes, and the largest load."""
    def at(idx, k, f):
        return idx[k] + f * (idx[k + 1] - idx[k])
    n1, n2 = len(idx1), len(idx2)
    return [
        (at(idx1, 0, 0.6), at(idx2, 1, 0.35), "between, low"),
        (at(idx1, 2, 1 / 3), at(idx2, 3, 2 / 3), "between, middle"),
        (at(idx1, 1, 0.45), at(idx2, n2 - 3, 0.4), "between, high load"),
        (at(idx1, n1 - 3, 0.7), at(idx2, 0, 0.25), "between, high slew"),
        (at(idx1, n1 - 2, 0.4), at(idx2, n2 - 2, 0.6), "last interval, both axes"),
        (at(idx1, 3, 0.3), idx2[-1], "largest load"),
    ]


def choice_points(idx1, idx2) -> list[tuple[float, float]]:
    """Grid points on which the cell_fall derate is chosen."""
    return [(idx1[1], idx2[2]), (idx1[3], idx2[4]), (idx1[-2], idx2[-1])]


@dataclass
class ArcStudy:
    key: tuple[str, str, str]
    output: str
    s: float
    s50: float
    choice: dict = field(default_factory=dict)          # option -> worst ratio and rows
    cell_fall_derate: str = ""
    held_out: list[dict] = field(default_factory=list)  # rows: level, point, kind, lib, spice, err
    worst: dict = field(default_factory=dict)           # arc class -> worst row
    direction: list[dict] = field(default_factory=list)
    direction_fail: list[str] = field(default_factory=list)
    missed: list[str] = field(default_factory=list)


def _values(head, arc, points, runner, netlist_text, tag):
    model_file = str(kit.model_path(head.corner))
    return arcmod.point_values(head, arc, points, runner, NETLIST_NAME, netlist_text, model_file, tag)


def choose_cell_fall(head, arc, fresh, s, s50, runner, emul) -> tuple[str, dict]:
    """Measure both cell_fall derates against direct runs at 5, 10 and 20% on grid points."""
    idx1, idx2 = fresh["index_1"], fresh["index_2"]
    pts = choice_points(idx1, idx2)
    table = np.asarray(fresh["tables"]["cell_fall"])
    rows = {opt: [] for opt in derate.CELL_FALL_OPTIONS}
    for level in CHOICE_LEVELS:
        sims = _values(head, arc, pts, runner, emul[level], f" hci{level_name(level)} choice")
        for (x1, x2), sim in zip(pts, sims):
            fresh_v = interp2(idx1, idx2, table, x1, x2)
            for opt in derate.CELL_FALL_OPTIONS:
                lib = fresh_v * derate.factors(s, s50, level, opt)["cell_fall"]
                err = lib - sim["cell_fall"]
                rows[opt].append({"level": level, "slew": x1, "load": x2, "lib": lib,
                                  "spice": sim["cell_fall"], "err": err,
                                  "ratio": abs(err) / bound(sim["cell_fall"])})
    summary = {opt: {"worst_ratio": max(r["ratio"] for r in rs),
                     "worst_err_ps": max(rs, key=lambda r: abs(r["err"]))["err"], "rows": rs}
               for opt, rs in rows.items()}
    best = pick_least(summary)
    return best, summary


def pick_least(summary: dict) -> str:
    """The option with the least worst ratio; a tie keeps the first in CELL_FALL_OPTIONS order."""
    return min(derate.CELL_FALL_OPTIONS, key=lambda o: (summary[o]["worst_ratio"],
                                                        derate.CELL_FALL_OPTIONS.index(o)))


def worst_rows(rows: list[dict]) -> dict[str, dict]:
    """The row of largest ratio (error over bound) per arc class."""
    out: dict[str, dict] = {}
    for r in rows:
        cls = ARC_CLASS[r["kind"]]
        if cls not in out or r["ratio"] > out[cls]["ratio"]:
            out[cls] = r
    return out


def held_out_check(head, arc, fresh, s, s50, cell_fall, runner, emul) -> list[dict]:
    idx1, idx2 = fresh["index_1"], fresh["index_2"]
    pts = held_out_points(idx1, idx2)
    rows = []
    for level in HELD_OUT_LEVELS:
        aged = derate.derate_tables(fresh["tables"], s, s50, level, cell_fall)
        sims = _values(head, arc, [(a, b) for a, b, _ in pts], runner, emul[level],
                       f" hci{level_name(level)} held-out")
        for (x1, x2, label), sim in zip(pts, sims):
            for kind in arc.tables:
                lib = interp2(idx1, idx2, aged[kind], x1, x2)
                err = lib - sim[kind]
                rows.append({"level": level, "slew": x1, "load": x2, "point": label, "kind": kind,
                             "lib": lib, "spice": sim[kind], "err": err,
                             "ratio": abs(err) / bound(sim[kind])})
    return rows


def direction_check(head, arc, fresh, s, s50, cell_fall, runner, emul_20) -> tuple[list[dict], list[str]]:
    """D3: at the largest load and 20%, library change against ngspice change.

    Falling tables: the same sign where the model's derate is not zero, and the aged values within
    the 5% or 2 ps bound. Rising tables: the library unchanged, and ngspice's change under a
    quarter of its falling change.
    """
    idx1, idx2 = fresh["index_1"], fresh["index_2"]
    j = len(idx2) - 1
    pts = [(s1, idx2[j]) for s1 in idx1]
    aged = derate.derate_tables(fresh["tables"], s, s50, DIRECTION_LEVEL, cell_fall)
    sims = _values(head, arc, pts, runner, emul_20, f" hci{level_name(DIRECTION_LEVEL)} direction")
    rows, fails = [], []
    for i, ((x1, x2), sim) in enumerate(zip(pts, sims)):
        row = {"slew": x1, "load": x2}
        for kind in arc.tables:
            f0 = float(np.asarray(fresh["tables"][kind])[i, j])
            row[kind] = {"lib_change": float(aged[kind][i, j]) - f0, "spice_change": sim[kind] - f0,
                         "lib": float(aged[kind][i, j]), "spice": sim[kind]}
        fails += direction_fails(row, s, s50, cell_fall)
        rows.append(row)
    return rows, fails


def as_dict(obj):
    return asdict(obj)


def direction_fails(row: dict, s: float, s50: float, cell_fall: str) -> list[str]:
    """The D3 rules at one point; row holds, per table kind, lib and spice values and changes."""
    fails = []
    where = f"slew {row['slew']:g} ps, load {row['load']:g} fF"
    for fall_kind, rise_kind in (("cell_fall", "cell_rise"), ("fall_transition", "rise_transition")):
        if fall_kind not in row or rise_kind not in row:
            raise ValueError(f"direction check at {where}: needs {fall_kind} and {rise_kind}; "
                             "arcs with one output edge are not judged yet")
        fa, ri = row[fall_kind], row[rise_kind]
        # The sign is judged where the model gives a non-zero derate (S > 0 for fall_transition;
        # for cell_fall, S or S50 as chosen). A zero derate (S50 while x <= 0.5) is judged by size.
        expected = s if fall_kind == "fall_transition" or cell_fall == "S" else s50
        if expected > 0 and np.sign(fa["lib_change"]) != np.sign(fa["spice_change"]):
            fails.append(f"{fall_kind} at {where}: library change {fa['lib_change']:+.3f} ps, "
                         f"ngspice change {fa['spice_change']:+.3f} ps differ in sign")
        if abs(fa["lib"] - fa["spice"]) > bound(fa["spice"]):
            fails.append(f"{fall_kind} at {where}: library {fa['lib']:.3f} ps, ngspice {fa['spice']:.3f} ps "
                         f"beyond {GATE_PCT:g}% or {GATE_PS:g} ps")
        if ri["lib_change"] != 0.0:
            fails.append(f"{rise_kind} at {where}: library changed by {ri['lib_change']:+.3f} ps")
        if abs(ri["spice_change"]) >= RISE_SHARE * abs(fa["spice_change"]):
            fails.append(f"{rise_kind} at {where}: ngspice moved {ri['spice_change']:+.3f} ps, not under "
                         f"{RISE_SHARE:g} of the falling change {fa['spice_change']:+.3f} ps")
    return fails


CONSTRAINT_GATE_PS = 3.0     # aged setup and hold against the written table (design review D12)
CONSTRAINT_SEED_PS = 3.0     # held-out searches start at the written value ± this


def constraint_held_out_points(idx1, idx2) -> list[tuple[float, float, str]]:
    """Points between index values of a constraint table (never a grid-check middle)."""
    def at(idx, k, f):
        return idx[k] + f * (idx[k + 1] - idx[k])
    n1, n2 = len(idx1), len(idx2)
    return [
        (at(idx1, 0, 0.4), at(idx2, 1, 0.3), "between, low"),
        (at(idx1, 1, 0.7), at(idx2, 0, 0.6), "between, middle"),
        (at(idx1, n1 - 2, 0.35), at(idx2, n2 - 2, 0.65), "last interval, both axes"),
    ]


def constraint_held_out(searchers: dict, c_arcs: dict, records: list[dict], load: float) -> list[dict]:
    """Aged setup and hold at the held-out levels: searches on the emulation netlist seeded at the
    written value ± 3 ps. searchers: level -> Searcher on that level's emulation netlist."""
    rows = []
    for level, searcher in searchers.items():
        items, seeds, meta = [], [], []
        for rec in records:
            arc = c_arcs[tuple(rec["key"])]
            for kind in arc.tables:
                table = np.asarray(rec["tables"][kind], float)
                for x1, x2, label in constraint_held_out_points(rec["index_1"], rec["index_2"]):
                    written = float(interp2(rec["index_1"], rec["index_2"], table, x1, x2))
                    items.append((arc, kind, (x1, x2)))
                    seeds.append(written)
                    meta.append((rec, kind, x1, x2, label, written))
        values, steps = searcher.solve(items, seeds, load, half_width=CONSTRAINT_SEED_PS)
        for (rec, kind, x1, x2, label, written), v, n in zip(meta, values, steps):
            err = written - v
            rows.append({"level": level, "key": rec["key"], "kind": kind, "slew_d": x1, "slew_clk": x2,
                         "point": label, "lib": written, "spice": v, "err": err, "runs": n,
                         "ratio": abs(err) / CONSTRAINT_GATE_PS})
    return rows
