import numpy as np
import pytest

from scripts.prbs import prbs7


def test_recurrence_of_polynomial():
    bits = prbs7(300, seed=0x5A)
    for index in range(7, bits.size):
        assert bits[index] == bits[index - 7] ^ bits[index - 6]


def test_period_and_balance():
    bits = prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    for period in (1, 7, 63):
        assert not np.array_equal(bits[:127], np.roll(bits[:127], period))


def test_longest_runs():
    bits = prbs7(127)
    doubled = np.concatenate([bits, bits])
    longest = {0: 0, 1: 0}
    run = 1
    for index in range(1, doubled.size):
        run = run + 1 if doubled[index] == doubled[index - 1] else 1
        longest[int(doubled[index])] = max(longest[int(doubled[index])], run)
    assert longest[1] == 7 and longest[0] == 6


def test_zero_seed_fails():
    with pytest.raises(ValueError):
        prbs7(10, seed=0)
