from types import SimpleNamespace

import numpy as np
import pytest

from nudge_lib import build
from nudge_lib import header as hdr
from nudge_lib.ageing import derate, study
from nudge_lib.char import constraints as cs
from nudge_lib.liberty import parse
from nudge_lib.spice.run import Job, SpiceError

from test_ageing import inv_records, row, sens_at

INV = "INVx1_ASAP7_75t_R"


# setup and hold search

class _Arc:
    key = "X/D/CLK/setup_rising"


@pytest.mark.parametrize("before", [1, 0])
def test_a_capture_a_tenth_of_a_volt_off_its_rail_fails(before):
    head = hdr.project_header("tt")
    job = Job("probe", "* deck", {}, [])
    info = {"i": 0, "before": before, "after": 1 - before}

    def measures(vb_off, va_off):
        return {"vb_0": abs(before * head.vdd - vb_off), "va_0": abs((1 - before) * head.vdd - va_off),
                "d_0": 40e-12}

    # the rail band is 0.07 V at 0.7 V
    assert cs.flip_flop_check(head, job, measures(0.06, 0.06), info, 50.0)
    assert not cs.flip_flop_check(head, job, measures(0.0, 0.1), info, 50.0)
    with pytest.raises(SpiceError, match="before the test edge"):
        cs.flip_flop_check(head, job, measures(0.1, 0.0), info, 50.0)


def test_a_committed_point_is_searched_one_ps_either_side():
    seen = []

    class Record(cs.Searcher):
        def __init__(self):
            pass

        def test_rows(self, items, offsets_per_item, load, fine=False):
            seen.append(list(offsets_per_item[0]))
            return [[o >= 7.25 for o in offs] for offs in offsets_per_item]

    table = {"index_1": [20.0], "index_2": [80.0], "values": {}, "steps": 0, "widened": 0,
             "committed": {(20.0, 80.0): 7.25}}
    cs.solve_grids(Record(), {(_Arc, "rise_constraint"): table}, 0.72)
    assert seen[0] == [6.25, 7.0, 7.25, 8.25]
    assert table["values"] == {(20.0, 80.0): 7.25}


# ageing study

@pytest.mark.parametrize("doubled, exact", [("S", "Sm"), ("Sm", "S")])
def test_an_option_with_twice_the_change_is_not_chosen(monkeypatch, doubled, exact):
    fresh = inv_records()[0]["arcs"][0]
    low, high = 0.1, 0.2
    sens = sens_at(0.3) | {"c_own": None, "s": high if doubled == "S" else low,
                           "sm": {study.level_name(v): low if doubled == "S" else high for v in study.CHOICE_LEVELS}}
    idx1, idx2 = fresh["index_1"], fresh["index_2"]
    f0 = np.asarray(fresh["tables"]["fall_transition"])

    # each level stands in for its emulation netlist, so the stubbed run knows its level
    def spice(head, arc, points, runner, level, tag):
        change = derate.change("fall_transition", fresh, sens, level, {"k": exact, "c": "load"})
        cells = [(idx1.index(s), idx2.index(c)) for s, c in points]
        return [{"fall_transition": f0[i, j] + change[i, j]} for i, j in cells]

    monkeypatch.setattr(study, "_values", spice)
    arc = SimpleNamespace(tables=("fall_transition",))
    best, summary = study.choose_derates(None, arc, fresh, sens, None, {v: v for v in study.CHOICE_LEVELS})
    twice = summary["fall_transition"][f"{doubled}, load"]
    assert all(abs(r["err"]) <= study.bound(r["spice"]) for r in twice["rows"])
    assert twice["worst_ratio"] > 1.0
    assert best["fall_transition"] == {"k": exact, "c": "load"}


