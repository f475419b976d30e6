# ==============================================================================
# environment.py  Supply and temperature changes of the clock path
# ==============================================================================

import numpy as np

SLEW_MV_PER_US = 10.0       # regulator output slew of the supply steps
VDD            = 1.8
SWEEP_LOW_C    = -40.0
SWEEP_HIGH_C   = 125.0
SWEEP_US       = 3000.0     # one way, low to high or back


# ------------------------------------------------------------------------------
# Stimulus profiles
# ------------------------------------------------------------------------------

def supply_pct(time_us, steps, slew_mv_per_us=SLEW_MV_PER_US, vdd=VDD):
    """Supply change in percent of vdd after ramped steps.

    Each step is (start_us, change_pct) and ramps at the slew rate, or
    (start_us, change_pct, ramp_us) with its own ramp time.
    """
    time_us = np.asarray(time_us, dtype=float)
    change = np.zeros_like(time_us)
    for step in steps:
        start, size = step[0], step[1]
        ramp_us = step[2] if len(step) > 2 else abs(size) / 100 * vdd * 1e3 / slew_mv_per_us
        fraction = np.clip((time_us - start) / ramp_us, 0.0, 1.0)
        change = change + size * fraction
    return change


def temperature_change_c(time_us, points):
    """Temperature change from the corner's own, linear between (time_us,
    change_c) points and held beyond them; none without points."""
    time_us = np.asarray(time_us, dtype=float)
    if not points:
        return np.zeros_like(time_us)
    times, changes = zip(*points)
    return np.interp(time_us, times, changes)


def sweep_points(start_us, corner_c, low_c=SWEEP_LOW_C, high_c=SWEEP_HIGH_C, span_us=SWEEP_US):
    """Sweep from the corner's temperature down to low_c, up to high_c and
    back, at span_us for each pass between the ends."""
    rate = (high_c - low_c) / span_us
    down = start_us + (corner_c - low_c) / rate
    up = down + span_us
    back = up + (high_c - corner_c) / rate
    return ((start_us, 0.0), (down, low_c - corner_c), (up, high_c - corner_c), (back, 0.0))


# ------------------------------------------------------------------------------
# Path delay
# ------------------------------------------------------------------------------

def path_drift_ps(corner, path_ns, supply_change_pct=0.0, temperature_change=0.0):
    """Delay added to a clock path of path_ns by a supply or temperature change.

    A falling supply slows the path, so the sensitivity is taken with a minus
    sign on the supply change; a rising temperature slows it too.
    """
    supply = -corner.delay_supply_ps_per_ns_pct * path_ns * supply_change_pct
    temperature = corner.delay_temperature_ppm_per_c * 1e-6 * path_ns * 1e3 * temperature_change
    return supply + temperature


def supply_jitter_ps(corner, path_ns, noise_pct=1.0):
    """Peak phase modulation of a clock path from supply noise above the
    track loop's bandwidth (1 % of vdd peak in the timing budget)."""
    return corner.delay_supply_ps_per_ns_pct * path_ns * noise_pct


# ------------------------------------------------------------------------------
# Measurements on traces
# ------------------------------------------------------------------------------

def settle_ms(times_us, duty_pct, windows, band=(47.0, 53.0)):
    """Longest time from the start of a window until the duty is inside the
    band for the rest of that window; 0 when it never left, infinite when it
    is still outside at the window's last point."""
    times_us = np.asarray(times_us, dtype=float)
    duty_pct = np.asarray(duty_pct, dtype=float)
    if times_us.shape != duty_pct.shape or times_us.size == 0:
        raise ValueError("times and duty must be non-empty and of equal length")
    if np.any(np.diff(times_us) <= 0):
        raise ValueError("times must rise strictly")
    if np.any(~np.isfinite(duty_pct)):
        raise ValueError("duty holds a value that is not finite")
    longest = 0.0
    for start, end in windows:
        inside = (times_us >= start) & (times_us <= end)
        index = np.flatnonzero(inside)
        if index.size == 0:
            raise ValueError(f"no point in the window {start} to {end} us")
        outside = (duty_pct[index] < band[0]) | (duty_pct[index] > band[1])
        if not outside.any():
            continue
        last = np.flatnonzero(outside)[-1]
        if last == index.size - 1:
            return float("inf")
        longest = max(longest, (times_us[index[last + 1]] - start) * 1e-3)
    return longest


def worst_duty_pct(duty_pct):
    """Duty farthest from 50 %."""
    duty_pct = np.asarray(duty_pct, dtype=float)
    if duty_pct.size == 0 or np.any(~np.isfinite(duty_pct)):
        raise ValueError("duty must be non-empty and finite")
    return float(duty_pct[np.argmax(np.abs(duty_pct - 50.0))])


def outage(times_us, failing, start_us):
    """Time spent failing after start_us, and the recovery time: from start_us
    to the end of the last failing point (0 when none fails)."""
    times_us = np.asarray(times_us, dtype=float)
    failing = np.asarray(failing, dtype=bool)
    if times_us.shape != failing.shape or times_us.size < 2:
        raise ValueError("times and flags must be of equal length, at least two")
    if np.any(np.diff(times_us) <= 0):
        raise ValueError("times must rise strictly")
    after = times_us >= start_us
    widths = np.diff(times_us, append=times_us[-1])
    chosen = after & failing
    if not chosen.any():
        return 0.0, 0.0
    if chosen[-1]:
        return float(np.sum(widths[chosen])), float("inf")
    last = np.flatnonzero(chosen)[-1]
    return float(np.sum(widths[chosen])), float(times_us[last + 1] - start_us)
