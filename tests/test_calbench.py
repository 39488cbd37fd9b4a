import numpy as np
import pytest

from smitx import bench, calbench, measure, raw, spice

RC_DECK = """rc step
vin in 0 0
rin in out 1k
cout out 0 1p
.end
"""


def test_session_runs_altered_transients(tmp_path):
    session = calbench.Session(tmp_path, RC_DECK, name="rc")
    try:
        for volts in (1.0, 2.0):
            session.command([f"alter vin dc={volts}", "tran 10p 2n", "write step.raw", "destroy all"])
            found = raw.read(tmp_path / "step.raw")
            assert found["v(out)"][-1] == pytest.approx(volts, rel=1e-3)
        assert session.cpu_seconds() >= 0
    finally:
        session.close()


def test_session_stops_on_an_error_line(tmp_path):
    session = calbench.Session(tmp_path, RC_DECK, name="rc")
    with pytest.raises(spice.SimulationError, match="no such command"):
        session.command(["notacommand"])
    with pytest.raises(spice.SimulationError, match="has ended"):
        session.command(["tran 10p 1n"])


def test_session_refuses_a_missing_source(tmp_path):
    session = calbench.Session(tmp_path, RC_DECK, name="rc")
    with pytest.raises(spice.SimulationError, match="no such device"):
        session.command(["alter vnothere dc=1"])


def test_session_stops_on_a_bad_deck(tmp_path):
    deck = RC_DECK.replace("cout out 0 1p", "xmissing out 0 nosuchcell")
    with pytest.raises(spice.SimulationError):
        calbench.Session(tmp_path, deck, name="bad")


def test_session_stops_a_batch_that_runs_too_long(tmp_path, monkeypatch):
    session = calbench.Session(tmp_path, RC_DECK, name="rc")
    monkeypatch.setattr(calbench, "BATCH_LIMIT", 1)
    with pytest.raises(spice.SimulationError, match="for more than 1 s"):
        session.command(["shell sleep 5"])
    session = calbench.Session(tmp_path, RC_DECK, name="rc")
    with pytest.raises(spice.SimulationError, match="for more than 1 s"):
        session.command(["echo talking"] + ["shell sleep 0.3", "echo still talking"] * 10)


def test_session_stops_when_ngspice_exits(tmp_path):
    session = calbench.Session(tmp_path, RC_DECK, name="rc")
    with pytest.raises(spice.SimulationError, match="stopped with exit"):
        session.command(["quit"])


def edges(points):
    """Times where a waveform changes level, with the level reached."""
    return [(t1, v1) for (t0, v0), (t1, v1) in zip(points, points[1:]) if v1 != v0]


def test_swing_schedule_starts_with_ones_after_the_crossing_level():
    waves, samples, stop = calbench.schedule("swing", 2.5, 1.2)
    plus, minus = waves["mainp"], waves["mainn"]
    assert plus[0] == (0.0, 2.35) and minus[0] == (0.0, 2.35)
    first = edges(plus)[0]
    assert first[0] == pytest.approx(calbench.LEAD + calbench.EDGE)
    assert first[1] == 2.5
    assert edges(minus)[0][1] == pytest.approx(2.2)
    assert len(edges(plus)) == 2 * calbench.SWING_PERIODS
    # the comparator reads the last three periods, a bit before each ones run ends
    last = calbench.LEAD + (calbench.SWING_PERIODS - 1) * calbench.PATTERN + 31 * bench.UI
    assert samples == pytest.approx([last - 2 * calbench.PATTERN, last - calbench.PATTERN, last])
    assert stop == pytest.approx(samples[-1] + calbench.DECISION_DELAY + calbench.TAIL)
    rises = [t for t, v in edges(waves["cmpclk"]) if v == 1.2]
    assert rises == pytest.approx([s + calbench.CLOCK_EDGE for s in samples])


