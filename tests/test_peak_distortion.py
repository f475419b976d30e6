# ==============================================================================
# test_peak_distortion.py  Known answers of the pulse run, eye and budgets
# ==============================================================================

import dataclasses
import math
from types import SimpleNamespace

import numpy as np
import pytest

from blocks import pulse
from model import bathtub, budget, peak_distortion

UI    = 500.0             # ps
STEP  = 2.0
VDD   = 1.8
DELAY = 100.0             # ps from the bit clock edge to the edge start


# ------------------------------------------------------------------------------
# Test pulses
# ------------------------------------------------------------------------------

def rc_edge(tau, count, swing=VDD, delay=DELAY):
    age = np.maximum(STEP * np.arange(count) - delay, 0.0)
    return swing * (1 - np.exp(-age / tau))


def shifted(edge, ui=UI):
    count = int(ui / STEP)
    return np.concatenate([np.zeros(count), edge[:-count]])


def make_pulses(rise_tau, fall_tau, length=6000.0, crosstalk=None):
    """Pulses of a driver with RC rising and falling edges; crosstalk maps a
    record name to its samples."""
    count = int(length / STEP)
    r = rc_edge(rise_tau, count)
    f = -rc_edge(fall_tau, count)
    quiet = np.zeros(count)
    records = {name: quiet for name in peak_distortion.RECORDS}
    records.update(rise=r + shifted(f), fall=f + shifted(r))
    records.update(crosstalk or {})
    return pulse.Pulses(corner="tt", vdd=VDD, vref=VDD / 2, step_ps=STEP, low=0.0, high=VDD,
                        **records)


def isolated_one_eye(rise_tau, fall_tau):
    """Edges of the worst-case eye of RC edges: a 1 rising from a long run of
    0s and falling after one UI, and the same for a 0 between 1s."""
    upper_right = UI + fall_tau * math.log(2 * (1 - math.exp(-UI / rise_tau)))
    lower_right = UI + rise_tau * math.log(2 * (1 - math.exp(-UI / fall_tau)))
    left = max(rise_tau, fall_tau) * math.log(2)
    right = min(upper_right, lower_right)
    centre = (left + right) / 2
    height = VDD * ((1 - math.exp(-centre / rise_tau)) - math.exp(-centre / fall_tau))
    return (right - left) / UI, height * 1e3, DELAY + centre


# ------------------------------------------------------------------------------
# Peak-distortion eye
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("tau", [UI, UI / 2])
def test_rc_channel_eye(tau):
    eye = peak_distortion.worst_eye(make_pulses(tau, tau))
    width, height, centre = isolated_one_eye(tau, tau)
    assert eye.width_ui == pytest.approx(width, abs=0.005)
    assert eye.height_mv == pytest.approx(height, abs=5)
    assert eye.centre_ps == pytest.approx(centre, abs=3)
    assert eye.early_ps + eye.late_ps == pytest.approx(eye.width_ui * UI)


def test_rc_width_known_values():
    assert isolated_one_eye(UI, UI)[0] == pytest.approx(0.5413, abs=1e-4)
    assert isolated_one_eye(UI / 2, UI / 2)[0] == pytest.approx(0.9273, abs=1e-4)


def brute_force_eye(rise_tau, fall_tau, threshold=VDD / 2, bits=12):
    """Width in UI and centre in ps of the eye over every pattern of bits
    bits, built straight from the RC edges."""
    main = bits - 3
    times = np.arange(0.0, 3 * UI, STEP)
    patterns = (np.arange(2 ** (bits + 1))[:, None] >> np.arange(bits + 1)) & 1
    ages = times[None, :] - (np.arange(bits) - main)[:, None] * UI
    started = ages > DELAY
    rising = np.where(started, VDD * (1 - np.exp(-(ages - DELAY) / rise_tau)), 0.0)
    falling = np.where(started, -VDD * (1 - np.exp(-(ages - DELAY) / fall_tau)), 0.0)
    up = patterns[:, 1:] * (1 - patterns[:, :-1])
    down = (1 - patterns[:, 1:]) * patterns[:, :-1]
    levels = VDD * patterns[:, :1] + up @ rising + down @ falling
    ones = patterns[:, main + 1] == 1
    opening = np.minimum(levels[ones].min(axis=0) - threshold,
                         threshold - levels[~ones].max(axis=0))
    open_times = times[opening > 0]
    return open_times.size * STEP / UI, (open_times[0] + open_times[-1]) / 2


