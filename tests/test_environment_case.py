# ==============================================================================
# test_environment_case.py  Supply step, sweep and retraining of the model
# ==============================================================================

import dataclasses

import numpy as np
import pytest

from bench_signals import load
from model import deskew, environment, headroom, parameters

lane = load("lane")


@pytest.fixture
def corner():
    return parameters.corner("tt")


def sensitive(corner, supply=20.0, temperature=1000.0, path_ps=4000.0):
    """Linear common line of 10 ps a code from 1000 ps, code 64 at 1640 ps,
    and round sensitivities of a 4 ns path."""
    return dataclasses.replace(corner, common_codes=(0, 64, 127), common_delay_ps=(1000.0, 1640.0, 2270.0),
                               path_delay_ps=path_ps, delay_supply_ps_per_ns_pct=supply,
                               delay_temperature_ppm_per_c=temperature)


def drift(corner, schedule, times_us):
    supply = environment.supply_pct(times_us, schedule.supply_steps)
    change = environment.temperature_change_c(times_us, schedule.temperature)
    return environment.path_drift_ps(corner, corner.path_delay_ps / 1000.0, supply, change)


# ------------------------------------------------------------------------------
# Legs: training at an end, step, sweep at the stepped supply
# ------------------------------------------------------------------------------
# At 25 C the cold leg trains at -40 C, 65 C below the corner, and the hot leg
# at 125 C, 100 C above it. A 4 ns path at 20 ps per ns per % moves 400 ps for
# the 5 % step, and at 1000 ppm per C 4 ps per C.

def test_cold_leg_steps_down_then_sweeps_up_at_the_stepped_supply(corner):
    schedule = environment.leg(sensitive(corner), 4.0, "cold", -40.0, 25.0, 1.8, 100.0)
    assert (schedule.start_c, schedule.end_c, schedule.step_pct) == (-40.0, 125.0, -5.0)
    assert schedule.sweep_us == pytest.approx(3400.0)
    assert schedule.swept_us == pytest.approx(6400.0)
    assert schedule.return_us is None
    assert schedule.fast_us == pytest.approx([7500.0 + index * 100.029 for index in range(8)])
    assert schedule.end_us == pytest.approx(8300.203)

    # 90 mV at 10 mV/us takes 9 us
    times = [50.0, 104.5, 109.0, 3400.0, 4900.0, 6400.0, 7000.0]
    assert environment.supply_pct(times, schedule.supply_steps) == pytest.approx(
        [0.0, -2.5, -5.0, -5.0, -5.0, -5.0, -5.0])
    assert environment.temperature_change_c(times, schedule.temperature) == pytest.approx(
        [-65.0, -65.0, -65.0, -65.0, 17.5, 100.0, 100.0])

    # fast edges back to the corner's supply and down again, four times
    edges = [7500.05, 7500.1, 7550.0, 7600.079, 7600.129, 7700.2, 8200.2, 8300.2]
    assert environment.supply_pct(edges, schedule.supply_steps) == pytest.approx(
        [-2.5, 0.0, 0.0, -2.5, -5.0, 0.0, 0.0, -5.0])


def in_range_pct(schedule, corner_vdd, after_us):
    """Supply change from after_us to the end, and whether it stays inside
    1.71 to 1.89 V."""
    times = np.linspace(after_us, schedule.end_us, 20001)
    change = environment.supply_pct(times, schedule.supply_steps)
    absolute = corner_vdd + change / 100 * 1.8
    return change, bool(np.all((absolute > 1.71 - 1e-9) & (absolute < 1.89 + 1e-9)))


