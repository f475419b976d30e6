# ==============================================================================
# test_model.py  Known answers of the loop model
# ==============================================================================

import dataclasses

import numpy as np
import pytest

from model import deskew, duty, environment, lanes, parameters, sampler, track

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
    path.write_text((CASES / "model_tt.toml").read_text().replace("delay_max_ps", "delay_top_ps"))
    with pytest.raises(parameters.ParameterError, match="delay_max_ps"):
        parameters.load(path)


def test_text_in_place_of_number_fails(tmp_path):
    path = tmp_path / "model_text.toml"
    text = (CASES / "model_tt.toml").read_text()
    path.write_text(text.replace("track_jitter_ps = 2.0", 'track_jitter_ps = "2.0"'))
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


def test_modulation_moves_phase():
    times = np.array([0.0, 250e3])
    shifted = sampler.clock_phase(times, 0.0, [(100.0, 1e6, 0.0)])
    assert shifted[1] == pytest.approx(0.9)


# ------------------------------------------------------------------------------
# Track path and drift
# ------------------------------------------------------------------------------

def test_delay_ends_and_step(corner):
    assert deskew.delay_ps(corner, 0) == pytest.approx(corner.line_delay_min_ps)
    assert deskew.delay_ps(corner, 127) == pytest.approx(corner.line_delay_max_ps)
    assert deskew.codes_per_ui(corner) == pytest.approx(500 * 127 / (3598.9 - 2291.4))


def test_falling_supply_delays_the_track_clock(corner):
    slower = environment.path_drift_ps(corner, 4.5, supply_change_pct=-1.0)
    faster = environment.path_drift_ps(corner, 4.5, supply_change_pct=+1.0)
    assert slower == pytest.approx(15.61 * 4.5)
    assert faster == pytest.approx(-15.61 * 4.5)


def test_drift_moves_track_phase_both_ways(corner):
    base = track.track_delay_ps(corner, 64, 64)
    assert track.track_delay_ps(corner, 64, 64, drift_ps=30.0) - base == pytest.approx(30.0)
    assert track.track_delay_ps(corner, 64, 64, drift_ps=-30.0) - base == pytest.approx(-30.0)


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


def test_centre_code_lies_inside_its_run(corner):
    lane = lanes.Lane(skew_ps=37.0, rotation=0, even_first=False, word_delay=0)
    flags = [bool(lanes.passes(corner, lane, 64, code)) for code in range(128)]
    run = lanes.chosen_run(flags)
    centre = lanes.centre_code(corner, lane, 64)
    assert abs((run[0] + run[1]) / 2 - centre) <= 1.0


def test_lane_draw_repeats_with_seed(corner):
    assert lanes.draw(corner) == lanes.draw(corner)


def test_edge_error_takes_the_nearer_edge():
    assert track.edge_error_ps(1030.0, 50.0) == pytest.approx(30.0)
    assert track.edge_error_ps(980.0, 50.0) == pytest.approx(20.0)
    assert track.edge_error_ps(440.0, 42.0) == pytest.approx(20.0)
    assert track.edge_error_ps(400.0, 42.0) == pytest.approx(20.0)
