import pytest

from smitx import calibrate
from smitx.spice import SimulationError


def plant(swing_crossing, common_crossing, offset):
    """A comparator with an input offset of some codes, which the swap turns around."""
    def decide(select, swap, modulation, sink):
        if select in (0, 1):
            level = modulation - swing_crossing - 0.5
        else:
            level = common_crossing - sink + 0.5
        level += -offset if swap else offset
        above = int(level > 0)
        return above ^ swap
    return decide


def test_swapped_pair_cancels_the_offset(tmp_path):
    result = calibrate.search(plant(700, 300, 9), tmp_path, 320)
    assert (result.modulation, result.sink, result.failed, result.ends) == (700, 300, False, 0)
    assert len(result.order) == 40


@pytest.mark.parametrize("offset", [0, 4, -13])
def test_codes_do_not_depend_on_the_offset(tmp_path, offset):
    result = calibrate.search(plant(451, 612, offset), tmp_path, 100)
    assert (result.modulation, result.sink, result.failed) == (451, 612, False)


def test_first_search_holds_the_initial_sink(tmp_path):
    order = calibrate.search(plant(700, 300, 0), tmp_path, 123).order
    swing = [key for key, _ in order if key[0] == 0]
    assert swing and all(key[3] == 123 for key in swing)
    common = [key for key, _ in order if key[0] == 2]
    assert common and all(key[2] == 700 for key in common)


def test_swing_that_never_crosses_fails(tmp_path):
    result = calibrate.search(plant(2000, 300, 0), tmp_path, 320)
    assert result.failed
    assert result.ends == 2
    assert result.modulation == 1023


def test_common_mode_below_the_range_fails(tmp_path):
    result = calibrate.search(plant(700, -40, 3), tmp_path, 320)
    assert result.failed
    assert result.ends == 2
    assert (result.modulation, result.sink) == (700, 0)


def test_stuck_comparator_fails(tmp_path):
    result = calibrate.search(lambda *key: 1, tmp_path, 320)
    assert result.failed
    assert result.ends == 4


def test_bad_decision_is_refused(tmp_path):
    with pytest.raises(SimulationError):
        calibrate.search(lambda *key: 2, tmp_path, 320)


def test_garbled_records_fail(tmp_path):
    replay = calibrate.Replay(tmp_path)
    with pytest.raises(SimulationError):
        replay.step({(0, 0, "x", 1): 1}, 320)


def test_garbled_replay_answer_fails(tmp_path, monkeypatch):
    replay = calibrate.Replay(tmp_path)
    real = calibrate.subprocess.run

    def garble(command, **options):
        done = real(command, **options)
        if command[0] == "vvp":
            (tmp_path / "replay.out").write_text("codes 700 300 0 40\n")
        return done

    monkeypatch.setattr(calibrate.subprocess, "run", garble)
    with pytest.raises(SimulationError, match="unreadable line"):
        replay.step({}, 320)
