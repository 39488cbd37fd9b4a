import math

import numpy as np
import pytest

from model import eye
from model.pulses import SAMPLES_PER_UI, PulseError, Pulses

UI = 100e-12
N = SAMPLES_PER_UI
LENGTH = 40 * N


def flat(cursors, start=3):
    """A pulse held flat through each UI: cursor k fills UI start + k."""
    h = np.zeros(LENGTH)
    for k, value in enumerate(cursors):
        h[(start + k) * N:(start + k + 1) * N] = value
    return h


def rc(tau_ui=1.0, start=3):
    """Response of a first-order low-pass to a one-UI bit, per unit."""
    t = np.arange(LENGTH) / N - start
    h = np.where(t < 0, 0.0, 1 - np.exp(-np.clip(t, 0, 1) / tau_ui))
    return np.where(t > 1, (1 - np.exp(-1 / tau_ui)) * np.exp(-(t - 1) / tau_ui), h) * 10e-3


def taps(h):
    """The same channel on every tap, pre and post inverted as in the output stage."""
    return Pulses(ui=UI, far={"pre": -h, "main": h, "post": -h}, near={})


def test_an_ideal_channel_gives_the_whole_pulse_and_one_ui():
    pulses = taps(flat([2e-3]))
    q = eye.combine(pulses, 0, 0)
    highs, lows = eye.worst_levels(q)
    found = eye.eye(highs, lows)
    assert found["height"] == pytest.approx(32 * 2e-3)
    assert found["width"] == pytest.approx(1.0, abs=0.01)
    margin = eye.timing_margin(highs, lows, UI, 1e-3, 0.5e-12)
    assert margin == pytest.approx(1 - 2 * 7.0344 * 0.5e-12 / UI, abs=0.01)


def test_the_taps_land_one_ui_apart_with_their_units():
    h = flat([1e-3])
    q = eye.combine(Pulses(ui=UI, far={"pre": h, "main": h, "post": h}, near={}), 2, 5)
    rows = eye.fold(q)
    assert rows[3, 0] == pytest.approx(2e-3)
    assert rows[4, 0] == pytest.approx(25e-3)
    assert rows[5, 0] == pytest.approx(5e-3)
    assert rows[2, 0] == 0 and rows[6, 0] == 0


def test_hand_summed_isi():
    # cursors -10, 100, +30, -5 mV: the worst one sits at (100 - 45) / 2 above zero
    h = flat(np.array([-10, 100, 30, -5]) * 1e-3 / 32)
    q = eye.combine(taps(h), 0, 0)
    highs, lows = eye.worst_levels(q)
    found = eye.eye(highs, lows)
    assert found["height"] == pytest.approx(55e-3)
    assert highs[found["best"]] == pytest.approx(27.5e-3)
    assert lows[found["best"]] == pytest.approx(-27.5e-3)
    voltage, timing = eye.budgets(q, UI, 1e-3)
    assert voltage["cursor"] == pytest.approx(100e-3)
    assert voltage["pre_isi"] == pytest.approx(10e-3)
    assert voltage["post_isi"] == pytest.approx(35e-3)
    assert voltage["margin"] == pytest.approx(55e-3 - 40e-3 - 2 * 7.0344e-3, abs=1e-5)
    assert timing["width"] == pytest.approx(1.0, abs=0.01)


def test_prbs7_holds_every_pattern_of_a_short_pulse():
    # four cursors span four bits, and PRBS7 holds all sixteen patterns of four bits
    h = flat(np.array([-10, 100, 30, -5]) * 1e-3 / 32)
    q = eye.combine(taps(h), 0, 0)
    bits, _ = eye.prbs_bits()
    highs, lows = eye.pattern_levels(q, bits)
    assert eye.eye(highs, lows, circular=True)["height"] == pytest.approx(55e-3)


def test_a_pattern_eye_is_the_pattern_sum():
    # one cursor of 80 mV and one of -20 mV after it: 1 0 gives 30 mV, 1 1 gives 50 mV
    h = flat(np.array([80, -20]) * 1e-3 / 32)
    q = eye.combine(taps(h), 0, 0)
    highs, lows = eye.pattern_levels(q, [1, 1, 0, 0])
    found = eye.eye(highs, lows, circular=True)
    assert found["height"] == pytest.approx(60e-3)
    assert highs[found["best"]] == pytest.approx(30e-3)
    assert lows[found["best"]] == pytest.approx(-30e-3)


