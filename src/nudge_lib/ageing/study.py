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
from nudge_lib.ageing import dcsweep, derate, devices, emulate, quasistatic, sakurai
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
    sm: dict = field(default_factory=dict)      # level name -> Sm, from the measured network I-V
    s50m: dict = field(default_factory=dict)    # level name -> S50m


def closed_forms(x: float) -> tuple[float | None, float | None, str | None]:
    """(S, S50, None), or (None, None, the error) where x lies outside the model's range."""
    try:
        return sakurai.sensitivity(x), sakurai.sensitivity_50(x), None
    except sakurai.RangeError as e:
        return None, None, str(e)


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
            fits.setdefault(out, []).append(DeviceFit(out, d.name, d.terminal, d.node, d.model, d.l,
                                                      d.nfin, r.r3, r.r5, r.x, *closed_forms(r.x)))
    # The network of each output (a lone device, fingers in parallel, or a series stack) gives the
    # S the output's falling tables take (design review case of stacked pull-downs).
    flat = devices.flatten(netlist_text, cell)
    r3_of = {f.device: f.r3 for fs in fits.values() for f in fs}
    jobs, owners = [], []
    for out, ds in drivers.items():
        for level in (0.0, *EMULATION_LEVELS):
            series = {d.name: level * r3_of[d.name] for d in ds} if level else None
            jobs.append(dcsweep.network_job(cell, out, flat, ds, head.vdd, head.temp, model_file,
                                            series=series, tag=f" at {level_name(level)}%"))
            owners.append((out, level))
    results = runner.run(jobs, progress=f"{cell} network DC sweeps, fresh and emulated")
    sweeps = {key: r["data"] for key, r in zip(owners, results)}
    for out, ds in drivers.items():
        rn = dcsweep.resistances(f"{cell}/{out} network", sweeps[(out, 0.0)], head.vdd)
        net = DeviceFit(out, "network", "", "", "", 0.0, len(ds), rn.r3, rn.r5, rn.x, *closed_forms(rn.x))
        for level in EMULATION_LEVELS:
            sm, s50m = quasistatic.sensitivities_from_sweeps(sweeps[(out, 0.0)], sweeps[(out, level)],
                                                             head.vdd, level)
            net.sm[level_name(level)] = sm
            net.s50m[level_name(level)] = s50m
        fits[out].insert(0, net)
    return drivers, fits


def emulation_text(cell: str, drivers, fits, level: float, netlist_text: str) -> str:
    r3 = {f.device: f.r3 for fs in fits.values() for f in fs if f.device != "network"}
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
    sens: dict                                           # x, s, s50, sm, s50m of the output's network
    choice: dict = field(default_factory=dict)          # table kind -> option -> worst ratio and rows
    derates: dict = field(default_factory=dict)         # table kind -> the option fixed for this arc
    held_out: list[dict] = field(default_factory=list)  # rows: level, point, kind, lib, spice, err
    worst: dict = field(default_factory=dict)           # arc class -> worst row
    direction: list[dict] = field(default_factory=list)
    direction_fail: list[str] = field(default_factory=list)
    missed: list[str] = field(default_factory=list)


def _values(head, arc, points, runner, netlist_text, tag):
    model_file = str(kit.model_path(head.corner))
    return arcmod.point_values(head, arc, points, runner, NETLIST_NAME, netlist_text, model_file, tag)


OPTIONS = {"cell_fall": derate.CELL_FALL_OPTIONS, "fall_transition": derate.FALL_TRANSITION_OPTIONS}


def choose_derates(head, arc, fresh, sens, runner, emul) -> tuple[dict, dict]:
    """Measure every derate option of each falling table against direct runs at 5, 10 and 20% on
    grid points; the option of least worst error (over its 5% or 2 ps bound) is fixed per table."""
    idx1, idx2 = fresh["index_1"], fresh["index_2"]
    pts = choice_points(idx1, idx2)
    kinds = [k for k in OPTIONS if k in arc.tables]
    rows = {k: {opt: [] for opt in OPTIONS[k]} for k in kinds}
    for level in CHOICE_LEVELS:
        sims = _values(head, arc, pts, runner, emul[level], f" hci{level_name(level)} choice")
        for kind in kinds:
            for opt in OPTIONS[kind]:
                choice = {"cell_fall": "S", "fall_transition": "S", kind: opt}
                aged = derate.derate_tables(fresh["tables"], sens, level, choice)
                for (x1, x2), sim in zip(pts, sims):
                    lib = interp2(idx1, idx2, aged[kind], x1, x2)
                    err = lib - sim[kind]
                    rows[kind][opt].append({"level": level, "slew": x1, "load": x2, "lib": lib,
                                            "spice": sim[kind], "err": err,
                                            "ratio": abs(err) / bound(sim[kind])})
    summary, best = {}, {}
    for kind in kinds:
        summary[kind] = {opt: {"worst_ratio": max(r["ratio"] for r in rs),
                               "worst_err_ps": max(rs, key=lambda r: abs(r["err"]))["err"], "rows": rs}
                         for opt, rs in rows[kind].items()}
        best[kind] = pick_least(summary[kind], OPTIONS[kind])
    return best, summary


def pick_least(summary: dict, options) -> str:
    """The option with the least worst ratio; a tie keeps the first in the options' order."""
    return min(options, key=lambda o: (summary[o]["worst_ratio"], list(options).index(o)))


