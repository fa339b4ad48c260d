"""Ageing: R3 and R5 against a second simulation, the derate against hand values, the worst picks
in both orders, the direction rules, the review points and their limits."""
import json
import math

import numpy as np
import pytest

from nudge_lib import header as hdr
from nudge_lib import kit
from nudge_lib.ageing import dcsweep, derate, sakurai, study
from nudge_lib.spice.run import Runner


@pytest.fixture(scope="module")
def runner(tmp_path_factory):
    return Runner(tmp_path_factory.mktemp("build"), osdi=str(kit.osdi_path()))


def test_r3_r5_against_operating_points(runner):
    """R3 from the sweep's least-squares slope against the chord between operating points at 5 and
    15 mV; R5 against the operating point at VDD. Within 1%."""
    head = hdr.project_header("tt")
    model = str(kit.model_path("tt"))
    sweep, op = runner.run([
        dcsweep.sweep_job("NM11", "nmos_rvt", "2e-08", "3", head.vdd, head.temp, model),
        dcsweep.op_job("NM11", "nmos_rvt", "2e-08", "3", head.vdd, head.temp, model),
    ])
    r = dcsweep.resistances("NM11", sweep["data"], head.vdd)
    m = op["measures"]
    r3_op = (0.015 - 0.005) / (m["id2"] - m["id1"])
    r5_op = head.vdd / m["id5"]
    assert r.r3 == pytest.approx(r3_op, rel=0.01)
    assert r.r5 == pytest.approx(r5_op, rel=0.01)
    # x and S as reported come from these by the closed form: recompute S from x by the formula written out.
    x = r.r3 / r.r5
    assert 0.1 < x < 0.9
    assert sakurai.sensitivity(x) == pytest.approx(
        x * math.log(10 * x) / (0.9 + x * (math.log(10 * x) - 1)), rel=1e-12)


def test_sweep_garbled_or_short_is_an_error():
    with pytest.raises(ValueError):
        dcsweep.resistances("M", "0 1\nnot numbers\n", 0.7)
    short = "\n".join(f"{v:.3f} {v * 1e-4:.6e}" for v in np.arange(0, 0.5, 0.001))
    with pytest.raises(ValueError, match="VDD"):
        dcsweep.resistances("M", short, 0.7)


def sens_at(x, sm=0.35, s50m=0.07, c_own=0.3):
    return {"x": x, "s": sakurai.sensitivity(x), "s50": sakurai.sensitivity_50(x),
            "sm": {"20": sm}, "s50m": {"20": s50m}, "c_own": c_own, "ramp": None}


LOADS = [0.72, 1.44, 2.88, 5.76]
SLEWS = [5.0, 20.0, 80.0]


def linear_arc():
    """T = a(slew) + b(slew)·C on every table: four corners all differ."""
    a = np.array([3.0, 7.0, 19.0])[:, None]
    b = np.array([2.0, 2.5, 3.5])[:, None]
    table = (a + b * np.array(LOADS)[None, :]).tolist()
    return {"index_1": SLEWS, "index_2": LOADS,
            "tables": {"cell_fall": table, "fall_transition": table, "cell_rise": table,
                       "rise_transition": table}}, b


def test_derate_form_on_a_table_linear_in_load():
    # change = k·δ·b·C at every point; k = S of x = 0.3 = 0.3545498 (hand value in test_sakurai)
    arc, b = linear_arc()
    change = derate.change("fall_transition", arc, sens_at(0.3), 0.2, {"k": "S", "c": "load"})
    assert np.allclose(change, 0.3545498 * 0.2 * b * np.array(LOADS)[None, :], atol=1e-6)
    # with the own capacitance: k·δ·b·(C + 0.3 fF)
    change = derate.change("cell_fall", arc, sens_at(0.3), 0.2, {"k": "S50m", "c": "load+own"})
    assert np.allclose(change, 0.07 * 0.2 * b * (np.array(LOADS)[None, :] + 0.3), atol=1e-12)
    aged = derate.derate_tables(arc, sens_at(0.3), 0.2, {"cell_fall": {"k": "S50m", "c": "load"},
                                                          "fall_transition": {"k": "Sm", "c": "load"}})
    assert aged["cell_rise"].tolist() == arc["tables"]["cell_rise"]
    assert aged["rise_transition"].tolist() == arc["tables"]["rise_transition"]
    # Sm 0.35 at 20%, last slew row, largest load: 0.35 × 0.2 × 3.5 × 5.76 = 1.4112 ps
    assert aged["fall_transition"][2, 3] - arc["tables"]["fall_transition"][2][3] == pytest.approx(1.4112)


