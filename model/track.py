# ==============================================================================
# track.py  Track path phase and its sampler decisions
# ==============================================================================

import numpy as np

from model import deskew

CLOCK_PERIOD_PS = 1000.0    # forwarded clock


def track_delay_ps(corner, common_code, track_code, phase_ps=0.0, drift_ps=0.0):
    """Pad to track clock edge, against the forwarded clock's rising edge.

    The track copy's own line is of the lane line's type.
    """
    return (corner.insertion_ps + phase_ps + drift_ps
            + deskew.common_delay_ps(corner, common_code) + deskew.lane_delay_ps(corner, track_code))


def decisions(corner, delay_ps, pad_duty_pct, count, rng=None, jitter_ps=None):
    """Track slicer decisions, each with its own random jitter.

    The decision is 1 when the track clock edge lands in the high part of
    the forwarded clock at the pad. Jitter is Gaussian with the corner's rms,
    drawn from rng, unless the caller hands in its own draw.
    """
    if jitter_ps is None:
        jitter_ps = rng.normal(0.0, corner.track_jitter_ps, count) if corner.track_jitter_ps > 0 else 0.0
    phase = np.mod((delay_ps + jitter_ps) / CLOCK_PERIOD_PS, 1.0)
    return (phase < pad_duty_pct / 100.0).astype(np.uint8)


def edge_error_ps(delay_ps, pad_duty_pct):
    """Distance from the track clock edge to the nearest forwarded clock edge."""
    phase = np.mod(delay_ps, CLOCK_PERIOD_PS)
    edges = np.array([0.0, pad_duty_pct / 100.0 * CLOCK_PERIOD_PS, CLOCK_PERIOD_PS])
    return float(np.min(np.abs(phase - edges)))