def test_stepped_supply_out_of_range_returns_before_the_fast_edges(corner):
    # slow corner at 1.71 V: the cold leg's step to 1.62 V is the row's own,
    # but the fast edges run between 1.71 and 1.80 V
    schedule = environment.leg(sensitive(corner), 4.0, "cold", -40.0, 125.0, 1.71, 0.0)
    assert schedule.step_pct == -5.0
    assert schedule.return_us == pytest.approx(7400.0)
    assert schedule.fast_us[0] == pytest.approx(7500.0)
    assert environment.supply_pct([7399.0, 7404.5, 7409.0], schedule.supply_steps) == pytest.approx(
        [-5.0, -2.5, 0.0])
    change, inside = in_range_pct(schedule, 1.71, schedule.return_us + 9.0)
    assert inside and change.min() == pytest.approx(0.0) and change.max() == pytest.approx(5.0)
    assert environment.supply_pct([7500.1, 7600.129], schedule.supply_steps) == pytest.approx([5.0, 0.0], abs=1e-9)

    # fast corner at 1.89 V: the hot leg steps up out of range, the edges go down
    hot = environment.leg(sensitive(corner), 4.0, "hot", 125.0, -40.0, 1.89, 0.0)
    assert hot.step_pct == 5.0 and hot.return_us is not None
    change, inside = in_range_pct(hot, 1.89, hot.return_us + 9.0)
    assert inside and change.min() == pytest.approx(-5.0) and change.max() == pytest.approx(0.0)


def test_stepped_supply_in_range_keeps_its_edges_in_range(corner):
    for start_c in (-40.0, 125.0):
        schedule = environment.leg(sensitive(corner), 4.0, "leg", start_c, 25.0, 1.8, 0.0)
        assert schedule.return_us is None
        assert in_range_pct(schedule, 1.8, 0.0)[1]


def test_fast_edges_fall_at_eight_phases_of_the_supply_tone(corner):
    schedule = environment.leg(sensitive(corner), 4.0, "cold", -40.0, 25.0, 1.8, 0.0)
    phases = np.sort(np.mod(np.asarray(schedule.fast_us) * 4.3, 1.0))
    assert len(schedule.fast_us) == 8
    assert np.all(np.diff(phases) > 0.1)


def test_corner_supply_out_of_range_fails(corner):
    with pytest.raises(ValueError):
        environment.leg(sensitive(corner), 4.0, "cold", -40.0, 25.0, 1.62, 0.0)


def test_hot_leg_steps_up_then_sweeps_down_at_the_stepped_supply(corner):
    schedule = environment.leg(sensitive(corner), 4.0, "hot", 125.0, 25.0, 1.8, 0.0)
    assert (schedule.start_c, schedule.end_c, schedule.step_pct) == (125.0, -40.0, 5.0)
    times = [0.0, 9.0, 3300.0, 4800.0, 6300.0]
    assert environment.supply_pct(times, schedule.supply_steps) == pytest.approx([0.0, 5.0, 5.0, 5.0, 5.0])
    assert environment.temperature_change_c(times, schedule.temperature) == pytest.approx(
        [100.0, 100.0, 100.0, 17.5, -65.0])


def test_both_legs_drift_one_way_by_step_and_sweep(corner):
    line = sensitive(corner)
    cold = environment.leg(line, 4.0, "cold", -40.0, 25.0, 1.8, 0.0)
    hot = environment.leg(line, 4.0, "hot", 125.0, 25.0, 1.8, 0.0)

    # cold: -260 ps trained, +400 for the step, +660 for the sweep
    times = np.array([0.0, cold.sweep_us, cold.swept_us])
    assert drift(line, cold, times) == pytest.approx([-260.0, 140.0, 800.0])
    assert np.all(np.diff(drift(line, cold, np.linspace(0.0, cold.swept_us, 500))) >= 0)

    # hot: the mirror image
    assert drift(line, hot, times) == pytest.approx([400.0, 0.0, -660.0])
    assert np.all(np.diff(drift(line, hot, np.linspace(0.0, hot.swept_us, 500))) <= 0)


