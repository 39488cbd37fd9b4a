"""Measurements on simulated waveforms: far-end eye and errors, energy, baseline, swing."""

import numpy as np

from . import prbs


class MeasureError(ValueError):
    pass


def _series(t, v, name):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.size < 2 or t.shape != v.shape:
        raise MeasureError(f"{name}: time and values must be equal 1-D arrays of two points or more")
    if not np.all(np.isfinite(v)) or not np.all(np.isfinite(t)):
        raise MeasureError(f"{name}: the waveform holds a value that is not a number")
    if np.any(np.diff(t) < 0):
        raise MeasureError(f"{name}: time runs backwards")
    return t, v


def _window(t, start, stop, name):
    if not (t[0] <= start < stop <= t[-1] + 1e-15):
        raise MeasureError(f"{name}: the window {start:.4g} to {stop:.4g} s is not inside the run "
                           f"({t[0]:.4g} to {t[-1]:.4g} s)")


def sample(t, v, times):
    return np.interp(times, t, v)


def eye(t, v, ui, first, bits, band=0.02, step=1e-12):
    """The far-end slicer at its best phase, with the eye around it.

    Bits are sampled at first + phase + k ui for k < bits, with the phase scanned over one ui.
    A sample within +/- band of zero is undecided and counts as an error. The reference is
    PRBS7 at the alignment with the fewest errors. Returns a dict with errors, bits, phase (s),
    height (V, at the best phase), width (ui, the span of phases where every one is above
    +band and every zero below -band) and the PRBS7 offset."""
    t, v = _series(t, v, "eye")
    if bits < 7:
        raise MeasureError("eye: at least 7 bits are needed to find the PRBS7 phase")
    if band < 0 or ui <= 0 or step <= 0:
        raise MeasureError("eye: ui and step must be positive and band not negative")
    _window(t, first, first + bits * ui, "eye")
    phases = np.arange(0.0, ui, step)
    index = np.arange(bits)
    grid = first + phases[:, None] + index[None, :] * ui
    if grid[-1, -1] > t[-1]:
        grid = np.minimum(grid, t[-1])
    samples = np.interp(grid, t, v)

    rough = int(np.argmax(np.min(np.abs(samples), axis=1)))
    _, offset = prbs.check(_decide(samples[rough], band))
    reference = prbs.prbs7(prbs.PERIOD)
    truth = np.array([reference[(offset + k) % prbs.PERIOD] for k in index], dtype=bool)
    if truth.all() or not truth.any():
        raise MeasureError("eye: the compared bits are all equal")

    heights = _heights(samples, truth)
    best = int(np.argmax(heights))
    decisions = _decide(samples[best], band)
    errors, offset = prbs.check(decisions)

    # the width scan runs a whole ui either side of the best phase, so an eye that
    # straddles the first phase of the grid is measured in one piece
    around = phases[best] + np.arange(-ui, ui, step)
    grid = first + around[:, None] + index[None, :] * ui
    _window(t, grid.min(), grid.max(), "eye")
    wide = np.interp(grid, t, v)
    lows, highs = _levels(wide, truth)
    is_open = (highs > band) & (lows < -band)
    width = _open_span(is_open, int(round(ui / step))) * step / ui
    return {
        "errors": errors,
        "bits": bits,
        "phase": phases[best],
        "height": heights[best],
        "width": width,
        "offset": offset,
    }


def _levels(samples, truth):
    lows = np.max(np.where(truth[None, :], -np.inf, samples), axis=1)
    highs = np.min(np.where(truth[None, :], samples, np.inf), axis=1)
    return lows, highs


def _heights(samples, truth):
    lows, highs = _levels(samples, truth)
    return highs - lows


def _decide(values, band):
    return [1 if x > band else 0 if x < -band else None for x in values]


def _open_span(is_open, centre):
    """Phases open in a row around the centre."""
    if not is_open[centre]:
        return 0
    high = centre
    while high + 1 < len(is_open) and is_open[high + 1]:
        high += 1
    low = centre
    while low > 0 and is_open[low - 1]:
        low -= 1
    return high - low + 1


def mean_over(t, v, start, stop):
    """Time average of a waveform over a window, by the trapezoid rule."""
    t, v = _series(t, v, "mean")
    _window(t, start, stop, "mean")
    inside = (t > start) & (t < stop)
    tt = np.concatenate(([start], t[inside], [stop]))
    vv = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return float(np.trapezoid(vv, tt) / (stop - start))


def energy_per_bit(t, supplies, start, stop, bitrate):
    """Joules a bit: the mean power drawn from each (volts, current) supply over the window.

    Currents are those flowing out of each source's positive terminal into the circuit."""
    if not supplies:
        raise MeasureError("energy: no supply given")
    if bitrate <= 0:
        raise MeasureError("energy: the bit rate must be positive")
    power = 0.0
    for volts, current in supplies:
        if volts <= 0:
            raise MeasureError("energy: a supply voltage must be positive")
        power += volts * mean_over(t, current, start, stop)
    if power <= 0:
        raise MeasureError("energy: the supplies deliver no power; check the current sign")
    return power / bitrate


def settled_levels(t, v, first, ui, run, periods):
    """Mean high and low of a square pattern of run ones and run zeros, over the last half of each run."""
    t, v = _series(t, v, "swing")
    if run < 2 or periods < 1:
        raise MeasureError("swing: a run of two bits or more and one period or more are needed")
    stop = first + 2 * run * ui * periods
    _window(t, first, stop, "swing")
    highs, lows = [], []
    for period in range(periods):
        base = first + 2 * run * ui * period
        highs.append(mean_over(t, v, base + run * ui / 2, base + run * ui))
        lows.append(mean_over(t, v, base + run * ui * 1.5, base + 2 * run * ui))
    return float(np.mean(highs)), float(np.mean(lows))


def swing(t, vp, vn, first, ui, run, periods):
    """Differential peak-to-peak swing of the square pattern, volts, ones first."""
    high, low = settled_levels(t, np.asarray(vp) - np.asarray(vn), first, ui, run, periods)
    return high - low
