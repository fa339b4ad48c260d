"""Latches DHLx2 and DLLx1: enable sense, planned arcs, the latch pass rules and their bench."""
import pytest

from nudge_lib import header as hdr
from nudge_lib import kit
from nudge_lib.char import arcs, comb, plan
from nudge_lib.char import constraints as cs
from nudge_lib.spice.run import Job, Runner, SpiceError

HIGH = "DHLx2_ASAP7_75t_R"       # transparent while CLK is 1
LOW = "DLLx1_ASAP7_75t_R"        # transparent while CLK is 0
VDD = 0.7


def planned(cell, iface=None):
    iface = iface or hdr.cell_interface("tt", cell)
    ports = kit.cell_ports(cell)
    delay = plan.plan_arcs(cell, iface, ports)
    return delay, plan.plan_constraints(cell, iface, ports, delay)


# enable sense and planning

@pytest.mark.parametrize("cell, level, opening, closing", [(HIGH, 1, "rising_edge", "falling"),
                                                          (LOW, 0, "falling_edge", "rising")])
def test_each_latch_opens_and_closes_on_the_edges_its_enable_gives(cell, level, opening, closing):
    iface = hdr.cell_interface("tt", cell)
    assert arcs.latch_enable(cell, iface.group("latch")) == ("CLK", level)
    delay, constraint = planned(cell)
    edge, data = delay
    assert isinstance(edge, arcs.EdgeArc) and edge.timing_type == opening
    assert edge.fall_states == [{"D": 0}] and edge.rise_states == [{"D": 1}]
    assert isinstance(data, comb.CombArc) and data.related_pin == "D" and data.timing_type == "combinational"
    assert [(s.values, s.sense) for s in data.states] == [({"CLK": level}, "positive_unate")]
    rules = {a.timing_type: a.rule for a in constraint}
    assert rules == {f"setup_{closing}": cs.LATCH_SETUP, f"hold_{closing}": cs.LATCH_HOLD}
    assert all(a.ref_arc is data and a.out_of == {0: 0, 1: 1} for a in constraint)


def test_a_latch_whose_enable_sense_is_read_wrongly_is_refused():
    # DLLx1 taken as transparent while CLK is 1: its falling_edge arc cannot open such a latch
    iface = hdr.cell_interface("tt", LOW).copy()
    iface.group("latch").set_attr("enable", '"CLK"')
    with pytest.raises(arcs.ArcError, match="falling_edge"):
        planned(LOW, iface)


def test_an_enable_that_names_no_pin_or_does_not_depend_on_it_is_refused():
    iface = hdr.cell_interface("tt", HIGH).copy()
    iface.group("latch").set_attr("enable", '"CLK * !CLK"')
    with pytest.raises(arcs.ArcError, match="does not depend"):
        arcs.latch_enable(HIGH, iface.group("latch"))
    iface.group("latch").set_attr("enable", '"CLK * D"')
    with pytest.raises(arcs.ArcError, match="exactly one pin"):
        arcs.latch_enable(HIGH, iface.group("latch"))


def test_the_transparent_arc_of_dllx1_needs_clk_low(tmp_path):
    """Two ngspice runs: D->Q with CLK held at 0 follows D; held at 1 (the wrong sense) the output
    does not move, which is an error, never a value."""
    head = hdr.project_header("tt")
    (_, data), _ = planned(LOW)
    runner = Runner(tmp_path / "build", workers=2, osdi=str(kit.osdi_path()))
    wrong = comb.CombArc(**{**data.__dict__, "states": [comb.SideState({"CLK": 1}, "positive_unate")]})
    jobs = [a.job(head, 20.0, 0.36, 0, "cell.sp", kit.cell_netlist(LOW), str(kit.model_path("tt")))
            for a in (data, wrong)]
    right, bad = runner.try_run(jobs)
    values = data.measure(head, jobs[0], right)
    assert 5.0 < values["cell_rise"] < 100.0 and 5.0 < values["cell_fall"] < 100.0
    with pytest.raises(SpiceError, match="missing measures|did not take the new value"):
        if isinstance(bad, Exception):
            raise bad
        wrong.measure(head, jobs[1], bad)


