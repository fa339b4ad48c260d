from dataclasses import replace
from pathlib import Path

import pytest

from nudge_lib import build, kit
from nudge_lib.header import project_header
from nudge_lib.liberty.parse import read
from nudge_lib.liberty.table import Table
from nudge_lib.macro import playback
from nudge_lib.macro.playback import Clock, Netlist, PathError, Point, TimingPath
from nudge_lib.map import PERIOD_PS, map_design

REPO = Path(__file__).resolve().parents[1]
CI_LIB = REPO / "libs" / "tt" / "fresh" / "nudge_ci_tt.lib"
ONE_STAGE = REPO / "tests" / "cases" / "paths" / "one_stage.v"
DFF = "DFFHQNx1_ASAP7_75t_R"
INV = "INVx1_ASAP7_75t_R"
FLOP = "rising edge-triggered flip-flop clocked by clk"
LATCH = "positive level-sensitive latch clocked by clk"
MATCH = 0.02

REPORT = """\
Startpoint: _34_ (rising edge-triggered flip-flop clocked by clk)
Endpoint: _34_ (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: max

Fanout       Cap      Slew     Delay      Time   Description
-------------------------------------------------------------------------------------
                   20.0000    0.0000    0.0000   clock clk (rise edge)
                              0.0000    0.0000   clock network delay (ideal)
                   20.0000    0.0000    0.0000 ^ _34_/CLK (DFFHQNx1_ASAP7_75t_R)
     1    0.6148   18.5861   53.0284   53.0284 v _34_/QN (DFFHQNx1_ASAP7_75t_R)
                                                 _01_ (net)
                   18.5861    0.0000   53.0284 v _17_/A (INVx1_ASAP7_75t_R)
     2    0.4799   10.3583   10.1607   63.1890 ^ _17_/Y (INVx1_ASAP7_75t_R)
                                                 q[0] (net)
                   10.3583    0.0000   63.1890 ^ _34_/D (DFFHQNx1_ASAP7_75t_R)
                                       63.1890   data arrival time

                   20.0000 1000.0000 1000.0000   clock clk (rise edge)
                              0.0000 1000.0000   clock network delay (ideal)
                              0.0000 1000.0000   clock reconvergence pessimism
                                     1000.0000 ^ _34_/CLK (DFFHQNx1_ASAP7_75t_R)
                             -7.9706  992.0294   library setup time
                                      992.0294   data required time
-------------------------------------------------------------------------------------
                                      992.0294   data required time
                                      -63.1890   data arrival time
-------------------------------------------------------------------------------------
                                      928.8404   slack (MET)
"""


def _path(start: str, end: str, slack: float, kind: str = FLOP) -> TimingPath:
    points = (Point(f"{start}/CLK", DFF, "rise", 0.0, 0.0, 20.0),
              Point(f"{start}/QN", DFF, "fall", 50.0, 50.0, 18.0, 0.6, 1, f"{start}_q"),
              Point(f"{end}/D", DFF, "fall", 50.0, 0.0, 18.0))
    return TimingPath(start, kind, end, kind, points, 50.0, 50.0 + slack, slack)


# choice

def test_the_two_worst_of_three_are_chosen_in_either_order():
    paths = [_path("a", "x", 5.0), _path("b", "y", 3.0), _path("c", "z", 4.0)]
    for order in (paths, paths[::-1]):
        chosen = playback.choose(order, "clk", {"a", "b", "c", "x", "y", "z"})
        assert [p.end for p in chosen] == ["y", "z"]


def test_latch_and_gated_clock_paths_are_never_chosen():
    latch = replace(_path("l", "x", -9.0), start_kind=LATCH)
    gated = _path("g", "y", -8.0)
    flops = [_path("a", "z", 5.0), _path("b", "w", 6.0)]
    chosen = playback.choose([latch, gated] + flops, "clk", {"l", "a", "b", "x", "y", "z", "w"})
    assert [p.start for p in chosen] == ["a", "b"]
    with pytest.raises(PathError, match="1 paths between flip-flops"):
        playback.choose([latch, gated, flops[0]], "clk", {"l", "a", "x", "y", "z", "w"})


