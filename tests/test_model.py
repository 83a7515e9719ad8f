import math

import numpy as np
import pytest

from model.bench import BlockError, operating_points, range_points, records, second_range, start_of_window
from model.fesca_model import Fesca, Injection, Levels, ModelError, Range, Table

TEMPS = (0.0, 70.0)
SUPPLIES = (1.08, 1.32)


def table(value):
    return Table(TEMPS, SUPPLIES, np.full((2, 2), value))


def levels(value):
    return Levels((0.3, 0.86), (table(value), table(value)))


def second(cr=8e-12, own=0.0, resistance=0.0, lag=0.0):
    return Range(cr, levels(own), levels(resistance), lag)


def fesca(cf=2e-12, residual=0.0, settle=0.0, conductance=1e-9, hi=None):
    return Fesca(
        cf=cf,
        offset=0.0,
        injection=Injection(0.0, 1e-9, 0.3, 0.0, 0.0),
        leakage=levels(residual),
        balance=table(settle),
        loop_conductance=table(conductance),
        vrep_capacitance=table(0.2e-12),
        start_error=0.0,
        noise_levels=(0.3, 0.86),
        noise_variances=(1e-8, 1e-8),
        second=hi,
    )


def step(model, sense=50e-12, window=10e-3):
    return model.end_of_window(sense, window, 27.0, 1.2, 0.3, 1e-9) - 0.3


def test_known_answer():
    assert step(fesca()) == pytest.approx(0.25, rel=1e-9)


def test_factor_of_two_in_cf_and_window():
    assert step(fesca(cf=4e-12)) == pytest.approx(0.125, rel=1e-9)
    assert step(fesca(), window=20e-3) == pytest.approx(0.5, rel=1e-9)


def test_residual_leakage_of_both_signs():
    # a current sunk from iin adds to the sense current, one sourced into iin takes from it
    assert step(fesca(residual=1e-12)) == pytest.approx(0.255, rel=1e-9)
    assert step(fesca(residual=-1e-12)) == pytest.approx(0.245, rel=1e-9)


def test_settling_charge_lowers_the_output():
    # vrep rises 5 mV on 0.2 pF: 1 fC into iin, 0.5 mV off 2 pF
    model = fesca(settle=5e-3)
    assert model.settling_charge(10e-3, 27.0, 1.2) == pytest.approx(1e-15, rel=1e-6)
    assert step(model) == pytest.approx(0.25 - 0.5e-3, rel=1e-9)
    slow = fesca(settle=5e-3, conductance=0.2e-12 / 10e-3)
    assert slow.settling_charge(10e-3, 27.0, 1.2) == pytest.approx(1e-15 * (1 - math.exp(-1)), rel=1e-6)


def step_hi(model, sense=5e-9, window=0.5e-3):
    return model.end_of_window_hi(sense, window, 27.0, 1.2, 0.3, 1e-9) - 0.3


def test_second_range_known_answer():
    assert step_hi(fesca(hi=second())) == pytest.approx(0.25, rel=1e-9)
    assert step_hi(fesca(hi=second()), sense=10e-9) == pytest.approx(0.5, rel=1e-9)


def test_second_range_gain_follows_cf_and_cr():
    assert step_hi(fesca(cf=2.2e-12, hi=second(cr=8.8e-12))) == pytest.approx(0.25 / 1.1, rel=1e-9)
    assert step_hi(fesca(hi=second(cr=3e-12))) == pytest.approx(0.5, rel=1e-9)


def test_second_range_leakage_adds_to_the_residual():
    # 10 pA for 0.5 ms on 10 pF is 0.5 mV, and the residual adds to it
    assert step_hi(fesca(hi=second(own=10e-12))) == pytest.approx(0.2505, rel=1e-9)
    assert step_hi(fesca(residual=-10e-12, hi=second(own=10e-12))) == pytest.approx(0.25, rel=1e-9)


def test_delay_of_cr_raises_the_output():
    # (8/10)^2 * 5 nA * 20 kOhm
    model = fesca(hi=second(resistance=20e3))
    assert model.second.delay(2e-12, 5e-9, 27.0, 1.2, 0.55) == pytest.approx(64e-6, rel=1e-9)
    assert step_hi(model) == pytest.approx(0.25 + 64e-6, rel=1e-9)


def test_lag_lowers_the_output_in_proportion_to_the_current():
    assert step_hi(fesca(hi=second(lag=80e3))) == pytest.approx(0.25 - 0.4e-3, rel=1e-9)
    assert step_hi(fesca(hi=second(lag=80e3)), sense=10e-9) == pytest.approx(0.5 - 0.8e-3, rel=1e-9)


def test_settling_charge_lands_on_cf_and_cr():
    # 1 fC at most, through 1 - exp(-0.5 ms / 0.2 ms), off 10 pF
    model = fesca(settle=5e-3, hi=second())
    expected = 1e-15 * (1 - math.exp(-2.5)) / 10e-12
    assert step_hi(model) == pytest.approx(0.25 - expected, rel=1e-9)


