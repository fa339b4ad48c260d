"""Characterisation: interpolation, grid refinement limits, the slowest side state, Boolean
expressions, the runner's failures and named errors."""

import numpy as np
import pytest

from nudge_lib.char import arcs, grid
from nudge_lib.liberty.table import interp2
from nudge_lib.liberty import expr as logic
from nudge_lib.spice import run


def corner_table():
    """A bilinear table whose corners all differ: z = 1 + 2·s + 10·c + s·c."""
    idx1 = np.array([5.0, 10.0, 20.0, 40.0])
    idx2 = np.array([0.72, 1.44, 2.88])
    z = np.array([[1 + 2 * s + 10 * c + s * c for c in idx2] for s in idx1])
    return idx1, idx2, z


@pytest.mark.parametrize("s,c", [(7.0, 1.0), (30.0, 2.5), (12.5, 0.72), (5.0, 2.0)])
def test_interp2_off_grid_both_axes_and_last_interval(s, c):
    idx1, idx2, z = corner_table()
    # A bilinear function is reproduced exactly by bilinear interpolation inside each cell.
    assert interp2(idx1, idx2, z, s, c) == pytest.approx(1 + 2 * s + 10 * c + s * c, rel=1e-12)


def test_interp2_hand_value():
    idx1, idx2, z = corner_table()
    # s = 30 (last interval, 20..40, u = 0.5), c = 2.5 (last interval, 1.44..2.88, v = 0.7361)
    # corners: z(20,1.44)=84.2, z(40,1.44)=153.0, z(20,2.88)=127.4, z(40,2.88)=225.0
    u, v = 0.5, (2.5 - 1.44) / 1.44
    hand = (1 - u) * (1 - v) * 84.2 + u * (1 - v) * 153.0 + (1 - u) * v * 127.4 + u * v * 225.0
    assert interp2(idx1, idx2, z, 30.0, 2.5) == pytest.approx(hand, rel=1e-12)
    assert hand == pytest.approx(1 + 60 + 25 + 75, rel=1e-12)


def test_interp2_extrapolates_linearly():
    idx1, idx2, z = corner_table()
    assert interp2(idx1, idx2, z, 50.0, 2.88) == pytest.approx(1 + 100 + 28.8 + 144, rel=1e-12)


def test_miss_bound_is_the_larger_of_2pct_and_1ps():
    assert grid.miss(101.9, 100.0) < 0          # 1.9 ps inside 2 ps (2%)
    assert grid.miss(102.1, 100.0) > 0          # just past 2%
    assert grid.miss(10.9, 10.0) < 0            # 0.9 ps inside 1 ps
    assert grid.miss(11.1, 10.0) > 0            # just past 1 ps


def test_refine_splits_failing_intervals_and_counts():
    idx1, idx2 = [5.0, 10.0, 20.0], [1.0, 2.0, 4.0]
    checks = grid.check_points(idx1, idx2)
    misses = [1.0 if (c.axis == 1 and c.i == 1) else -1.0 for c in checks]
    n1, n2, splits = grid.refine_step(idx1, idx2, checks, misses, (0, 0))
    assert n1 == [5.0, 10.0, 15.0, 20.0] and n2 == idx2 and splits == (1, 0)


def test_refine_limit_three_splits_per_axis():
    idx1, idx2 = [5.0, 10.0, 20.0], [1.0, 2.0, 4.0]
    checks = grid.check_points(idx1, idx2)
    misses = [1.0 if (c.axis == 1 and c.i == 1) else -1.0 for c in checks]
    assert grid.refine_step(idx1, idx2, checks, misses, (2, 0))[2] == (3, 0)   # the third: allowed
    with pytest.raises(grid.SplitLimit):
        grid.refine_step(idx1, idx2, checks, misses, (3, 0))                    # a fourth: not


@pytest.mark.parametrize("order", [0, 1])
def test_slowest_side_state_in_both_orders(order):
    a = {"cell_fall": 50.0, "fall_transition": 20.0, "cell_rise": 40.0, "rise_transition": 30.0}
    b = {"cell_fall": 55.0, "fall_transition": 18.0, "cell_rise": 39.0, "rise_transition": 35.0}
    states = [a, b] if order == 0 else [b, a]
    worst = arcs.slowest(states)
    assert worst["cell_fall"] == 55.0 and worst["fall_transition"] == 18.0   # b's delay and its slew
    assert worst["cell_rise"] == 40.0 and worst["rise_transition"] == 30.0   # a's delay and its slew


def test_slowest_of_nothing_is_an_error():
    with pytest.raises(ValueError):
        arcs.slowest([])


