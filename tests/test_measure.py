import numpy as np
import pytest

from smitx import measure, prbs

UI = 100e-12


def nrz(bits, amplitude, edge, step=1e-12, start=0.0):
    """Trapezoidal NRZ: each transition ramps linearly over edge, starting at the bit boundary."""
    t = np.arange(0, (len(bits) + 1) * UI, step)
    levels = np.where(np.array(bits) > 0, amplitude, -amplitude)
    v = np.empty_like(t)
    for i, time in enumerate(t):
        k = min(int(time // UI), len(bits) - 1)
        previous = levels[k - 1] if k > 0 else levels[0]
        into = time - k * UI
        if into < edge:
            v[i] = previous + (levels[k] - previous) * into / edge
        else:
            v[i] = levels[k]
    return t + start, v


@pytest.fixture(scope="module")
def stream():
    return prbs.prbs7(127 + 40)[20:20 + 150]


def test_eye_of_a_clean_trapezoid(stream):
    t, v = nrz(stream, 0.1, 20e-12)
    result = measure.eye(t, v, UI, 5 * UI, 140, band=0.02)
    assert result["errors"] == 0
    assert result["bits"] == 140
    assert result["height"] == pytest.approx(0.2, abs=1e-3)
    assert result["width"] == pytest.approx(1 - 20e-12 * 0.02 / 0.1 / UI, abs=0.02)
    assert result["offset"] == 25


def test_eye_scales_with_amplitude(stream):
    t, v = nrz(stream, 0.05, 20e-12)
    result = measure.eye(t, v, UI, 5 * UI, 140, band=0.02)
    assert result["height"] == pytest.approx(0.1, abs=1e-3)
    assert result["width"] == pytest.approx(1 - 20e-12 * 0.02 / 0.05 / UI, abs=0.02)


def test_eye_width_shrinks_with_slow_edges(stream):
    t, v = nrz(stream, 0.1, 60e-12)
    result = measure.eye(t, v, UI, 5 * UI, 140, band=0.02)
    assert result["width"] == pytest.approx(1 - 60e-12 * 0.02 / 0.1 / UI, abs=0.02)


def test_eye_counts_a_flipped_bit_and_a_bit_inside_the_band(stream):
    damaged = list(stream)
    damaged[60] ^= 1
    t, v = nrz(damaged, 0.1, 20e-12)
    v[(t > 80.2 * UI) & (t < 80.98 * UI)] = 0.01
    result = measure.eye(t, v, UI, 5 * UI, 140, band=0.02)
    assert result["errors"] == 2
    assert result["height"] <= 0


def test_eye_of_an_inverted_stream_fails_the_check(stream):
    t, v = nrz(stream, 0.1, 20e-12)
    result = measure.eye(t, -v, UI, 5 * UI, 140, band=0.02)
    assert result["errors"] > 40


def test_eye_rejects_garbage(stream):
    t, v = nrz(stream, 0.1, 20e-12)
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.eye(t, bad, UI, 5 * UI, 140)
    with pytest.raises(measure.MeasureError):
        measure.eye(t, v, UI, 100 * UI, 140)
    with pytest.raises(measure.MeasureError):
        measure.eye(t[:1], v[:1], UI, 0, 10)
    assert measure.eye(t, np.full_like(v, 0.1), UI, 5 * UI, 140)["errors"] > 40


def test_energy_per_bit_known_answer():
    t = np.linspace(0, 10e-9, 1001)
    supplies = [(2.5, np.full_like(t, 10e-3)), (1.2, np.full_like(t, 5e-3))]
    energy = measure.energy_per_bit(t, supplies, 1e-9, 9e-9, 10e9)
    assert energy == pytest.approx(3.1e-12, rel=1e-6)
    assert measure.energy_per_bit(t, supplies[::-1], 1e-9, 9e-9, 10e9) == pytest.approx(energy)


def test_energy_counts_a_pulse_by_its_time_average():
    t = np.linspace(0, 10e-9, 10001)
    current = np.where((t >= 2e-9) & (t < 4e-9), 20e-3, 0.0)
    energy = measure.energy_per_bit(t, [(2.5, current)], 0, 10e-9, 10e9)
    assert energy == pytest.approx(2.5 * 20e-3 * 0.2 / 10e9, rel=2e-3)


def test_energy_rejects_a_wrong_sign_and_a_bad_window():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(measure.MeasureError):
        measure.energy_per_bit(t, [(2.5, -np.ones_like(t))], 1e-9, 9e-9, 10e9)
    with pytest.raises(measure.MeasureError):
        measure.energy_per_bit(t, [(2.5, np.ones_like(t))], 1e-9, 12e-9, 10e9)
    with pytest.raises(measure.MeasureError):
        measure.energy_per_bit(t, [], 1e-9, 9e-9, 10e9)


def square(run, periods, high, low, edge=20e-12, ones_first=True):
    bits = ([1] * run + [0] * run) * periods
    if not ones_first:
        bits = [1 - b for b in bits]
    t, v = nrz(bits, 1.0, edge)
    return t, np.where(v > 0, low + (high - low) * (v + 1) / 2, low + (high - low) * (v + 1) / 2)


def test_swing_of_a_square_pattern():
    t, diff = square(32, 2, 0.4, -0.4)
    vp, vn = 2.0 + diff / 2, 2.0 - diff / 2
    assert measure.swing(t, vp, vn, 0, UI, 32, 2) == pytest.approx(0.8, abs=1e-6)
    assert measure.swing(t, vn, vp, 0, UI, 32, 2) == pytest.approx(-0.8, abs=1e-6)


def test_swing_sees_the_wrong_phase():
    t, diff = square(32, 2, 0.4, -0.4, ones_first=False)
    assert measure.swing(t, diff, np.zeros_like(diff), 0, UI, 32, 2) == pytest.approx(-0.8, abs=1e-6)
    high, low = measure.settled_levels(t, diff + 0.1, 0, UI, 32, 2)
    assert (high, low) == pytest.approx((-0.3, 0.5), abs=1e-6)


def test_swing_rejects_a_short_record():
    t, diff = square(32, 1, 0.4, -0.4)
    with pytest.raises(measure.MeasureError):
        measure.swing(t, diff, diff * 0, 0, UI, 32, 3)


def test_mean_over_a_ramp():
    t = np.linspace(0, 1, 11)
    assert measure.mean_over(t, 2 * t, 0.25, 0.75) == pytest.approx(1.0)


def test_rising_crossing_of_the_pad_pattern():
    from smitx import calbench
    t = np.linspace(0, 10e-9, 10001)
    v = np.sin(2 * np.pi * t / 4e-9 - 0.3)
    first = calbench.crossing(t, v, 1e-9)
    assert first == pytest.approx(0.3 / (2 * np.pi) * 4e-9 + 4e-9, abs=2e-12)
    with pytest.raises(measure.MeasureError):
        calbench.crossing(t, -np.ones_like(t), 0)