def test_the_far_end_coupling_takes_off_the_pattern_mean():
    # three ones and a zero of +-40 mV average 20 mV, which the coupling capacitors remove
    q = eye.combine(taps(flat([80e-3 / 32])), 0, 0)
    highs, lows = eye.pattern_levels(q, [1, 1, 1, 0])
    found = eye.eye(highs, lows, circular=True)
    assert highs[found["best"]] == pytest.approx(20e-3)
    assert lows[found["best"]] == pytest.approx(-60e-3)


def test_the_margin_of_a_known_gaussian():
    assert eye.q_factor(0.5 * math.erfc(3 / math.sqrt(2))) == pytest.approx(3.0, abs=1e-6)
    assert eye.q_factor(1e-12) == pytest.approx(7.0344, abs=1e-3)
    # a triangular eye of 50 mV at its peak, closing over half a UI each side
    phase = np.arange(200) - 100
    highs = 0.05 * (1 - np.abs(phase) / 50)
    band = 0.02 + 7.0344e-3
    expected = (1 - band / 0.05) - 2 * 7.0344 * 0.5e-12 / UI
    assert eye.timing_margin(highs, -highs, UI, 1e-3, 0.5e-12) == pytest.approx(expected, abs=0.005)
    # twice the noise takes 7 mV more off the band each side
    wider = (1 - (0.02 + 2 * 7.0344e-3) / 0.05) - 2 * 7.0344 * 0.5e-12 / UI
    assert eye.timing_margin(highs, -highs, UI, 2e-3, 0.5e-12) == pytest.approx(wider, abs=0.005)


def test_a_closed_contour_leaves_only_the_jitter():
    highs = np.full(200, 0.01)
    assert eye.timing_margin(highs, -highs, UI, 1e-3, 0.5e-12) == pytest.approx(-2 * 7.0344 * 0.5e-2, abs=1e-4)


def test_the_bathtub_narrows_as_the_ratio_falls():
    phase = np.arange(200) - 100
    highs = 0.05 * (1 - np.abs(phase) / 50)
    bers, left, right = eye.bathtub(highs, -highs, UI, 1e-3, 0.5e-12, bers=[1e-3, 1e-12])
    assert right[0] - left[0] > right[1] - left[1] > 0
    assert left[1] == pytest.approx(-right[1], abs=0.01)


def test_the_weights_undo_a_trailing_channel():
    # a low-pass of one UI leaves e^-1 of each cursor on the next, so post ~ 32 e^-1 / (1 + e^-1)
    (pre, post), margins = eye.choose_weights(taps(rc()), 1e-3)
    assert pre == 0
    assert post in (8, 9)
    assert margins[pre, post] == margins.max()
    assert margins[0, 0] < margins[pre, post]


def test_the_weights_undo_a_leading_channel():
    (pre, post), _ = eye.choose_weights(taps(rc()[::-1].copy()), 1e-3)
    assert pre == 7
    assert post == 0


def test_settings_outside_the_registers_fail():
    pulses = taps(flat([1e-3]))
    with pytest.raises(PulseError):
        eye.combine(pulses, 8, 0)
    with pytest.raises(PulseError):
        eye.combine(pulses, 0, 16)
    with pytest.raises(PulseError):
        eye.combine(pulses, -1, 3)


def test_unequal_pulses_fail():
    h = flat([1e-3])
    with pytest.raises(PulseError, match="post pulse"):
        eye.combine(Pulses(ui=UI, far={"pre": h, "main": h, "post": h[:-5]}, near={}), 1, 1)


def test_a_garbled_pattern_fails():
    q = eye.combine(taps(flat([1e-3])), 0, 0)
    with pytest.raises(PulseError):
        eye.pattern_levels(q, [1, 1, 1, 1])
    with pytest.raises(PulseError):
        eye.pattern_levels(q, [1, 2, 0, 1])
    with pytest.raises(PulseError, match="all equal"):
        eye.pattern_levels(q, [1, 1, 0, 1], compared=[0, 1])
    with pytest.raises(PulseError):
        eye.q_factor(0)