@pytest.mark.parametrize("rise_tau, fall_tau", [(UI / 2, UI), (UI, UI / 2)])
def test_unequal_edges_in_both_orders(rise_tau, fall_tau):
    eye = peak_distortion.worst_eye(make_pulses(rise_tau, fall_tau))
    width, centre = brute_force_eye(rise_tau, fall_tau)
    assert eye.width_ui == pytest.approx(width, abs=0.005)
    assert eye.centre_ps == pytest.approx(centre, abs=3)
    linear = peak_distortion.worst_eye(make_pulses(rise_tau, rise_tau))
    assert abs(eye.width_ui - linear.width_ui) > 0.05


@pytest.mark.parametrize("threshold", [0.3, 0.7])
def test_threshold_off_centre_in_both_orders(threshold):
    tau = UI / 2
    eye = peak_distortion.worst_eye(make_pulses(tau, tau), threshold=threshold * VDD)
    low = min(threshold, 1 - threshold)
    width = 1 + tau / UI * math.log(low * (1 - math.exp(-UI / tau)) / (1 - low))
    left = tau * math.log(1 / low)
    right = UI + tau * math.log((1 - math.exp(-UI / tau)) / (1 - low))
    assert width == pytest.approx(0.5037, abs=1e-4)
    assert eye.width_ui == pytest.approx(width, abs=0.005)
    assert eye.centre_ps == pytest.approx(DELAY + (left + right) / 2, abs=3)


def bump(count, peak_ps, amplitude):
    times = STEP * np.arange(count)
    return amplitude * np.exp(-0.5 * ((times - peak_ps) / 20.0) ** 2)


def crosstalk_pair(count, peak_ps, on_rise, on_fall):
    r, f = bump(count, peak_ps, on_rise), bump(count, peak_ps, on_fall)
    return r + shifted(f), f + shifted(r)


@pytest.mark.parametrize("on_rise, on_fall", [(0.020, -0.035), (-0.035, 0.020)])
def test_crosstalk_worst_edge_in_both_orders(on_rise, on_fall):
    count = 3000
    peak = DELAY + 250.0
    high = crosstalk_pair(count, peak, on_rise, on_fall)
    low = crosstalk_pair(count, peak, 0.010, -0.005)
    pulses = make_pulses(10.0, 10.0, crosstalk={
        "crosstalk_rise_high": high[0], "crosstalk_fall_high": high[1],
        "crosstalk_rise_low": low[0], "crosstalk_fall_low": low[1]})
    times, upper, lower = peak_distortion.boundaries(pulses)
    index = int(np.argmin(np.abs(times - peak)))
    assert upper[index] == pytest.approx(VDD - 0.035, abs=1e-3)
    assert lower[index] == pytest.approx(0.010, abs=1e-3)


def test_crosstalk_records_of_victim_high_and_low_not_swapped():
    count = 3000
    peak = DELAY + 250.0
    strong = crosstalk_pair(count, peak, 0.060, -0.060)
    pulses = make_pulses(10.0, 10.0, crosstalk={
        "crosstalk_rise_high": strong[0], "crosstalk_fall_high": strong[1]})
    times, upper, lower = peak_distortion.boundaries(pulses)
    index = int(np.argmin(np.abs(times - peak)))
    assert upper[index] == pytest.approx(VDD - 0.060, abs=1e-3)
    assert lower[index] == pytest.approx(0.0, abs=1e-3)


def test_missing_record_fails():
    pulses = dataclasses.replace(make_pulses(UI / 2, UI / 2), fall=None)
    with pytest.raises(peak_distortion.PeakDistortionError, match="fall"):
        peak_distortion.worst_eye(pulses)


def test_not_a_number_fails():
    pulses = make_pulses(UI / 2, UI / 2)
    rise = pulses.rise.copy()
    rise[100] = np.nan
    with pytest.raises(peak_distortion.PeakDistortionError, match="finite"):
        peak_distortion.worst_eye(dataclasses.replace(pulses, rise=rise))


def test_unequal_records_fail():
    pulses = make_pulses(UI / 2, UI / 2)
    with pytest.raises(peak_distortion.PeakDistortionError, match="length"):
        peak_distortion.worst_eye(dataclasses.replace(pulses, fall=pulses.fall[:-10]))


def test_falling_pulse_with_swapped_sign_fails():
    pulses = make_pulses(UI / 2, UI / 2)
    with pytest.raises(peak_distortion.PeakDistortionError, match="garbled"):
        peak_distortion.worst_eye(dataclasses.replace(pulses, fall=-pulses.fall))


