import numpy as np
import pytest

from model import runs
from model.pulses import PulseError, unit_pulses

UI = 100e-12
STEP = 1e-12
TIMES = {"pre": 0.5e-9, "post": 4.5e-9, "main": 8.5e-9}
STOP = 18.5e-9
UNITS = {"pre": 1, "main": 21, "post": 10}
# per unit: lobe peak, tail at 2.6 ns after the bit, near-end step
SHAPES = {"pre": (-10e-3, -0.3e-3, -24e-3), "main": (10e-3, 0.5e-3, 25e-3), "post": (-9e-3, -0.4e-3, -23e-3)}
TAU = 2e-9


def far_pulse(tau, peak, tail, tail_tau=TAU):
    lobe = peak * np.exp(-((tau - 2.55e-9) / 40e-12) ** 2)
    return lobe + np.where(tau > 2.6e-9, tail * np.exp(-(tau - 2.6e-9) / tail_tau), 0.0)


def near_step(tau, level, edge=20e-12):
    rise = np.clip(tau / edge, 0, 1)
    fall = np.clip((tau - UI) / edge, 0, 1)
    return level * (rise - fall)


def waveforms(times=TIMES, stop=STOP, tail_tau=TAU, units=UNITS):
    t = np.arange(0, stop + STEP / 2, STEP)
    far, near = np.zeros_like(t), np.zeros_like(t)
    for tap, at in times.items():
        peak, tail, step = SHAPES[tap]
        far += units[tap] * far_pulse(t - at, peak, tail, tail_tau)
        near += units[tap] * near_step(t - at, step)
    return t, far, near


def test_each_tap_comes_back_per_unit_with_its_tail():
    t, far, near = waveforms()
    pulses = unit_pulses(t, far, near, TIMES, STOP, UNITS, UI)
    assert pulses.tail_tau == pytest.approx(TAU, rel=0.02)
    tau = np.arange(len(pulses.far["main"])) * STEP
    for tap, (peak, tail, step) in SHAPES.items():
        expected = far_pulse(tau, peak, tail)
        assert np.max(np.abs(pulses.far[tap] - expected)) < 0.002 * abs(peak), tap
        assert pulses.near[tap] == pytest.approx(step, rel=1e-3), tap
    # beyond every window the tail is carried on: 12 ns after the pre bit it still has its own sign
    assert pulses.far["pre"][12000] == pytest.approx(far_pulse(12e-9, *SHAPES["pre"][:2]), rel=0.05)


def test_the_swing_sums_the_taps_near_end_steps():
    t, far, near = waveforms()
    pulses = unit_pulses(t, far, near, TIMES, STOP, UNITS, UI)
    assert pulses.swing({"pre": 1, "main": 21, "post": 10}) == pytest.approx(24e-3 + 21 * 25e-3 + 230e-3, rel=1e-3)
    assert pulses.swing({"pre": 0, "main": 32, "post": 0}) == pytest.approx(32 * 25e-3, rel=1e-3)


def test_garbled_waveforms_fail():
    t, far, near = waveforms()
    bad = far.copy()
    bad[5000] = np.nan
    with pytest.raises(PulseError, match="not a number"):
        unit_pulses(t, bad, near, TIMES, STOP, UNITS, UI)
    backwards = t.copy()
    backwards[100], backwards[101] = backwards[101], backwards[100]
    with pytest.raises(PulseError, match="time"):
        unit_pulses(backwards, far, near, TIMES, STOP, UNITS, UI)
    with pytest.raises(PulseError):
        unit_pulses(t, far[:-10], near, TIMES, STOP, UNITS, UI)


def test_a_tap_without_units_fails():
    t, far, near = waveforms()
    with pytest.raises(PulseError, match="pre tap ran with no units"):
        unit_pulses(t, far, near, TIMES, STOP, {"pre": 0, "main": 22, "post": 10}, UI)
    with pytest.raises(PulseError, match="units for"):
        unit_pulses(t, far, near, TIMES, STOP, {"main": 22, "post": 10}, UI)


def test_a_far_end_that_answers_early_fails():
    t, far, near = waveforms()
    early = np.roll(far, -1500)
    with pytest.raises(PulseError, match="answers"):
        unit_pulses(t, early, near, TIMES, STOP, UNITS, UI)