@pytest.mark.parametrize("expr,values,want", [
    ("A B", {"A": 1, "B": 0}, 0), ("A B", {"A": 1, "B": 1}, 1), ("!D", {"D": 1}, 0),
    ("(A+B)'", {"A": 0, "B": 0}, 1), ("A^B", {"A": 1, "B": 1}, 0), ("A | B & C", {"A": 0, "B": 1, "C": 0}, 0),
])
def test_boolean_expressions(expr, values, want):
    assert logic.evaluate(expr, values) == want


def test_garbled_expression_is_an_error():
    with pytest.raises(logic.ExpressionError):
        logic.evaluate("(A * B", {"A": 1, "B": 1})


def test_missing_tool_is_a_named_error(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(run.ToolError, match="ngspice"):
        run.Runner(tmp_path / "build")


def test_failed_run_is_an_error_with_deck_and_log(tmp_path):
    runner = run.Runner(tmp_path / "build", workers=1)
    deck = "* broken deck\nV1 a 0 1\nR1 a 0 1k\n.tran 1p 10p\n.meas tran vmax MAX v(a)\n.end\n"
    with pytest.raises(run.SpiceError) as e:
        runner.run([run.Job("missing measure", deck, {}, ["vmax", "no_such_measure"])])
    assert "no_such_measure" in str(e.value) and "broken deck" in e.value.deck
    assert runner.count == 1


def test_store_key_covers_included_files(tmp_path):
    runner = run.Runner(tmp_path / "build", workers=1)
    deck = "* k\n.include cell.sp\n.end\n"
    a = runner.key(run.Job("a", deck, {"cell.sp": "R1 a 0 1k\n"}))
    b = runner.key(run.Job("b", deck, {"cell.sp": "R1 a 0 2k\n"}))
    assert a != b


def test_pool_size_follows_the_cores_the_process_may_use(monkeypatch, tmp_path):
    monkeypatch.setattr(run.os, "sched_getaffinity", lambda pid: {6, 7})
    assert run.usable_cores() == 2
    assert run.Runner(tmp_path / "build").workers == 2
    assert run.Runner(tmp_path / "build", workers=3).workers == 3


def test_runs_from_several_threads_share_one_pool(monkeypatch, tmp_path):
    """Two threads calling run() at once never have more ngspice processes than the pool."""
    import threading
    import time
    from concurrent.futures import ThreadPoolExecutor

    runner = run.Runner(tmp_path / "build", workers=2)
    lock, live, most = threading.Lock(), [0], [0]

    class Fake:
        returncode = 0

        def __init__(self, *args, **kwargs):
            self.pid = -1

        def communicate(self):
            with lock:
                live[0] += 1
                most[0] = max(most[0], live[0])
            time.sleep(0.05)
            with lock:
                live[0] -= 1
            return "", ""

    monkeypatch.setattr(run.subprocess, "Popen", Fake)
    batches = [[run.Job(f"j{t}{k}", f"* deck {t} {k}\n.end\n") for k in range(6)] for t in range(2)]
    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(runner.run, batches))
    assert sum(len(r) for r in results) == 12 and runner.count == 12
    assert most[0] == 2


def _pin_record(*states):
    """A capacitance record: each state (side, window rise, window fall, full rise, full fall), fF."""
    return {"states": [{"side": side, "window": [wr * 1e-15, wf * 1e-15], "full": [fr * 1e-15, ff * 1e-15],
                        "delay": [10e-12, 9e-12]} for side, wr, wf, fr, ff in states]}


def test_written_capacitance_in_the_header_unit():
    """A window rise of 0.5 fF and fall of 0.6 fF against a 1 fF capacitive_load_unit: rise 0.5,
    fall 0.6, the larger as capacitance, and each range from the one state."""
    from nudge_lib import header as hdr
    from nudge_lib.char import libwrite
    head = hdr.project_header("tt")
    assert head.cap_unit == 1e-15
    group = libwrite.cell_group(hdr.cell_interface("tt", "INVx1_ASAP7_75t_R"), head, {},
                                {"A": _pin_record(({}, 0.5, 0.6, 0.7, 0.7))})
    pin = group.group("pin", "A")
    assert float(pin.attr("rise_capacitance")) == 0.5
    assert float(pin.attr("fall_capacitance")) == 0.6
    assert float(pin.attr("capacitance")) == 0.6
    assert pin.complex("rise_capacitance_range").numbers() == [0.5, 0.5]
    assert pin.complex("fall_capacitance_range").numbers() == [0.6, 0.6]


