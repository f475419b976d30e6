# ==============================================================================
# test_common_bench.py  Known-answer tests of the line sweep post scripts
# ==============================================================================

import dataclasses
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bench_signals import BENCHES, PS, NS, VDD, load, pulses, levels_wave, dip, table, corner_grid
from waveforms.measure import Table

line = load("line_post")
common = load("common_post")
COMMON = common.COMMON
LANE = load("deskew_post").DESKEW
LINES = {"common": COMMON, "lane": LANE}


@pytest.fixture(params=list(LINES))
def settings(request):
    return LINES[request.param]


# ------------------------------------------------------------------------------
# Line settings
# ------------------------------------------------------------------------------

def test_line_settings():
    assert (COMMON.codes, COMMON.mid_code, COMMON.step_count) == (128, 64, 136)
    assert {frozenset(pair) for pair in COMMON.step_pairs} == {frozenset({carry - 1, carry})
                                                               for carry in range(8, 128, 8)}
    assert (COMMON.carry_shift, LANE.carry_shift) == (True, False)
    assert (LANE.codes, LANE.mid_code, LANE.step_count) == (64, 32, 32)
    assert {frozenset(pair) for pair in LANE.step_pairs} == {frozenset({31, 32}), frozenset({15, 16})}
    assert (COMMON.data, LANE.data) == ("common.txt", "deskew.txt")


# ------------------------------------------------------------------------------
# Code schedule
# ------------------------------------------------------------------------------

def code_table(schedule, skew, stop, bits):
    """Code bits from (start, code); bit b changes skew * b after the start."""
    grid = np.arange(0.0, stop, 1 * PS)
    columns = {}
    for bit in range(bits):
        changes = [start + skew * bit for start, _ in schedule[1:]]
        columns[f"code{bit}"] = levels_wave(changes, [(code >> bit) & 1 for _, code in schedule])
    return table(grid, **columns)


def test_code_bits():
    assert line.code_bits(128) == 7
    assert line.code_bits(64) == 6
    for codes in (100, 1, 0):
        with pytest.raises(ValueError, match="power of two"):
            line.code_bits(codes)