def test_common_schedule_holds_the_data_and_clocks_twice():
    waves, samples, stop = calbench.schedule("common", 2.375, 1.14)
    assert {v for _, v in waves["mainp"]} == {2.225}
    assert waves["mainp"] == waves["mainn"]
    assert samples == pytest.approx([calbench.LEAD, calbench.LEAD + calbench.PATTERN / 2])
    assert stop == pytest.approx(samples[-1] + calbench.DECISION_DELAY + calbench.TAIL)
    # the clock is low again before the second edge
    clock = waves["cmpclk"]
    rises = [t for t, v in edges(clock) if v == 1.14]
    falls = [t for t, v in edges(clock) if v == 0.0]
    assert rises == pytest.approx([s + calbench.CLOCK_EDGE for s in samples])
    assert falls[0] < samples[1]


def test_measure_schedule_leaves_the_comparator_idle():
    waves, samples, stop = calbench.schedule("measure", 2.5, 1.2)
    assert samples == [] and {v for _, v in waves["cmpclk"]} == {0.0}
    assert stop == pytest.approx(calbench.LEAD + calbench.MEASURE_PERIODS * calbench.PATTERN + calbench.TAIL)
    with pytest.raises(ValueError):
        calbench.schedule("sweep", 2.5, 1.2)


def test_code_levels_set_each_bit():
    levels = calbench.code_levels(2, 1, 0b1000000001, 0b0000000110, 1.2)
    assert levels["vmod0"] == 1.2 and levels["vmod9"] == 1.2 and levels["vmod5"] == 0
    assert levels["vsink1"] == 1.2 and levels["vsink2"] == 1.2 and levels["vsink0"] == 0
    assert levels["vsel1"] == 1.2 and levels["vsel0"] == 0 and levels["vswap"] == 1.2
    with pytest.raises(spice.SimulationError):
        calbench.code_levels(0, 0, 1024, 0, 1.2)


def comparator_wave(flips, vddl=1.2):
    """An output that steps to each level 200 ps after each clock time."""
    t = np.linspace(0, 10e-9, 2001)
    out = np.zeros_like(t)
    for at, level in flips:
        out[t >= at + 200e-12] = level * vddl
    return t, out


def test_decisions_read_after_each_edge():
    t, out = comparator_wave([(1e-9, 1), (5e-9, 0)])
    assert calbench.decisions(t, out, [1e-9, 5e-9], 1.2) == [1, 0]
    t, out = comparator_wave([(1e-9, 0), (5e-9, 1)])
    assert calbench.decisions(t, out, [1e-9, 5e-9], 1.2) == [0, 1]


def test_decisions_refuse_a_short_run_or_a_middle_level():
    t, out = comparator_wave([(1e-9, 1)])
    with pytest.raises(measure.MeasureError, match="ends before"):
        calbench.decisions(t, out, [9e-9], 1.2)
    with pytest.raises(measure.MeasureError, match="neither 0 nor 1"):
        calbench.decisions(t, out * 0 + 0.6, [1e-9], 1.2)
    with pytest.raises(measure.MeasureError):
        calbench.decisions(t, out * np.nan, [1e-9], 1.2)
    with pytest.raises(measure.MeasureError, match="no clock edge"):
        calbench.decisions(t, out, [], 1.2)


def square_pads(swing, common, periods=3, delay=0.3e-9):
    """Pads of a square pattern, ones first after a delay, with 20 ps edges."""
    t = np.linspace(0, periods * calbench.PATTERN, periods * 6400 + 1)
    phase = (t - delay) % calbench.PATTERN
    run = calbench.RUN * bench.UI
    half = np.interp(phase, [0, 20e-12, run, run + 20e-12, calbench.PATTERN], [-1, 1, 1, -1, -1]) * swing / 4
    half[t < delay] = 0
    return t, common + half, common - half


