# ==============================================================================
# test_lane_bench.py  Known-answer tests of the lane bench
# ==============================================================================

import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from bench_signals import PS, NS, VDD, load, pulses, levels_wave, table
from waveforms import measure

lane = load("lane")


# ------------------------------------------------------------------------------
# lane: codes from the logic
# ------------------------------------------------------------------------------

TRAINED = {"dcc_code": 60, "common_code": 53, "track_code": 41, "quad_code": 17, "lane_code": 22,
           "codes_per_ui": 38.5, "flags": 0, "status": 0, "duty_ck_pct": 50.1}


def test_trained_codes_hand_over_each_code_to_its_line():
    # every code differs, so a swapped pair of lines shows
    assert lane.trained_codes(TRAINED) == {"dcc": 60, "common": 53, "track": 41, "quad": 17, "lane": 22}
    ends = dict(TRAINED, dcc_code=0, common_code=127, lane_code=63, track_code=32.0, quad_code=56)
    assert lane.trained_codes(ends) == {"dcc": 0, "common": 127, "track": 32, "quad": 56, "lane": 63}


@pytest.mark.parametrize("change", [
    {"flags": 1},                  # dcc_range
    {"flags": 8},                  # lane_fail
    {"dcc_code": 128},
    {"common_code": -1},
    {"common_code": 128},
    {"track_code": 64},            # beyond the 6-bit lines
    {"quad_code": 64},
    {"lane_code": 64},
    {"track_code": 32.5},
    {"lane_code": float("nan")},
    {"lane_code": [66]},
    {"dcc_code": True},
])
def test_trained_codes_rejects(change):
    with pytest.raises(lane.LaneError):
        lane.trained_codes(dict(TRAINED, **change))


@pytest.mark.parametrize("key", ["dcc_code", "common_code", "track_code", "quad_code", "lane_code", "flags"])
def test_trained_codes_missing(key):
    figures = dict(TRAINED)
    del figures[key]
    with pytest.raises(lane.LaneError):
        lane.trained_codes(figures)


DECK_ENV = SimpleNamespace(vdd=VDD, netlist=Path("cells.spice"), header=Path("header.spice"),
                           folder=Path("."))


def deck_codes(text):
    """Code of each line read back from the bit sources of a deck."""
    codes = {}
    for prefix in lane.CODE_NAMES:
        code = 0
        for bit in range(lane.CODE_BITS[prefix] - 1, -1, -1):
            level = re.search(rf"^v{prefix}{bit} \S+ 0 pwl\(0\.00000e\+00 (\S+)\)$", text,
                              re.MULTILINE)
            code = 2 * code + (float(level.group(1)) > VDD / 2)
        codes[prefix] = code
    return codes


def lane_text(codes):
    words = [[0, 1] * 4] * 30
    return lane.lane_deck(DECK_ENV, "lane", lane.fixed_codes(codes), 0.83, 98e-9, ["v(ck)"],
                          "prbs.dat", words, [0, 1] * 200, 17.5e-9)


def test_trained_codes_reach_the_deck():
    codes = lane.trained_codes(TRAINED)
    text = lane_text(codes)
    # the lane's trim sits at its middle code
    assert deck_codes(text) == dict(codes, trim=8)
    # 60 is 0111100, so a reversed bit order would read 30; 41 is 101001 on
    # the 6-bit track line, which reversed would read 37
    assert deck_codes(text)["dcc"] == 60
    assert deck_codes(text)["track"] == 41
    assert deck_codes(text)["quad"] == 17
    assert not re.search(r"^v(lane|track|quad)6 ", text, re.MULTILINE)


def test_deck_starts_the_receiver_at_default_tolerance():
    text = lane_text(lane.trained_codes(TRAINED))
    receiver = r"xlane\.xcore\.xclock\.xreceiver"
    assert re.findall(rf"^\.ic v\({receiver}\.trip\)=(\S+) v\({receiver}\.shaped\)=(\S+)$",
                      text, re.MULTILINE) == [("0.8300", "0.9000")]

    # the first stage starts high, as the idle pad leaves it
    assert re.findall(rf"^\.ic v\({receiver}\.first\)=(\S+)$", text,
                      re.MULTILINE) == ["1.8000"]
    assert "reltol" not in text


# ------------------------------------------------------------------------------
# lane: model eye against the transistor eye
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("model_ui, transistor_ui, expected", [
    (0.80, 1.00, 20.0),           # taken on the transistor width, not the model's 25 %
    (1.00, 0.80, 25.0),
    (0.90, 0.9675, 6.9767),
    (0.9675, 0.9675, 0.0),
    (0.0, 0.5, 100.0),
])
def test_eye_width_error_pct(model_ui, transistor_ui, expected):
    assert lane.eye_width_error_pct(model_ui, transistor_ui) == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("model_ui, transistor_ui", [
    (0.9, 0.0), (0.9, -0.5), (-0.1, 0.9), (float("nan"), 0.9), (0.9, float("inf")),
    (None, 0.9), ("0.9", 0.9),
])
def test_eye_width_error_pct_rejects(model_ui, transistor_ui):
    with pytest.raises(lane.LaneError):
        lane.eye_width_error_pct(model_ui, transistor_ui)


