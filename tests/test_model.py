# ==============================================================================
# test_model.py  Known answers of the loop model
# ==============================================================================

import dataclasses

import numpy as np
import pytest

from model import deskew, duty, environment, headroom, lanes, parameters, sampler, track

CASES = parameters.CASES


@pytest.fixture
def corner():
    return parameters.corner("tt")


# ------------------------------------------------------------------------------
# Parameter files
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["tt", "ss", "ff"])
def test_every_corner_loads(name):
    assert parameters.corner(name).name == name


def test_missing_file_fails(tmp_path):
    with pytest.raises(parameters.ParameterError, match="no parameter file"):
        parameters.load(tmp_path / "model_nokit.toml")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "model_garbled.toml"
    path.write_text((CASES / "model_tt.toml").read_text().replace("[deskew]", "[deskew"))
    with pytest.raises(parameters.ParameterError):
        parameters.load(path)


def test_missing_key_fails(tmp_path):
    path = tmp_path / "model_short.toml"
    path.write_text((CASES / "model_tt.toml").read_text().replace("delay_max_ps", "delay_top_ps", 1))
    with pytest.raises(parameters.ParameterError, match="delay_max_ps"):
        parameters.load(path)


def test_text_in_place_of_number_fails(tmp_path):
    path = tmp_path / "model_text.toml"
    text = (CASES / "model_tt.toml").read_text()
    assert "track_jitter_ps = 2\n" in text
    path.write_text(text.replace("track_jitter_ps = 2\n", 'track_jitter_ps = "2"\n'))
    with pytest.raises(parameters.ParameterError, match="track_jitter_ps"):
        parameters.load(path)


def test_shift_table_without_50_fails(tmp_path):
    path = tmp_path / "model_shift.toml"
    text = (CASES / "model_tt.toml").read_text()
    path.write_text(text.replace("40,     50,  60", "40,     51,  60"))
    with pytest.raises(parameters.ParameterError, match="hold 50"):
        parameters.load(path)


def test_unequal_table_fails(tmp_path):
    path = tmp_path / "model_table.toml"
    text = (CASES / "model_tt.toml").read_text()
    path.write_text(text.replace("codes    = [0,", "codes    = ["))
    with pytest.raises(parameters.ParameterError, match="equal length"):
        parameters.load(path)


# ------------------------------------------------------------------------------
# Duty
# ------------------------------------------------------------------------------

def test_trim_shift_reads_its_table(corner):
    table = dataclasses.replace(corner, trim_duty_pct=tuple(0.3 * (code - 8) + 0.01 * code * (code - 8)
                                                           for code in range(16)))
    assert duty.trim_shift_pct(table, 8) == 0.0
    assert duty.trim_shift_pct(table, 15) == pytest.approx(0.3 * 7 + 0.01 * 15 * 7)
    assert duty.trim_shift_pct(table, 0) == pytest.approx(-2.4)
    assert duty.trim_shift_pct(table, np.array([[0, 8], [15, 8]])).shape == (2, 2)


def test_table_exact_at_its_points(corner):
    for code, value in zip(corner.dac_codes, corner.dac_duty_pct):
        assert duty.table_duty_pct(corner, code) == pytest.approx(value, abs=1e-12)


def test_table_interpolates_between_points():
    table = dataclasses.replace(parameters.corner("tt"), dac_codes=(0, 100), dac_duty_pct=(40.0, 60.0))
    assert duty.table_duty_pct(table, 25) == pytest.approx(45.0)
    assert duty.table_duty_pct(table, 75) == pytest.approx(55.0)


def test_input_shift_follows_its_table():
    table = dataclasses.replace(parameters.corner("tt"), input_pct=(10.0, 50.0, 90.0),
                                shift_pct=(-2.0, 0.0, 4.0))
    assert duty.ck_duty_pct(table, 64, 30.0) - duty.ck_duty_pct(table, 64, 50.0) == pytest.approx(-1.0)
    assert duty.ck_duty_pct(table, 64, 70.0) - duty.ck_duty_pct(table, 64, 50.0) == pytest.approx(2.0)
    assert duty.rejection(table) == pytest.approx(0.075)


def test_rejection_of_each_run():
    assert duty.rejection(parameters.corner("tt")) == pytest.approx(0.0134, abs=1e-4)
    assert duty.rejection(parameters.corner("ss")) == pytest.approx(-0.0650, abs=1e-4)
    assert duty.rejection(parameters.corner("ff")) == pytest.approx(0.0900, abs=1e-4)


