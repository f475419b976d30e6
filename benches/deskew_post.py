# ==============================================================================
# deskew_post.py  Delay, steps, duty and glitches of the deskew bench
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from waveforms.measure import crossings, delay, delays, duty_pct, edge_count, energy_pj_per_bit, read_table

PERIOD     = 1e-9
BIT_RATE   = 2e9
CODES      = 128
MARGIN     = 1e-9       # select lines settle after a code change
DRIFT      = 50e-12     # allowance on the delay of the next code
MERGE      = 100e-12    # bits that change this close together form one step
STEP_PAIRS = ({63, 64}, {31, 32})
MID_CODE   = 64
STEP_COUNT = 32


def fail(message):
    print(f"deskew_post: {message}", file=sys.stderr)
    sys.exit(1)


# ------------------------------------------------------------------------------
# Code schedule
# ------------------------------------------------------------------------------

def code_segments(time, table, level):
    """(start, code) for every held code; a change starts at its first bit."""
    code = np.zeros(time.size, dtype=int)
    for bit in range(7):
        code += (table[f"code{bit}"] > level).astype(int) << bit
    changes = np.flatnonzero(np.diff(code)) + 1

    segments = [(time[0], int(code[0]))]
    group_start = None
    for index in changes:
        if group_start is None or time[index] - group_start > MERGE:
            group_start = time[index]
            segments.append((group_start, int(code[index])))
        else:
            segments[-1] = (group_start, int(code[index]))
    return segments


# ------------------------------------------------------------------------------
# Delay and duty per code
# ------------------------------------------------------------------------------

def unwrap(modulo, expected):
    return modulo + PERIOD * np.round((expected - modulo) / PERIOD)


def sweep(time, clock, out, level, segments):
    # the first edge after the operating point gives the coarse delay
    first = crossings(time, clock, level, "rise")[0]
    expected = delay(time, clock, out, level, "rise", "rise", first - PERIOD / 4, first + PERIOD / 4)

    rise, fall, duty = [], [], []
    for code in range(CODES):
        start, held = segments[code]
        if held != code:
            raise ValueError(f"the sweep holds code {held} where code {code} was expected")
        stop = segments[code + 1][0]

        # output edges launched after the change and out before the next one
        window = start + expected + MARGIN
        if stop - window < 2 * PERIOD:
            raise ValueError(f"code {code} is held too briefly to settle and measure")
        args = (time, clock, out, level)
        # Each edge is unwrapped before the mean, because a delay close to a
        # whole number of periods pairs some edges one period apart.
        rise.append(float(np.mean(unwrap(delays(*args, "rise", "rise", window, stop - PERIOD), expected))))
        fall.append(float(np.mean(unwrap(delays(*args, "fall", "fall", window, stop - PERIOD), expected))))
        duty.append(duty_pct(time, out, level, window, stop))
        expected = max(rise[-1], fall[-1]) + DRIFT
    return np.array(rise), np.array(fall), np.array(duty)


def sweep_figures(rise, fall, duty):
    """Range, smallest and largest one-code step, and duty shift over the sweep."""
    steps = np.concatenate([np.diff(rise), np.diff(fall)])
    span = min(rise[-1] - rise[0], fall[-1] - fall[0])
    return span, steps.min(), steps.max(), duty.max() - duty.min()


def code_figures(rise, fall, duty, code=MID_CODE):
    """Mean delay and output duty at one code of the sweep."""
    rise, fall, duty = (np.asarray(values, dtype=float) for values in (rise, fall, duty))
    if not rise.size == fall.size == duty.size == CODES:
        raise ValueError(f"the sweep holds {rise.size}, {fall.size} and {duty.size} codes, not {CODES}")
    figures = np.array([rise[code], fall[code], duty[code]])
    if not np.all(np.isfinite(figures)):
        raise ValueError(f"code {code} has no finite delay or duty")
    return (rise[code] + fall[code]) / 2, duty[code]


# ------------------------------------------------------------------------------
# Edges around single-code steps
# ------------------------------------------------------------------------------

def extra_edges(time, out, level, segments, delays):
    edges = crossings(time, out, level, "both")
    steps = 0
    extra = 0
    for (_, before), (start, after) in zip(segments[CODES:], segments[CODES + 1:]):
        if {before, after} not in STEP_PAIRS:
            continue
        steps += 1

        # quiet points a quarter period after an edge, before the step and
        # after the new code has reached the output
        earlier = edges[edges < start - 0.1e-9]
        settled = start + max(delays[before], delays[after]) + 0.5e-9
        later = edges[edges <= settled]
        if earlier.size == 0 or later.size == 0:
            raise ValueError(f"no output edges around the step at {start * 1e9:.3f} ns")
        first = earlier[-1] + PERIOD / 4
        last = later[-1] + PERIOD / 4

        expected = int(round((last - first) / (PERIOD / 2)))
        counted = edge_count(time, out, level, first, last)
        extra += abs(counted - expected)

    if steps != STEP_COUNT:
        raise ValueError(f"found {steps} single-code steps, the schedule has {STEP_COUNT}")
    return extra


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("SIGNOFF_DIR is not set")
    try:
        table = read_table(Path(folder) / "deskew.txt")
        time = table["time"]
        clock = table["in"]
        out = table["out"]
        supply = table["vdd"]
        level = float(np.median(supply)) / 2

        segments = code_segments(time, table, level)
        if len(segments) <= CODES:
            raise ValueError(f"found {len(segments)} held codes, the sweep has {CODES}")
        rise, fall, duty = sweep(time, clock, out, level, segments)
        average = (rise + fall) / 2
        extra = extra_edges(time, out, level, segments, average)

        span, smallest, largest, shift = sweep_figures(rise, fall, duty)
        middle_delay, middle_duty = code_figures(rise, fall, duty)
        sweep_stop = segments[CODES][0]
        energy = energy_pj_per_bit(time, -table["i(vdd)"], supply, 0.0, sweep_stop, BIT_RATE)
    except ValueError as error:
        fail(str(error))

    print(f"delay_code0_ps = {average[0] * 1e12:.2f}")
    print(f"delay_code64_ps = {middle_delay * 1e12:.2f}")
    print(f"delay_code127_ps = {average[-1] * 1e12:.2f}")
    print(f"range_ps = {span * 1e12:.2f}")
    print(f"min_step_ps = {smallest * 1e12:.3f}")
    print(f"max_step_ps = {largest * 1e12:.3f}")
    print(f"duty_shift_pct = {shift:.3f}")
    print(f"duty_code64_pct = {middle_duty:.3f}")
    print(f"extra_edges = {extra}")
    print(f"power_mw = {energy * BIT_RATE * 1e-9:.3f}")


if __name__ == "__main__":
    main()
