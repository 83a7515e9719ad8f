import math
import tomllib
from pathlib import Path

import pytest

from fesca_meas import sigma

CASES = Path(__file__).parent / "cases"
GROUPS = (
    ("left", "left pair", ("xcell.xleft.*",)),
    ("bias", "mirror", ("xbias.*",)),
    ("rest", "every other device", ("*",)),
)


def kit():
    return sigma.kit_devices(CASES, ("sigma_kit.lib",))


def netlist():
    return sigma.read_netlist(CASES / "sigma_deck.sp", CASES / "sigma_cell.sp", "sigma_cell", CASES, kit())


def sets():
    rows = [line.split() for line in (CASES / "sigma_sets.txt").read_text().splitlines() if line and line[0] != "#"]
    return {row[0]: [float(value) for value in row[1:]] for row in rows}


def test_pooled_sigma():
    pooled = [value for values in sets().values() for value in values]
    mean, spread = sigma.summary(pooled)
    assert len(pooled) == 9
    assert mean == pytest.approx(0.4 / 9)
    assert spread == pytest.approx(math.sqrt((0.51 - 0.16 / 9) / 8))
    with pytest.raises(sigma.WaveError):
        sigma.summary([0.1])


def test_chi_square_against_tables():
    # 0.10 quantiles of chi-square from the printed tables
    for freedom, table in ((8, 3.4895), (30, 20.599), (100, 82.358)):
        assert sigma.chi_square_quantile(0.10, freedom) == pytest.approx(table, rel=3e-3)


def test_upper_bound_of_sigma():
    # 211.444 is the 0.10 quantile at 239 degrees of freedom, from the incomplete gamma function
    assert sigma.sigma_upper_bound(0.2, 240) == pytest.approx(0.2 * math.sqrt(239 / 211.444), rel=1e-4)
    assert sigma.sigma_upper_bound(0.2, 240) > sigma.sigma_upper_bound(0.2, 2400) > 0.2


def test_every_device_in_exactly_one_group():
    devices = netlist().devices
    assert sorted(devices) == sorted([
        "xbias.xdiode", "xbias.xout", "xcell.xleft.xn", "xcell.xleft.xp",
        "xcell.xright.xn", "xcell.xright.xp", "xcell.xcap", "xload",
    ])
    owner = sigma.assign_groups(devices, GROUPS)
    assert set(owner) == set(devices)
    assert [path for path in sorted(owner) if owner[path] == "left"] == ["xcell.xleft.xn", "xcell.xleft.xp"]
    assert owner["xcell.xright.xn"] == "rest"


def test_stale_or_short_group_table_fails():
    devices = netlist().devices
    with pytest.raises(sigma.SigmaError, match="matches no device"):
        sigma.assign_groups(devices, (("gone", "", ("xcell.xmain.*",)), ("rest", "", ("*",))))
    with pytest.raises(sigma.SigmaError, match="in no group"):
        sigma.assign_groups(devices, GROUPS[:2])


def test_project_groups_are_written_with_rest_last():
    assert sigma.GROUPS[-1][2] == ("*",)
    assert len({name for name, _, _ in sigma.GROUPS}) == len(sigma.GROUPS)


def test_switched_netlist_keeps_order_and_splits_shared_cells():
    bench = netlist()
    switches = {path: int(path.startswith("xcell.xleft.")) for path in bench.devices}
    deck, cell = sigma.switched_netlist(bench, switches)
    assert ".subckt sigma_pair__xcell_xleft a b vdd vss" in cell
    assert "xn a b vss vss sg13_switched_lv_nmos w=0.5u l=1u ng=1 mm_ok=1" in cell
    assert "xright out in vdd vss sigma_pair__xcell_xright" in cell
    assert "xcap in out sg13_switched_cap_cmim w={10u} l=10u mm_ok=0" in cell
    assert ".subckt sigma_cell" not in deck
    assert "xout ib ib vss vss sg13_switched_lv_nmos w=1u l=4u ng=1 mm_ok=0" in deck
    assert "xload out 0 0 sg13_switched_rhigh w=0.5u l=2u mm_ok=0" in deck
    assert "xwire out 0 cparasitic c=5f" in deck
    assert deck.splitlines()[0].startswith("sigma grouping bench")
    assert "tran 1u 10u" in deck
    order = [line.split()[0] for line in (deck + cell).splitlines() if "sg13_switched_" in line]
    assert order.index("xdiode") < order.index("xout")


def test_kit_devices_draw_with_mismatch_off():
    drawn, plain = kit()
    assert "cparasitic" in plain
    lines = sigma.switched_device(drawn["sg13_lv_nmos"], Path("/kit"))
    text = "\n".join(lines)
    assert lines[0].startswith(".subckt sg13_switched_lv_nmos ")
    assert ".include /kit/sigma_parm.lib" in text
    assert "w='(w + (mm_ok != 1 ? 0 : 1)*(agauss(w, lv_nmos_dw, 1) - (w)))'" in text
    assert "delvto='(0 + (mm_ok != 1 ? 0 : 1)*(agauss(0, lv_nmos_vt/sqrt(m*l*w*1e12), 1) - (0)))'" in text
    resistor = "\n".join(sigma.switched_device(drawn["rhigh"], Path("/kit")))
    assert "nsmm='(1 + (mm_ok != 1 ? 0 : 1)*(gauss(1, 1, 1) - (1)))'" in resistor
    assert ".ends sg13_switched_rhigh" in resistor
    with pytest.raises(sigma.SigmaError, match="unexpected draw"):
        sigma.switched_device(drawn["sg13_lv_pmos"], Path("/kit"))


def test_generated_configuration_reads_back():
    data = {"include": "signoff/x.limits.toml", "library": {"cells": ["a"], "schematic": "b/{cell}.sp"},
            "spice": {"options": "reltol=1e-4", "include": ["k.lib"]},
            "bench": [{"name": "leakage", "deck": "d.sp", "minutes": 30}]}
    assert tomllib.loads(sigma.toml_text(data)) == data


def sample(folder, post, run="Note: Simulation executed from .control section\n"):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(run)
    (folder / "post.log").write_text(post)


def test_reads_each_sample_and_fails_a_missing_one(tmp_path):
    post = (CASES / "sigma_post.log").read_text()
    runs = tmp_path / "spec" / "leakage"
    sample(runs / "fast_sample_20010001", post)
    sample(runs / "fast_sample_20010002", post.replace("0.4040", "-0.1583"))
    seeds = [20010001, 20010002]
    assert sigma.sample_values(tmp_path, seeds) == [pytest.approx(0.404), pytest.approx(-0.1583)]
    with pytest.raises(sigma.SigmaError, match="sample folders"):
        sigma.sample_values(tmp_path, [*seeds, 20010003])


def test_failed_or_garbled_sample_fails(tmp_path):
    cases = {
        "none": "cf_pf = 1.8\n",
        "twice": "residual_pa = 0.1\nresidual_pa = 0.2\n",
        "nan": "residual_pa = nan\n",
    }
    for name, post in cases.items():
        sample(tmp_path / name, post)
        with pytest.raises(sigma.SigmaError):
            sigma.sample_value(tmp_path / name)
    sample(tmp_path / "error", "residual_pa = 0.1\n", "Error: unknown subckt: xcore.xmain\n")
    with pytest.raises(sigma.SigmaError, match="unknown subckt"):
        sigma.sample_value(tmp_path / "error")