def test_a_report_parses_and_a_stray_line_is_an_error():
    (path,) = playback.parse_paths(REPORT, "test")
    assert (path.arrival, path.slack) == (63.189, 928.8404)
    assert [s.arc for s in path.stages()] == ["CLK ^ -> QN v", "A v -> Y ^"]
    assert path.stages()[1].output.net == "q[0]"
    stray = REPORT.replace("   clock network delay (ideal)\n", "   clock network delay (estimated)\n", 1)
    with pytest.raises(PathError, match="does not parse.*estimated"):
        playback.parse_paths(stray, "test")


# decks

def _one_stage(launch_edge: str = "fall") -> tuple[TimingPath, Netlist]:
    inverted = "rise" if launch_edge == "fall" else "fall"
    points = (Point("first_reg/CLK", DFF, "rise", 0.0, 0.0, 20.0),
              Point("first_reg/QN", DFF, launch_edge, 53.0, 53.0, 18.6, 0.61, 1, "first_qn"),
              Point("inverter/A", INV, launch_edge, 53.0, 0.0, 18.6),
              Point("inverter/Y", INV, inverted, 63.0, 10.0, 10.4, 0.55, 1, "first"),
              Point("second_reg/D", DFF, inverted, 63.0, 0.0, 10.4))
    path = TimingPath("first_reg", FLOP, "second_reg", FLOP, points, 63.0, 992.0, 929.0)
    netlist = Netlist(cells={"first_reg": DFF, "inverter": INV, "second_reg": DFF},
                      pins={"first_reg": {"CLK": "clk", "D": "d", "QN": "first_qn"},
                            "inverter": {"A": "first_qn", "Y": "first"},
                            "second_reg": {"CLK": "clk", "D": "first", "QN": "second_qn"}},
                      directions={("first_reg", "CLK"): "input", ("first_reg", "D"): "input",
                                  ("first_reg", "QN"): "output", ("inverter", "A"): "input",
                                  ("inverter", "Y"): "output", ("second_reg", "CLK"): "input",
                                  ("second_reg", "D"): "input", ("second_reg", "QN"): "output"},
                      ports={"clk": "input", "d": "input", "q": "output"})
    return path, netlist


def _job(path, netlist, clock=Clock(PERIOD_PS)):
    return playback.playback_job(path, "fresh", netlist, read(CI_LIB), project_header("tt"),
                                 {c: kit.cell_netlist(c) for c in (DFF, INV)},
                                 str(kit.model_path("tt")), clock)


def test_two_subcircuits_of_one_name_are_an_error():
    inverter = kit.cell_netlist(INV)
    part = next(line for line in inverter.splitlines() if line.startswith(".subckt PM_")).split()[1]
    copy = inverter.replace(f".subckt {INV} ", ".subckt copy ").replace("\n.ends", "\nR99 VDD VSS 1e9\n.ends", 1)
    with pytest.raises(PathError, match=f"subcircuit {part} of copy differs"):
        playback._subcircuits({INV: inverter, "copy": copy})


def test_a_missing_measure_names_the_path():
    path, netlist = _one_stage()
    job = _job(path, netlist)
    measures = {name.lower(): 1e-11 for name in job.job.measures if name != "arrival"}
    with pytest.raises(PathError, match=r"path first_reg/CLK \^ .* at fresh: no result for .meas arrival"):
        playback.played(job, {"measures": measures})


def test_a_capture_that_never_happens_names_the_path(tmp_path):
    path, netlist = _one_stage()
    # the clock stops after the launch edge
    job = _job(path, netlist, Clock(PERIOD_PS, edges=playback.LAUNCH_EDGE + 1))
    (result,) = build.runner(tmp_path / "build", 1).run([job.job])
    with pytest.raises(PathError, match=r"path first_reg/CLK \^ .* at fresh: the capture never happens"):
        playback.played(job, result)