def test_code_segments_merges_skewed_bits(settings):
    codes = settings.codes
    schedule = [(0.0, 0), (5 * NS, 1), (10 * NS, 3), (15 * NS, codes - 1), (20 * NS, codes // 2),
                (25 * NS, codes // 2 - 1)]
    data = code_table(schedule, 15 * PS, 30 * NS, line.code_bits(codes))
    segments = line.code_segments(data["time"], data, VDD / 2, codes)
    assert [code for _, code in segments] == [code for _, code in schedule]

    # a change starts at its first bit to cross
    first_bit = [0, 0, 1, 2, 0, 0]
    starts = [start + 15 * PS * bit for (start, _), bit in zip(schedule, first_bit)]
    assert [start for start, _ in segments[1:]] == pytest.approx(starts[1:], abs=1.5 * PS)


def test_code_segments_splits_beyond_merge():
    data = code_table([(0.0, 0), (5 * NS, 3)], 150 * PS, 10 * NS, 7)
    segments = line.code_segments(data["time"], data, VDD / 2, 128)
    assert [code for _, code in segments] == [0, 1, 3]
    assert segments[2][0] - segments[1][0] == pytest.approx(150 * PS, abs=1.5 * PS)


def test_code_segments_of_six_bits():
    # a lane line table has no code6; its codes read the same with 64 codes
    schedule = [(0.0, 0), (5 * NS, 31), (10 * NS, 32), (15 * NS, 63)]
    data = code_table(schedule, 0.0, 20 * NS, 6)
    segments = line.code_segments(data["time"], data, VDD / 2, 64)
    assert [code for _, code in segments] == [0, 31, 32, 63]
    with pytest.raises(ValueError):
        line.code_segments(data["time"], data, VDD / 2, 128)


def test_code_segments_rejects(settings):
    bits = line.code_bits(settings.codes)
    data = code_table([(0.0, 0), (5 * NS, 3)], 0.0, 10 * NS, bits)
    del data[f"code{bits - 1}"]
    with pytest.raises(ValueError):
        line.code_segments(data["time"], data, VDD / 2, settings.codes)


def test_sample_flag():
    # both decks write the kit's 0 or 1 V switch
    for level in (0.5, VDD / 2):
        assert line.sample_flag(np.ones(5), level) is True
        assert line.sample_flag(np.zeros(5), level) is False
        with pytest.raises(ValueError, match="changes"):
            line.sample_flag(np.array([0.0, 0.0, 1.0]), level)
        with pytest.raises(ValueError, match="changes"):
            line.sample_flag(np.array([1.0, 0.0, 0.0]), level)

    # the bench threshold sits between the switch's two levels
    assert line.sample_flag(np.full(5, 0.8), line.FLAG_LEVEL) is True
    assert line.sample_flag(np.full(5, 0.2), line.FLAG_LEVEL) is False


# ------------------------------------------------------------------------------
# Delay and duty sweep
# ------------------------------------------------------------------------------

HOLD = 5 * NS


def line_waves(segments, stop, rise_delay, fall_delay, unsettled=0.0, high=0.5 * NS):
    """Clock and out for a schedule of held codes; delays indexed by code.

    Edges launched within 1 ns of a change take unsettled more delay.
    """
    clock_rises = 0.5 * NS + NS * np.arange(int(round(stop / NS)))
    clock_falls = clock_rises + high
    clock = pulses(clock_rises, clock_falls)
    starts = np.array([start for start, _ in segments])
    codes = np.array([code for _, code in segments])

    def held(when):
        return codes[np.searchsorted(starts, when, side="right") - 1]

    def late(when):
        since = when - starts[np.searchsorted(starts, when, side="right") - 1]
        return np.where(since < 1 * NS, unsettled, 0.0)

    out_rises = clock_rises + rise_delay[held(clock_rises)] + late(clock_rises)
    out_falls = clock_falls + fall_delay[held(clock_falls)] + late(clock_falls)
    return clock, pulses(out_rises, out_falls)


def line_sweep(rise_steps, fall_extra, hold=HOLD, tail=True, **waves):
    """Clock and out for codes 0 to N - 1, each held for hold, then code N / 2 - 1.

    N is one more than the steps given. Without tail the record ends with the
    last code of the sweep, as a mismatch sample's does.
    """
    codes = len(rise_steps) + 1
    rise_delay = 1.2 * NS + np.concatenate([[0.0], np.cumsum(rise_steps)])
    fall_delay = rise_delay + fall_extra
    segments = [(0.0, 0)] + [(code * hold, code) for code in range(1, codes)]
    if tail:
        segments.append((codes * hold, codes // 2 - 1))
    stop = (codes + 1 if tail else codes) * hold

    clock, out = line_waves(segments, stop, rise_delay, fall_delay, **waves)
    grid = corner_grid(clock, out, stop=stop)
    data = table(grid, clock=clock, out=out)
    return data, segments, rise_delay, fall_delay


def run_sweep(data, segments, codes, clock_duty):
    return line.sweep(data["time"], data["clock"], data["out"], VDD / 2, segments, codes, clock_duty)


@pytest.mark.parametrize("clock_duty", [False, True])
@pytest.mark.parametrize("codes, span_rise, shift", [(128, 250.5, 0.635), (64, 122.5, 0.315)])
@pytest.mark.parametrize("negative_first", [True, False])
def test_sweep_delay_duty_and_figures(codes, span_rise, shift, negative_first, clock_duty):
    rise_steps = np.full(codes - 1, 2 * PS)
    rise_steps[0 if negative_first else codes - 2] = -1.5 * PS
    fall_extra = 8 * PS + 0.05 * PS * np.arange(codes)
    data, segments, rise_delay, fall_delay = line_sweep(rise_steps, fall_extra)

    rise, fall, duty = run_sweep(data, segments, codes, clock_duty)
    assert rise == pytest.approx(rise_delay, abs=0.01 * PS)
    assert fall == pytest.approx(fall_delay, abs=0.01 * PS)
    assert duty == pytest.approx(50 + fall_extra / NS * 100, abs=1e-6)

    # range from rise below fall; steps -1.5 and 2.05 ps
    span, smallest, largest, duty_shift = line.sweep_figures(rise, fall, duty)
    assert span == pytest.approx(span_rise * PS, abs=0.01 * PS)
    assert smallest == pytest.approx(-1.5 * PS, abs=0.01 * PS)
    assert largest == pytest.approx(2.05 * PS, abs=0.01 * PS)
    assert duty_shift == pytest.approx(shift, abs=1e-6)


@pytest.mark.parametrize("clock_duty", [False, True])
def test_sweep_duty_follows_the_clock_duty(clock_duty):
    # a 40 % clock with the fall 8 ps later than the rise gives 40.8 %
    data, segments, _, _ = line_sweep(np.full(63, 2 * PS), 8 * PS, high=0.4 * NS)
    _, _, duty = run_sweep(data, segments, 64, clock_duty)
    assert duty == pytest.approx(np.full(64, 40.8), abs=1e-6)


@pytest.mark.parametrize("clock_duty", [False, True])
def test_sweep_skips_edges_launched_before_the_lines_settle(clock_duty):
    # With delays above a period, an edge launched 0.5 ns after a change
    # reaches the output after the next launch, and must still be left out.
    data, segments, rise_delay, fall_delay = line_sweep(np.full(63, 2 * PS), 8 * PS,
                                                        unsettled=5 * PS)
    rise, fall, duty = run_sweep(data, segments, 64, clock_duty)
    assert rise == pytest.approx(rise_delay, abs=0.01 * PS)
    assert fall == pytest.approx(fall_delay, abs=0.01 * PS)
    assert duty == pytest.approx(np.full(64, 50.8), abs=1e-6)


@pytest.mark.parametrize("clock_duty", [False, True])
def test_sweep_of_a_sample_ends_with_the_record(clock_duty):
    # 4 ps steps, and the last code runs to the end of the record
    data, segments, rise_delay, fall_delay = line_sweep(np.full(63, 4 * PS), 8 * PS, tail=False)
    assert len(segments) == 64
    rise, fall, duty = run_sweep(data, segments, 64, clock_duty)
    assert rise == pytest.approx(rise_delay, abs=0.01 * PS)
    assert fall == pytest.approx(fall_delay, abs=0.01 * PS)
    assert duty == pytest.approx(50.8, abs=1e-6)
    span, smallest, largest, _ = line.sweep_figures(rise, fall, duty)
    assert span == pytest.approx(252 * PS, abs=0.01 * PS)
    assert smallest == pytest.approx(4 * PS, abs=0.01 * PS)
    assert largest == pytest.approx(4 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("codes", [128, 64])
def test_sweep_unwraps_each_edge_near_a_whole_period(codes):
    # Delays alternate 6 ps either side of two whole periods from edge to edge,
    # so some edges pair with the capture one period later than others.
    hold = 6 * NS
    _, segments, rise_delay, _ = line_sweep(np.full(codes - 1, 2 * PS), 8 * PS, hold)
    clock_rises = 0.5 * NS + NS * np.arange(int(round((codes + 1) * hold / NS)))
    starts = np.array([start for start, _ in segments])
    held_codes = np.array([code for _, code in segments])
    held = held_codes[np.searchsorted(starts, clock_rises, side="right") - 1]
    wobble = np.where(np.arange(clock_rises.size) % 2 == 0, 6 * PS, -6 * PS)
    base = 2 * NS - rise_delay[0]
    out_rises = clock_rises + base + rise_delay[held] + wobble
    out_falls = clock_rises + 0.5 * NS + base + rise_delay[held] + 8 * PS + wobble
    clock = pulses(clock_rises, clock_rises + 0.5 * NS)
    out = pulses(out_rises, out_falls)
    grid = corner_grid(clock, out, stop=(codes + 1) * hold)
    wrapped = table(grid, clock=clock, out=out)

    rise, fall, _ = run_sweep(wrapped, segments, codes, False)
    expected = base + rise_delay
    # a window with one more early than late edge keeps part of the wobble
    assert rise == pytest.approx(expected, abs=6.5 * PS)
    assert fall == pytest.approx(expected + 8 * PS, abs=6.5 * PS)
    assert np.max(np.abs(np.diff(rise))) < 20 * PS


def test_sweep_figures_range_takes_smaller_edge():
    rise = np.array([100.0, 102.0, 110.0]) * PS
    fall = np.array([100.0, 103.0, 109.0]) * PS
    duty = np.array([50.4, 49.9, 50.1])
    span, smallest, largest, shift = line.sweep_figures(rise, fall, duty)
    assert span == pytest.approx(9 * PS)
    assert smallest == pytest.approx(2 * PS)
    assert largest == pytest.approx(8 * PS)
    assert shift == pytest.approx(0.5)
    span, *_ = line.sweep_figures(fall, rise, duty)
    assert span == pytest.approx(9 * PS)


@pytest.mark.parametrize("codes", [128, 64])
def test_sweep_rejects(codes):
    data, segments, _, _ = line_sweep(np.full(codes - 1, 2 * PS), 8 * PS)
    args = (data["time"], data["clock"], data["out"], VDD / 2)

    wrong = list(segments)
    wrong[40] = (wrong[40][0], 41)
    with pytest.raises(ValueError, match="holds code 41"):
        line.sweep(*args, wrong, codes)

    with pytest.raises(ValueError, match="held codes"):
        line.sweep(*args, segments[:40], codes)

    short, short_segments, _, _ = line_sweep(np.full(codes - 1, 2 * PS), 8 * PS, hold=3 * NS)
    with pytest.raises(ValueError, match="too briefly"):
        run_sweep(short, short_segments, codes, False)

    with pytest.raises(ValueError):
        line.sweep(data["time"], data["clock"], np.zeros_like(data["out"]), VDD / 2, segments, codes)


@pytest.mark.parametrize("codes, delay_ps, duty", [(128, 1333.6, 51.12), (64, 1268.8, 50.96)])
def test_code_figures_at_the_mid_code(codes, delay_ps, duty):
    # rise 1.2 ns + 2 ps per code, fall 8 ps later with 0.05 ps more per code
    fall_extra = 8 * PS + 0.05 * PS * np.arange(codes)
    data, segments, _, _ = line_sweep(np.full(codes - 1, 2 * PS), fall_extra)
    rise, fall, duties = run_sweep(data, segments, codes, False)

    middle_delay, middle_duty = line.code_figures(rise, fall, duties, codes // 2, codes)
    assert middle_delay == pytest.approx(delay_ps * PS, abs=0.01 * PS)
    assert middle_duty == pytest.approx(duty, abs=1e-6)


def test_code_figures_take_the_mid_code_not_an_extreme(settings):
    codes, mid = settings.codes, settings.mid_code
    rise = np.linspace(1.0, 2.0, codes) * NS
    fall = rise + 10 * PS
    duty = np.full(codes, 50.0)
    duty[mid] = 49.2
    duty[0], duty[-1] = 51.0, 48.5
    middle_delay, middle_duty = line.code_figures(rise, fall, duty, mid, codes)
    assert middle_delay == pytest.approx(rise[mid] + 5 * PS)
    assert middle_duty == pytest.approx(49.2)

    # the same figures with the sweep reversed come from its own mid-code
    middle_delay, middle_duty = line.code_figures(rise[::-1], fall[::-1], duty[::-1], mid, codes)
    assert middle_delay == pytest.approx(rise[mid - 1] + 5 * PS)
    assert middle_duty == pytest.approx(50.0)


def test_code_figures_rejects(settings):
    codes, mid = settings.codes, settings.mid_code
    rise = np.linspace(1.0, 2.0, codes) * NS
    duty = np.full(codes, 50.0)
    with pytest.raises(ValueError, match="codes"):
        line.code_figures(rise[:mid], rise[:mid], duty[:mid], mid, codes)
    with pytest.raises(ValueError, match="codes"):
        line.code_figures(rise, rise, duty, mid, 2 * codes)
    broken = duty.copy()
    broken[mid] = np.nan
    with pytest.raises(ValueError, match=f"code {mid}"):
        line.code_figures(rise, rise, broken, mid, codes)


# ------------------------------------------------------------------------------
# Extra edges around single-code steps
# ------------------------------------------------------------------------------

STEP_HOLD = 4 * NS


def step_codes(settings):
    """Codes after the sweep: the common bench's own schedule, or sixteen
    steps over each of the lane line's two pairs."""
    if settings is COMMON:
        return [code for _, code in common.schedule(common.FIRST_DELAY)[0][128:]]
    (low, high), (second_low, second_high) = (sorted(pair) for pair in settings.step_pairs)
    return [low, high] * 8 + [low] + [second_low, second_high] * 8 + [second_low]


def step_run(settings, glitch_after=None, drop=None):
    """Every single-code step of the line's schedule, out glitch-free."""
    codes = settings.codes
    delays = 0.20 * NS + 0.12 * NS * np.arange(codes) / (codes - 1)
    schedule = step_codes(settings)
    if drop is not None:
        del schedule[drop]
    first = codes * NS + 0.6 * NS
    segments = [(code * NS, code) for code in range(codes)]
    segments += [(first + index * STEP_HOLD, code) for index, code in enumerate(schedule)]
    stop = first + len(schedule) * STEP_HOLD
    _, out = line_waves(segments, stop, delays, delays)
    if glitch_after is not None:
        out = dip(out, segments[codes + 1][0] + glitch_after, 40 * PS)
    grid = corner_grid(out, stop=stop)
    return table(grid, out=out), segments, delays


def count_extra(settings, data, segments, delays, **changes):
    arguments = {"codes": settings.codes, "step_pairs": settings.step_pairs,
                 "step_count": settings.step_count, **changes}
    return line.extra_edges(data["time"], data["out"], VDD / 2, segments, delays, **arguments)


def test_extra_edges_clean(settings):
    data, segments, delays = step_run(settings)
    assert count_extra(settings, data, segments, delays) == 0


@pytest.mark.parametrize("glitch_after, expected", [(0.47 * NS, 2), (2.47 * NS, 0)])
def test_extra_edges_glitch(settings, glitch_after, expected):
    # a dip inside the high phase right after the first step counts twice; the
    # same dip in the middle of a held code is outside every step window
    data, segments, delays = step_run(settings, glitch_after)
    assert count_extra(settings, data, segments, delays) == expected


def test_extra_edges_of_other_pairs():
    # the common run read as a 64-code line's schedule of 31 and 32 only
    data, segments, delays = step_run(COMMON, 0.47 * NS)
    with pytest.raises(ValueError, match="found 16"):
        count_extra(COMMON, data, segments, delays, step_pairs=({31, 32},))
    lane = [(start, code) for start, code in segments if code < 64]
    lane = lane[:64] + [segment for segment in segments[128:] if segment[1] in (31, 32)]
    assert count_extra(COMMON, data, lane, delays, codes=64, step_pairs=({31, 32},),
                       step_count=16) == 0


def test_extra_edges_rejects(settings):
    data, segments, delays = step_run(settings, drop=0)
    with pytest.raises(ValueError, match="single-code steps"):
        count_extra(settings, data, segments, delays)
    data, segments, delays = step_run(settings)
    data["out"] = np.zeros_like(data["out"])
    with pytest.raises(ValueError, match="no output edges"):
        count_extra(settings, data, segments, delays)


# ------------------------------------------------------------------------------
# Shift of the edges in flight over single-code steps
# ------------------------------------------------------------------------------

# Four codes held 10 ns each, then codes 0, 1, 0, 2, 3 and 2 held 6 ns each
# from 40.2 ns, which steps 0 to 1 at 46.2 and back at 52.2 ns, and 2 to 3 at
# 64.2 and back at 70.2 ns. Rise and fall differ by 30 ps at every code.
FLIGHT_RISE = np.array([2.30, 2.32, 2.40, 2.44]) * NS
FLIGHT_FALL = FLIGHT_RISE + 30 * PS
FLIGHT_HOLD = 6 * NS
FLIGHT = line.Line(name="flight_post", data="flight.txt", codes=4, mid_code=2,
                   step_pairs=((0, 1), (2, 3)), step_count=4, carry_shift=True)


def flight_run(moved=None, after=(0, 1, 0, 2, 3, 2)):
    """Whole table of the flight schedule. Every edge takes the delay of the
    code held at its launch, and moved adds its own to the edge launched at
    each time in ns."""
    moved = moved or {}
    segments = [(code * 10 * NS, code) for code in range(4)]
    segments += [(40.2 * NS + index * FLIGHT_HOLD, code) for index, code in enumerate(after)]
    stop = segments[-1][0] + FLIGHT_HOLD
    starts = np.array([start for start, _ in segments])
    codes = np.array([code for _, code in segments])

    def exits(launches, delays):
        held = codes[np.searchsorted(starts, launches, side="right") - 1]
        extra = [moved.get(round(launch / NS, 3), 0.0) for launch in launches]
        return launches + delays[held] + extra

    rises = 0.5 * NS + NS * np.arange(int(stop / NS))
    falls = rises + 0.5 * NS
    clock = pulses(rises, falls)
    out = pulses(exits(rises, FLIGHT_RISE), exits(falls, FLIGHT_FALL))
    bits = {f"code{bit}": levels_wave(starts[1:], (codes >> bit) & 1) for bit in range(2)}
    flat = (np.array([0.0, stop]), np.array([VDD, VDD]))
    drawn = (np.array([0.0, stop]), np.full(2, -1e-3))
    switch = (np.array([0.0, stop]), np.zeros(2))
    grid = corner_grid(clock, out, *bits.values(), stop=stop)
    data = table(grid, **{"in": clock, "out": out, "vdd": flat, "i(vdd)": drawn,
                          "mismatch": switch}, **bits)
    return data, segments


def flight_shifts(data, segments, rise=FLIGHT_RISE, fall=FLIGHT_FALL, step_count=4):
    return line.carry_shifts(data["time"], data["in"], data["out"], VDD / 2, segments, rise, fall,
                             4, FLIGHT.step_pairs, step_count)


def test_carry_shifts_of_settled_edges():
    # an edge between the two settled delays is not shifted
    for moved in (None, {45.5: 10 * PS}, {64.0: 20 * PS}):
        shifts = flight_shifts(*flight_run(moved))
        assert [code for code, _ in shifts] == [1, 1, 3, 3]
        assert [shift for _, shift in shifts] == pytest.approx([0.0] * 4, abs=1e-15)


def test_carry_shifts_of_a_late_and_an_early_edge():
    # the rise launched at 45.5 ns leaves 2.35 ns later, 30 ps after code 1
    # would put it, and the fall at 64 ns 2.385 ns later, 45 ps before code 2
    shifts = flight_shifts(*flight_run({45.5: 50 * PS, 64.0: -45 * PS}))
    assert [code for code, _ in shifts] == [1, 1, 3, 3]
    assert [shift for _, shift in shifts] == pytest.approx([30 * PS, 0.0, 45 * PS, 0.0], abs=1e-15)


@pytest.mark.parametrize("moved", [{45.5: 40 * PS}, {46.0: -20 * PS}])
def test_carry_shifts_judge_each_edge_by_its_own_delays(moved):
    # A rise 2.34 ns late lies between the fall delays of codes 0 and 1 and
    # a fall 2.31 ns late between the rise delays, so each is 20 ps out only
    # against the delays of its own edge.
    shifts = flight_shifts(*flight_run(moved))
    assert [shift for _, shift in shifts] == pytest.approx([20 * PS, 0.0, 0.0, 0.0], abs=1e-15)


def test_carry_shifts_beyond_half_a_period():
    # Every edge in flight at the step back to code 0 leaves 600 ps late, and
    # the first after it 300 ps late, so that the edges keep their order. The
    # nearest launch would have made the 600 ps a shift of 380 ps.
    moved = {50.5: 600 * PS, 51.0: 600 * PS, 51.5: 600 * PS, 52.0: 600 * PS, 52.5: 300 * PS}
    shifts = flight_shifts(*flight_run(moved))
    assert [shift for _, shift in shifts] == pytest.approx([0.0, 600 * PS, 0.0, 0.0], abs=1e-15)


def test_carry_shifts_reject():
    data, segments = flight_run()
    with pytest.raises(ValueError, match="found 4 single-code steps, the schedule has 5"):
        flight_shifts(data, segments, step_count=5)
    with pytest.raises(ValueError, match="found 3 single-code steps"):
        flight_shifts(*flight_run(after=(0, 1, 0, 2, 3)))
    with pytest.raises(ValueError, match="4 finite"):
        flight_shifts(data, segments, rise=FLIGHT_RISE[:3])
    broken = FLIGHT_FALL.copy()
    broken[2] = np.nan
    with pytest.raises(ValueError, match="4 finite"):
        flight_shifts(data, segments, fall=broken)

    # the output stops before the step at 64.2 ns, or the clock never runs
    quiet = dict(data)
    quiet["out"] = np.where(data["time"] > 62 * NS, 0.0, data["out"])
    with pytest.raises(ValueError, match="no rise output edges around the step at 64.200 ns"):
        flight_shifts(quiet, segments)
    quiet = dict(data)
    quiet["in"] = np.zeros_like(data["in"])
    with pytest.raises(ValueError, match="no rise edges of the clock"):
        flight_shifts(quiet, segments)
    garbled = dict(data)
    garbled["out"] = data["out"].copy()
    garbled["out"][100] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        flight_shifts(garbled, segments)


@pytest.mark.parametrize("moved, code, shift_ps", [
    ({45.5: 150 * PS, 64.0: -45 * PS}, 1, 130.0),
    ({45.5: 50 * PS, 64.0: -95 * PS}, 3, 95.0),
    ({45.5: 50 * PS, 70.5: -55 * PS}, 3, 55.0),
    ({52.0: 40 * PS, 64.0: -20 * PS}, 1, 40.0),
])
def test_figures_print_the_largest_shift(moved, code, shift_ps):
    # The larger shift comes first or last in the record, on either edge. The
    # rise launched at 70.5 ns, after the step back to code 2, leaves 2.345 ns
    # later, 55 ps before code 2 puts it.
    data, _ = flight_run(moved)
    printed = line.figures(data, FLIGHT)
    assert list(printed)[-4:] == ["extra_edges", "carry_shift_ps", "carry_shift_code", "power_mw"]
    assert printed["extra_edges"] == "0"
    assert float(printed["carry_shift_ps"]) == pytest.approx(shift_ps, abs=0.006)
    assert printed["carry_shift_code"] == str(code)


def test_figures_of_the_shift_need_the_steps():
    data, _ = flight_run()
    assert line.figures(data, FLIGHT)["carry_shift_ps"] == "0.00"
    for column in ("in", "out"):
        broken = flight_run()[0]
        del broken[column]
        with pytest.raises(ValueError, match=column):
            line.figures(broken, FLIGHT)

    # a corner run with a step short fails, and a mismatch sample of the
    # sweep alone prints no shift
    with pytest.raises(ValueError, match="found 3 single-code steps"):
        line.figures(flight_run(after=(0, 1, 0, 2, 3))[0], FLIGHT)
    sample = line.figures(whole_table(tail=False), dataclasses.replace(SMALL, carry_shift=True))
    assert "carry_shift_ps" not in sample and "carry_shift_code" not in sample


# ------------------------------------------------------------------------------
# Figures of a whole table
# ------------------------------------------------------------------------------

SMALL_HOLD = 5 * NS


def whole_table(tail=True, supply_ma=1.0, mismatch=None):
    """Eight codes, then 3 and 4 swapped four times, as the bench writes it.

    Rise 1.2 ns plus 3 ps a code, fall 6 ps plus 0.5 ps a code later. The
    buffered output ck is 20 ps later on the fall than on the rise.
    """
    codes = np.arange(8)
    rise_delay = 1.2 * NS + 3 * PS * codes
    fall_delay = rise_delay + 6 * PS + 0.5 * PS * codes
    segments = [(code * SMALL_HOLD, code) for code in range(8)]
    if tail:
        first = 8 * SMALL_HOLD + 0.6 * NS
        segments += [(first + index * STEP_HOLD, code)
                     for index, code in enumerate([3, 4, 3, 4, 3])]
        stop = first + 5 * STEP_HOLD
    else:
        stop = 8 * SMALL_HOLD
    clock, out = line_waves(segments, stop, rise_delay, fall_delay)
    _, buffered = line_waves(segments, stop, rise_delay, rise_delay + 20 * PS)
    changes = [start for start, _ in segments[1:]]
    bits = {f"code{bit}": levels_wave(changes, [(code >> bit) & 1 for _, code in segments])
            for bit in range(3)}
    flat = (np.array([0.0, stop]), np.array([VDD, VDD]))
    drawn = (np.array([0.0, stop]), np.full(2, -supply_ma * 1e-3))
    switch = (np.array([0.0, stop]), np.full(2, float(not tail if mismatch is None else mismatch)))
    grid = corner_grid(clock, out, buffered, *bits.values(), stop=stop)
    return table(grid, **{"in": clock, "out": out, "ck": buffered, "vdd": flat,
                          "i(vdd)": drawn, "mismatch": switch}, **bits)


SMALL = line.Line(name="small_post", data="small.txt", codes=8, mid_code=4, step_pairs=((3, 4),),
                  step_count=4)
SMALL_LANE = dataclasses.replace(SMALL, exact_sample=True, clock_duty=True,
                                 buffer="ck", energy_skip=2 * NS, energy_periods=3)


# Rise 1.2 ns plus 3 ps a code and fall 6 ps plus 0.5 ps a code later give
# code 4 at 1216 ps and 50.8 %, and ck 52 %. The supply draws 1 mA under the
# common line's rule and 2 mA under the lane line's, which is 1.8 and 3.6 mW,
# or 1.8 pJ a bit at 2 Gb/s.
WHOLE_FIGURES = {
    "common": (SMALL, 1.0, {
        "delay_code0_ps": 1203.0, "delay_code4_ps": 1216.0, "delay_code7_ps": 1225.75,
        "range_ps": 21.0, "min_step_ps": 3.0, "max_step_ps": 3.5, "duty_shift_pct": 0.35,
        "duty_code4_pct": 50.8, "extra_edges": 0, "power_mw": 1.8}),
    "lane": (SMALL_LANE, 2.0, {
        "delay_code0_ps": 1203.0, "delay_code4_ps": 1216.0, "delay_code7_ps": 1225.75,
        "delay_mid_ps": 1216.0, "range_ps": 21.0, "min_step_ps": 3.0, "max_step_ps": 3.5,
        "duty_shift_pct": 0.35, "duty_code4_pct": 50.8, "ck_duty_shift_pct": 0.0,
        "ck_duty_code4_pct": 52.0, "extra_edges": 0, "power_mw": 3.6, "energy_pj_per_bit": 1.8}),
}


@pytest.mark.parametrize("name", list(WHOLE_FIGURES))
def test_figures_of_a_whole_run(name):
    settings, supply_ma, expected = WHOLE_FIGURES[name]
    printed = line.figures(whole_table(supply_ma=supply_ma), settings)
    assert list(printed) == list(expected)
    for key, value in expected.items():
        assert float(printed[key]) == pytest.approx(value, abs=0.001), key


def test_energy_windows():
    # The supply draws 1 mA, and 3 mA for 4 ns around the three settled
    # periods of code 4, which the mid-code window sees alone and the sweep
    # window as 8 pC more over 40 ns.
    data = whole_table(tail=False)
    grid = np.union1d(data["time"], [21.5 * NS, 21.5 * NS + 1 * PS, 25.5 * NS - 1 * PS, 25.5 * NS])
    drawn = np.interp(grid, [0.0, 21.5 * NS, 21.5 * NS + 1 * PS, 25.5 * NS - 1 * PS, 25.5 * NS, 1.0],
                      [-1e-3, -1e-3, -3e-3, -3e-3, -1e-3, -1e-3])
    resampled = table(grid, **{name: (data["time"], data[name]) for name in data.names
                               if name not in ("time", "i(vdd)")}, **{"i(vdd)": (grid, drawn)})
    assert float(line.figures(resampled, SMALL_LANE)["power_mw"]) == pytest.approx(5.4, abs=0.001)
    assert float(line.figures(resampled, SMALL_LANE)["energy_pj_per_bit"]) == pytest.approx(2.7, abs=0.001)
    assert float(line.figures(resampled, SMALL)["power_mw"]) == pytest.approx(2.16, abs=0.002)


def test_figures_of_a_sample_that_stops_after_the_sweep():
    for settings in (SMALL, SMALL_LANE):
        printed = line.figures(whole_table(tail=False), settings)
        assert "extra_edges" not in printed
        assert float(printed["min_step_ps"]) == pytest.approx(3.0, abs=0.01)
        assert float(printed["power_mw"]) == pytest.approx(1.8, abs=0.001)

    # A sample that ran the whole schedule is measured whole by the common
    # line's rule, and refused by the lane line's.
    assert line.figures(whole_table(mismatch=True), SMALL)["extra_edges"] == "0"
    with pytest.raises(ValueError, match="in a mismatch sample"):
        line.figures(whole_table(mismatch=True), SMALL_LANE)

    # a 0.8 V flag is high for both lines, whatever the supply
    for settings in (SMALL, SMALL_LANE):
        assert "extra_edges" not in line.figures(whole_table(tail=False, mismatch=0.8), settings)


def test_figures_rejects():
    for settings in (SMALL, SMALL_LANE):
        # only a mismatch sample may stop after the sweep
        with pytest.raises(ValueError, match="only a mismatch sample"):
            line.figures(whole_table(tail=False, mismatch=False), settings)
        for column in ("i(vdd)", "mismatch"):
            data = whole_table()
            del data[column]
            with pytest.raises(ValueError):
                line.figures(data, settings)
        with pytest.raises(ValueError, match="code3"):
            line.figures(whole_table(), dataclasses.replace(settings, codes=16))
    data = whole_table()
    del data["ck"]
    assert "extra_edges" in line.figures(data, SMALL)
    with pytest.raises(ValueError, match="ck"):
        line.figures(data, SMALL_LANE)


# ------------------------------------------------------------------------------
# Main and the scripts
# ------------------------------------------------------------------------------

def write_table(path, data):
    names = ["time", "v(in)", "v(out)", "v(ck)", "v(vdd)", "i(vdd)", "v(mismatch)"]
    names += [f"v({name})" for name in reversed(data.names) if name.startswith("code")]
    columns = [data[name[2:-1] if name.startswith("v(") else name] for name in names]
    rows = np.column_stack(columns)
    path.write_text(" ".join(names) + "\n"
                    + "\n".join(" ".join(f"{value:.12g}" for value in row) for row in rows) + "\n")


def test_main_prints_and_fails(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "small.txt", whole_table())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    line.main(SMALL)
    out = capsys.readouterr().out
    assert "range_ps = 21.00\n" in out
    assert "extra_edges = 0\n" in out

    # a record that ends after the sweep, at a corner
    write_table(tmp_path / "small.txt", whole_table(tail=False, mismatch=False))
    with pytest.raises(SystemExit) as stop:
        line.main(SMALL)
    assert stop.value.code == 1
    assert "small_post: the record ends after the sweep" in capsys.readouterr().err

    # the same record of a mismatch sample
    write_table(tmp_path / "small.txt", whole_table(tail=False))
    line.main(SMALL)
    assert "extra_edges" not in capsys.readouterr().out

    # garbled, missing and no folder
    (tmp_path / "small.txt").write_text("time v(in)\n0 0.1\n1e-9 nan\n")
    for data in ("small.txt", "missing.txt"):
        with pytest.raises(SystemExit) as stop:
            line.main(dataclasses.replace(SMALL, data=data))
        assert stop.value.code == 1
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(SystemExit) as stop:
        line.main(SMALL)
    assert stop.value.code == 1


def sample_table(codes):
    """The full sweep of a mismatch sample: 2 ps a code, fall 8 ps plus 0.05 ps
    a code later, ck 20 ps later on the fall, 1 mA drawn and a 1 V flag."""
    fall_extra = 8 * PS + 0.05 * PS * np.arange(codes)
    data, segments, _, _ = line_sweep(np.full(codes - 1, 2 * PS), fall_extra, tail=False)
    buffered, _, _, _ = line_sweep(np.full(codes - 1, 2 * PS), 20 * PS, tail=False)
    time = np.union1d(data["time"], buffered["time"])
    starts = np.array([start for start, _ in segments])
    held = np.array([code for _, code in segments])[np.searchsorted(starts, time, side="right") - 1]
    columns = {"in": np.interp(time, data["time"], data["clock"]),
               "out": np.interp(time, data["time"], data["out"]),
               "ck": np.interp(time, buffered["time"], buffered["out"]),
               "vdd": np.full(time.size, VDD), "i(vdd)": np.full(time.size, -1e-3),
               "mismatch": np.ones(time.size)}
    for bit in range(line.code_bits(codes)):
        columns[f"code{bit}"] = ((held >> bit) & 1) * VDD
    result = Table({"time": time, **columns})
    result.names = ("time", *columns)
    return result


def run_script(script, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(BENCHES / script)], env=environment,
                          capture_output=True, text=True)


def printed_figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


# The lane line's sample also holds trim codes, and its script is tried on
# one in the deskew bench's tests.
SAMPLE_FIGURES = {
    "common": {"delay_code0_ps": 1204.0, "delay_code64_ps": 1333.6, "delay_code127_ps": 1461.175,
               "range_ps": 254.0, "min_step_ps": 2.0, "max_step_ps": 2.05,
               "duty_shift_pct": 0.635, "duty_code64_pct": 51.12, "power_mw": 1.8, "cpu_s": 12.1},
}
SCRIPTS = {"common": "common_post.py", "lane": "deskew_post.py"}

# ngspice's own record of its process, which the common deck copies, with
# 1168 ticks of user and 39 of system time
CPU_RECORD = Path(__file__).resolve().parent / "cases" / "common_cpu.txt"


@pytest.mark.parametrize("name", list(SAMPLE_FIGURES))
def test_script_on_a_mismatch_sample(tmp_path, name):
    settings = LINES[name]
    write_table(tmp_path / settings.data, sample_table(settings.codes))
    shutil.copy(CPU_RECORD, tmp_path / "common_cpu.txt")
    result = run_script(SCRIPTS[name], tmp_path)
    assert result.returncode == 0, result.stderr
    printed = printed_figures(result.stdout)
    assert list(printed) == list(SAMPLE_FIGURES[name])
    # delays and ranges are printed to 0.01 ps
    for key, value in SAMPLE_FIGURES[name].items():
        assert printed[key] == pytest.approx(value, abs=0.006), key


@pytest.mark.parametrize("record", [None, "common_cpu_other.txt", "common_cpu_short.txt"])
def test_common_script_fails_without_its_cpu_record(tmp_path, record):
    write_table(tmp_path / "common.txt", sample_table(128))
    if record is not None:
        shutil.copy(CPU_RECORD.with_name(record), tmp_path / "common_cpu.txt")
    result = run_script("common_post.py", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "common_cpu.txt" in result.stderr


@pytest.mark.parametrize("name", list(LINES))
def test_script_fails_on_a_corner_run_without_steps(tmp_path, name):
    settings = LINES[name]
    data = sample_table(settings.codes)
    data["mismatch"] = np.zeros_like(data["mismatch"])
    write_table(tmp_path / settings.data, data)
    result = run_script(SCRIPTS[name], tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "sweep and steps" in result.stderr


@pytest.mark.parametrize("name", list(LINES))
def test_script_fails_without_a_table(tmp_path, name):
    result = run_script(SCRIPTS[name], tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no table" in result.stderr
