# ==============================================================================
# test_deskew_bench.py  Known-answer tests of the deskew post script
# ==============================================================================

import numpy as np
import pytest

from bench_signals import PS, NS, VDD, load, pulses, levels_wave, dip, table, corner_grid

deskew = load("deskew_post")


# ------------------------------------------------------------------------------
# deskew: code schedule
# ------------------------------------------------------------------------------

def code_table(schedule, skew, stop):
    """Code bits from (start, code); bit b changes skew * b after the start."""
    grid = np.arange(0.0, stop, 1 * PS)
    columns = {}
    for bit in range(7):
        changes = [start + skew * bit for start, _ in schedule[1:]]
        columns[f"code{bit}"] = levels_wave(changes, [(code >> bit) & 1 for _, code in schedule])
    return table(grid, **columns)


def test_code_segments_merges_skewed_bits():
    schedule = [(0.0, 0), (5 * NS, 1), (10 * NS, 3), (15 * NS, 127), (20 * NS, 64),
                (25 * NS, 63)]
    data = code_table(schedule, 15 * PS, 30 * NS)
    segments = deskew.code_segments(data["time"], data, VDD / 2)
    assert [code for _, code in segments] == [code for _, code in schedule]

    # a change starts at its first bit to cross
    first_bit = [0, 0, 1, 2, 0, 0]
    starts = [start + 15 * PS * bit for (start, _), bit in zip(schedule, first_bit)]
    assert [start for start, _ in segments[1:]] == pytest.approx(starts[1:], abs=1.5 * PS)


def test_code_segments_splits_beyond_merge():
    data = code_table([(0.0, 0), (5 * NS, 3)], 150 * PS, 10 * NS)
    segments = deskew.code_segments(data["time"], data, VDD / 2)
    assert [code for _, code in segments] == [0, 1, 3]
    assert segments[2][0] - segments[1][0] == pytest.approx(150 * PS, abs=1.5 * PS)


def test_code_segments_rejects():
    data = code_table([(0.0, 0), (5 * NS, 3)], 0.0, 10 * NS)
    del data["code6"]
    with pytest.raises(ValueError):
        deskew.code_segments(data["time"], data, VDD / 2)


# ------------------------------------------------------------------------------
# deskew: delay and duty sweep
# ------------------------------------------------------------------------------

HOLD = 5 * NS


def deskew_sweep(rise_steps, fall_extra, hold=HOLD):
    """Clock and out for codes 0 to 127, each held for hold, then code 63."""
    rise_delay = 1.2 * NS + np.concatenate([[0.0], np.cumsum(rise_steps)])
    fall_delay = rise_delay + fall_extra
    segments = [(0.0, 0)] + [(code * hold, code) for code in range(1, 128)]
    segments.append((128 * hold, 63))
    stop = 129 * hold

    clock_rises = 0.5 * NS + NS * np.arange(int(stop / NS))
    clock = pulses(clock_rises, clock_rises + 0.5 * NS)
    starts = np.array([start for start, _ in segments])
    codes = np.array([code for _, code in segments])

    def held(when):
        return codes[np.searchsorted(starts, when, side="right") - 1]

    out_rises = clock_rises + rise_delay[held(clock_rises)]
    out_falls = clock_rises + 0.5 * NS + fall_delay[held(clock_rises + 0.5 * NS)]
    out = pulses(out_rises, out_falls)
    grid = corner_grid(clock, out, stop=stop)
    data = table(grid, clock=clock, out=out)
    return data, segments, rise_delay, fall_delay


@pytest.mark.parametrize("negative_at", [0, 126])
def test_deskew_sweep_delay_duty_and_figures(negative_at):
    rise_steps = np.full(127, 2 * PS)
    rise_steps[negative_at] = -1.5 * PS
    fall_extra = 8 * PS + 0.05 * PS * np.arange(128)
    data, segments, rise_delay, fall_delay = deskew_sweep(rise_steps, fall_extra)

    rise, fall, duty = deskew.sweep(data["time"], data["clock"], data["out"], VDD / 2, segments)
    assert rise == pytest.approx(rise_delay, abs=0.01 * PS)
    assert fall == pytest.approx(fall_delay, abs=0.01 * PS)
    assert duty == pytest.approx(50 + fall_extra / NS * 100, abs=1e-6)

    # range from rise (250.5 ps) below fall (256.85 ps); steps -1.5 and 2.05 ps
    span, smallest, largest, shift = deskew.sweep_figures(rise, fall, duty)
    assert span == pytest.approx(250.5 * PS, abs=0.01 * PS)
    assert smallest == pytest.approx(-1.5 * PS, abs=0.01 * PS)
    assert largest == pytest.approx(2.05 * PS, abs=0.01 * PS)
    assert shift == pytest.approx(0.635, abs=1e-6)


