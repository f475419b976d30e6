# ==============================================================================
# deskew.py  Common and lane line delay against code
# ==============================================================================

import numpy as np

COMMON_CODES = 128
LANE_CODES   = 64


def _delay(codes, delays, code, count):
    code = np.clip(np.asarray(code, dtype=float), 0, count - 1)
    return np.interp(code, codes, delays)


def common_delay_ps(corner, code):
    """Delay of the common line, interpolated in its code table."""
    return _delay(corner.common_codes, corner.common_delay_ps, code, COMMON_CODES)


def lane_delay_ps(corner, code):
    """Delay of one lane line, the type that the track copy also uses."""
    return _delay(corner.deskew_codes, corner.deskew_delay_ps, code, LANE_CODES)


def common_step_ps(corner):
    """Mean delay step of the common line over its whole range."""
    return float((common_delay_ps(corner, COMMON_CODES - 1) - common_delay_ps(corner, 0))
                 / (COMMON_CODES - 1))


def lane_step_ps(corner):
    """Mean delay step of the lane line over its whole range."""
    return float((lane_delay_ps(corner, LANE_CODES - 1) - lane_delay_ps(corner, 0))
                 / (LANE_CODES - 1))


def codes_per_ui(corner, ui_ps=500.0):
    """One UI in common codes, as the track scan counts it."""
    return ui_ps / common_step_ps(corner)


def common_code_at(corner, delay_ps):
    """Common code, as a real number, at which the line has the given delay.

    Beyond either end of the table the end segment is extended, so that a
    delay the line cannot reach reads as a code below 0 or above 127.
    """
    codes = np.asarray(corner.common_codes, dtype=float)
    delays = np.asarray(corner.common_delay_ps, dtype=float)
    if np.any(np.diff(delays) <= 0):
        raise ValueError("the common line's delay does not rise with code, so it has no inverse")
    delay_ps = np.asarray(delay_ps, dtype=float)
    code = np.interp(delay_ps, delays, codes)
    below = (codes[1] - codes[0]) / (delays[1] - delays[0])
    above = (codes[-1] - codes[-2]) / (delays[-1] - delays[-2])
    code = np.where(delay_ps < delays[0], codes[0] + (delay_ps - delays[0]) * below, code)
    code = np.where(delay_ps > delays[-1], codes[-1] + (delay_ps - delays[-1]) * above, code)
    return float(code) if code.ndim == 0 else code