def test_short_records_fail():
    with pytest.raises(peak_distortion.PeakDistortionError, match="settle"):
        peak_distortion.worst_eye(make_pulses(UI, UI, length=2000.0))


def test_step_not_dividing_the_ui_fails():
    with pytest.raises(peak_distortion.PeakDistortionError, match="whole number"):
        peak_distortion.worst_eye(make_pulses(UI / 2, UI / 2), ui_ps=501)


def test_threshold_outside_the_swing_fails():
    with pytest.raises(peak_distortion.PeakDistortionError, match="threshold"):
        peak_distortion.worst_eye(make_pulses(UI / 2, UI / 2), threshold=VDD + 0.1)


# ------------------------------------------------------------------------------
# Pulse records from a run
# ------------------------------------------------------------------------------

EDGE_DELAY = 300e-12
RAMP       = 50e-12
CROSSTALK  = 0.020


def synthetic_run(crosstalk=CROSSTALK):
    """Slicer input of linear victim edges and neighbour bumps, one sign per edge."""
    victim, neighbour = pulse.bit_streams()
    time = np.arange(0, pulse.SLOTS * pulse.UI + 1e-12, 1e-12)
    value = np.zeros(time.size)
    for slot in range(1, pulse.SLOTS):
        change = victim[slot] - victim[slot - 1]
        if change:
            start = slot * pulse.UI + EDGE_DELAY
            value += change * VDD * np.clip((time - start) / RAMP, 0, 1)
        change = neighbour[slot] - neighbour[slot - 1]
        if change:
            peak = slot * pulse.UI + pulse.NEIGHBOUR + EDGE_DELAY
            value += change * crosstalk * np.exp(-0.5 * ((time - peak) / 20e-12) ** 2)
    return time, value, np.full(time.size, VDD / 2)


def test_records_from_a_known_run():
    time, value, vref = synthetic_run()
    pulses = pulse.extract(time, value, vref, VDD, "tt")
    step = pulses.step_ps * 1e-12
    top = int(round((EDGE_DELAY + RAMP + 200e-12) / step))
    assert (pulses.low, pulses.high) == pytest.approx((0.0, VDD), abs=1e-6)
    assert pulses.rise[top] == pytest.approx(VDD, abs=1e-6)
    assert pulses.fall[top] == pytest.approx(-VDD, abs=1e-6)
    assert pulses.rise[int(round(EDGE_DELAY / step)) - 5] == pytest.approx(0.0, abs=1e-6)
    peak = int(round((pulse.NEIGHBOUR + EDGE_DELAY) / step))
    for level in ("low", "high"):
        assert getattr(pulses, f"crosstalk_rise_{level}")[peak] == pytest.approx(CROSSTALK, abs=1e-4)
        assert getattr(pulses, f"crosstalk_fall_{level}")[peak] == pytest.approx(-CROSSTALK, abs=1e-4)
    assert pulses.vref == pytest.approx(VDD / 2)


def test_known_run_gives_an_open_eye():
    time, value, vref = synthetic_run()
    eye = peak_distortion.worst_eye(pulse.extract(time, value, vref, VDD, "tt"))
    assert eye.width_ui == pytest.approx(1.0, abs=0.02)
    assert eye.height_mv == pytest.approx(VDD * 1e3, abs=1)
    assert eye.centre_ps == pytest.approx(EDGE_DELAY * 1e12 + RAMP * 1e12 / 2 + UI / 2, abs=3)


def test_mux_inputs_lead_their_slots_by_one_period():
    victim, _ = pulse.bit_streams()
    times, even, odd = pulse.mux_inputs(victim)
    for period in range(len(even) - 1):
        assert even[period] == victim[2 * period + 2]
        assert odd[period] == victim[2 * period + 3]
    assert times[0] == pytest.approx(pulse.CK_PERIOD + pulse.MUX_LAUNCH)


def test_short_run_fails():
    time, value, vref = synthetic_run()
    keep = time < 0.8 * time[-1]
    with pytest.raises(pulse.PulseError, match="short"):
        pulse.extract(time[keep], value[keep], vref[keep], VDD, "tt")


def test_unsettled_record_fails():
    time, value, vref = synthetic_run()
    slot = pulse.RECORDS["rise"][0]
    value = value + 0.1 * (time > (slot + pulse.WINDOW_UI - 0.5) * pulse.UI) \
        * (time < (slot + pulse.WINDOW_UI) * pulse.UI)
    with pytest.raises(pulse.PulseError, match="rise is not settled"):
        pulse.extract(time, value, vref, VDD, "tt")


