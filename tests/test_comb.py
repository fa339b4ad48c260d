"""Combinational arcs: side states and senses, a function that cannot be sensitised, the cell
interface search over the platform's Liberty files, and kit templates mapped to the header's."""

import pytest

from nudge_lib import header, kit
from nudge_lib.char import comb, plan
from nudge_lib.char.arcs import ArcError
from nudge_lib.liberty.parse import parse_text


def cell(pins: list[tuple[str, str]], function: str, timing: str) -> "Group":
    """A made-up cell: input pins in the given order, then output Y with one timing group."""
    text = "library (nokit) {\n  cell (CELL_nokit) {\n"
    for name, _ in pins:
        text += f"    pin ({name}) {{ direction : input; }}\n"
    text += f'    pin (Y) {{ direction : output; function : "{function}";\n      timing () {{ {timing} }}\n    }}\n'
    text += "  }\n}\n"
    return parse_text(text).group("cell", "CELL_nokit")


def states_of(arcs):
    return [(a.related_pin, [(s.values, s.sense) for s in a.states]) for a in arcs]


@pytest.mark.parametrize("order", [["A", "B"], ["B", "A"]])
def test_nand2_a_to_y_needs_b_high_and_is_negative_unate(order):
    iface = cell([(p, "") for p in order], "(!A) + (!B)",
                 'related_pin : "A"; timing_sense : negative_unate; timing_type : combinational;')
    (arc,) = comb.plan_comb_arcs("CELL_nokit", iface, ["VSS", "VDD", *order, "Y"])
    assert [(s.values, s.sense) for s in arc.states] == [({"B": 1}, "negative_unate")]
    assert arc.timing_sense == "negative_unate" and arc.tables == comb.TABLES_OF["combinational"]


@pytest.mark.parametrize("order", [["A", "B", "C", "S"], ["S", "C", "B", "A"]])
def test_made_up_function_with_when_in_both_orders(order):
    # Y = S ? B : A ^ C. From A: S = 0 sensitises; the sense follows C. when "!C" keeps C = 0.
    timing = 'related_pin : "A"; timing_type : combinational; when : "!C";'
    iface = cell([(p, "") for p in order], "(S * B) + (!S * (A ^ C))", timing)
    (arc,) = comb.plan_comb_arcs("CELL_nokit", iface, order)
    assert states_of([arc]) == [("A", [({"B": 0, "C": 0, "S": 0}, "positive_unate"),
                                       ({"B": 1, "C": 0, "S": 0}, "positive_unate")])]
    # Without the when, C = 1 inverts: both senses, non_unate.
    iface = cell([(p, "") for p in order], "(S * B) + (!S * (A ^ C))",
                 'related_pin : "A"; timing_type : combinational;')
    (arc,) = comb.plan_comb_arcs("CELL_nokit", iface, order)
    assert arc.timing_sense == "non_unate"
    assert sorted(s.sense for s in arc.states) == ["negative_unate"] * 2 + ["positive_unate"] * 2


def test_function_that_cannot_be_sensitised_is_a_named_error():
    iface = cell([("A", ""), ("B", "")], "B + (A * !A)", 'related_pin : "A"; timing_type : combinational;')
    with pytest.raises(ArcError, match=r"CELL_nokit/Y from A: no side state makes function"):
        comb.plan_comb_arcs("CELL_nokit", iface, ["A", "B", "Y"])


def test_kit_sense_that_the_function_contradicts_is_a_named_error():
    iface = cell([("A", "")], "A", 'related_pin : "A"; timing_sense : negative_unate;')
    with pytest.raises(ArcError, match="kit says negative_unate.*gives positive_unate"):
        comb.plan_comb_arcs("CELL_nokit", iface, ["A", "Y"])