def test_derate_form_by_hand_in_the_last_interval():
    """A table that is not bilinear, corners all differ; one value worked by hand."""
    table = [[1.0, 2.0, 4.0, 9.0],
             [2.0, 3.5, 6.5, 14.0],
             [4.0, 6.0, 11.0, 25.0]]
    arc = {"index_1": SLEWS, "index_2": LOADS, "tables": {"fall_transition": table}}
    change = derate.change("fall_transition", arc, sens_at(0.3, sm=0.5), 0.2, {"k": "Sm", "c": "load"})
    # last column, one-sided: row 1 (14 − 6.5)/(5.76 − 2.88) = 2.6041667; × 5.76 × 0.5 × 0.2 = 1.5 ps
    # row 2 (25 − 11)/2.88 = 4.8611111; × 5.76 × 0.1 = 2.8 ps
    # third column, central on uneven steps (numpy's second-order form): row 1
    # h1 = 1.44, h2 = 2.88: (h1²·14 − h2²·3.5 + (h2² − h1²)·6.5)/(h1·h2·(h1 + h2))
    #   = (29.0304 − 29.0304 + 40.4352)/17.915904 = 2.2569444; × 2.88 × 0.1 = 0.65 ps
    # row 2: (2.0736·25 − 8.2944·6 + 6.2208·11)/17.915904 = 70.5024/17.915904 = 3.9351852;
    #   × 2.88 × 0.1 = 1.1333333 ps
    assert change[1, 3] == pytest.approx(1.5)
    assert change[2, 3] == pytest.approx(2.8)
    assert change[1, 2] == pytest.approx(0.65)
    assert change[2, 2] == pytest.approx(1.1333333, abs=1e-6)
    # off the grid in the last interval of both axes, slew 50 ps (t = 0.5), load 4.32 fF (u = 0.5):
    # bilinear over the four changes: 0.25 × (0.65 + 1.5 + 1.1333333 + 2.8) = 1.5208333 ps
    from nudge_lib.liberty.table import interp2
    assert interp2(SLEWS, LOADS, change, 50.0, 4.32) == pytest.approx(1.5208333, abs=1e-6)


@pytest.mark.parametrize("bad, match", [
    ({"index_2": LOADS, "table": [[1.0, float("nan"), 3.0, 4.0]] * 3}, "non-finite"),
    ({"index_2": LOADS, "table": [[1.0, None, 3.0, 4.0]] * 3}, "non-finite"),
    ({"index_2": [0.72], "table": [[1.0]] * 3}, "two values"),
    ({"index_2": [0.72, 1.44, 1.44, 5.76], "table": [[1.0, 2.0, 3.0, 4.0]] * 3}, "does not increase"),
])
def test_unusable_tables_are_named_errors(bad, match):
    arc = {"index_1": SLEWS, "index_2": bad["index_2"], "tables": {"fall_transition": bad["table"]}}
    with pytest.raises(derate.DerateError, match=match):
        derate.change("fall_transition", arc, sens_at(0.3), 0.2, {"k": "S", "c": "load"})


def test_unknown_option_load_and_level_are_errors():
    arc, _ = linear_arc()
    with pytest.raises(derate.DerateError):
        derate.change("cell_fall", arc, sens_at(0.3), 0.2, {"k": "S70", "c": "load"})
    with pytest.raises(derate.DerateError):
        derate.change("cell_fall", arc, sens_at(0.3), 0.2, {"k": "S", "c": "wire"})
    with pytest.raises(derate.DerateError):
        derate.change("cell_fall", arc, sens_at(0.3), -0.05, {"k": "S", "c": "load"})
    with pytest.raises(derate.DerateError):          # no measured sensitivity at that level
        derate.change("cell_fall", arc, sens_at(0.3), 0.1, {"k": "S50m", "c": "load"})
    with pytest.raises(derate.DerateError):          # no ramp-model changes
        derate.change("cell_fall", arc, sens_at(0.3), 0.2, {"k": "ramp", "c": "load"})


def test_own_capacitance_by_hand_and_its_errors():
    # fastest row T = 4·(C + 0.35) over the first interval: 4.28 ps at 0.72 fF, 7.16 ps at 1.44 fF
    table = [[4.28, 7.16, 12.0, 30.0], [5.0, 8.0, 13.0, 31.0]]
    assert derate.own_capacitance(LOADS, table) == pytest.approx(0.35)
    with pytest.raises(derate.DerateError):          # a falling first interval gives none
        derate.own_capacitance(LOADS, [[7.16, 4.28, 12.0, 30.0]])
    with pytest.raises(derate.DerateError):          # a line through zero below the first load
        derate.own_capacitance(LOADS, [[-1.0, 2.0, 12.0, 30.0]])


