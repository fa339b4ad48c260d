"""The ageing study: R3 and R5 by DC sweep, the derate choice, the held-out check, the change rule
and the direction check, all against direct ngspice runs on the emulation netlist. Judge before
write (D8): the aged libraries are written only after the study, without the cells that missed.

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
REVIEW_LEVELS = (0.125, 0.25)
EMULATION_LEVELS = (0.05, 0.075, 0.10, 0.15, 0.20)
CHOICE_LEVELS = (0.05, 0.10, 0.20)
CHANGE_LEVELS = (0.05, 0.10)     # the change rule at the largest load and one slew (revised-plan review, R2)
DIRECTION_LEVEL = 0.20
GATE_PCT = 5.0          # held-out and direction bound, percent of the ngspice value
GATE_PS = 2.0           # the same in ps, where this is the larger
RISE_SHARE = 0.25       # ngspice's rising change must stay under this share of the falling change
SIGN_FLOOR_PS = 0.5     # the sign of a falling change is judged only where ngspice's exceeds this
ARC_CLASS = {"cell_fall": "delay_fall", "fall_transition": "transition_fall",
             "cell_rise": "delay_rise", "rise_transition": "transition_rise"}

# Points that review draws found (joining no choice in the method), measured at every build:
# (cell, arc key, level, slew ps, load fF).
REVIEW_POINTS = (
    ("NAND2xp5_ASAP7_75t_R", ("Y", "A", "combinational"), 0.125, 237.65, 0.6193),
    ("NAND2xp5_ASAP7_75t_R", ("Y", "A", "combinational"), 0.125, 122.776, 4.6625),
    ("DFFHQNx3_ASAP7_75t_R", ("QN", "CLK", "rising_edge"), 0.25, 68.745, 9.9631),
)


def sweep_levels(cell: str) -> tuple[float, ...]:
    """Levels a cell is emulated and swept at: the emulation levels and the levels of its review
    points. A review level gets no aged file and joins no gate."""
    review = {level for c, _, level, _, _ in REVIEW_POINTS if c == cell}
    unknown = review - set(REVIEW_LEVELS)
    if unknown:
        raise ValueError(f"{cell}: review point at {', '.join(level_name(l) + '%' for l in sorted(unknown))}, "
                         f"not a review level")
    return tuple(sorted(set(EMULATION_LEVELS) | review))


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
        for level in (0.0, *sweep_levels(cell)):
            series = {d.name: level * r3_of[d.name] for d in ds} if level else None
            jobs.append(dcsweep.network_job(cell, out, flat, ds, head.vdd, head.temp, model_file,
                                            series=series, tag=f" at {level_name(level)}%"))
            owners.append((out, level))
    results = runner.run(jobs, progress=f"{cell} network DC sweeps, fresh and emulated")
    sweeps = {key: r["data"] for key, r in zip(owners, results)}
    for out, ds in drivers.items():
        rn = dcsweep.resistances(f"{cell}/{out} network", sweeps[(out, 0.0)], head.vdd)
        net = DeviceFit(out, "network", "", "", "", 0.0, len(ds), rn.r3, rn.r5, rn.x, *closed_forms(rn.x))
        for level in sweep_levels(cell):
            sm, s50m = quasistatic.sensitivities_from_sweeps(sweeps[(out, 0.0)], sweeps[(out, level)],
                                                             head.vdd, level)
            net.sm[level_name(level)] = sm
            net.s50m[level_name(level)] = s50m
        fits[out].insert(0, net)
    return drivers, fits


def emulation_text(cell: str, drivers, fits, level: float, netlist_text: str) -> str:
    r3 = {f.device: f.r3 for fs in fits.values() for f in fs if f.device != "network"}
    return emulate.emulation_netlist(cell, drivers, r3, level, netlist_text)


def ramp_condition(arc, flat, drivers) -> dict | None:
    """The sweep condition of the ramp model for an arc, or None where it has none: the related
    pin must drive a device of the output's pull-down network and make the output fall on its
    rising edge, in the arc's one side state. Other inputs keep their side-state values."""
    states = getattr(arc, "states", None)
    if not states or len(states) != 1 or states[0].sense != "negative_unate":
        return None
    by_name = {d.name.lower(): d for d in flat.devices}
    gates = {flat.net(by_name[d.name.lower()].gate) for d in drivers}
    if flat.net(arc.related_pin) not in gates:
        return None
    return {"swept": arc.related_pin, "gates": dict(states[0].values), "waveform": arc.waveform_rise}


