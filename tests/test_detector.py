# ----------------------------------------------------------------------------
# test_detector.py : decisions, flip code and pin plan of the detector bench
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from lowifpole import detector


def test_right_way_counts_nothing():
    assert detector.wrong_decisions(0, 1) == 0


def test_each_wrong_way_counts_one():
    assert detector.wrong_decisions(1, 1) == 1
    assert detector.wrong_decisions(0, 0) == 1
    assert detector.wrong_decisions(1, 0) == 2


@pytest.mark.parametrize("value", [None, 0.5, 2])
def test_decision_other_than_a_bit_fails(value):
    with pytest.raises(detector.DetectorError):
        detector.wrong_decisions(value, 1)


def test_decide_reads_the_pin():
    assert detector.decide(1.19, [0.0, 1.2], 1.2, 12) == 1
    assert detector.decide(0.01, [1.2, 0.0], 1.2, 12) == 0


def test_undecided_comparator_fails():
    with pytest.raises(detector.DetectorError):
        detector.decide(1.2, [0.6, 0.6], 1.2, 12)
    with pytest.raises(detector.DetectorError):
        detector.decide(1.2, [1.2, 1.2], 1.2, 12)


def test_pin_between_the_rails_fails():
    with pytest.raises(detector.DetectorError):
        detector.decide(0.6, [0.0, 1.2], 1.2, 12)


def test_flip_code():
    decisions = {code: int(code >= 13) for code in range(8, 21)}
    assert detector.flip_code(decisions) == 13


def test_flip_takes_the_last_run_of_leads():
    decisions = {10: 0, 11: 1, 12: 0, 13: 1, 14: 1}
    assert detector.flip_code(decisions) == 13


@pytest.mark.parametrize("decisions", [{8: 0, 9: 0}, {8: 1, 9: 1}, {}])
def test_no_flip_fails(decisions):
    with pytest.raises(detector.DetectorError):
        detector.flip_code(decisions)


def test_parse_codes():
    assert detector.parse_codes("8..11") == [8, 9, 10, 11]
    assert detector.parse_codes("3,5") == [3, 5]
    for text in ("8", "30..33", "a..b"):
        with pytest.raises(ValueError):
            detector.parse_codes(text)


def test_squares_are_quadrature_at_2_mhz():
    rising_i = [at for at, level in detector.square_steps(0, 0) if level == 1]
    rising_q = [at for at, level in detector.square_steps(detector.Q_DELAY_CYCLES, 0)
                if level == 1]
    period = np.diff(rising_i)
    assert period == pytest.approx(np.full(len(period), 500e-9))
    assert rising_q[0] - rising_i[0] == pytest.approx(125e-9)


def test_complement_is_inverted():
    plain = detector.square_steps(0, 0)
    inverse = detector.square_steps(0, 1)
    assert [at for at, _ in plain] == [at for at, _ in inverse]
    assert all(a != b for (_, a), (_, b) in zip(plain, inverse))


def test_window_is_2048_cycles_after_256():
    assert detector.compare_time() - detector.START == pytest.approx((256 + 2048) * 62.5e-9)
