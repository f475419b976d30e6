# ==============================================================================
# lanes.py  Data lane eyes against the lane deskew code
# ==============================================================================

from dataclasses import dataclass

import numpy as np

from model import deskew

UI_PS         = 500.0
RANDOM_JITTER = 7 * 2.0     # 1e-12 of 2 ps rms, taken off each side of the eye


@dataclass(frozen=True)
class Lane:
    skew_ps:   float        # eye centre against the forwarded clock's rising edge
    rotation:   int         # divider phase and gear pairing, bits of the serial stream
    even_first: bool        # even slicer's bit leads in time
    word_delay: int         # extra clk_word words of latency


def draw(corner, lanes=16, word_delays=(0, 1)):
    """Skew, divider phase and word order of every lane, from the corner's seed.

    The rotations are a permutation of 0 to 15, so that every bit slip
    of the 16-bit word occurs on some lane. Lane 0 stands for the transistor
    lane, so its skew is zero.
    """
    rng = np.random.default_rng(corner.lane_seed)
    skews = rng.uniform(-corner.lane_skew_ps, corner.lane_skew_ps, lanes)
    skews[0] = 0.0
    rotations = rng.permutation(lanes) % 16
    orders = rng.integers(0, 2, lanes).astype(bool)
    delays = rng.choice(word_delays, lanes)
    return [Lane(float(s), int(r), bool(o), int(d)) for s, r, o, d in zip(skews, rotations, orders, delays)]


def duty_offsets_pct(corner, lanes=16):
    """Each lane's own duty error at ck against the sampled lane, from the
    corner's seed. Lane 0 is the sampled lane, so its offset is zero."""
    rng = np.random.default_rng([corner.lane_seed, 1])
    offsets = rng.normal(0.0, corner.lane_duty_sigma_pct, lanes)
    offsets[0] = 0.0
    return offsets


def sampling_offset_ps(corner, lane, common_code, lane_code, phase_ps=0.0, drift_ps=0.0):
    """Sampling instant against the nearest eye centre, in plus or minus half a UI.

    The lane path is the track path with its own offset at equal codes, so
    the same insertion, phase and drift apply; eye centres sit at the
    forwarded clock's edges plus skew.
    """
    instant = (corner.insertion_ps + corner.lane_offset_ps + phase_ps + drift_ps
               + deskew.common_delay_ps(corner, common_code) + deskew.lane_delay_ps(corner, lane_code))
    return np.mod(instant - lane.skew_ps + UI_PS / 2, UI_PS) - UI_PS / 2


def opening_ps(corner):
    """Early and late edges of the eye against its centre, less random jitter."""
    return corner.eye_early_ps - RANDOM_JITTER, corner.eye_late_ps - RANDOM_JITTER


def passes(corner, lane, common_code, lane_code, phase_ps=0.0, drift_ps=0.0):
    offset = sampling_offset_ps(corner, lane, common_code, lane_code, phase_ps, drift_ps)
    early, late = opening_ps(corner)
    return (offset > -early) & (offset < late)


def stream_offset(lane):
    """Bits of latency in the serial stream of the harness."""
    return lane.rotation + 16 * lane.word_delay


def centre_code(corner, lane, common_code, target=32, phase_ps=0.0):
    """Lane code, as a real number, that puts the sampling instant on the eye
    centre nearest the target lane code."""
    step = deskew.lane_step_ps(corner)
    offset = sampling_offset_ps(corner, lane, common_code, target, phase_ps)
    return target - offset / step


def passing_runs(flags):
    """Complete runs of passing codes, each with a failing code on both sides."""
    runs = []
    start = None
    for code, ok in enumerate(flags):
        if ok and start is None:
            start = code
        elif not ok and start is not None:
            if start > 0:
                runs.append((start, code - 1))
            start = None
    return runs


def chosen_run(flags, target=64):
    runs = passing_runs(flags)
    if not runs:
        return None
    return min(runs, key=lambda run: abs((run[0] + run[1]) / 2 - target))
