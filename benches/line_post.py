# ==============================================================================
# line_post.py  Delay line sweep figures for the line benches
# ==============================================================================

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from waveforms.measure import crossings, delay, delays, duty_pct, edge_count, energy_pj_per_bit, read_table

PERIOD     = 1e-9
BIT_RATE   = 2e9
MARGIN     = 1e-9       # select lines settle after a code change
DRIFT      = 50e-12     # allowance on the delay of the next code
MERGE      = 100e-12    # bits that change this close together form one step


# Both decks write the kit's mismatch switch, 0 or 1 V, whatever the supply
FLAG_LEVEL = 0.5


@dataclass(frozen=True)
class Line:
    """Sweep of one line type and what its bench prints."""
    name:           str
    data:           str
    codes:          int
    mid_code:       int
    step_pairs:     tuple
    step_count:     int
    exact_sample:   bool = False    # a mismatch sample must hold the sweep alone
    clock_duty:     bool = False    # output duty from the clock duty and the delays
    carry_shift:    bool = False    # edges in flight over the single-code steps
    buffer:         str = None      # column of a buffered output also reported
    energy_skip:    float = None    # energy at mid-code after this settling time,
    energy_periods: int = None      # over these periods, else over the whole sweep


def fail(name, message):
    print(f"{name}: {message}", file=sys.stderr)
    sys.exit(1)


# ------------------------------------------------------------------------------
# Code schedule in the waveforms
# ------------------------------------------------------------------------------

def code_bits(codes):
    bits = int(codes).bit_length() - 1
    if codes < 2 or 1 << bits != codes:
        raise ValueError(f"{codes} codes is not a power of two")
    return bits


def code_segments(time, table, level, codes):
    """(start, code) for every held code; a change starts at its first bit."""
    code = np.zeros(time.size, dtype=int)
    for bit in range(code_bits(codes)):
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


def sample_flag(values, level):
    """True for a mismatch sample, from the deck's constant flag."""
    high = np.asarray(values, dtype=float) > level
    if high.any() and not high.all():
        raise ValueError("the mismatch flag changes during the run")
    return bool(high[0])


# ------------------------------------------------------------------------------
# Delay and duty per code
# ------------------------------------------------------------------------------

def unwrap(modulo, expected):
    return modulo + PERIOD * np.round((expected - modulo) / PERIOD)


def sweep(time, clock, out, level, segments, codes, clock_duty=False):
    """Rise and fall delay and output duty of codes 0 to codes - 1, held in order.

    The last code ends at the next segment, or at the end of the record when
    the sweep is all that was run.
    """
    if len(segments) < codes:
        raise ValueError(f"found {len(segments)} held codes, the sweep has {codes}")
    ends = [start for start, _ in segments[1:codes + 1]]
    if len(ends) < codes:
        ends.append(time[-1])

    # the first edge after the operating point gives the coarse delay
    first = crossings(time, clock, level, "rise")[0]
    expected = delay(time, clock, out, level, "rise", "rise", first - PERIOD / 4, first + PERIOD / 4)

    # The output's high time is the clock's plus the fall delay less the rise
    # delay, which needs fewer periods a code than counting output edges.
    if clock_duty:
        clock_pct = duty_pct(time, clock, level, first, ends[-1])

    rise, fall, duty = [], [], []
    for code in range(codes):
        start, held = segments[code]
        if held != code:
            raise ValueError(f"the sweep holds code {held} where code {code} was expected")
        stop = ends[code]

        # output edges launched after the change and out before the next one
        window = start + expected + MARGIN
        if stop - window < 2 * PERIOD:
            raise ValueError(f"code {code} is held too briefly to settle and measure")
        args = (time, clock, out, level)
        # Each edge is unwrapped before the mean, because a delay close to a
        # whole number of periods pairs some edges one period apart.
        rise.append(float(np.mean(unwrap(delays(*args, "rise", "rise", window, stop - PERIOD), expected))))
        fall.append(float(np.mean(unwrap(delays(*args, "fall", "fall", window, stop - PERIOD), expected))))
        if clock_duty:
            duty.append(clock_pct + 100 * (fall[-1] - rise[-1]) / PERIOD)
        else:
            duty.append(duty_pct(time, out, level, window, stop))
        expected = max(rise[-1], fall[-1]) + DRIFT
    return np.array(rise), np.array(fall), np.array(duty)


def sweep_figures(rise, fall, duty):
    """Range, smallest and largest one-code step, and duty shift over the sweep."""
    steps = np.concatenate([np.diff(rise), np.diff(fall)])
    span = min(rise[-1] - rise[0], fall[-1] - fall[0])
    return span, steps.min(), steps.max(), duty.max() - duty.min()


