# ==============================================================================
# test_blocks_clock.py  Known-answer tests of the clock path block runs
# ==============================================================================

import re
from pathlib import Path

import numpy as np
import pytest

from blocks import clock, deck

from bench_signals import NS, PS, VDD, pulses, corner_grid


def clock_edges(start, stop, delay=0.0, duty=50.0, period=NS):
    rises = np.arange(start, stop, period) + delay
    return rises, rises + duty / 100 * period


def wave(rises, falls, stop, grid=None):
    corners = pulses(rises, falls)
    grid = corner_grid(corners, stop=stop) if grid is None else grid
    return grid, np.interp(grid, *corners)


# ------------------------------------------------------------------------------
# Line delay through code steps
# ------------------------------------------------------------------------------

def stepped_delays(delays, span=10 * NS):
    """Input clock, and an output delayed by delays[k] within span k."""
    stop = span * len(delays)
    rises, falls = clock_edges(0.25 * NS, stop)
    out_rises = []
    for rise in rises:
        index = min(int(rise // span), len(delays) - 1)
        out_rises.append(rise + delays[index])
    out_rises = np.array(out_rises)
    out_rises = out_rises[out_rises < stop - 0.6 * NS]
    grid = corner_grid(pulses(rises, falls), pulses(out_rises, out_rises + 0.5 * NS), stop=stop)
    t, v_in = wave(rises, falls, stop, grid)
    _, v_out = wave(out_rises, out_rises + 0.5 * NS, stop, grid)
    spans = [(k * span, (k + 1) * span - 0.8 * NS) for k in range(len(delays))]
    return t, v_in, v_out, spans


def test_tracked_delays_follow_steps_past_a_period():
    delays = [2291 * PS, 2454 * PS, 2620 * PS, 2786 * PS]
    t, v_in, v_out, spans = stepped_delays(delays)
    first = clock.first_delay(t, v_in, v_out, VDD / 2)
    assert first == pytest.approx(delays[0], abs=0.5 * PS)
    got = clock.tracked_delays(t, v_in, v_out, VDD / 2, spans, 4 * NS, first)
    assert got == pytest.approx(delays, abs=0.5 * PS)


def test_tracked_delays_fall_and_rise():
    delays = [3600 * PS, 3300 * PS]
    t, v_in, v_out, spans = stepped_delays(delays)
    got = clock.tracked_delays(t, v_in, v_out, VDD / 2, spans, 4 * NS, 3600 * PS)
    assert got == pytest.approx(delays, abs=0.5 * PS)


def test_tracked_delays_refuse_an_unsettled_window():
    t, v_in, v_out, spans = stepped_delays([2300 * PS, 2400 * PS])
    spans = [(0.0, 14.5 * NS)]
    with pytest.raises(ValueError):
        clock.tracked_delays(t, v_in, v_out, VDD / 2, spans, 4 * NS, 2300 * PS)


def test_first_delay_needs_edges():
    t = np.linspace(0, 10 * NS, 101)
    with pytest.raises(ValueError):
        clock.first_delay(t, np.zeros_like(t), np.zeros_like(t), VDD / 2)


# ------------------------------------------------------------------------------
# ck to ckb skew
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("late_fall, late_rise, worst", [
    (3 * PS, -2 * PS, 3 * PS),
    (-2 * PS, 3 * PS, 3 * PS),
    (-4 * PS, 1 * PS, 4 * PS),
])
def test_skew_takes_the_larger_side(late_fall, late_rise, worst):
    stop = 12 * NS
    rises, falls = clock_edges(0.25 * NS, stop)
    t, ck = wave(rises, falls, stop)
    # ckb falls when ck rises and rises when ck falls
    b_falls, b_rises = rises + late_fall, falls + late_rise
    events = sorted([(x, 0) for x in b_falls] + [(x, 1) for x in b_rises])
    times, levels = [0.0], [VDD]
    for when, level in events:
        times += [when - 20 * PS, when + 20 * PS]
        levels += [(1 - level) * VDD, level * VDD]
    grid = np.unique(np.concatenate([t, times]))
    ck, ckb = np.interp(grid, t, ck), np.interp(grid, times, levels)
    t = grid
    assert clock.skew(t, ck, ckb, VDD / 2, 2 * NS, 10 * NS) == pytest.approx(worst, abs=0.2 * PS)


def test_skew_refuses_a_missing_complement():
    stop = 12 * NS
    t, ck = wave(*clock_edges(0.25 * NS, stop), stop)
    with pytest.raises(ValueError):
        clock.skew(t, ck, np.full_like(ck, VDD), VDD / 2, 2 * NS, 10 * NS)


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values, span, lsb", [
    # below 50 % reaches 6.0, above 6.5; largest step a fall at the first pair
    ([44.9, 44.0, 49.9, 50.3, 53.0, 53.4, 55.6, 56.1, 56.5], 6.0, 0.9),
    # above 50 % reaches 3.0, below 6.0; largest step at the last pair
    ([44.0, 44.2, 49.9, 50.3, 51.0, 51.4, 52.0, 52.1, 53.0], 3.0, 0.9),
    # the jump from 1 to 63 is no one-code step
    ([44.0, 44.2, 55.0, 55.3, 55.4, 55.5, 55.6, 55.7, 55.8], 5.8, 0.3),
])
def test_span_and_lsb(values, span, lsb):
    got_span, got_lsb = clock.span_and_lsb(clock.SPAN_CODES, values)
    assert got_span == pytest.approx(span, abs=1e-9)
    assert got_lsb == pytest.approx(lsb, abs=1e-9)