def test_no_clock_beyond_the_receiver(corner):
    low, high = duty.clock_limits_pct(corner, 0)
    assert duty.ck_duty_pct(corner, 0, low - 1) is None
    assert duty.ck_duty_pct(corner, 0, high + 1) is None
    assert duty.ck_duty_pct(corner, 0, low + 1) is not None


def test_clock_limits_interpolate_between_codes():
    corner = dataclasses.replace(parameters.corner("tt"), receiver_codes=(0, 100),
                                 clock_low_pct=(10.0, 20.0), clock_high_pct=(80.0, 90.0))
    assert duty.clock_limits_pct(corner, 50) == pytest.approx((15.0, 85.0))


def test_lost_clock_rests_at_the_favoured_rail(corner):
    assert duty.lost_level(corner, 0) == 0
    assert duty.lost_level(corner, 127) == 1


# ------------------------------------------------------------------------------
# Sampler
# ------------------------------------------------------------------------------

def even_sweep(count=1 << 14, frequency=113.7e6):
    return sampler.sample_times_ps(0, count, 1e12 / frequency, 3000.0)


def test_half_duty_sampled_evenly_reads_half():
    bits = sampler.duty_bits(even_sweep(), 50.0, 0.0, 1000.0)
    assert bits.mean() * 100 == pytest.approx(50.0, abs=0.1)


@pytest.mark.parametrize("value", [40.0, 57.5])
def test_other_duty_sampled_evenly(value):
    bits = sampler.duty_bits(even_sweep(), value, 0.0, 1000.0)
    assert bits.mean() * 100 == pytest.approx(value, abs=0.1)


def test_bias_lengthens_high_time():
    bits = sampler.duty_bits(even_sweep(), 50.0, 10.0, 1000.0)
    assert bits.mean() * 100 == pytest.approx(51.0, abs=0.1)


def test_locked_sampling_reads_one_phase():
    bits = sampler.duty_bits(even_sweep(frequency=125e6), 50.0, 0.0, 1000.0)
    assert bits.mean() in (0.0, 1.0)


def test_no_clock_gives_constant_level():
    times = even_sweep(64)
    assert sampler.duty_bits(times, None, 0.0, 0.0, lost_level=1).min() == 1
    assert sampler.duty_bits(times, None, 0.0, 0.0, lost_level=0).max() == 0


def test_lane_bits_follow_each_lane_shift():
    times = even_sweep()
    shifts = np.tile([0.0, 3.0, -4.5], (times.size, 1))
    bits = sampler.lane_bits(times, np.full(times.size, 50.0), shifts, 0.0, 1000.0)
    assert bits.shape == (times.size, 3)
    assert bits.mean(axis=0) * 100 == pytest.approx([50.0, 53.0, 45.5], abs=0.1)


def test_lane_bits_match_the_dcc_sampler_at_no_shift():
    times = even_sweep(4096)
    value = np.linspace(48.0, 52.0, times.size)
    bits = sampler.lane_bits(times, value, np.zeros((times.size, 2)), 0.8, 1000.0)
    expected = sampler.duty_bits(times, value, 0.8, 1000.0)
    assert np.array_equal(bits[:, 0], expected) and np.array_equal(bits[:, 1], expected)


def test_modulation_moves_phase():
    times = np.array([0.0, 250e3])
    shifted = sampler.clock_phase(times, 0.0, [(100.0, 1e6, 0.0)])
    assert shifted[1] == pytest.approx(0.9)


# ------------------------------------------------------------------------------
# Track path and drift
# ------------------------------------------------------------------------------

def lines(corner, **changes):
    """Linear lines: the common 10 ps a code from 1000 ps, the lane 5 ps a code from 500 ps."""
    values = dict(common_codes=(0, 64, 127), common_delay_ps=(1000.0, 1640.0, 2270.0),
                  deskew_codes=(0, 32, 63), deskew_delay_ps=(500.0, 660.0, 815.0))
    values.update(changes)
    return dataclasses.replace(corner, **values)


def test_delay_ends_and_step(corner):
    assert deskew.common_delay_ps(corner, 0) == pytest.approx(corner.common_delay_min_ps)
    assert deskew.common_delay_ps(corner, 127) == pytest.approx(corner.common_delay_max_ps)
    assert deskew.lane_delay_ps(corner, 0) == pytest.approx(corner.deskew_delay_min_ps)
    assert deskew.lane_delay_ps(corner, 63) == pytest.approx(corner.deskew_delay_max_ps)