def test_deskew_sweep_unwraps_each_edge_near_a_whole_period():
    # Delays alternate 6 ps either side of two whole periods from edge to edge,
    # so some edges pair with the capture one period later than others.
    rise_steps = np.full(127, 2 * PS)
    hold = 6 * NS
    _, segments, rise_delay, _ = deskew_sweep(rise_steps, 8 * PS, hold)
    clock_rises = 0.5 * NS + NS * np.arange(int(129 * hold / NS))
    starts = np.array([start for start, _ in segments])
    codes = np.array([code for _, code in segments])
    held = codes[np.searchsorted(starts, clock_rises, side="right") - 1]
    wobble = np.where(np.arange(clock_rises.size) % 2 == 0, 6 * PS, -6 * PS)
    base = 2 * NS - rise_delay[0]
    out_rises = clock_rises + base + rise_delay[held] + wobble
    out_falls = clock_rises + 0.5 * NS + base + rise_delay[held] + 8 * PS + wobble
    clock = pulses(clock_rises, clock_rises + 0.5 * NS)
    out = pulses(out_rises, out_falls)
    grid = corner_grid(clock, out, stop=129 * hold)
    wrapped = table(grid, clock=clock, out=out)

    rise, fall, _ = deskew.sweep(wrapped["time"], wrapped["clock"], wrapped["out"], VDD / 2, segments)
    expected = base + rise_delay
    # a window with one more early than late edge keeps part of the wobble
    assert rise == pytest.approx(expected, abs=6.5 * PS)
    assert fall == pytest.approx(expected + 8 * PS, abs=6.5 * PS)
    assert np.max(np.abs(np.diff(rise))) < 20 * PS


def test_sweep_figures_range_takes_smaller_edge():
    rise = np.array([100.0, 102.0, 110.0]) * PS
    fall = np.array([100.0, 103.0, 109.0]) * PS
    duty = np.array([50.4, 49.9, 50.1])
    span, smallest, largest, shift = deskew.sweep_figures(rise, fall, duty)
    assert span == pytest.approx(9 * PS)
    assert smallest == pytest.approx(2 * PS)
    assert largest == pytest.approx(8 * PS)
    assert shift == pytest.approx(0.5)
    span, *_ = deskew.sweep_figures(fall, rise, duty)
    assert span == pytest.approx(9 * PS)


def test_deskew_sweep_rejects():
    data, segments, _, _ = deskew_sweep(np.full(127, 2 * PS), 8 * PS)
    args = (data["time"], data["clock"], data["out"], VDD / 2)

    wrong = list(segments)
    wrong[40] = (wrong[40][0], 41)
    with pytest.raises(ValueError, match="holds code 41"):
        deskew.sweep(*args, wrong)

    short, short_segments, _, _ = deskew_sweep(np.full(127, 2 * PS), 8 * PS, hold=3 * NS)
    with pytest.raises(ValueError, match="too briefly"):
        deskew.sweep(short["time"], short["clock"], short["out"], VDD / 2, short_segments)

    with pytest.raises(ValueError):
        deskew.sweep(data["time"], data["clock"], np.zeros_like(data["out"]), VDD / 2, segments)


def test_code_figures_at_code_64():
    # rise 1.2 ns + 2 ps per code, fall 8 ps later with 0.05 ps more per code
    rise_steps = np.full(127, 2 * PS)
    fall_extra = 8 * PS + 0.05 * PS * np.arange(128)
    data, segments, _, _ = deskew_sweep(rise_steps, fall_extra)
    rise, fall, duty = deskew.sweep(data["time"], data["clock"], data["out"], VDD / 2, segments)

    middle_delay, middle_duty = deskew.code_figures(rise, fall, duty)
    assert middle_delay == pytest.approx(1.2 * NS + 128 * PS + 5.6 * PS, abs=0.01 * PS)
    assert middle_duty == pytest.approx(51.12, abs=1e-6)