def test_garbled_run_fails():
    time, value, vref = synthetic_run()
    value[1000] = np.nan
    with pytest.raises(pulse.PulseError, match="finite"):
        pulse.extract(time, value, vref, VDD, "tt")


def test_pulse_file_round_trip(tmp_path):
    time, value, vref = synthetic_run()
    pulses = pulse.extract(time, value, vref, VDD, "ss", cpu_s=8.0)
    pulses.save(tmp_path / "pulses.npz")
    again = pulse.Pulses.load(tmp_path / "pulses.npz")
    assert again.corner == "ss" and again.cpu_s == 8.0
    assert np.array_equal(again.crosstalk_fall_high, pulses.crosstalk_fall_high)


def test_missing_pulse_file_fails(tmp_path):
    with pytest.raises(pulse.PulseError, match="unreadable"):
        pulse.Pulses.load(tmp_path / "pulses.npz")


# ------------------------------------------------------------------------------
# Budgets
# ------------------------------------------------------------------------------

def corner(**changes):
    values = dict(eye_width_ui=0.92, eye_height_mv=300.0, eye_early_ps=230.0,
                  eye_late_ps=230.0, ck_skew_ps=-8.7, path_delay_ps=4500.0,
                  delay_supply_ps_per_ns_pct=20.0, deskew_codes=(0, 32, 63),
                  deskew_delay_ps=(900.0, 1060.0, 1280.0), common_codes=(0, 64, 127),
                  common_delay_ps=(2290.0, 2950.0, 3600.0))
    values.update(changes)
    return SimpleNamespace(**values)


def test_budget_lines():
    lines = budget.lines(corner())
    assert lines["supply_jitter_ps"] == pytest.approx(90.0)
    assert lines["ck_skew_ps"] == pytest.approx(8.7)
    # the lane line's larger step, 220 ps over 31 codes, not its mean or the common line's
    assert lines["quantisation_ps"] == pytest.approx(220.0 / 31 / 2)
    assert lines["random_jitter_ps"] == pytest.approx(14.06)
    assert lines["aperture_ps"] == 10.0


def test_largest_step_of_each_line():
    assert budget.deskew_step_ps(corner()) == pytest.approx(220.0 / 31)
    first = corner(common_delay_ps=(2000.0, 2700.0, 3200.0))
    assert budget.deskew_step_ps(first, "common") == pytest.approx(700.0 / 64)
    second = corner(common_delay_ps=(2000.0, 2500.0, 3200.0))
    assert budget.deskew_step_ps(second, "common") == pytest.approx(700.0 / 63)
    with pytest.raises(budget.BudgetError, match="no line"):
        budget.deskew_step_ps(corner(), "track")


def test_margin_takes_duty_on_the_falling_edge_slicer():
    total = sum(budget.lines(corner()).values())
    early, late = budget.margin_ps(corner(), 51.5, 0.0)
    assert (early, late) == pytest.approx((230.0 - total, 230.0 - total - 15.0))
    early, late = budget.margin_ps(corner(), 48.5, 0.0)
    assert (early, late) == pytest.approx((230.0 - total - 15.0, 230.0 - total))


def test_margin_offset_and_duty_in_both_orders():
    total = sum(budget.lines(corner()).values())
    early, late = budget.margin_ps(corner(), 48.5, 10.0)
    assert (early, late) == pytest.approx((230.0 - total - 5.0, 230.0 - total - 10.0))
    early, late = budget.margin_ps(corner(), 51.5, -10.0)
    assert (early, late) == pytest.approx((230.0 - total - 10.0, 230.0 - total - 5.0))


def test_margin_of_an_unequal_eye_in_both_orders():
    one = budget.margin_ps(corner(eye_early_ps=200.0, eye_late_ps=260.0), 50.0, 0.0)
    other = budget.margin_ps(corner(eye_early_ps=260.0, eye_late_ps=200.0), 50.0, 0.0)
    assert one == pytest.approx(other[::-1])
    assert one[1] - one[0] == pytest.approx(60.0)


def test_voltage_margin_at_the_height_limit():
    assert budget.voltage_margin_mv(corner()) == pytest.approx(20.0)
    assert budget.voltage_margin_mv(corner(eye_height_mv=1692.0)) == pytest.approx(716.0)


def test_missing_budget_figure_fails():
    incomplete = corner()
    del incomplete.ck_skew_ps
    with pytest.raises(budget.BudgetError, match="ck_skew_ps"):
        budget.lines(incomplete)