def test_each_line_reads_its_own_table(corner):
    table = lines(corner)
    assert deskew.common_delay_ps(table, 32) == pytest.approx(1320.0)
    assert deskew.lane_delay_ps(table, 32) == pytest.approx(660.0)
    assert deskew.lane_delay_ps(table, 16) == pytest.approx(580.0)
    assert deskew.common_step_ps(table) == pytest.approx(10.0)
    assert deskew.lane_step_ps(table) == pytest.approx(5.0)
    assert deskew.codes_per_ui(table) == pytest.approx(50.0)
    # a lane code beyond 63 holds the end, as a common code beyond 127 does
    assert deskew.lane_delay_ps(table, 100) == pytest.approx(815.0)
    assert deskew.common_delay_ps(table, -5) == pytest.approx(1000.0)


def test_common_code_at_inverts_the_table(corner):
    table = lines(corner)
    assert deskew.common_code_at(table, 1320.0) == pytest.approx(32.0)
    assert deskew.common_code_at(table, np.array([1005.0, 2265.0])) == pytest.approx([0.5, 126.5])
    assert deskew.common_code_at(table, 950.0) == pytest.approx(-5.0)
    assert deskew.common_code_at(table, 2300.0) == pytest.approx(130.0)
    with pytest.raises(ValueError):
        deskew.common_code_at(lines(corner, common_delay_ps=(1000.0, 900.0, 2270.0)), 1320.0)


def test_track_and_lane_paths_add_both_lines(corner):
    table = lines(corner, insertion_ps=300.0, lane_offset_ps=20.0)
    assert track.track_delay_ps(table, 32, 16) == pytest.approx(300.0 + 1320.0 + 580.0)
    lane = lanes.Lane(skew_ps=0.0, rotation=0, even_first=False, word_delay=0)
    # 300 + 20 + 1320 + 580 = 2220 ps, 220 after an eye centre
    assert lanes.sampling_offset_ps(table, lane, 32, 16) == pytest.approx(220.0)
    assert lanes.sampling_offset_ps(table, lane, 16, 32) == pytest.approx(220.0 - 160.0 + 80.0)


def test_falling_supply_delays_the_track_clock(corner):
    slower = environment.path_drift_ps(corner, 4.5, supply_change_pct=-1.0)
    faster = environment.path_drift_ps(corner, 4.5, supply_change_pct=+1.0)
    assert slower == pytest.approx(corner.delay_supply_ps_per_ns_pct * 4.5)
    assert faster == pytest.approx(-corner.delay_supply_ps_per_ns_pct * 4.5)
    assert slower > 0


def test_drift_moves_track_phase_both_ways(corner):
    base = track.track_delay_ps(corner, 64, 32)
    assert track.track_delay_ps(corner, 64, 32, drift_ps=30.0) - base == pytest.approx(30.0)
    assert track.track_delay_ps(corner, 64, 32, drift_ps=-30.0) - base == pytest.approx(-30.0)


def test_supply_ramp_slews_at_the_stated_rate():
    steps = [(0.0, 5.0)]
    # 5 % of 1.8 V is 90 mV, nine microseconds at 10 mV/us
    assert environment.supply_pct(np.array([4.5]), steps)[0] == pytest.approx(2.5)
    assert environment.supply_pct(np.array([20.0]), steps)[0] == pytest.approx(5.0)


def test_track_decision_high_after_rising_edge():
    corner = dataclasses.replace(parameters.corner("tt"), track_jitter_ps=0.0)
    rng = np.random.default_rng(1)
    assert track.decisions(corner, np.array([100.0]), 50.0, 1, rng)[0] == 1
    assert track.decisions(corner, np.array([600.0]), 50.0, 1, rng)[0] == 0
    assert track.decisions(corner, np.array([450.0]), 42.0, 1, rng)[0] == 0


# ------------------------------------------------------------------------------
# Lanes
# ------------------------------------------------------------------------------

def test_runs_need_failing_codes_on_both_sides():
    flags = [True, True, False, True, True, True, False, False, True, False, True]
    assert lanes.passing_runs(flags) == [(3, 5), (8, 8)]
    assert lanes.chosen_run(flags, target=7) == (8, 8)
    assert lanes.chosen_run(flags, target=3) == (3, 5)


@pytest.mark.parametrize("skew", [37.0, -10.0])
def test_centre_code_puts_the_lane_on_its_eye_centre(corner, skew):
    table = lines(corner, insertion_ps=300.0, lane_offset_ps=20.0)
    lane = lanes.Lane(skew_ps=skew, rotation=0, even_first=False, word_delay=0)
    # 300 + 20 + 1160 + 660 is 140 ps after an edge at lane code 32, less the skew
    centre = lanes.centre_code(table, lane, 16)
    assert centre == pytest.approx(32 - (140.0 - skew) / 5.0)
    assert lanes.sampling_offset_ps(table, lane, 16, centre) == pytest.approx(0.0, abs=1e-9)


