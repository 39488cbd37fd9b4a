"""Unit pulses of the three taps, cut from a run with an isolated bit on each tap in turn."""

from dataclasses import dataclass

import numpy as np

SAMPLES_PER_UI = 100
LENGTH_UI = 200
TAIL_FIT = 2e-9
LEAD = 2.3e-9
NEAR_WINDOW = 3e-9
TAIL_LIMITS = (0.1e-9, 20e-9)


class PulseError(ValueError):
    pass


@dataclass
class Pulses:
    """Far-end pulse of one unit of each tap (V, sample k at k * ui / SAMPLES_PER_UI after the
    tap's bit starts) and the near-end differential step of one unit of each tap (V)."""
    ui: float
    far: dict
    near: dict
    tail_tau: float = 0.0

    def swing(self, units):
        """Near-end differential swing of an isolated bit, Vppd."""
        return sum(units[tap] * abs(self.near[tap]) for tap in self.near)


def series(t, v, name):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.size < 2 or t.shape != v.shape:
        raise PulseError(f"{name}: time and values must be equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise PulseError(f"{name}: the waveform holds a value that is not a number")
    if np.any(np.diff(t) <= 0):
        raise PulseError(f"{name}: time does not increase")
    return t, v


def resample(t, v, start, stop, step):
    """The waveform on a uniform grid from start, for every point before stop."""
    if start < t[0] or stop > t[-1] * (1 + 1e-9):
        raise PulseError(f"the window {start * 1e9:.3f} to {stop * 1e9:.3f} ns is not inside the run "
                         f"({t[0] * 1e9:.3f} to {t[-1] * 1e9:.3f} ns)")
    grid = start + step * np.arange(int(round((stop - start) / step)))
    return np.interp(grid, t, v)


def exponential(tau, v, time_constant=None):
    """Amplitude at the first point and time constant of the exponential that fits v best in the
    least-squares sense; a given time constant is held."""
    tau = tau - tau[0]
    candidates = [time_constant] if time_constant else np.geomspace(*TAIL_LIMITS, 400)
    fits = []
    for candidate in candidates:
        shape = np.exp(-tau / candidate)
        amplitude = shape @ v / (shape @ shape)
        fits.append((float(np.sum((v - amplitude * shape) ** 2)), float(amplitude)))
    best = int(np.argmin([residual for residual, _ in fits]))
    if time_constant is None and best in (0, len(candidates) - 1):
        raise PulseError(f"the pulse tail has no decay between {TAIL_LIMITS[0] * 1e9:g} and "
                         f"{TAIL_LIMITS[1] * 1e9:g} ns")
    return fits[best][1], float(candidates[best])


def unit_pulses(t, far, near, times, stop, units, ui=100e-12, length=LENGTH_UI):
    """The far-end pulse and near-end step of one unit of each tap.

    times gives each tap's bit start. The bits follow one another, and a tap's window at the far
    end runs from its bit to LEAD after the next bit (to stop for the last), since nothing of a bit
    reaches the far end sooner. Every window's tail is fitted over its last TAIL_FIT with one
    exponential, whose time constant comes from the end of the run; the fit carries each pulse
    beyond its window to length ui, and each whole pulse is taken off the waveform before the next
    window is cut."""
    t, far = series(t, far, "far end")
    _, near = series(t, near, "near end")
    order = sorted(times, key=times.get)
    if set(order) != set(units):
        raise PulseError(f"bit times for {sorted(times)} but units for {sorted(units)}")
    for tap in order:
        if not units[tap] > 0:
            raise PulseError(f"the {tap} tap ran with no units, so it has no pulse")
    first = times[order[0]]
    if first <= t[0]:
        raise PulseError("the first bit starts with the run, so there is no baseline")
    step = ui / SAMPLES_PER_UI
    samples = length * SAMPLES_PER_UI
    far = resample(t, far - np.interp(first, t, far), first, stop, step)
    start = {tap: int(round((times[tap] - first) / step)) for tap in order}
    ends = [start[tap] + int(round(LEAD / step)) for tap in order[1:]] + [len(far)]
    fit = int(round(TAIL_FIT / step))

    # the far end must stay quiet for LEAD after the first bit
    arrival = int(np.argmax(np.abs(far) > 0.05 * np.max(np.abs(far[:ends[0]]))))
    if arrival * step <= LEAD:
        raise PulseError(f"the far end answers {arrival * step * 1e9:.2f} ns after a bit, within the "
                         f"{LEAD * 1e9:g} ns that the windows assume")

    _, time_constant = exponential(np.arange(fit) * step, far[-fit:])
    residual = far.copy()
    pulses = {}
    for tap, end in zip(order, ends):
        if end - start[tap] < 2 * fit or end > len(far):
            raise PulseError(f"the {tap} window is shorter than twice the {TAIL_FIT * 1e9:g} ns tail fit")
        window = residual[start[tap]:end]
        amplitude, _ = exponential(np.arange(fit) * step, window[-fit:], time_constant)
        beyond = np.arange(max(samples - len(window), 0)) + fit
        full = np.concatenate([window, amplitude * np.exp(-beyond * step / time_constant)])[:samples]
        overlap = min(samples, len(far) - start[tap])
        residual[start[tap]:start[tap] + overlap] -= full[:overlap]
        pulses[tap] = full / units[tap]

    steps = {}
    for tap, following in zip(order, order[1:] + [None]):
        end = times[following] if following else t[-1]
        if times[tap] + NEAR_WINDOW > end * (1 + 1e-9):
            raise PulseError(f"the {tap} bit has less than {NEAR_WINDOW * 1e9:g} ns to itself at the near end")
        edge = resample(t, near - np.interp(first, t, near), times[tap], times[tap] + NEAR_WINDOW, step)
        steps[tap] = np.trapezoid(edge, dx=step) / ui / units[tap]
    return Pulses(ui=ui, far=pulses, near=steps, tail_tau=time_constant)