def test_network_deck_follows_the_cell_connectivity():
    """NAND2xp5's pull-down is a two-device stack: out -> inner net -> ground; DFFHQNx1's is one
    device from out to ground."""
    from nudge_lib.ageing import devices
    for cell, out, chain in (("NAND2xp5_ASAP7_75t_R", "Y", 2), ("DFFHQNx1_ASAP7_75t_R", "QN", 1)):
        text = kit.cell_netlist(cell)
        drivers = devices.output_driving_nmos(text, cell, out)
        job = dcsweep.network_job(cell, out, devices.flatten(text, cell), drivers, 0.7, 25, "m.pm")
        lines = [ln.split() for ln in job.deck.splitlines() if ln.startswith("N")]
        assert len(lines) == chain and all(ln[2] == "g" for ln in lines)
        ends = sorted(n for ln in lines for n in (ln[1], ln[3]))
        if chain == 1:
            assert ends == ["0", "out"]
        else:
            assert ends.count("out") == 1 and ends.count("0") == 1 and ends.count("n1") == 2


def test_family_deck_sweeps_the_related_pin_alone():
    """NAND2xp5 A->Y: the device A drives takes the swept gate, B's keeps VDD; a side input at 0
    gets its own source."""
    from nudge_lib.ageing import devices
    cell = "NAND2xp5_ASAP7_75t_R"
    text = kit.cell_netlist(cell)
    flat = devices.flatten(text, cell)
    drivers = devices.output_driving_nmos(text, cell, "Y")
    job = dcsweep.network_job(cell, "Y", flat, drivers, 0.7, 25, "m.pm", swept="A", gates={"B": 0.7})
    gates = {flat.net(d.gate): ln.split()[2] for ln in job.deck.splitlines() if ln.startswith("N")
             for d in flat.devices if d.name.lower() == ln.split()[0].lower()}
    assert gates == {"A": "gs", "B": "g_B"}
    assert "Vg_B g_B 0 0.7" in job.deck and ".dc VD 0 0.7 0.002 VS 0 0.7 0.01" in job.deck
    assert job.data_file == "family.txt"


@pytest.mark.parametrize("order", [0, 1])
def test_worst_row_per_arc_class_in_both_orders(order):
    a = {"kind": "cell_fall", "ratio": 0.4, "err": 1.0}
    b = {"kind": "cell_fall", "ratio": 0.9, "err": -2.0}
    c = {"kind": "fall_transition", "ratio": 0.1, "err": 0.1}
    rows = [a, b, c] if order == 0 else [c, b, a]
    worst = study.worst_rows(rows)
    assert worst["delay_fall"] is b and worst["transition_fall"] is c


@pytest.mark.parametrize("order", [0, 1])
def test_choice_takes_the_least_worst_ratio_in_both_orders(order):
    # neither holds on every row: the least worst ratio
    ratios = (1.38, 1.19) if order == 0 else (1.19, 1.38)
    summary = {"S": {"worst_ratio": ratios[0], "mean_ratio": 0.1}, "S50": {"worst_ratio": ratios[1], "mean_ratio": 0.9}}
    assert study.pick_least(summary, ("S", "S50")) == ("S50" if order == 0 else "S")


@pytest.mark.parametrize("order", [0, 1])
def test_choice_among_holding_options_takes_the_least_mean_in_both_orders(order):
    a = {"worst_ratio": 0.50, "mean_ratio": 0.19}
    b = {"worst_ratio": 0.51, "mean_ratio": 0.14}
    c = {"worst_ratio": 1.01, "mean_ratio": 0.01}      # fails a row: never taken while others hold
    names = ("a", "b", "c") if order == 0 else ("c", "b", "a")
    summary = {"a": a, "b": b, "c": c}
    assert study.pick_least(summary, names) == "b"


def test_check_points_built_against_the_index():
    idx1 = [5, 10, 20, 40, 80, 160, 320]
    idx2 = [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08]
    cells = study.direction_points(idx1, idx2)
    assert {(i, j) for i, j in cells} == {(i, 6) for i in range(7)} | {(i, 0) for i in range(7)}
    assert study.change_points(idx1, idx2) == [(3, 6)]
    choice = study.choice_points(idx1, idx2)
    assert len(choice) == 6 and all(c not in (idx2[0], idx2[-1]) for _, c in choice)
    assert (320, 1.44) in choice and (5, 23.04) in choice
    with pytest.raises(ValueError):
        study.choice_points(idx1[:3], idx2)
    with pytest.raises(ValueError, match="5x5"):          # on 4x4 a choice point would sit on the largest load
        study.choice_points(idx1[:4], idx2[:4])
    five = study.choice_points(idx1[:5], idx2[:5])
    assert all(c not in (idx2[0], idx2[4]) for _, c in five)