@pytest.mark.parametrize("order", [1, -1])
def test_side_state_walk_writes_the_largest_and_the_range(order):
    """B of a NAND2 in two side states: A = 1 takes more charge on rise, A = 0 on fall; each edge
    writes its own largest, whichever state comes first."""
    from nudge_lib.char import caps
    states = [({"A": 0}, 0.31, 0.35, 0.29, 0.30), ({"A": 1}, 0.32, 0.24, 0.51, 0.52)][::order]
    cap = caps.written(_pin_record(*states))
    assert (cap.rise, cap.fall) == pytest.approx((0.32e-15, 0.35e-15), abs=1e-27)
    assert cap.rise_range == pytest.approx((0.31e-15, 0.32e-15), abs=1e-27)
    assert cap.fall_range == pytest.approx((0.24e-15, 0.35e-15), abs=1e-27)
    assert cap.rise_state == {"A": 1} and cap.fall_state == {"A": 0}
    full = caps.written(_pin_record(*states), "full")
    assert (full.rise, full.fall) == pytest.approx((0.51e-15, 0.52e-15), abs=1e-27)


@pytest.mark.parametrize("record", [{}, {"states": []}, {"states": [{"side": {}, "window": [1e-16]}]},
                                    {"states": [{"side": {}, "window": ["x", 1e-16]}]},
                                    {"states": [{"side": {}, "window": [0.0, 1e-16]}]}])
def test_a_missing_or_garbled_capacitance_record_fails(record):
    from nudge_lib.char import caps
    with pytest.raises(caps.CapError):
        caps.written(record)
    with pytest.raises(caps.CapError):
        caps.written({"states": [{"side": {}, "window": [1e-16, 1e-16]}]}, "half")


def _cap_measures(**change):
    """Recorded charges of one pin, by hand: the ideal source gives 0.35 fC each way (0.5 fF over
    0.7 V); the driver's rise window runs from 1000 to 1010 ps while the pin goes from -0.01 V to
    0.35 V with 0.162 fC (0.45 fF), its fall window from 1400 to 1409 ps, 0.71 V to 0.35 V with
    -0.144 fC (0.4 fF)."""
    m = {"q_rise": -0.35e-15, "q_fall": 0.35e-15,
         "t_rise_from": 1000e-12, "t_rise_to": 1010e-12, "v_rise_from": -0.01, "v_rise_to": 0.35,
         "q_window_rise": 0.162e-15,
         "t_fall_from": 1400e-12, "t_fall_to": 1409e-12, "v_fall_from": 0.71, "v_fall_to": 0.35,
         "q_window_fall": -0.144e-15}
    m.update(change)
    return {"name": "X/A capacitance", "measures": m}


def test_capacitance_from_recorded_charges_by_hand():
    from nudge_lib import header as hdr
    from nudge_lib.char import caps
    values = caps.cap_values(hdr.project_header("tt"), _cap_measures())
    assert values["full"] == pytest.approx((0.5e-15, 0.5e-15), abs=1e-24)
    assert values["window"] == pytest.approx((0.45e-15, 0.4e-15), abs=1e-24)
    assert values["delay"] == pytest.approx((10e-12, 9e-12), abs=1e-18)


@pytest.mark.parametrize("change", [{"t_rise_to": 990e-12}, {"v_fall_to": 0.705}, {"q_window_rise": -0.162e-15},
                                    {"q_fall": -0.35e-15}])
def test_a_garbled_capacitance_measure_fails(change):
    """A window that ends before it starts, one with no voltage change, or a charge of the wrong
    sign on either basis."""
    from nudge_lib import header as hdr
    from nudge_lib.char import caps
    with pytest.raises(caps.CapError):
        caps.cap_values(hdr.project_header("tt"), _cap_measures(**change))


def test_capacitance_deck_times_the_window_at_the_delay_thresholds():
    """The rise window opens where the driver's input falls through 50% of VDD and closes where
    the pin rises through 50%; the fall window the other way round."""
    from nudge_lib import header as hdr
    from nudge_lib import kit
    from nudge_lib.char import caps
    head = hdr.project_header("tt")
    cell = "NAND2xp5_ASAP7_75t_R"
    job = caps.cap_job(head, cell, kit.cell_ports(cell), "B", ["A", "B"], {"A": 1}, None, "cell.sp", "",
                       "models")
    deck = job.deck
    assert "meas tran t_rise_from WHEN v(driver_in)=0.35 FALL=1" in deck
    assert "meas tran t_rise_to WHEN v(pin_window)=0.35 RISE=1" in deck
    assert "meas tran t_fall_from WHEN v(driver_in)=0.35 RISE=1" in deck
    assert "meas tran t_fall_to WHEN v(pin_window)=0.35 FALL=1" in deck
    assert "q_window_rise INTEG i(VPROBE) FROM=$&t_rise_from TO=$&t_rise_to" in deck
    assert "VA A 0 0.7" in deck and "X2 VSS VDD A pin_window Y_window NAND2xp5_ASAP7_75t_R" in deck
    assert caps.DRIVER_NETLIST in job.files