def _table(lib, cell: str, pin: str, related: str, kind: str) -> Table:
    (timing,) = [t for t in lib.cell(cell).group("pin", pin).groups("timing")
                 if t.attr("related_pin") == related]
    return Table.of(timing.group(kind), lib)


@pytest.fixture(scope="module")
def one_stage(tmp_path_factory):
    """The one-stage path played back once: its stages, the measured figures and the library."""
    tmp_path = tmp_path_factory.mktemp("one_stage")
    lib = read(CI_LIB)
    mapped = map_design([CI_LIB], ONE_STAGE, "one_stage", tmp_path / "map")
    timing = playback.sta_paths(CI_LIB, lib, mapped.netlist, "one_stage", "clk", tmp_path / "sta")
    direct = playback.directly_clocked(timing.netlist, lib, "clk")
    (path,) = playback.choose(timing.paths, "clk", direct, count=1)
    launch, inverter = path.stages()
    assert (launch.cell, inverter.cell) == (DFF, INV)

    job = playback.playback_job(path, "fresh", timing.netlist, lib, project_header("tt"),
                                {c: kit.cell_netlist(c) for c in (DFF, INV)},
                                str(kit.model_path("tt")), Clock(PERIOD_PS))
    (result,) = build.runner(tmp_path / "build", 1).run([job.job])
    return lib, (launch, inverter), playback.played(job, result)


def _stage_miss(lib, stage, cell, pin, related, slew, delay) -> str | None:
    """The stage against its table at the slew ngspice measured into it and OpenSTA's load."""
    expected = _table(lib, cell, pin, related, f"cell_{stage.output.edge}").interp(slew, stage.output.cap)
    if abs(delay - expected) <= MATCH * expected:
        return None
    return (f"{stage.arc}: ngspice {delay:.3f} ps, table {expected:.3f} ps at {slew:.3f} ps "
            f"and {stage.output.cap:.4f} fF ({100 * (delay - expected) / expected:+.2f}%)")


def test_one_stage_playback_gives_the_launching_table_value(one_stage):
    """CLK->QN, driven by the ideal clock with the library's driver waveform and loaded by a real
    INVx1, equals its table at the clock slew and the INVx1's written capacitance within 2%."""
    lib, (launch, _), figures = one_stage
    assert _stage_miss(lib, launch, DFF, "QN", "CLK", figures.clock_slew, figures.delays[0]) is None


@pytest.mark.xfail(strict=True, reason="listed miss (signoff/pending nudge:paths:one_stage_inverter): "
                   "the INVx1 stage is driven by the flip-flop's own output, not the library's driver "
                   "waveform, and runs 10.5% faster than its table")
def test_one_stage_playback_gives_the_inverter_table_value(one_stage):
    lib, (_, inverter), figures = one_stage
    assert _stage_miss(lib, inverter, INV, "Y", "A", figures.slews[0], figures.delays[1]) is None


# gates

@pytest.mark.parametrize("sta, spice, ok", [
    (110.01, 100.0, False), (109.99, 100.0, True),
    (89.99, 100.0, False), (90.01, 100.0, True),
    (100.0, 90.9, False), (100.0, 91.0, True),
])
def test_arrival_gate(sta, spice, ok):
    assert playback.arrival_gate(sta, spice) is ok


@pytest.mark.parametrize("sta, spice, ok", [
    (5.01, 4.0, False), (4.99, 4.0, True), (2.99, 4.0, False), (3.01, 4.0, True),
    (-5.01, -4.0, False), (-4.99, -4.0, True),
    (1.51, 1.0, False), (1.49, 1.0, True), (0.49, 1.0, False), (0.51, 1.0, True),
    (1.0, 0.49, False), (1.0, 0.51, True),
])
def test_change_gate(sta, spice, ok):
    assert playback.change_gate(sta, spice) is ok