# pass rules on recorded measures

def _judge(rule, measures, before=0, after=1, ref=40.0):
    head = hdr.project_header("tt")
    info = [{"i": 0, "before": before, "after": after, "rule": rule}]
    return cs.judge(head, Job("probe", "* deck", {}, []), {"measures": measures}, info, [ref])[0]


def test_latch_setup_push_out_limit_stored_value_and_missing_measures():
    ok = {"vb_0": 0.0, "va_0": VDD}
    assert _judge(cs.LATCH_SETUP, ok | {"d_0": 43.99e-12})            # limit 44 ps
    assert not _judge(cs.LATCH_SETUP, ok | {"d_0": 44.01e-12})
    assert not _judge(cs.LATCH_SETUP, ok)                               # no output edge
    # the output moved in time, but the stored value flipped back after the close
    assert not _judge(cs.LATCH_SETUP, {"vb_0": 0.0, "va_0": 0.08, "d_0": 30e-12})
    with pytest.raises(SpiceError, match="va_0"):
        _judge(cs.LATCH_SETUP, {"vb_0": 0.0, "d_0": 30e-12})
    with pytest.raises(SpiceError, match="transparent phase"):
        _judge(cs.LATCH_SETUP, {"vb_0": 0.5, "va_0": VDD, "d_0": 30e-12})


@pytest.mark.parametrize("before", [0, 1])
def test_latch_hold_rail_limit_in_both_senses_and_the_next_phase(before):
    rail = VDD * before

    def measures(excursion, va=VDD * (1 - before)):
        towards = -excursion if before else excursion          # away from the rail
        return {"vb_0": rail, "va_0": va, "hi_0": max(rail, rail + towards), "lo_0": min(rail, rail + towards)}

    limit = 0.1 * VDD
    assert _judge(cs.LATCH_HOLD, measures(limit - 1e-4), before, 1 - before)
    assert not _judge(cs.LATCH_HOLD, measures(limit + 1e-4), before, 1 - before)
    # held through the phase but the next transparent phase did not take the new value
    assert not _judge(cs.LATCH_HOLD, measures(0.0, va=rail), before, 1 - before)
    missing = measures(0.0)
    missing.pop("lo_0" if before else "hi_0")
    with pytest.raises(SpiceError, match="missing"):
        _judge(cs.LATCH_HOLD, missing, before, 1 - before)


# the bench

def _deck_of(cell, tests):
    head = hdr.project_header("tt")
    _, constraint = planned(cell)
    by_type = {a.timing_type[:5]: a for a in constraint}
    return cs.latch_job(head, [(by_type[t], kind, off) for t, kind, off in tests], 20.0, 20.0, 0.36,
                        "cell.sp", "", "m")


def _pwl(deck, source):
    line = next(x for x in deck.splitlines() if x.startswith(f"V{source} "))
    values = line.split("PWL(")[1].rstrip(")").split()
    return [(float(t.rstrip("p")), float(v)) for t, v in zip(values[::2], values[1::2])]


def test_dllx1_bench_opens_low_and_moves_the_data_on_each_side_of_the_closing_edge():
    job, infos = _deck_of(LOW, [("setup", "rise_constraint", 10.0), ("hold_", "fall_constraint", 10.0)])
    clock = _pwl(job.deck, "CLK")
    assert clock[0][1] == VDD and min(v for _, v in clock) == 0.0     # closed high, transparent low
    # the first closing edge is a rising one, after the first opening
    first_fall = next(t for (t, v), (_, w) in zip(clock, clock[1:]) if v == VDD and w < VDD)
    closing = next(t for (t, v), (_, w) in zip(clock, clock[1:]) if t > first_fall and v == 0.0 and w > 0.0)
    data = _pwl(job.deck, "D")
    first_move = next(t for (t, v), (_, w) in zip(data, data[1:]) if w != v)
    assert first_fall < first_move < closing                           # setup: before the close
    assert [(i["before"], i["after"]) for i in infos] == [(0, 1), (1, 0)]
    assert {"vb_w", "va_w", "vb_0", "va_0", "vb_1", "va_1", "hi_1", "lo_1"} <= set(job.measures)
    assert job.optional == ["d_w", "d_0"]
    assert "d_1" not in job.deck


