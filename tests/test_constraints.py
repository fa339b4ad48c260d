"""Setup and hold search: the pass rule, its limits, and a second simulation of written values."""
import dataclasses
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


ITEM5 = (_Arc, "rise_constraint", (5, 5))


def _conflict():
    """Packed tests at 0..8 ps pass from 4 ps; then 1 and 2 ps pass: passes 2 ps below the fail at 3."""
    st = _state(0.0, 8.0)
    cs.advance(st, [o >= 4 for o in st["offsets"]], ITEM5)
    st["offsets"] = [1.0, 2.0]
    cs.advance(st, [True, True], ITEM5)
    return st


def test_a_pass_far_below_a_fail_is_measured_again_alone():
    st = _conflict()
    assert st["again"] == [1.0, 2.0, 3.0] and st["value"] is None and st["steps"] == 2


def test_tests_run_alone_stand_for_the_packed_ones():
    st = _conflict()
    cs.measured_again(st, [False, False, False], ITEM5)        # alone, 1 to 3 ps fail: the bracket is 3..4
    assert "again" not in st and st["steps"] == 3
    assert (st["fail"], st["pass"]) == (3.0, 4.0)
    while st["value"] is None:
        cs.advance(st, [o >= 3.6 for o in st["offsets"]], ITEM5)
    assert 3.6 <= st["value"] <= 3.6 + cs.RESOLUTION


def test_a_conflict_that_stays_when_run_alone_is_an_error():
    st = _conflict()
    with pytest.raises(cs.SearchError, match="run alone"):
        cs.measured_again(st, [True, False, False], ITEM5)


def test_a_conflict_within_the_resolution_is_not_measured_again():
    st = _state(0.0, 8.0)
    cs.advance(st, [o >= 4 for o in st["offsets"]], ITEM5)
    st["offsets"] = [3.0 - cs.RESOLUTION]                     # a pass 0.25 ps below the fail at 3 ps
    cs.advance(st, [True], ITEM5)
    assert "again" not in st
    st["offsets"] = [3.0 - cs.RESOLUTION - 0.01]              # just past it
    cs.advance(st, [True], ITEM5)
    assert st["again"] == [2.74, 2.75, 3.0]


def test_a_conflict_at_the_last_step_is_an_error():
    st = _conflict()
    st["steps"] = cs.MAX_STEPS
    st.pop("again")
    with pytest.raises(cs.SearchError, match="16"):
        cs.decide(st, ITEM5)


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


@pytest.mark.parametrize("va_w, d_w, outcome", [(0.0, 54.9e-12, [True]), (0.0, 55.1e-12, "warm-up"),
                                               (0.5, 40e-12, "warm-up"), (None, 40e-12, "va_w")])
def test_a_warm_up_that_fails_or_lacks_a_measure_is_an_error(va_w, d_w, outcome):
    head = hdr.project_header("tt")
    job = Job("probe", "* deck", {}, [])
    warm = {"i": "w", "before": 1, "after": 0}
    info = [{"i": 0, "before": 1, "after": 0, "warm_up": warm}]
    result = _result(0.7, 0.0, 40e-12)
    result["measures"] |= {"vb_w": 0.7, "d_w": d_w} | ({} if va_w is None else {"va_w": va_w})
    if isinstance(outcome, list):
        assert cs.judge(head, job, result, info, [50.0]) == outcome
    else:
        with pytest.raises((cs.SearchError, SpiceError), match=outcome):
            cs.judge(head, job, result, info, [50.0])


def test_every_deck_starts_with_its_first_test_at_half_a_phase():
    head = hdr.project_header("tt")
    iface = hdr.cell_interface("tt", CELL)
    ports = kit.cell_ports(CELL)
    c_arcs = cs.plan_constraint_arcs(CELL, iface, ports, arcs.plan_edge_arcs(CELL, iface, ports))
    for arc in c_arcs:
        job, infos = cs.constraint_job(head, [(arc, "fall_constraint", 3.0)], 20, 20, 0.72, "cell.sp", "", "m")
        warm = job.deck.split("* test w: ")[1].split("\n")[0]
        assert warm.startswith(f"{arc.timing_type} fall_constraint, offset ")
        assert float(warm.split("offset ")[1].split()[0]) > 100.0
        assert infos[0]["warm_up"]["i"] == "w" and {"vb_w", "va_w"} <= set(job.measures)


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


