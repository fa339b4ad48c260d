"""min_pulse_width of flip-flop clocks."""
import hashlib
import json
from pathlib import Path

import numpy as np
import pytest

from nudge_lib import header as hdr
from nudge_lib import kit
from nudge_lib.char import arcs, constraints, grid, pulse
from nudge_lib.spice.run import Runner, SpiceError

ROOT = Path(__file__).resolve().parents[1]
CELL = "DFFHQNx1_ASAP7_75t_R"
SCAN = "SDFHx1_ASAP7_75t_R"
RECORDED = ROOT / "tests" / "cases" / "pulse" / "DFFHQNx1_tt_slew20.json"


def plan(cell, iface=None):
    iface = iface or hdr.cell_interface("tt", cell)
    ports = kit.cell_ports(cell)
    return pulse.plan_pulse_arcs(cell, iface, ports, arcs.plan_edge_arcs(cell, iface, ports))


# pass rule

class RecordedRunner:
    """Gives the recorded ngspice results of a pulse deck and its long-margin reference run."""

    def __init__(self, measures, reference):
        self.measures, self.reference, self.jobs = measures, reference, []

    def run(self, jobs, progress=None):
        self.jobs += jobs
        return [{"measures": dict(self.reference if "long-margin" in j.name else self.measures)} for j in jobs]

    try_run = run


def recorded_rows(measures):
    """Pass flags of the recorded tests: the width found at 20 ps and 0.25 ps less, each kind."""
    case = json.loads(RECORDED.read_text())
    (arc, _) = plan(CELL)
    (state,) = arc.states
    assert state.side == case["state"]
    runner = RecordedRunner(measures, case["reference_measures"])
    searcher = pulse.PulseSearcher(hdr.project_header("tt"), runner, "cell.sp", "", "models")
    widths = {}
    for test in case["tests"]:
        widths.setdefault(test["kind"], []).append(test["width_ps"])
    items = [(state, kind, case["slew_ps"]) for kind in widths]
    rows = searcher.test_rows(items, list(widths.values()), case["load_ff"])
    assert len(runner.jobs) == 2 and runner.jobs[0].measures == [f"v{x}_{i}" for x in "ba" for i in ["w", 0, 1, 2, 3]]
    return rows, case


def test_recorded_width_passes_and_a_quarter_ps_less_fails():
    case = json.loads(RECORDED.read_text())
    rows, _ = recorded_rows(case["measures"])
    assert rows == [[True, False], [True, False]]


@pytest.mark.parametrize("factor, passes", [(1.099, True), (1.101, False)])
def test_clk_to_q_limit_is_ten_percent_over_the_reference(factor, passes):
    case = json.loads(RECORDED.read_text())
    measures = dict(case["measures"], d_0=factor * case["reference_measures"]["cell_fall"])
    rows, _ = recorded_rows(measures)
    assert rows[0][0] is passes


def test_a_missing_value_measure_is_an_error_and_a_missing_delay_a_fail():
    case = json.loads(RECORDED.read_text())
    measures = {k: v for k, v in case["measures"].items() if k != "d_0"}
    assert recorded_rows(measures)[0][0] == [False, False]
    measures = {k: v for k, v in case["measures"].items() if k != "va_0"}
    rows = recorded_rows(measures)[0]
    assert all(isinstance(r, SpiceError) and "va_0" in str(r) for r in rows)


# data states

def test_dff_states_by_hand():
    # QN = IQN and next IQN = !D: D = 1 gives QN = 0
    by_when = {a.when: a for a in plan(CELL)}
    assert set(by_when) == {"D", "!D"}
    assert [(s.side, s.preset, s.after) for s in by_when["D"].states] == [({"D": 1}, {"D": 0}, 0)]
    assert [(s.side, s.preset, s.after) for s in by_when["!D"].states] == [({"D": 0}, {"D": 1}, 1)]
    assert by_when["D"].record_key == ("CLK", "CLK", "min_pulse_width", "D")


# (D, SE, SI) -> QN after the clock edge, from next_state (!D * !SE) + (!D * !SI) + (SE * !SI)
SCAN_QN = {(0, 0, 0): 1, (0, 0, 1): 1, (0, 1, 0): 1, (0, 1, 1): 0,
           (1, 0, 0): 0, (1, 0, 1): 0, (1, 1, 0): 1, (1, 1, 1): 0}