def test_span_and_lsb_rejects():
    with pytest.raises(ValueError):
        clock.span_and_lsb([0, 127], [40.0, 60.0])
    with pytest.raises(ValueError):
        clock.span_and_lsb(clock.SPAN_CODES, [50.0] * 8)


def test_path_offset_interpolates_between_anchors_and_holds_beyond():
    codes = [0, 40, 64, 88, 127]
    sweep = [35.0, 44.0, 50.0, 56.0, 66.0]
    table = clock.path_offset(codes, codes, sweep, [40, 88], [1.0, 2.0])
    assert table == pytest.approx([36.0, 45.0, 51.5, 58.0, 68.0])
    single = clock.path_offset(codes, codes, sweep, [64], [-1.5])
    assert single == pytest.approx([33.5, 42.5, 48.5, 54.5, 64.5])


def test_gained_table_passes_both_anchors_and_carries_the_gain():
    codes = [0, 40, 64, 88, 127]
    sweep = [35.0, 44.0, 50.0, 56.0, 66.0]
    table, gain = clock.gained_table(codes, sweep, [40, 88], [45.0, 63.0])
    assert gain == pytest.approx(1.5)
    assert table == pytest.approx([31.5, 45.0, 54.0, 63.0, 78.0])

    # a gain of one is the receiver sweep moved by a constant
    table, gain = clock.gained_table(codes, sweep, [40, 88], [45.5, 57.5])
    assert gain == pytest.approx(1.0)
    assert table == pytest.approx([value + 1.5 for value in sweep])


def test_gained_table_interpolates_anchors_between_sweep_codes():
    codes = [0, 32, 48, 96, 127]
    sweep = [34.0, 42.0, 46.0, 58.0, 66.0]
    table, gain = clock.gained_table(codes, sweep, [40, 88], [47.0, 59.0])
    # the sweep reads 44 % at 40 and 56 % at 88
    assert gain == pytest.approx(1.0)
    assert np.interp([40, 88], codes, table) == pytest.approx([47.0, 59.0])


@pytest.mark.parametrize("sweep, anchors", [
    ([35.0, 56.0, 50.0, 44.0, 66.0], [45.0, 63.0]),   # receiver falls between the anchors
    ([35.0, 44.0, 50.0, 56.0, 66.0], [63.0, 45.0]),   # ck falls, anchors swapped
    ([35.0, 44.0, 50.0, 56.0, 66.0], [45.0, 45.0]),   # ck does not move
])
def test_gained_table_refuses_a_falling_path(sweep, anchors):
    with pytest.raises(ValueError):
        clock.gained_table([0, 40, 64, 88, 127], sweep, [40, 88], anchors)


