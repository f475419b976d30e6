# ==============================================================================
# test_clock_bench.py  Known-answer tests of the clock path bench
# ==============================================================================

import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from blocks import clock as blocks_clock
from blocks import deck as blocks_deck
from waveforms import measure

from bench_signals import PS, NS, VDD, load, pulses, table, corner_grid

clock = load("clock_path")


def clock_wave(first_rise, count, duties, period=NS):
    """Rises every period from first_rise; duties in % per period, or one for all."""
    duties = np.broadcast_to(np.asarray(duties, dtype=float), (count,))
    rises = first_rise + period * np.arange(count)
    return pulses(rises, rises + duties / 100 * period)


def pad_wave(corners, vdd=VDD):
    times, levels = zip(*corners)
    return np.array(times), np.array(levels) * vdd


# ------------------------------------------------------------------------------
# Pad source
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("duty", [0.42, 0.5, 0.58])
def test_pad_corners_duty_and_marker(duty):
    wave = pad_wave(blocks_clock.pad_corners(duty, 20 * NS, mark_at=10 * NS))
    t = corner_grid(wave, stop=20 * NS)
    v = np.interp(t, *wave)
    starts, duties = measure.period_duties(t, v, VDD / 2)
    periods = np.diff(measure.crossings(t, v, VDD / 2, "rise"))
    assert duties == pytest.approx(100 * duty, abs=1e-6)
    long = np.flatnonzero(periods > NS + 1 * PS)
    assert long.size == 1
    assert starts[long[0]] == pytest.approx(10 * NS + blocks_clock.EDGE / 2, abs=0.01 * PS)
    assert periods[long[0]] == pytest.approx(NS + blocks_clock.MARK, abs=0.01 * PS)


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

def startup_table(ck_duties, ck_first=6.3 * NS, pad_first=0.2 * NS):
    pad = clock_wave(pad_first, 40, 50.0)
    ck = clock_wave(ck_first, len(ck_duties), ck_duties)
    return table(corner_grid(pad, ck, stop=42 * NS), pad=pad, ck=ck)


def test_startup_settles_at_known_period():
    # 30 %, then 47 %, then 50 %: periods from 6.3 + 5 ns lie within 1 point of 50
    duties = [30.0] * 3 + [47.0] * 2 + [50.5, 49.6, 50.0] + [50.0] * 16
    data = startup_table(duties)
    # the pad's first edge is centred on 0.2 ns
    startup, final = clock.startup_time(data["time"], data["pad"], data["ck"], VDD / 2)
    assert startup == pytest.approx(11.3 * NS - 0.2 * NS, abs=0.01 * PS)
    assert final == pytest.approx(50.0, abs=1e-6)


def test_startup_waits_for_a_late_excursion():
    # one period at 52 % after the clock looked settled moves the start past it
    duties = [50.0] * 6 + [52.0] + [50.0] * 12
    data = startup_table(duties)
    startup, _ = clock.startup_time(data["time"], data["pad"], data["ck"], VDD / 2)
    assert startup == pytest.approx(6.3 * NS + 7 * NS - 0.2 * NS, abs=0.01 * PS)


def test_startup_final_duty_ends_at_t_stop():
    # the record after 20 ns (a later disturbance) is left out
    duties = [40.0] * 4 + [50.0] * 10 + [60.0] * 10
    data = startup_table(duties)
    startup, final = clock.startup_time(data["time"], data["pad"], data["ck"], VDD / 2,
                                        20.3 * NS)
    assert final == pytest.approx(50.0, abs=1e-6)
    assert startup == pytest.approx(10.3 * NS - 0.2 * NS, abs=0.01 * PS)