def test_step_follows_the_sign_of_the_sensitivities(corner):
    cooler = sensitive(corner, temperature=-1000.0)
    assert environment.leg(cooler, 4.0, "cold", -40.0, 25.0, 1.8, 0.0).step_pct == 5.0
    assert environment.leg(cooler, 4.0, "hot", 125.0, 25.0, 1.8, 0.0).step_pct == -5.0
    inverted = sensitive(corner, supply=-20.0)
    assert environment.leg(inverted, 4.0, "cold", -40.0, 25.0, 1.8, 0.0).step_pct == 5.0

    # no temperature sensitivity: the step falls for the rising sweep
    flat = sensitive(corner, temperature=0.0)
    assert environment.leg(flat, 4.0, "cold", -40.0, 25.0, 1.8, 0.0).step_pct == -5.0
    assert environment.leg(flat, 4.0, "hot", 125.0, 25.0, 1.8, 0.0).step_pct == 5.0


def test_training_holds_the_leg_temperature():
    held = environment.training_temperature(25.0, -40.0)
    assert environment.temperature_change_c([0.0, 1e4], held) == pytest.approx([-65.0, -65.0])


@pytest.mark.parametrize("start_c", [25.0, -41.0, 124.0])
def test_leg_away_from_an_end_fails(corner, start_c):
    with pytest.raises(ValueError):
        environment.leg(corner, 4.0, "odd", start_c, 25.0, 1.8, 0.0)


# ------------------------------------------------------------------------------
# Ends of the common line and retraining
# ------------------------------------------------------------------------------
# The trace [58, 90, 95, 70] trained at 58 stays clear of both ends at its
# own phase. At 171.875 ps, phase 11 of 64, training asks for 1408.1 ps, 231.9
# ps below mid-code, within two codes of the tie, so the lock may lie one UI
# up at code 90.8, and 95 then moves to 127.8. At 187.5 ps it moves to
# 126.25. The same recurs one UI later, at 671.875 and 687.5 ps.

def test_end_events_at_derived_phases(corner):
    line = sensitive(corner)
    expected = [(171.875, 2, 127), (187.5, 2, 127), (671.875, 2, 127), (687.5, 2, 127)]
    assert headroom.end_events(line, [58, 90, 95, 70], 58) == expected
    assert headroom.end_events(line, [58, 95, 90, 70], 58) == [(phase, 1, end) for phase, _, end in expected]
    assert headroom.end_events(line, [58, 90, 95, 70], 58, phases=8) == []


def test_trace_inside_the_line_has_no_event(corner):
    assert headroom.end_events(sensitive(corner), [58, 60, 55, 58], 58) == []


@pytest.mark.parametrize("trace, expected", [
    ([58, 30, 0, 12], [(0.0, 2, 0)]),
    ([58, 100, 127, 120], [(0.0, 2, 127)]),
    ([58, 0, 127], [(0.0, 1, 0)]),        # both ends, the first counts
    ([58, 127, 0], [(0.0, 1, 127)]),
    ([58, 1, 126], []),                   # one code short of either end
])
def test_end_events_at_the_simulated_phase(corner, trace, expected):
    assert headroom.end_events(sensitive(corner), trace, 58, phases=1) == expected


def test_whole_code_through_the_table_is_no_event():
    # at phase 500 ps the ff table gives back 126 a hair above it
    ff = parameters.corner("ff")
    assert headroom.end_events(ff, [81, 126, 120], 81, phases=2) == []
    assert [event[0] for event in headroom.end_events(ff, [81, 127, 120], 81, phases=2)] == [0.0, 500.0]


def test_retrain_events_split_by_kind():
    events = [(0.0, 3, 0), (15.625, 2, 0), (500.0, 3, 0)]
    assert environment.retrain_events([1200.5], events, 0.0, [(9000.0, 1)]) == {
        "link_drops": 1, "end_simulated": 1, "end_derived": 2, "lock_moves": 1}
    assert environment.retrain_events([], events[1:], 0.0, [(9000.0, 1), (9100.0, -1)]) == {
        "link_drops": 0, "end_simulated": 0, "end_derived": 2, "lock_moves": 2}
    assert environment.retrain_events([], [], 0.0, []) == {
        "link_drops": 0, "end_simulated": 0, "end_derived": 0, "lock_moves": 0}


