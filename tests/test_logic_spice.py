"""Logic netlist to SPICE tests."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import logic_spice  # noqa: E402

CASE = ROOT / "tests/cases/power/small_logic.v"
PINS = {
    "sky130_fd_sc_hd__nand2_1": ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"],
    "sky130_fd_sc_hd__dfrtp_1": ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"],
    "sky130_fd_sc_hd__inv_1": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
    "sky130_fd_sc_hd__conb_1": ["VGND", "VNB", "VPB", "VPWR", "HI", "LO"],
}


def lines_of(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.startswith("x")}


def test_small_netlist():
    print("logic_spice: ports, pin order, an alias through an assign")
    netlist = logic_spice.Netlist(CASE.read_text())
    text = logic_spice.write_spice(netlist, PINS, source="small_logic.v")
    subckt = [line for line in text.splitlines() if line.startswith(".subckt")][0].split()
    assert subckt[1:] == ["small_logic", "clk", "rst_n", "data0", "data1", "cnt0", "cnt1", "out0", "out1",
                          "flag", "vdd", "vss"]
    cells = lines_of(text)
    assert cells["xn1"] == ["data0", "cnt1", "vss", "vss", "vdd", "vdd", "n0", "sky130_fd_sc_hd__nand2_1"]
    # the flop's output is out[0] and stage.rows[2] through the assign, so the inverter reads out0
    assert cells["xn2"] == ["clk", "n0", "rst_n", "vss", "vss", "vdd", "vdd", "out0", "sky130_fd_sc_hd__dfrtp_1"]
    assert cells["xn3"] == ["out0", "vss", "vss", "vdd", "vdd", "out1", "sky130_fd_sc_hd__inv_1"]
    assert cells["xtie0"] == ["vss", "vss", "vdd", "vdd", "tie0_open", "flag", "sky130_fd_sc_hd__conb_1"]
    assert text.rstrip().endswith(".ends")


def test_flops_listed():
    print("logic_spice: the flop list names each flop with its cell")
    netlist = logic_spice.Netlist(CASE.read_text())
    assert logic_spice.flops(netlist) == [("_2_", "sky130_fd_sc_hd__dfrtp_1")]


def test_unknown_cell_fails():
    print("logic_spice: a cell the kit lacks raises")
    netlist = logic_spice.Netlist(CASE.read_text().replace("inv_1 _3_", "inv_9 _3_"))
    with pytest.raises(logic_spice.NetlistError, match="inv_9"):
        logic_spice.write_spice(netlist, PINS)


def test_garbled_netlists_fail():
    print("logic_spice: undeclared nets, wide pins and read unknowns raise")
    text = CASE.read_text()
    with pytest.raises(logic_spice.NetlistError, match="undeclared"):
        logic_spice.Netlist(text.replace(".B(count[1])", ".B(nothing)"))
    with pytest.raises(logic_spice.NetlistError, match="bits"):
        logic_spice.Netlist(text.replace(".B(count[1])", ".B(count)"))
    netlist = logic_spice.Netlist(text.replace(".A(\\stage.rows [2])", ".A(\\stage.spare )"))
    with pytest.raises(logic_spice.NetlistError, match="unknown"):
        logic_spice.write_spice(netlist, PINS)
    with pytest.raises(logic_spice.NetlistError, match="one module"):
        logic_spice.Netlist(text.replace("module small_logic", "modul small_logic"))


def test_constant_read_is_tied():
    print("logic_spice: a constant that a cell reads gets a kit tie cell")
    netlist = logic_spice.Netlist(CASE.read_text().replace(".A(\\stage.rows [2])", ".A(\\stage.rows [0])"))
    cells = lines_of(logic_spice.write_spice(netlist, PINS))
    assert cells["xn3"][0] == "stage_rows_0"
    assert ["vss", "vss", "vdd", "vdd", "stage_rows_0", "tie1_open", "sky130_fd_sc_hd__conb_1"] in cells.values()


LIBERTY_PART = """
    wire_load("Small") {
      capacitance : 1.0e-04;
      slope : 10.0;
      fanout_length( 1, 20.0);
      fanout_length( 3, 60.0);
    }
    default_wire_load : "Small" ;