def test_startup_rejects():
    settled = startup_table([40.0] * 4 + [50.0] * 10)
    with pytest.raises(ValueError):
        # still moving in the final periods
        data = startup_table([40.0 + k for k in range(14)])
        clock.startup_time(data["time"], data["pad"], data["ck"], VDD / 2)
    with pytest.raises(ValueError):
        # too few periods for a final duty
        data = startup_table([50.0] * 5)
        clock.startup_time(data["time"], data["pad"], data["ck"], VDD / 2)
    with pytest.raises(ValueError):
        flat = np.zeros_like(settled["time"])
        clock.startup_time(settled["time"], flat, settled["ck"], VDD / 2)
    missing = startup_table([50.0] * 10)
    del missing["ck"]
    with pytest.raises(ValueError):
        clock.startup_time(missing["time"], missing["pad"], missing["ck"], VDD / 2)
    with pytest.raises(ValueError):
        garbled = np.array(settled["ck"])
        garbled[len(garbled) // 2] = np.nan
        clock.startup_time(settled["time"], settled["pad"], garbled, VDD / 2)


def test_records_fall_back_once():
    tried = []

    def short_fails(record):
        tried.append(record)
        if record < clock.RECORDS[-1]:
            raise clock.NotSettled("still moving")
        return record

    assert clock.with_records(short_fails) == clock.RECORDS[-1]
    assert tried == clock.RECORDS


def test_records_raise_when_the_longest_falls_short():
    tried = []

    def never(record):
        tried.append(record)
        raise clock.NotSettled("still moving")

    with pytest.raises(clock.NotSettled):
        clock.with_records(never)
    assert tried == clock.RECORDS

    def broken(record):
        tried.append(record)
        raise ValueError("garbled")

    tried.clear()
    with pytest.raises(ValueError):
        clock.with_records(broken)
    assert tried == clock.RECORDS[:1]


def test_startup_without_ck_asks_for_a_longer_record():
    data = startup_table([50.0] * 10, ck_first=50 * NS)
    with pytest.raises(clock.NotSettled):
        clock.startup_time(data["time"], data["pad"], data["ck"], VDD / 2)


def test_startup_rejects_one_ck_rise():
    pad = pulses([0.5 * NS, 1.5 * NS], [1.0 * NS, 2.0 * NS])
    ck = pulses([1 * NS], [1.5 * NS])
    t = corner_grid(pad, ck, stop=3 * NS)
    with pytest.raises(clock.NotSettled):
        clock.startup_time(t, np.interp(t, *pad), np.interp(t, *ck), VDD / 2)


# ------------------------------------------------------------------------------
# Insertion through the marked period
# ------------------------------------------------------------------------------

def marked_table(delay, duty=0.5, mark_at=20 * NS, stop=40 * NS, ck_duty=None):
    pad = pad_wave(blocks_clock.pad_corners(duty, stop, mark_at))
    ck_times = pad[0] + delay
    ck = (np.concatenate([[0.0], ck_times]), np.concatenate([[0.0], pad[1]]))
    if ck_duty is not None:
        ck = ck_duty
    return table(corner_grid(pad, ck, stop=stop), pad=pad, ck=ck)


def matched(data, mark_at=20 * NS, regular_from=14 * NS):
    return blocks_clock.matched_edges(data["time"], data["pad"], data["ck"], VDD / 2, mark_at,
                               regular_from)


@pytest.mark.parametrize("delay", [7.3 * NS, 7.8 * NS, 4.05 * NS, 0.4 * NS])
def test_insertion_beyond_a_period(delay):
    # a delay taken mod 1 ns would read 0.3, 0.8 or 0.05 ns
    data = marked_table(delay)
    pad, ck = matched(data)
    assert blocks_clock.insertion_delay(pad, ck, 15 * NS + delay, 19 * NS + delay) == pytest.approx(
        delay, abs=0.01 * PS)
    assert blocks_clock.insertion_delay(pad, ck, 30 * NS, 38 * NS) == pytest.approx(delay, abs=0.01 * PS)


def test_insertion_pairs_reach_back_from_the_marker():
    data = marked_table(5.2 * NS, duty=0.42)
    pad, ck = matched(data)
    assert pad.size == ck.size
    assert np.all(ck - pad == pytest.approx(5.2 * NS, abs=0.01 * PS))
    # pairs run from the start of the record, and the marked period is among them
    assert pad[0] == pytest.approx(blocks_clock.EDGE / 2, abs=0.01 * PS)
    marked = np.flatnonzero(np.diff(pad) > NS + blocks_clock.MARK / 2)
    assert pad[marked[0]] == pytest.approx(20 * NS + blocks_clock.EDGE / 2, abs=0.01 * PS)


def test_insertion_window_is_on_the_ck_edge():
    # pad edges at 10.02 + k ns reach ck 5.2 ns later; only 15 to 17.5 ns of ck counts
    ramp = 5.2 * NS + 1 * PS * np.arange(60)
    data = marked_table(5.2 * NS)
    pad, ck = matched(data)
    ck = pad + ramp[:pad.size]
    inside = (ck >= 15 * NS) & (ck <= 17.5 * NS)
    expected = np.mean(ck[inside] - pad[inside])
    assert np.count_nonzero(inside) == 3
    assert blocks_clock.insertion_delay(pad, ck, 15 * NS, 17.5 * NS) == pytest.approx(expected, abs=1e-18)


def test_segment_delays_add_up_in_path_order():
    arrivals = [0.3 * NS, 2.1 * NS, 2.35 * NS, 4.0 * NS, 4.2 * NS]
    pad = pad_wave(blocks_clock.pad_corners(0.5, 40 * NS, 20 * NS))
    nodes = [(np.concatenate([[0.0], pad[0] + delay]), np.concatenate([[0.0], pad[1]]))
             for delay in arrivals]
    grid = corner_grid(pad, *nodes, stop=40 * NS)
    waves = [np.interp(grid, *pad)] + [np.interp(grid, *node) for node in nodes]
    stages = clock.segment_delays(grid, waves, VDD / 2, 20 * NS, 10 * NS, 12 * NS, 15 * NS)
    assert stages == pytest.approx([0.3 * NS, 1.8 * NS, 0.25 * NS, 1.65 * NS, 0.2 * NS],
                                   abs=0.01 * PS)
    assert sum(stages) == pytest.approx(4.2 * NS, abs=0.01 * PS)

    # a node whose edges are lost before the marker
    waves[3] = np.zeros_like(grid)
    with pytest.raises(ValueError):
        clock.segment_delays(grid, waves, VDD / 2, 20 * NS, 10 * NS, 12 * NS, 15 * NS)


@pytest.mark.parametrize("nominal, lowered, expected", [
    (4000 * PS, 4090 * PS, 90.0), (4090 * PS, 4000 * PS, -90.0)])
def test_sensitivity_sign(nominal, lowered, expected):
    assert clock.sensitivity_ps_per_pct(nominal, lowered) == pytest.approx(expected)


def test_insertion_rejects():
    # no marker on ck
    plain = clock_wave(0.2 * NS + 6 * NS, 30, 50.0)
    data = marked_table(6 * NS, ck_duty=plain)
    with pytest.raises(ValueError):
        matched(data)
    # marker looked for after the record
    data = marked_table(6 * NS)
    with pytest.raises(ValueError):
        matched(data, mark_at=39 * NS)
    # window with no edges
    pad, ck = matched(data)
    with pytest.raises(ValueError):
        blocks_clock.insertion_delay(pad, ck, 50 * NS, 60 * NS)
    # a ck edge ahead of its pad edge
    with pytest.raises(ValueError):
        blocks_clock.insertion_delay(ck, pad, 23 * NS, 27 * NS)


def test_matched_edges_rejects_a_lost_edge():
    # ck misses one pulse at 18 ns, between the window and the marker
    pad = pad_wave(blocks_clock.pad_corners(0.5, 40 * NS, 20 * NS))
    rises = np.concatenate([np.arange(0.0, 21.0), 21.0 + blocks_clock.MARK / NS + np.arange(0.0, 18.0)])
    rises = rises[rises != 12.0] * NS + 6 * NS + blocks_clock.EDGE / 2
    ck = pulses(rises, rises + 0.5 * NS)
    data = table(corner_grid(pad, ck, stop=40 * NS), pad=pad, ck=ck)
    with pytest.raises(ValueError):
        matched(data, regular_from=10 * NS)
    pad_rises, ck_rises = matched(data, regular_from=19 * NS)
    assert blocks_clock.insertion_delay(pad_rises, ck_rises, 25 * NS, 30 * NS) == pytest.approx(
        6 * NS, abs=0.01 * PS)


def test_matched_edges_rejects_a_lost_edge_after_the_marker():
    pad = pad_wave(blocks_clock.pad_corners(0.5, 40 * NS, 20 * NS))
    rises = np.concatenate([np.arange(0.0, 21.0), 21.0 + blocks_clock.MARK / NS + np.arange(0.0, 18.0)])
    rises = rises[rises != 21.0 + blocks_clock.MARK / NS + 5.0] * NS + 6 * NS + blocks_clock.EDGE / 2
    ck = pulses(rises, rises + 0.5 * NS)
    data = table(corner_grid(pad, ck, stop=40 * NS), pad=pad, ck=ck)
    with pytest.raises(ValueError):
        matched(data, regular_from=19 * NS)


def test_marked_period_index():
    rises = NS * np.arange(20.0)
    rises[9:] += blocks_clock.MARK
    assert blocks_clock.marked_period(rises, 2 * NS) == 8
    assert blocks_clock.marked_period(rises, 8 * NS) == 8
    with pytest.raises(ValueError):
        blocks_clock.marked_period(rises, 9 * NS)


def test_marked_period_rejects_two_marks():
    rises = NS * np.arange(20.0)
    rises[8:] += blocks_clock.MARK
    rises[14:] += blocks_clock.MARK
    with pytest.raises(ValueError):
        blocks_clock.marked_period(rises, 2 * NS)


# ------------------------------------------------------------------------------
# Spine edges
# ------------------------------------------------------------------------------

def ramp_wave(rises, falls, rise_time, fall_time):
    """0 V to VDD linear edges of the full rise_time and fall_time from each instant."""
    times, levels = [0.0], [0.0]
    for rise, fall in zip(rises, falls):
        times += [rise, rise + rise_time, fall, fall + fall_time]
        levels += [0.0, VDD, VDD, 0.0]
    return np.array(times), np.array(levels)


@pytest.mark.parametrize("rise_time, fall_time", [(100 * PS, 50 * PS), (50 * PS, 100 * PS)])
def test_spine_edges_of_known_ramps(rise_time, fall_time):
    rises = NS * np.arange(1, 8)
    wave = ramp_wave(rises, rises + 0.5 * NS, rise_time, fall_time)
    t = corner_grid(wave, stop=9 * NS)
    rise, fall, worst = clock.spine_edges(t, np.interp(t, *wave), VDD, 0.5 * NS, 8.5 * NS)
    # 20 to 80 % of a full linear edge is 60 % of it
    assert rise == pytest.approx(0.6 * rise_time, abs=0.01 * PS)
    assert fall == pytest.approx(0.6 * fall_time, abs=0.01 * PS)
    assert worst == pytest.approx(0.6 * max(rise_time, fall_time), abs=0.01 * PS)


@pytest.mark.parametrize("slow", [1, 5])
def test_edge_time_takes_the_slowest_edge(slow):
    rises = NS * np.arange(1, 8)
    wave = ramp_wave(rises, rises + 0.5 * NS, 50 * PS, 50 * PS)
    times, levels = wave
    times = times.copy()
    # stretch one rise to 150 ps, first or late in the window
    index = 1 + 4 * (slow - 1) + 1
    times[index] = times[index - 1] + 150 * PS
    t = corner_grid((times, levels), stop=9 * NS)
    v = np.interp(t, times, levels)
    got = clock.edge_time(t, v, 0.2 * VDD, 0.8 * VDD, "rise", 0.5 * NS, 8.5 * NS)
    assert got == pytest.approx(90 * PS, abs=0.01 * PS)


def test_edge_time_rejects():
    rises = NS * np.arange(1, 8)
    wave = ramp_wave(rises, rises + 0.5 * NS, 50 * PS, 50 * PS)
    t = corner_grid(wave, stop=9 * NS)
    v = np.interp(t, *wave)
    with pytest.raises(ValueError):
        clock.edge_time(t, v, 0.2 * VDD, 0.8 * VDD, "both", 0.5 * NS, 8.5 * NS)
    with pytest.raises(ValueError):
        clock.edge_time(t, v, 0.2 * VDD, 0.8 * VDD, "rise", 20 * NS, 30 * NS)
    with pytest.raises(ValueError):
        clock.edge_time(t, np.full_like(v, 0.5), 0.2 * VDD, 0.8 * VDD, "fall", 0.5 * NS,
                        8.5 * NS)
    # a runt that turns back below 20 % before reaching 80 %
    runt_t = np.array([0.0, 1 * NS, 1.05 * NS, 1.1 * NS, 2 * NS, 2.05 * NS, 2.5 * NS,
                       2.55 * NS, 3 * NS, 3.05 * NS, 4 * NS])
    runt_v = np.array([0.0, 0.0, 0.9, 0.0, 0.0, VDD, VDD, 0.0, 0.0, VDD, VDD])
    with pytest.raises(ValueError):
        clock.edge_time(runt_t, runt_v, 0.2 * VDD, 0.8 * VDD, "rise", 0.5 * NS, 3.5 * NS)


# ------------------------------------------------------------------------------
# DCC code
# ------------------------------------------------------------------------------

def test_code_for_half_duty():
    # 48.3 % at 56 and 51.9 % at 72 give 0.225 %/code: 50 % at 63.56
    assert clock.code_for_half_duty([56, 72], [48.3, 51.9]) == 64
    assert clock.code_for_half_duty([56, 72], [50.0, 54.0]) == 56
    assert clock.code_for_half_duty([56, 72], [46.0, 50.0]) == 72
    assert clock.code_for_half_duty([56, 72], [30.0, 31.0]) == 127
    assert clock.code_for_half_duty([56, 72], [60.0, 61.0]) == 0


@pytest.mark.parametrize("duties", [[51.9, 48.3], [50.0, 50.0], [48.3],
                                    [48.3, float("nan")]])
def test_code_for_half_duty_rejects(duties):
    with pytest.raises(ValueError):
        clock.code_for_half_duty([56, 72], duties)


# ------------------------------------------------------------------------------
# Deck of the whole path
# ------------------------------------------------------------------------------

def subckt_ports(path, name):
    """Ports of a subcircuit, continuation lines joined."""
    lines = path.read_text().splitlines()
    start = next(index for index, line in enumerate(lines)
                 if line.split()[:2] == [".subckt", name])
    words = lines[start].split()[2:]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        words += line[1:].split()
    return words


def path_env(tmp_path):
    return blocks_deck.Environment(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path,
                                   VDD, "tt", 27.0, 50.0)


def instance_line(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"{name} "))