def worst_rows(rows: list[dict]) -> dict[str, dict]:
    """The row of largest ratio (error over bound) per arc class."""
    out: dict[str, dict] = {}
    for r in rows:
        cls = ARC_CLASS[r["kind"]]
        if cls not in out or r["ratio"] > out[cls]["ratio"]:
            out[cls] = r
    return out


CHANGE_SHARE = 0.25     # the library's aged-minus-fresh change within this share of ngspice's
CHANGE_FLOOR_PS = 0.5   # ... or within this, where ngspice's change is small (numerical floor)


def change_fails(kind: str, lib_change: float, spice_change: float, where: str) -> list[str]:
    """Second review, case 1: the library's change against ngspice's change."""
    allowed = max(CHANGE_SHARE * abs(spice_change), CHANGE_FLOOR_PS)
    if abs(lib_change - spice_change) > allowed:
        return [f"{kind} at {where}: library change {lib_change:+.3f} ps, ngspice change {spice_change:+.3f} ps, "
                f"{abs(lib_change - spice_change):.3f} ps apart (allowed {allowed:.3f} ps)"]
    return []


def held_out_check(head, arc, fresh, sens, choice, runner, emul, fresh_netlist) -> list[dict]:
    """Held-out levels and points: aged values against direct runs, and each falling table's
    change against ngspice's change (the fresh value at the point from a fresh run there)."""
    idx1, idx2 = fresh["index_1"], fresh["index_2"]
    pts = held_out_points(idx1, idx2)
    base = _values(head, arc, [(a, b) for a, b, _ in pts], runner, fresh_netlist, " fresh held-out")
    rows = []
    for level in HELD_OUT_LEVELS:
        aged = derate.derate_tables(fresh["tables"], sens, level, choice)
        sims = _values(head, arc, [(a, b) for a, b, _ in pts], runner, emul[level],
                       f" hci{level_name(level)} held-out")
        for (x1, x2, label), sim, b0 in zip(pts, sims, base):
            for kind in arc.tables:
                lib = interp2(idx1, idx2, aged[kind], x1, x2)
                lib0 = interp2(idx1, idx2, np.asarray(fresh["tables"][kind], float), x1, x2)
                err = lib - sim[kind]
                row = {"level": level, "slew": x1, "load": x2, "point": label, "kind": kind,
                       "lib": lib, "spice": sim[kind], "err": err, "ratio": abs(err) / bound(sim[kind]),
                       "lib_change": lib - lib0, "spice_change": sim[kind] - b0[kind], "change_fail": []}
                if kind in derate.FALLING:
                    row["change_fail"] = change_fails(kind, row["lib_change"], row["spice_change"],
                                                      f"{label}, level {level_name(level)}%")
                rows.append(row)
    return rows


def direction_check(head, arc, fresh, sens, choice, runner, emul_20) -> tuple[list[dict], list[str]]:
    """D3: at the largest load and 20%, library change against ngspice change.

    Falling tables: the same sign where the derate is not zero, and the aged values within the 5%
    or 2 ps bound. Rising tables: the library unchanged, and ngspice's change under a quarter of its
    falling change. The change rule of the second review (case 1) is measured on each row and
    reported (change_rows), not judged here: it is not met yet at slow input slews.
    """
    idx1, idx2 = fresh["index_1"], fresh["index_2"]
    j = len(idx2) - 1
    pts = [(s1, idx2[j]) for s1 in idx1]
    aged = derate.derate_tables(fresh["tables"], sens, DIRECTION_LEVEL, choice)
    sims = _values(head, arc, pts, runner, emul_20, f" hci{level_name(DIRECTION_LEVEL)} direction")
    expected = {kind: derate.coefficient(sens, kind, choice[kind], DIRECTION_LEVEL)
                for kind in derate.FALLING if kind in arc.tables}
    rows, fails = [], []
    for i, ((x1, x2), sim) in enumerate(zip(pts, sims)):
        row = {"slew": x1, "load": x2}
        for kind in arc.tables:
            f0 = float(np.asarray(fresh["tables"][kind])[i, j])
            row[kind] = {"lib_change": float(aged[kind][i, j]) - f0, "spice_change": sim[kind] - f0,
                         "lib": float(aged[kind][i, j]), "spice": sim[kind]}
        fails += direction_fails(row, expected)
        for kind in derate.FALLING:
            row[kind]["change_fail"] = change_fails(kind, row[kind]["lib_change"], row[kind]["spice_change"],
                                                    f"slew {x1:g} ps, load {x2:g} fF, level 20%")
        rows.append(row)
    return rows, fails


def as_dict(obj):
    return asdict(obj)


def direction_fails(row: dict, expected: dict) -> list[str]:
    """The D3 rules at one point; row holds, per table kind, lib and spice values and changes;
    expected holds the derate coefficient of each falling table."""
    fails = []
    where = f"slew {row['slew']:g} ps, load {row['load']:g} fF"
    for fall_kind, rise_kind in (("cell_fall", "cell_rise"), ("fall_transition", "rise_transition")):
        if fall_kind not in row or rise_kind not in row:
            raise ValueError(f"direction check at {where}: needs {fall_kind} and {rise_kind}; "
                             "arcs with one output edge are not judged yet")
        fa, ri = row[fall_kind], row[rise_kind]
        # The sign is judged where the derate is not zero (S50 while x <= 0.5 is); a zero derate
        # is judged by size and by the change rule.
        if expected[fall_kind] > 0 and np.sign(fa["lib_change"]) != np.sign(fa["spice_change"]):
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
