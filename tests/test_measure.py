# ==============================================================================
# test_measure.py  Known-answer tests of the measurement module
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from waveforms import measure

CASES = Path(__file__).parent / "cases"

PS = 1e-12
NS = 1e-9


# ------------------------------------------------------------------------------
# Test signals
# ------------------------------------------------------------------------------

def clock(period, high, rise, count, offset=0.0, low_level=0.0, high_level=1.0, step=PS):
    # Trapezoid clock whose mid-level crossings sit exactly at offset + k * period
    # (rising) and that plus high (falling), because the edges are straight.
    corners_t = [0.0]
    corners_v = [low_level]
    for index in range(count):
        rise_at = offset + index * period
        fall_at = rise_at + high
        corners_t += [rise_at - rise / 2, rise_at + rise / 2, fall_at - rise / 2, fall_at + rise / 2]
        corners_v += [low_level, high_level, high_level, low_level]
    end = np.ceil((offset + count * period + period) / period) * period
    corners_t.append(end)
    corners_v.append(low_level)
    time = np.arange(0.0, end, step)
    return time, np.interp(time, corners_t, corners_v)


def nrz(bits, ui, rise, start, jitter, dips=(), bumps=(), step=PS):
    # Trapezoid NRZ between 0 V and 1 V with edge n at start + n * ui plus its
    # jitter. A dip pulls one 1 bit down and a bump lifts one 0 bit up, flat
    # over the middle 100 ps of the bit, away from any crossing of 0.5 V.
    corners_t = [0.0]
    corners_v = [float(bits[0])]
    transition = 0
    for index in range(1, len(bits)):
        bit_start = start + index * ui
        if bits[index] != bits[index - 1]:
            edge = bit_start + jitter[transition % len(jitter)]
            transition += 1
            corners_t += [edge - rise / 2, edge + rise / 2]
            corners_v += [float(bits[index - 1]), float(bits[index])]
        for bit, level in list(dips) + list(bumps):
            if bit == index:
                rest = float(bits[index])
                corners_t += [bit_start + 150 * PS, bit_start + 200 * PS,
                              bit_start + 300 * PS, bit_start + 350 * PS]
                corners_v += [rest, level, level, rest]
    end = start + len(bits) * ui
    corners_t.append(end)
    corners_v.append(float(bits[-1]))
    time = np.arange(0.0, end, step)
    return time, np.interp(time, corners_t, corners_v)


# ------------------------------------------------------------------------------
# read_table
# ------------------------------------------------------------------------------

def test_read_table_names_and_values():
    table = measure.read_table(CASES / "wrdata_ramp.txt")
    assert table.names == ("time", "v(out)", "v(clk_in)", "i(vdd)")
    assert table["time"] == pytest.approx([0.0, 1e-10, 2e-10, 3e-10])
    assert table["v(out)"] == pytest.approx([0.0, 0.45, 0.9, 1.35])
    assert table["clk_in"] == pytest.approx([1.8, 1.8, 0.0, 0.0])
    assert table["out"] is table["v(out)"]
    assert "out" in table and "clk_in" in table
    assert table["i(vdd)"] == pytest.approx([-1e-3, -2e-3, -3e-3, -4e-3])


def test_read_table_missing_column():
    table = measure.read_table(CASES / "wrdata_ramp.txt")
    with pytest.raises(ValueError, match="no column"):
        table["v(in)"]
    with pytest.raises(ValueError, match="no column"):
        table["vdd"]


@pytest.mark.parametrize("name, message", [
    ("wrdata_absent.txt",      "no table"),
    ("wrdata_empty.txt",       "empty"),
    ("wrdata_header_only.txt", "no rows"),
    ("wrdata_no_header.txt",   "no header"),
    ("wrdata_short_row.txt",   "line 3: 2 values for 3 columns"),
    ("wrdata_long_row.txt",    "line 2: 4 values for 3 columns"),
    ("wrdata_not_number.txt",  "line 3: not a number"),
    ("wrdata_nan.txt",         "line 3: non-finite"),
    ("wrdata_repeated.txt",    "repeats a column"),
])
def test_read_table_rejects(name, message):
    with pytest.raises(ValueError, match=message):
        measure.read_table(CASES / name)


