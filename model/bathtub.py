# ==============================================================================
# bathtub.py  Estimated error rate against sampling phase
# ==============================================================================
# The worst-case eye edges are taken as fixed, and the sampling clock moves
# against them by Gaussian random jitter (the budget's 2 ps rms) plus the
# supply-induced jitter, taken as a sinusoid whose amplitude is the budget's
# supply jitter line. Both edges are counted at every phase, and no credit is
# taken for patterns that do not reach the worst case, so the estimate errs
# high. The edges are first pulled in by half the slicer aperture.

import math

import numpy as np

from model import budget

UI_PS        = 500.0
SINE_PHASES  = 256        # samples over one period of the sinusoid
SCAN_POINTS  = 2001       # phases over the eye


class BathtubError(ValueError):
    pass


def _tail(distance_ps, sigma_ps):
    """Probability that Gaussian jitter of sigma_ps exceeds distance_ps."""
    return 0.5 * np.vectorize(math.erfc)(np.asarray(distance_ps) / (sigma_ps * math.sqrt(2)))


def error_rate(phase_ps, early_ps, late_ps, sigma_ps, sine_ps):
    """Estimated error rate at sampling phases after the eye centre."""
    phase = np.atleast_1d(np.asarray(phase_ps, dtype=float))
    for name, value in (("early", early_ps), ("late", late_ps), ("sine", sine_ps)):
        if not np.isfinite(value) or value < 0:
            raise BathtubError(f"{name} of {value} ps must be finite and not negative")
    if not np.isfinite(sigma_ps) or sigma_ps <= 0:
        raise BathtubError(f"random jitter of {sigma_ps} ps must be positive")
    if not np.all(np.isfinite(phase)):
        raise BathtubError("sampling phases must be finite")

    # average over the sinusoid's phase
    swing = sine_ps * np.sin(2 * np.pi * (np.arange(SINE_PHASES) + 0.5) / SINE_PHASES)
    moved = phase[:, None] + swing[None, :]
    late_side = _tail(late_ps - moved, sigma_ps)
    early_side = _tail(early_ps + moved, sigma_ps)
    return np.mean(np.minimum(late_side + early_side, 1.0), axis=1)


def jitter(corner):
    """Random jitter rms and supply-induced sine amplitude in ps, from the budget."""
    lines = budget.lines(corner)
    return budget.RANDOM_JITTER_PS, lines["supply_jitter_ps"]


def bathtub(corner, points=SCAN_POINTS):
    """Phases in ps after the eye centre over one UI, and the error rate at each."""
    early = budget.figure(corner, "eye_early_ps") - budget.APERTURE_HALF_PS
    late = budget.figure(corner, "eye_late_ps") - budget.APERTURE_HALF_PS
    sigma, sine = jitter(corner)
    phase = np.linspace(-UI_PS / 2, UI_PS / 2, points)
    return phase, error_rate(phase, max(early, 0.0), max(late, 0.0), sigma, sine)


def scan_width_ui(corner, ber=1e-12):
    """Width in UI of the phases whose estimated error rate is at most ber."""
    if not 0 < ber < 0.5:
        raise BathtubError(f"target error rate {ber} must lie between 0 and 0.5")
    phase, rate = bathtub(corner)
    passing = phase[rate <= ber]
    if passing.size == 0:
        return 0.0
    if np.any(rate[(phase > passing[0]) & (phase < passing[-1])] > ber):
        raise BathtubError("the passing phases are not one run")
    step = phase[1] - phase[0]
    return float((passing[-1] - passing[0] + step) / UI_PS)
