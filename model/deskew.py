# ==============================================================================
# deskew.py  Deskew line delay against code
# ==============================================================================

import numpy as np

CODES = 128


def delay_ps(corner, code):
    """Delay of one line, interpolated in the code table."""
    code = np.clip(np.asarray(code, dtype=float), 0, CODES - 1)
    return np.interp(code, corner.deskew_codes, corner.deskew_delay_ps)


def step_ps(corner):
    """Mean delay step over the whole code range."""
    return float((delay_ps(corner, CODES - 1) - delay_ps(corner, 0)) / (CODES - 1))


def codes_per_ui(corner, ui_ps=500.0):
    return ui_ps / step_ps(corner)