# ------------------------------------------------------------------------------
# crossings
# ------------------------------------------------------------------------------

def test_crossings_interpolated():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    value = [0.0, 2.0, 0.0, 2.0, 0.0]
    assert measure.crossings(time, value, 0.5, "rise") == pytest.approx([0.25, 2.25])
    assert measure.crossings(time, value, 0.5, "fall") == pytest.approx([1.75, 3.75])
    assert measure.crossings(time, value, 0.5) == pytest.approx([0.25, 1.75, 2.25, 3.75])
    assert measure.crossings(time, value, 1.5, "rise") == pytest.approx([0.75, 2.75])


def test_crossings_sample_on_level():
    assert measure.crossings([0, 1, 2], [0.0, 1.0, 2.0], 1.0) == pytest.approx([1.0])
    assert measure.crossings([0, 1, 2, 3], [0.0, 1.0, 1.0, 2.0], 1.0, "rise") == pytest.approx([1.5])
    assert measure.crossings([0, 1, 2, 3], [2.0, 1.0, 1.0, 0.0], 1.0, "fall") == pytest.approx([1.5])
    assert measure.crossings([0, 1, 2, 3], [2.0, 1.0, 1.0, 0.0], 1.0, "rise").size == 0


def test_crossings_touch_is_not_a_crossing():
    assert measure.crossings([0, 1, 2], [0.0, 1.0, 0.0], 1.0).size == 0
    assert measure.crossings([0, 1, 2], [0.0, 0.0, 0.0], 0.0).size == 0


@pytest.mark.parametrize("time, value, edge", [
    ([0, 1, 2], [0.0, 1.0], "both"),
    ([0, 1, 2], [0.0, np.nan, 1.0], "both"),
    ([0, 2, 1], [0.0, 1.0, 0.0], "both"),
    ([], [], "both"),
    ([0], [1.0], "both"),
    ([0, 1, 2], [0.0, 1.0, 0.0], "up"),
    ([0, 1, 2], ["0", "x", "1"], "both"),
])
def test_crossings_rejects(time, value, edge):
    with pytest.raises(ValueError):
        measure.crossings(time, value, 0.5, edge)


# ------------------------------------------------------------------------------
# duty_pct
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("high_ps, expected", [(300, 30.0), (700, 70.0)])
def test_duty_square_wave(high_ps, expected):
    time, value = clock(1 * NS, high_ps * PS, 40 * PS, 10, offset=0.2 * NS)
    assert measure.duty_pct(time, value, 0.5) == pytest.approx(expected, abs=0.01)


def test_duty_level_and_window():
    # 30 % for five periods, then 60 %
    first_t, first_v = clock(1 * NS, 300 * PS, 40 * PS, 5, offset=0.2 * NS)
    second_t, second_v = clock(1 * NS, 600 * PS, 40 * PS, 5, offset=0.2 * NS)
    time = np.concatenate([first_t, second_t + first_t[-1] + PS])
    value = 1.8 * np.concatenate([first_v, second_v])
    assert measure.duty_pct(time, value, 0.9, 0.0, 5.5 * NS) == pytest.approx(30.0, abs=0.01)
    assert measure.duty_pct(time, value, 0.9, 6.0 * NS, time[-1]) == pytest.approx(60.0, abs=0.01)

    # whole record: rises at 0.2 .. 4.2 ns and 7.2 .. 11.2 ns, 3.9 ns high in 11 ns
    assert measure.duty_pct(time, value, 0.9) == pytest.approx(100 * 3.9 / 11.0, abs=0.01)