def test_garbled_budget_figures_fail():
    with pytest.raises(budget.BudgetError, match="path_delay_ps"):
        budget.lines(corner(path_delay_ps=float("nan")))
    with pytest.raises(budget.BudgetError, match="lane line"):
        budget.lines(corner(deskew_codes=(0, 63, 32)))
    with pytest.raises(budget.BudgetError, match="common line"):
        budget.deskew_step_ps(corner(common_delay_ps=(2290.0, float("nan"), 3600.0)), "common")
    with pytest.raises(budget.BudgetError, match="finite"):
        budget.margin_ps(corner(), "nan", 0.0)


# ------------------------------------------------------------------------------
# Bathtub
# ------------------------------------------------------------------------------

Q_1E12 = 7.0344          # Gaussian tail of 1e-12, one side


def test_scan_width_with_random_jitter_alone():
    quiet = corner(delay_supply_ps_per_ns_pct=0.0, eye_early_ps=200.0, eye_late_ps=200.0)
    expected = (400.0 - 2 * budget.APERTURE_HALF_PS - 2 * Q_1E12 * 2.0) / UI
    assert bathtub.scan_width_ui(quiet) == pytest.approx(expected, abs=0.002)


def test_scan_width_with_supply_jitter():
    quiet = corner(delay_supply_ps_per_ns_pct=0.0, eye_early_ps=200.0, eye_late_ps=200.0)
    noisy = corner(delay_supply_ps_per_ns_pct=10.0, path_delay_ps=5000.0,
                   eye_early_ps=200.0, eye_late_ps=200.0)
    clean = bathtub.scan_width_ui(quiet)
    width = bathtub.scan_width_ui(noisy)
    assert clean - 2 * 50.0 / UI < width < clean - 2 * 40.0 / UI


def test_scan_width_of_an_unequal_eye_in_both_orders():
    one = bathtub.scan_width_ui(corner(eye_early_ps=180.0, eye_late_ps=240.0))
    other = bathtub.scan_width_ui(corner(eye_early_ps=240.0, eye_late_ps=180.0))
    assert one == pytest.approx(other, abs=0.001)
    phase, rate = bathtub.bathtub(corner(eye_early_ps=180.0, eye_late_ps=240.0))
    passing = phase[rate <= 1e-12]
    assert (passing[0] + passing[-1]) / 2 == pytest.approx(30.0, abs=1.0)


def test_closed_eye_has_no_scan_width():
    assert bathtub.scan_width_ui(corner(eye_early_ps=60.0, eye_late_ps=60.0)) == 0.0


def test_bad_bathtub_inputs_fail():
    with pytest.raises(bathtub.BathtubError):
        bathtub.scan_width_ui(corner(), ber=0.0)
    with pytest.raises(bathtub.BathtubError):
        bathtub.error_rate([0.0], 200.0, 200.0, 0.0, 10.0)
    incomplete = corner()
    del incomplete.eye_late_ps
    with pytest.raises(budget.BudgetError, match="eye_late_ps"):
        bathtub.scan_width_ui(incomplete)


def test_deck_includes_the_netlist_first(tmp_path):
    env = SimpleNamespace(netlist=tmp_path / "cells.spice", header=tmp_path / "header.spice",
                          vdd=1.71)
    text = pulse.pulse_deck(env, "pulse.dat")
    includes = [line.split()[1] for line in text.splitlines() if line.startswith(".include")]
    assert includes[:2] == [str(env.netlist), str(env.header)]
    for cell in ("tx_ddr_mux", "tx_driver", "rx_slicer", "rx_reference", "interposer"):
        assert f" {cell}\n" in text
    assert "set num_threads=1" in text
    assert f"tran 1p {pulse.SLOTS * pulse.UI:.4e}" in text
    assert "vsupply_rx    vdd_rx    0 1.71" in text


# ------------------------------------------------------------------------------
# Margin plot
# ------------------------------------------------------------------------------

def test_margin_plot_is_small_and_named(tmp_path, monkeypatch):
    from model import plot_margin

    monkeypatch.setattr(plot_margin.parameters, "load", lambda path: corner(name="ss"))
    output = tmp_path / "margin_scan.png"
    width = plot_margin.plot(tmp_path / "model_ss.toml", output)
    assert width == pytest.approx(bathtub.scan_width_ui(corner()))
    header = output.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    assert (int.from_bytes(header[16:20], "big"), int.from_bytes(header[20:24], "big")) == (600, 400)


def test_margin_plot_of_a_missing_set_fails(tmp_path):
    from model import parameters, plot_margin

    with pytest.raises(parameters.ParameterError):
        plot_margin.plot(tmp_path / "model_nokit.toml", tmp_path / "margin_scan.png")