def test_a_tail_that_does_not_decay_fails():
    t, far, near = waveforms(tail_tau=-20e-9)
    with pytest.raises(PulseError, match="no decay"):
        unit_pulses(t, far, near, TIMES, STOP, UNITS, UI)


def test_bits_too_close_or_a_run_too_short_fail():
    close = {"pre": 0.5e-9, "post": 1.0e-9, "main": 8.5e-9}
    t, far, near = waveforms(times=close)
    with pytest.raises(PulseError, match="window"):
        unit_pulses(t, far, near, close, STOP, UNITS, UI)
    near_close = {"pre": 0.5e-9, "post": 3.0e-9, "main": 8.5e-9}
    t, far, near = waveforms(times=near_close)
    with pytest.raises(PulseError, match="less than 3 ns to itself"):
        unit_pulses(t, far, near, near_close, STOP, UNITS, UI)
    t, far, near = waveforms()
    with pytest.raises(PulseError, match="not inside the run"):
        unit_pulses(t[:12000], far[:12000], near[:12000], TIMES, STOP, UNITS, UI)


def test_settings_and_measured_codes():
    assert runs.units((700, 300, 1, 10)) == {"pre": 1, "main": 21, "post": 10}
    assert runs.measured_codes((700, 300, 0, 10)) == (700, 300, 1, 10)
    assert runs.measured_codes((700, 300, 3, 0)) == (700, 300, 3, 1)
    with pytest.raises(Exception, match="no FFE setting"):
        runs.units((700, 300, 8, 0))


def test_the_bits_go_in_turn_with_main_last():
    times = runs.bit_times()
    assert times["pre"] < times["post"] < times["main"]
    text = runs.tap_sources(2.5, times)
    line = next(row for row in text.splitlines() if row.startswith("vmainp "))
    assert "6.5e-09 2.2000 6.525e-09 2.5000 6.6e-09 2.5000 6.625e-09 2.2000" in line
    assert "vprep sprep 0 pwl(0 2.2000 5e-10 2.2000" in text
    assert "vpren spren 0 pwl(0 2.5000 5e-10 2.5000" in text


def test_messages_after_which_ngspice_goes_on_count_as_failures():
    for line in ("tran simulation(s) aborted", "op simulation(s) aborted", "Error: no such vector far"):
        assert runs.FAILED.search(line), line
    for line in ("Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed"):
        assert not runs.FAILED.search(line), line


def test_the_runs_start_from_the_levels_nodesets():
    start = ".nodeset v(xdriver.vtail)=0.912"
    text = runs.driver_bench("typ", (700, 300, 1, 10), runs.bit_times(), start=start)
    assert text.rstrip().endswith(start)
    assert ".nodeset" not in runs.driver_bench("typ", (700, 300, 1, 10), runs.bit_times())


def test_a_failed_start_goes_again_from_the_levels_nodesets(monkeypatch):
    found = []
    monkeypatch.setattr(runs, "level_start", lambda corner, folder, codes: found.append(corner) or "NODESETS")
    tried = []

    def attempt(nodesets):
        tried.append(nodesets)
        if not nodesets:
            raise runs.spice.SimulationError("pulses.sp: Error: The operating point could not be simulated successfully.")
        return "ran"

    start = runs.Start("hot", "folder", (700, 300, 1, 10))
    assert start.run(attempt) == "ran"
    assert start.run(attempt) == "ran"
    assert tried == ["", "NODESETS", "NODESETS"]
    assert found == ["hot"]


def test_a_run_that_fails_otherwise_is_not_tried_again(monkeypatch):
    monkeypatch.setattr(runs, "level_start", lambda *args: pytest.fail("no nodesets expected"))

    def attempt(nodesets):
        raise runs.spice.SimulationError("the pulse run wrote no v(rxp)")

    with pytest.raises(runs.spice.SimulationError, match="wrote no"):
        runs.Start("typ", "folder", (700, 300, 1, 10)).run(attempt)
    assert runs.Start("typ", "folder", (700, 300, 1, 10)).run(lambda nodesets: nodesets) == ""
