"""ICGx2: the statetable, the planned CLK->GCLK arcs, constraints and pulses, the clock-gate pass
rules, the written cell, and a few ngspice points printed beside the kit's tables."""
import pytest

from nudge_lib import header as hdr
from nudge_lib import kit
from nudge_lib.char import arcs as arcmod
from nudge_lib.char import constraints as cs
from nudge_lib.char import gate, libwrite, plan, pulse
from nudge_lib.liberty import parse
from nudge_lib.liberty import roundtrip as rt
from nudge_lib.liberty.model import Attr, Group
from nudge_lib.liberty.write import write
from nudge_lib.spice.run import Job, Runner, SpiceError

CELL = "ICGx2_ASAP7_75t_R"
COMBO = "(ENA) + (!ENA * SE)"
NONE = "(!ENA * !SE)"


@pytest.fixture(scope="module")
def iface():
    return hdr.cell_interface("tt", CELL)


@pytest.fixture(scope="module")
def table(iface):
    return gate.Statetable.of(iface.group("statetable"))


@pytest.fixture(scope="module")
def planned(iface):
    ports = kit.cell_ports(CELL)
    arcs = plan.plan_arcs(CELL, iface, ports)
    return arcs, plan.plan_constraints(CELL, iface, ports, arcs)


def _statetable(rows: str) -> gate.Statetable:
    return gate.Statetable.of(Group("statetable", ['"CLK ENA SE"', '"IQ"'], [Attr("table", f'"{rows}"')]))


# statetable

def test_statetable_rows_by_hand(table):
    assert table.inputs == ["CLK", "ENA", "SE"] and table.node == "IQ"
    # CLK low: IQ = ENA | SE whatever it was; CLK high: IQ holds
    by_hand = {
        (0, 0, 0): (0, 0), (0, 0, 1): (1, 1), (0, 1, 0): (1, 1), (0, 1, 1): (1, 1),
        (1, 0, 0): (0, 1), (1, 0, 1): (0, 1), (1, 1, 0): (0, 1), (1, 1, 1): (0, 1),
    }
    for (clk, ena, se), want in by_hand.items():
        got = tuple(table.next_state({"CLK": clk, "ENA": ena, "SE": se}, iq) for iq in (0, 1))
        assert got == want, f"CLK={clk} ENA={ena} SE={se}"


@pytest.mark.parametrize("rows, match", [
    ("L L L : - : L , H - - : - : R", "symbol R"),
    ("L L L : - : L", "no statetable row"),
    ("L - - : - : L , L H - : - : H , H - - : - : N", "disagree"),
    ("L L : - : L", "does not fit"),
])
def test_statetable_reader_errors(rows, match):
    with pytest.raises(gate.StatetableError, match=match):
        t = _statetable(rows)
        t.next_state({"CLK": 0, "ENA": 1, "SE": 0}, 0)


# Each when of the cell's timing groups, worked by hand: the states it allows and what IQ and
# GCLK do in them. fall: IQ after the low phase with ENA = 1, IQ after the data move while CLK
# is high, GCLK before the falling edge, IQ and GCLK after it. rise: IQ after the low phase,
# GCLK before and after the rising edge, or None where GCLK does not rise.
BY_HAND = {
    COMBO: {
        (0, 1): {"fall": (1, 1, 1, 1, 0), "rise": (1, 0, 1)},
        (1, 0): {"fall": (1, 1, 1, 1, 0), "rise": (1, 0, 1)},
        (1, 1): {"fall": (1, 1, 1, 1, 0), "rise": (1, 0, 1)},
    },
    NONE: {
        (0, 0): {"fall": (1, 1, 1, 0, 0), "rise": None},
    },
    "!SE": {
        (0, 0): {"fall": (1, 1, 1, 0, 0), "rise": None},
        (1, 0): {"fall": (1, 1, 1, 1, 0), "rise": (1, 0, 1)},
    },
    "!ENA": {
        (0, 0): {"fall": (1, 1, 1, 0, 0), "rise": None},
        (0, 1): {"fall": (1, 1, 1, 1, 0), "rise": (1, 0, 1)},
    },
}


def test_every_when_of_the_cell_is_worked_by_hand(iface):
    whens = {t.attr("when") for p in iface.groups("pin") for t in p.groups("timing") if t.attr("when", None)}
    assert whens == set(BY_HAND)