def test_lane_draw_repeats_with_seed(corner):
    assert lanes.draw(corner) == lanes.draw(corner)


def test_duty_offsets_spread_by_sigma(corner):
    offsets = lanes.duty_offsets_pct(dataclasses.replace(corner, lane_duty_sigma_pct=2.0), 4000)
    assert offsets[0] == 0.0
    assert np.std(offsets[1:]) == pytest.approx(2.0, rel=0.05)
    assert abs(np.mean(offsets[1:])) < 0.1


def test_duty_offsets_repeat_and_differ_from_the_skews(corner):
    offsets = lanes.duty_offsets_pct(corner)
    assert np.array_equal(offsets, lanes.duty_offsets_pct(corner))
    assert offsets.size == 16 and np.count_nonzero(offsets) == 15
    skews = np.array([lane.skew_ps for lane in lanes.draw(corner)])
    assert abs(np.corrcoef(offsets[1:], skews[1:])[0, 1]) < 0.9


def test_no_spread_gives_no_offsets(corner):
    assert not lanes.duty_offsets_pct(dataclasses.replace(corner, lane_duty_sigma_pct=0.0)).any()


def test_edge_error_takes_the_nearer_edge():
    assert track.edge_error_ps(1030.0, 50.0) == pytest.approx(30.0)
    assert track.edge_error_ps(980.0, 50.0) == pytest.approx(20.0)
    assert track.edge_error_ps(440.0, 42.0) == pytest.approx(20.0)
    assert track.edge_error_ps(400.0, 42.0) == pytest.approx(20.0)


# ------------------------------------------------------------------------------
# Common code headroom
# ------------------------------------------------------------------------------
# The linear common line has code 64 at 1640 ps. A trace trained to code 58
# (1580 ps) at phase 0 needs 125 ps less at phase 125 ps, 1455 ps, code 45.5.
# At 250 ps it needs 1330 ps, 310 ps below mid-code, so training places it one
# UI up at 1830 ps, code 83, and at 375 ps at 1705 ps, code 70.5. The second
# half period repeats the first. None of these lies near a tie.

MOVED = {0.0: 0.0, 125.0: -12.5, 250.0: 25.0, 375.0: 12.5,
         500.0: 0.0, 625.0: -12.5, 750.0: 25.0, 875.0: 12.5}


@pytest.fixture
def headroom_corner(corner):
    return lines(corner)


def test_placement_moves_by_whole_ui(headroom_corner):
    assert headroom.placements_ps(headroom_corner, 1330.0) == pytest.approx([1830.0])
    assert headroom.placements_ps(headroom_corner, 2150.0) == pytest.approx([1650.0])
    assert headroom.placements_ps(headroom_corner, 1700.0) == pytest.approx([1700.0])


def test_placement_near_a_tie_takes_both_sides(headroom_corner):
    # within two codes (20 ps) of half a UI from mid-code the other side counts too
    assert headroom.placements_ps(headroom_corner, 1395.0) == pytest.approx([1395.0, 1895.0])
    assert headroom.placements_ps(headroom_corner, 1385.0) == pytest.approx([1885.0, 1385.0])
    assert headroom.placements_ps(headroom_corner, 1425.0) == pytest.approx([1425.0])


def test_phase_traces_move_the_simulated_trace(headroom_corner):
    trace = [58, 60, 63, 55, 58]
    traces = headroom.phase_traces(headroom_corner, trace, 58, phases=8)
    assert sorted(traces) == sorted(MOVED)
    for phase, moved in MOVED.items():
        assert len(traces[phase]) == 1
        assert traces[phase][0] == pytest.approx(np.array(trace) + moved)


def test_phase_traces_start_at_the_simulated_phase(headroom_corner):
    traces = headroom.phase_traces(headroom_corner, [58, 59], 58, phase_ps=250.0, phases=4)
    assert sorted(traces) == [250.0, 500.0, 750.0, 1000.0]
    assert traces[500.0][0] == pytest.approx([58 + 25.0, 59 + 25.0])
    assert traces[750.0][0] == pytest.approx([58.0, 59.0])