def test_duty_needs_two_periods():
    time, value = clock(1 * NS, 300 * PS, 40 * PS, 10, offset=0.2 * NS)
    with pytest.raises(ValueError):
        measure.duty_pct(time, value, 0.5, 0.0, 1.5 * NS)
    with pytest.raises(ValueError):
        measure.duty_pct(time, np.zeros_like(time), 0.5)
    with pytest.raises(ValueError):
        measure.duty_pct(time, value, 0.5, 5 * NS, 2 * NS)


# ------------------------------------------------------------------------------
# period_duties
# ------------------------------------------------------------------------------

def test_period_duties_each_period():
    # 30 % for five periods, then 60 %, rises at 0.2 ns + k ns
    first_t, first_v = clock(1 * NS, 300 * PS, 40 * PS, 5, offset=0.2 * NS)
    second_t, second_v = clock(1 * NS, 600 * PS, 40 * PS, 5, offset=0.2 * NS)
    shift = first_t[-1] + PS
    time = np.concatenate([first_t, second_t + shift])
    value = 1.8 * np.concatenate([first_v, second_v])
    starts, duties = measure.period_duties(time, value, 0.9)

    # the gap between the halves is one long period, 0.3 ns high in about 3 ns
    second = shift / NS + 0.2 + np.arange(4)
    assert starts / NS == pytest.approx([0.2, 1.2, 2.2, 3.2, 4.2] + list(second), abs=1e-4)
    gap = 100 * 0.3 / (second[0] - 4.2)
    assert gap == pytest.approx(10.0, abs=0.01)
    assert duties == pytest.approx([30.0] * 4 + [gap] + [60.0] * 4, abs=0.01)

    # window: whole periods inside it only
    starts, duties = measure.period_duties(time, value, 0.9, 6.0 * NS, 10.0 * NS)
    assert starts / NS == pytest.approx(second[:2], abs=1e-4)
    assert duties == pytest.approx([60.0, 60.0], abs=0.01)


def test_period_duties_level_swaps_high_and_low():
    # a level near the top moves both crossings inward, by 16 ps each
    time, value = clock(1 * NS, 300 * PS, 40 * PS, 6, offset=0.2 * NS)
    _, duties = measure.period_duties(time, value, 0.9)
    assert duties == pytest.approx([30.0 - 3.2] * 5, abs=0.01)
    _, duties = measure.period_duties(time, value, 0.1)
    assert duties == pytest.approx([30.0 + 3.2] * 5, abs=0.01)


def test_period_duties_rejects():
    time, value = clock(1 * NS, 300 * PS, 40 * PS, 10, offset=0.2 * NS)
    with pytest.raises(ValueError):
        measure.period_duties(time, value, 0.5, 0.0, 1.1 * NS)
    with pytest.raises(ValueError):
        measure.period_duties(time, np.zeros_like(time), 0.5)
    with pytest.raises(ValueError):
        measure.period_duties(time, value, 0.5, 5 * NS, 2 * NS)
    garbled = value.copy()
    garbled[50] = np.nan
    with pytest.raises(ValueError):
        measure.period_duties(time, garbled, 0.5)
    with pytest.raises(ValueError):
        measure.period_duties(time[:-1], value, 0.5)


# ------------------------------------------------------------------------------
# delay
# ------------------------------------------------------------------------------

def test_delay_known_37ps():
    time, launch = clock(1 * NS, 500 * PS, 40 * PS, 8, offset=0.3 * NS)
    _, capture = clock(1 * NS, 500 * PS, 40 * PS, 8, offset=0.3 * NS + 37 * PS)
    assert measure.delay(time, launch, capture, 0.5) == pytest.approx(37 * PS, abs=0.05 * PS)
    assert measure.delay(time, launch, capture, 0.5, "fall", "fall") == pytest.approx(37 * PS, abs=0.05 * PS)
    assert measure.delays(time, launch, capture, 0.5) == pytest.approx(np.full(8, 37 * PS), abs=0.05 * PS)

    # reversed, the next capture is a period less 37 ps away
    assert measure.delay(time, capture, launch, 0.5) == pytest.approx(963 * PS, abs=0.05 * PS)