class _Canned:
    """Gives canned results of decks and reference runs, batch by batch; the reference run at a
    clock slew of 80 ps leaves the output off its rail."""

    def __init__(self, vdd):
        self.vdd, self.batches = vdd, []

    def try_run(self, jobs, progress=None):
        self.batches.append([j.name for j in jobs])
        out = []
        for job in jobs:
            if "long-margin reference" in job.name:
                fell = 0.5 * self.vdd if "slew=80ps" in job.name else 0.0
                m = {"v_before_fall": self.vdd, "v_after_fall": fell, "v_before_rise": 0.0,
                     "v_after_rise": self.vdd, "cell_fall": 30e-12, "cell_rise": 25e-12,
                     "fall_transition": 10e-12, "rise_transition": 10e-12}
            else:
                m = {name: self.vdd if name.startswith("vb") else 0.0 for name in job.measures}
                m |= {name: 31e-12 for name in job.optional}
            out.append({"name": job.name, "measures": m})
        return out


def test_a_failed_reference_fails_only_its_own_tests_and_runs_again_in_the_next_batch():
    head = hdr.project_header("tt")
    iface = hdr.cell_interface("tt", CELL)
    ports = kit.cell_ports(CELL)
    c_arcs = cs.plan_constraint_arcs(CELL, iface, ports, arcs.plan_edge_arcs(CELL, iface, ports))
    setup = next(a for a in c_arcs if a.is_setup)
    runner = _Canned(head.vdd)
    searcher = cs.Searcher(head, runner, "cell.sp", "", "m")
    items = [(setup, "rise_constraint", (20.0, 20.0)), (setup, "rise_constraint", (20.0, 80.0))]
    rows = searcher.test_rows(items, [[5.0]] * 2, 0.72)
    assert rows[0] == [True]                        # CLK->QN 31 ps against a 30 ps reference
    assert isinstance(rows[1], SpiceError) and "v_after_fall" in str(rows[1])
    (batch,) = runner.batches
    assert [n.split(" slew=")[1].split()[0] for n in batch if "long-margin" in n] == ["20ps", "80ps"]
    searcher.test_rows(items, [[5.0]] * 2, 0.72)
    assert [n.split(" slew=")[1].split()[0] for n in runner.batches[1] if "long-margin" in n] == ["80ps"]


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


def test_a_test_gives_the_same_clock_to_q_first_in_its_deck_later_and_alone(tmp_path):
    """Setup rise at 9.847 ps and (20 ps, 20 ps), 0.25 ps above the value the CI library held at
    a806a78: three tests of one offset in one deck and the same test alone, at the same time step
    (two ngspice runs). Without the warm-up test the first of a deck was 1.05 ps slower, alone as
    well."""
    head = hdr.project_header("tt")
    iface = hdr.cell_interface("tt", CELL)
    ports = kit.cell_ports(CELL)
    c_arcs = cs.plan_constraint_arcs(CELL, iface, ports, arcs.plan_edge_arcs(CELL, iface, ports))
    setup = next(a for a in c_arcs if a.timing_type == "setup_rising")
    tests = [(setup, "rise_constraint", 9.847)] * 3
    netlist, model = kit.cell_netlist(CELL), str(kit.model_path("tt"))
    packed, _ = cs.constraint_job(head, tests, 20.0, 20.0, 0.72, "cell.sp", netlist, model)
    alone, _ = cs.constraint_job(head, tests[:1], 20.0, 20.0, 0.72, "cell.sp", netlist, model)
    got, one = Runner(tmp_path / "build", osdi=str(kit.osdi_path())).run([packed, alone])
    delays = [got["measures"][f"d_{i}"] * 1e12 for i in range(3)] + [one["measures"]["d_0"] * 1e12]
    assert max(delays) - min(delays) <= 0.01, delays


class _Truth(cs.Searcher):
    """A searcher whose tests pass where the offset reaches a known constraint value."""

    def __init__(self, truth):
        self.truth = truth
        self.runs = 0

    def test_rows(self, items, offsets_per_item, load):
        self.runs += 1
        return [[o >= self.truth(arc, kind, point) for o in offs]
                for (arc, kind, point), offs in zip(items, offsets_per_item)]


ITEM = (_Arc, "rise_constraint", (20.0, 80.0))