def test_path_deck_fits_the_clock_path_ports(tmp_path):
    text, _ = blocks_clock.path_deck(path_env(tmp_path), "ports", 50.0, [(0.0, 64)], 5 * NS)
    instance = instance_line(text, "xclock")
    ports = subckt_ports(blocks_clock.CLOCK_PATH, "clock_path")
    connected = instance.split()[1:-1]
    assert instance.split()[-1] == "clock_path"
    assert len(connected) == len(ports)
    # the lane line takes six bits, the receiver and common line seven
    assert [port for port in ports if port.startswith("lane")] == [f"lane{bit}" for bit in
                                                                   range(5, -1, -1)]
    assert [port for port in ports if port.startswith("common")] == [f"common{bit}" for bit in
                                                                     range(6, -1, -1)]
    # every port by its own name but the path supply and ground
    assert connected[:-2] == ports[:-2]


@pytest.mark.parametrize("name, cell, codes, trim", [("xsecond", "second_lane", "lane", "second_trim"),
                                                     ("xtrack", "track_copy", "track", "track_trim")])
def test_path_deck_builds_a_tap_whole_only_when_asked(tmp_path, name, cell, codes, trim):
    env = path_env(tmp_path)
    whole, vectors = blocks_clock.path_deck(env, "whole", 50.0, [(0.0, 64)], 5 * NS,
                                            second_lane=True, track=True)
    instance = instance_line(whole, name).split()
    ports = subckt_ports(blocks_clock.CLOCK_PATH, cell)
    assert instance[-1] == cell
    assert len(instance) - 2 == len(ports)
    assert instance[2:8] == [f"{codes}{bit}" for bit in range(5, -1, -1)]
    assert ports[7:11] == [f"trim{bit}" for bit in range(3, -1, -1)]
    assert instance[8:12] == [f"{trim}{bit}" for bit in range(3, -1, -1)]
    assert "v(track_ck)" in vectors

    # otherwise the tap carries the line's first stage, and the path comes first
    lean, vectors = blocks_clock.path_deck(env, "lean", 50.0, [(0.0, 64)], 5 * NS)
    assert instance_line(lean, name).split()[-1] == "deskew_line_input"
    assert instance_line(lean, name).split()[1] == instance[1]
    lines = lean.splitlines()
    assert lines.index(instance_line(lean, "xclock")) < lines.index(instance_line(lean, name))
    assert "v(track_ck)" not in vectors