def test_gained_table_refuses_a_short_input():
    with pytest.raises(ValueError):
        clock.gained_table([0, 40, 88], [35.0, 44.0], [40, 88], [45.0, 63.0])
    with pytest.raises(ValueError):
        clock.gained_table([0, 40, 88], [35.0, 44.0, 56.0], [40], [45.0])


@pytest.mark.parametrize("code, trip", [(40, 0.70), (88, 0.62), (64, 0.66), (20, 0.70), (127, 0.62)])
def test_check_trip_follows_the_anchors(code, trip):
    assert clock.check_trip(code, [40, 88], [0.70, 0.62]) == pytest.approx(trip)


# ------------------------------------------------------------------------------
# Sampler log
# ------------------------------------------------------------------------------

def sampler_log(rise, fall, bias):
    return (f"some ngspice lines\ncapture_rise_ps = {rise}\ncapture_fall_ps = {fall}\n"
            f"bias_ps = {bias}\n")


@pytest.mark.parametrize("rise, fall, gap", [(3.0, 1.0, 2.0), (1.0, 3.0, -2.0)])
def test_sampler_gap_sign(rise, fall, gap):
    assert clock.sampler_gap(sampler_log(rise, fall, abs(gap))) == pytest.approx(gap)


@pytest.mark.parametrize("log", [
    sampler_log(3.0, 1.0, 1002.0),                        # a bracket failed
    "capture_rise_ps = 3.0\nbias_ps = 2.0\n",             # missing line
    sampler_log("x", 1.0, 2.0),                           # garbled
    sampler_log(3.0, 1.0, 2.0) + "bias_ps = 2.0\n",       # repeated
    sampler_log("nan", 1.0, 2.0),
])
def test_sampler_gap_rejects(log):
    with pytest.raises(deck.BlockError):
        clock.sampler_gap(log)


# ------------------------------------------------------------------------------
# Environment of a run
# ------------------------------------------------------------------------------

def test_environment_needs_every_variable(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    environ = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
               "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.71", "SIGNOFF_CORNER": "ss",
               "SIGNOFF_TEMP": "125"}
    env = deck.Environment.from_env(environ)
    assert (env.vdd, env.temp, env.corner, env.duty_in_pct) == (1.71, 125.0, "ss", None)
    for name in deck.NAMES:
        partial = {key: value for key, value in environ.items() if key != name}
        with pytest.raises(deck.BlockError):
            deck.Environment.from_env(partial)
    with pytest.raises(deck.BlockError):
        deck.Environment.from_env({**environ, "SIGNOFF_VDD": "high"})


def test_includes_netlist_first_then_header_then_temperature(tmp_path):
    env = deck.Environment(tmp_path / "h.spice", tmp_path / "n.spice", tmp_path, 1.8, "tt", 25.0)
    lines = deck.includes(env, temp=-40).splitlines()
    assert lines == [f".include {tmp_path / 'n.spice'}", f".include {tmp_path / 'h.spice'}",
                     ".temp -40"]


# ------------------------------------------------------------------------------
# Supply and temperature sensitivities
# ------------------------------------------------------------------------------

def environment_runs(**changes):
    """Nominal figures everywhere, with changes[label] = (receiver, common, lane, common_ps,
    lane_ps) added: duty at the receiver, at the spine and at ck, and the two line delays."""
    runs = {}
    for label in ("supply_low", "supply_high", "cold", "hot"):
        receiver, common, lane, common_ps, lane_ps = changes.get(label, (0.0,) * 5)
        runs[label] = {"receiver_pct": 50.0 + receiver,
                       "common": {"load_pct": 49.0 + common, "total_ps": 2000.0 + common_ps},
                       "lane": {"load_pct": 51.0 + lane, "total_ps": 1000.0 + lane_ps}}
    return runs


def test_sensitivities_delay_signs():
    runs = environment_runs(supply_low=(0, 0, 0, 100.0, 50.0), supply_high=(0, 0, 0, -100.0, -50.0),
                            cold=(0, 0, 0, -22.0, -11.0), hot=(0, 0, 0, 22.0, 11.0))
    figures = clock.sensitivities(runs, 3000.0, 1.0)
    assert figures["delay_supply_ps_per_ns_pct"] == pytest.approx(10.0)     # 300 ps / 10 % / 3 ns
    assert figures["delay_temperature_ppm_per_c"] == pytest.approx(66 / 165 / 3000 * 1e6)
    assert figures["duty_supply_pct_per_pct"] == 0 and figures["duty_temperature_pct_per_c"] == 0