@pytest.mark.parametrize("when", list(BY_HAND))
def test_state_sequence_by_hand(iface, table, when):
    g = gate.read_gate(CELL, iface)
    assert [tuple(v.values()) for v in g.assignments(when)] == list(BY_HAND[when])
    for (ena, se), want in BY_HAND[when].items():
        state = {"ENA": ena, "SE": se}
        preset = gate.preset_of(state, "ENA")
        iq_low = table.next_state({"CLK": 0} | preset, 0)
        assert table.next_state({"CLK": 0} | preset, 1) == iq_low
        iq_high = table.next_state({"CLK": 1} | state, table.next_state({"CLK": 1} | preset, iq_low))
        iq_after = table.next_state({"CLK": 0} | state, iq_high)
        fall = (iq_low, iq_high, g.output(1, iq_high), iq_after, g.output(0, iq_after))
        assert fall == want["fall"]
        assert g.fall_sequence(state) == (1, 0)

        iq = table.next_state({"CLK": 0} | state, 0)
        rise = (iq, g.output(0, iq), g.output(1, table.next_state({"CLK": 1} | state, iq)))
        assert (rise if rise[1:] == (0, 1) else None) == want["rise"]
        assert g.rise_sequence(state) == rise[1:]


# planning

def test_planned_clk_to_gclk_arcs_and_states(planned):
    arcs, _ = planned
    got = {(a.timing_type, a.when): a for a in arcs}
    assert all(isinstance(a, gate.GateArc) for a in arcs)
    assert set(got) == {("combinational_fall", COMBO), ("combinational_fall", NONE), ("combinational", None)}

    def pairs(states):
        return [(s["ENA"], s["SE"]) for s in states]

    combo, none = got[("combinational_fall", COMBO)], got[("combinational_fall", NONE)]
    full = got[("combinational", None)]
    assert combo.tables == none.tables == ("cell_fall", "fall_transition")
    assert pairs(combo.fall_states) == [(0, 1), (1, 0), (1, 1)] and combo.rise_states == []
    assert pairs(none.fall_states) == [(0, 0)] and none.n_states == 1
    assert pairs(full.fall_states) == [(0, 0), (0, 1), (1, 0), (1, 1)]
    assert pairs(full.rise_states) == [(0, 1), (1, 0), (1, 1)] and full.n_states == 4


def test_fall_deck_sets_iq_while_clk_is_low_then_moves_the_inputs_while_high(planned):
    arcs, _ = planned
    none = next(a for a in arcs if a.when == NONE)
    job = none.job(hdr.project_header("tt"), 20.0, 1.44, 0, "cell.sp", "", "models")
    assert ".ic " not in job.deck.lower() and "uic" not in job.deck.lower()
    ena = next(ln for ln in job.deck.splitlines() if ln.startswith("VENA"))
    # ENA starts high (the low phase sets IQ = 1) and falls once, in the high phase before the edge
    assert ena.split("PWL(")[1].split()[1] == "0.7" and ena.rstrip(")").split()[-1] == "0"
    assert set(job.measures) == {"v_before_fall", "v_after_fall", "cell_fall", "fall_transition"}


def test_planned_setup_and_hold(planned):
    _, c_arcs = planned
    got = {(a.pin, a.timing_type, a.when): a for a in c_arcs}
    want = set()
    for pin, when in (("ENA", "!SE"), ("SE", "!ENA")):
        for ttype in ("setup_rising", "hold_rising"):
            want |= {(pin, ttype, when), (pin, ttype, None)}
    assert set(got) == want
    for (pin, ttype, when), arc in got.items():
        assert arc.rule is gate.GATE_ENABLE and arc.out == "GCLK" and arc.out_of == {0: 0, 1: 1}
        other = "SE" if pin == "ENA" else "ENA"
        if when:
            assert arc.side == {other: 0} and not arc.variants
            assert arc.edge_arc.rise_states == arc.edge_arc.fall_states == [{"ENA": 1, "SE": 0} if pin == "ENA"
                                                                             else {"ENA": 0, "SE": 1}]
        else:
            assert arc.side == {} and [v.when for v in arc.variants] == ["!SE" if pin == "ENA" else "!ENA"]