def held_code(text, prefix):
    levels = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith(f"v{prefix}") and words[0][len(prefix) + 1:].isdigit():
            level = float(line.split("pwl(")[1].split()[1].rstrip(")"))
            levels[int(words[0][len(prefix) + 1:])] = level > VDD / 2
    assert sorted(levels) == list(range(blocks_clock.CODE_BITS[prefix]))
    return sum(int(high) << bit for bit, high in levels.items())


@pytest.mark.parametrize("prefix, code", [("lane", 32), ("track", 32), ("common", 64), ("trim", 8),
                                          ("second_trim", 8), ("track_trim", 8)])
def test_path_deck_holds_the_lines_at_mid_code(tmp_path, prefix, code):
    env = blocks_deck.Environment(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path,
                                  VDD, "tt", 27.0, 50.0)
    text, _ = blocks_clock.path_deck(env, "codes", 50.0, [(0.0, 64)], 5 * NS)
    assert held_code(text, prefix) == code


def test_path_deck_sets_the_trim_codes(tmp_path):
    # 3 and 12 are 0011 and 1100, which a reversed bit order would swap
    text, _ = blocks_clock.path_deck(path_env(tmp_path), "trims", 50.0, [(0.0, 64)], 5 * NS,
                                     second_lane=True, trim=3, second_trim=12)
    assert (held_code(text, "trim"), held_code(text, "second_trim")) == (3, 12)
    assert held_code(text, "track_trim") == 8
    with pytest.raises(ValueError):
        blocks_clock.path_deck(path_env(tmp_path), "trims", 50.0, [(0.0, 64)], 5 * NS, trim=16)


