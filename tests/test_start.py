import math
import pathlib

import numpy as np
import pytest

from smitx import measure, start

CASES = pathlib.Path(__file__).parent / "cases"
TAU = 4e-9
EDGE = 10e-9


def test_rising_exponential_settles_at_tau_ln_100():
    t = np.arange(0, 100e-9, 1e-12)
    v = 0.9 * np.where(t > EDGE, 1 - np.exp(-(t - EDGE) / TAU), 0.0)
    assert start.settle_time(t, v, 0.9, EDGE) == pytest.approx(TAU * math.log(100), rel=1e-3)


def test_falling_exponential_from_above():
    t = np.arange(0, 100e-9, 1e-12)
    v = 1.2 + 0.6 * np.where(t > EDGE, np.exp(-(t - EDGE) / TAU), 1.0)
    # the band is 12 mV, so the node enters it when 0.6 exp(-t / tau) is 0.012
    assert start.settle_time(t, v, 1.2, EDGE) == pytest.approx(TAU * math.log(50), rel=1e-3)


def test_overshoot_counts_the_last_entry():
    t = np.arange(0, 100e-9, 1e-12)
    peak = EDGE + 2e-9
    ramp = np.clip((t - EDGE) / 2e-9, 0, 1) * 1.05
    tail = np.where(t > peak, 1 + 0.05 * np.exp(-(t - peak) / TAU), ramp)
    v = 0.8 * tail
    # the rise passes into the band near 1.9 ns; the return from 5% enters at tau ln 5 after the peak
    assert start.settle_time(t, v, 0.8, EDGE) == pytest.approx(2e-9 + TAU * math.log(5), rel=1e-3)


def test_node_inside_the_band_from_the_start_settles_at_zero():
    t = np.linspace(0, 50e-9, 501)
    v = np.full_like(t, 1.0) + 0.005 * np.sin(t / 3e-9)
    assert start.settle_time(t, v, 1.0, EDGE) == 0.0


def test_node_that_never_settles_is_beyond_the_run():
    t = np.arange(0, 100e-9, 1e-12)
    v = 0.9 * np.where(t > EDGE, 1 - np.exp(-(t - EDGE) / 40e-9), 0.0)
    assert start.settle_time(t, v, 0.9, EDGE, name="xdriver.slow") == math.inf
    times = {"fast": 5e-9, "slow": start.settle_time(t, v, 0.9, EDGE)}
    assert start.slowest(times) == ("slow", math.inf)


def test_node_that_leaves_the_band_at_the_end_is_beyond_the_run():
    t = np.arange(0, 100e-9, 1e-12)
    v = np.where(t > 99e-9, 1.05, 1.0)
    assert start.settle_time(t, v, 1.0, EDGE) == math.inf


def test_negative_final_uses_its_size():
    t = np.arange(0, 100e-9, 1e-12)
    v = -0.5 * np.where(t > EDGE, 1 - np.exp(-(t - EDGE) / TAU), 0.0)
    assert start.settle_time(t, v, -0.5, EDGE) == pytest.approx(TAU * math.log(100), rel=1e-3)


@pytest.mark.parametrize("final", [0.0, float("nan")])
def test_final_without_a_band_fails(final):
    t = np.linspace(0, 50e-9, 51)
    with pytest.raises(measure.MeasureError, match="band"):
        start.settle_time(t, np.ones_like(t), final, EDGE)


def test_start_outside_the_run_fails():
    t = np.linspace(0, 50e-9, 51)
    with pytest.raises(measure.MeasureError, match="not inside the run"):
        start.settle_time(t, np.ones_like(t), 1.0, 60e-9)


def test_garbled_waveform_fails():
    t = np.linspace(0, 50e-9, 51)
    v = np.ones_like(t)
    v[20] = np.nan
    with pytest.raises(measure.MeasureError, match="not a number"):
        start.settle_time(t, v, 1.0, EDGE)
    with pytest.raises(measure.MeasureError):
        start.settle_time(t, v[:-1], 1.0, EDGE)


def test_missing_node_fails():
    t = np.linspace(0, 50e-9, 51)
    with pytest.raises(measure.MeasureError, match="no waveform of xdriver.gate"):
        start.settle_times(t, {"vtail": np.ones_like(t)}, {"vtail": 1.0, "xdriver.gate": 0.9}, EDGE)


def test_no_nodes_fails():
    with pytest.raises(measure.MeasureError):
        start.settle_times(np.linspace(0, 1, 5), {}, {}, 0.1)


def test_slowest_in_either_order():
    assert start.slowest({"a": 3e-9, "b": 12e-9}) == ("b", 12e-9)
    assert start.slowest({"b": 12e-9, "a": 3e-9}) == ("b", 12e-9)
    with pytest.raises(measure.MeasureError):
        start.slowest({})


