# ==============================================================================
# deskew.py  Deskew line delay against code
# ==============================================================================

import numpy as np

CODES = 128


def delay_ps(corner, code):
    """Delay of one line, linear between its end codes."""
    code = np.clip(np.asarray(code, dtype=float), 0, CODES - 1)
    step = (corner.line_delay_max_ps - corner.line_delay_min_ps) / (CODES - 1)
    return corner.line_delay_min_ps + step * code


def step_ps(corner):
    return (corner.line_delay_max_ps - corner.line_delay_min_ps) / (CODES - 1)


def codes_per_ui(corner, ui_ps=500.0):
    return ui_ps / step_ps(corner)
