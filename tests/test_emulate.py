"""Emulation netlist: the hot-carrier resistor's place and value, nothing else changed.

R3 values here are made-up inputs in ohm, not measured; the DC sweep that
measures R3 is elsewhere.
"""

import math
import re
from pathlib import Path

import pytest

from nudge_lib import kit
from nudge_lib.ageing import devices
from nudge_lib.ageing.devices import Driver
from nudge_lib.ageing.emulate import EmulationError, emulation_netlist

CASES = Path(__file__).parent / "cases" / "netlists"
DFF = "DFFHQNx1_ASAP7_75t_R"
INV = "INVx1_ASAP7_75t_R"
NAND2 = "NAND2xp5_ASAP7_75t_R"


def setup(cell, output, text=None):
    text = kit.cell_netlist(cell) if text is None else text
    drivers = devices.output_driving_nmos(text, cell, output)
    r3 = {d.name: 1234.5 + 101.0 * i for i, d in enumerate(drivers)}
    return text, {output: drivers}, r3


def hci_resistors(subckt):
    out = {}
    for line in subckt.lines:
        if line.startswith("Rhci_"):
            name, a, b, value = line.split()
            out[name[len("Rhci_"):]] = (a, b, float(value))
    return out


def restored(subckt):
    """The cell's lines with Rhci_ lines removed and *_hci nodes put back."""
    hci = hci_resistors(subckt)
    back = {a: b for a, b, _ in hci.values()}
    lines = []
    for line in subckt.lines:
        if line.startswith("Rhci_"):
            continue
        lines.append(" ".join(back.get(t, t) for t in line.split()))
    return lines


def devices_of(subckt):
    return [l for l in subckt.lines if l[0] in "MmNn"]


@pytest.mark.parametrize("cell, output", [(DFF, "QN"), (INV, "Y"), (NAND2, "Y"),
                                          ("OAI22xp5_ASAP7_75t_R", "Y")])
def test_resistor_place_value_and_nothing_else(cell, output):
    level = 0.2
    text, drivers, r3 = setup(cell, output)
    out = emulation_netlist(cell, drivers, r3, level, text)
    fresh = kit.parse_netlist(text).subckts
    aged = kit.parse_netlist(out).subckts

    # every subcircuit other than the cell's is unchanged
    assert list(aged) == list(fresh)
    for name in fresh:
        if name != cell:
            assert aged[name].lines == fresh[name].lines

    hci = hci_resistors(aged[cell])
    assert set(hci) == {d.name for d in drivers[output]}
    by_name = {l.split()[0]: l.split() for l in devices_of(aged[cell])}
    for d in drivers[output]:
        a, b, value = hci[d.name]
        assert b == d.node
        assert math.isclose(value, level * r3[d.name], rel_tol=1e-12)
        tokens = by_name[d.name]
        index = {"d": 1, "s": 3}[d.terminal]
        assert tokens[index] == a and a.startswith(d.node + "_hci")
        assert tokens[5].startswith("nmos")

    # device count unchanged; PMOS lines and every other line unchanged
    assert len(devices_of(aged[cell])) == len(devices_of(fresh[cell]))
    assert restored(aged[cell]) == list(fresh[cell].lines)
    fresh_pmos = [l for l in devices_of(fresh[cell]) if " pmos" in l]
    aged_pmos = [l for l in devices_of(aged[cell]) if " pmos" in l]
    assert aged_pmos == fresh_pmos and fresh_pmos
    # each moved terminal has its own node
    assert len({a for a, _, _ in hci.values()}) == len(hci)


def test_header_licence_level_and_emulation_note():
    text, drivers, r3 = setup(INV, "Y")
    out = emulation_netlist(INV, drivers, r3, 0.05, text)
    licence = kit.parse_netlist(text).header
    assert licence[0] == "* BSD 3-Clause License"
    lines = out.splitlines()
    assert tuple(lines[: len(licence)]) == licence
    note = "\n".join(l for l in lines[len(licence):] if l.startswith("*"))
    assert "Level dR3/R3 = 0.05 (5 %)" in note
    assert "emulated, not measured" in note
    assert '"Model for Circuit Degradation"' in note
    assert "Rhci_NM0: output Y, terminal d, R3 = 1234.5 ohm, level * R3 = 61.725 ohm" in note


def test_nand2_stack_both_on_drain():
    text, drivers, r3 = setup(NAND2, "Y")
    out = emulation_netlist(NAND2, drivers, r3, 0.1, text)
    cell = kit.parse_netlist(out).subckts[NAND2]
    assert "NM0 N_M0_d_hci N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=3" in cell.lines
    assert "NM1 N_M1_d_hci N_M1_g N_M1_s VSS nmos_rvt L=2e-08 nfin=3" in cell.lines
    assert "Rhci_NM0 N_M0_d_hci N_M0_d 123.45" in cell.lines


