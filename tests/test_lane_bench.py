# ==============================================================================
# test_lane_bench.py  Known-answer tests of the lane bench
# ==============================================================================

import numpy as np
import pytest

from bench_signals import PS, NS, VDD, load, pulses, levels_wave, table
from waveforms import measure

lane = load("lane")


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
# lane: ck settling and reset release
# ------------------------------------------------------------------------------

def ck_table(duties, first=0.3 * NS, late=0.0, count=40):
    """ck at 1 GHz from first + late; period k has duties[k] percent, then 50.4 %."""
    rises = first + late + NS * np.arange(count)
    highs = np.full(count, 50.4)
    highs[:len(duties)] = duties
    ck = pulses(rises, rises + highs / 100 * NS)
    grid = np.arange(0.0, (count + 1) * NS + late, 2 * PS)
    return table(grid, ck=ck), rises


@pytest.mark.parametrize("duties, settled_index", [
    ([63.0, 59.0, 55.0, 52.0, 51.2, 50.6], 4),   # from above, 51.2 is 0.8 off
    ([38.0, 42.0, 46.0, 49.0, 49.6, 50.2], 4),   # from below, 49.0 is 1.4 off
    ([50.4, 50.4, 51.5, 50.4], 3),               # one late period 1.1 off
    ([], 0),                                     # settled from its first period
])
def test_ck_settled_known_start(duties, settled_index):
    ck, rises = ck_table(duties)
    settled, final = lane.ck_settled(ck["time"], ck["ck"], VDD, 30 * NS, 39 * NS)
    assert final == pytest.approx(50.4, abs=0.01)
    assert settled == pytest.approx(rises[settled_index], abs=0.1 * PS)


@pytest.mark.parametrize("duties", [
    [50.4, 50.4, 60.0] + [50.4] * 5 + [51.6],    # large early, small late
    [50.4, 50.4, 51.6] + [50.4] * 5 + [60.0],    # small early, large late
])
def test_ck_settled_takes_the_last_period_outside(duties):
    ck, rises = ck_table(duties)
    settled, _ = lane.ck_settled(ck["time"], ck["ck"], VDD, 30 * NS, 39 * NS)
    assert settled == pytest.approx(rises[9], abs=0.1 * PS)


def test_ck_settled_clock_starting_late():
    # flat until the clock starts, which is the settling time
    ck, rises = ck_table([], late=12.5 * NS, count=30)
    settled, _ = lane.ck_settled(ck["time"], ck["ck"], VDD, 30 * NS, 40 * NS)
    assert settled == pytest.approx(12.8 * NS, abs=0.1 * PS)


def test_ck_settled_rejects():
    # still moving in the final window
    moving, _ = ck_table([60.0] * 32)
    with pytest.raises(lane.LaneError):
        lane.ck_settled(moving["time"], moving["ck"], VDD, 30 * NS, 39 * NS)
    ck, _ = ck_table([60.0, 55.0])
    with pytest.raises(ValueError):
        lane.ck_settled(ck["time"], np.zeros_like(ck["time"]), VDD, 30 * NS, 39 * NS)
    garbled = ck["ck"].copy()
    garbled[100] = np.nan
    with pytest.raises(ValueError):
        lane.ck_settled(ck["time"], garbled, VDD, 30 * NS, 39 * NS)
    missing = ck_table([60.0])[0]
    del missing["ck"]
    with pytest.raises(ValueError):
        lane.ck_settled(missing["time"], missing["ck"], VDD, 30 * NS, 39 * NS)


@pytest.mark.parametrize("settled_ns, expected_ns", [
    (18.3, 24.75),    # six periods to 24.3 ns, then the next mid-period point
    (18.75, 24.75),   # exactly on a mid-period point
    (18.8, 25.75),
])
def test_reset_release_mid_period(settled_ns, expected_ns):
    rises = 35.25 * NS + NS * np.arange(4)
    assert lane.SETTLED_PERIODS + lane.RELEASE_MARGIN == 6
    release = lane.reset_release(settled_ns * NS, rises)
    assert release == pytest.approx(expected_ns * NS, abs=0.01 * PS)


