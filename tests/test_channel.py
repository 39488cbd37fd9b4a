import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from channel import ladder, response  # noqa: E402

PULSE = dict(amplitude=1.0, start=200e-12, width=100e-12, edge=25e-12)


def bench_circuit(path=ladder.LADDER):
    """The channel with its p side as the measured two-port and its n side terminated."""
    return "\n".join([
        ladder.read(path),
        "xchannel in inn out outn 0 channel",
        "rinn inn 0 50",
        "routn outn 0 50",
    ])


@pytest.fixture(scope="module")
def ac(tmp_path_factory):
    return response.measure_ac(bench_circuit(), tmp_path_factory.mktemp("channel_ac"))


def test_loss_at_5ghz(ac):
    f, _, s21 = ac
    assert response.loss_db(f, s21, 5e9) == pytest.approx(14.0, abs=0.3)


def test_loss_rises_with_frequency(ac):
    f, _, s21 = ac
    loss = response.loss_db(f, s21, [1e9, 2.5e9, 5e9, 10e9])
    assert np.all(np.diff(loss) > 2)


def test_return_loss(ac):
    f, s11, _ = ac
    inside = f <= 10e9
    assert 20 * np.log10(np.max(np.abs(s11[inside]))) < -25


def test_pulse_response_matches_ac(ac, tmp_path):
    f, _, s21 = ac
    t, v = response.measure_pulse(bench_circuit(), tmp_path, **PULSE)
    reference_t, reference_v = response.pulse_response(f, s21 / 2, **PULSE)
    assert response.deviation(t, v, reference_t, reference_v) < 0.02


def test_pulse_arrives_after_bulk_delay(ac):
    f, _, s21 = ac
    t, v = response.pulse_response(f, s21 / 2, **PULSE)
    centre = PULSE["start"] + (PULSE["edge"] + PULSE["width"]) / 2
    assert ladder.DELAY < t[np.argmax(v)] - centre < ladder.DELAY + 150e-12


def test_file_matches_generator():
    written = ladder.read().split()
    fresh = ladder.netlist().split()
    assert len(written) == len(fresh), f"{ladder.LADDER} is stale; rewrite it with {ladder.COMMAND}"
    for old, new in zip(written, fresh):
        if old == new:
            continue
        key, _, old_value = old.rpartition("=")
        new_key, _, new_value = new.rpartition("=")
        assert key == new_key and float(old_value) == pytest.approx(float(new_value), rel=1e-4), \
            f"{ladder.LADDER} is stale at {old}; rewrite it with {ladder.COMMAND}"


def test_missing_ladder_fails_clearly(tmp_path):
    with pytest.raises(ladder.LadderError, match="no ladder file .* write it with"):
        bench_circuit(tmp_path / "ladder.sp")


def test_truncated_ladder_fails_clearly(tmp_path):
    lines = ladder.LADDER.read_text().splitlines()
    path = tmp_path / "ladder.sp"
    path.write_text("\n".join(lines[: len(lines) // 2]))
    with pytest.raises(ladder.LadderError, match="has no .ends"):
        bench_circuit(path)


def test_garbled_ladder_fails_clearly(tmp_path):
    lines = ladder.LADDER.read_text().splitlines()
    broken = next(i for i, line in enumerate(lines) if line.startswith("ls1_1 "))
    lines[broken] = lines[broken].replace(" ", "", 2)
    path = tmp_path / "ladder.sp"
    path.write_text("\n".join(lines))
    with pytest.raises(ladder.LadderError, match=f"ladder.sp:{broken + 1}: unreadable line"):
        bench_circuit(path)


def test_binary_ladder_fails_clearly(tmp_path):
    path = tmp_path / "ladder.sp"
    path.write_bytes(bytes(range(256)))
    with pytest.raises(ladder.LadderError, match="not a text netlist"):
        bench_circuit(path)


def test_ladder_without_channel_fails_clearly(tmp_path):
    path = tmp_path / "ladder.sp"
    path.write_text(ladder.LADDER.read_text().replace(".subckt channel ", ".subckt chan ")
                    .replace(".ends channel\n", ".ends chan\n"))
    with pytest.raises(ladder.LadderError, match="has no channel subcircuit"):
        bench_circuit(path)