def test_shared_diffusion_gets_one_node_per_device():
    """OAI22xp5: NM2 (source) and NM3 (drain) share noxref_8; each gets its own node."""
    cell = "OAI22xp5_ASAP7_75t_R"
    text, drivers, r3 = setup(cell, "Y")
    out = emulation_netlist(cell, drivers, r3, 0.1, text)
    lines = kit.parse_netlist(out).subckts[cell].lines
    assert "NM2 VSS N_M2_g noxref_8_hci_NM2 VSS nmos_rvt L=2e-08 nfin=3" in lines
    assert "NM3 noxref_8_hci_NM3 N_M3_g VSS VSS nmos_rvt L=2e-08 nfin=3" in lines


def test_drain_on_vss_resistor_on_source():
    text = (CASES / "drain_on_vss.sp").read_text(encoding="utf-8")
    _, drivers, r3 = setup("INV_DVSS", "Y", text)
    out = emulation_netlist("INV_DVSS", drivers, r3, 0.2, text)
    assert out.startswith("* Test netlist the project wrote for nudge-lib")
    lines = kit.parse_netlist(out).subckts["INV_DVSS"].lines
    assert lines[0] == "NM0 VSS A N_M0_s_hci VSS nmos_rvt L=2e-08 nfin=3"
    name, a, b, value = lines[1].split()
    assert (name, a, b) == ("Rhci_M0", "N_M0_s_hci", "N_M0_s")
    assert math.isclose(float(value), 0.2 * 1234.5, rel_tol=1e-12)
    assert lines[2] == "NM1 N_M1_d A VDD VDD pmos_rvt L=2e-08 nfin=3"


def test_from_kit_file_text():
    text = kit.netlist_path().read_text(encoding="utf-8")
    _, drivers, r3 = setup(DFF, "QN", text)
    out = emulation_netlist(DFF, drivers, r3, 0.1, text)
    lines = kit.parse_netlist(out).subckts[DFF].lines
    assert "NM11 N_M11_d_hci N_M11_g VSS VSS nmos_rvt L=2e-08 nfin=3" in lines
    assert "Rhci_M11 N_M11_d_hci N_M11_d 123.45" in lines
    assert out.startswith("* BSD 3-Clause License")


def test_level_zero_is_fresh():
    text, drivers, r3 = setup(DFF, "QN")
    out = emulation_netlist(DFF, drivers, r3, 0.0, text)
    assert kit.parse_netlist(out).subckts == kit.parse_netlist(text).subckts
    assert "no resistor written" in out
    assert not re.search(r"^Rhci_", out, re.MULTILINE)


@pytest.mark.parametrize("level", [-0.05, float("nan"), float("inf")])
def test_bad_level(level):
    text, drivers, r3 = setup(INV, "Y")
    with pytest.raises(EmulationError, match="level"):
        emulation_netlist(INV, drivers, r3, level, text)


def test_pmos_driver_refused():
    """A resistor is never put on a PMOS, even when a caller names one."""
    text = kit.cell_netlist(INV)
    pmos = Driver("NM1", "d", "N_M1_d", "pmos_rvt", 2e-08, 3)
    with pytest.raises(EmulationError, match="NM1 is not an NMOS"):
        emulation_netlist(INV, {"Y": [pmos]}, {"NM1": 1000.0}, 0.1, text)


def test_inputs_checked():
    text, drivers, r3 = setup(INV, "Y")
    with pytest.raises(EmulationError, match="no R3 for NM0"):
        emulation_netlist(INV, drivers, {}, 0.1, text)
    with pytest.raises(EmulationError, match="R3 of NM0"):
        emulation_netlist(INV, drivers, {"NM0": -5.0}, 0.1, text)
    stale = {"Y": [Driver("NM0", "s", "N_M0_d", "nmos_rvt", 2e-08, 3)]}
    with pytest.raises(EmulationError, match="NM0 s is on VSS"):
        emulation_netlist(INV, stale, r3, 0.1, text)
    missing = {"Y": [Driver("NM9", "d", "N_M9_d", "nmos_rvt", 2e-08, 3)]}
    with pytest.raises(EmulationError, match="no device line for NM9"):
        emulation_netlist(INV, missing, {"NM9": 1.0}, 0.1, text)
    bare = "\n".join(l for l in text.splitlines() if not l.startswith("*"))
    with pytest.raises(EmulationError, match="no leading licence comment"):
        emulation_netlist(INV, drivers, r3, 0.1, bare)