# ------------------------------------------------------------------------------
# Duty spread over mismatch samples
# ------------------------------------------------------------------------------

def test_spread_of_known_samples():
    values = [48.0, 50.0, 52.0, 50.0] * 4
    mean, rms, lowest, highest = clock.spread(values)
    assert mean == pytest.approx(50.0)
    # eight samples 2 points off the mean, over 15 degrees of freedom
    assert rms == pytest.approx(np.sqrt(8 * 4.0 / 15))
    assert (lowest, highest) == (48.0, 52.0)
    assert clock.spread(reversed(values)) == (mean, rms, lowest, highest)


def test_spread_rejects():
    with pytest.raises(ValueError, match="samples"):
        clock.spread([50.0] * 15)
    with pytest.raises(ValueError, match="finite"):
        clock.spread([50.0] * 15 + [float("nan")])
    with pytest.raises(ValueError, match="samples"):
        clock.spread([])


def test_logged_value_of_a_log():
    log = "second_lane_offset_pct = 0.412\nsecond_lane_duty_pct = 50.214\ninsertion_ps = 6012.400\n"
    assert clock.logged_value(log) == pytest.approx(50.214)
    assert clock.logged_value("second_lane_offset_pct = 0.412\n") is None
    with pytest.raises(ValueError, match="not a number"):
        clock.logged_value("second_lane_duty_pct = 5O.214\n")
    with pytest.raises(ValueError, match="2 lines"):
        clock.logged_value("second_lane_duty_pct = 50.2\nsecond_lane_duty_pct = 49.8\n")
    with pytest.raises(ValueError, match="finite"):
        clock.logged_value("second_lane_duty_pct = nan\n")