def test_held_out_points_lie_between_index_values():
    idx1 = [5, 10, 20, 40, 80, 160, 320]
    idx2 = [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08]
    pts = study.held_out_points(idx1, idx2)
    labels = [p[2] for p in pts]
    assert "last interval, both axes" in labels and "largest load" in labels
    for s1, c, label in pts:
        assert s1 not in idx1
        assert c not in idx2 or label == "largest load"
    last = pts[labels.index("last interval, both axes")]
    assert 160 < last[0] < 320 and 23.04 < last[1] < 46.08
    # none is a grid-check point (those lie at the middle of an interval)
    mids1 = {0.5 * (a + b) for a, b in zip(idx1, idx1[1:])}
    assert not any(p[0] in mids1 for p in pts)


def row(fall=(2.0, 2.4), slew=(20.0, 22.0), rise=(0.0, 0.1), rslew=(0.0, 0.2), base=100.0):
    """A direction-check row: (library change, ngspice change) per table at one point."""
    def entry(lc, sc):
        return {"lib_change": lc, "spice_change": sc, "lib": base + lc, "spice": base + sc}
    return {"slew": 40.0, "load": 46.08, "cell_fall": entry(*fall), "fall_transition": entry(*slew),
            "cell_rise": entry(*rise), "rise_transition": entry(*rslew)}


def test_direction_passes_a_good_row():
    assert study.direction_fails(row()) == []


def test_direction_catches_a_swapped_edge():
    bad = row(fall=(0.0, 2.4), slew=(0.0, 22.0), rise=(2.0, 0.1), rslew=(20.0, 0.2))
    fails = study.direction_fails(bad)
    assert any("rise_transition" in f and "library changed" in f for f in fails)
    assert any("fall_transition" in f and "apart" in f for f in fails)


def test_direction_catches_a_resistor_on_the_pmos():
    # the falling tables do not move in ngspice, the rising ones do, the library derates falling
    bad = row(fall=(2.0, 0.02), slew=(20.0, 0.1), rise=(0.0, 2.3), rslew=(0.0, 21.0))
    fails = study.direction_fails(bad)
    assert any("cell_fall" in f and "apart" in f for f in fails)
    assert any("rise_transition" in f and "ngspice moved" in f for f in fails)


@pytest.mark.parametrize("spice, fails", [(-0.4, False), (-0.6, True)])
def test_direction_sign_floor(spice, fails):
    # library +0.05 ps; ngspice's falling change of the wrong sign is judged only past 0.5 ps
    out = study.direction_fails(row(fall=(0.05, spice)))
    assert any("sign" in f for f in out) is fails


def test_direction_rising_share_and_floor():
    # falling change in ngspice 2.4 ps: a quarter is 0.6 ps
    assert study.direction_fails(row(rise=(0.0, 0.59))) == []
    assert any("cell_rise" in f for f in study.direction_fails(row(rise=(0.0, 0.61))))
    # falling change 0.4 ps: the floor of 0.5 ps holds, not a quarter (0.1 ps)
    small = row(fall=(0.4, 0.4), rise=(0.0, 0.49))
    assert not any("cell_rise" in f for f in study.direction_fails(small))
    small = row(fall=(0.4, 0.4), rise=(0.0, -0.51))
    assert any("cell_rise" in f for f in study.direction_fails(small))


def one_edge(row_, edge):
    """The row of a combinational_rise or combinational_fall arc: one table of each pair."""
    keep = ("cell_rise", "rise_transition") if edge == "rise" else ("cell_fall", "fall_transition")
    return {k: v for k, v in row_.items() if k in keep or k in ("slew", "load")}


def test_direction_of_arcs_with_one_output_edge():
    # combinational_fall: the falling rules alone, with their sign and change limits
    assert study.direction_fails(one_edge(row(), "fall")) == []
    fails = study.direction_fails(one_edge(row(fall=(0.0, 2.4), slew=(0.0, 22.0)), "fall"))
    assert any("cell_fall" in f for f in fails) and any("fall_transition" in f for f in fails)
    # combinational_rise: unchanged in the library, and ngspice held to the 0.5 ps floor
    assert study.direction_fails(one_edge(row(rise=(0.0, 0.49), rslew=(0.0, -0.49)), "rise")) == []
    fails = study.direction_fails(one_edge(row(rise=(0.0, 0.51), rslew=(0.0, -0.51)), "rise"))
    assert any("cell_rise" in f for f in fails) and any("rise_transition" in f for f in fails)
    assert any("library changed" in f for f in study.direction_fails(one_edge(row(rise=(0.3, 0.3)), "rise")))


