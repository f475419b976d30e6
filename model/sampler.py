# ==============================================================================
# sampler.py  Duty sampler bits at clk_sample edges
# ==============================================================================

import numpy as np

CK_PERIOD_PS = 1000.0    # slicer clock, locked 8:1 to clk_word


def phase_modulation_ps(times_ps, tones):
    """Supply-induced phase modulation of the sampled clock.

    Each tone is (amplitude_ps, frequency_hz, phase_rad); the benches use
    60 to 90 ps tones from 1 to 20 MHz.
    """
    offset = np.zeros_like(times_ps)
    for amplitude, frequency, phase in tones:
        offset += amplitude * np.sin(2 * np.pi * frequency * times_ps * 1e-12 + phase)
    return offset


def clock_phase(times_ps, ck_origin_ps, tones=()):
    """Fraction of the slicer clock period elapsed since its last rising edge."""
    shifted = times_ps - ck_origin_ps - phase_modulation_ps(times_ps, tones)
    return np.mod(shifted / CK_PERIOD_PS, 1.0)


def duty_bits(times_ps, duty_pct, bias_ps, ck_origin_ps, tones=(), lost_level=None):
    """Sampler decisions: 1 while the slicer clock is above vref.

    The sampler bias lengthens the captured high time by bias_ps. With no
    clock the sampler sees a constant level.
    """
    if lost_level is not None or duty_pct is None:
        return np.full(times_ps.shape, 1 if lost_level else 0, dtype=np.uint8)
    high = duty_pct / 100.0 + bias_ps / CK_PERIOD_PS
    return (clock_phase(times_ps, ck_origin_ps, tones) < high).astype(np.uint8)


def lane_bits(times_ps, duty_pct, shifts_pct, bias_ps, ck_origin_ps, tones=()):
    """Decisions of every lane's own sampler, one row a sample.

    duty_pct is the sampled lane's duty at each sample, and shifts_pct each
    lane's duty against it, one row a sample. The clock phase is shared, as
    every lane's ck comes off one spine.
    """
    duty = np.asarray(duty_pct, dtype=float).reshape(-1, 1)
    high = (duty + shifts_pct) / 100.0 + bias_ps / CK_PERIOD_PS
    return (clock_phase(times_ps, ck_origin_ps, tones)[:, None] < high).astype(np.uint8)


def sample_times_ps(first_index, count, period_ps, origin_ps):
    index = np.arange(first_index, first_index + count, dtype=np.float64)
    return origin_ps + index * period_ps