def test_code_figures_take_code_64_not_an_extreme():
    rise = np.linspace(1.0, 2.0, 128) * NS
    fall = rise + 10 * PS
    duty = np.full(128, 50.0)
    duty[64] = 49.2
    duty[0], duty[127] = 51.0, 48.5
    middle_delay, middle_duty = deskew.code_figures(rise, fall, duty)
    assert middle_delay == pytest.approx(rise[64] + 5 * PS)
    assert middle_duty == pytest.approx(49.2)

    # the same figures with the sweep reversed come from its own code 64
    middle_delay, middle_duty = deskew.code_figures(rise[::-1], fall[::-1], duty[::-1])
    assert middle_delay == pytest.approx(rise[63] + 5 * PS)
    assert middle_duty == pytest.approx(50.0)


def test_code_figures_rejects():
    rise = np.linspace(1.0, 2.0, 128) * NS
    duty = np.full(128, 50.0)
    with pytest.raises(ValueError, match="codes"):
        deskew.code_figures(rise[:64], rise[:64], duty[:64])
    broken = duty.copy()
    broken[64] = np.nan
    with pytest.raises(ValueError, match="code 64"):
        deskew.code_figures(rise, rise, broken)


# ------------------------------------------------------------------------------
# deskew: extra edges around single-code steps
# ------------------------------------------------------------------------------

STEP_HOLD = 4 * NS


def step_run(glitch_after=None, drop=None):
    """Sixteen steps each between 63 and 64 and between 31 and 32, out glitch-free."""
    delays = np.full(128, 0.25 * NS)
    delays[[31, 32, 63, 64]] = [0.20 * NS, 0.22 * NS, 0.30 * NS, 0.32 * NS]
    schedule = [63, 64] * 8 + [63] + [31, 32] * 8 + [31]
    if drop is not None:
        del schedule[drop]
    first = 100 * NS + 0.6 * NS
    segments = [(code * NS, code) for code in range(128)]
    segments += [(first + index * STEP_HOLD, code) for index, code in enumerate(schedule)]
    stop = first + len(schedule) * STEP_HOLD
    starts = np.array([start for start, _ in segments])
    codes = np.array([code for _, code in segments])

    clock_rises = 0.5 * NS + NS * np.arange(int(stop / NS))
    clock_falls = clock_rises + 0.5 * NS
    held_rise = codes[np.searchsorted(starts, clock_rises, side="right") - 1]
    held_fall = codes[np.searchsorted(starts, clock_falls, side="right") - 1]
    out = pulses(clock_rises + delays[held_rise], clock_falls + delays[held_fall])
    if glitch_after is not None:
        out = dip(out, segments[128 + 1][0] + glitch_after, 40 * PS)
    grid = corner_grid(out, stop=stop)
    return table(grid, out=out), segments, delays


def test_extra_edges_clean():
    data, segments, delays = step_run()
    assert deskew.extra_edges(data["time"], data["out"], VDD / 2, segments, delays) == 0


@pytest.mark.parametrize("glitch_after, expected", [(0.47 * NS, 2), (2.47 * NS, 0)])
def test_extra_edges_glitch(glitch_after, expected):
    # a dip inside the high phase right after the first step counts twice; the
    # same dip in the middle of a held code is outside every step window
    data, segments, delays = step_run(glitch_after)
    assert deskew.extra_edges(data["time"], data["out"], VDD / 2, segments, delays) == expected


def test_extra_edges_rejects():
    data, segments, delays = step_run(drop=0)
    with pytest.raises(ValueError, match="single-code steps"):
        deskew.extra_edges(data["time"], data["out"], VDD / 2, segments, delays)
    data, segments, delays = step_run()
    with pytest.raises(ValueError, match="no output edges"):
        deskew.extra_edges(data["time"], np.zeros_like(data["out"]), VDD / 2, segments, delays)
