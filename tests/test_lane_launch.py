import numpy as np
import pytest

from smitx import bench
from smitx.measure import MeasureError

VDDL = 1.2
PERIOD = bench.SER_PERIOD
FIRST = 0.2e-9


def edge_time(n):
    return FIRST + n * PERIOD + bench.LAUNCH_CLOCK_EDGE / 2


def flip_flop(delay=150e-12, rise=30e-12, fall=24e-12, resistance=1400.0, clock_load=4e-15, supply=20e-6):
    """Waveforms as launch_cell_deck would give them for a flip-flop of known figures."""
    t = np.arange(0, FIRST + 12.5 * PERIOD, 0.5e-12)
    q = np.zeros_like(t)
    for n in range(1, 12):
        centre = edge_time(n) + delay
        level = VDDL if n % 4 in (1, 2) else 0.0
        before = VDDL if (n - 1) % 4 in (1, 2) else 0.0
        if level == before:
            continue
        ramp = (rise if level > before else fall) / 0.8
        after = t >= centre - ramp / 2
        share = np.clip((t[after] - (centre - ramp / 2)) / ramp, 0, 1)
        q[after] = before + (level - before) * share

    # the test current: drawn while high in cycle 5, pushed in while low in cycle 3
    drawn = (t > FIRST + 5.3 * PERIOD) & (t < FIRST + 5.7 * PERIOD)
    pushed = (t > FIRST + 3.3 * PERIOD) & (t < FIRST + 3.7 * PERIOD)
    q[drawn] -= resistance * bench.LAUNCH_TEST_CURRENT
    q[pushed] += resistance * bench.LAUNCH_TEST_CURRENT

    # clock pin: a 40 ps square of charge on every edge
    pin = np.zeros_like(t)
    for n in range(13):
        for at, sign in ((edge_time(n), 1), (edge_time(n) + PERIOD / 2, -1)):
            pin[(t >= at - 20e-12) & (t < at + 20e-12)] = sign * clock_load * VDDL / 40e-12
    return t, q, pin, np.full_like(t, -supply)


@pytest.mark.parametrize("scale", [1, 2])
def test_known_flip_flop(scale):
    """A flip-flop with known figures, and one with each figure doubled, which must read double."""
    t, q, pin, supply = flip_flop(delay=150e-12 * scale, rise=30e-12 * scale, fall=24e-12 * scale,
                                  resistance=1400 * scale, clock_load=4e-15 * scale, supply=20e-6 * scale)
    cell = bench.launch_cell_figures(t, q, pin, supply, VDDL)
    assert cell["delay"] == pytest.approx(150e-12 * scale, abs=0.5e-12)
    assert cell["rise"] == pytest.approx(30e-12 * scale, abs=0.5e-12)
    assert cell["fall"] == pytest.approx(24e-12 * scale, abs=0.5e-12)
    assert cell["resistance"] == pytest.approx(1400 * scale, rel=1e-3)
    assert cell["clock_load"] == pytest.approx(4e-15 * scale, rel=0.02)
    assert cell["energy"] == pytest.approx(VDDL * 20e-6 * scale * PERIOD, rel=1e-6)


def test_rise_and_fall_are_not_swapped():
    t, q, pin, supply = flip_flop(rise=40e-12, fall=20e-12)
    cell = bench.launch_cell_figures(t, q, pin, supply, VDDL)
    assert cell["rise"] == pytest.approx(40e-12, abs=0.5e-12)
    assert cell["fall"] == pytest.approx(20e-12, abs=0.5e-12)


def test_a_dead_output_fails():
    t, q, pin, supply = flip_flop()
    with pytest.raises(MeasureError, match="no rising crossing"):
        bench.launch_cell_figures(t, np.zeros_like(q), pin, supply, VDDL)