def test_scan_flop_states_by_hand():
    by_when = {a.when: a for a in plan(SCAN)}
    ones = by_when["(D * SE * SI) + (D * !SE) + (!D * SE * SI)"]
    zeros = by_when["(D * SE * !SI) + (!D * SE * !SI) + (!D * !SE)"]
    bits = lambda s: (s["D"], s["SE"], s["SI"])
    assert [bits(s.side) for s in ones.states] == [(0, 1, 1), (1, 0, 0), (1, 0, 1), (1, 1, 1)]
    assert [bits(s.side) for s in zeros.states] == [(0, 0, 0), (0, 0, 1), (0, 1, 0), (1, 1, 0)]
    for arc, qn in ((ones, 0), (zeros, 1)):
        for s in arc.states:
            assert SCAN_QN[bits(s.side)] == s.after == qn
            assert SCAN_QN[bits(s.preset)] == 1 - qn
            assert sum(a != b for a, b in zip(bits(s.side), bits(s.preset))) == 1


def _with_group_moved(cell, to_pin=None, when=None):
    iface = hdr.cell_interface("tt", cell).copy()
    clk = iface.group("pin", "CLK")
    group = next(t for t in clk.groups("timing") if t.attr("timing_type", "") == "min_pulse_width")
    if when:
        group.set_attr("when", f'"{when}"')
    if to_pin:
        clk.remove(group)
        iface.group("pin", to_pin).children.append(group)
    return iface


def test_a_when_with_no_state_and_a_pin_that_is_no_clock_are_named_errors():
    with pytest.raises(pulse.PulseError, match="allows no state"):
        plan(CELL, _with_group_moved(CELL, when="D * !D"))
    with pytest.raises(pulse.PulseError, match="not a clock"):
        plan(CELL, _with_group_moved(CELL, to_pin="D"))


# search, with a searcher whose tests pass where the width reaches a known value

class Truth(pulse.PulseSearcher):
    def __init__(self, truth):
        super().__init__(hdr.project_header("tt"), None, "cell.sp", "", "models")
        self.truth, self.runs, self.seen = truth, 0, []

    def test_rows(self, items, widths_per_item, load):
        self.runs += 1
        self.seen.append([list(w) for w in widths_per_item])
        return [[w >= self.truth(state, kind, slew) for w in widths]
                for (state, kind, slew), widths in zip(items, widths_per_item)]


def one_state_arc(sides=({"D": 1},)):
    arc = pulse.PulseArc(CELL, "CLK", "CLK", "D", "mpw_constraint_template_7x7", None, [], {}, {})
    arc.states = [pulse.PulseState(arc, dict(s), {p: 1 - v for p, v in s.items()}, 0) for s in sides]
    return arc


INDEX = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]


def within(found, truth):
    return truth <= found <= truth + 0.25


@pytest.mark.parametrize("order", [0, 1])
def test_a_when_group_takes_the_largest_of_its_states(order):
    sides = [{"D": 1}, {"D": 0}]
    arc = one_state_arc(sides if order == 0 else sides[::-1])

    # D=0 is the slower state below 40 ps, D=1 above (they cross on a point of the index)
    def truth(state, kind, slew):
        return 30 + 0.4 * slew if state.side["D"] else 38 + 0.2 * slew

    (rec,) = pulse.characterise_pulses([arc], Truth(truth), 0.72)
    assert rec["left_out"] is None and rec["worst_check_error"] == ""
    assert rec["index_1"] == INDEX and rec["index_2"] is None and rec["splits"] == [0]
    for kind in pulse.KINDS:
        (row,) = rec["tables"][kind]
        for x, value, *per_state in zip(INDEX, row, *rec["by_state"][kind]):
            assert value == max(per_state)
            assert within(value, max(30 + 0.4 * x, 38 + 0.2 * x))


def dips(intervals, depth):
    """A linear truth with a triangular dip in the middle of each named interval of INDEX."""
    def truth(state, kind, slew):
        value = 20 + 0.25 * slew
        for k in intervals:
            a, b = INDEX[k], INDEX[k + 1]
            value -= depth * max(0.0, 1 - abs(slew - 0.5 * (a + b)) / (0.5 * (b - a)))
        return value
    return truth


