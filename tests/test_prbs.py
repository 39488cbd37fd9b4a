import pytest

from smitx import prbs


def test_prbs7_period_and_balance():
    bits = prbs.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert bits[:7] == [1] * 7


def test_prbs7_recurrence():
    bits = prbs.prbs7(300)
    for n in range(7, 300):
        assert bits[n] == bits[n - 7] ^ bits[n - 6]


def test_serial_map_is_the_plan_order():
    mapping = prbs.serial_map()
    assert mapping[:5] == [0, 8, 16, 24, 4]
    for position, bit in enumerate(mapping):
        assert bit == 8 * (position % 4) + 4 * ((position >> 2) & 1) + 2 * ((position >> 3) & 1) + (position >> 4)


def test_words_round_trip_and_first_bit_first():
    mapping = prbs.serial_map()
    bits = [0] * 32
    bits[1] = 1
    assert prbs.words(bits, mapping) == [1 << 8]
    stream = prbs.prbs7(96)
    assert prbs.serial_order(prbs.words(stream, mapping), mapping) == stream


@pytest.mark.parametrize("text", ["", "localparam int SER_BIT [32] = '{0, 1};",
                                  "localparam int SER_BIT [4] = '{0, 1, 1, 3};",
                                  "localparam int SER_BIT [2] = '{0, x};"])
def test_garbled_serial_map_fails(tmp_path, text):
    path = tmp_path / "map.sv"
    path.write_text(text)
    with pytest.raises(ValueError):
        prbs.serial_map(path)


def test_missing_serial_map_fails(tmp_path):
    with pytest.raises(ValueError, match="no serial map"):
        prbs.serial_map(tmp_path / "absent.sv")


def test_check_finds_offset_and_counts_errors():
    stream = prbs.prbs7(200)
    assert prbs.check(stream[13:150]) == (0, 13)
    damaged = stream[13:150]
    damaged[40] ^= 1
    damaged[41] = None
    assert prbs.check(damaged) == (2, 13)


def test_check_counts_inverted_and_permuted_streams():
    stream = prbs.prbs7(160)[:140]
    errors, _ = prbs.check([1 - b for b in stream])
    assert errors > 40
    mapping = prbs.serial_map()
    wrong = list(range(32))
    swapped = prbs.serial_order(prbs.words(stream[:128], mapping), wrong)
    errors, _ = prbs.check(swapped)
    assert errors > 20


def test_check_rejects_empty_and_garbage():
    with pytest.raises(ValueError):
        prbs.check([])
    with pytest.raises(ValueError):
        prbs.check([0, 1, 2])