# ------------------------------------------------------------------------------
# DAC code and lost clock of each mismatch sample
# ------------------------------------------------------------------------------

MISMATCH = Path(__file__).resolve().parent / "cases" / "clock_mismatch"
SAMPLE   = "tt_duty_in_pct_50.0_sample_{}"


def mismatch_copy(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(MISMATCH, folder)
    return folder


def test_half_duty_code_is_neither_rounded_nor_clipped():
    assert clock.half_duty_code([40, 88], [46.0, 58.0]) == pytest.approx(56.0)
    assert clock.half_duty_code([40, 88], [62.0, 74.0]) == pytest.approx(-8.0)
    assert clock.half_duty_code([40, 88], [20.0, 26.0]) == pytest.approx(280.0)


def test_trial_code_of_a_log():
    log = "duty_code_40_pct = 46.000\nduty_code_88_pct = 58.000\ndcc_code = 56\n"
    assert clock.trial_code(log) == (pytest.approx(56.0), "")
    # the lines in the other order give the same code
    swapped = "duty_code_88_pct = 58.000\nduty_code_40_pct = 46.000\n"
    assert clock.trial_code(swapped) == (pytest.approx(56.0), "")
    lost = "clock: no clock at ck_second at trial code 88: no whole period in the window\n"
    assert clock.trial_code(lost) == (None, "ck_second at code 88")


@pytest.mark.parametrize("log", [
    "duty_code_40_pct = 58.000\nduty_code_88_pct = 46.000\n",      # duty falls with the code
    "duty_code_40_pct = 46.000\n",                                  # one trial missing
    "duty_code_40_pct = 46.000\nduty_code_40_pct = 46.000\nduty_code_88_pct = 58.000\n",
    "duty_code_40_pct = 46.000\nduty_code_88_pct = 5B.000\n",      # garbled
    "clock: fewer than two whole periods in the window (0)\n",      # not named a lost clock
    "",
])
def test_trial_code_refuses(log):
    with pytest.raises(ValueError):
        clock.trial_code(log)


def test_a_flat_trial_window_is_read_back_as_a_lost_clock():
    t = np.linspace(0, 10 * NS, 1001)
    flat = {"time": t, "ck": np.full(t.size, VDD)}
    with pytest.raises(clock.ClockLost) as lost:
        clock.trial_duty(flat, "ck", VDD / 2, (6 * NS, 10 * NS), 40)
    assert clock.trial_code(f"clock: {lost.value}\n") == (None, "ck at code 40")

    rises, falls = np.arange(0.1, 10, 1.0) * NS, np.arange(0.55, 10, 1.0) * NS
    grid = corner_grid(pulses(rises, falls), stop=10 * NS)
    running = {"time": grid, "ck": np.interp(grid, *pulses(rises, falls))}
    assert clock.trial_duty(running, "ck", VDD / 2, (6 * NS, 10 * NS), 40) == pytest.approx(45.0, abs=0.1)


def test_mismatch_run_of_known_samples():
    results = clock.mismatch_run(MISMATCH, 3)
    assert list(results) == [SAMPLE.format(seed) for seed in (72020001, 72020002, 72020003)]
    first, lost, last = results.values()
    assert first == {"code": pytest.approx(56.0), "lost": "", "value": 50.214, "error": ""}
    assert lost == {"code": None, "lost": "ck at code 40", "value": None, "error": ""}
    assert last == {"code": pytest.approx(34.0), "lost": "", "value": 49.682, "error": ""}


def test_print_spread_skips_a_lost_clock(capsys):
    clock.print_spread(MISMATCH, 3)
    out = capsys.readouterr().out
    assert re.search(rf"^{SAMPLE.format(72020001)}\s+56\.0\s+56\.0\s+71\.0\s+kept$", out, re.MULTILINE)
    assert re.search(rf"^{SAMPLE.format(72020003)}\s+34\.0\s+34\.0\s+93\.0\s+kept$", out, re.MULTILINE)
    assert re.search(rf"^{SAMPLE.format(72020002)}\s+-\s+-\s+-\s+lost at ck at code 40$", out, re.MULTILINE)
    assert "lost_clock_samples = 1\n" in out
    assert "second_lane_duty_mean_pct = 49.948\n" in out
    # two samples 0.266 off their mean, over one degree of freedom
    assert "second_lane_duty_rms_pct = 0.376\n" in out
    assert "second_lane_duty_lowest_pct = 49.682\n" in out


def test_print_spread_fails_on_a_garbled_sample(tmp_path, capsys):
    folder = mismatch_copy(tmp_path)
    shutil.copyfile(MISMATCH.parent / "clock_mismatch_garbled.log",
                    folder / "spec" / "clock" / SAMPLE.format(72020003) / "command.log")
    with pytest.raises(ValueError, match=SAMPLE.format(72020003)):
        clock.print_spread(folder, 3)
    out = capsys.readouterr().out
    assert re.search(rf"^{SAMPLE.format(72020003)}\s+-\s+-\s+-\s+no value: .*not a number$", out, re.MULTILINE)
    assert "second_lane_duty_mean_pct" not in out


def test_print_spread_fails_on_a_sample_that_failed_otherwise(tmp_path, capsys):
    folder = mismatch_copy(tmp_path)
    shutil.copyfile(MISMATCH.parent / "clock_mismatch_failed.log",
                    folder / "spec" / "clock" / SAMPLE.format(72020001) / "command.log")
    with pytest.raises(ValueError, match=SAMPLE.format(72020001)):
        clock.print_spread(folder, 3)
    assert "no second_lane_duty_pct and no lost clock" in capsys.readouterr().out


def test_values_come_from_each_sample_log_not_the_values_table(tmp_path):
    # the sign-off's table drops every sample of a row once one fails, so the
    # case holds none and a table that disagrees with the logs is not read
    folder = mismatch_copy(tmp_path)
    (folder / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "clock_lane_duty_mismatch,tt duty_in_pct=50.0 sample 72020001,47.0,%,schematic\n")
    results = clock.mismatch_run(folder, 3)
    assert [result["value"] for result in results.values()] == [50.214, None, 49.682]


def test_mismatch_run_refuses(tmp_path):
    with pytest.raises(ValueError, match="3 sample folders"):
        clock.mismatch_run(MISMATCH, 16)

    # a lost clock with a value of the unsampled lane
    folder = mismatch_copy(tmp_path / "valued")
    lost = folder / "spec" / "clock" / SAMPLE.format(72020002) / "command.log"
    lost.write_text(lost.read_text() + "second_lane_duty_pct = 50.100\n")
    assert "prints second_lane_duty_pct" in clock.mismatch_run(folder, 3)[SAMPLE.format(72020002)]["error"]

    # a garbled value of the unsampled lane
    folder = mismatch_copy(tmp_path / "garbled")
    kept = folder / "spec" / "clock" / SAMPLE.format(72020003) / "command.log"
    kept.write_text(kept.read_text().replace("49.682", "49.6B2"))
    assert "not a number" in clock.mismatch_run(folder, 3)[SAMPLE.format(72020003)]["error"]

    # a sample folder without its log
    folder = mismatch_copy(tmp_path / "silent")
    (folder / "spec" / "clock" / SAMPLE.format(72020002) / "command.log").unlink()
    assert clock.mismatch_run(folder, 3)[SAMPLE.format(72020002)]["error"] == "no command log"


# ------------------------------------------------------------------------------
# Trim search of the unsampled lane
# ------------------------------------------------------------------------------

LINEAR_TABLE = np.arange(16) * 0.35 - 2.8


@pytest.mark.parametrize("offset, code", [(0.0, 8), (1.4, 4), (-1.4, 12), (5.0, 0), (-5.0, 15),
                                          (0.3, 7), (-0.3, 9)])
def test_trim_search_reaches_the_code_nearest_the_threshold(offset, code):
    assert clock.trim_search(50.0 + offset, LINEAR_TABLE) == code


def test_trim_search_takes_the_code_below_the_threshold():
    for offset in np.linspace(-2.4, 2.4, 49):
        code = clock.trim_search(50.0 + offset, LINEAR_TABLE)
        duties = 50.0 + offset + LINEAR_TABLE
        below = np.flatnonzero(duties <= clock.TRIM_DECIDE)
        assert code == below.max()


def test_trim_table_of_a_locked_corner_reads_the_committed_set():
    table, name = clock.trim_table("tt")
    assert name == "tt" and table.size == 16 and table[8] == 0


def test_trim_table_at_a_crossing_needs_the_process(monkeypatch):
    monkeypatch.delenv("SIGNOFF_PROCESS", raising=False)
    with pytest.raises(clock.BenchError, match="SIGNOFF_PROCESS"):
        clock.trim_table("nocorner")
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")
    table, name = clock.trim_table("nocorner")
    assert name == "ss" and table[0] < -3