"""


def test_wire_load_by_fanout():
    print("logic_spice: wires of 2, 4 and 7 fF at fanouts 1, 2 and 4, and a capacitor a net")
    wire_load = logic_spice.WireLoad.from_liberty(LIBERTY_PART)
    assert wire_load.farads(1) == pytest.approx(2e-15)
    assert wire_load.farads(2) == pytest.approx(4e-15)
    assert wire_load.farads(4) == pytest.approx(7e-15)
    assert wire_load.farads(0) == 0.0
    netlist = logic_spice.Netlist(CASE.read_text())
    text = logic_spice.write_spice(netlist, PINS, wire_load=wire_load)
    caps = {line.split()[1]: float(line.split()[3]) for line in text.splitlines() if line.startswith("cw")}
    # out0 feeds the inverter only; clk, rst_n and n0 one flop pin each
    assert caps == pytest.approx({"clk": 2e-15, "cnt1": 2e-15, "data0": 2e-15, "n0": 2e-15, "out0": 2e-15,
                                  "rst_n": 2e-15})
    with pytest.raises(logic_spice.NetlistError):
        logic_spice.WireLoad.from_liberty(LIBERTY_PART.replace("default_wire_load", "other"))


def test_slice_pins_and_outside_loads():
    print("logic_spice: a slice of the nand alone reads data0 and cnt1 and carries the flop's D pin")
    netlist = logic_spice.Netlist(CASE.read_text())
    wire_load = logic_spice.WireLoad.from_liberty(LIBERTY_PART)
    caps = {"sky130_fd_sc_hd__dfrtp_1": {"CLK": 1e-15, "D": 3e-15, "RESET_B": 4e-15},
            "sky130_fd_sc_hd__inv_1": {"A": 5e-15}}
    text, inputs = logic_spice.write_slice(netlist, PINS, [0], wire_load, caps, port_load=7e-15)
    assert inputs == ["cnt1", "data0"]
    assert text.splitlines()[0] == ".subckt logic_slice cnt1 data0 vdd vss"
    loads = {line.split()[1]: float(line.split()[3]) for line in text.splitlines() if line.startswith("cw")}
    assert loads == pytest.approx({"n0": 2e-15 + 3e-15})
    print("logic_spice: the flop and inverter slice drives the output ports out0 and out1")
    text, inputs = logic_spice.write_slice(netlist, PINS, [1, 2], wire_load, caps, port_load=7e-15)
    assert inputs == ["clk", "n0", "rst_n"]
    loads = {line.split()[1]: float(line.split()[3]) for line in text.splitlines() if line.startswith("cw")}
    assert loads == pytest.approx({"out0": 2e-15 + 7e-15, "out1": 7e-15})
    with pytest.raises(logic_spice.NetlistError, match="capacitance"):
        logic_spice.write_slice(netlist, PINS, [0], wire_load, {}, port_load=7e-15)


def test_slices_by_transistors():
    print("logic_spice: runs of cells of at most 40 transistors, in netlist order")
    netlist = logic_spice.Netlist(CASE.read_text())
    per_cell = {"sky130_fd_sc_hd__nand2_1": 4, "sky130_fd_sc_hd__dfrtp_1": 28, "sky130_fd_sc_hd__inv_1": 2}
    assert logic_spice.slices(netlist, 40, per_cell) == [[0, 1, 2]]
    assert logic_spice.slices(netlist, 30, per_cell) == [[0], [1, 2]]


def test_liberty_pin_capacitance():
    print("logic_spice: input pins only, in farads")
    text = """
    cell ("sky130_fd_sc_hd__inv_1") {
        pin ("A") {
            capacitance : 0.0024;
            direction : "input";
        }
        pin ("Y") {
            capacitance : 0.0;
            direction : "output";
        }
    }
    """
    assert logic_spice.pin_capacitance(text) == {"sky130_fd_sc_hd__inv_1": {"A": pytest.approx(2.4e-15)}}
    with pytest.raises(logic_spice.NetlistError):
        logic_spice.pin_capacitance("library (x) { }")
