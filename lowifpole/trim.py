# ----------------------------------------------------------------------------
# trim.py : trim code from one AC sweep
# ----------------------------------------------------------------------------

TARGET_HZ = 2.0e6
RESET_CODE = 16
CODES = 32
FIXED_UNITS = 16

# f0 against bias current, f0 ~ I^BETA, fitted to ac sweeps of the whole
# filter at codes 4, 16 and 28 at tt (0.64 below the reset code, 0.62 above)
BETA = 0.63


class TrimRangeError(ValueError):
    pass


def dac_units(code):
    """Pole current in DAC units, I_DAC = I_ref (16 + code)/16."""
    if not 0 <= code < CODES:
        raise ValueError(f"trim code {code} out of range")
    return FIXED_UNITS + code


def pick_code(f0_hz, beta=BETA, code_now=RESET_CODE):
    """Code that moves f0, measured at code_now, onto the target.

    A code past either end is refused rather than clamped, because a clamped
    code leaves f0 off target with no word of it.
    """
    if not f0_hz > 0:
        raise ValueError("f0 must be positive")
    wanted_units = dac_units(code_now) * (TARGET_HZ / f0_hz) ** (1.0 / beta)
    code = round(wanted_units) - FIXED_UNITS
    if not 0 <= code < CODES:
        raise TrimRangeError(
            f"f0 of {f0_hz / 1e6:.3f} MHz at code {code_now} asks for code "
            f"{wanted_units - FIXED_UNITS:.1f}, outside 0 to {CODES - 1}")
    return code


def bits(code):
    """t4..t0, most significant first."""
    dac_units(code)
    return [(code >> k) & 1 for k in (4, 3, 2, 1, 0)]
