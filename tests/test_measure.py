# ----------------------------------------------------------------------------
# test_measure.py : measurement code against known answers
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from lowifpole import measure

MHZ = 1e6
FREQ = np.linspace(0.5 * MHZ, 6.0 * MHZ, 1101)

# Butterworth low-pass of 0.5 MHz shifted to +2 MHz, two poles at
# 2 -/+ 0.354 MHz with sigma 0.354 MHz
SIGMA = 0.5 * MHZ / np.sqrt(2)
POLES = [2 * np.pi * (-SIGMA + 1j * (2 * MHZ - SIGMA)),
         2 * np.pi * (-SIGMA + 1j * (2 * MHZ + SIGMA))]


def biquad(freq, poles=POLES, gain=40.0):
    """Complex transfer H(f) for signed frequencies, |H(+2 MHz)| = gain."""
    def raw(f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return 1 / ((s - poles[0]) * (s - poles[1]))
    return gain * raw(freq) / abs(raw(2 * MHZ))


def outputs(freq, poles=POLES, image_i=1.0, image_q=1.0):
    """Differential outputs (V_I, V_Q) under positive and negative drive.
    image_i and image_q scale each output's response to the image."""
    h_plus = biquad(freq, poles)
    h_minus = biquad(-freq, poles)
    positive = (h_plus, -1j * h_plus)
    negative = (image_i * np.conj(h_minus), image_q * 1j * np.conj(h_minus))
    return positive, negative


# ============================================================================
# Known biquad
# ============================================================================

def test_biquad_centre_and_width():
    positive, _ = outputs(FREQ)
    h_pos = measure.check_positive(FREQ, *positive)
    f0, bw = measure.passband(FREQ, h_pos)
    assert f0 == pytest.approx(2.0 * MHZ, rel=2e-3)
    assert bw == pytest.approx(1.0 * MHZ, rel=5e-3)


def test_biquad_adjacent_rejection():
    positive, _ = outputs(FREQ)
    h_pos = measure.check_positive(FREQ, *positive)
    expected = 10 * np.log10(1 + ((5 - 2) / 0.5) ** 4)
    assert measure.rejection_db(FREQ, h_pos, 2 * MHZ, 5 * MHZ) == pytest.approx(expected, abs=0.05)


def test_biquad_image_rejection():
    positive, negative = outputs(FREQ)
    expected = 10 * np.log10(1 + ((2 + 2) / 0.5) ** 4)
    assert measure.image_rejection_db(FREQ, positive, negative, 2 * MHZ) == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("image_i, image_q, worse", [(2.0, 1.0, 2.0), (1.0, 2.0, 2.0),
                                                      (3.0, 1.5, 3.0), (1.5, 3.0, 3.0)])
def test_image_rejection_takes_worse_output(image_i, image_q, worse):
    positive, negative = outputs(FREQ, image_i=image_i, image_q=image_q)
    clean = 10 * np.log10(1 + 8 ** 4)
    result = measure.image_rejection_db(FREQ, positive, negative, 2 * MHZ)
    assert result == pytest.approx(clean - 20 * np.log10(worse), abs=0.05)


def test_gain_at_centre():
    positive, _ = outputs(FREQ)
    h_pos = measure.check_positive(FREQ, *positive)
    assert measure.gain_db(FREQ, h_pos, 2 * MHZ) == pytest.approx(20 * np.log10(40), abs=0.01)


def test_swapped_i_and_q_fails():
    positive, _ = outputs(FREQ)
    with pytest.raises(measure.MeasureError, match="negative frequencies"):
        measure.check_positive(FREQ, positive[1], positive[0])


def test_passband_open_at_sweep_edge_fails():
    positive, _ = outputs(FREQ)
    narrow = (FREQ > 1.8 * MHZ) & (FREQ < 2.2 * MHZ)
    h_pos = measure.check_positive(FREQ[narrow], positive[0][narrow], positive[1][narrow])
    with pytest.raises(measure.MeasureError, match="not closed"):
        measure.passband(FREQ[narrow], h_pos)


def test_axis_out_of_order_fails():
    positive, _ = outputs(FREQ)
    with pytest.raises(measure.MeasureError, match="out of order"):
        measure.check_positive(FREQ[::-1], *positive)


def test_vector_of_wrong_length_fails():
    positive, _ = outputs(FREQ)
    with pytest.raises(measure.MeasureError):
        measure.check_positive(FREQ, positive[0][:-1], positive[1])


# ============================================================================
# Stability from the phase
# ============================================================================

def test_phase_fall_of_stable_biquad():
    positive, _ = outputs(FREQ)
    h_pos = measure.check_positive(FREQ, *positive)
    fall = measure.phase_fall_deg(FREQ, h_pos, 1 * MHZ, 3 * MHZ)
    expected = sum(np.degrees(np.arctan((3 * MHZ - centre) / SIGMA)
                              - np.arctan((1 * MHZ - centre) / SIGMA))
                   for centre in (2 * MHZ - SIGMA, 2 * MHZ + SIGMA))
    assert fall == pytest.approx(expected, abs=1)
    assert 250 < fall < 290


def test_phase_fall_of_growing_pole_is_small():
    growing = [POLES[0], 2 * np.pi * (0.3 * SIGMA + 1j * (2 * MHZ + SIGMA))]
    positive, _ = outputs(FREQ, poles=growing)
    fall = measure.phase_fall_deg(FREQ, positive[0], 1 * MHZ, 3 * MHZ)
    assert fall < 180


# ============================================================================
# Wide mode
# ============================================================================

# The same filter with every frequency doubled: poles at 4 -/+ 0.707 MHz
# with sigma 0.707 MHz, f0 4 MHz and bw 2 MHz, swept as the wide bench does
WIDE_FREQ = np.linspace(0.05 * MHZ, 12.0 * MHZ, 2391)
WIDE_POLES = [2 * pole for pole in POLES]


def wide_outputs(poles=WIDE_POLES):
    h_plus = biquad(WIDE_FREQ / 2, [pole / 2 for pole in poles])
    h_minus = biquad(-WIDE_FREQ / 2, [pole / 2 for pole in poles])
    return (h_plus, -1j * h_plus), (np.conj(h_minus), 1j * np.conj(h_minus))


def test_wide_biquad_centre_and_width():
    positive, _ = wide_outputs()
    f0, bw = measure.passband(WIDE_FREQ, measure.check_positive(WIDE_FREQ, *positive))
    assert f0 == pytest.approx(4.0 * MHZ, rel=2e-3)
    assert bw == pytest.approx(2.0 * MHZ, rel=5e-3)


def test_wide_rejection_at_10_mhz():
    positive, _ = wide_outputs()
    h_pos = measure.check_positive(WIDE_FREQ, *positive)
    expected = 10 * np.log10(1 + ((10 - 4) / 1) ** 4)
    result = measure.rejection_db(WIDE_FREQ, h_pos, 4 * MHZ, 10 * MHZ)
    assert result == pytest.approx(expected, abs=0.05)
    assert 31.0 < result < 31.3


def test_wide_image_rejection_at_4_mhz():
    positive, negative = wide_outputs()
    expected = 10 * np.log10(1 + ((4 + 4) / 1) ** 4)
    assert measure.image_rejection_db(WIDE_FREQ, positive, negative, 4 * MHZ) == pytest.approx(
        expected, abs=0.05)


@pytest.mark.parametrize("image_i, image_q, worse", [(2.0, 1.0, 2.0), (1.0, 3.0, 3.0)])
def test_wide_image_rejection_takes_worse_output(image_i, image_q, worse):
    positive, negative = wide_outputs()
    negative = (image_i * negative[0], image_q * negative[1])
    clean = 10 * np.log10(1 + 8 ** 4)
    result = measure.image_rejection_db(WIDE_FREQ, positive, negative, 4 * MHZ)
    assert result == pytest.approx(clean - 20 * np.log10(worse), abs=0.05)


def test_wide_phase_fall_of_stable_poles():
    positive, _ = wide_outputs()
    h_pos = measure.check_positive(WIDE_FREQ, *positive)
    fall = measure.phase_fall_deg(WIDE_FREQ, h_pos, 2 * MHZ, 6 * MHZ)
    expected = sum(np.degrees(np.arctan((6 * MHZ - centre) / (2 * SIGMA))
                              - np.arctan((2 * MHZ - centre) / (2 * SIGMA)))
                   for centre in (4 * MHZ - 2 * SIGMA, 4 * MHZ + 2 * SIGMA))
    assert fall == pytest.approx(expected, abs=1)
    assert fall >= 180


def test_wide_filter_in_the_narrow_window_falls_little():
    positive, _ = wide_outputs()
    fall = measure.phase_fall_deg(WIDE_FREQ, positive[0], 1 * MHZ, 3 * MHZ)
    assert 40 < fall < 80


def test_wide_phase_fall_of_growing_pole_fails_the_guard():
    growing = [WIDE_POLES[0], 2 * np.pi * (0.6 * SIGMA + 1j * (4 * MHZ + 2 * SIGMA))]
    positive, _ = wide_outputs(growing)
    fall = measure.phase_fall_deg(WIDE_FREQ, positive[0], 2 * MHZ, 6 * MHZ)
    assert fall < 180


# ============================================================================
# Common-mode loop
# ============================================================================

def stage(gain, pole_hz, freq):
    return gain / (1 + 1j * freq / pole_hz)


def test_two_stage_loop_reads_product():
    v_x = 1e-3
    v_y = v_x * stage(0.6, 1e6, 10.0) * stage(0.6, 2e6, 10.0)
    assert measure.loop_gain(v_x, v_y) == pytest.approx(0.36, abs=1e-4)


def test_inverted_loop_fails():
    v_x = 1e-3
    v_y = -v_x * stage(0.6, 1e6, 10.0) * stage(0.6, 2e6, 10.0)
    with pytest.raises(measure.MeasureError, match="regenerative"):
        measure.loop_gain(v_x, v_y)


def test_zero_injection_fails():
    with pytest.raises(measure.MeasureError):
        measure.loop_gain(0, 0.1)


@pytest.mark.parametrize("readings, key, value", [({0: 0.31, 31: 0.52}, 31, 0.52),
                                                  ({0: 0.52, 31: 0.31}, 0, 0.52)])
def test_worst_code_in_both_orders(readings, key, value):
    assert measure.worst(readings) == (key, value)


# ============================================================================
# Transient tones
# ============================================================================

def two_window_record(image_i, image_q):
    """+2 MHz tone of amplitude 1 on both outputs in 0..20 us, then the
    image residue of each output in 20..40 us."""
    time = np.linspace(0, 40e-6, 40001)
    first = time < 20e-6
    carrier_i = np.cos(2 * np.pi * 2e6 * time)
    carrier_q = np.sin(2 * np.pi * 2e6 * time)
    v_i = np.where(first, 1.0, image_i) * carrier_i
    v_q = np.where(first, 1.0, image_q) * carrier_q
    return time, v_i, v_q


@pytest.mark.parametrize("image_i, image_q, worse", [(0.01, 0.02, 0.02), (0.02, 0.01, 0.02)])
def test_tran_image_rejection_both_orders(image_i, image_q, worse):
    time, v_i, v_q = two_window_record(image_i, image_q)
    result = measure.tran_image_rejection_db(time, [v_i, v_q], 2e6, (5e-6, 20e-6), (25e-6, 40e-6))
    assert result == pytest.approx(-20 * np.log10(worse), abs=0.05)


def test_tone_window_outside_record_fails():
    time, v_i, _ = two_window_record(0.01, 0.01)
    with pytest.raises(measure.MeasureError):
        measure.tone(time, v_i, 2e6, 30e-6, 50e-6)


def test_settle_time_of_exponential():
    time = np.linspace(0, 100e-6, 10001)
    wave = 0.5 * (1 - np.exp(-time / 5e-6))
    # within 5 mV of 0.5 V after 5 us * ln(100)
    settle = measure.settle_time(time, [wave], 0.0, (90e-6, 100e-6), 5e-3)
    assert settle == pytest.approx(5e-6 * np.log(100), rel=0.01)


def wake_record(tau):
    """+2 MHz tone whose amplitude rises as 1 - exp(-t/tau), with an image
    tone of 0.1 and an offset of 0.2 on each output."""
    time = np.linspace(0, 100e-6, 200001)
    omega = 2 * np.pi * 2e6
    amplitude = 1 - np.exp(-time / tau)
    v_i = amplitude * np.cos(omega * time) + 0.1 * np.cos(omega * time + 1) + 0.2
    v_q = amplitude * np.sin(omega * time) - 0.1 * np.sin(omega * time + 1) - 0.2
    return time, v_i, v_q


def test_envelope_ignores_image_and_offset():
    time, v_i, v_q = wake_record(5e-6)
    times, envelope = measure.tone_envelope(time, v_i, v_q, 2e6, 0.0, 100e-6)
    assert times[0] == pytest.approx(0.5e-6 - 0.5e-6 / 64)
    late = times > 80e-6
    assert envelope[late] == pytest.approx(1.0, abs=1e-5)


def test_envelope_settles_like_its_amplitude():
    time, v_i, v_q = wake_record(5e-6)
    times, envelope = measure.tone_envelope(time, v_i, v_q, 2e6, 0.0, 100e-6)
    settle = measure.settle_time(times, [envelope], 0.0, (90e-6, 100e-6), 0.05)
    # a cycle's average lags the amplitude by about half a cycle
    assert settle == pytest.approx(5e-6 * np.log(20) + 0.25e-6, abs=0.05e-6)


def test_envelope_window_outside_record_fails():
    time, v_i, v_q = wake_record(5e-6)
    with pytest.raises(measure.MeasureError):
        measure.tone_envelope(time, v_i, v_q, 2e6, 90e-6, 110e-6)


def test_unsettled_record_fails():
    time = np.linspace(0, 100e-6, 10001)
    wave = 0.5 * (1 - np.exp(-time / 50e-6))
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.settle_time(time, [wave], 0.0, (90e-6, 100e-6), 5e-3)


# ============================================================================
# Noise
# ============================================================================

def test_input_noise_of_flat_density():
    freq = np.linspace(1.4e6, 2.6e6, 121)
    density = np.full(len(freq), 10e-9)
    gain = np.full(len(freq), 10.0 + 0j)
    result = measure.input_noise_vrms(freq, density, gain, 1.5e6, 2.5e6)
    assert result == pytest.approx(1e-9 * np.sqrt(1e6), rel=1e-6)


def test_noise_band_not_covered_fails():
    freq = np.linspace(1.6e6, 2.6e6, 101)
    with pytest.raises(measure.MeasureError):
        measure.input_noise_vrms(freq, np.ones(101) * 1e-9, np.ones(101), 1.5e6, 2.5e6)


def mode_record(tau):
    """+2 MHz tone of amplitude 0.3 throughout and a +4 MHz tone whose
    amplitude steps from 0.1 to 1 at 10 us, settling as exp(-t/tau)."""
    time = np.linspace(0, 60e-6, 240001)
    amplitude = np.where(time < 10e-6, 0.1,
                         1 - 0.9 * np.exp(-np.clip(time - 10e-6, 0, None) / tau))
    v_i = 0.3 * np.cos(2 * np.pi * 2e6 * time) + amplitude * np.cos(2 * np.pi * 4e6 * time)
    v_q = 0.3 * np.sin(2 * np.pi * 2e6 * time) + amplitude * np.sin(2 * np.pi * 4e6 * time)
    return time, v_i, v_q


def test_envelope_over_two_cycles_ignores_the_other_centre():
    time, v_i, v_q = mode_record(2e-6)
    times, envelope = measure.tone_envelope(time, v_i, v_q, 4e6, 0.0, 60e-6, cycles=2)
    assert times[0] == pytest.approx(0.5e-6 - 0.25e-6 / 64)
    assert envelope[times < 9e-6] == pytest.approx(0.1, abs=1e-4)
    assert envelope[times > 50e-6] == pytest.approx(1.0, abs=1e-4)
    _, low = measure.tone_envelope(time, v_i, v_q, 2e6, 0.0, 60e-6)
    assert low[-1] == pytest.approx(0.3, abs=1e-4)


def test_envelope_over_two_cycles_settles_like_its_amplitude():
    time, v_i, v_q = mode_record(2e-6)
    times, envelope = measure.tone_envelope(time, v_i, v_q, 4e6, 5e-6, 60e-6, cycles=2)
    settle = measure.settle_time(times, [envelope], 10e-6, (50e-6, 60e-6), 0.05)
    # 0.9 exp(-t/tau) = 0.05, and the window lags by about half its length
    assert settle == pytest.approx(2e-6 * np.log(18) + 0.25e-6, abs=0.05e-6)


@pytest.mark.parametrize("cycles", [0, -1, 1.5, None])
def test_envelope_of_no_whole_cycle_fails(cycles):
    time, v_i, v_q = mode_record(2e-6)
    with pytest.raises(measure.MeasureError):
        measure.tone_envelope(time, v_i, v_q, 4e6, 0.0, 60e-6, cycles=cycles)