def test_sensitivities_take_both_lines():
    # only the lane line moves, then only the common line: each counts once
    lane = clock.sensitivities(environment_runs(supply_low=(0, 0, 0, 0.0, 300.0)), 3000.0, 1.0)
    common = clock.sensitivities(environment_runs(supply_low=(0, 0, 0, 300.0, 0.0)), 3000.0, 1.0)
    assert lane["delay_supply_ps_per_ns_pct"] == pytest.approx(10.0)
    assert common["delay_supply_ps_per_ns_pct"] == pytest.approx(10.0)


def test_sensitivities_duty_terms():
    # receiver +1 % hot, times a gain of 1.5; spine +0.2 %; ck -0.1 %
    runs = environment_runs(hot=(1.0, 0.2, -0.1, 0.0, 0.0), supply_high=(-0.5, 0.0, 0.0, 0.0, 0.0))
    figures = clock.sensitivities(runs, 3000.0, 1.5)
    assert figures["duty_temperature_pct_per_c"] == pytest.approx((1.5 + 0.2 - 0.1) / 165)
    assert figures["duty_supply_pct_per_pct"] == pytest.approx(-0.75 / 10)
    swapped = clock.sensitivities(environment_runs(cold=(1.0, 0.2, -0.1, 0.0, 0.0)), 3000.0, 1.5)
    assert swapped["duty_temperature_pct_per_c"] == pytest.approx(-(1.5 + 0.2 - 0.1) / 165)


def test_sensitivities_need_every_run():
    runs = environment_runs()
    del runs["cold"]
    with pytest.raises(KeyError):
        clock.sensitivities(runs, 3000.0, 1.0)
    runs = environment_runs()
    del runs["hot"]["lane"]
    with pytest.raises(KeyError):
        clock.sensitivities(runs, 3000.0, 1.0)


# ------------------------------------------------------------------------------
# Settled duty and settling time
# ------------------------------------------------------------------------------

def duty_steps(duties, start=0.25 * NS):
    """One period per duty, closed by a last rise just before the record ends."""
    rises = start + NS * np.arange(len(duties) + 1)
    falls = rises[:-1] + np.asarray(duties) / 100 * NS
    stop = rises[-1] + 0.2 * NS
    return wave(rises, np.append(falls, stop - 0.05 * NS), stop)


def test_settled_duty_is_the_mean_of_eight():
    duties = [40.0] * 6 + [49.8, 50.2, 49.7, 50.3, 49.9, 50.1, 50.0, 50.0]
    t, ck = duty_steps(duties)
    got = clock.settled_duty(t, ck, VDD / 2, t[-1], "test")
    assert got == pytest.approx(np.mean(duties[-8:]), abs=0.01)


@pytest.mark.parametrize("tail", [[48.0] * 4 + [49.0] * 4, [49.0] * 4 + [48.0] * 4])
def test_settled_duty_refuses_a_moving_duty(tail):
    t, ck = duty_steps([45.0] * 6 + tail)
    with pytest.raises(clock.NotSettled):
        clock.settled_duty(t, ck, VDD / 2, t[-1], "test")


def test_settled_duty_refuses_a_short_record():
    t, ck = duty_steps([50.0] * 5)
    with pytest.raises(deck.BlockError):
        clock.settled_duty(t, ck, VDD / 2, t[-1], "test")


@pytest.mark.parametrize("duties, settled_index", [
    ([56.0, 54.0, 52.0, 51.2, 50.9, 50.4, 50.0, 50.1], 4),   # 51.2 is 1.2 off
    ([50.0, 50.3, 51.5, 50.2, 49.8, 50.0], 3),               # one late period outside
    ([50.2, 49.9, 50.1, 50.0], 0),
])
def test_settling_time_at_known_period(duties, settled_index):
    t, ck = duty_steps(duties)
    got = clock.settling_time(t, ck, VDD / 2, 50.0, t[-1])
    assert got == pytest.approx(0.25 * NS + settled_index * NS, abs=0.1 * PS)