@pytest.mark.parametrize("miss, steps, widened", [(0.0, 1, 0), (0.6, 2, 0), (-0.6, 2, 0), (3.0, 3, 1), (-3.0, 3, 1)])
def test_a_committed_seed_is_confirmed_or_searched_and_widening_is_counted(miss, steps, widened):
    seed = 7.25
    truth = seed - miss
    values, runs, wide, _ = _Truth(lambda *_: truth).solve([ITEM], [seed], 0.72, half_width=1.0, at_seed=True)
    assert values[0] >= truth and values[0] - truth <= cs.RESOLUTION
    assert (runs[0], wide[0]) == (steps, widened)


def test_a_seed_that_still_holds_takes_one_run_of_four_tests():
    seen = []

    class Count(_Truth):
        def test_rows(self, items, offsets_per_item, load):
            seen.append(list(offsets_per_item[0]))
            return super().test_rows(items, offsets_per_item, load)

    values, _, _, _ = Count(lambda *_: 7.25).solve([ITEM], [7.25], 0.72, half_width=1.0, at_seed=True)
    assert values == [7.25] and seen == [[6.25, 7.0, 7.25, 8.25]]


def test_committed_tables_of_a_written_library():
    lib = parse.read(ROOT / "libs/tt/fresh/nudge_ci_tt.lib")
    tables = cs.committed_tables(lib, CELL)
    assert set(tables) == {("D", "CLK", "hold_rising"), ("D", "CLK", "setup_rising")}
    hold = tables[("D", "CLK", "hold_rising")]
    assert set(hold["tables"]) == {"rise_constraint", "fall_constraint"}
    assert np.array(hold["tables"]["rise_constraint"]).shape == (len(hold["index_1"]), len(hold["index_2"]))
    assert cs.committed_tables(lib, "INVx1_ASAP7_75t_R") == {}
    assert cs.committed_tables(lib, "nokit_cell") == {}


def _constraint_arc(timing_type, when=None, side=None, variants=()):
    """A constraint arc with no clock-edge arc behind it (searches here never run ngspice)."""
    return cs.ConstraintArc(CELL, "D", "CLK", timing_type, "QN", {0: 1, 1: 0}, None, [], None, None,
                            when, dict(side or {}), list(variants))


def test_one_deck_takes_tests_of_one_clock_edge_and_one_state_only():
    setup, hold = _constraint_arc("setup_rising"), _constraint_arc("hold_rising")
    assert cs.deck_arc([(setup, "rise_constraint", 1.0), (hold, "fall_constraint", 2.0)]) is setup
    assert cs.deck_arc([(hold, "fall_constraint", 2.0), (setup, "rise_constraint", 1.0)]) is hold
    for other in (_constraint_arc("hold_falling"), _constraint_arc("setup_rising", side={"SE": 0}),
                  dataclasses.replace(setup, pin="SI")):
        for tests in ([(setup, "rise_constraint", 1.0), (other, "rise_constraint", 1.0)],
                      [(other, "rise_constraint", 1.0), (setup, "rise_constraint", 1.0)]):
            with pytest.raises(cs.SearchError, match="one cell, data pin, clock, output, clock edge"):
                cs.deck_arc(tests)


def test_a_seed_places_first_brackets_and_never_the_grid():
    """A committed split that the probes do not call for is dropped: the seeded build starts on
    GRID, searches each point at its committed value and ends on the grid a fresh build chooses
    (review of the corners revision, C6)."""
    arc = _constraint_arc("setup_rising")
    idx1, idx2 = [5.0, 20.0, 80.0, 200.0, 320.0], cs.GRID

    def truth(a, kind, point):
        return 0.05 * point[0] - 0.03 * point[1] + (2.0 if kind == "fall_constraint" else 0.0)

    committed = {("D", "CLK", "setup_rising"): {
        "index_1": idx1, "index_2": idx2,
        "tables": {k: [[truth(arc, k, (a, b)) for b in idx2] for a in idx1] for k in arc.tables}}}
    searcher = _Truth(truth)
    (rec,) = cs.characterise_constraints([arc], searcher, 0.72, committed)
    assert rec["seeded"] and rec["index_1"] == cs.GRID and rec["index_2"] == cs.GRID
    assert rec["splits"] == [0, 0] and rec["widened"] == {"rise_constraint": 0, "fall_constraint": 0}
    for k in arc.tables:
        assert rec["tables"][k] == [[truth(arc, k, (a, b)) for b in cs.GRID] for a in cs.GRID]
    assert searcher.runs == 2              # one wave of searches, one of probes