@pytest.mark.parametrize("before, after, periods", [
    (0.0, 480.0, 0),        # came back short of the far edge
    (480.0, 0.0, 0),
    (0.0, 998.0, 1),        # locked one period later
    (998.0, 0.0, -1),
    (12.0, -510.0, -1),
    (-20.0, 1985.0, 2),
])
def test_lock_move_counts_whole_periods(before, after, periods):
    assert environment.lock_move_periods(before, after) == periods


def test_lock_move_of_a_broken_offset_fails():
    with pytest.raises(ValueError):
        environment.lock_move_periods(0.0, float("nan"))


def followed(corner, schedule, trained):
    """Common codes of a track loop that follows the leg's drift exactly and
    stops at the ends of the line."""
    times = np.arange(schedule.step_us, schedule.end_us, 1.0)
    wanted = deskew.common_delay_ps(corner, trained) - (drift(corner, schedule, times)
                                                        - drift(corner, schedule, schedule.step_us))
    codes = np.clip(np.round(deskew.common_code_at(corner, wanted)), 0, deskew.COMMON_CODES - 1)
    return [trained, *codes.astype(int)]


def retrain_count(corner, start_c, trained):
    schedule = environment.leg(corner, corner.path_delay_ps / 1000.0, "leg", start_c, 25.0, 1.8, 0.0)
    events = headroom.end_events(corner, followed(corner, schedule, trained), trained)
    return environment.retrain_events([], events, 0.0, [])


def test_forced_drift_counts_retraining(corner):
    # 400 ps for the step and 66 ps for the sweep, 46.6 codes: clear of the
    # end at the simulated phase, past it at the phases that lock lower
    moderate = sensitive(corner, temperature=100.0)
    cold = retrain_count(moderate, -40.0, 58)
    assert cold["end_simulated"] == 0 and cold["end_derived"] > 0
    hot = retrain_count(moderate, 125.0, 70)
    assert hot["end_simulated"] == 0 and hot["end_derived"] > 0

    # 800 ps for the step: the simulated trace reaches code 0 itself
    assert retrain_count(sensitive(corner, supply=40.0, temperature=100.0), -40.0, 58)["end_simulated"] == 1


def test_small_drift_counts_nothing(corner):
    # 40 ps and 6.6 ps, under five codes, at every phase
    small = sensitive(corner, supply=2.0, temperature=10.0)
    for start_c, trained in ((-40.0, 58), (125.0, 70)):
        assert retrain_count(small, start_c, trained) == {"link_drops": 0, "end_simulated": 0, "end_derived": 0,
                                                          "lock_moves": 0}


# ------------------------------------------------------------------------------
# Model bench account of the events
# ------------------------------------------------------------------------------

def test_retrain_lines_of_the_case(tmp_path):
    checks = tmp_path / "checks.txt"
    checks.write_text("case environment start\n"
                      "trace retrain cold common code at 0 from 8982.3 us, phase 0 ps (simulated)\n"
                      "trace cold duty_pct min 49.3 max 50.1\n"
                      "trace retrain hot link_up dropped at 15000.0 us\n")
    assert lane.retrain_lines(checks) == ["retrain cold common code at 0 from 8982.3 us, phase 0 ps (simulated)",
                                          "retrain hot link_up dropped at 15000.0 us"]
    checks.write_text("case environment start\n")
    assert lane.retrain_lines(checks) == ["retrain: no event"]


def test_retrain_lines_without_a_file_fail(tmp_path):
    with pytest.raises(OSError):
        lane.retrain_lines(tmp_path / "checks.txt")