def test_settling_time_not_settled_is_nan():
    t, ck = duty_steps([50.0, 50.0, 50.0, 52.0])
    assert np.isnan(clock.settling_time(t, ck, VDD / 2, 50.0, t[-1]))


# ------------------------------------------------------------------------------
# Line decks
# ------------------------------------------------------------------------------

LINE_ENV = deck.Environment(Path("header.spice"), Path("cells.spice"), Path("."), VDD, "tt", 25.0)


def instances(text):
    return [line for line in text.splitlines() if line[:1] in "xcr" and not line.startswith("rclock")]


@pytest.mark.parametrize("line, cell, bits, trim", [("common", "common_line", 7, ""),
                                                  ("lane", "deskew_line", 6, " trim3 trim2 trim1 trim0")])
def test_line_deck_drives_its_own_line(line, cell, bits, trim):
    text, _ = clock.line_deck(LINE_ENV, line, "test", [(0.0, 1)], 10 * NS)
    assert re.search(rf"^xline in {clock.code_ports('code', bits)}{trim} out vdd_line 0 {cell}$", text,
                     re.MULTILINE)
    assert re.search(rf"^vcode{bits - 1} ", text, re.MULTILINE)
    assert not re.search(rf"^vcode{bits} ", text, re.MULTILINE)
    # code 1 sets only bit 0
    assert re.search(r"^vcode0 \S+ 0 pwl\(0\.00000e\+00 1\.8\)$", text, re.MULTILINE)


def test_lane_line_deck_holds_the_trim_at_its_middle_code():
    # code 8 is 1000, so a reversed bit order would read 1
    text, _ = clock.line_deck(LINE_ENV, "lane", "test", [(0.0, 32)], 10 * NS)
    levels = [re.search(rf"^vtrim{bit} \S+ 0 pwl\(0\.00000e\+00 (\S+)\)$", text, re.MULTILINE)
              for bit in range(4)]
    assert [float(level.group(1)) for level in levels] == [0.0, 0.0, 0.0, VDD]
    common, _ = clock.line_deck(LINE_ENV, "common", "test", [(0.0, 64)], 10 * NS)
    assert "trim" not in common


def test_common_line_deck_loads_the_spine_driver():
    text, vectors = clock.line_deck(LINE_ENV, "common", "test", [(0.0, 64)], 10 * NS)
    assert "xspine out spine vdd_line 0 spine_driver" in text
    assert len(re.findall(r"^xtap\d+ spine tap\d+ vdd_line 0 deskew_line_input$", text,
                          re.MULTILINE)) == clock.SPINE_TAPS
    assert "v(spine)" in vectors and "v(ck)" not in vectors


@pytest.mark.parametrize("line", ["common", "lane"])
def test_line_decks_keep_their_devices(line):
    """Sweep, fixed code, supply and temperature runs differ only in sources,
    so one mismatch sample holds across them."""
    mid = clock.LINES[line]["mid"]
    sweep, _ = clock.line_deck(LINE_ENV, line, "sweep", [(0.0, 0), (10 * NS, 63)], 20 * NS)
    fixed, _ = clock.line_deck(LINE_ENV, line, "fixed", [(0.0, mid)], 10 * NS, 1.05, -40.0)
    assert instances(sweep) == instances(fixed)


def test_line_deck_refuses_a_code_beyond_the_lane_line():
    with pytest.raises(ValueError):
        clock.line_deck(LINE_ENV, "lane", "test", [(0.0, 64)], 10 * NS)


# ------------------------------------------------------------------------------
# Runs left out
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("input_pct, environment", [(50.0, True), (42.0, False), (58.0, True)])
def test_run_keeps_the_input_runs_where_they_are_needed(input_pct, environment):
    # refused before any simulation starts
    with pytest.raises(deck.BlockError):
        clock.run(LINE_ENV, input_pct, environment=environment, inputs=False)


# ------------------------------------------------------------------------------
# Runs of the dcc bench
# ------------------------------------------------------------------------------

class Captured(Exception):
    pass


def devices(text):
    return [line for line in text.splitlines() if line[:1] in "xcrm" and not line.startswith("rclock")]


