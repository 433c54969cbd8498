# ----------------------------------------------------------------------------
# test_trim.py : trim code law
# ----------------------------------------------------------------------------

import pytest

from lowifpole import trim


def f0_at_reset_for(code, beta=trim.BETA):
    """Reset-code f0 for which the ideal answer is this code."""
    return trim.TARGET_HZ * (32 / (16 + code)) ** beta


@pytest.mark.parametrize("code", [0, 16, 31])
def test_code_law(code):
    assert trim.pick_code(f0_at_reset_for(code)) == code


def test_code_law_other_beta():
    assert trim.pick_code(f0_at_reset_for(8, beta=1.0), beta=1.0) == 8
    assert trim.pick_code(f0_at_reset_for(8, beta=1.0), beta=0.5) != 8


@pytest.mark.parametrize("code", [-1, 32])
def test_code_past_either_end_is_refused(code):
    with pytest.raises(trim.TrimRangeError):
        trim.pick_code(f0_at_reset_for(code))


@pytest.mark.parametrize("f0", [1.0e6, 4.0e6])
def test_far_off_f0_is_refused(f0):
    with pytest.raises(trim.TrimRangeError):
        trim.pick_code(f0)


def test_low_f0_raises_code():
    assert trim.pick_code(1.9e6) > trim.RESET_CODE > trim.pick_code(2.1e6)


def test_dac_law():
    assert trim.dac_units(0) == 16
    assert trim.dac_units(16) == 32
    assert trim.dac_units(31) == 47
    with pytest.raises(ValueError):
        trim.dac_units(32)


def test_bits_most_significant_first():
    assert trim.bits(16) == [1, 0, 0, 0, 0]
    assert trim.bits(1) == [0, 0, 0, 0, 1]
    assert trim.bits(22) == [1, 0, 1, 1, 0]


def test_bad_f0_raises():
    with pytest.raises(ValueError):
        trim.pick_code(0.0)