def test_dhlx2_setup_and_hold_pass_wide_and_fail_short_in_ngspice(tmp_path):
    """One deck of four tests and one reference run at (20 ps, 20 ps): a wide margin passes and
    a margin well past the other side fails, for setup and hold."""
    head = hdr.project_header("tt")
    _, constraint = planned(HIGH)
    runner = Runner(tmp_path / "build", workers=2, osdi=str(kit.osdi_path()))
    s = cs.Searcher(head, runner, "cell.sp", kit.cell_netlist(HIGH), str(kit.model_path("tt")))
    items = [(a, "rise_constraint", (20.0, 20.0)) for a in constraint]
    rows = s.test_rows(items, [[-40.0, 60.0]] * len(items), 0.36)
    assert runner.count == 2
    for (arc, _, _), row in zip(items, rows):
        assert not isinstance(row, Exception), row
        assert row == [False, True], f"{arc.timing_type}: {row}"


def test_a_written_latch_carries_its_latch_group_and_every_planned_group(tmp_path):
    from nudge_lib import build
    from nudge_lib.char import libwrite
    from nudge_lib.liberty import parse, write

    delay, constraint = planned(LOW)
    records = {}
    for a in delay:
        records[libwrite.timing_key(a.pin, a.related_pin, a.timing_type, a.when)] = {
            "template": "delay_template_7x7", "index_1": [5.0, 10.0], "index_2": [0.36, 1.44],
            "tables": {t: [[1.0, 2.0], [3.0, 4.5]] for t in a.tables}}
    for a in constraint:
        records[a.record_key] = {"template": "constraint_template_7x7", "index_1": [5.0, 10.0],
                                 "index_2": [5.0, 10.0], "tables": {t: [[1.0, 2.0], [3.0, 4.5]] for t in a.tables}}
    caps = {pin: {"states": [{"side": {}, "full": [c, c], "window": [c, c]}]} for pin, c in (("D", 0.5), ("CLK", 0.6))}
    lib = build.cell_lib("tt", LOW, records, caps, "probe", "probe")
    write.write(lib, tmp_path / "latch.lib")
    cell = parse.read(tmp_path / "latch.lib").group("cell", LOW)
    latch = cell.group("latch")
    assert latch.attr("enable") == "!CLK" and latch.attr("data_in") == "D"
    types = sorted(t.attr("timing_type") for p in cell.groups("pin") for t in p.groups("timing"))
    assert types == ["combinational", "falling_edge", "hold_rising", "setup_rising"]


def test_latch_tests_go_to_decks_that_end_by_25_ns():
    """35 tests at slews 5/320 ps made one deck of 114 ns, which stopped on "Timestep too small"
    at 45.6 ns; the tests are split so each deck ends by DECK_END_PS, in order."""
    head = hdr.project_header("tt")
    _, constraint = planned(LOW)
    tests = [(a, kind, off) for a in constraint for kind in a.tables for off in (-50.0, 0.0, 20.0, 60.0)] * 2
    s = cs.Searcher(head, None, "cell.sp", "", "m")
    chunks = s.chunked(cs.latch_job, tests, 5.0, 320.0, 0.36, cs.DECK_END_PS)
    assert len(chunks) > 1 and [n for c in chunks for n in c] == list(range(len(tests)))
    for chunk in chunks:
        job, _ = cs.latch_job(head, [tests[n] for n in chunk], 5.0, 320.0, 0.36, "", "", "")
        assert cs.deck_end(job) <= cs.DECK_END_PS or len(chunk) == 1
    one, _ = cs.latch_job(head, tests, 5.0, 320.0, 0.36, "", "", "")
    assert cs.deck_end(one) > cs.DECK_END_PS
    # flip-flop decks are not split
    assert s.chunked(cs.constraint_job, tests, 5.0, 320.0, 0.36, None) == [list(range(len(tests)))]
