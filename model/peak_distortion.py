# ==============================================================================
# peak_distortion.py  Worst-case eye from the pulse responses
# ==============================================================================
# The driver is CMOS, so its rising and falling edges differ. The rising and
# falling pulses are split into a rising and a falling edge response, and
# every bit pattern is built from these edges, rising where a 1 follows a 0
# and falling where a 0 follows a 1 (the double-edge form of peak-distortion
# analysis). A linear analysis of one pulse would miss the asymmetry.

from dataclasses import dataclass

import numpy as np


class PeakDistortionError(ValueError):
    pass


@dataclass(frozen=True)
class Eye:
    width_ui:  float
    height_mv: float
    early_ps:  float    # eye centre to its left worst-case edge
    late_ps:   float    # eye centre to its right worst-case edge
    centre_ps: float    # after the bit clock edge of the sampled bit


RECORDS = ("rise", "fall", "crosstalk_rise_low", "crosstalk_fall_low",
           "crosstalk_rise_high", "crosstalk_fall_high")

# A pulse counts as settled from the last time it lies outside this share of
# the swing, and an edge response must then lie within ENDING of its final value.
QUIET  = 0.005
ENDING = 0.02


# ------------------------------------------------------------------------------
# Edge responses
# ------------------------------------------------------------------------------

def edge_responses(rise, fall, samples_per_ui, swing, final):
    """Rising edge r and falling edge f from the two one-UI pulses.

    rise(t) = r(t) + f(t - T) and fall(t) = f(t) + r(t - T), solved forward
    in time one UI at a time. Once both pulses have settled the solution
    only repeats every two UI, and any ripple left in it is the part of the
    driver that two edges do not describe, so both edges are held at their
    final values (final and -final) from one UI after that point.
    """
    loud = np.flatnonzero(np.maximum(np.abs(rise), np.abs(fall)) > QUIET * swing)
    held = (loud[-1] + 1 if loud.size else 0) + samples_per_ui
    if held >= rise.size:
        raise PeakDistortionError("the pulses do not settle a UI before the end of "
                                  "their records")
    count = rise.size
    r, f = np.zeros(count), np.zeros(count)
    for start in range(0, held, samples_per_ui):
        now = slice(start, min(start + samples_per_ui, held))
        width = now.stop - now.start
        earlier = slice(start - samples_per_ui, start - samples_per_ui + width)
        r[now] = rise[now] - (f[earlier] if start else 0.0)
        f[now] = fall[now] - (r[earlier] if start else 0.0)
    for name, edge, target in (("rising", r, final), ("falling", f, -final)):
        if abs(edge[held - 1] - target) > ENDING * swing:
            raise PeakDistortionError(f"{name} edge response reaches {edge[held - 1]:.3f} V "
                                      f"against {target:.3f} V; the pulses are garbled")
        edge[held:] = target
    return r, f


def cursors(response, times, ui):
    """response(times - k ui) for k = -n .. n, zero before the record and held
    at its final value after it; rows are k, columns are times."""
    step = (times[1] - times[0]) if times.size > 1 else 1.0
    length = response.size * step
    reach = int(np.ceil(length / ui)) + 1
    offsets = np.arange(-reach, reach + 1)
    ages = times[None, :] - offsets[:, None] * ui
    values = np.interp(ages, step * np.arange(response.size), response)
    values[ages < 0] = 0.0
    return offsets, values


# ------------------------------------------------------------------------------
# Worst patterns
# ------------------------------------------------------------------------------

def worst_levels(r, f, times, ui, start_low, start_high, main_bit, worst):
    """Worst (np.fmin or np.fmax) level at each time over every bit pattern,
    with bit 0 forced to main_bit (None leaves it free).

    The pattern is searched bit by bit, keeping the worst level reached so far
    ending in a 0 and ending in a 1, because an edge's sign depends only on
    the bit before it.
    """
    offsets, rising = cursors(r, times, ui)
    _, falling = cursors(f, times, ui)
    ending = {0: np.full(times.size, start_low), 1: np.full(times.size, start_high)}
    for row, bit in enumerate(offsets):
        stay_low, stay_high = ending[0], ending[1]
        ending = {0: worst(stay_low, stay_high + falling[row]),
                  1: worst(stay_high, stay_low + rising[row])}
        if bit == 0 and main_bit is not None:
            ending[1 - main_bit] = np.full(times.size, np.nan)
    return worst(ending[0], ending[1])