def code_figures(rise, fall, duty, code, codes):
    """Mean delay and output duty at one code of the sweep."""
    rise, fall, duty = (np.asarray(values, dtype=float) for values in (rise, fall, duty))
    if not rise.size == fall.size == duty.size == codes:
        raise ValueError(f"the sweep holds {rise.size}, {fall.size} and {duty.size} codes, not {codes}")
    figures = np.array([rise[code], fall[code], duty[code]])
    if not np.all(np.isfinite(figures)):
        raise ValueError(f"code {code} has no finite delay or duty")
    return (rise[code] + fall[code]) / 2, duty[code]


# ------------------------------------------------------------------------------
# Edges around single-code steps
# ------------------------------------------------------------------------------

def single_steps(time, segments, codes, step_pairs, step_count):
    """(start, stop, before, after) of every single-code step after the sweep.

    A step ends at the next change, or at the end of the record.
    """
    pairs = [set(pair) for pair in step_pairs]
    stops = [start for start, _ in segments[codes + 2:]] + [time[-1]]
    steps = [(start, stop, before, after)
             for (_, before), (start, after), stop in zip(segments[codes:], segments[codes + 1:], stops)
             if {before, after} in pairs]
    if len(steps) != step_count:
        raise ValueError(f"found {len(steps)} single-code steps, the schedule has {step_count}")
    return steps


def extra_edges(time, out, level, segments, delays, codes, step_pairs, step_count):
    """Output edges gained or lost over the single-code steps after the sweep."""
    edges = crossings(time, out, level, "both")
    extra = 0
    for start, _, before, after in single_steps(time, segments, codes, step_pairs, step_count):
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
    return extra


def carry_shifts(time, clock, out, level, segments, rise, fall, codes, step_pairs, step_count):
    """(upper code, shift) of every single-code step after the sweep.

    Each edge out of the line from the step to the next change is set
    against the settled delays of the step's two codes from the sweep, rise
    for a rising and fall for a falling edge, and its shift is how far its
    delay lies outside them. The step takes the largest of its edges.
    """
    rise, fall = np.asarray(rise, dtype=float), np.asarray(fall, dtype=float)
    if not rise.size == fall.size == codes or not np.all(np.isfinite(np.concatenate([rise, fall]))):
        raise ValueError(f"the sweep gives {rise.size} rise and {fall.size} fall delays, "
                         f"not {codes} finite ones")
    steps = single_steps(time, segments, codes, step_pairs, step_count)
    shifts = np.zeros(len(steps))
    for edge, settled in (("rise", rise), ("fall", fall)):
        launches = crossings(time, clock, level, edge)
        exits = crossings(time, out, level, edge)
        if launches.size == 0:
            raise ValueError(f"no {edge} edges of the clock")

        # The last edge out before the step has the old code's delay and
        # pairs with the nearest launch. Later edges pair in order from it,
        # because an edge moved by more than half a period would pair with
        # the next launch.
        for index, (start, stop, before, after) in enumerate(steps):
            earlier = np.flatnonzero(exits < start)
            inside = np.flatnonzero((exits >= start) & (exits < stop))
            if earlier.size == 0 or inside.size == 0:
                raise ValueError(f"no {edge} output edges around the step at {start * 1e9:.3f} ns")
            anchor = int(np.argmin(np.abs(launches - (exits[earlier[-1]] - settled[before]))))
            launched = anchor + inside - earlier[-1]
            if launched[-1] >= launches.size:
                raise ValueError(f"more {edge} output edges than clock edges after the step at "
                                 f"{start * 1e9:.3f} ns")
            delay = exits[inside] - launches[launched]
            low, high = sorted((settled[before], settled[after]))
            shifts[index] = max(shifts[index], low - delay.min(), delay.max() - high)
    return [(max(before, after), shift) for (_, _, before, after), shift in zip(steps, shifts)]


# ------------------------------------------------------------------------------
# Figures of one run
# ------------------------------------------------------------------------------