def test_direction_refuses_a_row_with_neither_table_of_a_pair():
    garbled = {k: v for k, v in row().items() if k not in ("cell_fall", "cell_rise")}
    with pytest.raises(ValueError, match="cell_fall or cell_rise"):
        study.direction_fails(garbled)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_change_rule_limits_both_signs_and_orders(sign):
    # ngspice change 22 ps: the library's may differ by 5.5 ps, either side
    for lib, spice, ok in ((27.4, 22.0, True), (27.6, 22.0, False), (16.6, 22.0, True), (16.4, 22.0, False)):
        assert (study.change_fails("fall_transition", sign * lib, sign * spice, "here") == []) is ok
    # library and ngspice in the other order: ngspice 27.6 ps allows 6.9 ps
    assert study.change_fails("fall_transition", sign * 22.0, sign * 27.6, "here") == []
    assert study.change_fails("fall_transition", sign * 20.6, sign * 27.6, "here") != []
    # a derate wrong by a factor of 2 fails
    assert study.change_fails("fall_transition", sign * 11.0, sign * 22.0, "here") != []
    # the 0.5 ps floor
    assert study.change_fails("cell_fall", 0.0, sign * 0.49, "here") == []
    assert study.change_fails("cell_fall", 0.0, sign * 0.51, "here") != []
    assert study.change_fails("cell_fall", sign * 0.49, 0.0, "here") == []
    assert study.change_fails("cell_fall", sign * 0.51, 0.0, "here") != []


def test_change_rule_refuses_a_missing_change():
    with pytest.raises(ValueError):
        study.change_fails("cell_fall", float("nan"), 1.0, "here")


def test_size_bound_just_past():
    # base 100 ps, ngspice change 34 ps: bound max(5% of 134, 2) = 6.7 ps; the change rule allows 8.5
    assert study.direction_fails(row(slew=(40.6, 34.0))) == []
    assert any("beyond" in f for f in study.direction_fails(row(slew=(40.8, 34.0))))


def inv_records():
    """A fresh and an ageing record of INVx1 at tt, tables linear in load, derated by Sm."""
    idx1 = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
    idx2 = [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08]
    table = [[3.0 + 0.1 * s + (2.0 + 0.01 * s) * c for c in idx2] for s in idx1]
    caps = {"A": {"states": [{"side": {}, "full": [6.1e-16, 6.0e-16], "window": [4.3e-16, 4.4e-16]}]}}
    fresh = {"cell": "INVx1_ASAP7_75t_R", "corner": "tt", "caps": caps, "constraints": [],
             "arcs": [{"key": ["Y", "A", "combinational"], "template": "delay_template_7x7", "index_1": idx1,
                       "index_2": idx2, "left_out": None,
                       "tables": {k: table for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}}]}
    sens = sens_at(0.3) | {"sm": {"5": 0.33, "10": 0.34, "20": 0.35}, "s50m": {"5": 0.07, "10": 0.07, "20": 0.075}}
    age = {"arcs": [{"key": ["Y", "A", "combinational"], "sens": sens,
                     "derates": {"cell_fall": {"k": "S50m", "c": "load"}, "fall_transition": {"k": "Sm", "c": "load+own"}}}]}
    return fresh, age


def test_readback_catches_a_wrong_level_and_fresh_tables(tmp_path):
    from nudge_lib import build
    from nudge_lib.liberty import parse
    fresh, age = inv_records()
    records = {"INVx1_ASAP7_75t_R": (fresh, age)}
    for level in (0.05, 0.10):
        build.write_aged_level("tt", "INVx1_ASAP7_75t_R", fresh, age, level, tmp_path / f"{level}.lib")
    assert build.readback_fails(parse.read(tmp_path / "0.1.lib"), records, 0.10) == []
    # the 5% file standing in for the 10% one
    fails = build.readback_fails(parse.read(tmp_path / "0.05.lib"), records, 0.10)
    assert any("fall_transition" in f for f in fails) and any("cell_fall" in f for f in fails)
    # a file holding the fresh tables
    build.write_cell_lib("tt", "INVx1_ASAP7_75t_R", build.fresh_arcs(fresh), fresh["caps"],
                         tmp_path / "fresh.lib", "nudge_INVx1_ASAP7_75t_R_tt", "fresh")
    fails = build.readback_fails(parse.read(tmp_path / "fresh.lib"), records, 0.10)
    assert len(fails) == 2 and not any("rise" in f for f in fails)


def test_unusable_table_writes_no_aged_file(tmp_path):
    from nudge_lib import build
    fresh, age = inv_records()
    fresh["arcs"][0]["tables"]["fall_transition"] = [r[:] for r in fresh["arcs"][0]["tables"]["fall_transition"]]
    fresh["arcs"][0]["tables"]["fall_transition"][6][6] = float("nan")
    with pytest.raises(derate.DerateError, match="non-finite"):
        build.write_aged_level("tt", "INVx1_ASAP7_75t_R", fresh, age, 0.10, tmp_path / "aged.lib")
    assert not (tmp_path / "aged.lib").exists()