@pytest.mark.parametrize("depth, splits", [(0.7, 0), (1.1, 1)])
def test_a_dip_just_past_the_probe_splits_its_interval(depth, splits):
    (rec,) = pulse.characterise_pulses([one_state_arc()], Truth(dips([4], depth)), 0.72)
    assert rec["splits"] == [splits] and not rec["left_out"]
    assert rec["index_1"] == (INDEX[:5] + [120.0] + INDEX[5:] if splits else INDEX)
    assert ("at 120 ps" in rec["worst_check_error"]) is bool(splits)


def test_three_splits_are_made_and_a_fourth_leaves_the_table_out():
    (rec,) = pulse.characterise_pulses([one_state_arc()], Truth(dips([1, 3, 5], 1.5)), 0.72)
    assert rec["splits"] == [grid.MAX_SPLITS] and not rec["left_out"] and len(rec["index_1"]) == 10
    (rec,) = pulse.characterise_pulses([one_state_arc()], Truth(dips([1, 2, 3, 5], 1.5)), 0.72)
    assert rec["splits"] == [0] and "4 splits" in rec["left_out"] and "passes in every state" in rec["left_out"]


def test_a_committed_table_is_confirmed_in_one_run_per_point():
    truth = dips([], 0)
    committed = {("CLK", "CLK", "min_pulse_width", "D"): {
        "index_1": INDEX, "tables": {k: [truth(None, k, x) for x in INDEX] for k in pulse.KINDS}}}
    searcher = Truth(truth)
    (rec,) = pulse.characterise_pulses([one_state_arc()], searcher, 0.72, committed)
    assert rec["seeded"] and rec["widened"] == {"rise_constraint": 0, "fall_constraint": 0}
    assert searcher.runs == 2                   # the seeded searches, then the probes
    v = truth(None, "rise_constraint", 5.0)
    assert searcher.seen[0][0] == [v - 1, v - 0.25, v, v + 1]



def test_a_committed_split_is_not_inherited():
    """A split in the committed index that the probes do not call for is dropped, and the points
    it shares with the template's index are still confirmed at their values (C6)."""
    truth = dips([], 0)
    held = INDEX[:5] + [120.0] + INDEX[5:]
    committed = {("CLK", "CLK", "min_pulse_width", "D"): {
        "index_1": held, "tables": {k: [truth(None, k, x) for x in held] for k in pulse.KINDS}}}
    searcher = Truth(truth)
    (rec,) = pulse.characterise_pulses([one_state_arc()], searcher, 0.72, committed)
    assert rec["index_1"] == INDEX and rec["splits"] == [0]
    assert rec["widened"] == {"rise_constraint": 0, "fall_constraint": 0} and searcher.runs == 2


# deck

def crossings(points, level):
    t, v = np.array(points).T
    out = []
    for k in range(1, len(t)):
        if (v[k - 1] - level) * (v[k] - level) < 0:
            out.append(t[k - 1] + (level - v[k - 1]) * (t[k] - t[k - 1]) / (v[k] - v[k - 1]))
    return out


def clock_points(job):
    line = next(ln for ln in job.deck.splitlines() if ln.startswith("VCLK "))
    words = line.split("PWL(")[1].rstrip(")").split()
    return [(float(words[k].rstrip("p")), float(words[k + 1])) for k in range(0, len(words), 2)]


@pytest.mark.parametrize("kind, width", [("rise_constraint", 20.0), ("rise_constraint", 300.0),
                                         ("fall_constraint", 20.0), ("fall_constraint", 300.0)])
def test_the_pulse_is_its_width_wide_at_half_supply_even_as_a_runt(kind, width):
    head = hdr.project_header("tt")
    (arc, _) = plan(CELL)
    job, _ = pulse.pulse_job(head, [(arc.states[0], kind, width)], 320.0, 0.72, "cell.sp", "", "models")
    t_pulse = float(job.deck.split("test 0:")[1].split("pulse from ")[1].split()[0])
    cross = [t for t in crossings(clock_points(job), head.vdd / 2) if t > t_pulse]
    assert cross[1] - cross[0] == pytest.approx(width, abs=1e-3)
    assert ("RISE=1 TD" in job.deck) and "TARG v(QN) VAL=0.35 FALL=1" in job.deck