# ------------------------------------------------------------------------------
# Eye
# ------------------------------------------------------------------------------

def _check(pulses, ui_ps, threshold):
    records = {}
    for name in RECORDS:
        values = np.asarray(getattr(pulses, name, None), dtype=float)
        if values.ndim != 1 or not np.all(np.isfinite(values)):
            raise PeakDistortionError(f"{name} must be a finite vector")
        records[name] = values
    if len({values.size for values in records.values()}) != 1:
        raise PeakDistortionError("the pulse records differ in length")
    try:
        step = float(pulses.step_ps)
        levels = [float(pulses.low), float(pulses.high), float(threshold)]
    except (TypeError, ValueError):
        raise PeakDistortionError("step, levels and threshold must be numbers") from None
    if not step > 0 or not ui_ps > 0:
        raise PeakDistortionError("step and UI must be positive")
    samples = ui_ps / step
    if abs(samples - round(samples)) > 1e-6:
        raise PeakDistortionError(f"a UI of {ui_ps} ps is not a whole number of "
                                  f"{step} ps steps")
    if records["rise"].size < 3 * samples:
        raise PeakDistortionError("the records are shorter than three UI")
    if not levels[0] < levels[2] < levels[1]:
        raise PeakDistortionError(f"threshold {threshold} V lies outside the swing "
                                  f"{pulses.low} to {pulses.high} V")
    return records, int(round(samples))


def boundaries(pulses, ui_ps=500, threshold=None):
    """Times in ps after the bit clock edge, and the worst-case upper (lowest
    1) and lower (highest 0) levels at the slicer input, crosstalk included."""
    threshold = pulses.vref if threshold is None else threshold
    records, samples = _check(pulses, ui_ps, threshold)
    swing = pulses.high - pulses.low
    times = pulses.step_ps * np.arange(records["rise"].size)

    # victim
    r, f = edge_responses(records["rise"], records["fall"], samples, swing, swing)
    upper = worst_levels(r, f, times, ui_ps, pulses.low, pulses.high, 1, np.fmin)
    lower = worst_levels(r, f, times, ui_ps, pulses.low, pulses.high, 0, np.fmax)

    # neighbour, on the victim held high for the 1s and low for the 0s
    def crosstalk(victim, worst):
        r, f = edge_responses(records[f"crosstalk_rise_{victim}"],
                              records[f"crosstalk_fall_{victim}"], samples, swing, 0.0)
        return worst_levels(r, f, times, ui_ps, 0.0, 0.0, None, worst)

    upper = upper + crosstalk("high", np.fmin)
    lower = lower + crosstalk("low", np.fmax)
    return times, upper, lower


def _zero(times, opening, inside, outside):
    """Time between two samples where the opening crosses zero."""
    fraction = opening[inside] / (opening[inside] - opening[outside])
    return times[inside] + fraction * (times[outside] - times[inside])


def worst_eye(pulses, ui_ps=500, threshold=None):
    """Worst-case eye against the slicer threshold (the run's vref by default).

    The eye is open where the lowest 1 lies above the threshold and the
    highest 0 below it. Its centre is the middle of that span, as the lane
    deskew search centres the sampling point, and its height is taken there.
    """
    threshold = pulses.vref if threshold is None else threshold
    times, upper, lower = boundaries(pulses, ui_ps, threshold)
    opening = np.minimum(upper - threshold, threshold - lower)
    best = int(np.argmax(opening))
    if opening[best] <= 0:
        return Eye(0.0, 0.0, 0.0, 0.0, float(times[best]))

    left, right = best, best
    while left > 0 and opening[left - 1] > 0:
        left -= 1
    while right < times.size - 1 and opening[right + 1] > 0:
        right += 1
    if left == 0 or right == times.size - 1:
        raise PeakDistortionError("the eye reaches the end of the records")
    start = _zero(times, opening, left, left - 1)
    stop = _zero(times, opening, right, right + 1)

    centre = (start + stop) / 2
    height = np.interp(centre, times, upper) - np.interp(centre, times, lower)
    return Eye(width_ui=float((stop - start) / ui_ps), height_mv=float(height * 1e3),
               early_ps=float(centre - start), late_ps=float(stop - centre),
               centre_ps=float(centre))