def test_direction_change_at_the_smallest_load_is_the_derate_there(monkeypatch):
    fresh_record, age = inv_records()
    fresh, judged = fresh_record["arcs"][0], age["arcs"][0]
    idx1, idx2 = fresh["index_1"], fresh["index_2"]
    aged = derate.derate_tables(fresh, judged["sens"], study.DIRECTION_LEVEL, judged["derates"])

    def spice(head, arc, points, runner, text, tag):
        return [{kind: float(table[idx1.index(s), idx2.index(c)]) for kind, table in aged.items()}
                for s, c in points]

    monkeypatch.setattr(study, "_values", spice)
    arc = SimpleNamespace(tables=tuple(fresh["tables"]))
    rows, fails = study.direction_check(None, arc, fresh, judged["sens"], judged["derates"], None, "")
    assert fails == []
    smallest = [r for r in rows if r["load"] == idx2[0]]
    assert [r["slew"] for r in smallest] == idx1
    for i, r in enumerate(smallest):
        for kind in derate.FALLING:
            change = derate.change(kind, fresh, judged["sens"], study.DIRECTION_LEVEL, judged["derates"][kind])
            assert r[kind]["lib_change"] == pytest.approx(change[i, 0])
        assert r["cell_rise"]["lib_change"] == r["rise_transition"]["lib_change"] == 0.0


def test_a_rising_table_moved_by_a_hundredth_of_a_ps_is_named():
    fails = study.direction_fails(row(rise=(0.01, 0.0), rslew=(-0.01, 0.0)))
    assert any("cell_rise" in f and "library changed" in f for f in fails)
    assert any("rise_transition" in f and "library changed" in f for f in fails)


@pytest.mark.parametrize("shift", [4.0, -4.0])
def test_aged_setup_four_ps_either_side_of_the_search_is_missed(shift):
    class Shifted:
        def solve(self, items, seeds, load, half_width):
            n = len(items)
            return [s - shift for s in seeds], [1] * n, [0] * n, [None] * n

    key = ("D", "CLK", "setup_rising")
    rec = {"key": list(key), "index_1": [5.0, 20.0, 80.0], "index_2": [5.0, 20.0, 80.0],
           "tables": {"rise_constraint": [[10.0, 12.0, 15.0]] * 3}}
    rows = study.constraint_held_out({0.075: Shifted()}, {key: SimpleNamespace(tables=("rise_constraint",))},
                                     [rec], 0.72)
    assert len(rows) == 3
    assert all(r["err"] == pytest.approx(shift) and build.held_out_missed(r) for r in rows)


# build and read-back

def test_a_pulse_left_out_alone_leaves_the_cell_out():
    rec = {"left_out": {}, "arcs": [{"key": ["QN", "CLK", "rising_edge"], "left_out": None}],
           "constraints": [{"key": ["D", "CLK", "hold_rising"], "left_out": None}],
           "pulses": [{"key": ["CLK", "CLK", "min_pulse_width", "D"], "left_out": "4 splits"}]}
    assert build.fresh_left_out(rec) == {"CLK/CLK/min_pulse_width/D": "4 splits"}


def test_readback_fails_an_aged_file_without_its_fall_transition(tmp_path):
    fresh, age = inv_records()
    build.write_aged_level("tt", INV, fresh, age, 0.10, tmp_path / "aged.lib")
    lib = parse.read(tmp_path / "aged.lib")
    timing = lib.cell(INV).group("pin", "Y").group("timing")
    timing.remove(timing.group("fall_transition"))
    assert build.readback_fails(lib, {INV: (fresh, age)}, 0.10) == [
        f"{INV}/Y/A/combinational fall_transition: judged but not in the file"]


def test_readback_fails_an_aged_file_with_a_table_that_was_not_judged(tmp_path):
    fresh, age = inv_records()
    build.write_aged_level("tt", INV, fresh, age, 0.10, tmp_path / "aged.lib")
    lib = parse.read(tmp_path / "aged.lib")
    timing = lib.cell(INV).group("pin", "Y").group("timing")
    extra = timing.group("fall_transition").copy()
    extra.type = "ocv_sigma_fall_transition"
    timing.children.append(extra)
    assert build.readback_fails(lib, {INV: (fresh, age)}, 0.10) == [
        f"{INV}/Y/A/combinational ocv_sigma_fall_transition: a table that was not judged"]