def test_long_runs_of_tests_are_packed_into_decks_that_end_by_25_ns():
    head = hdr.project_header("tt")
    (arc, _) = plan(CELL)
    tests = [(arc.states[0], kind, 100.0) for kind in pulse.KINDS for _ in range(9)]
    chunks = Truth(None).packed(tests, 320.0, 0.72)
    assert sorted(n for c in chunks for n in c) == list(range(18)) and len(chunks) > 1
    for c in chunks:
        job, _ = pulse.pulse_job(head, [tests[n] for n in c], 320.0, 0.72, "cell.sp", "", "models")
        assert constraints.deck_end(job) <= pulse.DECK_END_PS


# Stored runs are keyed by the deck text, so the decks of flip-flop and latch pulses and their
# references must stay as they were built when the warm-up test came in (sha256 of deck, measures
# and optional measures); the references since the clock-edge decks took a 5 ps largest step.
STORED_DECKS = {
    CELL: ["a1f1b91082fdc4d7b8747b7da2d126439857e56780bb692b1ffef5704e369e41",
           "cdfe00b6042b687073673d3dc5a2d98c2ec8b81833f94b0ffdb5e70fa5a10c41"],
    "DHLx2_ASAP7_75t_R": ["e0133c0435bf21e321f356d511c5fdf5b2a0b0432b54746e46dd0ad1e30e766e",
                          "839d092fe3c9c3a8b2b21e11a5af5b8e01606c4b45d3a2e3392f579b7ba3eeb1"],
}


class Capture:
    def __init__(self):
        self.jobs = []

    def try_run(self, jobs, progress=None):
        self.jobs += jobs
        return [SpiceError("not run") for _ in jobs]


@pytest.mark.parametrize("cell", list(STORED_DECKS))
def test_flop_and_latch_pulse_decks_are_unchanged(cell):
    arc = plan(cell)[0]
    runner = Capture()
    searcher = pulse.PulseSearcher(hdr.project_header("tt"), runner, "cell.sp", "", "models")
    searcher.test_rows([(arc.states[0], kind, 20.0) for kind in arc.tables], [[30.0, 40.0]] * len(arc.tables), 0.72)
    digests = [hashlib.sha256("\0".join([j.deck, " ".join(j.measures), " ".join(j.optional)]).encode()).hexdigest()
               for j in runner.jobs]
    assert digests == STORED_DECKS[cell]


# ngspice

def test_one_deck_passes_a_wide_pulse_and_fails_a_narrow_one(tmp_path):
    """At a 20 ps clock slew the search put the high pulse of D=1 at 37.8 ps."""
    (arc, _) = plan(CELL)
    runner = Runner(tmp_path / "build", workers=2, osdi=str(kit.osdi_path()))
    searcher = pulse.PulseSearcher(hdr.project_header("tt"), runner, "cell.sp", kit.cell_netlist(CELL),
                                   str(kit.model_path("tt")))
    rows = searcher.test_rows([(arc.states[0], "rise_constraint", 20.0)], [[34.0, 42.0]], 0.72)
    assert rows == [[False, True]]
    assert runner.count == 2            # the pulse deck and its long-margin reference


def test_a_pulse_gives_the_same_clock_to_q_first_in_its_deck_and_later(tmp_path):
    """Three low pulses of 25.4 ps at a 20 ps clock slew in one deck (one ngspice run). Without the
    warm-up test the first came out 0.125 ps slower than the next two."""
    (arc, _) = plan(CELL)
    job, _ = pulse.pulse_job(hdr.project_header("tt"), [(arc.states[0], "fall_constraint", 25.4)] * 3, 20.0, 0.72,
                             "cell.sp", kit.cell_netlist(CELL), str(kit.model_path("tt")))
    (result,) = Runner(tmp_path / "build", osdi=str(kit.osdi_path())).run([job])
    delays = [result["measures"][f"d_{i}"] * 1e12 for i in range(3)]
    assert max(delays) - min(delays) <= 0.01, delays