def test_delay_edges_of_an_inverter():
    time, launch = clock(1 * NS, 400 * PS, 40 * PS, 8, offset=0.3 * NS)
    _, delayed = clock(1 * NS, 400 * PS, 40 * PS, 8, offset=0.3 * NS + 37 * PS)
    inverted = 1.0 - delayed
    assert measure.delay(time, launch, inverted, 0.5, "rise", "fall") == pytest.approx(37 * PS, abs=0.05 * PS)
    assert measure.delay(time, launch, inverted, 0.5, "fall", "rise") == pytest.approx(37 * PS, abs=0.05 * PS)
    assert measure.delay(time, launch, inverted, 0.5, "rise", "rise") == pytest.approx(437 * PS, abs=0.05 * PS)


def test_delay_window_picks_launches():
    # delay grows by 10 ps a period: 20, 30, ... 90 ps
    time = np.arange(0.0, 10 * NS, PS)
    launch_edges = 0.5 * NS + NS * np.arange(8)
    capture_edges = launch_edges + (20 + 10 * np.arange(8)) * PS
    launch = np.zeros_like(time)
    capture = np.zeros_like(time)
    for edge in launch_edges:
        launch = np.maximum(launch, np.interp(time, [edge - 20 * PS, edge + 20 * PS, edge + 400 * PS, edge + 440 * PS], [0, 1, 1, 0], left=0, right=0))
    for edge in capture_edges:
        capture = np.maximum(capture, np.interp(time, [edge - 20 * PS, edge + 20 * PS, edge + 400 * PS, edge + 440 * PS], [0, 1, 1, 0], left=0, right=0))
    found = measure.delays(time, launch, capture, 0.5, t_start=2.0 * NS, t_stop=5.0 * NS)
    assert found == pytest.approx([40 * PS, 50 * PS, 60 * PS], abs=0.05 * PS)
    assert measure.delay(time, launch, capture, 0.5, t_start=5.0 * NS) == pytest.approx(80 * PS, abs=0.05 * PS)


def test_delay_rejects():
    time, launch = clock(1 * NS, 500 * PS, 40 * PS, 4, offset=0.3 * NS)
    with pytest.raises(ValueError):
        measure.delay(time, np.zeros_like(time), launch, 0.5)
    with pytest.raises(ValueError):
        measure.delay(time, launch, np.zeros_like(time), 0.5)
    with pytest.raises(ValueError):
        measure.delay(time, launch, launch[:-1], 0.5)
    with pytest.raises(ValueError):
        measure.delay(time, launch, launch, 0.5, "rise", "high")


# ------------------------------------------------------------------------------
# edge_count
# ------------------------------------------------------------------------------

def test_edge_count_clock():
    time, value = clock(1 * NS, 300 * PS, 40 * PS, 10, offset=0.5 * NS)
    assert measure.edge_count(time, value, 0.5, 0.0, time[-1]) == 20
    assert measure.edge_count(time, value, 0.5, 0.0, 2.6 * NS) == 5
    assert measure.edge_count(time, value, 0.5, 1.0 * NS, 3.0 * NS) == 4


def test_edge_count_hysteresis():
    # slow ramp with ripple of 5 % of the swing: one edge, not several
    time = np.linspace(0.0, 10 * NS, 10001)
    value = np.clip(time / (10 * NS) * 1.2 - 0.1, 0.0, 1.0) + 0.05 * np.sin(2 * np.pi * time / (0.2 * NS))
    assert measure.edge_count(time, value, 0.5, 0.0, 10 * NS) == 1
    assert measure.edge_count(time, value, 0.5, 0.0, 10 * NS, hysteresis=0.0) > 1


@pytest.mark.parametrize("start, glitch, expected", [
    (0.0, 0.45, 1),
    (0.0, 0.30, 3),
    (1.0, 0.55, 1),
    (1.0, 0.70, 3),
])
def test_edge_count_glitch(start, glitch, expected):
    # one edge, then a glitch back towards the level: inside the band of
    # 0.4 V to 0.6 V it is ignored, beyond it it counts twice
    time = np.arange(0.0, 4.0, 0.01)
    settled = 1.0 - start
    value = np.interp(time, [0.0, 1.0, 1.1, 2.0, 2.05, 2.1, 4.0], [start, start, settled, settled, glitch, settled, settled])
    assert measure.edge_count(time, value, 0.5, 0.0, 4.0) == expected


