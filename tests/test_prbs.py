import pytest

from piro import picode, prbs


def test_prbs7_period_and_balance():
    bits = prbs.prbs(7, 254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert len({tuple(bits[shift:shift + 7]) for shift in range(127)}) == 127


def test_lane_pattern_leads_in_with_the_period_end():
    pattern = prbs.lane_pattern(16)
    assert pattern[:16] == pattern[-16:]
    assert len(pattern) == 143


def test_prbs31_starts_like_its_recurrence():
    bits = prbs.prbs(31, 200)
    for index in range(31, 200):
        assert bits[index] == bits[index - 31] ^ bits[index - 28]


def test_zero_seed_fails():
    with pytest.raises(ValueError):
        prbs.prbs(7, 10, seed=0)


def test_interpolator_codes():
    assert picode.decode(0) == (0b0001, 0b0001, 0)
    assert picode.decode(5) == (0b0001, 0b0001, 0b11111)
    assert picode.decode(16) == (0b0010, 0b0001, 0xFFFF)
    assert picode.decode(20) == (0b0010, 0b0001, 0x0FFF)
    assert picode.decode(127) == (0b0001, 0b1000, 0b1)


def test_selects_change_next_to_zero_weight():
    for code in range(128):
        states = picode.decode(code), picode.decode((code + 1) % 128)
        on_odd = [bin(weight).count("1") for _, _, weight in states]
        if states[0][0] != states[1][0]:
            assert 16 in on_odd
        if states[0][1] != states[1][1]:
            assert 0 in on_odd


def test_code_outside_range_fails():
    with pytest.raises(ValueError):
        picode.decode(128)