def test_pad_figures_of_a_known_pattern():
    t, padp, padn = square_pads(0.8, 2.0 + 0.012)
    swing, error = calbench.pad_figures(t, padp, padn, 0.5 * calbench.PATTERN, 2.5)
    assert swing == pytest.approx(0.8, abs=2e-4)
    assert error == pytest.approx(0.012, abs=1e-4)


def test_pad_figures_follow_the_rising_crossing():
    # swapped pads cross upward half a period later, so the swing stays positive but the
    # window moves; a swing read from the wrong half would come out negative
    t, padp, padn = square_pads(0.6, 1.9)
    swing, error = calbench.pad_figures(t, padn, padp, 0.5 * calbench.PATTERN, 2.5)
    assert swing == pytest.approx(0.6, abs=2e-4)
    assert error == pytest.approx(-0.1, abs=1e-4)


def test_pad_figures_outside_the_run_fail():
    t, padp, padn = square_pads(0.8, 2.0, periods=2)
    with pytest.raises(measure.MeasureError):
        calbench.pad_figures(t, padp, padn, calbench.PATTERN, 2.5)
    with pytest.raises(measure.MeasureError, match="no rising crossing"):
        calbench.pad_figures(t, padp * 0 + 2.0, padn * 0 + 2.0, 0.0, 2.5)


def test_probe_delta_takes_the_worst_either_way():
    first = {"peakp": 1.4700, "cm": 1.2700}
    second = {"peakp": 1.4701, "cm": 1.2697}
    assert calbench.probe_delta(first, second) == pytest.approx(3e-4)
    assert calbench.probe_delta(second, first) == pytest.approx(3e-4)
    with pytest.raises(measure.MeasureError):
        calbench.probe_delta(first, {"peakp": 1.47})


def test_secant_balance_finds_a_known_offset():
    def split(offset):
        return 6e-3 * np.tanh((offset - 0.0136) / 0.03)

    points = [(0.0, split(0.0))]
    while abs(points[-1][1]) > 1e-6:
        offset = calbench.next_offset(points)
        points.append((offset, split(offset)))
        assert len(points) < 8
    assert points[1][0] == pytest.approx(calbench.BALANCE_PROBE)
    assert points[-1][0] == pytest.approx(0.0136, abs=1e-5)


def test_secant_balance_moves_toward_zero_from_either_side():
    assert calbench.next_offset([(0.0, -2e-3)]) == pytest.approx(calbench.BALANCE_PROBE)
    assert calbench.next_offset([(0.0, 2e-3)]) == pytest.approx(-calbench.BALANCE_PROBE)
    assert calbench.next_offset([(0.0, 1e-3), (0.01, 3e-3)]) == pytest.approx(-0.005)
    assert calbench.next_offset([(0.01, 3e-3), (0.0, 1e-3)]) == pytest.approx(-0.005)


def test_secant_balance_refuses_a_falling_difference():
    with pytest.raises(measure.MeasureError, match="does not rise"):
        calbench.next_offset([(0.0, 1e-3), (0.005, 0.5e-3)])
    with pytest.raises(measure.MeasureError, match="does not rise"):
        calbench.next_offset([(0.005, 1e-3), (0.005, 2e-3)])
    with pytest.raises(measure.MeasureError):
        calbench.next_offset([])


class EndingSession:
    """A stand-in for the ngspice session whose process ends in the first batches that run a transient."""

    sessions = []
    endings = 0
    failure = calbench.SessionEnded

    def __init__(self, folder, deck, name="cal"):
        self.name = name
        self.deck = deck
        self.batches = []
        self.final_cpu = 2.0
        EndingSession.sessions.append(self)

    def cpu_seconds(self):
        return 1.0

    def command(self, lines):
        self.batches.append(list(lines))
        if EndingSession.endings and any(line.startswith("tran") for line in lines):
            EndingSession.endings -= 1
            raise EndingSession.failure("ngspice stopped with exit -6")
        return ""

    def close(self, kill=False):
        pass


