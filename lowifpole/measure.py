# ----------------------------------------------------------------------------
# measure.py : figures of the complex filter from simulated vectors
# ----------------------------------------------------------------------------
"""A positive frequency means that Q lags I by 90 degrees. Under a drive of
either sequence the differential outputs V_I and V_Q split into
H+ = (V_I + j V_Q)/2 and H- = (V_I - j V_Q)/2, per volt of differential
input."""

import numpy as np


class MeasureError(ValueError):
    pass


# ============================================================================
# Checks on inputs
# ============================================================================

def _axis(freq):
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 1 or len(freq) < 3:
        raise MeasureError("frequency axis has fewer than three points")
    if not np.all(np.isfinite(freq)) or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency axis is out of order")
    return freq


def _vector(values, length, name):
    values = np.asarray(values)
    if values.shape != (length,):
        raise MeasureError(f"{name} has {values.shape} points, axis has {length}")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds non-finite values")
    return values


def _at(freq, values, target):
    if not freq[0] <= target <= freq[-1]:
        raise MeasureError(f"{target:g} Hz lies outside the sweep")
    return (np.interp(target, freq, values.real)
            + 1j * np.interp(target, freq, values.imag))


# ============================================================================
# Sequence components
# ============================================================================

def sequences(freq, v_i, v_q):
    """Return (H+, H-) from the differential outputs under one drive."""
    freq = _axis(freq)
    v_i = _vector(v_i, len(freq), "V_I")
    v_q = _vector(v_q, len(freq), "V_Q")
    return (v_i + 1j * v_q) / 2, (v_i - 1j * v_q) / 2


def check_positive(freq, v_i, v_q):
    """Raise where the passband under positive drive lies on negative
    frequencies, as with I and Q swapped at the input or the output."""
    h_pos, h_neg = sequences(freq, v_i, v_q)
    if np.max(np.abs(h_neg)) >= np.max(np.abs(h_pos)):
        raise MeasureError("passband lies on negative frequencies "
                           "(I and Q swapped)")
    return h_pos


# ============================================================================
# Passband
# ============================================================================

def passband(freq, h_pos):
    """Centre and width of the -3 dB band of |H+| around its peak."""
    freq = _axis(freq)
    mag = np.abs(_vector(h_pos, len(freq), "H+"))
    peak = int(np.argmax(mag))
    edge = mag[peak] / np.sqrt(2)
    below = np.nonzero(mag[:peak] < edge)[0]
    above = np.nonzero(mag[peak:] < edge)[0]
    if len(below) == 0 or len(above) == 0:
        raise MeasureError("the -3 dB band is not closed inside the sweep")
    i = below[-1]
    low = np.interp(edge, [mag[i], mag[i + 1]], [freq[i], freq[i + 1]])
    j = peak + above[0]
    high = np.interp(edge, [mag[j], mag[j - 1]], [freq[j], freq[j - 1]])
    return (low + high) / 2, high - low


def gain_db(freq, h_pos, at_hz):
    return 20 * np.log10(abs(_at(_axis(freq), np.asarray(h_pos), at_hz)))


def rejection_db(freq, h_pos, wanted_hz, unwanted_hz):
    """|H+(wanted)| over |H+(unwanted)| in dB."""
    freq = _axis(freq)
    h_pos = _vector(h_pos, len(freq), "H+")
    return 20 * np.log10(abs(_at(freq, h_pos, wanted_hz))
                         / abs(_at(freq, h_pos, unwanted_hz)))


def image_rejection_db(freq, pos_drive, neg_drive, at_hz):
    """Worst over the I and Q outputs of |V(+f)| / |V(-f)| at one output.

    pos_drive and neg_drive are (V_I, V_Q) pairs under the two sequences.
    """
    freq = _axis(freq)
    ratios = []
    for k, name in enumerate(("V_I", "V_Q")):
        wanted = _at(freq, _vector(pos_drive[k], len(freq), name), at_hz)
        image = _at(freq, _vector(neg_drive[k], len(freq), name), at_hz)
        if abs(image) == 0:
            raise MeasureError(f"{name} has no image response at all")
        ratios.append(20 * np.log10(abs(wanted) / abs(image)))
    return min(ratios)


def phase_fall_deg(freq, h_pos, low_hz, high_hz):
    """Fall of the unwrapped phase of H+ from low_hz to high_hz.

    Two stable complex poles give about 270 degrees from 1 to 3 MHz. A pole
    in the right half plane turns its share round, so a sample that would
    oscillate reads near zero although its magnitude looks ordinary.
    """
    freq = _axis(freq)
    h_pos = _vector(h_pos, len(freq), "H+")
    inside = (freq >= low_hz) & (freq <= high_hz)
    if np.count_nonzero(inside) < 10:
        raise MeasureError("too few points between the phase limits")
    phase = np.unwrap(np.angle(h_pos[inside]))
    return float(np.degrees(phase[0] - phase[-1]))


# ============================================================================
# Common-mode loop
# ============================================================================

MAX_LOOP_PHASE_DEG = 10.0