@pytest.mark.parametrize("order", [0, 1])
def test_left_out_cells_must_stand_on_the_list(order):
    from nudge_lib import cli
    cells = ["INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R"][::1 if order == 0 else -1]
    left = {"nudge:cells:INVx1_ASAP7_75t_R": "left out at tt: Y/A/combinational: change rule"}
    listed = {"nudge:cells:INVx1_ASAP7_75t_R": "left out at tt: Y/A/combinational: change rule, +1.6 ps"}
    assert cli.listing_mismatch(cells, left, listed) == []
    assert len(cli.listing_mismatch(cells, left, {})) == 1                  # left out, not listed
    assert len(cli.listing_mismatch(cells, {}, listed)) == 1                # listed, but written
    # a row for a cell not built yet does not count as listing it left out
    assert len(cli.listing_mismatch(cells, left, {"nudge:cells:INVx1_ASAP7_75t_R": "not built yet"})) == 1


def test_fresh_cell_with_any_table_missing_is_left_out_whole():
    from nudge_lib import build
    rec = {"left_out": {}, "arcs": [{"key": ["QN", "CLK", "rising_edge"], "left_out": None}],
           "constraints": [{"key": ["D", "CLK", "hold_rising"], "left_out": "search: 16 steps"}]}
    assert build.fresh_left_out(rec) == {"D/CLK/hold_rising": "search: 16 steps"}
    rec["constraints"][0]["left_out"] = None
    assert build.fresh_left_out(rec) == {}


def test_held_out_gate_just_past_its_bound():
    from nudge_lib import build
    assert build.held_out_missed({"ratio": 1.01})
    assert not build.held_out_missed({"ratio": 0.99})


def test_a_left_out_reason_in_the_report_is_its_first_line():
    from nudge_lib.ageing import report
    failed = "X/D/CLK latch constraints slew 50/320 ps, 3 tests: ngspice exited 1\n--- deck ---\n.include \"m.pm\""
    assert report.reason_line(failed) == ("X/D/CLK latch constraints slew 50/320 ps, 3 tests: ngspice exited 1 "
                                          "(deck and log tail in the build's characterisation record)")
    assert report.reason_line("refinement needs 6 splits") == "refinement needs 6 splits"
    assert report.reason_line("") == ""


DFF3 = "DFFHQNx3_ASAP7_75t_R"
DFF3_ARC = ("QN", "CLK", "rising_edge")
DFF3_SLEWS = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
DFF3_LOADS = [0.36, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16]


def test_review_levels_are_never_written_or_judged():
    assert {p[2] for p in study.REVIEW_POINTS} <= set(study.REVIEW_LEVELS)
    judged = {*study.EMULATION_LEVELS, *study.HELD_OUT_LEVELS, *study.CHOICE_LEVELS, *study.CHANGE_LEVELS,
              study.DIRECTION_LEVEL}
    assert not judged & set(study.REVIEW_LEVELS)
    assert max(judged) == 0.20 and 0.25 in study.REVIEW_LEVELS


def test_sweep_levels_follow_the_cells_review_points(monkeypatch):
    assert study.sweep_levels(DFF3) == (0.05, 0.075, 0.10, 0.15, 0.20, 0.25)
    assert study.sweep_levels("NAND2xp5_ASAP7_75t_R") == (0.05, 0.075, 0.10, 0.125, 0.15, 0.20)
    assert study.sweep_levels("INVx1_ASAP7_75t_R") == study.EMULATION_LEVELS
    points = (("X", ("Y", "A", "combinational"), 0.25, 10.0, 1.0),
              ("X", ("Y", "A", "combinational"), 0.125, 20.0, 2.0))
    for order in (points, points[::-1]):
        monkeypatch.setattr(study, "REVIEW_POINTS", order)
        assert study.sweep_levels("X") == (0.05, 0.075, 0.10, 0.125, 0.15, 0.20, 0.25)
    monkeypatch.setattr(study, "REVIEW_POINTS", (("X", ("Y", "A", "combinational"), 0.30, 10.0, 1.0),))
    with pytest.raises(ValueError, match="30%"):
        study.sweep_levels("X")


def dff3_fresh():
    """DFFHQNx3 QN/CLK tables, each linear in slew and load."""
    def table(a, b, c):
        return [[a + b * s + c * load for load in DFF3_LOADS] for s in DFF3_SLEWS]
    return {"template": "delay_template_7x7_7x8", "index_1": DFF3_SLEWS, "index_2": DFF3_LOADS,
            "tables": {"cell_rise": table(58.0, 0.15, 1.6), "cell_fall": table(65.0, 0.16, 1.5),
                       "rise_transition": table(19.0, 0.0, 2.9), "fall_transition": table(24.0, 0.0, 2.3)}}


