import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("netlist", ROOT / "flow" / "netlist.py")
netlist = importlib.util.module_from_spec(spec)
spec.loader.exec_module(netlist)

CELLS = {"sg13g2_inv_1", "sg13g2_or4_1", "sg13g2_dfrbpq_1"}
TEXT = (Path(__file__).parent / "cases" / "flow_seq.cdl").read_text()
HEADER = ".SUBCKT fesca_seq cancel_en clk inj_en main_rst range range_hi\n+ ready rep_rst rst_n VDD VSS"


def test_ports_in_module_order_and_bus_bits_renamed():
    lines = netlist.convert(TEXT, CELLS)
    assert lines[0] == ".subckt fesca_seq clk rst_n cancel_en range main_rst rep_rst inj_en ready range_hi VDD VSS"
    assert lines[2] == "X_067_ _020_ count_1 count_0 count_5 count_6 VDD VSS sg13g2_or4_1"
    assert lines[3].split()[1] == "count_0"
    assert lines[4].split()[1] == "range_hi"
    assert lines[-1] == ".ends fesca_seq"


def test_ports_follow_the_rtl():
    text = (ROOT / "rtl" / "fesca_seq.sv").read_text()
    header = text[text.index("module fesca_seq"):text.index(");")]
    ports = re.findall(r"^\s*(?:input|output)\s+logic\s+(\w+)", header, re.M)
    assert ports + ["VDD", "VSS"] == netlist.PORTS


def test_ports_follow_the_sequencer_decks():
    for deck in ("supply.sp", "rail_dip.sp"):
        text = (ROOT / "tb" / deck).read_text()
        instance = next(line.split() for line in text.splitlines() if line.startswith("xseq "))
        assert instance[-1] == "fesca_seq"
        assert len(instance) == len(netlist.PORTS) + 2


def test_unknown_master_fails():
    with pytest.raises(ValueError, match="sg13g2_or4_1"):
        netlist.convert(TEXT, CELLS - {"sg13g2_or4_1"})


def with_ports(ports):
    text = TEXT.replace(HEADER, ".SUBCKT fesca_seq " + " ".join(ports))
    assert text != TEXT
    return text


@pytest.mark.parametrize("port", ["rst_n", "range", "range_hi", "VSS"])
def test_missing_port_fails(port):
    ports = [name for name in netlist.PORTS if name != port]
    with pytest.raises(ValueError, match="ports"):
        netlist.convert(with_ports(ports), CELLS)


def test_ports_without_the_second_range_fail():
    ports = ["cancel_en", "clk", "inj_en", "main_rst", "ready", "rep_rst", "rst_n", "VDD", "VSS"]
    with pytest.raises(ValueError, match="ports"):
        netlist.convert(with_ports(ports), CELLS)


def test_ports_in_any_order_are_taken():
    lines = netlist.convert(with_ports(reversed(netlist.PORTS)), CELLS)
    assert lines[0] == ".subckt fesca_seq " + " ".join(netlist.PORTS)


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