def test_worst_of_a_figure():
    assert lane.worst(12, "bits") == 12
    assert lane.worst([3, 40, 7], "bits") == 40
    assert lane.worst([40, 3], "bits") == lane.worst([3, 40], "bits") == 40
    with pytest.raises(lane.LaneError):
        lane.worst([], "bits")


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


@pytest.mark.parametrize("settled_ns, centre_ps, expected_ns", [
    (10.2, 111.0, 20.361),   # ten periods to 20.2 ns, then the next crossing
    (10.2, 611.0, 20.361),   # the centre counted from the bit clock edge before
    (10.2, 140.0, 20.39),    # a crossing exactly ten periods on
    (10.2, 141.0, 20.391),
    (6.7, 40.7, 16.7907),
    (13.27, 212.1, 23.4621),
])
def test_reset_release_on_a_data_crossing(settled_ns, centre_ps, expected_ns):
    assert lane.SETTLED_PERIODS + lane.RELEASE_MARGIN == 10
    release = lane.reset_release(settled_ns * NS, centre_ps)
    assert release == pytest.approx(expected_ns * NS, abs=0.01 * PS)

    # a quarter period from every slicer clock edge on the eye centres
    centres = centre_ps * PS + 0.5 * NS * np.arange(60)
    assert np.min(np.abs(centres - release)) == pytest.approx(0.25 * NS, abs=0.01 * PS)


@pytest.mark.parametrize("settled, centre_ps", [
    (float("nan"), 111.0), (10 * NS, float("inf")), (None, 111.0), (10 * NS, "111"),
    (True, 111.0),
])
def test_reset_release_rejects(settled, centre_ps):
    with pytest.raises(lane.LaneError):
        lane.reset_release(settled, centre_ps)


def test_release_clearance():
    rises = 5.1 * NS + NS * np.arange(30)
    assert lane.release_clearance(17.35 * NS, rises) == pytest.approx(0.25)
    assert lane.release_clearance(17.6 * NS, rises) == pytest.approx(0.5)
    assert lane.release_clearance(17.25 * NS, rises) == pytest.approx(0.15)


@pytest.mark.parametrize("release_ns, rises", [
    (17.2, 5.1 * NS + NS * np.arange(30)),           # 0.1 period after a rising edge
    (17.0, 5.1 * NS + NS * np.arange(30)),           # 0.1 period before one
    (17.1, 5.1 * NS + NS * np.arange(30)),
    (40.0, 5.1 * NS + NS * np.arange(30)),           # past the last edge
    (4.0, 5.1 * NS + NS * np.arange(30)),            # before the first
    (17.35, np.array([])),
    (17.35, np.array([16.1 * NS, float("nan"), 18.1 * NS])),
])
def test_release_clearance_rejects(release_ns, rises):
    with pytest.raises(lane.LaneError):
        lane.release_clearance(release_ns * NS, rises)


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


def test_trip_at_code():
    # 0.80 V at code 40 and 0.88 V at code 88: 1.667 mV a code
    assert lane.trip_at_code([40, 88], [0.80, 0.88], 64, VDD) == pytest.approx(0.84)
    assert lane.trip_at_code([40, 88], [0.80, 0.88], 52, VDD) == pytest.approx(0.82)
    assert lane.trip_at_code([88, 40], [0.88, 0.80], 52, VDD) == pytest.approx(0.82)
    assert lane.trip_at_code([40, 88], [0.88, 0.80], 52, VDD) == pytest.approx(0.86)
    assert lane.trip_at_code([40, 88], [0.80, 0.88], 100, VDD) == pytest.approx(0.90)


@pytest.mark.parametrize("codes, levels, code", [
    ([40, 88], [0.8], 64), ([40], [0.8, 0.88], 64), ([40, 88], [0.8, float("nan")], 64),
    ([40, 88, 100], [0.8, 0.84, 0.9], 64), ([40, 40], [0.8, 0.88], 64),
    ([40, 88], [0.1, 1.7], 127), ([40, 88], [0.1, 1.7], 0)])
def test_trip_at_code_rejects(codes, levels, code):
    with pytest.raises(lane.LaneError):
        lane.trip_at_code(codes, levels, code, VDD)


# ------------------------------------------------------------------------------
# lane: carry window
# ------------------------------------------------------------------------------

