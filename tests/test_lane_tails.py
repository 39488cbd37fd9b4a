import pathlib

import numpy as np
import pytest

from smitx import lanedeck
from smitx.measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
STAGE = (ROOT / "tests" / "cases" / "lane_output_stage.sp").read_text()
UI = 100e-12


def steady(volts, stop=4e-9, points=401):
    t = np.linspace(0, stop, points)
    return t, np.full_like(t, volts)


def test_the_rule_finds_each_tap_and_only_its_tails():
    tails = lanedeck.output_stage_tails(STAGE)
    assert tails == {
        "pre": [("xrtailpre", "pre_degen", "gnd")],
        "main": [("xrtailmain1", "main_degen1", "gnd"), ("xrtailmain2", "main_degen2", "gnd")],
        "post": [("xrtailpost", "post_degen", "gnd")],
    }


def test_a_tap_without_a_tail_fails_by_name():
    text = STAGE.replace("xqtailpost post_emitter", "xqtailpost elsewhere")
    with pytest.raises(MeasureError, match="no tail hangs from the post pair"):
        lanedeck.output_stage_tails(text)


def test_a_tail_without_a_degeneration_fails_by_name():
    text = STAGE.replace("xrtailpre pre_degen gnd gnd", "xrtailpre pre_degen other gnd")
    with pytest.raises(MeasureError, match="pre tail xqtailpre has no resistor"):
        lanedeck.output_stage_tails(text)


def test_a_missing_pair_fails_by_name():
    text = STAGE.replace("mainp_base main_emitter", "elsewhere main_emitter").replace(
        "mainn_base main_emitter", "elsewhere main_emitter")
    with pytest.raises(MeasureError, match="no npn13G2 has its base on mainp or mainn"):
        lanedeck.output_stage_tails(text)


def test_the_output_stage_in_ip_has_all_three_tails():
    tails = lanedeck.output_stage_tails()
    assert set(tails) == {"pre", "main", "post"}
    assert all(tails[tap] for tap in tails)


def test_tail_current_is_the_voltage_over_the_resistance():
    t, v = steady(0.05)
    degenerations = {"main": [("a", "0", 5.0)], "pre": [("b", "0", 10.0)]}
    currents = lanedeck.tail_currents(t, {"a": v, "b": v / 10}, degenerations, 1e-9, 2e-9)
    assert currents["main"] == pytest.approx(0.010, rel=1e-9)
    assert currents["pre"] == pytest.approx(0.0005, rel=1e-9)


def test_tail_current_sums_a_tap_and_takes_the_lower_end_and_the_window():
    t = np.linspace(0, 4e-9, 401)
    top = 0.1 + 10 * t                        # rises 10 mV a ns
    bottom = np.full_like(t, 0.02)
    degenerations = {"main": [("top", "bottom", 4.0), ("top", "0", 8.0)]}
    currents = lanedeck.tail_currents(t, {"top": top, "bottom": bottom}, degenerations, 1e-9, 3e-9)
    middle = 0.1 + 10 * 2e-9
    assert currents["main"] == pytest.approx((middle - 0.02) / 4 + middle / 8, rel=1e-6)


def test_tail_current_without_a_waveform_fails():
    t, v = steady(0.05)
    with pytest.raises(MeasureError, match="no waveform of b"):
        lanedeck.tail_currents(t, {"a": v}, {"main": [("a", "b", 5.0)]}, 1e-9, 2e-9)


def test_tail_current_outside_the_run_fails():
    t, v = steady(0.05)
    with pytest.raises(MeasureError, match="not inside the run"):
        lanedeck.tail_currents(t, {"a": v}, {"main": [("a", "0", 5.0)]}, 3e-9, 5e-9)


def test_errors_against_the_operating_point():
    reference = {"pre": 0.5e-3, "main": 11e-3, "post": 5e-3}
    errors, worst = lanedeck.tail_errors(reference, {"pre": 0.5e-3, "main": 11.11e-3, "post": 5e-3})
    assert errors["main"] == pytest.approx(0.01, abs=1e-9)
    assert errors["pre"] == 0 and errors["post"] == 0
    assert worst == "main"


def test_a_tail_at_twice_its_current_is_a_hundred_percent_out():
    errors, worst = lanedeck.tail_errors({"main": 5e-3, "post": 5e-3}, {"main": 10e-3, "post": 5e-3})
    assert errors["main"] == pytest.approx(1.0)
    assert worst == "main"
    errors, worst = lanedeck.tail_errors({"main": 10e-3}, {"main": 5e-3})
    assert errors["main"] == pytest.approx(-0.5)


def test_the_worst_is_the_largest_in_size_in_either_order():
    reference = {"pre": 1.0, "main": 1.0}
    errors, worst = lanedeck.tail_errors(reference, {"pre": 1.03, "main": 0.95})
    assert worst == "main"
    errors, worst = lanedeck.tail_errors(reference, {"pre": 0.95, "main": 1.03})
    assert worst == "pre"


def test_a_missing_tail_fails_by_name():
    with pytest.raises(MeasureError, match="no current for the post tail"):
        lanedeck.tail_errors({"main": 1e-3, "post": 1e-3}, {"main": 1e-3})
    with pytest.raises(MeasureError, match="no operating-point current for the pre tail"):
        lanedeck.tail_errors({"main": 1e-3}, {"main": 1e-3, "pre": 1e-3})
    with pytest.raises(MeasureError, match="carries no current"):
        lanedeck.tail_errors({"main": 0.0}, {"main": 1e-3})
