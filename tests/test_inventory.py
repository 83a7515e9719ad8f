import numpy as np
import pytest

from fesca_meas import inventory

SCHEMATIC = """
.subckt pair a b on vdd vss
xn a on b vss sg13_lv_nmos w=0.3u l=0.5u ng=1
.ends pair
.subckt top iin vout on vdd vss
xmain iin vout on vdd vss pair
xcf iin vout cap_cmim w=10u l=10u
.ends top
"""

EXTRACTED = """
.subckt top iin vout on vdd vss
X0 vout on iin vss sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.5u pre_layout=0
X1 iin on vout vss sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.5u pre_layout=0
Cw0 iin vout
+ 1.2e-16
.ends top
"""


def flat(text):
    subcircuits, _ = inventory.read_subcircuits(inventory.logical_lines(text))
    return inventory.flatten(subcircuits, "top", ["iin", "vout", "on", "vdd", "0"], "xcore", "xcore")


def test_schematic_nets_and_names_follow_magic():
    elements = flat(SCHEMATIC)
    assert [e.name for e in elements] == ["xcore_xmain_xn", "xcore_xcf"]
    assert elements[0].path == "xcore.xmain.xn"
    assert elements[0].nodes == ["iin", "on", "vout", "0"]


def test_inner_nets_get_the_instance_prefix():
    text = SCHEMATIC.replace("xn a on b vss", "xn a on mid vss")
    assert flat(text)[0].nodes == ["iin", "on", "xcore_xmain_mid", "0"]


def test_continuation_lines_and_capacitors():
    elements = flat(EXTRACTED)
    assert elements[-1].name == "Cxcore_Cw0"
    assert elements[-1].line() == "Cxcore_Cw0 iin vout 1.2e-16"


def test_split_moves_each_terminal_on_the_nodes():
    elements = flat(EXTRACTED)
    sources, records = inventory.split(elements, {"iin"}, {"pre_layout": "1"}, ("as", "ad"))
    assert sources[0] == "vsplit_xcore_X0_s iin xcore_X0__s 0"
    assert elements[0].nodes == ["vout", "on", "xcore_X0__s", "0"]
    assert [r["terminal"] for r in records] == ["s", "d", "p"]
    assert elements[0].params["pre_layout"] == "1"
    assert "as" not in elements[0].params and "ps" in elements[0].params


def test_schematic_and_extracted_devices_pair_up():
    keys = []
    for text in (SCHEMATIC, EXTRACTED):
        _, records = inventory.split(flat(text), {"iin"}, {}, ())
        keys.append({inventory.key(inventory.describe(r)) for r in records})
    assert keys[0] == keys[1]


def test_kit_junction_defaults():
    element = inventory.Element("x1", ["d", "g", "s", "b"], "sg13_lv_nmos", {"w": "0.3u", "l": "0.5u"})
    area, perimeter = inventory.junction(element, "d")
    assert area == pytest.approx(0.102e-12)
    assert perimeter == pytest.approx(1.28e-6)


def psp_table(kind, drain, source, record):
    count = 3
    table = {"v(iin)": np.full(count, drain), "v(vout)": np.full(count, source),
             f"i({record['source']})": np.zeros(count)}
    for name, value in {"ide": 5.0, "ise": -1.5, "ids": 1.0, "idb": 0.5, "isb": 0.25, "igd": -3.5, "igs": 0.75}.items():
        table[inventory.probe(record["element"], name)] = np.full(count, value)
    return table


@pytest.mark.parametrize("model, drain, source, side", [
    ("sg13_lv_nmos", 0.6, 0.3, "d"), ("sg13_lv_nmos", 0.3, 0.6, "s"),
    ("sg13_lv_pmos", 0.3, 0.6, "d"), ("sg13_lv_pmos", 0.6, 0.3, "s"),
])
def test_parts_take_the_side_that_psp_calls_the_drain(model, drain, source, side):
    element = inventory.Element("x1", ["iin", "g", "vout", "b"], model, {})
    _, records = inventory.split([element], {"iin"}, {}, ())
    kind = inventory.MOS[model]
    table = psp_table(kind, drain, source, records[0])
    table[f"i({records[0]['source']})"][:] = kind * (5.0 if side == "d" else -1.5)
    parts = inventory.parts_of(table, records[0])
    static = parts["channel"] + parts["bulk"] + parts["gate"]
    assert np.allclose(static, parts["total"])
    assert np.allclose(parts["charge"], 0.0)
    assert np.allclose(parts["bulk"], -kind * (0.5 if side == "d" else 0.25))


def test_record_keeps_the_text_above_the_marker(tmp_path):
    path = tmp_path / "inventory.txt"
    path.write_text("$ signoff sim x\nfigures\n")
    inventory.record(path, "first\n")
    inventory.record(path, "second\n")
    text = path.read_text()
    assert text.startswith("$ signoff sim x\nfigures\n\n" + inventory.HEADING)
    assert text.count(inventory.MARKER) == 1
    assert text.endswith(inventory.MARKER + "\nsecond\n")
