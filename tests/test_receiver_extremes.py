# ==============================================================================
# test_receiver_extremes.py  Figures of the receiver run at extreme duty
# ==============================================================================

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("receiver_extremes", ROOT / "benches" / "receiver_extremes.py")
extremes = importlib.util.module_from_spec(spec)
spec.loader.exec_module(extremes)


def table(rows):
    """Output duty per input duty and code; None where no clock passes."""
    return {duty: dict(zip((0, 64, 127), values)) for duty, values in rows.items()}


RUN = table({
    5:  (None, 48.0, None),
    10: (30.0, 48.5, None),
    40: (35.0, 49.8, 66.0),
    50: (35.1, 50.0, 65.8),
    60: (35.2, 50.2, 65.6),
    90: (None, 50.1, 68.0),
    95: (None, 55.0, None),
})


def test_rejection_is_the_slope_from_40_to_60():
    assert extremes.rejection(RUN, 64) == pytest.approx(0.02)
    assert extremes.rejection(RUN, 127) == pytest.approx(-0.02)


def test_rejection_needs_a_clock():
    broken = dict(RUN)
    broken[60] = {0: None, 64: None, 127: None}
    with pytest.raises(extremes.ReceiverError):
        extremes.rejection(broken, 64)


def test_clock_lost_before_correction_fails():
    result = extremes.first_failures(RUN)
    assert result["low"] == (None, 10, [127])
    assert result["high"] == (95, 90, [0])


def test_band_reached_between_two_codes():
    assert extremes.correctable({0: 45.0, 64: 56.0})
    assert extremes.correctable({0: 56.0, 64: 45.0}) is False
    assert extremes.correctable({0: None, 64: 55.0, 127: None}) is False


def test_pass_limits_of_each_code():
    assert extremes.pass_limits(RUN, 0) == (10, 60)
    assert extremes.pass_limits(RUN, 127) == (40, 90)
    assert extremes.pass_limits(RUN, 64) == (5, 95)


def test_output_duty_of_a_known_clock():
    time = np.linspace(0, 10e-9, 10001)
    value = np.where(np.mod(time, 1e-9) < 0.3e-9, 1.8, 0.0)
    assert extremes.output_duty(time, value, 0.9, 1e-9, 9e-9) == pytest.approx(30.0, abs=0.2)


def test_flat_output_counts_as_lost():
    time = np.linspace(0, 10e-9, 1001)
    assert extremes.output_duty(time, np.full(time.size, 1.8), 0.9, 1e-9, 9e-9) is None