def test_reset_release_rejects():
    with pytest.raises(lane.LaneError):
        lane.reset_release(20 * NS, [])
    with pytest.raises(lane.LaneError):
        lane.reset_release(float("nan"), [35.25 * NS])
    with pytest.raises(lane.LaneError):
        lane.reset_release(20 * NS, [35.25 * NS, float("nan")])


def test_periods_after_settling():
    assert lane.periods_after_settling(20.0 * NS, 24.75 * NS) == pytest.approx(4.75)
    assert lane.periods_after_settling(20.75 * NS, 24.75 * NS) == pytest.approx(4.0)
    for settled, release in ((21.0 * NS, 24.75 * NS), (24.75 * NS, 20.0 * NS),
                             (float("nan"), 24.75 * NS)):
        with pytest.raises(lane.LaneError):
            lane.periods_after_settling(settled, release)


# ------------------------------------------------------------------------------
# lane: start values of the clock lane and the trip node
# ------------------------------------------------------------------------------

def test_clock_word_ic_loads_every_latch():
    lines = lane.clock_word_ic("xlane.xcore.xtx_clock", VDD).splitlines()
    assert len(lines) == 2 and all(line.startswith(".ic ") for line in lines)
    even, odd = (line.split()[1:] for line in lines)
    assert len(even) == 17 and len(odd) == 18
    assert all(item.endswith(f")={VDD:.4f}") for item in even)
    assert all(item.endswith(")=0.0000") for item in odd)
    assert "v(xlane.xcore.xtx_clock.xser.xe1.xbr.x)=1.8000" in even
    assert "v(xlane.xcore.xtx_clock.xmux.xor.x)=0.0000" in odd
    assert len(set(even + odd)) == 35


def test_window_mean_weights_time_not_samples():
    # 0.2 V for 9 ns on ten samples, then 1.0 V for 1 ns on a thousand
    time = np.concatenate([np.linspace(0, 9 * NS, 10), np.linspace(9.001 * NS, 10 * NS, 1000)])
    values = np.where(time < 9 * NS + PS / 2, 0.2, 1.0)
    assert lane.window_mean(time, values, 0.0, 10 * NS) == pytest.approx(0.28, abs=1e-3)
    assert lane.window_mean(time, values, 4 * NS, 9 * NS) == pytest.approx(0.2, abs=1e-6)


def test_window_mean_rejects():
    time = np.linspace(0, 10 * NS, 11)
    with pytest.raises(lane.LaneError):
        lane.window_mean(time, np.ones(10), 0.0, 5 * NS)
    with pytest.raises(lane.LaneError):
        lane.window_mean(time, np.ones(11), 5 * NS, 12 * NS)
    with pytest.raises(lane.LaneError):
        lane.window_mean(time, np.ones(11), 5 * NS, 5 * NS)
    garbled = np.ones(11)
    garbled[3] = np.nan
    with pytest.raises(lane.LaneError):
        lane.window_mean(time, garbled, 0.0, 5 * NS)


def test_trip_at_code():
    # 0.80 V at code 56 and 0.84 V at code 72: 2.5 mV a code
    assert lane.trip_at_code([0.80, 0.84], 64, VDD) == pytest.approx(0.82)
    assert lane.trip_at_code([0.80, 0.84], 40, VDD) == pytest.approx(0.76)
    assert lane.trip_at_code([0.84, 0.80], 64, VDD) == pytest.approx(0.82)
    assert lane.trip_at_code([0.84, 0.80], 80, VDD) == pytest.approx(0.78)


@pytest.mark.parametrize("levels, code", [([0.8], 64), ([0.8, float("nan")], 64),
                                          ([0.8, 0.84, 0.9], 64), ([0.1, 1.7], 127),
                                          ([0.1, 1.7], 0)])
def test_trip_at_code_rejects(levels, code):
    with pytest.raises(lane.LaneError):
        lane.trip_at_code(levels, code, VDD)