def dff3_setup(build_dir):
    """DFFHQNx3 with made-up fits in place of the DC sweeps, and its emulation netlists."""
    from nudge_lib import build
    from nudge_lib.ageing import devices
    netlist = kit.cell_netlist(DFF3)
    drivers = {"QN": devices.output_driving_nmos(netlist, DFF3, "QN")}
    levels = study.sweep_levels(DFF3)
    network = study.DeviceFit("QN", "network", "", "", "", 0.0, 3, 653.9, 2168.6, 0.3015, 0.3574, 0.0,
                              sm={study.level_name(v): 0.33 + 0.1 * v for v in levels},
                              s50m={study.level_name(v): 0.07 for v in levels})
    fits = {"QN": [network] + [study.DeviceFit("QN", d.name, d.terminal, d.node, d.model, d.l, d.nfin, 1961.8,
                                               6505.9, 0.3015, 0.3574, 0.0) for d in drivers["QN"]]}
    return netlist, drivers, fits, build.emulation_netlists(DFF3, drivers, fits, build_dir)


class EmulatedRunner:
    """Answers each edge deck with the fresh tables at its point plus the derate (Sm, load) at the
    level of its netlist, so every gate holds; at the levels in `off` ngspice's fall_transition
    change is `share` of the library's. Runs no ngspice."""

    def __init__(self, fresh, sens, levels, off=(), share=1.0):
        self.fresh, self.sens, self.levels, self.off, self.share = fresh, sens, levels, off, share
        self.choice = {"cell_fall": {"k": "S50m", "c": "load"}, "fall_transition": {"k": "Sm", "c": "load"}}
        self.asked = []

    def run(self, jobs, progress=None):
        import re

        from nudge_lib.char.plan import NETLIST_NAME
        from nudge_lib.liberty.table import interp2
        out = []
        for job in jobs:
            m = re.search(r"slew=(\S+)ps load=(\S+)fF", job.name)
            slew, load = float(m[1]), float(m[2])
            level = self.levels[job.files[NETLIST_NAME]]
            self.asked.append((level, slew, load))
            aged = derate.derate_tables(self.fresh, self.sens, level, self.choice)
            values = {k: float(interp2(self.fresh["index_1"], self.fresh["index_2"], v, slew, load))
                      for k, v in aged.items()}
            if level in self.off:
                f0 = float(interp2(self.fresh["index_1"], self.fresh["index_2"],
                                   np.asarray(self.fresh["tables"]["fall_transition"]), slew, load))
                values["fall_transition"] = f0 + self.share * (values["fall_transition"] - f0)
            out.append({"name": job.name, "measures": {"v_before_fall": 0.7, "v_after_fall": 0.0,
                                                       "v_before_rise": 0.0, "v_after_rise": 0.7}
                        | {k: v * 1e-12 for k, v in values.items()}})
        return out


def test_review_point_at_25_gets_its_netlist_and_a_miss_leaves_no_cell_out(tmp_path):
    from nudge_lib import build, cli
    from nudge_lib.ageing import report
    from nudge_lib.char import plan
    netlist, drivers, fits, emul = dff3_setup(tmp_path)
    assert 0.25 in emul and 0.125 not in emul
    text = (tmp_path / "emul" / "25" / f"{DFF3}.sp").read_text()
    resistors = [ln.split() for ln in text.splitlines() if ln.startswith("Rhci_")]
    assert text == emul[0.25] and [float(r[3]) for r in resistors] == [0.25 * 1961.8] * 3

    head = hdr.project_header("tt")
    iface = hdr.cell_interface("tt", DFF3)
    edge_arcs = {(a.pin, a.related_pin, a.timing_type): a for a in plan.plan_arcs(DFF3, iface, kit.cell_ports(DFF3))}
    fresh = dff3_fresh()
    jobs = study.study_jobs(head, DFF3, edge_arcs[DFF3_ARC], fresh, emul, netlist)
    assert sum(job.files[plan.NETLIST_NAME] == emul[0.25] for job in jobs) == 1

    sens, _ = build.arc_sensitivities(fits["QN"][0], fresh)
    levels = {netlist: 0.0} | {text: level for level, text in emul.items()}
    run = EmulatedRunner(fresh, sens, levels, off=(0.25,), share=0.5)
    record = {"cell": DFF3, "corner": "tt", "fits": {"QN": [study.as_dict(f) for f in fits["QN"]]}, "arcs": [],
              "review": [], "notes": [], "left_out": {}}
    build.study_arcs(DFF3, "tt", run, head, {DFF3_ARC: fresh}, edge_arcs, drivers, fits, emul, netlist, record,
                     False)
    assert (0.25, 68.745, 9.9631) in run.asked and (0.0, 68.745, 9.9631) in run.asked
    rows = record["review"]
    assert {(r["arc"], r["level"], r["slew"], r["load"]) for r in rows} == {("QN/CLK/rising_edge", 0.25, 68.745, 9.9631)}
    assert [r["kind"] for r in rows if r["change_fail"]] == ["fall_transition"]
    assert record["arcs"][0]["missed"] == [] and record["left_out"] == {}
    assert cli.left_out_rows({"cell": DFF3, "corner": "tt"}, record) == {}

    # the ageing report lists the row as a miss, with the note on that table
    for part in ("age", "char"):
        (tmp_path / part / "tt").mkdir(parents=True)
    (tmp_path / "age" / "tt" / f"{DFF3}.json").write_text(json.dumps(record, default=float))
    char = {"arcs": [{"key": list(DFF3_ARC), "index_1": DFF3_SLEWS, "index_2": DFF3_LOADS, "splits": [0, 0],
                      "worst_check_miss_ps": -0.7, "worst_check_error": "fall_transition at 5 ps, 4.32 fF"}],
            "caps": {"CLK": {"states": [{"side": {"D": 0}, "full": [4.7e-16, 4.7e-16],
                                                  "window": [3.3e-16, 3.3e-16]}]}}}
    (tmp_path / "char" / "tt" / f"{DFF3}.json").write_text(json.dumps(char))
    lines = report.cell_section(tmp_path, DFF3, "tt")
    review = [ln for ln in lines if ln.startswith("| QN/CLK/rising_edge |")]
    assert len(review) == 4
    missed = [ln for ln in review if "MISS" in ln]
    assert len(missed) == 1 and "| fall_transition | 25% |" in missed[0] and missed[0].endswith("| MISS: change rule |")
    assert sum(ln.startswith("Note on QN/CLK/rising_edge fall_transition:") for ln in lines) == 1