def figures(table, line):
    """Printed figures of a sweep table, in print order.

    A mismatch sample, which the deck marks in its mismatch column, may stop
    after the sweep; its record then has no single-code steps and gives no
    edge count or shift. A corner run must hold the steps.
    """
    codes, mid_code = line.codes, line.mid_code
    time = table["time"]
    clock = table["in"]
    out = table["out"]
    supply = table["vdd"]
    level = float(np.median(supply)) / 2
    sampled = sample_flag(table["mismatch"], FLAG_LEVEL)

    segments = code_segments(time, table, level, codes)
    sweep_only = len(segments) == codes
    if line.exact_sample and sampled and not sweep_only:
        raise ValueError(f"found {len(segments)} held codes in a mismatch sample, the sweep has {codes}")
    if len(segments) < codes:
        raise ValueError(f"found {len(segments)} held codes, the sweep has {codes}")
    if sweep_only and not sampled:
        raise ValueError(f"the record ends after the sweep of {codes} codes, which only a "
                         "mismatch sample may do, and a corner run needs the sweep and steps")

    rise, fall, duty = sweep(time, clock, out, level, segments, codes, line.clock_duty)
    average = (rise + fall) / 2
    span, smallest, largest, shift = sweep_figures(rise, fall, duty)
    middle_delay, middle_duty = code_figures(rise, fall, duty, mid_code, codes)

    if line.energy_periods is None:
        energy_start = 0.0
        energy_stop = time[-1] if sweep_only else segments[codes][0]
    else:
        energy_start = segments[mid_code][0] + line.energy_skip
        energy_stop = energy_start + line.energy_periods * PERIOD
    energy = energy_pj_per_bit(time, -table["i(vdd)"], supply, energy_start, energy_stop, BIT_RATE)

    printed = {
        "delay_code0_ps": f"{average[0] * 1e12:.2f}",
        f"delay_code{mid_code}_ps": f"{middle_delay * 1e12:.2f}",
        f"delay_code{codes - 1}_ps": f"{average[-1] * 1e12:.2f}",
    }
    if line.energy_periods is not None:
        printed["delay_mid_ps"] = f"{middle_delay * 1e12:.2f}"
    printed.update({
        "range_ps": f"{span * 1e12:.2f}",
        "min_step_ps": f"{smallest * 1e12:.3f}",
        "max_step_ps": f"{largest * 1e12:.3f}",
        "duty_shift_pct": f"{shift:.3f}",
        f"duty_code{mid_code}_pct": f"{middle_duty:.3f}",
    })

    if line.buffer is not None:
        buffer_rise, buffer_fall, buffer_duty = sweep(time, clock, table[line.buffer], level,
                                                      segments, codes, line.clock_duty)
        buffer_shift = sweep_figures(buffer_rise, buffer_fall, buffer_duty)[3]
        buffer_middle = code_figures(buffer_rise, buffer_fall, buffer_duty, mid_code, codes)[1]
        printed[f"{line.buffer}_duty_shift_pct"] = f"{buffer_shift:.3f}"
        printed[f"{line.buffer}_duty_code{mid_code}_pct"] = f"{buffer_middle:.3f}"

    if not sweep_only:
        printed["extra_edges"] = str(extra_edges(time, out, level, segments, average, codes,
                                                 line.step_pairs, line.step_count))
    if line.carry_shift and not sweep_only:
        shifts = carry_shifts(time, clock, out, level, segments, rise, fall, codes,
                              line.step_pairs, line.step_count)
        code, shift = max(shifts, key=lambda step: step[1])
        printed["carry_shift_ps"] = f"{shift * 1e12:.2f}"
        printed["carry_shift_code"] = str(code)
    printed["power_mw"] = f"{energy * BIT_RATE * 1e-9:.3f}"
    if line.energy_periods is not None:
        printed["energy_pj_per_bit"] = f"{energy:.3f}"
    return printed


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(line):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail(line.name, "SIGNOFF_DIR is not set")
    try:
        printed = figures(read_table(Path(folder) / line.data), line)
    except (ValueError, KeyError) as error:
        fail(line.name, str(error))
    for key, value in printed.items():
        print(f"{key} = {value}")


# ------------------------------------------------------------------------------
# Generated code schedule of a deck
# ------------------------------------------------------------------------------

SCHEDULE_MARKER = "* Code schedule\n"


def write_deck_schedule(deck, schedule):
    """Replace everything after the deck's schedule title with schedule."""
    text = deck.read_text()
    head, found, _ = text.partition(SCHEDULE_MARKER)
    if not found:
        raise ValueError(f"{deck} has no line '{SCHEDULE_MARKER.strip()}'")
    rule = "* " + "-" * 78 + "\n"
    deck.write_text(head + SCHEDULE_MARKER + rule + "\n" + schedule)


def read_deck_schedule(deck):
    """The generated part of the deck as it stands."""
    text = deck.read_text()
    _, found, tail = text.partition(SCHEDULE_MARKER)
    if not found:
        raise ValueError(f"{deck} has no line '{SCHEDULE_MARKER.strip()}'")
    return re.sub(r"\A\* -+\n\n", "", tail)

