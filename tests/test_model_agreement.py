import numpy as np
import pytest

from model import agreement, eye
from model.pulses import SAMPLES_PER_UI, Pulses
from smitx import measure, prbs, raw

UI = 100e-12
N = SAMPLES_PER_UI
CODES = (712, 323, 0, 9)


def trailing(length=40):
    """A first-order low-pass of one UI, 10 mV a unit, on each tap; pre and post inverted."""
    t = np.arange(length * N) / N - 3
    h = np.where(t < 0, 0.0, 1 - np.exp(-np.clip(t, 0, 1)))
    h = np.where(t > 1, (1 - np.exp(-1)) * np.exp(-(t - 1)), h) * 10e-3
    return Pulses(ui=UI, far={"pre": -h, "main": h, "post": -h}, near={})


def lane_wave(pulses, codes, bits=400, offset=5):
    """The far end of a linear lane on repeating PRBS7, sampled each 1 ps, its mean taken off."""
    q = eye.combine(pulses, codes[2], codes[3])
    pattern = prbs.prbs7(prbs.PERIOD)
    v = np.zeros(bits * N + len(q))
    for m in range(bits):
        b = 2 * pattern[(offset + m) % prbs.PERIOD] - 1
        v[max(m - 1, 0) * N:(m - 1) * N + len(q)] += (b / 2 * q)[N if m == 0 else 0:]
    v = v[:bits * N]
    v -= v[200 * N:(200 + prbs.PERIOD) * N].mean()
    return np.arange(bits * N) * UI / N, v


def test_the_model_matches_a_linear_lane():
    pulses = trailing()
    t, v = lane_wave(pulses, CODES)
    found = agreement.eye_error_pct(t, v, 150 * UI, 128, pulses, CODES)
    assert found["lane_height"] == pytest.approx(found["model_height"], rel=0.01)
    assert found["error_pct"] < 1


def test_the_error_is_a_share_of_the_lane_either_way():
    pulses = trailing()
    t, v = lane_wave(pulses, CODES)
    low = agreement.eye_error_pct(t, 0.8 * v, 150 * UI, 128, pulses, CODES)
    high = agreement.eye_error_pct(t, 1.25 * v, 150 * UI, 128, pulses, CODES)
    assert low["error_pct"] == pytest.approx(25, abs=0.5)
    assert high["error_pct"] == pytest.approx(20, abs=0.5)


def test_the_model_uses_the_lane_codes():
    pulses = trailing()
    t, v = lane_wave(pulses, CODES)
    other = agreement.eye_error_pct(t, v, 150 * UI, 128, pulses, (712, 323, 0, 0))
    assert other["error_pct"] > 10


def test_a_closed_lane_eye_fails():
    pulses = trailing()
    t, v = lane_wave(pulses, CODES)
    with pytest.raises(measure.MeasureError, match="closed"):
        agreement.eye_error_pct(t, 0.01 * v, 150 * UI, 128, pulses, CODES)


def test_a_missing_lane_run_fails(tmp_path):
    with pytest.raises(raw.RawError):
        agreement.lane_agreement("typ", tmp_path, CODES, 150 * UI, 128)