def test_a_split_the_probes_call_for_is_seeded_where_the_committed_table_holds_it():
    arc = _constraint_arc("setup_rising")
    idx1 = [5.0, 20.0, 50.0, 80.0, 320.0]

    def truth(a, kind, point):
        return 0.3 * min(point[0], 50.0) - 0.03 * point[1]     # a knee at 50 ps between 20 and 80

    committed = {("D", "CLK", "setup_rising"): {
        "index_1": idx1, "index_2": idx1,
        "tables": {k: [[truth(arc, k, (a, b)) for b in idx1] for a in idx1] for k in arc.tables}}}
    searcher = _Truth(truth)
    (rec,) = cs.characterise_constraints([arc], searcher, 0.72, committed)
    # the diagonal probe of the knee's cell splits both axes
    assert rec["index_1"] == idx1 and rec["index_2"] == idx1 and rec["splits"] == [1, 1]
    assert rec["widened"] == {"rise_constraint": 0, "fall_constraint": 0}
    for k in arc.tables:
        assert rec["tables"][k] == committed[("D", "CLK", "setup_rising")]["tables"][k]


SCAN = "SDFHx1_ASAP7_75t_R"


def scan_arcs():
    from nudge_lib.char import plan
    iface = hdr.cell_interface("tt", SCAN)
    ports = kit.cell_ports(SCAN)
    edges = plan.plan_arcs(SCAN, iface, ports)
    return edges, cs.plan_constraint_arcs(SCAN, iface, ports, edges)


def test_scan_flop_side_states_against_its_next_state_by_hand():
    # next IQN = !(SE ? SI : D) and QN = IQN: QN falls where the selected input is 1
    edges, _ = scan_arcs()
    (edge,) = edges
    falls = {(s["D"], s["SE"], s["SI"]) for s in edge.fall_states}
    rises = {(s["D"], s["SE"], s["SI"]) for s in edge.rise_states}
    assert falls == {(1, 0, 0), (1, 0, 1), (0, 1, 1), (1, 1, 1)}
    assert rises == {(0, 0, 0), (0, 0, 1), (0, 1, 0), (1, 1, 0)}
    assert cs.captured_states(edge, "D") == [{"SE": 0, "SI": 0}, {"SE": 0, "SI": 1}]
    assert cs.captured_states(edge, "SE") == [{"D": 0, "SI": 1}, {"D": 1, "SI": 0}]
    assert cs.captured_states(edge, "SI") == [{"D": 0, "SE": 1}, {"D": 1, "SE": 1}]


def test_when_groups_run_only_their_state_and_the_unconditioned_is_derived():
    _, arcs = scan_arcs()
    by_key = {a.record_key: a for a in arcs}
    d = by_key[("D", "CLK", "setup_rising", "(!SE * SI)")]
    assert d.side == {"SE": 0, "SI": 1} and d.out_of == {0: 1, 1: 0} and not d.variants
    se = by_key[("SE", "CLK", "hold_rising", "(D * !SI)")]
    assert se.side == {"D": 1, "SI": 0} and se.out_of == {0: 0, 1: 1}
    whole = by_key[("SI", "CLK", "setup_rising")]
    assert whole.side == {} and {v.when for v in whole.variants} == {"(D * SE)", "(!D * SE)"}
    assert len(arcs) == 18 and sum(1 for a in arcs if not a.variants) == 12
    # the deck of a when group holds the other inputs at its state, and nothing else
    head = hdr.project_header("tt")
    job, _ = cs.constraint_job(head, [(d, "rise_constraint", 5.0)], 20.0, 20.0, 0.72, "cell.sp", "",
                               str(kit.model_path("tt")))
    assert "VSE SE 0 0\n" in job.deck and "VSI SI 0 0.7\n" in job.deck and "VD D 0 PWL(" in job.deck
    with pytest.raises(cs.SearchError, match="state of the other inputs"):
        cs.constraint_job(head, [(d, "rise_constraint", 5.0),
                                 (by_key[("D", "CLK", "setup_rising", "(!SE * !SI)")], "rise_constraint", 5.0)],
                          20.0, 20.0, 0.72, "cell.sp", "", str(kit.model_path("tt")))


