# ==============================================================================
# environment.py  Supply and temperature changes of the clock path
# ==============================================================================

from dataclasses import dataclass

import numpy as np

SLEW_MV_PER_US = 10.0       # regulator output slew of the supply steps
VDD            = 1.8
SUPPLY_STEP    = 5.0        # percent of vdd
SWEEP_LOW_C    = -40.0
SWEEP_HIGH_C   = 125.0
SWEEP_US       = 3000.0     # one way, low to high or back
STEP_HOLD_US   = 3300.0     # after the slewed step, past the 3 ms a settle may take
SWEEP_HOLD_US  = 1100.0     # at the far end of the sweep, before the fast edges
FAST_EDGE_US   = 0.1
FAST_HOLD_US   = 100.0      # after each fast edge
RETURN_HOLD_US = 100.0      # from a slewed return into the supply range to the first fast edge
FAST_EDGES     = 8          # per leg, alternately away from the level they start at and back
SUPPLY_LOW     = 1.71       # supply range, 1.8 V plus or minus 5 %
SUPPLY_HIGH    = 1.89

# Fast edges follow one another 29 ns later in the 4.3 MHz supply tone and in
# the track loop's votes, so the eight of a leg meet eight phases of the tone.
FAST_STAGGER_US = 0.029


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


def step_direction_pct(corner, path_ns, start_c, end_c, step_pct=SUPPLY_STEP):
    """Supply step that moves the path the same way as the sweep from start_c
    to end_c, both taken from the corner's sensitivities.

    With either sensitivity zero the step falls for a rising sweep, as it
    would with the signs that silicon has.
    """
    sweep = path_drift_ps(corner, path_ns, 0.0, end_c - start_c)
    falling = path_drift_ps(corner, path_ns, -step_pct, 0.0)
    if sweep * falling > 0:
        return -step_pct
    if sweep * falling < 0:
        return step_pct
    return -step_pct if end_c > start_c else step_pct


@dataclass(frozen=True)
class Leg:
    """One training at an end of the temperature range, its supply step, the
    sweep to the other end at the stepped supply, and fast edges between two
    supply levels inside the supply range.

    Times are in us, temperatures in C, and the profiles are changes from
    the corner's own supply and temperature. A stepped supply outside the
    range slews back to the corner's own before the fast edges (return_us).
    """
    name:         str
    start_c:      float
    end_c:        float
    step_pct:     float
    step_us:      float
    sweep_us:     float
    swept_us:     float
    return_us:    float
    fast_us:      tuple
    end_us:       float
    supply_steps: tuple
    temperature:  tuple


def training_temperature(corner_c, start_c):
    """Temperature profile that holds start_c through a training."""
    return ((0.0, start_c - corner_c),)


def inside_range(vdd):
    return SUPPLY_LOW - 1e-9 <= vdd <= SUPPLY_HIGH + 1e-9


def leg(corner, path_ns, name, start_c, corner_c, corner_vdd, begin_us, low_c=SWEEP_LOW_C, high_c=SWEEP_HIGH_C):
    """Schedule and profiles of the leg trained at start_c, one end of the
    range, at a corner supplied at corner_vdd, from begin_us on."""
    if start_c not in (low_c, high_c):
        raise ValueError(f"a leg starts at {low_c:g} or {high_c:g} C, not {start_c:g} C")
    if not inside_range(corner_vdd):
        raise ValueError(f"a corner supply of {corner_vdd:g} V lies outside {SUPPLY_LOW:g} to {SUPPLY_HIGH:g} V")
    end_c = high_c if start_c == low_c else low_c
    step = step_direction_pct(corner, path_ns, start_c, end_c)
    sweep_us = begin_us + STEP_HOLD_US
    swept_us = sweep_us + SWEEP_US
    supply_steps = [(begin_us, step)]

    # fast edges between the stepped supply and the corner's own, or between
    # the corner's own and a step the other way when the stepped one is out
    # of range
    first_us = swept_us + SWEEP_HOLD_US
    return_us = None
    if not inside_range(corner_vdd + step / 100 * VDD):
        return_us = first_us
        supply_steps.append((return_us, -step))
        first_us = return_us + RETURN_HOLD_US
    fast_us = tuple(first_us + index * (FAST_HOLD_US + FAST_STAGGER_US) for index in range(FAST_EDGES))
    for index, edge_us in enumerate(fast_us):
        supply_steps.append((edge_us, -step if index % 2 == 0 else step, FAST_EDGE_US))
    end_us = fast_us[-1] + FAST_HOLD_US
    temperature = ((begin_us, start_c - corner_c), (sweep_us, start_c - corner_c), (swept_us, end_c - corner_c))
    return Leg(name, start_c, end_c, step, begin_us, sweep_us, swept_us, return_us, fast_us, end_us,
               tuple(supply_steps), temperature)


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

def retrain_events(link_drops_us, end_events, simulated_phase_ps, lock_moves):
    """Events of one leg that need training again, by kind: every drop of
    link_up, every phase at which the common code reaches an end of its
    line, the simulated phase apart from the derived ones, and every move of
    the track lock to another edge of the forwarded clock."""
    simulated = [event for event in end_events if event[0] == simulated_phase_ps]
    return {"link_drops": len(link_drops_us), "end_simulated": len(simulated),
            "end_derived": len(end_events) - len(simulated), "lock_moves": len(lock_moves)}


def lock_move_periods(offset_before_ps, offset_after_ps, period_ps=1000.0):
    """Whole forwarded clock periods between the edge that the track loop held
    before a disturbance and the one nearest its sampling point after it.

    The track loop holds edges of one polarity, a period apart, so a change
    of the unwrapped sampling offset beyond half a period is a move to
    another edge, whatever the loop was still doing at the end.
    """
    change = float(offset_after_ps) - float(offset_before_ps)
    if not np.isfinite(change):
        raise ValueError("the sampling offsets must be finite")
    return int(np.round(change / period_ps))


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
