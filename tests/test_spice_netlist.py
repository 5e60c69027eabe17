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


# The nets of spice_netlist_rotator.v in the form of the SPEF that flow/report.tcl writes, with
# made-up totals. It is written here rather than kept as a .spef file, since the project keeps no
# extraction output in the tree.
SPEF_TEXT = r"""*SPEF "ieee 1481-1999"
*DESIGN "msb_rotator"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 clk
*2 d8
*3 m0
*4 rst_n
*5 hot\[1\]
*6 net1

*PORTS
clk I
d8 I
m0 O
rst_n I

*D_NET *1 0.002
*CONN
*P clk I
*END

*D_NET *2 0.001
*CONN
*P d8 I
*END

*D_NET *3 0.0015
*CONN
*P m0 O
*END

*D_NET *4 0.0025
*CONN
*P rst_n I
*END

*D_NET *5 0.003
*CONN
*END

*D_NET *6 0.0005
*CONN
*END
"""


def capacitors(spice):
    """{node: farads} of the wire capacitors of a converted netlist."""
    found = {}
    for line in spice.splitlines():
        if line.startswith("C"):
            name, node, rail, value = line.split()
            assert rail == "avss"
            found[node] = float(value)
    return found


def test_every_net_gets_its_extracted_capacitance(kit):
    caps = spice_netlist.read_spef(SPEF_TEXT)
    assert caps["hot[1]"] == pytest.approx(3e-15)
    spice = spice_netlist.convert(CASE.read_text(), kit, PORTS, caps=caps)
    assert capacitors(spice) == pytest.approx(
        {"clk": 2e-15, "d8": 1e-15, "m0": 1.5e-15, "rst_n": 2.5e-15, "hot_1_": 3e-15, "net1": 0.5e-15})
    assert "10.500 fF in all" in spice
    assert capacitors(spice_netlist.convert(CASE.read_text(), kit, PORTS)) == {}


def test_femtofarad_unit_is_read():
    caps = spice_netlist.read_spef(SPEF_TEXT.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF"))
    assert caps["clk"] == pytest.approx(2e-18)


@pytest.mark.parametrize(
    "edit, message",
    [
        (lambda text: text.replace("*6 net1", "*6 net9"), "SPEF and netlist differ"),
        (lambda text: text.replace("*D_NET *6 0.0005\n*CONN\n*END\n", ""), "SPEF and netlist differ"),
        (lambda text: text.replace("*D_NET *2 0.001", "*D_NET *7 0.001"), "not in the name map"),
        (lambda text: text.replace("*D_NET *2 0.001", "*D_NET *2 0.0o1"), "not a number"),
        (lambda text: text.replace("*C_UNIT 1 PF", "*C_UNIT 1 NF"), "C_UNIT"),
    ],
)
def test_spef_that_does_not_fit_fails(kit, edit, message):
    with pytest.raises(spice_netlist.NetlistError, match=message):
        caps = spice_netlist.read_spef(edit(SPEF_TEXT))
        spice_netlist.convert(CASE.read_text(), kit, PORTS, caps=caps)