def test_second_range_needs_its_parameters():
    with pytest.raises(ModelError):
        step_hi(fesca())
    with pytest.raises(ModelError):
        second(cr=0.0)
    with pytest.raises(ModelError):
        second(lag=math.nan)


def test_kt_over_c():
    assert fesca().reset_noise(27.0) == pytest.approx(1.380649e-23 * 300.15 / 2e-12)


def test_table_interpolates_and_refuses_outside():
    values = Table(TEMPS, SUPPLIES, np.array([[1.0, 2.0], [3.0, 4.0]]))
    assert values.at(35.0, 1.2) == pytest.approx(2.5)
    with pytest.raises(ModelError):
        values.at(80.0, 1.2)
    with pytest.raises(ModelError):
        Table(TEMPS, SUPPLIES, np.array([[1.0, math.nan], [3.0, 4.0]]))


POINT = "point temp={t} vdd={v} vout={vout} iin=0.3 vrep=0.302 residual_pa=-0.03 loop_g_s=5e-11 vrep_c_f=2e-13"


def point_log():
    return "\n".join(POINT.format(t=t, v=v, vout=vout) for t in (0, 70) for v in (1.08, 1.32) for vout in (0.3, 0.86))


def test_operating_points_fill_the_tables():
    leakage, balance, conductance, capacitance = operating_points(records(point_log(), "point"))
    assert leakage.at(35.0, 1.2, 0.5) == pytest.approx(-0.03e-12)
    assert balance.at(0.0, 1.08) == pytest.approx(2e-3)
    assert capacitance.at(70.0, 1.32) / conductance.at(70.0, 1.32) == pytest.approx(4e-3)


RANGE = "range temp={t} vdd={v} vout={vout} leakage_pa={leakage} range_r_ohm={r}"


def range_log(leakage=-0.01, r=15e3):
    return "\n".join(RANGE.format(t=t, v=v, vout=vout, leakage=leakage, r=r * (1 + vout))
                     for t in (0, 70) for v in (1.08, 1.32) for vout in (0.3, 0.86))


def test_range_points_take_the_residual_out():
    residual = operating_points(records(point_log(), "point"))[0]
    own, resistance = range_points(records(range_log(), "range"), residual)
    assert own.at(35.0, 1.2, 0.5) == pytest.approx(0.02e-12)
    assert resistance.at(0.0, 1.08, 0.3) == pytest.approx(19.5e3)
    assert resistance.at(70.0, 1.32, 0.86) == pytest.approx(27.9e3)


SHORT_HI = "short_hi sense_a=5e-9 total_f=1e-11 vout_v=0.33 lag_v={lag}"


def test_slope_run_gives_cr_and_the_lag():
    # the ramp sits 0.3 mV low, and 80 uV of that is hidden by the delay of Cr's charge at 25 kOhm
    hi = second_range(records(SHORT_HI.format(lag=0.3e-3), "short_hi"), 2e-12, levels(0.0), levels(25e3), 27.0, 1.2)
    assert hi.cr == pytest.approx(8e-12)
    assert hi.lag == pytest.approx(0.38e-3 / 5e-9)


def test_missing_or_garbled_block_results_fail():
    with pytest.raises(BlockError):
        records("nothing here\n", "point")
    with pytest.raises(BlockError):
        records("point temp=0 vdd=1.08 residual_pa=oops", "point")
    with pytest.raises(BlockError):
        records("point temp=0 vdd", "point")
    with pytest.raises(BlockError):
        operating_points(records(point_log(), "point")[:-1])
    short = "short edge=1e-09 vcm=0.3 offset_v=6e-05 inject_v=1.3e-04 error0_v=-1e-3 cf_f=2.2e-12"
    with pytest.raises(BlockError):
        start_of_window(records(short, "short"))
    with pytest.raises(BlockError):
        start_of_window(records(short.replace(" cf_f=2.2e-12", "") + "\n" + short.replace("edge=1e-09", "edge=1e-07")
                                + "\n" + short.replace("vcm=0.3", "vcm=0.35"), "short"))
    with pytest.raises(BlockError):
        range_points(records(range_log().replace(" range_r_ohm=", " r="), "range"), levels(0.0))
    with pytest.raises(BlockError):
        second_range(records(SHORT_HI.format(lag=0) + "\n" + SHORT_HI.format(lag=0), "short_hi"),
                     2e-12, levels(0.0), levels(0.0), 27.0, 1.2)
    with pytest.raises(ModelError):
        second_range(records(SHORT_HI.format(lag=0).replace("1e-11", "1.9e-12"), "short_hi"),
                     2e-12, levels(0.0), levels(0.0), 27.0, 1.2)