def test_edge_count_rejects():
    with pytest.raises(ValueError):
        measure.edge_count([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], 0.5, 2.0, 1.0)
    with pytest.raises(ValueError):
        measure.edge_count([0.0, 1.0, 2.0], [0.0, np.inf, 0.0], 0.5, 0.0, 2.0)
    with pytest.raises(ValueError):
        measure.edge_count([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], 0.5, 0.2, 0.8)


# ------------------------------------------------------------------------------
# prbs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order, tap", [(7, 6), (9, 5)])
def test_prbs_sequence_properties(order, tap):
    period = 2**order - 1
    bits = measure.prbs(order, 3 * period, seed=0b1011)
    assert set(np.unique(bits)) == {0, 1}

    # output recurrence of x^order + x^tap + 1 read at the last stage
    lag = order - tap
    assert np.array_equal(bits[order:], bits[:-order] ^ bits[lag:len(bits) - order + lag])

    # maximal length, balance and the longest runs of an m-sequence
    assert np.array_equal(bits[:period], bits[period:2 * period])
    for shorter in range(1, period):
        assert not np.array_equal(bits[:period], np.roll(bits[:period], shorter))
    assert np.count_nonzero(bits[:period]) == 2**(order - 1)
    cycle = np.concatenate([bits[:period], bits[:period]])
    runs = {0: 0, 1: 0}
    length = 1
    for index in range(1, cycle.size):
        if cycle[index] == cycle[index - 1]:
            length += 1
        else:
            runs[int(cycle[index - 1])] = max(runs[int(cycle[index - 1])], length)
            length = 1
    assert runs == {0: order - 1, 1: order}


def test_prbs_seed_is_read_from_last_stage():
    assert list(measure.prbs(7, 7, seed=1)) == [0, 0, 0, 0, 0, 0, 1]
    assert list(measure.prbs(7, 7, seed=0b1000000)) == [1, 0, 0, 0, 0, 0, 0]
    assert list(measure.prbs(9, 9, seed=0b100000011)) == [1, 0, 0, 0, 0, 0, 0, 1, 1]
    # seed 1 in PRBS7 by hand: the 1 first reaches stage 6 on step 5 and is fed back
    assert list(measure.prbs(7, 15, seed=1)[7:]) == [0, 0, 0, 0, 0, 1, 1, 0]


@pytest.mark.parametrize("order, count, seed", [
    (7, 10, 0),
    (9, 10, 0),
    (8, 10, 1),
    (7, 10, 128),
    (7, 0, 1),
    (7, 2.5, 1),
])
def test_prbs_rejects(order, count, seed):
    with pytest.raises(ValueError):
        measure.prbs(order, count, seed)


# ------------------------------------------------------------------------------
# align, align_and_count, interleave
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset", [0, 13, 40])
@pytest.mark.parametrize("inverted", [False, True])
def test_align_prbs(offset, inverted):
    sent = measure.prbs(7, 300)
    received = sent[offset:offset + 200] ^ int(inverted)
    assert measure.align(sent, received, 64) == (offset, inverted)
    assert measure.align_and_count(sent, received, 64) == (0, 200, offset, inverted)


def test_align_and_count_errors_and_skip():
    sent = measure.prbs(9, 600)
    received = sent[21:421].copy()
    received[[3, 50, 51, 120, 399]] ^= 1
    assert measure.align_and_count(sent, received, 64) == (5, 400, 21, False)
    assert measure.align_and_count(sent, received, 64, skip=52) == (2, 348, 21, False)

    # a short sent stream limits what is compared
    errors, compared, offset, inverted = measure.align_and_count(sent[:300], received, 64)
    assert (errors, compared, offset, inverted) == (4, 279, 21, False)


