import json

import pytest

from model import plant
from smitx import bench
from smitx.spice import SimulationError

CODES = (712, 323)


def readings(a0, a1, offset, c0, c_mod, c_bias, codes=CODES):
    """Pad readings of each point from known plant coefficients (V, V per code)."""
    modulation, sink = codes
    out = []
    for step_mod, step_bias, bit in plant.POINTS:
        code, bias = modulation + step_mod, sink + step_bias
        sign = 1 if bit else -1
        out.append((sign * (a0 + a1 * code) / 2 + offset, c0 + c_mod * code + c_bias * bias))
    return out


def test_the_fit_returns_known_coefficients():
    found = plant.fit_plant("typ", 2.5, CODES, readings(0.010, 1.2e-3, 0.0005, 2.49, -0.54e-3, -0.39e-3))
    assert found["swing_mvppd"] == pytest.approx([10.0, 1.2], rel=1e-6)
    assert found["cm_v"] == pytest.approx([2.49, -0.54e-3, -0.39e-3], rel=1e-6)
    assert found["corner"] == "typ" and found["vdd"] == 2.5
    assert found["comparator_offset_mv"] == 0.0
    # 10 nF across 46 ohm and the far end's 50 ohm
    assert found["cm_tau_ns"] == pytest.approx(960, rel=1e-6)
    # a common-mode step reaches the pad at once through 50 ohm beside 46
    assert found["cm_instant"] == pytest.approx(50 / 96, rel=1e-6)
    json.dumps(found)


def test_the_pole_follows_the_termination():
    slow = plant.fit_plant("slow", 2.375, CODES, readings(0.01, 1.2e-3, 0, 2.4, -0.5e-3, -0.4e-3))
    assert slow["cm_tau_ns"] == pytest.approx(10 * (bench.termination("slow") + 50), rel=1e-6)
    assert slow["cm_tau_ns"] > 960


def test_a_swing_that_falls_with_the_code_fails():
    with pytest.raises(SimulationError, match="does not rise"):
        plant.fit_plant("typ", 2.5, CODES, readings(0.9, -0.1e-3, 0, 2.49, -0.5e-3, -0.4e-3))


def test_missing_readings_fail():
    with pytest.raises(SimulationError, match="readings"):
        plant.fit_plant("typ", 2.5, CODES, readings(0.01, 1.2e-3, 0, 2.49, -0.5e-3, -0.4e-3)[:3])


def test_the_points_step_each_code_and_the_data_both_ways():
    text = plant.plant_control(2.5, 1.2, CODES)
    assert text.count("\nop\n") == len(plant.POINTS)
    # 712 + 40 = 752 clears bit 3 and sets bits 4 and 5; 323 + 40 = 363 sets bits 3 and 5
    assert "alter vmod3 dc = 0\nalter vmod4 dc = 1.2\nalter vmod5 dc = 1.2" in text
    assert "alter vmod3 dc = 1.2\nalter vmod4 dc = 0\nalter vmod5 dc = 0" in text
    assert "alter vsink3 dc = 1.2\nalter vsink5 dc = 1.2" in text
    assert text.count("alter vmainp dc = 2.5000") == 2
    assert text.count("alter vmainp dc = 2.2000") == 2
    for index in range(len(plant.POINTS)):
        assert f'echo "point{index}_diff = $&diff"' in text


def test_the_far_end_carries_no_common_mode_current():
    text = plant.far_end_balanced(2.5)
    assert "rfarend farp farn 100" in text
    assert "ccouple" not in text and "rterm" not in text