def test_crossing_interpolates_and_keeps_direction():
    t = np.linspace(0, 4e-9, 5)
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert bench.crossing(t, v, 0.25, 0, True) == pytest.approx(0.25e-9)
    assert bench.crossing(t, v, 0.25, 0, False) == pytest.approx(1.75e-9)
    assert bench.crossing(t, v, 0.25, 1e-9, True) == pytest.approx(2.25e-9)
    assert bench.transition(t, v, 0.25, 0.75, 0, True) == pytest.approx(0.5e-9)
    assert bench.transition(t, v, 0.25, 0.75, 0, False) == pytest.approx(0.5e-9)
    with pytest.raises(MeasureError, match="no rising crossing"):
        bench.crossing(t, v, 0.25, 3.5e-9, True)


def test_charge_of_a_known_pulse():
    t = np.linspace(0, 1e-9, 1001)
    i = np.where((t > 0.2e-9) & (t < 0.4e-9), 1e-3, 0.0)
    assert bench.charge(t, i, 0, 1e-9) == pytest.approx(0.2e-12, rel=0.01)


CELL = {"delay": 150e-12, "rise": 30e-12, "fall": 24e-12, "resistance": 1400.0, "clock_load": 4e-15}


def test_launch_latches_step_in_the_middle_of_each_low_phase():
    text, changes = bench.launch_latches([0x1, 0x80000000, 0x3], VDDL, CELL, [2.2e-9, 5.4e-9], [0.8e-9, 3.8e-9], 9e-9)
    assert changes == pytest.approx([1.5e-9, 4.7e-9, 7.9e-9])
    assert "claunchpins clk_ser 0 1.28e-13" in text
    assert "rlaunch31 launchout31 s31 1400" in text


def test_launch_latches_hold_the_flip_flop_delay_and_edge():
    text, _ = bench.launch_latches([0x1], VDDL, CELL, [2.2e-9], [0.8e-9], 3e-9)
    tau = 27e-12 / np.log(9)
    assert f"td={150e-12 - np.log(2) * tau:.4g}" in text
    assert f"* {100e-15 / tau:.5g} *" in text


def test_launch_latches_carry_the_words_bit_by_bit():
    text, _ = bench.launch_latches([0x1, 0x80000000, 0x80000001], VDDL, CELL, [2.2e-9], [0.8e-9], 9e-9)
    lines = {line.split()[0]: line for line in text.splitlines()}
    # bit 0: 1, 0, 1 and back to word 0 (1) at the third step
    assert lines["vlaunchdata0"] == ("vlaunchdata0 launchdata0 0 pwl(0 1.2000 1.475e-09 1.2000 1.525e-09 0.0000 "
                                     "4.675e-09 0.0000 4.725e-09 1.2000)")
    # bit 31: 0, 1, 1, 0
    assert lines["vlaunchdata31"] == ("vlaunchdata31 launchdata31 0 pwl(0 0.0000 1.475e-09 0.0000 1.525e-09 1.2000 "
                                      "7.875e-09 1.2000 7.925e-09 0.0000)")
    assert lines["vlaunchdata5"] == "vlaunchdata5 launchdata5 0 pwl(0 0.0000)"


def test_launch_latches_need_a_falling_edge_first():
    with pytest.raises(Exception, match="falling clock edge before a rising one"):
        bench.launch_latches([1], VDDL, CELL, [0.5e-9], [0.8e-9], 3e-9)


def test_launch_latches_refuse_a_delay_shorter_than_the_edge():
    cell = dict(CELL, delay=5e-12)
    with pytest.raises(Exception, match="shorter than its edge"):
        bench.launch_latches([1], VDDL, cell, [2.2e-9], [0.8e-9], 3e-9)


def test_data_steps_must_meet_a_low_clock():
    from smitx import lanedeck
    t = np.linspace(0, 6.4e-9, 6401)
    clock = np.where((t % 3.2e-9) < 1.6e-9, VDDL, 0.0)
    lanedeck.launch_settled(t, clock, [2.4e-9, 5.6e-9], VDDL)
    with pytest.raises(MeasureError, match="steps at 1.500 ns"):
        lanedeck.launch_settled(t, clock, [1.5e-9], VDDL)
    with pytest.raises(MeasureError, match="steps at 3.300 ns"):
        lanedeck.launch_settled(t, clock, [3.3e-9], VDDL)
