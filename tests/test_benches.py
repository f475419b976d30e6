# ==============================================================================
# test_benches.py  Known-answer tests of the bench measurements
# ==============================================================================

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from waveforms import measure

BENCHES = Path(__file__).resolve().parent.parent / "benches"

PS   = 1e-12
NS   = 1e-9
VDD  = 1.8
EDGE = 40 * PS


def load(name):
    # the benches are scripts, not a package
    spec = importlib.util.spec_from_file_location(f"bench_{name}", BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


lane = load("lane")
dcc = load("dcc")
deskew = load("deskew_post")


# ------------------------------------------------------------------------------
# Test signals
# ------------------------------------------------------------------------------

def pulses(rises, falls, edge=EDGE, high=VDD):
    """Corners of a wave that starts low; straight edges centred on each time."""
    events = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    times, levels = [0.0], [0.0]
    for when, level in events:
        times += [when - edge / 2, when + edge / 2]
        levels += [(1 - level) * high, level * high]
    return np.array(times), np.array(levels)


def levels_wave(times, levels, edge=EDGE, high=VDD):
    """Corners of a wave at levels[0] that moves to levels[k] at times[k - 1]."""
    corner_t, corner_v = [0.0], [levels[0] * high]
    for when, before, after in zip(times, levels[:-1], levels[1:]):
        if before != after:
            corner_t += [when - edge / 2, when + edge / 2]
            corner_v += [before * high, after * high]
    return np.array(corner_t), np.array(corner_v)


def dip(corners, centre, width, edge=10 * PS):
    """Pull a high wave to 0 V for width around centre."""
    times, levels = corners
    extra_t = [centre - width / 2 - edge, centre - width / 2,
               centre + width / 2, centre + width / 2 + edge]
    order = np.argsort(np.concatenate([times, extra_t]), kind="stable")
    base = np.interp(extra_t, times, levels)
    extra_v = [base[0], 0.0, 0.0, base[3]]
    return (np.concatenate([times, extra_t])[order],
            np.concatenate([levels, extra_v])[order])


def table(grid, **corners):
    """Table like read_table gives: a missing column raises ValueError."""
    columns = {"time": grid}
    for name, (times, levels) in corners.items():
        columns[name] = np.interp(grid, times, levels)
    result = measure.Table(columns)
    result.names = tuple(columns)
    return result


def corner_grid(*corners, stop):
    # exact for straight edges: every corner of every wave is a sample
    times = np.concatenate([times for times, _ in corners] + [[0.0, stop]])
    return np.unique(times[(times >= 0) & (times <= stop)])


# ------------------------------------------------------------------------------
# lane: track phase
# ------------------------------------------------------------------------------

def track_table(lag, outlier=None, count=24):
    """Forwarded clock at 1 GHz and track_ck lagging by lag, 40 % high."""
    clock_rises = 0.3 * NS + NS * np.arange(count)
    lags = np.full(count, lag)
    if outlier is not None:
        lags[count // 2] = outlier
    track_rises = clock_rises + lags
    clock = pulses(clock_rises, clock_rises + 0.5 * NS)
    track = pulses(track_rises, track_rises + 0.4 * NS)
    grid = np.arange(0.0, (count + 2) * NS, 2 * PS)
    return table(grid, rx_clock_pad=clock, track_ck=track)


@pytest.mark.parametrize("lag, expected", [(137 * PS, 137 * PS), (1137 * PS, 137 * PS),
                                           (863 * PS, 863 * PS), (2137 * PS, 137 * PS)])
def test_track_phase_lag_mod_1ns(lag, expected):
    # a swapped edge would read 537 ps, a swapped pair 863 ps or -137 ps
    assert lane.track_phase(track_table(lag), 2 * NS, 17 * NS) == pytest.approx(expected, abs=0.01 * PS)


def test_track_phase_median_ignores_one_slip():
    phase = lane.track_phase(track_table(137 * PS, outlier=600 * PS), 2 * NS, 17 * NS)
    assert phase == pytest.approx(137 * PS, abs=0.01 * PS)


def test_track_phase_rejects():
    with pytest.raises(ValueError):
        lane.track_phase(track_table(137 * PS), 30 * NS, 40 * NS)
    missing = track_table(137 * PS)
    del missing["track_ck"]
    with pytest.raises(ValueError):
        lane.track_phase(missing, 2 * NS, 17 * NS)


# ------------------------------------------------------------------------------
# lane: code choice arithmetic
# ------------------------------------------------------------------------------

def test_dcc_code_from_duties():
    # 48.3 % at 56 and 51.9 % at 72 give 0.225 %/code: 50 % at 63.56
    assert lane.dcc_code_from_duties([48.3, 51.9]) == 64
    assert lane.dcc_code_from_duties([46.0, 50.0]) == 72
    assert lane.dcc_code_from_duties([50.0, 54.0]) == 56
    assert lane.dcc_code_from_duties([49.0, 49.5]) == 88
    assert lane.dcc_code_from_duties([30.0, 31.0]) == 127
    assert lane.dcc_code_from_duties([60.0, 61.0]) == 0


@pytest.mark.parametrize("duties", [[51.9, 48.3], [50.0, 50.0], [48.3], [48.3, 51.9, 53.0],
                                    [48.3, float("nan")]])
def test_dcc_code_from_duties_rejects(duties):
    with pytest.raises(lane.LaneError):
        lane.dcc_code_from_duties(duties)


def sweep_phases(first_ps, ps_per_code):
    """Track phases mod 1 ns at the common trial codes for a straight line."""
    line = first_ps + ps_per_code * np.array(lane.COMMON_TRIAL)
    return list(np.mod(line, 1000.0) * PS)


@pytest.mark.parametrize("first_ps, expected", [
    (250.0, 40),   # edges at 500 ps (code 40) and 1000 ps (code 120): lower nearer 64
    (410.0, 94),   # edges at 500 ps (code 14.4) and 1000 ps (code 94.4): upper nearer 64
    (100.0, 64),   # only the 500 ps edge is reached
    (600.0, 64),   # only the 1000 ps edge, after a wrap
])
def test_common_code_either_edge_nearest_mid_code(first_ps, expected):
    phases = sweep_phases(first_ps, 6.25)
    flat = [300 * PS, 300 * PS]
    assert lane.common_code_from_phases(flat, phases, lane.DCC_TRIAL[1]) == expected


def test_common_code_dcc_edge_correction():
    # 2 ps/code from the DCC windows; code 64 is 8 codes below the sweep's 72,
    # so the track edge sits 16 ps earlier and the common code moves up 2
    phases = sweep_phases(302.0, 8.0)
    flat = [300 * PS, 300 * PS]
    assert lane.common_code_from_phases(flat, phases, 72) == 87
    dcc_phases = [300 * PS, 332 * PS]
    assert lane.common_code_from_phases(dcc_phases, phases, 64) == 89
    assert lane.common_code_from_phases(dcc_phases, phases, 80) == 85
    assert lane.common_code_from_phases(dcc_phases[::-1], phases, 64) == 85

    # the same 32 ps move across the 0/1 ns wrap of the DCC windows
    wrapped = [990 * PS, 22 * PS]
    assert lane.common_code_from_phases(wrapped, phases, 64) == 89
    assert lane.common_code_from_phases(wrapped[::-1], phases, 64) == 85


@pytest.mark.parametrize("phases", [
    sweep_phases(100.0, 1.0),                                # no clock edge reached
    sweep_phases(410.0, -6.25),                              # delay falls with the code
    sweep_phases(410.0, 6.25)[:2],                           # a trial code missing
    sweep_phases(410.0, 6.25)[:2] + [float("nan")],          # garbled
])
def test_common_code_rejects(phases):
    with pytest.raises(lane.LaneError):
        lane.common_code_from_phases([300 * PS, 300 * PS], phases, lane.DCC_TRIAL[1])


# ------------------------------------------------------------------------------
# lane: received bits and comparison
# ------------------------------------------------------------------------------

WORD = 4 * NS


def demux_table(words):
    """Word clock rising at 1 ns + k * 4 ns; outputs change 1 ns after it, 1 ns ahead of the fall."""
    rises = 1 * NS + WORD * np.arange(len(words))
    word_clock = pulses(rises, rises + WORD / 2)
    grid = np.arange(0.0, (len(words) + 1) * WORD, 10 * PS)
    columns = {"word_clock": word_clock}
    for bit, name in enumerate(lane.OUTPUTS):
        columns[name] = levels_wave(rises[1:] + 1 * NS, [word[bit] for word in words])
    return table(grid, **columns)


def test_received_bits_on_falling_word_clock():
    rng = np.random.default_rng(5)
    words = rng.integers(0, 2, size=(12, 8))
    got = lane.received_bits(demux_table(words), VDD, 12 * NS, 28 * NS)

    # falls at 15, 19, 23 and 27 ns read words 3 to 6; the rises would read 2 to 5
    for bit, name in enumerate(lane.OUTPUTS):
        assert list(got[name]) == list(words[3:7, bit]), name


def test_received_bits_rejects():
    words = np.random.default_rng(6).integers(0, 2, size=(6, 8))
    missing = demux_table(words)
    del missing["qo2"]
    with pytest.raises(ValueError):
        lane.received_bits(missing, VDD, 2 * NS, 20 * NS)
    garbled = demux_table(words)
    garbled["word_clock"][40] = np.nan
    with pytest.raises(ValueError):
        lane.received_bits(garbled, VDD, 2 * NS, 20 * NS)


SENT = measure.prbs(7, 400)


def demux_streams(order, offset, words=30, flips=(), invert=False):
    """Split sent[offset:] over the outputs so that order interleaves it back."""
    received = SENT[offset:offset + 8 * words].copy()
    received[list(flips)] ^= 1
    if invert:
        received ^= 1
    return {name: received[position::8] for position, name in enumerate(order)}


@pytest.mark.parametrize("order, offset", [
    ("qe1 qo1 qe2 qo2 qe3 qo3 qe0 qo0", 45),
    ("qo2 qe2 qo3 qe3 qo0 qe0 qo1 qe1", 45),
    ("qo0 qe0 qo1 qe1 qo2 qe2 qo3 qe3", 0),
    ("qe3 qo3 qe0 qo0 qe1 qo1 qe2 qo2", 126),
])
def test_compare_finds_order_and_rotation(order, offset):
    streams = demux_streams(order.split(), offset)
    assert lane.compare(SENT, streams) == (0, 240, offset, order)


def test_compare_aligns_on_first_bits_and_counts_all():
    order = "qo2 qe2 qo3 qe3 qo0 qe0 qo1 qe1"
    streams = demux_streams(order.split(), 45, flips=(3, 20, 100, 150, 239))
    assert lane.compare(SENT, streams) == (5, 240, 45, order)


def test_compare_inverted_stream_is_all_wrong():
    order = "qe1 qo1 qe2 qo2 qe3 qo3 qe0 qo0"
    errors, compared, offset, _ = lane.compare(SENT, demux_streams(order.split(), 45, invert=True))
    assert errors == compared == 240
    assert offset == 45


def test_compare_without_alignment():
    # too few bits to align, and bits that are not the sequence
    short = demux_streams(lane.OUTPUTS, 10, words=3)
    assert lane.compare(SENT, short) == (24, 24, None, "no alignment")
    rng = np.random.default_rng(11)
    noise = {name: rng.integers(0, 2, size=30) for name in lane.OUTPUTS}
    assert lane.compare(SENT, noise) == (240, 240, None, "no alignment")
    missing = demux_streams(lane.OUTPUTS, 10)
    del missing["qe0"]
    with pytest.raises(KeyError):
        lane.compare(SENT, missing)


# ------------------------------------------------------------------------------
# dcc: duty per code window, span and LSB
# ------------------------------------------------------------------------------

def dcc_table(codes, targets, settle_duty=30.0, flat_last=False):
    """1 GHz out at settle_duty while settling and at the target in each window."""
    spans = dcc.code_times(codes)
    rises, falls = [], []
    for start, end in spans:
        if flat_last and end == spans[-1][1]:
            break
        for rise in np.arange(start, end, NS) + 0.25 * NS:
            inside = rise >= end - dcc.WINDOW
            duty = targets[spans.index((start, end))] if inside else settle_duty
            rises.append(rise)
            falls.append(rise + duty / 100 * NS)
    wave = pulses(rises, falls)
    return table(corner_grid(wave, stop=spans[-1][1]), **{"v(out)": wave}), spans


def test_dcc_duties_per_window():
    codes = [0, 1, 63, 64]
    targets = [44.0, 44.7, 50.5, 51.1]
    values = dcc.duties(*dcc_table(codes, targets), VDD)
    assert values == pytest.approx(targets, abs=1e-6)


def test_dcc_duties_rejects():
    codes = [0, 1, 63, 64]
    targets = [44.0, 44.7, 50.5, 51.1]
    with pytest.raises(SystemExit):
        dcc.duties(*dcc_table(codes, targets, flat_last=True), VDD)
    missing, spans = dcc_table(codes, targets)
    del missing["v(out)"]
    with pytest.raises(SystemExit):
        dcc.duties(missing, spans, VDD)


@pytest.mark.parametrize("values, span, lsb", [
    # below 50 % reaches 6.0, above 6.5; largest step a fall at the first pair
    ([44.9, 44.0, 49.9, 50.3, 53.0, 53.4, 55.6, 56.1, 56.5], 6.0, 0.9),
    # above 50 % reaches 3.0, below 6.0; largest step at the last pair
    ([44.0, 44.2, 49.9, 50.3, 51.0, 51.4, 52.0, 52.1, 53.0], 3.0, 0.9),
    # the jump from 1 to 63 is no one-code step
    ([44.0, 44.2, 55.0, 55.3, 55.4, 55.5, 55.6, 55.7, 55.8], 5.8, 0.3),
])
def test_span_and_lsb(values, span, lsb):
    got_span, got_lsb = dcc.span_and_lsb(dcc.SWEEP_CODES, values)
    assert got_span == pytest.approx(span, abs=1e-9)
    assert got_lsb == pytest.approx(lsb, abs=1e-9)


def test_span_and_lsb_rejects():
    with pytest.raises(ValueError):
        dcc.span_and_lsb(dcc.RANGE_CODES, [40.0, 60.0])
    with pytest.raises(ValueError):
        dcc.span_and_lsb(dcc.SWEEP_CODES, [50.0] * 8)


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