def test_interface_search_finds_invx1_in_exactly_one_platform_file():
    files = kit.platform_lib_files("tt")
    holding = [p for p in files if header.kit_library(p).groups("cell", "INVx1_ASAP7_75t_R")]
    path, _ = header.cell_library("tt", "INVx1_ASAP7_75t_R")
    assert holding == [path] and path.name.endswith(".lib.gz")
    assert header.cell_interface("tt", "INVx1_ASAP7_75t_R").group("pin", "Y").attr("function") == "!A"


def test_cell_in_no_platform_file_is_a_kit_error():
    with pytest.raises(kit.KitError, match="NOCELL_nokit.*none of them"):
        header.cell_interface("tt", "NOCELL_nokit")


def test_kit_template_maps_to_the_header_template_by_variables():
    head = header.project_header("tt")
    lib = parse_text("""library (nokit) {
  lu_table_template (delay_template_nokit) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10");
    index_2 ("0.36, 0.72");
  }
  lu_table_template (other_template_nokit) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("1, 2");
    index_2 ("5, 10");
  }
}
""")
    delay = lib.group("lu_table_template", "delay_template_nokit")
    name = plan.header_template(head, delay)
    tpl = head.template(name)
    assert (tpl.attr("variable_1"), tpl.attr("variable_2")) == ("input_net_transition",
                                                                 "total_output_net_capacitance")
    with pytest.raises(kit.KitError, match="other_template_nokit"):
        plan.header_template(head, lib.group("lu_table_template", "other_template_nokit"))


def _nand_arc():
    cell = "NAND2xp5_ASAP7_75t_R"
    iface = header.cell_interface("tt", cell)
    return next(a for a in plan.plan_arcs(cell, iface, kit.cell_ports(cell)) if a.related_pin == "B")


def test_a_row_deck_holds_one_pair_of_copies_a_load_with_its_own_measures():
    arc = _nand_arc()
    job = arc.row_job(header.project_header("tt"), 20.0, [0.18, 5.76, 23.04], 0, "cell.sp", "", "models")
    assert job.deck.count("NAND2xp5_ASAP7_75t_R\n") == 6
    assert "CLOADFALL2 out_fall_2 0 23.04f" in job.deck and "VA A 0 0.7" in job.deck
    assert len(job.measures) == 3 * 8 and "cell_rise_1" in job.measures
    # a measure of one load missing is an error, not a value of another load
    measures = {m: 1e-11 for m in job.measures}
    measures |= {f"v_before_fall_{i}": 0.7 for i in range(3)} | {f"v_after_rise_{i}": 0.7 for i in range(3)}
    measures |= {f"v_after_fall_{i}": 0.0 for i in range(3)} | {f"v_before_rise_{i}": 0.0 for i in range(3)}
    values = arc.measure_row(header.project_header("tt"), job, {"measures": measures}, 3)
    assert [v["cell_fall"] for v in values] == pytest.approx([10.0] * 3)
    del measures["cell_fall_2"]
    with pytest.raises(KeyError):
        arc.measure_row(header.project_header("tt"), job, {"measures": measures}, 3)


def test_a_row_deck_gives_the_values_of_one_deck_a_point(tmp_path):
    """NAND2xp5 B->Y at 80 ps and two loads: one row deck against two point decks (three runs)."""
    from nudge_lib.char import arcs
    from nudge_lib.spice.run import Runner
    arc = _nand_arc()
    head = header.project_header("tt")
    runner = Runner(tmp_path, workers=2, osdi=str(kit.osdi_path()))
    points = [(80.0, 0.18), (80.0, 11.52)]
    netlist, model = kit.cell_netlist(arc.cell), str(kit.model_path("tt"))
    rows = arcs.point_values(head, arc, points, runner, "cell.sp", netlist, model, rows=True)
    alone = arcs.point_values(head, arc, points, runner, "cell.sp", netlist, model)
    assert runner.count == 3
    for row, one in zip(rows, alone):
        for kind in arc.tables:
            assert abs(row[kind] - one[kind]) < 0.01, (kind, row[kind], one[kind])
