"""Output-driving NMOS: flattening, nets, and the terminal that gets the resistor.

Real cells come from the kit netlist ($PDK_ROOT); the hand-written netlists in
tests/cases/netlists/ cover a drain written on VSS and an output with no NMOS
path to VSS.
"""

from pathlib import Path

import pytest

from nudge_lib import kit
from nudge_lib.ageing import devices
from nudge_lib.ageing.devices import DeviceError, Driver

CASES = Path(__file__).parent / "cases" / "netlists"
DFF = "DFFHQNx1_ASAP7_75t_R"
INV = "INVx1_ASAP7_75t_R"
NAND2 = "NAND2xp5_ASAP7_75t_R"


def case(name: str) -> str:
    return (CASES / name).read_text(encoding="utf-8")


def test_spice_number():
    assert devices.spice_number("2e-08") == 2e-08
    assert devices.spice_number("20n") == pytest.approx(2e-08, rel=1e-15)
    assert devices.spice_number("1.5k") == 1500.0
    assert devices.spice_number("3meg") == 3e6
    assert devices.spice_number("0.5f") == pytest.approx(0.5e-15, rel=1e-15)
    with pytest.raises(DeviceError):
        devices.spice_number("abc")


def test_flatten_inv_nodes_and_nets():
    flat = devices.flatten(kit.cell_netlist(INV), INV)
    assert [d.name for d in flat.devices] == ["NM0", "NM1"]
    nodes = {n for r in flat.resistors for n in (r.a, r.b)}
    # inner nodes of an instance are prefixed with the instance name
    assert "x_PM_INVx1_ASAP7_75t_R%Y/22" in nodes
    # instance ports map to the parent's nodes; vss in the PM_ line is VSS of the cell
    assert "Y" in nodes and "N_M0_d" in nodes
    assert flat.net("N_M0_d") == "Y"
    assert flat.net("N_M1_d") == "Y"
    assert flat.net("vss") == "VSS"
    assert flat.net("N_M0_g") == "A"
    assert flat.net("x_PM_INVx1_ASAP7_75t_R%Y/22") == "Y"


def test_dff_qn_driver_is_m11():
    """DFFHQNx1 QN: one NMOS, M11 (nfin=3). Its drain N_M11_d reaches QN through
    the extraction resistors of PM_DFFHQNx1_ASAP7_75t_R%QN; its source is VSS."""
    text = kit.cell_netlist(DFF)
    flat = devices.flatten(text, DFF)
    m11 = next(d for d in flat.devices if d.name == "NM11")
    assert m11.drain == "N_M11_d" and m11.source == "VSS"
    assert flat.net(m11.drain) == "QN"
    assert any(m11.drain in (r.a, r.b) for r in flat.resistors)

    drivers = devices.output_driving_nmos(text, DFF, "QN")
    assert drivers == [Driver("NM11", "d", "N_M11_d", "nmos_rvt", 2e-08, 3)]


def test_dff_from_kit_file_text_keeps_kit_names():
    text = kit.netlist_path().read_text(encoding="utf-8")
    drivers = devices.output_driving_nmos(text, DFF, "QN")
    assert drivers == [Driver("M11", "d", "N_M11_d", "nmos_rvt", 2e-08, 3)]


def test_inv_y():
    drivers = devices.output_driving_nmos(kit.cell_netlist(INV), INV, "Y")
    assert drivers == [Driver("NM0", "d", "N_M0_d", "nmos_rvt", 2e-08, 3)]


def test_nand2_stack_output_side_terminals():
    """NAND2xp5 Y: M1 (drain on Y) over M0 (source on VSS). M0's drain faces the
    stack node (N_M0_d joined to N_M1_s through PM_%6), so each takes its drain."""
    text = kit.cell_netlist(NAND2)
    flat = devices.flatten(text, NAND2)
    assert flat.net("N_M0_d") == flat.net("N_M1_s")
    assert flat.net("N_M0_d") not in flat.ports
    assert flat.net("N_M1_d") == "Y"
    drivers = devices.output_driving_nmos(text, NAND2, "Y")
    assert drivers == [
        Driver("NM0", "d", "N_M0_d", "nmos_rvt", 2e-08, 3),
        Driver("NM1", "d", "N_M1_d", "nmos_rvt", 2e-08, 3),
    ]


def test_fingers_each_kept():
    """DFFHQNx3 QN is pulled down by three parallel devices; each is a Driver."""
    cell = "DFFHQNx3_ASAP7_75t_R"
    drivers = devices.output_driving_nmos(kit.cell_netlist(cell), cell, "QN")
    assert [(d.name, d.terminal, d.nfin) for d in drivers] == [
        ("NM11", "d", 3), ("NM12", "d", 3), ("NM13", "d", 3)]


def test_stack_with_drain_on_vss_kit_cell():
    """AOI22xp5 Y: M3 is written with its drain on VSS; its source faces the stack node."""
    cell = "AOI22xp5_ASAP7_75t_R"
    drivers = devices.output_driving_nmos(kit.cell_netlist(cell), cell, "Y")
    assert [(d.name, d.terminal, d.node) for d in drivers] == [
        ("NM0", "d", "noxref_9"), ("NM1", "d", "N_M1_d"),
        ("NM2", "s", "N_M2_s"), ("NM3", "s", "noxref_10")]


def test_drain_written_on_vss_gets_source():
    drivers = devices.output_driving_nmos(case("drain_on_vss.sp"), "INV_DVSS", "Y")
    assert drivers == [Driver("M0", "s", "N_M0_s", "nmos_rvt", 2e-08, 3)]


def test_reversed_stack_gets_output_side():
    drivers = devices.output_driving_nmos(case("drain_on_vss.sp"), "NAND2_REV", "Y")
    assert [(d.name, d.terminal, d.node) for d in drivers] == [
        ("M0", "s", "n_mid"), ("M1", "s", "Y")]


@pytest.mark.parametrize("cell", ["PULLUP_ONLY", "PASS_ONLY"])
def test_no_nmos_path_is_an_error(cell):
    with pytest.raises(DeviceError, match=f"{cell}: no NMOS path from Y to VSS"):
        devices.output_driving_nmos(case("pmos_only.sp"), cell, "Y")


def test_not_a_port():
    with pytest.raises(DeviceError, match="QN is not a port"):
        devices.output_driving_nmos(kit.cell_netlist(INV), INV, "QN")


def test_unknown_cell():
    with pytest.raises(DeviceError, match="NOCELL"):
        devices.output_driving_nmos(case("pmos_only.sp"), "NOCELL", "Y")
