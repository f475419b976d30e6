# ==============================================================================
# environment.py  Slow supply and temperature changes of the clock path
# ==============================================================================

import numpy as np


def supply_pct(time_us, steps, slew_mv_per_us=10.0, vdd=1.8):
    """Supply change in percent of vdd after slewed steps.

    Each step is (start_us, change_pct); a change ramps at the slew rate.
    """
    change = np.zeros_like(np.asarray(time_us, dtype=float))
    for start, step in steps:
        ramp_us = abs(step) / 100 * vdd * 1e3 / slew_mv_per_us
        fraction = np.clip((np.asarray(time_us) - start) / ramp_us, 0.0, 1.0)
        change = change + step * fraction
    return change


def path_drift_ps(corner, path_ns, supply_change_pct=0.0, temperature_c=25.0):
    """Delay added to a clock path of path_ns by a supply or temperature change.

    A falling supply slows the path, so the sensitivity is taken with a minus
    sign on the supply change; a rising temperature slows it too.
    """
    supply = -corner.delay_supply_ps_per_ns_pct * path_ns * supply_change_pct
    temperature = corner.delay_temperature_ppm_per_c * 1e-6 * path_ns * 1e3 * (temperature_c - 25.0)
    return supply + temperature
