"""The plan's codes that the model bench runs with, checked by hand from the plan's scale."""

import pytest

from smitx import bench


def test_typical_codes_from_the_plan_scale():
    # 0.4 V x (1/46 + 1/50) = 16.70 mA at 23.4 uA a code; 0.5 V / 46 - 8.35 mA = 2.52 mA at 7.81 uA a code
    assert bench.plan_codes("typ") == (712, 323)


def test_codes_follow_the_termination():
    # the slow sheet and 105 C raise the termination, so both the tail and the sink fall
    slow, typ = bench.plan_codes("slow"), bench.plan_codes("typ")
    assert slow[0] < typ[0] and slow[1] < typ[1]
    assert bench.termination("slow") == pytest.approx(65.1, abs=0.2)


def test_termination_follows_sheet_and_temperature():
    assert bench.termination("typ") == pytest.approx(46.0)
    assert bench.termination("slow") == pytest.approx(65.2, abs=0.2)
    assert bench.termination("fast") == pytest.approx(31.4, abs=0.2)


def test_codes_are_clamped_to_the_dac():
    assert bench.code(-1e-3, bench.SINK_STEP) == 0
    assert bench.code(1.0, bench.MOD_STEP) == 1023


def test_unknown_corner_fails():
    with pytest.raises(Exception):
        bench.plan_codes("nokit")
