"""Setup and hold search: the pass rule, its limits, and a second simulation of written values."""
from pathlib import Path

import numpy as np
import pytest

from nudge_lib import header as hdr
from nudge_lib import kit
from nudge_lib.char import arcs, constraints as cs
from nudge_lib.liberty import parse
from nudge_lib.liberty.table import Table
from nudge_lib.spice.run import Job, Runner, SpiceError

ROOT = Path(__file__).resolve().parents[1]
CELL = "DFFHQNx1_ASAP7_75t_R"


def test_least_passing_monotone_and_not():
    assert cs.least_passing([3, 1, 2, 4], [True, False, False, True]) == (2, 3)
    assert cs.least_passing([1, 2], [False, False]) == (2, None)
    assert cs.least_passing([1, 2], [True, True]) == (None, 1)
    with pytest.raises(cs.SearchError, match="monotone"):
        cs.least_passing([1, 2, 3], [False, True, False])
    # within the resolution a pass below a fail is noise: the passing end stays above the fail
    assert cs.least_passing([1.0, 1.1, 1.2, 1.3], [False, True, False, True]) == (1.2, 1.3)
    # just past the resolution it is an error
    with pytest.raises(cs.SearchError):
        cs.least_passing([1.0, 1.1, 1.36, 1.4], [False, True, False, True])


class _Arc:
    key = "X/D/CLK/setup_rising"


def _state(lo, hi, n=cs.FIRST_TESTS):
    return {"offsets": list(np.linspace(lo, hi, n)), "fail": None, "pass": None, "steps": 0, "value": None}


def test_search_narrows_to_the_resolution_and_writes_the_passing_end():
    threshold = 3.3
    st = _state(-5.0, 11.0)
    while st["value"] is None:
        cs.advance(st, [o >= threshold for o in st["offsets"]], (_Arc, "rise_constraint", (5, 5)))
    assert st["value"] >= threshold and st["value"] - threshold <= cs.RESOLUTION
    assert st["steps"] == 2


def test_a_bracket_that_never_holds_is_an_error_at_sixteen_steps():
    st = _state(-5.0, 11.0)
    for _ in range(cs.MAX_STEPS - 1):            # every test fails: the bracket moves up each time
        cs.advance(st, [False] * len(st["offsets"]), (_Arc, "rise_constraint", (5, 5)))
    assert st["value"] is None and st["steps"] == cs.MAX_STEPS - 1
    with pytest.raises(cs.SearchError, match="16"):
        cs.advance(st, [False] * len(st["offsets"]), (_Arc, "rise_constraint", (5, 5)))


def test_a_pass_far_below_a_fail_is_an_error():
    st = _state(0.0, 8.0)
    cs.advance(st, [o >= 4 for o in st["offsets"]], (_Arc, "rise_constraint", (5, 5)))
    st["offsets"] = [1.0, 2.0]
    with pytest.raises(cs.SearchError):
        cs.advance(st, [True, True], (_Arc, "rise_constraint", (5, 5)))


def _result(vb, va, d):
    m = {"vb_0": vb, "va_0": va}
    if d is not None:
        m["d_0"] = d
    return {"measures": m}


def test_judge_push_out_limit_and_missing_measures():
    head = hdr.project_header("tt")
    job = Job("probe", "* deck", {}, [])
    info = [{"i": 0, "before": 1, "after": 0}]
    ref = [50.0]                                    # ps; the limit is 55 ps
    assert cs.judge(head, job, _result(0.7, 0.0, 54.9e-12), info, ref) == [True]
    assert cs.judge(head, job, _result(0.7, 0.0, 55.1e-12), info, ref) == [False]
    assert cs.judge(head, job, _result(0.7, 0.0, None), info, ref) == [False]        # no output edge
    assert cs.judge(head, job, _result(0.7, 0.5, 40e-12), info, ref) == [False]      # wrong value
    with pytest.raises(SpiceError, match="va_0"):
        cs.judge(head, job, {"measures": {"vb_0": 0.7}}, info, ref)
    with pytest.raises(SpiceError, match="first cycle"):
        cs.judge(head, job, _result(0.2, 0.0, 40e-12), info, ref)


def test_one_deck_holds_mixed_tests_with_their_own_senses():
    head = hdr.project_header("tt")
    iface = hdr.cell_interface("tt", CELL)
    ports = kit.cell_ports(CELL)
    c_arcs = cs.plan_constraint_arcs(CELL, iface, ports, arcs.plan_edge_arcs(CELL, iface, ports))
    setup = [a for a in c_arcs if a.is_setup][0]
    hold = [a for a in c_arcs if not a.is_setup][0]
    tests = [(setup, "rise_constraint", 5.0), (hold, "rise_constraint", -2.0), (setup, "fall_constraint", 3.0)]
    job, infos = cs.constraint_job(head, tests, 20, 20, 0.72, "cell.sp", "", "m")
    # DFFHQNx1: QN = !D. Setup rise captures 1 (QN falls); hold rise captures 0 (QN rises from 0).
    assert [(i["before"], i["after"]) for i in infos] == [(1, 0), (0, 1), (0, 1)]
    assert "d_2" in job.optional and "va_2" in job.measures
    assert "FALL=1 TD" in job.deck.split("test 0:")[1].split("test 1:")[0]


@pytest.fixture(scope="module")
def written():
    """The committed CI library's setup and hold tables of DFFHQNx1 (the written values)."""
    lib = parse.read(ROOT / "libs" / "tt" / "fresh" / "nudge_ci_tt.lib")
    out = {}
    for t in lib.cell(CELL).group("pin", "D").groups("timing"):
        for g in t.groups():
            if g.type in ("rise_constraint", "fall_constraint"):
                out[(t.attr("timing_type"), g.type)] = Table.of(g, lib)
    return out


def test_written_setup_and_hold_against_a_second_simulation(written, tmp_path):
    """At (20 ps, 20 ps): the written value passes and 1 ps short of it fails, for setup and hold,
    each sense (four ngspice runs, two tests each)."""
    head = hdr.project_header("tt")
    iface = hdr.cell_interface("tt", CELL)
    ports = kit.cell_ports(CELL)
    c_arcs = cs.plan_constraint_arcs(CELL, iface, ports, arcs.plan_edge_arcs(CELL, iface, ports))
    runner = Runner(tmp_path / "build", osdi=str(kit.osdi_path()))
    s = cs.Searcher(head, runner, "cell.sp", kit.cell_netlist(CELL), str(kit.model_path("tt")))
    items, offs = [], []
    for arc in c_arcs:
        for kind in arc.tables:
            v = written[(arc.timing_type, kind)].interp(20.0, 20.0)
            items.append((arc, kind, (20.0, 20.0)))
            offs.append([v - 1.0, v])
    rows = s.test_rows(items, offs, 0.72)
    assert runner.count == 2            # one deck for the four searches, one long-margin reference run
    for (arc, kind, _), (short, at) in zip(items, rows):
        assert at, f"{arc.timing_type} {kind}: the written value fails"
        assert not short, f"{arc.timing_type} {kind}: 1 ps short of the written value passes"