def test_each_kind_takes_its_rule_in_one_deck(planned):
    _, c_arcs = planned
    setup = next(a for a in c_arcs if a.pin == "ENA" and a.when and a.is_setup)
    hold = next(a for a in c_arcs if a.pin == "ENA" and a.when and not a.is_setup)
    tests = [(setup, "rise_constraint", 10.0), (setup, "fall_constraint", 10.0),
             (hold, "rise_constraint", -5.0), (hold, "fall_constraint", -5.0)]
    job, infos = gate.gate_job(hdr.project_header("tt"), tests, 20, 20, 0.36, "cell.sp", "", "models")
    assert [i["rule"] for i in infos] == [gate.GATE_ENABLE, gate.GATE_DISABLE, gate.GATE_DISABLE, gate.GATE_ENABLE]
    assert [i["next"] for i in infos] == [1, 0, 1, 0]
    assert "hi_1" in job.measures and "hi_0" not in job.measures and "va_3" in job.measures
    assert {"d_0", "dip_0", "drop_0"} <= set(job.optional)
    assert "VSE SE 0 0" in job.deck


@pytest.fixture(scope="module")
def pulses(iface, planned):
    arcs, _ = planned
    return {a.when: a for a in plan.plan_pulses(CELL, iface, kit.cell_ports(CELL), arcs)}


def test_planned_pulse_states(iface, pulses):
    groups = {t.attr("when") for t in iface.group("pin", "CLK").groups("timing")
              if t.attr("timing_type", "") == "min_pulse_width"}
    assert set(pulses) == groups == {COMBO, NONE}
    combo, none = pulses[COMBO], pulses[NONE]
    assert combo.tables == ("rise_constraint", "fall_constraint") and none.tables == ("fall_constraint",)
    assert combo.record_key == ("CLK", "CLK", "min_pulse_width", COMBO) and combo.out == "GCLK"

    # (ENA, SE) -> (ENA, SE) of the low phase that sets IQ = 1, and IQ = ENA | SE after the pulse
    by_hand = {COMBO: {(0, 1): ((1, 1), 1), (1, 0): ((1, 0), 1), (1, 1): ((1, 1), 1)},
               NONE: {(0, 0): ((1, 0), 0)}}

    def pair(values):
        return values["ENA"], values["SE"]

    # the enabled low pulse runs again from IQ = 0: the low phase before it has ENA = SE = 0
    taken_by_hand = {(0, 1): (0, 0), (1, 0): (0, 0), (1, 1): (0, 0)}
    for when, arc in pulses.items():
        assert {pair(s.side): (pair(s.preset), s.after) for s in arc.states if not s.taken} == by_hand[when]
        taken = {pair(s.side): pair(s.preset) for s in arc.states if s.taken}
        assert taken == (taken_by_hand if when == COMBO else {})
        for s in arc.states:
            assert s.bench is gate.gate_pulse_job
            ref = s.reference_arc()
            if s.after:
                assert ref.when is None and ref.rise_states == ref.fall_states == [s.side]
            else:
                assert ref is None
    assert gate.pulse_rule(combo.states[0], "rise_constraint") is gate.GATE_HIGH_PULSE
    assert gate.pulse_rule(combo.states[0], "fall_constraint") is gate.GATE_LOW_PULSE
    assert gate.pulse_rule(none.states[0], "fall_constraint") is gate.GATE_DISABLED_LOW_PULSE
    from_zero = next(s for s in combo.states if s.taken)
    assert gate.pulse_rule(from_zero, "fall_constraint") is gate.GATE_TAKEN_LOW_PULSE
    assert gate.pulse_rule(from_zero, "rise_constraint") is gate.GATE_HIGH_PULSE
    assert "IQ=0 before" in from_zero.key
    with pytest.raises(pulse.PulseError, match="high pulse"):
        gate.pulse_rule(none.states[0], "rise_constraint")


def _source(job, name):
    line = next(ln for ln in job.deck.splitlines() if ln.startswith(f"V{name} "))
    words = line.split("PWL(")[1].rstrip(")").split()
    return [(float(words[k].rstrip("p")), float(words[k + 1])) for k in range(0, len(words), 2)]


def _crossings(points, level, rising):
    out = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 < level <= v1) if rising else (v0 > level >= v1):
            out.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return out