def ramp_changes(head, idx1, idx2, families: dict, waveform, c_own: float | None) -> dict:
    """Aged-minus-fresh change of cell_fall and fall_transition (ps) at every grid point and sweep
    level, by the ramp model, with the load alone and (where c_own is known) with the output's own
    capacitance added. families: level name ('0' for fresh) -> I-V family."""
    th = head.thresholds
    levels = head.driver_times(waveform, idx1[0])[1]
    rows = np.array([head.driver_times(waveform, s)[0] for s in idx1]) * 1e-12
    gate_times = np.repeat(rows, len(idx2), axis=0)
    out: dict = {}
    for load, c_add in (("load", 0.0), ("load+own", c_own)):
        if c_add is None:
            continue
        loads = (np.tile(np.asarray(idx2, float), len(idx1)) + c_add) * 1e-15
        times = {}
        for name, family in families.items():
            delay, fall = quasistatic.ramp_fall(
                family, head.vdd, gate_times, levels, loads, th["input_threshold_pct_rise"] / 100,
                th["output_threshold_pct_fall"] / 100, th["slew_lower_threshold_pct_fall"] / 100,
                th["slew_upper_threshold_pct_fall"] / 100)
            times[name] = (delay * 1e12, fall * 1e12 * head.slew_derate)
        shape = (len(idx1), len(idx2))
        for name, (delay, fall) in times.items():
            if name == "0":
                continue
            out.setdefault(name, {})[load] = {
                "cell_fall": (delay - times["0"][0]).reshape(shape).tolist(),
                "fall_transition": (fall - times["0"][1]).reshape(shape).tolist()}
    return out


def fit_ramp(cell: str, corner: str, runner: Runner, netlist_text: str, output: str, drivers, fits,
             arc, fresh_arc: dict, c_own: float | None) -> dict | None:
    """The ramp model's changes of one arc (ramp_changes), with the I-V family of the output's
    network swept fresh and at every sweep level; None where the arc has no ramp condition."""
    flat = devices.flatten(netlist_text, cell)
    condition = ramp_condition(arc, flat, drivers)
    if condition is None:
        return None
    head = hdr.project_header(corner)
    model_file = str(kit.model_path(corner))
    r3_of = {f.device: f.r3 for f in fits if f.device != "network"}
    gates = {port: head.vdd * value for port, value in condition["gates"].items()}
    levels = (0.0, *sweep_levels(cell))
    jobs = []
    for level in levels:
        series = {d.name: level * r3_of[d.name] for d in drivers} if level else None
        jobs.append(dcsweep.network_job(cell, output, flat, drivers, head.vdd, head.temp, model_file,
                                        series=series, gates=gates, swept=condition["swept"],
                                        tag=f" at {level_name(level)}%"))
    results = runner.run(jobs, progress=f"{cell} {output} I-V families, {condition['swept']} swept")
    families = {level_name(level): quasistatic.iv_family(r["data"])
                for level, r in zip(levels, results)}
    return ramp_changes(head, fresh_arc["index_1"], fresh_arc["index_2"], families,
                        condition["waveform"], c_own)


