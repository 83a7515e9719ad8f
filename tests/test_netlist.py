import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("netlist", ROOT / "flow" / "netlist.py")
netlist = importlib.util.module_from_spec(spec)
spec.loader.exec_module(netlist)

CELLS = {"sg13g2_inv_1", "sg13g2_or4_1", "sg13g2_dfrbpq_1"}
TEXT = (Path(__file__).parent / "cases" / "flow_seq.cdl").read_text()


def test_ports_in_module_order_and_bus_bits_renamed():
    lines = netlist.convert(TEXT, CELLS)
    assert lines[0] == ".subckt fesca_seq clk rst_n cancel_en main_rst rep_rst inj_en ready VDD VSS"
    assert lines[2] == "X_067_ _020_ count_1 count_0 count_5 count_6 VDD VSS sg13g2_or4_1"
    assert lines[3].split()[1] == "count_0"
    assert lines[-1] == ".ends fesca_seq"


def test_unknown_master_fails():
    with pytest.raises(ValueError, match="sg13g2_or4_1"):
        netlist.convert(TEXT, CELLS - {"sg13g2_or4_1"})


def test_missing_port_fails():
    with pytest.raises(ValueError, match="ports"):
        netlist.convert(TEXT.replace("+ rst_n VDD VSS", "+ VDD VSS"), CELLS)


def test_truncated_netlist_fails():
    with pytest.raises(ValueError, match="complete"):
        netlist.convert(TEXT.replace(".ENDS fesca_seq", ""), CELLS)


SPEF = """*C_UNIT 1 PF
*NAME_MAP
*1 _000_
*2 count\\[0\\]
*D_NET *1 0.0015
*CONN
*D_NET *2 0.0098
*D_NET VDD 0.5
"""


def test_net_capacitance_follows_the_name_map_and_unit():
    loads = netlist.net_capacitance(SPEF)
    assert loads["_000_"] == pytest.approx(1.5e-15)
    assert loads["count_0"] == pytest.approx(9.8e-15)


def test_loads_go_on_signal_nets_only():
    lines = netlist.convert(TEXT, CELLS, netlist.net_capacitance(SPEF))
    wires = [line for line in lines if line.startswith("Cwire")]
    assert wires == ["Cwire0 _000_ VSS 1.5e-15", "Cwire1 count_0 VSS 9.8e-15"]
    assert lines[-1] == ".ends fesca_seq"


def test_spef_without_unit_fails():
    with pytest.raises(ValueError, match="unit"):
        netlist.net_capacitance(SPEF.replace("*C_UNIT 1 PF\n", ""))