def test_disabled_pulse_deck_sets_iq_in_an_earlier_phase_and_ends_enabled(pulses):
    head = hdr.project_header("tt")
    job, (info,) = gate.gate_pulse_job(head, [(pulses[NONE].states[0], "fall_constraint", 30.0)], 20.0, 0.36,
                                       "cell.sp", "", "models")
    assert ".ic " not in job.deck.lower() and "uic" not in job.deck.lower()
    assert job.measures == ["vb_w", "bottom_w", "up_w", "vb_0", "bottom_0", "up_0"] and "va_0" in job.optional
    half = head.vdd / 2
    clk, ena = _source(job, "CLK"), _source(job, "ENA")
    t_pulse = float(job.deck.split("test 0:")[1].split("pulse from ")[1].split()[0])
    t_next = info["t_next"] * 1e12
    falls, rises = _crossings(clk, half, False), _crossings(clk, half, True)
    ena_falls, ena_rises = _crossings(ena, half, False), _crossings(ena, half, True)

    # ENA starts asserted, drops while CLK is high before each pulse (the warm-up's and the test's)
    # and is asserted again after it
    assert ena[0][1] == head.vdd and len(ena_falls) == 2 and len(ena_rises) == 2
    assert ena_rises[0] < ena_falls[1]
    assert max(t for t in rises if t < t_pulse) < ena_falls[1] < t_pulse
    low = [t for t in falls if t > t_pulse][0]
    assert [t for t in rises if t > low][0] - low == pytest.approx(30.0, abs=1e-3)
    # the closing cycle: a rising CLK edge with ENA asserted after the window of the test
    assert t_next < ena_rises[1] < rises[-1]


# pass rules on recorded measures

VDD = 0.7
T_FALL, T_NEXT = 1.0e-9, 2.0e-9
REF = 20.0          # ps; the enable limit is 22 ps


def _judge(rule, after, nxt, **measures):
    head = hdr.project_header("tt")
    info = [{"i": 0, "after": after, "next": nxt, "rule": rule, "t_fall": T_FALL, "t_next": T_NEXT}]
    m = {f"{k}_0": v for k, v in measures.items() if v is not None}
    return cs.judge(head, Job("recorded", "* deck", {}, []), {"measures": m}, info, [REF])[0]


def _enabled(**changes):
    m = {"vb": 0.0, "d": 21.9e-12, "dip": 1.02e-9, "drop": 1.03e-9, "va": VDD} | changes
    return _judge(gate.GATE_ENABLE, 1, 1, **m)


def _disabled(**changes):
    m = {"vb": 0.0, "hi": 0.069, "va": VDD} | changes
    return _judge(gate.GATE_DISABLE, 0, 1, **m)


def _judge_pulse(rule, measures, ref=REF):
    head = hdr.project_header("tt")
    info = [{"i": 0, "rule": rule, "t_next": T_NEXT}]
    m = {f"{k}_0": v for k, v in measures.items() if v is not None}
    return cs.judge(head, Job("recorded", "* deck", {}, []), {"measures": m}, info, [ref])[0]


def _high_pulse(**changes):
    return _judge_pulse(gate.GATE_HIGH_PULSE, {"vb": 0.0, "top": VDD, "d": 21.9e-12, "va": 0.0} | changes)


def _low_pulse(**changes):
    return _judge_pulse(gate.GATE_LOW_PULSE, {"vb": VDD, "bottom": 0.0, "d": 21.9e-12, "va": VDD} | changes)


def _taken_low_pulse(**changes):
    return _judge_pulse(gate.GATE_TAKEN_LOW_PULSE, {"vb": 0.0, "d": 21.9e-12, "va": VDD} | changes)


def test_low_pulse_from_iq_zero_rule_limits():
    assert _taken_low_pulse() is True
    assert _taken_low_pulse(d=22.1e-12) is False
    assert _taken_low_pulse(d=None) is False               # GCLK never rose after the pulse
    assert _taken_low_pulse(va=0.629) is False
    assert _taken_low_pulse(va=0.631) is True
    with pytest.raises(SpiceError, match="earlier phase"):
        _taken_low_pulse(vb=0.3)


def _disabled_low_pulse(**changes):
    return _judge_pulse(gate.GATE_DISABLED_LOW_PULSE, {"vb": VDD, "bottom": 0.0, "up": 2.5e-9} | changes)