def ending_bench(tmp_path, monkeypatch, endings, failure=calbench.SessionEnded):
    monkeypatch.setattr(calbench, "Session", EndingSession)
    EndingSession.sessions = []
    EndingSession.endings = endings
    EndingSession.failure = failure
    return calbench.CalibrationBench("typ", tmp_path, "* no cells\n")


def transient_batch(cal):
    return lambda: cal.code_changes((0, 0, 5, 3)) + cal.offset_changes() + ["tran 1p 1n", "destroy all"]


def test_an_ended_session_is_restarted_with_the_whole_state(tmp_path, monkeypatch):
    cal = ending_bench(tmp_path, monkeypatch, endings=1)
    cal.offset = 0.01
    cal.kind = "swing"
    cal.batch(transient_batch(cal))
    assert len(EndingSession.sessions) == 2 and cal.restarts == 1
    new = EndingSession.sessions[1]
    # modulation 5, sink 3, the swing waveforms and the balance offset written into the new deck,
    # so the batch runs again with no alter
    assert not any(line.startswith("alter") for line in new.batches[-1])
    assert new.batches[-1][-2:] == ["tran 1p 1n", "destroy all"]
    lines = new.deck.splitlines()
    for name, level in (("vmod0", 1.2), ("vmod1", 0.0), ("vmod2", 1.2), ("vsink0", 1.2), ("vsink1", 1.2),
                        ("vsink2", 0.0), ("vswap", 0.0)):
        assert f"{name} {name[1:]} 0 {level:.4f}" in lines
    assert "vbalance shiftmainp srcmainp 0.010000" in lines
    swing, _, _ = calbench.schedule("swing", 2.5, 1.2)
    assert f"vmainp srcmainp 0 pwl({calbench.pwl(swing['mainp'])})" in lines
    assert cal.kind == "swing"
    assert cal.cpu_seconds() == pytest.approx(2.0 + 1.0)


def test_restarts_are_limited(tmp_path, monkeypatch):
    cal = ending_bench(tmp_path, monkeypatch, endings=calbench.RESTARTS + 1)
    with pytest.raises(spice.SimulationError, match="restarts already"):
        cal.batch(transient_batch(cal))
    assert cal.restarts == calbench.RESTARTS


def test_a_failed_operating_point_goes_on_in_a_new_process(tmp_path, monkeypatch):
    cal = ending_bench(tmp_path, monkeypatch, endings=1, failure=calbench.OperatingPointFailed)
    cal.offset = 0.01
    cal.batch(transient_batch(cal))
    assert len(EndingSession.sessions) == 2 and cal.restarts == 1
    assert not any(line.startswith("alter") for line in EndingSession.sessions[1].batches[-1])
    assert "vbalance shiftmainp srcmainp 0.010000" in EndingSession.sessions[1].deck.splitlines()


def test_an_operating_point_failed_in_a_new_process_ends_the_sample(tmp_path, monkeypatch):
    cal = ending_bench(tmp_path, monkeypatch, endings=2, failure=calbench.OperatingPointFailed)
    with pytest.raises(spice.SimulationError, match="new process found no operating point either"):
        cal.batch(transient_batch(cal))
    assert cal.restarts == 1


def test_operating_point_failures_are_told_from_other_errors():
    for line in ("Warning: Dynamic gmin stepping failed", "Warning: source stepping failed",
                 "Error: Transient op failed, timestep too small",
                 "Error: The operating point could not be simulated successfully."):
        assert calbench.ERROR.search(line) and calbench.OPERATING_POINT_FAILED.search(line)
    for line in ("doAnalyses: TRAN:  Timestep too small; time = 3.32e-09, timestep = 1.25e-21",
                 "Error: no such vector v(padq)", "unknown subckt: xdriver"):
        assert calbench.ERROR.search(line) and not calbench.OPERATING_POINT_FAILED.search(line)