def loop_gain(v_x, v_y):
    """Regenerative loop gain L = Re(v_y/v_x) of a broken loop.

    v_x is the injected common-mode voltage at the gate, v_y the mean of the
    outputs that drive the gate. A loop whose phase lies more than 10
    degrees from regenerative can't be read this way and fails.
    """
    v_x = complex(v_x)
    v_y = complex(v_y)
    if not (np.isfinite(v_x) and np.isfinite(v_y)) or v_x == 0:
        raise MeasureError("loop vectors are missing or zero")
    ratio = v_y / v_x
    angle = np.degrees(np.angle(ratio))
    if abs(angle) > MAX_LOOP_PHASE_DEG:
        raise MeasureError(f"loop phase {angle:.1f} deg is not regenerative")
    return ratio.real


def worst(values):
    """Largest of the readings keyed by code, with its key."""
    if not values:
        raise MeasureError("no readings")
    key = max(values, key=lambda k: values[k])
    return key, values[key]


# ============================================================================
# Transient tones
# ============================================================================

def tone(time, wave, freq_hz, start, stop):
    """Complex amplitude of one tone by a DFT over whole cycles."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or len(time) < 3 or np.any(np.diff(time) <= 0):
        raise MeasureError("time axis is missing, out of order or unequal")
    cycles = int(np.floor((stop - start) * freq_hz + 1e-9))
    if cycles < 1:
        raise MeasureError("window shorter than one cycle")
    stop = start + cycles / freq_hz
    if start < time[0] or stop > time[-1] + 1e-15:
        raise MeasureError("window lies outside the record")
    grid = np.linspace(start, stop, 64 * cycles, endpoint=False)
    sampled = np.interp(grid, time, wave)
    return 2 * np.mean(sampled * np.exp(-2j * np.pi * freq_hz * grid))


def tran_image_rejection_db(time, outputs, freq_hz, wanted, image):
    """Worst over the outputs of |tone in the wanted window| over
    |tone in the image window|; windows are (start, stop) pairs."""
    ratios = []
    for wave in outputs:
        a = abs(tone(time, wave, freq_hz, *wanted))
        b = abs(tone(time, wave, freq_hz, *image))
        if b == 0:
            raise MeasureError("image window holds no tone at all")
        ratios.append(20 * np.log10(a / b))
    return min(ratios)


def tone_envelope(time, v_i, v_q, freq_hz, start, stop, cycles=1):
    """Amplitude of the positive-sequence tone in V_I + j V_Q, by a DFT
    over the whole cycles that end at each returned time. Over a whole
    cycle the tone on negative frequencies and any offset cancel, and so
    does another tone that completes whole cycles in the same window."""
    time = np.asarray(time, dtype=float)
    if len(time) < 3 or np.any(np.diff(time) <= 0):
        raise MeasureError("time axis is missing or out of order")
    v_i = _vector(v_i, len(time), "V_I").real
    v_q = _vector(v_q, len(time), "V_Q").real
    if not (isinstance(cycles, int) and cycles >= 1):
        raise MeasureError(f"window of {cycles!r} cycles")
    step = 1 / (freq_hz * 64)
    samples = 64 * cycles
    count = int(np.floor((stop - start) / step + 1e-9)) + 1
    if count <= samples:
        raise MeasureError("record shorter than the window")
    if start < time[0] or start + (count - 1) * step > time[-1] * (1 + 1e-12):
        raise MeasureError("window lies outside the record")
    grid = start + step * np.arange(count)
    turned = ((np.interp(grid, time, v_i) + 1j * np.interp(grid, time, v_q))
              * np.exp(-2j * np.pi * freq_hz * grid))
    total = np.concatenate([[0], np.cumsum(turned)])
    cycle = (total[samples:] - total[:-samples]) / samples
    return grid[samples - 1:], np.abs(cycle)


def settle_time(time, waves, start, final_window, tolerance):
    """Time after start from which every wave stays within tolerance of its
    mean over final_window (start, stop)."""
    time = np.asarray(time, dtype=float)
    last = start
    for wave in waves:
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape:
            raise MeasureError("wave and time axis differ in length")
        inside = (time >= final_window[0]) & (time <= final_window[1])
        if not np.any(inside):
            raise MeasureError("final window holds no points")
        final = np.mean(wave[inside])
        span = time <= final_window[1]
        off = np.nonzero(span & (np.abs(wave - final) > tolerance))[0]
        if len(off):
            last = max(last, time[off[-1]])
    if last >= final_window[0]:
        raise MeasureError("a node has not settled before the final window")
    return last - start


# ============================================================================
# Noise
# ============================================================================

def input_noise_vrms(freq, output_density, gain, low_hz, high_hz):
    """Integrate output noise density (V/rtHz) over |gain|^2."""
    freq = _axis(freq)
    density = _vector(output_density, len(freq), "noise density").real
    gain = _vector(gain, len(freq), "gain")
    if freq[0] > low_hz or freq[-1] < high_hz:
        raise MeasureError("noise sweep does not cover the band")
    if np.any(density < 0):
        raise MeasureError("negative noise density")
    inside = (freq >= low_hz) & (freq <= high_hz)
    referred = density[inside] ** 2 / np.abs(gain[inside]) ** 2
    return float(np.sqrt(np.trapezoid(referred, freq[inside])))