def _old_rule(before, after, **measures):
    """The flip-flop pulse rule, which judges GCLK only at the pulse start and after the pulse."""
    m = {f"{k}_0": v for k, v in measures.items()}
    info = {"i": 0, "before": before, "after": after}
    return cs.flip_flop_check(hdr.project_header("tt"), Job("recorded", "* deck", {}, []), m, info, REF)


def test_enable_rule_push_out_limit():
    assert _enabled() is True
    assert _enabled(d=22.1e-12) is False


def test_enable_rule_needs_a_whole_pulse_and_the_next_value():
    assert _enabled(d=None) is False                   # no GCLK edge: the enable was not captured
    assert _enabled(dip=0.99e-9) is False              # GCLK sagged below 90% before CLK fell
    assert _enabled(drop=0.99e-9) is False
    assert _enabled(drop=2.01e-9) is False             # GCLK did not fall with CLK
    assert _enabled(va=0.5) is False


def test_disable_rule_rail_limit():
    assert _disabled() is True
    assert _disabled(hi=0.071) is False
    assert _disabled(va=0.0) is False


@pytest.mark.parametrize("check, missing", [(_enabled, "va"), (_enabled, "vb"), (_disabled, "hi"), (_disabled, "va")])
def test_a_missing_required_measure_is_an_error(check, missing):
    with pytest.raises(SpiceError, match=f"{missing}_0"):
        check(**{missing: None})


def test_gclk_high_at_the_test_edge_is_an_error():
    with pytest.raises(SpiceError, match="at the test edge"):
        _disabled(vb=0.08)


def test_high_pulse_rule_limits():
    assert _high_pulse(top=0.631) is True
    assert _high_pulse(top=0.629) is False
    assert _high_pulse(d=22.1e-12) is False
    assert _high_pulse(d=None) is False
    assert _high_pulse(va=0.071) is False


def test_low_pulse_rule_limits():
    assert _low_pulse(bottom=0.069) is True
    assert _low_pulse(bottom=0.071) is False
    assert _low_pulse(d=22.1e-12) is False
    assert _low_pulse(va=0.629) is False


def test_disabled_low_pulse_rule_limits():
    assert _disabled_low_pulse(bottom=0.069) is True
    assert _disabled_low_pulse(bottom=0.071) is False
    assert _disabled_low_pulse(up=T_NEXT + 1e-12) is True
    assert _disabled_low_pulse(up=T_NEXT - 1e-12) is False


def test_runts_that_the_flip_flop_rule_passes_fail():
    high = {"vb": 0.0, "top": 0.5, "d": 21.0e-12, "va": 0.0}
    assert _old_rule(0, 0, **{k: high[k] for k in ("vb", "d", "va")}) is True
    assert _high_pulse(**high) is False
    low = {"vb": VDD, "bottom": 0.2, "d": 21.0e-12, "va": VDD}
    assert _old_rule(1, 1, **{k: low[k] for k in ("vb", "d", "va")}) is True
    assert _low_pulse(**low) is False
    # GCLK glitches up in the high phase after the pulse and is back at 0 by the sample
    assert _old_rule(1, 0, vb=VDD, d=15.0e-12, va=0.0) is True
    assert _disabled_low_pulse(up=T_FALL + 0.1e-9) is False


@pytest.mark.parametrize("check, missing", [(_high_pulse, "vb"), (_high_pulse, "top"), (_high_pulse, "va"),
                                            (_low_pulse, "bottom"), (_low_pulse, "va"),
                                            (_disabled_low_pulse, "bottom"), (_disabled_low_pulse, "up"),
                                            (_taken_low_pulse, "vb"), (_taken_low_pulse, "va")])
def test_a_missing_pulse_measure_is_an_error(check, missing):
    with pytest.raises(SpiceError, match=f"{missing}_0"):
        check(**{missing: None})


def test_gclk_not_set_before_the_pulse_is_an_error_and_a_missing_reference_too():
    with pytest.raises(SpiceError, match="earlier phase"):
        _low_pulse(vb=0.3)
    with pytest.raises(cs.SearchError, match="reference"):
        _judge_pulse(gate.GATE_HIGH_PULSE, {"vb": 0.0, "top": VDD, "d": 21.9e-12, "va": 0.0}, ref=None)


# written cell