@pytest.mark.parametrize("near, far, expected", [(1, 3, 0), (3, 1, 40)])
def test_align_picks_fewest_errors(near, far, expected):
    # candidates at k = 0 and k = 40 with unequal errors, either way round
    generator = np.random.default_rng(7)
    received = generator.integers(0, 2, 32)
    sent = generator.integers(0, 2, 80)
    sent[0:32] = received
    sent[0:near] ^= 1
    sent[40:72] = received
    sent[40 + 31 - far + 1:72] ^= 1
    assert measure.align(sent, received, 41) == (expected, False)


@pytest.mark.parametrize("errors", [0, 2])
def test_align_rejects_two_equal_candidates(errors):
    generator = np.random.default_rng(7)
    received = generator.integers(0, 2, 32)
    sent = generator.integers(0, 2, 80)
    sent[0:32] = received
    sent[0:errors] ^= 1
    sent[40:72] = received
    sent[72 - errors:72] ^= 1
    with pytest.raises(ValueError, match="ambiguous"):
        measure.align(sent, received, 41)
    assert measure.align(sent, received, 40) == (0, False)


@pytest.mark.parametrize("direct_errors, inverted_errors, expected", [
    (3, 1, (30, True)),
    (1, 3, (5, False)),
])
def test_align_picks_fewest_errors_with_inversion(direct_errors, inverted_errors, expected):
    generator = np.random.default_rng(11)
    received = generator.integers(0, 2, 32)
    sent = generator.integers(0, 2, 70)
    sent[5:37] = received
    sent[5:5 + direct_errors] ^= 1
    sent[30:62] = 1 - received
    sent[61 - inverted_errors + 1:62] ^= 1
    assert measure.align(sent, received, 38) == expected


def test_align_rejects_ambiguous_and_bad():
    # period of two: k = 0 and k = 2 are equally good
    alternating = np.tile([0, 1], 40)
    with pytest.raises(ValueError, match="ambiguous"):
        measure.align(alternating, alternating[:40], 8)

    # best candidate still has five errors
    sent = measure.prbs(7, 200)
    received = sent[10:60].copy()
    received[[0, 7, 14, 21, 28]] ^= 1
    with pytest.raises(ValueError, match="errors"):
        measure.align(sent, received, 64)
    received[28] ^= 1
    assert measure.align(sent, received, 64) == (10, False)

    with pytest.raises(ValueError):
        measure.align(sent, received[:31], 64)
    with pytest.raises(ValueError):
        measure.align(sent[:90], received, 64)
    with pytest.raises(ValueError):
        measure.align(sent, np.where(received == 1, 2, 0), 64)
    with pytest.raises(ValueError):
        measure.align_and_count(sent, received, 64, skip=len(received))


def test_interleave_word_order():
    streams = [[0, 0], [1, 1], [0, 1], [1, 0]]
    assert list(measure.interleave(streams)) == [0, 1, 0, 1, 0, 1, 1, 0]

    # demux outputs q0 .. q3 of a serial stream give it back
    serial = measure.prbs(7, 400)
    assert np.array_equal(measure.interleave([serial[lane::4] for lane in range(4)]), serial)


def test_interleave_rejects():
    with pytest.raises(ValueError):
        measure.interleave([])
    with pytest.raises(ValueError):
        measure.interleave([[0, 1, 1], [1, 0]])
    with pytest.raises(ValueError):
        measure.interleave([[0, 1], [1, 3]])


# ------------------------------------------------------------------------------
# eye and sample phase
# ------------------------------------------------------------------------------

UI = 500 * PS


