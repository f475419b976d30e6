# ==============================================================================
# budget.py  Timing and voltage budgets from the eye
# ==============================================================================

import numpy as np

PERIOD_PS = 1000.0                # ck, 1 GHz

# ------------------------------------------------------------------------------
# Stated allowances of the architecture
# ------------------------------------------------------------------------------

APERTURE_HALF_PS     = 10.0       # half the slicer aperture
RANDOM_JITTER_PS     = 2.0        # rms
Q_AT_1E12            = 7.03       # Gaussian tail of 1e-12, one side
SUPPLY_NOISE_PCT     = 1.0        # of vdd, peak, above the track loop's bandwidth

SLICER_OFFSET_MV     = 40.0
VREF_ERROR_MV        = 20.0
SUPPLY_DIFFERENCE_MV = 45.0       # 5 % between the two dies
NOISE_MV             = 25.0       # at 1e-12


class BudgetError(ValueError):
    pass


def figure(corner, name):
    value = getattr(corner, name, None)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
        raise BudgetError(f"the parameter set has no finite {name}: {value!r}")
    return float(value)


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

LINES = {"lane": ("deskew_codes", "deskew_delay_ps"), "common": ("common_codes", "common_delay_ps")}


def deskew_step_ps(corner, line="lane"):
    """Largest delay step per code in the table of the lane or the common line."""
    if line not in LINES:
        raise BudgetError(f"no line {line!r}; the lines are {', '.join(LINES)}")
    code_name, delay_name = LINES[line]
    codes = np.asarray(getattr(corner, code_name, ()), dtype=float)
    delays = np.asarray(getattr(corner, delay_name, ()), dtype=float)
    if codes.ndim != 1 or codes.shape != delays.shape or codes.size < 2:
        raise BudgetError(f"the {line} line's table needs codes and delays of one length, at least two")
    if not (np.all(np.isfinite(delays)) and np.all(np.diff(codes) > 0)):
        raise BudgetError(f"the {line} line's codes must rise and its delays be finite")
    return float(np.max(np.abs(np.diff(delays)) / np.diff(codes)))


def lines(corner):
    """Per-side budget lines in ps that do not depend on the operating point.

    The quantisation is half the lane line's largest step, because the lane
    code sets the sampling point. The track loop's drift, its common-code
    steps and the lane-to-track offset are not among them, because the
    model's sampling offset already holds them.
    """
    path_ns = figure(corner, "path_delay_ps") / 1e3
    sensitivity = figure(corner, "delay_supply_ps_per_ns_pct")
    return {
        "aperture_ps":      APERTURE_HALF_PS,
        "random_jitter_ps": Q_AT_1E12 * RANDOM_JITTER_PS,
        "ck_skew_ps":       abs(figure(corner, "ck_skew_ps")),
        "quantisation_ps":  deskew_step_ps(corner) / 2,
        "supply_jitter_ps": abs(sensitivity) * path_ns * SUPPLY_NOISE_PCT,
    }


def margin_ps(corner, duty_pct, offset_ps):
    """Early and late margin in ps of the worse slicer on each side.

    offset_ps is the sampling point of the rising-edge slicer after the eye
    centre. The falling-edge slicer samples later by the duty error of ck, in
    percent of its period. Each shift is taken whole on the side it moves to
    and gives nothing back on the other.
    """
    early_ps = figure(corner, "eye_early_ps")
    late_ps = figure(corner, "eye_late_ps")
    duty_pct = float(duty_pct)
    offset_ps = float(offset_ps)
    if not (np.isfinite(duty_pct) and np.isfinite(offset_ps)):
        raise BudgetError(f"duty {duty_pct} % and offset {offset_ps} ps must be finite")
    budget = sum(lines(corner).values())

    shifts = [offset_ps, offset_ps + (duty_pct - 50.0) / 100.0 * PERIOD_PS]
    early = early_ps - budget - max(0.0, -min(shifts))
    late = late_ps - budget - max(0.0, max(shifts))
    return early, late


# ------------------------------------------------------------------------------
# Voltage
# ------------------------------------------------------------------------------

def voltage_margin_mv(corner):
    """Half the eye height less the offset, reference, supply and noise lines."""
    height = figure(corner, "eye_height_mv")
    return height / 2 - (SLICER_OFFSET_MV + VREF_ERROR_MV + SUPPLY_DIFFERENCE_MV + NOISE_MV)
