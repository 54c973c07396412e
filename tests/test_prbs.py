
import pytest

from model.prbs import burst_bits, prbs7


def test_first_bits_from_all_ones():
    assert prbs7(16) == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0]


def test_recurrence():
    bits = prbs7(300)
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, 300))


def test_period_and_balance():
    bits = prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert all(bits[shift:shift + 127] != bits[:127] for shift in range(1, 127))


def test_bursts_continue_one_sequence():
    assert burst_bits(0) + burst_bits(1) == prbs7(128)
    assert burst_bits(1) != burst_bits(0)
    assert len(burst_bits(1)) == 64


def test_other_seed_differs():
    assert prbs7(32, 0x01) != prbs7(32)


@pytest.mark.parametrize("seed", [0, 0x80, -1])
def test_bad_seed_raises(seed):
    with pytest.raises(ValueError):
        prbs7(8, seed)


def test_negative_count_raises():
    with pytest.raises(ValueError):
        prbs7(-1)