def test_dcc_anchors_and_check_share_their_devices(monkeypatch):
    """The check at the found code sees the anchors' mismatch sample."""
    texts = {}

    def capture(env, name, text, vectors, stop):
        texts[name] = text
        raise Captured

    monkeypatch.setattr(clock, "simulate", capture)
    with pytest.raises(Captured):
        clock.dcc_anchors(LINE_ENV, 42.0, [40, 88], trip=0.70)
    with pytest.raises(Captured):
        clock.path_check(LINE_ENV, 42.0, 57, trip=0.68)
    assert devices(texts["path_anchors"]) == devices(texts["path_check"])
    assert "track_copy" not in texts["path_anchors"]

    # the model bench's anchors build the track copy, which the check lacks
    marked, _ = clock.path_deck(LINE_ENV, "marked", 42.0, [(0.0, 40), (30 * NS, 88)], 54 * NS,
                                mark_at=30 * NS, track=True)
    assert devices(marked) != devices(texts["path_check"])


SWEEP = [33.0 + 0.28 * code for code in clock.SWEEP_CODES]


@pytest.fixture
def dcc_blocks(monkeypatch):
    """dcc_runs on stand-in runs: the receiver sweep above and the whole path
    at 40 and 88."""
    seen = {}

    def sweep(env, codes):
        seen["sweep"] = list(codes)
        return list(SWEEP), [0.70 - 0.001 * code for code in codes]

    def anchors(env, duty, codes, trip):
        seen.update(anchor_input=duty, anchor_codes=list(codes), anchor_trip=trip)
        return {"ck_pct": [46.0, 61.0], "received_pct": [44.1, 57.6], "trip_v": [0.66, 0.61]}

    def no_run(*args, **kwargs):
        raise AssertionError("the dcc bench runs no receiver at each input duty")

    monkeypatch.setattr(clock, "receiver_sweep", sweep)
    monkeypatch.setattr(clock, "receiver_fixed", no_run)
    monkeypatch.setattr(clock, "dcc_anchors", anchors)
    monkeypatch.setattr(clock, "sampler_bias", lambda env: 0.75)
    return seen


@pytest.mark.parametrize("input_pct", [42.0, 58.0, 50.0])
def test_dcc_runs_put_the_anchors_on_the_model(dcc_blocks, tmp_path, input_pct):
    from blocks import parameters as parameter_set
    from model import duty, parameters

    base = parameters.corner("ss")
    shift = duty.input_shift_pct(base, input_pct)
    assert (shift != 0) == (input_pct != 50.0)
    env = deck.Environment(Path("header.spice"), Path("cells.spice"), tmp_path, VDD, "ss", 25.0)
    figures = clock.dcc_runs(env, input_pct, shift)
    assert dcc_blocks["sweep"] == clock.SWEEP_CODES
    assert dcc_blocks["anchor_input"] == input_pct
    assert dcc_blocks["anchor_trip"] == pytest.approx(0.70 - 0.001 * 40)
    assert figures["path_gain"] == pytest.approx(15.0 / (0.28 * 48))

    path = parameter_set.write(env, figures, None, tmp_path / "set.toml", base=base,
                               base_name="tests/cases/model_ss.toml")
    corner = parameters.load(path)
    assert corner.dac_duty_pct != base.dac_duty_pct
    assert corner.sampler_bias_ps == 0.75
    assert corner.shift_pct == base.shift_pct
    for code, ck in ((40, 46.0), (88, 61.0)):
        assert duty.ck_duty_pct(corner, code, input_pct) == pytest.approx(ck)
    # beyond the anchors the table keeps the path's gain
    assert duty.ck_duty_pct(corner, 127, input_pct) == pytest.approx(61.0 + 0.28 * 39 * figures["path_gain"])


def test_dcc_runs_refuse_an_input_beyond_the_receiver(dcc_blocks, tmp_path):
    env = deck.Environment(Path("header.spice"), Path("cells.spice"), tmp_path, VDD, "tt", 25.0)
    with pytest.raises(deck.BlockError):
        clock.dcc_runs(env, 85.0, 0.0)
    assert dcc_blocks == {}