# Common line 20 ps a code from 1000 ps, lane line 10 ps a code from 500 ps
LINES = SimpleNamespace(common_codes=(0, 16, 32, 48, 64, 80, 96, 112, 127),
                        common_delay_ps=tuple(1000 + 20 * code for code in
                                              (0, 16, 32, 48, 64, 80, 96, 112, 127)),
                        deskew_codes=(0, 8, 16, 24, 32, 40, 48, 56, 63),
                        deskew_delay_ps=tuple(500 + 10 * code for code in
                                              (0, 8, 16, 24, 32, 40, 48, 56, 63)),
                        path_delay_ps=6582.0)

# the same with the slopes swapped
SWAPPED = SimpleNamespace(common_codes=LINES.common_codes,
                          common_delay_ps=tuple(1000 + 10 * code for code in LINES.common_codes),
                          deskew_codes=LINES.deskew_codes,
                          deskew_delay_ps=tuple(500 + 20 * code for code in LINES.deskew_codes),
                          path_delay_ps=6582.0)

# a lane line of 1 ps a code, too short to make up most carries
SHORT = SimpleNamespace(**dict(vars(LINES), deskew_delay_ps=tuple(
    500 + code for code in LINES.deskew_codes)))


@pytest.mark.parametrize("corner, common, lane_code, carry, expected", [
    (LINES, 48, 30, 48, 31),      # common(48) alone would give 30, common(47) 32
    (LINES, 53, 30, 48, 41),      # carry below, lane code up
    (LINES, 53, 30, 64, 9),       # carry above, lane code down
    (SWAPPED, 48, 30, 48, 30),
    (SWAPPED, 53, 30, 64, 25),
    (SWAPPED, 53, 30, 48, 33),
    (LINES, 127, 32, 112, 63),    # the top code exactly
    (LINES, 48, 63, 48, None),    # 64 needed
    (LINES, 60, 0, 64, None),     # -7 needed
])
def test_carry_lane_code(corner, common, lane_code, carry, expected):
    assert lane.carry_lane_code(corner, common, lane_code, carry) == expected


@pytest.mark.parametrize("common, lane_code, expected", [
    (48, 30, (48, 31)),
    (53, 30, (48, 41)),
    (60, 32, (48, 57)),           # 64 is nearer but not a carry into bit 4
    (40, 32, (48, 17)),
    (40, 60, (48, 45)),
    (3, 32, (16, 7)),
    (0, 32, (16, 1)),
    (125, 32, (112, 59)),
    (127, 32, (112, 63)),
    (48, 63, (80, 0)),            # off the top at 48 and 16 (tie, the lower first)
    (60, 0, (48, 25)),            # off the bottom at 64
])
def test_carry_point(common, lane_code, expected):
    assert lane.carry_point(LINES, common, lane_code) == expected


def test_carry_point_falls_back_to_multiples_of_8():
    # no carry into bit 4 fits the short lane line; at 40, 530 ps is code 30
    assert lane.carry_point(SHORT, 41, 0) == (40, 30)
    with pytest.raises(lane.LaneError):
        lane.carry_point(SHORT, 44, 32)


def test_carry_point_on_a_parameter_set():
    # at ss, 4270.0 + 1282.0 - 4018.9 ps is 1533.1 ps, which lies within
    # 0.2 ps of code 59
    from model import parameters
    corner = parameters.load(Path(__file__).parent / "cases" / "model_ss.toml")
    assert lane.carry_point(corner, 60, 32) == (48, 59)


@pytest.mark.parametrize("path_ps, common, lane_code, expected_ns", [
    (6582.0, 64, 32, 7.0625),      # the middle codes
    (6582.0, 48, 30, 7.0625),      # 340 ps less
    (6600.0, 80, 40, 7.0625),      # 7000 ps exactly
    (6600.0, 80, 41, 8.0625),      # 7010 ps
    (6600.0, 60, 32, 7.0625),      # 6520 ps
    (4131.0, 64, 32, 6.0625),      # the floor
])
def test_step_spacing(path_ps, common, lane_code, expected_ns):
    corner = SimpleNamespace(**dict(vars(LINES), path_delay_ps=path_ps))
    assert lane.step_spacing(corner, common, lane_code) == pytest.approx(expected_ns * NS,
                                                                         abs=0.01 * PS)


@pytest.mark.parametrize("path_ps", [float("nan"), float("inf"), -500.0])
def test_step_spacing_rejects(path_ps):
    corner = SimpleNamespace(**dict(vars(LINES), path_delay_ps=path_ps))
    with pytest.raises(lane.LaneError):
        lane.step_spacing(corner, 64, 32)


