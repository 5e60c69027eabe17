import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import spice_netlist  # noqa: E402

CASE = ROOT / "tests" / "cases" / "spice_netlist_rotator.v"
PORTS = ["clk", "rst_n", "d8", "m0"]


@pytest.fixture(scope="module")
def kit():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set, so the kit's standard-cell SPICE cannot be read")
    return spice_netlist.kit_subcircuits(pdk_root)[1]


def instances(spice):
    """{instance: (nodes, cell)} of a converted netlist."""
    found = {}
    for line in spice.splitlines():
        if line.startswith("X"):
            words = line.split()
            found[words[0]] = (words[1:-1], words[-1])
    return found


def test_every_instance_has_its_node_count(kit):
    spice = spice_netlist.convert(CASE.read_text(), kit, PORTS)
    converted = instances(spice)
    assert len(converted) == 5
    for nodes, cell in converted.values():
        assert len(nodes) == len(kit[cell]), cell


def test_flip_flop_pins_land_by_name(kit):
    spice = spice_netlist.convert(CASE.read_text(), kit, PORTS)
    nodes, cell = instances(spice)["Xhot_1___DFF_NN0_"]
    placed = dict(zip(kit[cell], nodes))

    # the Verilog view lists Q first, the SPICE view last
    assert placed["Q"] == "hot_1_"
    assert placed["CLK_N"] == "clk"
    assert placed["D"] == "net1"
    assert placed["RESET_B"] == "rst_n"
    assert kit[cell].index("Q") == len(kit[cell]) - 1


def test_supplies_and_constants(kit):
    spice = spice_netlist.convert(CASE.read_text(), kit, PORTS)
    converted = instances(spice)
    for nodes, cell in converted.values():
        placed = dict(zip(kit[cell], nodes))
        for pin, rail in spice_netlist.SUPPLY_PINS.items():
            if pin in placed:
                assert placed[pin] == rail
    nand = dict(zip(kit["sky130_fd_sc_hd__nand2_1"], converted["X_13_"][0]))
    assert nand["B"] == "avdd"
    assert ".subckt msb_rotator clk rst_n d8 m0 avdd avss" in spice


def test_unknown_cell_fails(kit):
    text = CASE.read_text().replace("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_99")
    with pytest.raises(spice_netlist.NetlistError, match="inv_99"):
        spice_netlist.convert(text, kit, PORTS)


def test_unknown_pin_fails(kit):
    text = CASE.read_text().replace(".Y(net1)", ".Z(net1)")
    with pytest.raises(spice_netlist.NetlistError, match="no pin Z"):
        spice_netlist.convert(text, kit, PORTS)


def test_port_list_must_match(kit):
    with pytest.raises(spice_netlist.NetlistError, match="port list"):
        spice_netlist.convert(CASE.read_text(), kit, ["clk", "rst_n", "d8"])


def test_assign_fails(kit):
    text = CASE.read_text().replace("endmodule", " assign m0 = net1;\nendmodule")
    with pytest.raises(spice_netlist.NetlistError, match="assign"):
        spice_netlist.convert(text, kit, PORTS)


def test_command_fails_without_writing(tmp_path):
    output = tmp_path / "out.spice"
    status = spice_netlist.main([str(tmp_path / "missing.v"), str(output), "--ports", "clk"])
    assert status == 1
    assert not output.exists()