def test_settle_times_by_node():
    t = np.arange(0, 100e-9, 1e-12)
    fast = 0.9 * np.where(t > EDGE, 1 - np.exp(-(t - EDGE) / TAU), 0.0)
    slow = 0.9 * np.where(t > EDGE, 1 - np.exp(-(t - EDGE) / (2 * TAU)), 0.0)
    times = start.settle_times(t, {"fast": fast, "slow": slow}, {"fast": 0.9, "slow": 0.9}, EDGE)
    assert times["slow"] == pytest.approx(2 * times["fast"], rel=1e-3)
    assert start.slowest(times)[0] == "slow"


def test_metered_driver_gives_each_instance_its_own_sources():
    text, ports, instances = start.metered_driver((CASES / "start_driver.sp").read_text())
    assert ports == ["iref", "on", "padp", "vdd", "vddl", "gnd"]
    assert instances == {"xbias": "bias", "xdac": "current_dac", "xpad": "pad"}
    lines = text.splitlines()
    assert lines[0].split()[:2] == [".subckt", start.METERED]
    assert "vmeter_xbias_vdd vdd vdd_xbias 0" in lines
    assert "vmeter_xdac_vddl vddl vddl_xdac 0" in lines
    assert not any(line.startswith("vmeter_xbias_vddl") for line in lines)
    dac = next(line for line in lines if line.startswith("xdac"))
    assert dac.split()[-4:] == ["vdd_xdac", "vddl_xdac", "gnd", "current_dac"]


def test_block_currents_and_totals():
    values = {start.meter_name("xbias", "vdd"): 0.5e-3, start.meter_name("xdac", "vdd"): 0.2e-3,
              start.meter_name("xdac", "vddl"): 1e-6}
    currents, totals = start.block_currents(values, {"xbias": "bias", "xdac": "current_dac"})
    assert currents[("xbias", "vdd")] == 0.5e-3
    assert totals["vdd"] == pytest.approx(0.7e-3)
    assert totals["vddl"] == pytest.approx(1e-6)


def test_block_currents_without_any_meter_fail():
    with pytest.raises(measure.MeasureError, match="no block current"):
        start.block_currents({"i(vother)": 1e-3}, {"xbias": "bias"})


def test_ramped_sources_hold_their_final_value_for_the_operating_point():
    text = "vvdd vddsource 0 pwl(0 0 1e-07 2.5000)\nvmod0 mod0 0 1.2\nvsel0 sel0 0 0\nrvdd vddsource vdd 0.02\n"
    lines = start.ramped(text, 1e-7).splitlines()
    assert lines[0] == "vvdd vddsource 0 dc 2.5000 pwl(0 0 1e-07 2.5000)"
    assert lines[1] == "vmod0 mod0 0 dc 1.2 pwl(0 0 1e-07 1.2)"
    assert lines[2:] == ["vsel0 sel0 0 0", "rvdd vddsource vdd 0.02"]


def test_overshoot_of_a_rising_node():
    t = np.arange(0, 100e-9, 1e-12)
    peak = EDGE + 2e-9
    v = 0.8 * np.where(t > peak, 1 + 0.05 * np.exp(-(t - peak) / TAU), np.clip((t - EDGE) / 2e-9, 0, 1) * 1.05)
    assert start.overshoot(t, v, 0.8, EDGE) == pytest.approx(0.05, rel=1e-3)


def test_overshoot_of_a_falling_node_and_none():
    t = np.arange(0, 100e-9, 1e-12)
    v = 1.0 + 0.5 * np.where(t > EDGE, np.exp(-(t - EDGE) / TAU) * np.cos((t - EDGE) / TAU * 2), 1.0)
    dip = 0.5 * np.min(np.exp(-np.linspace(0, 20, 20001)) * np.cos(np.linspace(0, 20, 20001) * 2))
    assert start.overshoot(t, v, 1.0, EDGE) == pytest.approx(-dip, rel=1e-3)
    plain = 1.0 + 0.5 * np.where(t > EDGE, np.exp(-(t - EDGE) / TAU), 1.0)
    assert start.overshoot(t, plain, 1.0, EDGE) == 0.0


def test_idle_tap_nodes_are_left_out():
    nodes = start.measured_nodes(0, 10)
    assert "xdriver.xout.pre_degen" not in nodes and "xdriver.ibpre" not in nodes
    assert "xdriver.xout.post_degen" in nodes and "xdriver.xout.main_degen" in nodes
    both = start.measured_nodes(1, 10)
    assert "xdriver.xout.pre_degen" in both and len(both) == len(nodes) + 3
