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


def test_written_capacitance_in_the_header_unit():
    """caps of 0.5 and 0.6 fF against a 1 fF capacitive_load_unit: rise 0.5, fall 0.6, the larger
    as capacitance."""
    from nudge_lib import header as hdr
    from nudge_lib.char import libwrite
    head = hdr.project_header("tt")
    assert head.cap_unit == 1e-15
    group = libwrite.cell_group(hdr.cell_interface("tt", "INVx1_ASAP7_75t_R"), head, {}, {"A": (0.5e-15, 0.6e-15)})
    pin = group.group("pin", "A")
    assert float(pin.attr("rise_capacitance")) == 0.5
    assert float(pin.attr("fall_capacitance")) == 0.6
    assert float(pin.attr("capacitance")) == 0.6


def test_capacitance_from_the_pin_charge_by_hand():
    # the source charges the pin by 0.35 fC on the rising edge (its current negative) and takes
    # 0.35 fC back on the falling edge; over 0.7 V that is 0.5 fF each
    from nudge_lib import header as hdr
    from nudge_lib.char import caps
    rise, fall = caps.cap_values(hdr.project_header("tt"), {"measures": {"q_rise": -0.35e-15, "q_fall": 0.35e-15}})
    assert abs(rise - 0.5e-15) < 1e-24
    assert abs(fall - 0.5e-15) < 1e-24


@pytest.mark.parametrize("cell", ["DFFHQNx1_ASAP7_75t_R", "DHLx2_ASAP7_75t_R"])
def test_rise_and_fall_capacitance_of_a_data_pin_agree(cell, tmp_path):
    """D of a flip-flop or latch with its clock held has no state dependence: its rise and fall
    capacitance agree within 0.5% (one ngspice run). Measured on the first rise after the DC
    operating point, rise came out 2.3% above fall."""
    from nudge_lib import header as hdr
    from nudge_lib import kit
    from nudge_lib.char import caps, plan
    head = hdr.project_header("tt")
    iface = hdr.cell_interface("tt", cell)
    ports = kit.cell_ports(cell)
    inputs = [p.name for p in iface.groups("pin") if p.attr("direction") == "input"]
    side = plan.cap_side_state(plan.plan_arcs(cell, iface, ports), "D")
    job = caps.cap_job(head, cell, ports, "D", inputs, side, iface.group("pin", "D").attr("driver_waveform_rise", None),
                       "cell.sp", kit.cell_netlist(cell), str(kit.model_path("tt")))
    (result,) = run.Runner(tmp_path / "build", osdi=str(kit.osdi_path())).run([job])
    rise, fall = caps.cap_values(head, result)
    assert 0.3e-15 < fall < 1e-15
    assert abs(rise - fall) <= 0.005 * fall, (rise, fall)


LOAD_FLOOR_LIB = """library (t) {
  lu_table_template (d) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10");
    index_2 ("0.36, 0.72");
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


@pytest.mark.parametrize("cap, fails", [("0.36", False), ("0.3599", True), ("0.5", False)])
def test_input_capacitance_at_or_above_the_first_load(cap, fails):
    from nudge_lib import build
    from nudge_lib.liberty.parse import parse_text
    assert bool(build.load_floor_fails(parse_text(LOAD_FLOOR_LIB % cap))) is fails


def test_first_load_at_the_floor_where_the_kit_starts_above_it():
    from nudge_lib import header as hdr
    from nudge_lib import kit
    from nudge_lib.char import plan
    head = hdr.project_header("tt")
    for cell, first in (("INVx1_ASAP7_75t_R", [0.36, 0.72]), ("NAND2xp5_ASAP7_75t_R", [0.36, 0.72])):
        iface = hdr.cell_interface("tt", cell)
        arc = plan.plan_arcs(cell, iface, kit.cell_ports(cell))[0]
        _, loads = plan._template_index(head, iface, arc)
        assert loads[:2] == first and len(loads) == (8 if cell.startswith("INV") else 7)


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
    # DFFHQNx3's kit table starts at 1.44 fF, so the floor of 0.36 fF goes first and is the bench load
    from nudge_lib import header as hdr
    from nudge_lib import kit
    from nudge_lib.char import plan
    head = hdr.project_header("tt")
    for cell in ("DFFHQNx1_ASAP7_75t_R", "DFFHQNx3_ASAP7_75t_R"):
        iface = hdr.cell_interface("tt", cell)
        edge = plan.plan_arcs(cell, iface, kit.cell_ports(cell))[0]
        assert plan.kit_index(head, iface, edge)[1][0] == (0.72 if cell.endswith("x1_ASAP7_75t_R") else 1.44)
        assert plan.bench_load(head, iface, edge) == 0.36