def test_written_icg_group_parses_and_opensta_reads_it(planned, pulses, iface, tmp_path):
    arcs, c_arcs = planned
    head = hdr.project_header("tt")
    grid, loads = [5.0, 20.0, 80.0, 320.0], [0.36, 1.44, 5.76]
    tables = {}
    for a in arcs:
        tables[libwrite.timing_key(a.pin, a.related_pin, a.timing_type, a.when)] = {
            "template": "delay_template_7x7", "index_1": grid, "index_2": loads,
            "tables": {k: [[10 + s / 10 + 3 * c for c in loads] for s in grid] for k in a.tables}}
    for a in c_arcs:
        tables[a.record_key] = {"template": "constraint_template_7x7", "index_1": grid, "index_2": grid,
                                "tables": {k: [[5 + x / 20 - y / 40 for y in grid] for x in grid] for k in a.tables}}
    for a in pulses.values():
        tables[a.record_key] = {"template": a.template, "index_1": grid, "index_2": None,
                                "tables": {k: [[15 + x / 2 for x in grid]] for k in a.tables}}
    caps = {p: {"states": [{"side": {}, "full": [0.7e-15, 0.75e-15], "window": [0.5e-15, 0.55e-15]}]}
            for p in ("CLK", "ENA", "SE")}
    path = tmp_path / "icg.lib"
    cell = libwrite.cell_group(iface, head, tables, caps)
    write(libwrite.library(head, "icg_written", [cell], "written ICGx2"), path)

    cell = parse.read(path).cell(CELL)
    assert cell.attr("clock_gating_integrated_cell") == "latch_posedge_precontrol"
    assert gate.Statetable.of(cell.group("statetable")).rows == gate.Statetable.of(iface.group("statetable")).rows
    assert cell.group("pin", "IQ").attr("direction") == "internal"
    assert cell.group("pin", "IQ").attr("internal_node") == "IQ"
    assert cell.group("pin", "GCLK").attr("state_function") == "CLK & IQ"
    flags = {p.name: [a.name for a in p.children if isinstance(a, Attr) and a.name.startswith("clock_gate_")]
             for p in cell.groups("pin")}
    assert flags == {"IQ": [], "GCLK": ["clock_gate_out_pin"], "CLK": ["clock_gate_clock_pin"],
                     "ENA": ["clock_gate_enable_pin"], "SE": ["clock_gate_test_pin"]}
    assert len(cell.group("pin", "GCLK").groups("timing")) == 3
    widths = {(t.attr("when"), tuple(g.type for g in t.groups())) for t in cell.group("pin", "CLK").groups("timing")}
    assert widths == {(COMBO, ("rise_constraint", "fall_constraint")), (NONE, ("fall_constraint",))}

    run = rt.sta_read(path, "icg.lib")
    assert run.ok and not run.messages, f"{run.error}: {' / '.join(run.lines[-10:])}"


# ngspice: two CLK->GCLK runs, one setup and hold search and two pulse decks with their reference
# (at most eleven runs in all)

def _runner(tmp_path) -> Runner:
    return Runner(tmp_path / "build", workers=2, osdi=str(kit.osdi_path()))


def test_clk_to_gclk_one_point_of_each_timing_type(planned, tmp_path):
    arcs, _ = planned
    head = hdr.project_header("tt")
    runner = _runner(tmp_path)
    netlist, model = kit.cell_netlist(CELL), str(kit.model_path("tt"))
    slew, load = 20.0, 2.88
    none = next(a for a in arcs if a.when == NONE)
    full = next(a for a in arcs if a.timing_type == "combinational")
    fall = arcmod.point_values(head, none, [(slew, load)], runner, plan.NETLIST_NAME, netlist, model)[0]
    job = full.job(head, slew, load, 0, plan.NETLIST_NAME, netlist, model)
    both = full.measure(head, job, runner.run([job])[0])
    assert runner.count == 2
    assert set(fall) == {"cell_fall", "fall_transition"} and all(v > 0 for v in fall.values())
    assert set(both) == set(arcmod.TABLES) and all(v > 0 for v in both.values())

    _, lib = hdr.cell_library("tt", CELL)
    print(f"\nCLK->GCLK at {slew:g} ps, {load:g} fF: ours against the kit")
    for arc, values, state in ((none, fall, "ENA=0 SE=0"), (full, both, "rise ENA=0 SE=1, fall ENA=0 SE=0")):
        key = libwrite.timing_key(arc.pin, arc.related_pin, arc.timing_type, arc.when)
        for kind, v in values.items():
            print(f"  {arc.timing_type} {arc.when or ''} [{state}] {kind}: {v:.2f} ps, "
                  f"kit {gate.kit_point(lib, CELL, key, kind, slew, load):.2f} ps")


