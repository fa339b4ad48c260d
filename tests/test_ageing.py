"""Ageing: R3 and R5 against a second simulation, the derate against hand values, the worst picks
in both orders, the direction rules and their limits."""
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


def sens_at(x, s50m=0.07):
    return {"x": x, "s": sakurai.sensitivity(x), "s50": sakurai.sensitivity_50(x),
            "sm": {"20": 0.35}, "s50m": {"20": s50m}}


def test_aged_fall_transition_against_hand_value():
    # x = 0.3: S = 0.3545498 (hand value in test_sakurai). fresh fall_transition 26.04 ps at 20%:
    # 26.04 × (1 + 0.3545498 × 0.2) = 26.04 × 1.07090996 = 27.8864954 ps.
    tables = {"fall_transition": [[26.04]], "cell_fall": [[55.9]], "cell_rise": [[56.1]],
              "rise_transition": [[25.5]]}
    aged = derate.derate_tables(tables, sens_at(0.3), 0.20, {"cell_fall": "S50", "fall_transition": "S"})
    assert aged["fall_transition"][0, 0] == pytest.approx(27.8864954, abs=1e-6)
    assert aged["cell_fall"][0, 0] == 55.9          # S50 = 0 at x = 0.3
    assert aged["cell_rise"][0, 0] == 56.1 and aged["rise_transition"][0, 0] == 25.5
    aged_s = derate.derate_tables(tables, sens_at(0.3), 0.20, {"cell_fall": "S", "fall_transition": "Sm"})
    assert aged_s["cell_fall"][0, 0] == pytest.approx(55.9 * 1.07090996, abs=1e-6)
    assert aged_s["fall_transition"][0, 0] == pytest.approx(26.04 * 1.07, abs=1e-9)      # Sm 0.35


def test_aged_cell_fall_s50m_against_hand_value():
    # t50/tpd of the model at x = 0.3: 0.5 / 0.9295837 = 0.5378752. S50m 0.07 at 20%:
    # 55.9 + 0.07 × 0.2 × 0.5378752 × 26.04 = 55.9 + 0.1960878 = 56.0960878 ps.
    tables = {"fall_transition": [[26.04]], "cell_fall": [[55.9]]}
    aged = derate.derate_tables(tables, sens_at(0.3), 0.20, {"cell_fall": "S50m", "fall_transition": "S"})
    assert aged["cell_fall"][0, 0] == pytest.approx(56.0960878, abs=1e-6)


def test_unknown_option_and_negative_level_are_errors():
    tables = {"fall_transition": [[26.04]], "cell_fall": [[55.9]]}
    with pytest.raises(ValueError):
        derate.derate_tables(tables, sens_at(0.3), 0.2, {"cell_fall": "S70", "fall_transition": "S"})
    with pytest.raises(ValueError):
        derate.derate_tables(tables, sens_at(0.3), -0.05, {"cell_fall": "S", "fall_transition": "S"})
    with pytest.raises(KeyError):          # no measured sensitivity at that level
        derate.derate_tables(tables, sens_at(0.3), 0.1, {"cell_fall": "S50m", "fall_transition": "S"})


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


@pytest.mark.parametrize("order", [0, 1])
def test_worst_row_per_arc_class_in_both_orders(order):
    a = {"kind": "cell_fall", "ratio": 0.4, "err": 1.0}
    b = {"kind": "cell_fall", "ratio": 0.9, "err": -2.0}
    c = {"kind": "fall_transition", "ratio": 0.1, "err": 0.1}
    rows = [a, b, c] if order == 0 else [c, b, a]
    worst = study.worst_rows(rows)
    assert worst["delay_fall"] is b and worst["transition_fall"] is c


@pytest.mark.parametrize("order", [0, 1])
def test_cell_fall_choice_takes_the_least_worst_ratio_in_both_orders(order):
    ratios = (1.38, 0.19) if order == 0 else (0.19, 1.38)
    summary = {"S": {"worst_ratio": ratios[0]}, "S50": {"worst_ratio": ratios[1]}}
    assert study.pick_least(summary, ("S", "S50")) == ("S50" if order == 0 else "S")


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


EXPECT = {"cell_fall": 0.357, "fall_transition": 0.357}
ZERO_CELL_FALL = {"cell_fall": 0.0, "fall_transition": 0.357}


def test_direction_passes_a_good_row():
    assert study.direction_fails(row(), EXPECT) == []


def test_direction_catches_a_swapped_edge():
    bad = row(fall=(0.0, 2.4), slew=(0.0, 22.0), rise=(2.0, 0.1), rslew=(20.0, 0.2))
    fails = study.direction_fails(bad, ZERO_CELL_FALL)
    assert any("rise_transition" in f and "library changed" in f for f in fails)
    assert any("fall_transition" in f and "sign" in f for f in fails)


def test_direction_catches_opposite_sign():
    fails = study.direction_fails(row(slew=(20.0, -1.0)), ZERO_CELL_FALL)
    assert any("sign" in f for f in fails)


def test_direction_rising_share_limit():
    # falling change in ngspice 2.4 ps: a quarter is 0.6 ps
    assert study.direction_fails(row(rise=(0.0, 0.59)), EXPECT) == []
    assert any("cell_rise" in f for f in study.direction_fails(row(rise=(0.0, 0.61)), EXPECT))


def test_change_rule_just_past_a_quarter():
    # ngspice change 22 ps: the library's may differ by 5.5 ps
    assert study.change_fails("fall_transition", 27.4, 22.0, "here") == []
    assert study.change_fails("fall_transition", 27.6, 22.0, "here") != []
    # a derate wrong by a factor of 2 (library 11 ps where ngspice moves 22 ps) fails
    assert study.change_fails("fall_transition", 11.0, 22.0, "here") != []
    # below the 0.5 ps floor
    assert study.change_fails("cell_fall", 0.0, 0.49, "here") == []
    assert study.change_fails("cell_fall", 0.0, 0.51, "here") != []


def test_size_bound_just_past():
    # base 100 ps, ngspice change 34 ps: bound max(5% of 134, 2) = 6.7 ps
    assert study.direction_fails(row(slew=(40.6, 34.0)), EXPECT) == []
    assert any("beyond" in f for f in study.direction_fails(row(slew=(40.8, 34.0)), EXPECT))


def test_zero_derate_is_judged_by_size_alone():
    # S50 = 0: the library keeps cell_fall; ngspice moving 2.4 ps is within 5% and no sign failure
    assert study.direction_fails(row(fall=(0.0, 2.4)), ZERO_CELL_FALL) == []
