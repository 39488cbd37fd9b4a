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


def followed(trained, sink):
    """The modulation code after the sink search: 4/9 of a code a sink code from the seed."""
    seed = min(max(9 * trained // 4 - 1280, 0), 1023)
    return min(max(trained + (4 * (sink - seed)) // 9, 0), 1023)


def test_swapped_pair_cancels_the_offset(tmp_path):
    result = calibrate.search(plant(700, 300, 9), tmp_path, 320)
    assert (result.modulation, result.sink, result.failed, result.ends) == (702, 300, False, 0)
    assert len(result.order) == 40


@pytest.mark.parametrize("offset", [0, 4, -13])
def test_codes_do_not_depend_on_the_offset(tmp_path, offset):
    result = calibrate.search(plant(651, 612, offset), tmp_path, 100)
    assert (result.modulation, result.sink, result.failed) == (followed(651, 612), 612, False)


def test_modulation_follows_the_sink_below_and_above_the_seed():
    # seed 295 for a trained 700: 5 codes above it give 20/9, 30 below give -120/9
    assert followed(700, 300) == 702
    assert followed(700, 265) == 686
    assert followed(600, 0) == 568
    assert followed(200, 10) == 204


def test_first_search_holds_the_initial_sink(tmp_path):
    order = calibrate.search(plant(700, 300, 0), tmp_path, 123).order
    swing = [key for key, _ in order if key[0] == 0]
    assert len(swing) == 20 and all(key[3] == 123 for key in swing)
    common = [key for key, _ in order if key[0] == 2]
    assert len(common) == 20
    assert all(key[2] == followed(700, key[3]) for key in common)
    assert {key[2] for key in common} != {700}


def test_swing_that_never_crosses_fails(tmp_path):
    result = calibrate.search(plant(2000, 300, 0), tmp_path, 320)
    assert result.failed
    assert result.ends == 2
    assert (result.modulation, result.sink) == (1023, 320)
    assert all(key[0] == 0 for key, _ in result.order)


def test_common_mode_below_the_range_fails(tmp_path):
    result = calibrate.search(plant(700, -40, 3), tmp_path, 320)
    assert result.failed
    assert result.ends == 2
    assert (result.modulation, result.sink) == (followed(700, 0), 0)


def test_stuck_comparator_fails(tmp_path):
    result = calibrate.search(lambda *key: 1, tmp_path, 320)
    assert result.failed
    assert result.ends == 2
    assert len(result.order) == 20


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