@pytest.mark.parametrize("jitter_ps, dips, bumps, width, height", [
    ([20, -10, 0, 5], [(30, 0.85)], [(90, 0.20)], 0.94, 0.65),
    ([-10, 0, 5, 20], [(90, 0.80)], [(30, 0.10)], 0.94, 0.70),
    ([-40, 20, 0], [(30, 0.90)], [(90, 0.05)], 0.88, 0.85),
])
def test_eye_known_width_height_centre(jitter_ps, dips, bumps, width, height):
    bits = measure.prbs(7, 127)
    dips = [(bit + int(np.argmax(bits[bit:] == 1)), level) for bit, level in dips]
    bumps = [(bit + int(np.argmax(bits[bit:] == 0)), level) for bit, level in bumps]
    assert all(bits[bit] == 1 for bit, _ in dips) and all(bits[bit] == 0 for bit, _ in bumps)
    jitter = [value * PS for value in jitter_ps]
    time, value = nrz(bits, UI, 100 * PS, 120 * PS, jitter, dips, bumps)

    result = measure.eye(time, value, UI, 0.5, 0.0, time[-1])
    transitions = np.count_nonzero(np.diff(bits))
    uses = np.array([jitter_ps[index % len(jitter_ps)] for index in range(transitions)])
    assert result["crossings"] == transitions
    assert result["width_ui"] == pytest.approx(width, abs=0.002)
    assert result["height_v"] == pytest.approx(height, abs=0.002)
    assert result["centre_s"] == pytest.approx((370 + uses.mean()) * PS, abs=1 * PS)


def test_eye_centre_wraps_and_closes():
    # edges at 400 ps in the UI put the centre at 150 ps
    bits = measure.prbs(7, 127)
    time, value = nrz(bits, UI, 100 * PS, 400 * PS, [0.0])
    result = measure.eye(time, value, UI, 0.5, 0.0, time[-1])
    assert result["centre_s"] == pytest.approx(150 * PS, abs=0.5 * PS)
    assert result["width_ui"] == pytest.approx(1.0, abs=0.002)
    assert result["height_v"] == pytest.approx(1.0, abs=0.002)

    # a tone unrelated to the UI crosses at every phase
    time = np.arange(0.0, 60 * NS, PS)
    tone = np.sin(2 * np.pi * time / (1.37 * UI))
    assert measure.eye(time, tone, UI, 0.0, 0.0, time[-1])["width_ui"] < 0.05


def test_eye_rejects():
    time, value = clock(1 * NS, 500 * PS, 40 * PS, 9)
    with pytest.raises(ValueError, match="crossings"):
        measure.eye(time, value, UI, 0.5, 0.0, time[-1])
    bits = measure.prbs(7, 127)
    time, value = nrz(bits, UI, 100 * PS, 120 * PS, [0.0])
    with pytest.raises(ValueError):
        measure.eye(time, value, -UI, 0.5, 0.0, time[-1])
    with pytest.raises(ValueError):
        measure.eye(time, value, UI, 0.5, time[-1], 0.0)


@pytest.mark.parametrize("offsets_ps, expected", [
    ([10, -40, 5], 0.08),
    ([-40, 10, 5], 0.08),
    ([30, -5], 0.06),
    ([-5, 30], 0.06),
    ([240, 0], 0.48),
    ([0, 260], 0.48),
    ([250], 0.5),
])
def test_sample_phase_error(offsets_ps, expected):
    centre = 370 * PS
    edges = [centre + (7 + index) * UI + offset * PS for index, offset in enumerate(offsets_ps)]
    assert measure.sample_phase_error_ui(edges, centre, UI) == pytest.approx(expected, abs=1e-6)


def test_sample_phase_error_wraps():
    assert measure.sample_phase_error_ui([3 * UI + 490 * PS], 10 * PS, UI) == pytest.approx(0.04, abs=1e-6)
    assert measure.sample_phase_error_ui([3 * UI + 20 * PS], 480 * PS, UI) == pytest.approx(0.08, abs=1e-6)
    with pytest.raises(ValueError):
        measure.sample_phase_error_ui([], 10 * PS, UI)
    with pytest.raises(ValueError):
        measure.sample_phase_error_ui([1e-9], 10 * PS, 0.0)


# ------------------------------------------------------------------------------
# energy_pj_per_bit
# ------------------------------------------------------------------------------