def review_row(lib0=50.0, spice0=50.0, lib_change=1.0, spice_change=1.0, ratio=0.5, change_fail=()):
    return {"lib": lib0 + lib_change, "spice": spice0 + spice_change, "lib_change": lib_change,
            "spice_change": spice_change, "ratio": ratio, "change_fail": list(change_fail)}


def test_review_misses_just_past_each_limit():
    from nudge_lib.ageing import report
    assert report.review_misses(review_row()) == []
    assert report.review_misses(review_row(ratio=1.001)) == ["bound"]
    assert report.review_misses(review_row(ratio=1.0)) == []
    assert report.review_misses(review_row(change_fail=["apart"])) == ["change rule"]
    # fresh target: 2% of the run, or 1 ps where that is larger, in both directions
    assert report.review_misses(review_row(lib0=102.01, spice0=100.0)) == ["fresh target"]
    assert report.review_misses(review_row(lib0=97.99, spice0=100.0)) == ["fresh target"]
    assert report.review_misses(review_row(lib0=101.99, spice0=100.0)) == []
    assert report.review_misses(review_row(lib0=20.0, spice0=21.01)) == ["fresh target"]
    assert report.review_misses(review_row(lib0=20.0, spice0=20.99)) == []
    assert report.fresh_error(review_row(lib0=20.0, spice0=21.767)) == pytest.approx(-1.767)


def test_review_row_garbled_is_an_error():
    from nudge_lib.ageing import report
    with pytest.raises(ValueError, match="not a number"):
        report.review_misses(review_row(spice_change=float("nan")))
    bad = review_row()
    del bad["ratio"]
    with pytest.raises(KeyError):
        report.review_misses(bad)


def test_a_cell_with_every_delay_arc_left_out_is_left_out_aged_without_a_sweep(tmp_path):
    """DFFHQNx1 whose one clock-edge arc failed fresh: the ageing step writes a left-out record and
    no aged Liberty, and starts no ngspice run (it had raised on an empty output network)."""
    cell = "DFFHQNx1_ASAP7_75t_R"
    (tmp_path / "char" / "tt").mkdir(parents=True)
    fresh = {"cell": cell, "corner": "tt", "caps": {}, "constraints": [], "pulses": [],
             "arcs": [{"key": ["QN", "CLK", "rising_edge"], "left_out": "ngspice exited 1\nTimestep too small"}],
             "cell_left_out": {"QN/CLK/rising_edge": "ngspice exited 1\nTimestep too small"}}
    (tmp_path / "char" / "tt" / f"{cell}.json").write_text(json.dumps(fresh))
    from nudge_lib import build
    runner = Runner(tmp_path, workers=1)
    record = build.build_aged(cell, "tt", runner)
    assert runner.count == 0 and record["arcs"] == []
    assert record["left_out"] == {"fresh": "left out fresh: QN/CLK/rising_edge: ngspice exited 1"}
    assert not list(tmp_path.glob("lib/aged/*/tt/*.lib"))