def test_carry_schedule_steps_on_sixteen_phases():
    spacing = lane.step_spacing(LINES, 60, 32)
    schedule = lane.carry_schedule(100 * NS, 120.3 * NS, spacing, 64)
    assert schedule[0] == (100 * NS, 63)
    steps = schedule[1:]
    assert [code for _, code in steps] == [64, 63] * 8
    times = np.array([when for when, _ in steps])
    assert times[0] == pytest.approx(120.3 * NS)
    assert np.diff(times) == pytest.approx(np.full(15, 7.0625 * NS))

    # sixteen phases of ck, a sixteenth of a period apart
    phases = np.sort(np.mod(times - times[0], lane.CK_PERIOD) / lane.CK_PERIOD)
    assert phases == pytest.approx(np.arange(16) / 16, abs=1e-6)


def deck_code_at(text, prefix, when):
    """Code of one line at a time, read back from its bit sources."""
    code = 0
    for bit in range(lane.CODE_BITS[prefix] - 1, -1, -1):
        body = re.search(rf"^v{prefix}{bit} \S+ 0 pwl\((.*)\)$", text, re.MULTILINE).group(1)
        points = np.array(body.split(), dtype=float).reshape(-1, 2)
        code = 2 * code + (np.interp(when, points[:, 0], points[:, 1]) > VDD / 2)
    return int(code)


def test_carry_codes_reach_the_deck():
    codes = lane.carry_codes(lane.trained_codes(TRAINED), 64, 25, 90 * NS, 110 * NS,
                             7.125 * NS)
    words = [[0, 1] * 4] * 70
    text = lane.lane_deck(DECK_ENV, "lane", codes, 0.83, 240e-9, ["v(ck)"], "prbs.dat", words,
                          [0, 1] * 500, 17.5e-9)
    held = {"dcc": 60, "common": 53, "lane": 22, "trim": 8, "track": 41, "quad": 17}
    for when, common, lane_code in [(89 * NS, 53, 22), (109 * NS, 63, 25),
                                    (111 * NS, 64, 25), (118 * NS, 63, 25),
                                    (156 * NS, 64, 25), (170 * NS, 64, 25),
                                    (230 * NS, 63, 25)]:
        expected = dict(held, common=common, lane=lane_code)
        assert {prefix: deck_code_at(text, prefix, when)
                for prefix in lane.CODE_NAMES} == expected, when


CARRY_ORDER = "qo2 qe2 qo3 qe3 qo0 qe0 qo1 qe1"


def test_carry_errors_counts_a_flipped_bit_once():
    # words 10 to 29 are compared; bit 20 lies before them
    streams = demux_streams(CARRY_ORDER.split(), 45, flips=(20, 100))
    assert lane.carry_errors(SENT, streams, CARRY_ORDER, 45, 10) == (1, 160)
    clean = demux_streams(CARRY_ORDER.split(), 45)
    assert lane.carry_errors(SENT, clean, CARRY_ORDER, 45, 10) == (0, 160)
    assert lane.carry_errors(SENT, clean, CARRY_ORDER, 45, 16) == (0, 112)


def test_carry_errors_counts_a_rotation_and_a_slip():
    # a new alignment would find no error in either
    rotated = demux_streams("qo3 qe3 qo0 qe0 qo1 qe1 qo2 qe2".split(), 45)
    assert lane.compare(SENT, rotated)[0] == 0
    errors, compared = lane.carry_errors(SENT, rotated, CARRY_ORDER, 45, 10)
    assert compared == 160 and 40 < errors < 120
    slipped = demux_streams(CARRY_ORDER.split(), 46)
    errors, compared = lane.carry_errors(SENT, slipped, CARRY_ORDER, 45, 10)
    assert compared == 160 and 40 < errors < 120


def test_carry_errors_rejects():
    streams = demux_streams(CARRY_ORDER.split(), 45)

    # 13 words after the skip, and no alignment in the held window
    with pytest.raises(lane.LaneError):
        lane.carry_errors(SENT, streams, CARRY_ORDER, 45, 17)
    with pytest.raises(lane.LaneError):
        lane.carry_errors(SENT, streams, "no alignment", None, 10)
    with pytest.raises(lane.LaneError):
        lane.carry_errors(SENT[:250], streams, CARRY_ORDER, 45, 10)

    missing = dict(streams)
    del missing["qe3"]
    with pytest.raises(KeyError):
        lane.carry_errors(SENT, missing, CARRY_ORDER, 45, 10)
    garbled = dict(streams, qo1=np.where(np.arange(30) == 12, 2, streams["qo1"]))
    with pytest.raises(ValueError):
        lane.carry_errors(SENT, garbled, CARRY_ORDER, 45, 10)
    short = dict(streams, qe0=streams["qe0"][:-1])
    with pytest.raises(ValueError):
        lane.carry_errors(SENT, short, CARRY_ORDER, 45, 10)