@pytest.mark.parametrize("order", [0, 1])
def test_unconditioned_constraint_is_the_worst_of_its_variants(order):
    a = [[1.0, -4.0], [3.5, 2.0]]
    b = [[2.0, -5.0], [3.0, None]]
    pair = [a, b] if order == 0 else [b, a]
    assert cs.worst_of(pair) == [[2.0, -4.0], [3.5, None]]


def test_searches_never_run_the_unconditioned_group():
    seen = []

    class Record(_Truth):
        def test_rows(self, items, offsets_per_item, load):
            seen.extend((arc.when, tuple(sorted(arc.side.items()))) for arc, _, _ in items)
            return super().test_rows(items, offsets_per_item, load)

    v1 = _constraint_arc("setup_rising", "(!SE * SI)", {"SE": 0, "SI": 1})
    v2 = _constraint_arc("setup_rising", "(!SE * !SI)", {"SE": 0, "SI": 0})
    whole = _constraint_arc("setup_rising", variants=[v1, v2])
    shift = {v1.when: 1.0, v2.when: 3.0}

    def truth(arc, kind, point):
        return 0.05 * point[0] - 0.03 * point[1] + shift[arc.when]

    recs = cs.characterise_constraints([v1, v2, whole], Record(truth), 0.72)
    assert {w for w, _ in seen} == {v1.when, v2.when}
    assert set(seen) == {(v1.when, (("SE", 0), ("SI", 1))), (v2.when, (("SE", 0), ("SI", 0)))}
    rec = {tuple(r["key"]): r for r in recs}
    grid_of = {k: (r["index_1"], r["index_2"]) for k, r in rec.items()}
    assert len(set(map(str, grid_of.values()))) == 1
    worst = rec[("D", "CLK", "setup_rising")]
    assert worst["tables"]["rise_constraint"] == rec[("D", "CLK", "setup_rising", v2.when)]["tables"]["rise_constraint"]
    assert worst["worst_of"] == ["D/CLK/setup_rising/(!SE * SI)", "D/CLK/setup_rising/(!SE * !SI)"]


@pytest.mark.parametrize("broken", ["setup_rising", "hold_rising"])
def test_an_error_leaves_out_its_own_family_only(broken):
    """A run error at one point of one family (setup or hold, each in turn): that family is left
    out with the error, the other is written whole."""
    setup, hold = _constraint_arc("setup_rising"), _constraint_arc("hold_rising")

    class Broken(_Truth):
        def test_rows(self, items, offsets_per_item, load, fine=False):
            rows = super().test_rows(items, offsets_per_item, load)
            return [SpiceError("ngspice exited 1") if arc.timing_type == broken and point == (20.0, 20.0)
                    else row for (arc, _, point), row in zip(items, rows)]

    recs = cs.characterise_constraints([setup, hold], Broken(lambda a, k, p: 0.05 * p[0] - 0.03 * p[1]), 0.72)
    by = {r["key"][2]: r for r in recs}
    other = "hold_rising" if broken == "setup_rising" else "setup_rising"
    assert "ngspice exited 1" in by[broken]["left_out"] and "(20.0, 20.0)" in by[broken]["left_out"]
    assert by[other]["left_out"] is None
    assert all(v is not None for row in by[other]["tables"]["rise_constraint"] for v in row)


def test_a_search_conflict_runs_each_test_alone_then_goes_on():
    """A packed run that passes far below a fail (numerical noise of a shared time step): the
    tests in that range run alone (fine), and their flags give the value."""
    calls = []

    class Noisy(_Truth):
        def test_rows(self, items, offsets_per_item, load, fine=False):
            calls.append((fine, [list(o) for o in offsets_per_item]))
            if fine:
                return [[o >= 3.3 for o in offs] for offs in offsets_per_item]
            # the packed decks pass a test 2 ps below the constraint
            return [[o >= 3.3 or abs(o - 1.0) < 1e-9 for o in offs] for offs in offsets_per_item]

    values, steps, _, errors = Noisy(None).solve([ITEM], [2.0], 0.72, half_width=1.0, at_seed=True)
    assert errors == [None] and 3.3 <= values[0] <= 3.3 + cs.RESOLUTION
    assert any(fine for fine, _ in calls)
    fine_offsets = next(o for fine, o in calls if fine)[0]
    assert fine_offsets[0] == 1.0 and max(fine_offsets) <= 3.3
