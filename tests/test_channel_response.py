import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from channel import response  # noqa: E402

PULSE = dict(amplitude=1.0, start=200e-12, width=100e-12, edge=25e-12)


def trapezoid(t, amplitude, start, width, edge):
    corners = [start, start + edge, start + width, start + width + edge]
    return np.interp(t, corners, [0, amplitude, amplitude, 0])


def ramp_through_rc(t, tau):
    """Response of a single-pole lowpass to a unit-slope ramp that starts at zero."""
    t = np.maximum(t, 0)
    return t - tau * (1 - np.exp(-t / tau))


def test_series_divider(tmp_path):
    f, s11, s21 = response.measure_ac("rseries in out 50", tmp_path, fstop=1e9, step=0.1e9)
    assert np.allclose(s21, 2 / 3, atol=1e-6)
    assert np.allclose(s11, 1 / 3, atol=1e-6)
    assert response.loss_db(f, s21, 0.5e9) == pytest.approx(20 * np.log10(1.5), abs=1e-4)


def test_shunt_divider(tmp_path):
    circuit = "rshunt in 0 50\nvshort in out 0"
    _, s11, s21 = response.measure_ac(circuit, tmp_path, fstop=1e9, step=0.1e9)
    assert np.allclose(s21, 2 / 3, atol=1e-6)
    assert np.allclose(s11, -1 / 3, atol=1e-6)


def test_series_inductor_phase(tmp_path):
    f, _, s21 = response.measure_ac("lseries in out 1n", tmp_path, fstop=10e9, step=1e9)
    expected = 2 * 50 / (100 + 2j * np.pi * f * 1e-9)
    assert np.allclose(s21, expected, atol=1e-6)


def test_flat_transfer_returns_the_pulse():
    # a wide grid, since the corners of the bare trapezoid ring where its spectrum is cut off
    f = np.arange(20001) * 20e6
    t, v = response.pulse_response(f, np.full(f.shape, 0.5), **PULSE)
    expected = trapezoid(t, 0.5, PULSE["start"], PULSE["width"], PULSE["edge"])
    assert np.max(np.abs(v - expected)) < 0.005


def test_lowpass_response_is_causal():
    tau = 30e-12
    f = np.arange(8001) * 10e6
    t, v = response.pulse_response(f, 1 / (1 + 2j * np.pi * f * tau), **PULSE)
    start, width, edge = PULSE["start"], PULSE["width"], PULSE["edge"]
    expected = (ramp_through_rc(t - start, tau) - ramp_through_rc(t - start - edge, tau)
                - ramp_through_rc(t - start - width, tau)
                + ramp_through_rc(t - start - width - edge, tau)) / edge
    assert np.max(np.abs(v - expected)) < 0.005


def test_deviation_is_relative_to_reference_peak():
    t = np.linspace(0, 1, 101)
    reference = 2 * np.sin(np.pi * t)
    assert response.deviation(t, reference + 0.1, t, reference) == pytest.approx(0.05)


def test_uneven_grid_is_refused():
    with pytest.raises(response.MeasurementError, match="uniform frequency grid"):
        response.pulse_response(np.array([1e6, 2e6, 3e6]), np.ones(3), **PULSE)