def test_side_states_cover_every_combination_of_the_other_inputs():
    from nudge_lib.char import caps
    states = caps.side_states("SI", ["CLK", "SE", "D", "SI"])
    assert len(states) == 8 and len({tuple(sorted(s.items())) for s in states}) == 8
    assert all(set(s) == {"CLK", "SE", "D"} for s in states)
    assert caps.side_states("A", ["A"]) == [{}]


@pytest.mark.parametrize("lumped, misses", [(10.1009, 1), (10.099, 0), (9.899, 1), (9.901, 0)])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_delay_matched_run_just_past_one_percent(edge, lumped, misses):
    from nudge_lib.char import caps
    cap = caps.PinCap(0.4e-15, 0.4e-15, (0.4e-15, 0.4e-15), (0.4e-15, 0.4e-15), {}, {}, (10e-12, 10e-12))
    m = {"delay_rise": 10e-12, "delay_fall": 10e-12}
    m[f"delay_{edge}"] = lumped * 1e-12
    found = caps.match_misses(cap, {"measures": m})
    assert len(found) == misses and all(f.startswith(edge) for f in found)


def test_delay_matched_run_without_delays_fails():
    from nudge_lib.char import caps
    cap = caps.PinCap(0.4e-15, 0.4e-15, (0.4e-15, 0.4e-15), (0.4e-15, 0.4e-15), {}, {})
    with pytest.raises(caps.CapError):
        caps.match_misses(cap, {"measures": {"delay_rise": 1e-11, "delay_fall": 1e-11}})


@pytest.mark.parametrize("cell", ["DFFHQNx1_ASAP7_75t_R", "DHLx2_ASAP7_75t_R"])
def test_rise_and_fall_capacitance_of_a_data_pin_agree(cell, tmp_path):
    """D of a flip-flop or latch with its clock held has no state dependence: its full-swing rise
    and fall capacitance agree within 0.5% (one ngspice run). Measured on the first rise after the
    DC operating point, rise came out 2.3% above fall."""
    from nudge_lib import header as hdr
    from nudge_lib import kit
    from nudge_lib.char import caps
    head = hdr.project_header("tt")
    iface = hdr.cell_interface("tt", cell)
    ports = kit.cell_ports(cell)
    inputs = [p.name for p in iface.groups("pin") if p.attr("direction") == "input"]
    job = caps.cap_job(head, cell, ports, "D", inputs, {"CLK": 0},
                       iface.group("pin", "D").attr("driver_waveform_rise", None),
                       "cell.sp", kit.cell_netlist(cell), str(kit.model_path("tt")))
    (result,) = run.Runner(tmp_path / "build", osdi=str(kit.osdi_path())).run([job])
    rise, fall = caps.cap_values(head, result)["full"]
    assert 0.3e-15 < fall < 1e-15
    assert abs(rise - fall) <= 0.005 * fall, (rise, fall)


def test_window_capacitance_gives_the_driver_its_delay(tmp_path):
    """INVx1 A and DFFHQNx1 CLK: the window charge, as a lumped load, gives the INVx1 driver the
    same delay as the pin itself within 1% (a second simulation, two runs a pin); the window is
    0.66 to 0.75 of the full-swing charge there."""
    from nudge_lib import header as hdr
    from nudge_lib import kit
    from nudge_lib.char import caps
    head = hdr.project_header("tt")
    runner = run.Runner(tmp_path / "build", osdi=str(kit.osdi_path()))
    for cell, pin, side in (("INVx1_ASAP7_75t_R", "A", {}), ("DFFHQNx1_ASAP7_75t_R", "CLK", {"D": 1})):
        job = caps.cap_job(head, cell, kit.cell_ports(cell), pin, [pin, *side], side, None, "cell.sp",
                           kit.cell_netlist(cell), str(kit.model_path("tt")))
        record = caps.pin_record([side], runner.run([job]), head)
        cap = caps.written(record)
        full = caps.written(record, "full")
        assert 0.66 < cap.rise / full.rise < 0.75 and 0.66 < cap.fall / full.fall < 0.75
        (matched,) = runner.run([caps.match_job(head, cell, pin, cap, str(kit.model_path("tt")))])
        assert caps.match_misses(cap, matched) == []
        assert caps.match_misses(cap, matched, pct=0.2) == []


