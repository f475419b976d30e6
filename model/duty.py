# ==============================================================================
# duty.py  Slicer clock duty from input duty and DAC code
# ==============================================================================

import numpy as np


def table_duty_pct(corner, code):
    """Duty at 50 % input, interpolated in the code table."""
    return float(np.interp(code, corner.dac_codes, corner.dac_duty_pct))


def input_shift_pct(corner, input_pct):
    """Change of ck duty with the input duty, as the receiver run measured it."""
    return float(np.interp(input_pct, corner.input_pct, corner.shift_pct))


def rejection(corner):
    """Slope of ck duty against input duty between 40 and 60 % input."""
    return (input_shift_pct(corner, 60.0) - input_shift_pct(corner, 40.0)) / 20.0


def clock_limits_pct(corner, code):
    """Input duty range over which the receiver passes a clock at this code."""
    low = float(np.interp(code, corner.receiver_codes, corner.clock_low_pct))
    high = float(np.interp(code, corner.receiver_codes, corner.clock_high_pct))
    return low, high


def clock_passes(corner, code, input_pct):
    low, high = clock_limits_pct(corner, code)
    return low <= input_pct <= high


def ck_duty_pct(corner, code, input_pct=50.0, supply_pct=0.0, temperature_change=0.0):
    """Duty at ck, or None when the receiver passes no clock.

    Supply and temperature are changes from the corner's own, as numbers or
    as arrays of one profile.
    """
    if not clock_passes(corner, code, input_pct):
        return None
    duty = table_duty_pct(corner, code) + input_shift_pct(corner, input_pct)
    duty = duty + corner.duty_supply_pct_per_pct * np.asarray(supply_pct, dtype=float)
    duty = duty + corner.duty_temperature_pct_per_c * np.asarray(temperature_change, dtype=float)
    return float(duty) if np.ndim(duty) == 0 else duty


def trim_shift_pct(corner, trim_code):
    """Duty change at a lane's ck from its trim code, against code 8."""
    return np.asarray(corner.trim_duty_pct)[np.asarray(trim_code)]


def lost_level(corner, code):
    """Level at which ck rests with no clock: the DAC pulls the trip point past
    the swing, towards the rail that its code favours."""
    if corner.lost_high_above is None:
        raise ValueError(f"no clock at ck at code {code}, and the set holds no receiver extremes")
    return 1 if code > corner.lost_high_above else 0