def study_jobs(head, cell, arc, fresh, emul, fresh_netlist, direction_only=False) -> list:
    """Every point run the study of one arc makes (choice, held-out, change, review and direction),
    so that they can run as one batch before the study reads them from the run store."""
    idx1, idx2 = fresh["index_1"], fresh["index_2"]
    model_file = str(kit.model_path(head.corner))
    held = [(a, b) for a, b, _ in held_out_points(idx1, idx2)]
    change = [(idx1[i], idx2[j]) for i, j in change_points(idx1, idx2)]
    key = (arc.pin, arc.related_pin, arc.timing_type)
    review = [(level, (x1, x2)) for c, k, level, x1, x2 in REVIEW_POINTS if c == cell and tuple(k) == key]
    wanted = [(emul[level], choice_points(idx1, idx2)) for level in CHOICE_LEVELS]
    wanted.append((emul[DIRECTION_LEVEL], [(idx1[i], idx2[j]) for i, j in direction_points(idx1, idx2)]))
    if not direction_only:
        wanted.append((fresh_netlist, held + [p for _, p in review]))
        wanted += [(emul[level], held) for level in HELD_OUT_LEVELS]
        wanted += [(emul[level], change) for level in CHANGE_LEVELS]
        wanted += [(emul[level], [p]) for level, p in review]
    return [arc.job(head, s1, s2, k, NETLIST_NAME, text, model_file, " study")
            for text, points in wanted for s1, s2 in points for k in range(arc.n_states)]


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
    """Grid points on which each falling table's derate is chosen: inside the grid, at fast and slow
    slews, never on the largest or smallest load (those are the direction check's)."""
    n1, n2 = len(idx1), len(idx2)
    if n1 < 5 or n2 < 5:
        raise ValueError(f"a {n1}x{n2} grid is too small for the derate choice (5x5 or more)")
    cells = [(1, 2), (n1 // 2, n2 // 2 + 1), (n1 - 2, n2 - 2), (n1 - 1, 1), (n1 - 2, n2 // 2), (0, n2 - 2)]
    return [(idx1[i], idx2[j]) for i, j in dict.fromkeys(cells)]


def direction_points(idx1, idx2) -> list[tuple[int, int]]:
    """Grid cells (slew row, load column) of the direction check: every input slew at the largest
    load and at the smallest load."""
    last = len(idx2) - 1
    return [(i, j) for j in (last, 0) for i in range(len(idx1))]


def change_points(idx1, idx2) -> list[tuple[int, int]]:
    """Grid cells of the change rule at the written levels below 20%: the largest load, middle slew."""
    return [(len(idx1) // 2, len(idx2) - 1)]


@dataclass
class ArcStudy:
    key: tuple[str, str, str]
    output: str
    sens: dict                                           # x, s, s50, sm, s50m, c_own, ramp
    choice: dict = field(default_factory=dict)          # table kind -> option label -> worst ratio and rows
    derates: dict = field(default_factory=dict)         # table kind -> {"k": option, "c": load}
    held_out: list[dict] = field(default_factory=list)  # rows: level, point, kind, lib, spice, err
    worst: dict = field(default_factory=dict)           # arc class -> worst row
    direction: list[dict] = field(default_factory=list)
    direction_fail: list[str] = field(default_factory=list)
    changes: list[dict] = field(default_factory=list)   # change rule at 5% and 10%
    missed: list[str] = field(default_factory=list)


def _values(head, arc, points, runner, netlist_text, tag):
    model_file = str(kit.model_path(head.corner))
    return arcmod.point_values(head, arc, points, runner, NETLIST_NAME, netlist_text, model_file, tag)


def option_label(choice: dict) -> str:
    return f"{choice['k']}, {choice['c']}"


def options(kind: str, sens: dict) -> list[dict]:
    """Every option and load of a falling table that the arc's sensitivities allow."""
    out = []
    for k in derate.OPTIONS[kind]:
        if k == "ramp" and not sens.get("ramp"):
            continue
        for c in derate.LOADS:
            if c == "load+own" and sens.get("c_own") is None:
                continue
            out.append({"k": k, "c": c})
    return out


def change_ratio(lib_change: float, spice_change: float) -> float:
    """|library change − ngspice change| over the change rule's allowance."""
    return abs(lib_change - spice_change) / max(CHANGE_SHARE * abs(spice_change), CHANGE_FLOOR_PS)


def choose_derates(head, arc, fresh, sens, runner, emul) -> tuple[dict, dict]:
    """Measure every option and load of each falling table against direct runs at 5, 10 and 20% on
    grid points, and fix one per table (pick_least). A row's ratio is the larger of its error over
    the 5% or 2 ps bound and its change over the change rule's allowance."""
    idx1, idx2 = fresh["index_1"], fresh["index_2"]
    pts = choice_points(idx1, idx2)
    cells = [(list(idx1).index(a), list(idx2).index(b)) for a, b in pts]
    kinds = [k for k in derate.FALLING if k in arc.tables]
    rows = {k: {option_label(o): [] for o in options(k, sens)} for k in kinds}
    for level in CHOICE_LEVELS:
        sims = _values(head, arc, pts, runner, emul[level], f" hci{level_name(level)} choice")
        for kind in kinds:
            f0 = np.asarray(fresh["tables"][kind], float)
            for o in options(kind, sens):
                delta = derate.change(kind, fresh, sens, level, o)
                for (i, j), sim in zip(cells, sims):
                    lib = float(f0[i, j] + delta[i, j])
                    err = lib - sim[kind]
                    lib_change, spice_change = float(delta[i, j]), sim[kind] - float(f0[i, j])
                    rows[kind][option_label(o)].append({
                        "level": level, "slew": idx1[i], "load": idx2[j], "lib": lib, "spice": sim[kind],
                        "err": err, "lib_change": lib_change, "spice_change": spice_change,
                        "ratio": max(abs(err) / bound(sim[kind]), change_ratio(lib_change, spice_change))})
    summary, best = {}, {}
    for kind in kinds:
        summary[kind] = {label: {"worst_ratio": max(r["ratio"] for r in rs),
                                 "mean_ratio": float(np.mean([r["ratio"] for r in rs])),
                                 "worst_err_ps": max(rs, key=lambda r: abs(r["err"]))["err"], "rows": rs}
                         for label, rs in rows[kind].items()}
        label = pick_least(summary[kind], list(rows[kind]))
        best[kind] = next(o for o in options(kind, sens) if option_label(o) == label)
    return best, summary


def pick_least(summary: dict, options) -> str:
    """Among the options that hold on every choice row (worst ratio at most 1), the one of least
    mean ratio; where none holds, the one of least worst ratio. A tie keeps the first in order."""
    order = list(options)
    holding = [o for o in order if summary[o]["worst_ratio"] <= 1.0]
    if holding:
        return min(holding, key=lambda o: (summary[o]["mean_ratio"], order.index(o)))
    return min(order, key=lambda o: (summary[o]["worst_ratio"], summary[o]["mean_ratio"], order.index(o)))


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
    if not (np.isfinite(lib_change) and np.isfinite(spice_change)):
        raise ValueError(f"{kind} at {where}: a change that is not a number")
    allowed = max(CHANGE_SHARE * abs(spice_change), CHANGE_FLOOR_PS)
    if abs(lib_change - spice_change) > allowed:
        return [f"{kind} at {where}: library change {lib_change:+.3f} ps, ngspice change {spice_change:+.3f} ps, "
                f"{abs(lib_change - spice_change):.3f} ps apart (allowed {allowed:.3f} ps)"]
    return []


def _table_at(fresh, aged, kind, x1, x2):
    """Fresh value and aged-minus-fresh change of a table at a point, by the tables' interpolation."""
    idx1, idx2 = fresh["index_1"], fresh["index_2"]
    lib0 = interp2(idx1, idx2, np.asarray(fresh["tables"][kind], float), x1, x2)
    return lib0, interp2(idx1, idx2, aged[kind], x1, x2) - lib0


def held_out_check(head, arc, fresh, sens, choice, runner, emul, fresh_netlist) -> list[dict]:
    """Held-out levels and points: aged values against direct runs, and each falling table's
    change against ngspice's change (the fresh value at the point from a fresh run there)."""
    pts = held_out_points(fresh["index_1"], fresh["index_2"])
    base = _values(head, arc, [(a, b) for a, b, _ in pts], runner, fresh_netlist, " fresh held-out")
    rows = []
    for level in HELD_OUT_LEVELS:
        sims = _values(head, arc, [(a, b) for a, b, _ in pts], runner, emul[level],
                       f" hci{level_name(level)} held-out")
        rows += judge_points(arc, fresh, sens, choice, level, pts, sims, base)
    return rows


def judge_points(arc, fresh, sens, choice, level, pts, sims, base) -> list[dict]:
    """Rows of the value bound and the change rule at points (slew, load, label)."""
    rows = []
    aged = derate.derate_tables(fresh, sens, level, choice)
    for (x1, x2, label), sim, b0 in zip(pts, sims, base):
        for kind in arc.tables:
            lib0, lib_change = _table_at(fresh, aged, kind, x1, x2)
            lib = lib0 + lib_change
            err = lib - sim[kind]
            row = {"level": level, "slew": x1, "load": x2, "point": label, "kind": kind,
                   "lib": lib, "spice": sim[kind], "err": err, "ratio": abs(err) / bound(sim[kind]),
                   "lib_change": lib_change, "spice_change": sim[kind] - b0[kind], "change_fail": []}
            if kind in derate.FALLING:
                row["change_fail"] = change_fails(kind, row["lib_change"], row["spice_change"],
                                                  f"{label}, level {level_name(level)}%")
            rows.append(row)
    return rows


def change_check(head, arc, fresh, sens, choice, runner, emul) -> list[dict]:
    """The change rule at 5% and 10% at the largest load and one slew (revised-plan review, R2)."""
    idx1, idx2 = fresh["index_1"], fresh["index_2"]
    cells = change_points(idx1, idx2)
    pts = [(idx1[i], idx2[j], "largest load") for i, j in cells]
    base = [{k: float(np.asarray(fresh["tables"][k])[i, j]) for k in arc.tables} for i, j in cells]
    rows = []
    for level in CHANGE_LEVELS:
        sims = _values(head, arc, [(a, b) for a, b, _ in pts], runner, emul[level],
                       f" hci{level_name(level)} change")
        rows += judge_points(arc, fresh, sens, choice, level, pts, sims, base)
    return rows


def review_check(head, cell, arc, fresh, sens, choice, runner, emul, fresh_netlist) -> list[dict]:
    """The review points of this arc (REVIEW_POINTS): measured and reported, joining no choice."""
    key = (arc.pin, arc.related_pin, arc.timing_type)
    rows = []
    for rcell, rkey, level, x1, x2 in REVIEW_POINTS:
        if rcell != cell or tuple(rkey) != key:
            continue
        pts = [(x1, x2, "review point")]
        base = _values(head, arc, [(x1, x2)], runner, fresh_netlist, " fresh review")
        sims = _values(head, arc, [(x1, x2)], runner, emul[level], f" hci{level_name(level)} review")
        rows += [dict(row, arc="/".join(key)) for row in judge_points(arc, fresh, sens, choice, level, pts, sims, base)]
    return rows


def direction_check(head, arc, fresh, sens, choice, runner, emul_20) -> tuple[list[dict], list[str]]:
    """D3: at the largest and the smallest load, every input slew and 20%, the library's change
    against ngspice's on every table (direction_fails)."""
    idx1, idx2 = fresh["index_1"], fresh["index_2"]
    cells = direction_points(idx1, idx2)
    pts = [(idx1[i], idx2[j]) for i, j in cells]
    aged = derate.derate_tables(fresh, sens, DIRECTION_LEVEL, choice)
    sims = _values(head, arc, pts, runner, emul_20, f" hci{level_name(DIRECTION_LEVEL)} direction")
    rows, fails = [], []
    for (i, j), sim in zip(cells, sims):
        row = {"slew": idx1[i], "load": idx2[j]}
        for kind in arc.tables:
            f0 = float(np.asarray(fresh["tables"][kind])[i, j])
            lib = float(aged[kind][i, j])
            row[kind] = {"lib_change": lib - f0, "spice_change": sim[kind] - f0, "lib": lib, "spice": sim[kind]}
        fails += direction_fails(row)
        rows.append(row)
    return rows, fails


def as_dict(obj):
    return asdict(obj)


def direction_fails(row: dict) -> list[str]:
    """The D3 rules at one point; row holds, per table kind, lib and spice values and changes.

    Falling tables: the change rule; the library's sign where ngspice's change exceeds 0.5 ps; the
    aged value within 5% or 2 ps. Rising tables: the library unchanged, and ngspice's change under
    a quarter of the falling change or 0.5 ps, whichever is larger. An arc with one output edge
    (combinational_rise, combinational_fall) has one table of each pair: a rising one is held to
    the 0.5 ps floor, since no falling change of its own bounds it."""
    fails = []
    where = f"slew {row['slew']:g} ps, load {row['load']:g} fF"
    for fall_kind, rise_kind in (("cell_fall", "cell_rise"), ("fall_transition", "rise_transition")):
        if fall_kind not in row and rise_kind not in row:
            raise ValueError(f"direction check at {where}: needs {fall_kind} or {rise_kind}")
        fa, ri = row.get(fall_kind), row.get(rise_kind)
        if fa is not None:
            fails += change_fails(fall_kind, fa["lib_change"], fa["spice_change"], f"{where}, level 20%")
            if abs(fa["spice_change"]) > SIGN_FLOOR_PS and np.sign(fa["lib_change"]) != np.sign(fa["spice_change"]):
                fails.append(f"{fall_kind} at {where}: library change {fa['lib_change']:+.3f} ps, "
                             f"ngspice change {fa['spice_change']:+.3f} ps differ in sign")
            if abs(fa["lib"] - fa["spice"]) > bound(fa["spice"]):
                fails.append(f"{fall_kind} at {where}: library {fa['lib']:.3f} ps, ngspice {fa['spice']:.3f} ps "
                             f"beyond {GATE_PCT:g}% or {GATE_PS:g} ps")
        if ri is None:
            continue
        if ri["lib_change"] != 0.0:
            fails.append(f"{rise_kind} at {where}: library changed by {ri['lib_change']:+.3f} ps")
        share = RISE_SHARE * abs(fa["spice_change"]) if fa is not None else 0.0
        allowed = max(share, CHANGE_FLOOR_PS)
        if abs(ri["spice_change"]) >= allowed:
            against = (f"{RISE_SHARE:g} of the falling change {fa['spice_change']:+.3f} ps, or "
                       if fa is not None else "one output edge: ")
            fails.append(f"{rise_kind} at {where}: ngspice moved {ri['spice_change']:+.3f} ps, not under "
                         f"{allowed:.3f} ps ({against}{CHANGE_FLOOR_PS:g} ps)")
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
    written value ± 3 ps. searchers: level -> Searcher on that level's emulation netlist. A search
    that ends in an error gives a row with its "error" and no value."""
    rows = []
    for level, searcher in searchers.items():
        items, seeds, meta = [], [], []
        for rec in records:
            if rec.get("worst_of"):
                continue                     # the worst of its when groups, each searched here
            arc = c_arcs[tuple(rec["key"])]
            for kind in arc.tables:
                table = np.asarray(rec["tables"][kind], float)
                for x1, x2, label in constraint_held_out_points(rec["index_1"], rec["index_2"]):
                    written = float(interp2(rec["index_1"], rec["index_2"], table, x1, x2))
                    items.append((arc, kind, (x1, x2)))
                    seeds.append(written)
                    meta.append((rec, kind, x1, x2, label, written))
        values, steps, _, errors = searcher.solve(items, seeds, load, half_width=CONSTRAINT_SEED_PS)
        for (rec, kind, x1, x2, label, written), v, n, error in zip(meta, values, steps, errors):
            if error is not None:
                rows.append({"level": level, "key": rec["key"], "kind": kind, "slew_d": x1, "slew_clk": x2,
                             "point": label, "lib": written, "error": error})
                continue
            err = written - v
            rows.append({"level": level, "key": rec["key"], "kind": kind, "slew_d": x1, "slew_clk": x2,
                         "point": label, "lib": written, "spice": v, "err": err, "runs": n,
                         "ratio": abs(err) / CONSTRAINT_GATE_PS})
    return rows
