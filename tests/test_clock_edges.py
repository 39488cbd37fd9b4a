import numpy as np
import pytest

from smitx import bench, lanedeck, spice
from smitx.measure import MeasureError

VDDL = 1.2


def square(period, first_rise, stop=8e-9, edge=40e-12, step=1e-12):
    """clk_ser from 0 to vddl, high for half of each period from first_rise on."""
    t = np.arange(0, stop, step)
    phase = np.mod(t - first_rise + edge / 2, period)
    v = np.clip(phase / edge, 0, 1) - np.clip((phase - period / 2) / edge, 0, 1)
    return t, VDDL * v


@pytest.fixture
def simulated(monkeypatch, tmp_path):
    """Runs ser_clock_edges on a given waveform in place of ngspice, and keeps the deck."""
    decks = []
    monkeypatch.setattr(lanedeck.bench, "conditions", lambda corner: (2.5, VDDL))
    monkeypatch.setattr(lanedeck.spice, "run", lambda text, folder, name: decks.append(text))

    def edges(data):
        monkeypatch.setattr(lanedeck.raw, "read", lambda path: data)
        states = {"vtail": 0.55, "xclocks.xbuffer.taili": 1.6}
        return lanedeck.ser_clock_edges("typ", tmp_path, states, {"clock_load": 3e-15}), decks

    return edges


def test_edges_are_found_at_their_times(simulated):
    t, v = square(bench.SER_PERIOD, 2.2e-9)
    (rises, falls), _ = simulated({"time": t, "v(clk_ser)": v})
    assert rises == pytest.approx([2.2e-9, 2.2e-9 + bench.SER_PERIOD], abs=1e-12)
    assert falls[0] == pytest.approx(2.2e-9 - bench.SER_PERIOD / 2, abs=1e-12)
    assert falls[1] == pytest.approx(2.2e-9 + bench.SER_PERIOD / 2, abs=1e-12)


def test_an_inverted_clock_swaps_rises_and_falls(simulated):
    t, v = square(bench.SER_PERIOD, 2.2e-9)
    (rises, falls), _ = simulated({"time": t, "v(clk_ser)": VDDL - v})
    assert rises[0] == pytest.approx(2.2e-9 - bench.SER_PERIOD / 2, abs=1e-12)
    assert falls[0] == pytest.approx(2.2e-9, abs=1e-12)


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_a_clock_off_its_period_fails(simulated, scale):
    t, v = square(scale * bench.SER_PERIOD, 1.1e-9, stop=16e-9)
    with pytest.raises(spice.SimulationError, match="does not run at its period"):
        simulated({"time": t, "v(clk_ser)": v})


def test_a_clock_that_never_rises_twice_fails(simulated):
    t = np.linspace(0, 8e-9, 801)
    with pytest.raises(spice.SimulationError, match="does not run at its period"):
        simulated({"time": t, "v(clk_ser)": np.where(t > 3e-9, VDDL, 0.0)})


def test_a_run_without_clk_ser_fails_by_name(simulated):
    with pytest.raises(spice.SimulationError, match=r"wrote no v\(clk_ser\)"):
        simulated({"time": np.linspace(0, 8e-9, 11)})


def test_a_garbled_clk_ser_fails(simulated):
    t, v = square(bench.SER_PERIOD, 2.2e-9)
    v[500] = np.nan
    with pytest.raises(MeasureError, match="not a number"):
        simulated({"time": t, "v(clk_ser)": v})


def test_the_run_takes_steps_of_at_most_5_ps(simulated):
    t, v = square(bench.SER_PERIOD, 2.2e-9)
    _, decks = simulated({"time": t, "v(clk_ser)": v})
    stop = lanedeck.CLOCK_START + 2.5 * bench.SER_PERIOD
    assert f"tran 1p {stop:.4g} 0 5p" in decks[0]
    assert "vtail vtail 0 0.550000" in decks[0]
    assert "v(xclocks.xbuffer.taili)=1.6" in decks[0]