def test_enable_setup_and_hold_search_at_one_point(planned, iface, tmp_path):
    arcs, c_arcs = planned
    head = hdr.project_header("tt")
    runner = _runner(tmp_path)
    searcher = cs.Searcher(head, runner, plan.NETLIST_NAME, kit.cell_netlist(CELL), str(kit.model_path("tt")))
    load = plan.bench_load(head, iface, c_arcs[0].edge_arc)
    point = (20.0, 20.0)
    items = [(a, k, point) for a in c_arcs if a.pin == "ENA" and a.when for k in a.tables]
    # seeded at the values this search gave from the wide bracket (the ICGx2 row of
    # signoff/pending), so each is confirmed by simulation in one deck beside its reference run
    seeds = {("setup_rising", "rise_constraint"): 44.55, ("setup_rising", "fall_constraint"): 34.51,
             ("hold_rising", "rise_constraint"): -36.60, ("hold_rising", "fall_constraint"): -25.73}
    values, steps, _, errors = searcher.solve(items, [seeds[(a.timing_type, k)] for a, k, _ in items], load,
                                              half_width=cs.COMMITTED_HALF_WIDTH, at_seed=True)
    assert errors == [None] * 4, errors
    assert runner.count <= 3
    got = {(a.timing_type, k): v for (a, k, _), v in zip(items, values)}
    # one ENA transition cannot be both captured and missed at the same offset
    for kind in ("rise_constraint", "fall_constraint"):
        assert got[("setup_rising", kind)] + got[("hold_rising", kind)] >= -cs.RESOLUTION

    _, lib = hdr.cell_library("tt", CELL)
    print(f"\nENA under !SE at slews {point[0]:g}/{point[1]:g} ps, bench load {load:g} fF: ours against the kit "
          f"({runner.count} ngspice runs, steps {steps})")
    for (a, k, _), v in zip(items, values):
        print(f"  {a.timing_type} {k}: {v:.2f} ps, kit {gate.kit_point(lib, CELL, a.record_key, k, *point):.2f} ps")


def test_a_wide_pulse_passes_and_a_narrow_one_fails_for_each_when(iface, pulses, tmp_path):
    """At a 20 ps clock slew the search put the high pulse at 17.5 ps, the enabled low pulse at
    19.1 ps from IQ = 1 and the disabled low pulse at 22.4 ps; from IQ = 0 the enabled low pulse
    needed about 36 ps."""
    head = hdr.project_header("tt")
    runner = _runner(tmp_path)
    searcher = pulse.PulseSearcher(head, runner, plan.NETLIST_NAME, kit.cell_netlist(CELL), str(kit.model_path("tt")))
    combo, none = pulses[COMBO], pulses[NONE]
    enabled = next(s for s in combo.states if s.side == {"ENA": 1, "SE": 0} and not s.taken)
    from_zero = next(s for s in combo.states if s.side == {"ENA": 1, "SE": 0} and s.taken)
    load = plan.bench_load(head, iface, combo.edge_arc)
    slew, widths = 20.0, [10.0, 40.0]
    items = [(enabled, "rise_constraint", slew), (enabled, "fall_constraint", slew),
             (none.states[0], "fall_constraint", slew), (from_zero, "fall_constraint", slew)]
    rows = searcher.test_rows(items, [widths] * 3 + [[20.0, 60.0]], load)
    assert rows == [[False, True]] * 4
    assert runner.count == 4            # a deck for each state and the enabled state's reference

    _, lib = hdr.cell_library("tt", CELL)
    print(f"\nCLK min_pulse_width at {slew:g} ps, bench load {load:g} fF: {widths[0]:g} ps fails and "
          f"{widths[1]:g} ps passes; the kit's value")
    for state, kind, _ in items:
        arc = state.arc
        print(f"  {arc.when} {kind} [{pulse.state_name(state.side)}]: "
              f"kit {gate.kit_point(lib, CELL, arc.record_key, kind, slew):.2f} ps")