def test_energy_resistor():
    # 1 kohm on 1.8 V: 3.24 mW over 100 ns at 2 Gb/s is 1.62 pJ a bit
    time = np.linspace(0.0, 100 * NS, 101)
    current = np.full(time.size, 1.8e-3)
    assert measure.energy_pj_per_bit(time, [current], [1.8], 0.0, 100 * NS, 2e9) == pytest.approx(1.62, rel=1e-9)
    assert measure.energy_pj_per_bit(time, current, 1.8, 0.0, 100 * NS, 2e9) == pytest.approx(1.62, rel=1e-9)


def test_energy_two_supplies_and_array_voltage():
    # 0.9 V at 1 mA adds 0.45 pJ a bit
    time = np.linspace(0.0, 100 * NS, 101)
    core = np.full(time.size, 1.8e-3)
    io = np.full(time.size, 1.0e-3)
    io_volts = np.full(time.size, 0.9)
    assert measure.energy_pj_per_bit(time, [core, io], [1.8, io_volts], 0.0, 100 * NS, 2e9) == pytest.approx(2.07, rel=1e-9)


def test_energy_window_interpolates_ends():
    # current ramps 0 to 4 mA over 100 ns: 1 mA mean from 5 to 45 ns
    time = np.linspace(0.0, 100 * NS, 11)
    current = time / (100 * NS) * 4e-3
    assert measure.energy_pj_per_bit(time, [current], [1.8], 5 * NS, 45 * NS, 2e9) == pytest.approx(0.9, rel=1e-9)
    assert measure.energy_pj_per_bit(time, [current], [1.8], 55 * NS, 95 * NS, 2e9) == pytest.approx(2.7, rel=1e-9)


def test_energy_rejects():
    time = np.linspace(0.0, 100 * NS, 101)
    current = np.full(time.size, 1.8e-3)

    # ngspice reports i(vdd) into the + terminal, negative when supplying
    with pytest.raises(ValueError, match="negative"):
        measure.energy_pj_per_bit(time, [-current], [1.8], 0.0, 100 * NS, 2e9)
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit(time, [current[:-1]], [1.8], 0.0, 100 * NS, 2e9)
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit(time, [current, current], [1.8], 0.0, 100 * NS, 2e9)
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit(time, [current], [1.8], 0.0, 120 * NS, 2e9)
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit(time, [current], [1.8], 0.0, 100 * NS, 0.0)
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit(time, [], [], 0.0, 100 * NS, 2e9)
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit(time, 1.8e-3, 1.8, 0.0, 100 * NS, 2e9)
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit(time, [current, current], 1.8, 0.0, 100 * NS, 2e9)


def test_energy_from_a_table():
    # ngspice sign: i(vdd) is negative while vdd supplies 1 mA to 4 mA
    table = measure.read_table(CASES / "wrdata_ramp.txt")
    energy = measure.energy_pj_per_bit(table["time"], [-table["i(vdd)"]], [1.8], 0.0, 3e-10, 2e9)
    assert energy == pytest.approx(1.8 * 2.5e-3 / 2e9 * 1e12, rel=1e-9)


# ------------------------------------------------------------------------------
# settled_index
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("duties, expected", [
    ([63.0, 55.0, 50.4, 49.8, 50.1], 2),
    ([50.1, 49.8, 50.4, 55.0, 50.0], 4),
    ([50.0, 50.2, 49.9], 0),
])
def test_settled_index_first_period_after_the_last_outlier(duties, expected):
    assert measure.settled_index(duties, 50.0, 1.0) == expected


def test_settled_index_band_edges_both_signs():
    assert measure.settled_index([48.9, 50.0], 50.0, 1.0) == 1
    assert measure.settled_index([51.1, 50.0], 50.0, 1.0) == 1
    assert measure.settled_index([49.0, 51.0], 50.0, 1.0) == 0


def test_settled_index_never_settled():
    assert measure.settled_index([50.0, 60.0], 50.0, 1.0) == 2