@pytest.mark.parametrize("trace, expected, phase", [
    ([58, 90, 95, 70], 7, 250.0),       # near the top: 95 + 25 is 7 from 127
    ([58, 95, 90, 70], 7, 250.0),       # the same in the other order
    ([58, 20, 15, 40], 2, 125.0),       # near the bottom: 15 - 12.5, rounded down
    ([58, 15, 20, 40], 2, 125.0),
    ([58, 14, 95, 58], 1, 125.0),       # both: the bottom is nearer
    ([58, 95, 14, 58], 1, 125.0),
    ([58, 110, 58], -8, 250.0),         # 135, beyond the line, reads negative
])
def test_headroom_takes_the_nearer_end(headroom_corner, trace, expected, phase):
    assert headroom.headroom_codes(headroom_corner, trace, 58, phases=8) == (expected, phase)


def test_headroom_near_a_tie_takes_the_worse_placement(headroom_corner):
    # trained at 50, phase 125 ps asks for 1375 ps, 265 below mid-code: placed
    # at 1875 ps (code 87.5) or, so near the tie, left at code 37.5
    traces = headroom.phase_traces(headroom_corner, [50, 10], 50, phases=8)
    assert [trace[0] for trace in traces[125.0]] == pytest.approx([87.5, 37.5])
    assert headroom.headroom_codes(headroom_corner, [50, 10], 50, phases=8) == (-3, 125.0)


# On 64 phases of 15.625 ps the lock of a trace trained at 58 can lie lowest
# at 203.125 ps, where training asks for 1376.9 ps, 263.1 ps below mid-code:
# it is placed one UI up at code 87.7 or, within two codes of the tie, left
# at code 37.7, 20.3 codes down. It lies highest at 171.875 ps, at code 90.8
# placed one UI up from 40.8, 32.8 codes up. The 8 phases of 125 ps reach
# neither.

def test_headroom_reads_64_phases_by_default(headroom_corner):
    assert headroom.PHASES == 64
    traces = headroom.phase_traces(headroom_corner, [58, 59], 58)
    assert sorted(traces) == pytest.approx([index * 15.625 for index in range(64)])
    assert [trace[0] for trace in traces[203.125]] == pytest.approx([87.6875, 37.6875])
    assert [trace[0] for trace in traces[171.875]] == pytest.approx([40.8125, 90.8125])


@pytest.mark.parametrize("trace, expected, phase, coarse", [
    ([58, 90, 95, 70], -1, 171.875, (7, 250.0)),    # 95 + 32.8 is 0.8 past 127
    ([58, 95, 90, 70], -1, 171.875, (7, 250.0)),
    ([58, 20, 15, 40], -6, 203.125, (2, 125.0)),    # 15 - 20.3 is 5.3 below 0
    ([58, 15, 20, 40], -6, 203.125, (2, 125.0)),
])
def test_headroom_on_64_phases(headroom_corner, trace, expected, phase, coarse):
    assert headroom.headroom_codes(headroom_corner, trace, 58) == (expected, phase)
    assert headroom.headroom_codes(headroom_corner, trace, 58, phases=8) == coarse


def test_trained_code_away_from_mid_fails(headroom_corner):
    # half a UI is 25 codes here, and two codes more are allowed
    assert headroom.headroom_codes(headroom_corner, [38, 40], 38)[0] >= 0
    with pytest.raises(headroom.HeadroomError, match="placement rule"):
        headroom.headroom_codes(headroom_corner, [36, 40], 36)
    with pytest.raises(headroom.HeadroomError, match="placement rule"):
        headroom.headroom_codes(headroom_corner, [92, 90], 92)


@pytest.mark.parametrize("trace", [
    [],                        # empty
    [58, float("nan"), 52],    # not a number
    [58, 52.5],                # not a whole code
    [58, 128],                 # beyond the line
    [-1, 58],
    [58, "x"],
    [[58, 51], [52, 53]],      # not one list
])
def test_garbled_trace_fails(headroom_corner, trace):
    with pytest.raises(headroom.HeadroomError):
        headroom.headroom_codes(headroom_corner, trace, 58)


@pytest.mark.parametrize("trained", [float("nan"), 130, 57.5])
def test_garbled_trained_code_fails(headroom_corner, trained):
    with pytest.raises(headroom.HeadroomError):
        headroom.headroom_codes(headroom_corner, [58, 60], trained)


def test_common_table_that_falls_fails(headroom_corner):
    falling = lines(headroom_corner, common_delay_ps=(1000.0, 1700.0, 1650.0))
    with pytest.raises(ValueError):
        headroom.headroom_codes(falling, [58, 60], 58)