LOAD_FLOOR_LIB = """library (t) {
  lu_table_template (d) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10");
    index_2 ("0.18, 0.72");
  }
  cell (X) {
    pin (A) {
      direction : input;
      capacitance : %s;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_fall (d) {
          values ("1, 2", "3, 4");
        }
      }
    }
  }
}
"""


@pytest.mark.parametrize("cap, fails", [("0.18", False), ("0.1799", True), ("0.5", False)])
def test_input_capacitance_at_or_above_the_first_load(cap, fails):
    from nudge_lib import build
    from nudge_lib.liberty.parse import parse_text
    assert bool(build.load_floor_fails(parse_text(LOAD_FLOOR_LIB % cap))) is fails


def test_first_load_at_the_floor_where_the_kit_starts_above_it():
    from nudge_lib import header as hdr
    from nudge_lib import kit
    from nudge_lib.char import plan
    head = hdr.project_header("tt")
    # NAND2xp5's own table starts at 0.36 fF and keeps it, INVx1's template starts at 0.72 fF
    for cell, first in (("INVx1_ASAP7_75t_R", [0.18, 0.72]), ("NAND2xp5_ASAP7_75t_R", [0.18, 0.36])):
        iface = hdr.cell_interface("tt", cell)
        arc = plan.plan_arcs(cell, iface, kit.cell_ports(cell))[0]
        _, loads = plan._template_index(head, iface, arc)
        assert loads[:2] == first and len(loads) == 8


def test_one_dimensional_table_is_written_as_one_row():
    from nudge_lib.char import libwrite
    from nudge_lib.liberty.model import Library
    from nudge_lib.liberty.parse import parse_text
    from nudge_lib.liberty.table import Table
    from nudge_lib.liberty.write import dumps
    g = libwrite.table_group("rise_constraint", "mpw_constraint_template_7x7", [5, 10, 20], None,
                             [[19.36, 20.47, 25.14]])
    assert g.complex("index_2", None) is None
    lib = Library("library", ["t"])
    lib.children.append(g)
    text = dumps(lib)
    assert text.count('"19.36, 20.47, 25.14"') == 1 and "index_2" not in text
    t = Table.of(parse_text(text).groups("rise_constraint")[0])
    assert t.index_2 is None and t.values.ravel().tolist() == [19.36, 20.47, 25.14]


def test_bench_load_is_the_first_written_load():
    # DFFHQNx3's kit table starts at 1.44 fF, so the floor of 0.18 fF goes first and is the bench load
    from nudge_lib import header as hdr
    from nudge_lib import kit
    from nudge_lib.char import plan
    head = hdr.project_header("tt")
    for cell in ("DFFHQNx1_ASAP7_75t_R", "DFFHQNx3_ASAP7_75t_R"):
        iface = hdr.cell_interface("tt", cell)
        edge = plan.plan_arcs(cell, iface, kit.cell_ports(cell))[0]
        assert plan.kit_index(head, iface, edge)[1][0] == (0.72 if cell.endswith("x1_ASAP7_75t_R") else 1.44)
        assert plan.bench_load(head, iface, edge) == 0.18


RETRIED_OP = """Warning: singular matrix:  check node x2.n_clk_3

Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
q_rise = -3.2e-16
"""


@pytest.mark.parametrize("log, fails", [
    (RETRIED_OP, False),
    (RETRIED_OP.replace("dynamic gmin stepping\n", "source stepping\n").replace(
        "Dynamic gmin stepping completed", "Source stepping completed"), False),
    (RETRIED_OP.replace("Note: Dynamic gmin stepping completed", "Warning: Dynamic gmin stepping failed"), True),
    (RETRIED_OP.replace("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n", ""), True),
    ("doAnalyses: TRAN: singular matrix: check node x1.a\nNote: Starting dynamic gmin stepping\n", True),
    ("Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node n.xstage6.nm3#t\n\n"
     "Note: Dynamic gmin stepping completed\n", False),
    ("Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node n.x.nm3#t\n"
     "Warning: Dynamic gmin stepping failed\n", True),
    ("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
     "Warning: singular matrix:  check node x1.a\n", True),
])
def test_a_singular_matrix_passes_only_where_stepping_found_the_operating_point(log, fails):
    assert bool(run.failed_lines(log)) is fails
