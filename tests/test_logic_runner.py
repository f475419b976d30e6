# ==============================================================================
# test_logic_runner.py  Runner results and environment measurements
# ==============================================================================

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "logic" / "tb"))

import runner  # noqa: E402
from model import environment  # noqa: E402


def result_folder(tmp_path, checks, results="runner_results_pass.xml"):
    shutil.copy(CASES / checks, tmp_path / "checks.txt")
    shutil.copy(CASES / results, tmp_path / "results.xml")
    return tmp_path


def duty_trace():
    rows = [line.split() for line in (CASES / "runner_duty_trace.txt").read_text().splitlines()
            if line and not line.startswith("#")]
    table = np.array(rows, dtype=float)
    return table[:, 0], table[:, 1]


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def test_figures_of_a_passing_case(tmp_path):
    figures = runner.case_result(result_folder(tmp_path, "runner_checks_pass.txt"), "train")
    assert figures["dcc_code"] == 66
    assert figures["codes_per_ui"] == pytest.approx(48.25)
    assert figures["duty_ck_pct"] == pytest.approx(50.1124)
    assert figures["status"] == 161
    assert sorted(figures) == sorted(runner.FIGURES["train"])


def test_figure_lists_are_read():
    path = CASES / "runner_checks_pass.txt"
    text = path.read_text().replace("figure train flags = 0", "figure train flags = [12, 30]")
    figures = runner.read_figures_text(text, "train", path)
    assert figures["flags"] == [12, 30]


def test_garbled_figure_fails(tmp_path):
    with pytest.raises(runner.RunnerError, match="codes_per_ui is not a number"):
        runner.case_result(result_folder(tmp_path, "runner_checks_garbled.txt"), "train")


@pytest.mark.parametrize("value", ["NaN", "true", "\"50\"", "[1, \"a\"]", "50 %", ""])
def test_figure_that_is_no_number_fails(value):
    text = f"figure train dcc_code = {value}\n"
    with pytest.raises(runner.RunnerError):
        runner.read_figures_text(text, "train", "inline")


def test_figure_written_twice_fails():
    text = "figure train dcc_code = 66\nfigure train dcc_code = 67\n"
    with pytest.raises(runner.RunnerError, match="twice"):
        runner.read_figures_text(text, "train", "inline")


def test_missing_figure_fails(tmp_path):
    with pytest.raises(runner.RunnerError, match="left out status"):
        runner.case_result(result_folder(tmp_path, "runner_checks_missing.txt"), "train")


def test_failed_check_fails(tmp_path):
    folder = result_folder(tmp_path, "runner_checks_fail.txt", "runner_results_fail.xml")
    with pytest.raises(runner.RunnerError, match="link_up"):
        runner.case_result(folder, "train")


def test_failed_case_without_failed_check_fails(tmp_path):
    folder = result_folder(tmp_path, "runner_checks_pass.txt", "runner_results_fail.xml")
    with pytest.raises(runner.RunnerError, match="with no failed check"):
        runner.case_result(folder, "train")


def test_unfinished_case_fails(tmp_path):
    folder = result_folder(tmp_path, "runner_checks_pass.txt")
    lines = (folder / "checks.txt").read_text().splitlines()
    (folder / "checks.txt").write_text("\n".join(line for line in lines if "done" not in line) + "\n")
    with pytest.raises(runner.RunnerError, match="did not finish"):
        runner.case_result(folder, "train")


def test_other_case_in_results_fails(tmp_path):
    with pytest.raises(runner.RunnerError, match="no result for environment"):
        runner.case_result(result_folder(tmp_path, "runner_checks_pass.txt"), "environment")


def test_missing_files_fail(tmp_path):
    with pytest.raises(runner.RunnerError, match="no results file"):
        runner.case_result(tmp_path, "train")
    shutil.copy(CASES / "runner_results_pass.xml", tmp_path / "results.xml")
    with pytest.raises(runner.RunnerError, match="no check file"):
        runner.case_result(tmp_path, "train")


def test_unknown_case_and_stimulus_fail(tmp_path):
    with pytest.raises(runner.RunnerError, match="no case"):
        runner.run(tmp_path, "lane_scan", CASES / "model_tt.toml")
    with pytest.raises(runner.RunnerError, match="takes no phase_ps"):
        runner.run(tmp_path, "train", CASES / "model_tt.toml", phase_ps=10.0)
    with pytest.raises(runner.RunnerError, match="no parameter file"):
        runner.run(tmp_path, "train", tmp_path / "model_nokit.toml")


# ------------------------------------------------------------------------------
# Settling and worst duty
# ------------------------------------------------------------------------------

def test_settle_time_of_known_trace():
    times, duty = duty_trace()
    windows = [(0.0, 3000.0), (3000.0, 6000.0)]
    assert environment.settle_ms(times, duty, windows[:1]) == pytest.approx(0.81)
    assert environment.settle_ms(times, duty, windows[1:]) == pytest.approx(1.2)
    assert environment.settle_ms(times, duty, windows) == pytest.approx(1.2)
    assert environment.settle_ms(times, duty, windows[::-1]) == pytest.approx(1.2)


def test_settle_time_with_the_longer_step_first():
    times, duty = duty_trace()
    first = times < 3000
    swapped_times = np.concatenate([times[~first] - 3000.0, times[first] + 3000.0 + 1e-3])
    swapped_duty = np.concatenate([duty[~first], duty[first]])
    windows = [(0.0, 3000.0), (3000.0, 6001.0)]
    assert environment.settle_ms(swapped_times, swapped_duty, windows) == pytest.approx(1.2)
    assert environment.settle_ms(swapped_times, swapped_duty, windows[1:]) == pytest.approx(0.81, abs=1e-5)


def test_settle_time_is_zero_inside_the_band():
    times = np.arange(0.0, 100.0)
    duty = 50.0 + 2.9 * np.sin(times)
    assert environment.settle_ms(times, duty, [(0.0, 99.0)]) == 0.0


def test_duty_still_outside_never_settles():
    times, duty = duty_trace()
    duty = duty.copy()
    duty[-1] = 53.5
    assert environment.settle_ms(times, duty, [(3000.0, 6000.0)]) == float("inf")


@pytest.mark.parametrize("bad", ["nan", "empty", "backwards", "no_point"])
def test_garbled_trace_fails(bad):
    times, duty = duty_trace()
    windows = [(0.0, 3000.0)]
    if bad == "nan":
        duty = duty.copy()
        duty[3] = np.nan
    elif bad == "empty":
        times, duty = times[:0], duty[:0]
    elif bad == "backwards":
        times = times[::-1]
    else:
        windows = [(7000.0, 8000.0)]
    with pytest.raises(ValueError):
        environment.settle_ms(times, duty, windows)


def test_worst_duty_in_both_orders():
    assert environment.worst_duty_pct([48.0, 52.5]) == pytest.approx(52.5)
    assert environment.worst_duty_pct([52.5, 48.0]) == pytest.approx(52.5)
    assert environment.worst_duty_pct([47.2, 52.5]) == pytest.approx(47.2)
    assert environment.worst_duty_pct([52.5, 47.2]) == pytest.approx(47.2)
    times, duty = duty_trace()
    assert environment.worst_duty_pct(duty) == pytest.approx(53.4)
    assert environment.worst_duty_pct(duty[::-1]) == pytest.approx(53.4)


def test_worst_duty_of_garbled_input_fails():
    with pytest.raises(ValueError):
        environment.worst_duty_pct([])
    with pytest.raises(ValueError):
        environment.worst_duty_pct([50.0, np.nan])


# ------------------------------------------------------------------------------
# Fast edges and stimulus profiles
# ------------------------------------------------------------------------------

def test_outage_of_known_flags():
    times = np.arange(0.0, 20.0, 0.5)
    failing = (times >= 2.0) & (times < 5.0)
    lost, recovery = environment.outage(times, failing, 1.0)
    assert lost == pytest.approx(3.0)
    assert recovery == pytest.approx(4.0)
    assert environment.outage(times, np.zeros_like(failing), 1.0) == (0.0, 0.0)
    failing[-1] = True
    assert environment.outage(times, failing, 1.0)[1] == float("inf")


def test_outage_of_garbled_input_fails():
    with pytest.raises(ValueError):
        environment.outage([0.0, 1.0, 2.0], [True, False], 0.0)
    with pytest.raises(ValueError):
        environment.outage([0.0, 2.0, 1.0], [True, False, False], 0.0)


def test_supply_steps_slewed_and_fast():
    steps = [(0.0, -5.0), (100.0, 5.0, 0.1)]
    # 90 mV at 10 mV/us takes 9 us
    assert environment.supply_pct([4.5, 9.0, 50.0], steps) == pytest.approx([-2.5, -5.0, -5.0])
    assert environment.supply_pct([100.05, 100.1, 200.0], steps) == pytest.approx([-2.5, 0.0, 0.0])


# ------------------------------------------------------------------------------
# Victim lane, deskew table and duty profiles
# ------------------------------------------------------------------------------

@pytest.fixture
def corner():
    from model import parameters
    return parameters.corner("tt")


def test_victim_lane_has_no_skew(corner):
    from model import lanes
    drawn = lanes.draw(corner)
    assert drawn[0].skew_ps == 0.0
    assert any(lane.skew_ps != 0.0 for lane in drawn[1:])


def test_lane_offset_moves_the_sampling_instant(corner):
    import dataclasses

    from model import lanes
    lane = lanes.Lane(skew_ps=0.0, rotation=0, even_first=False, word_delay=0)
    base = dataclasses.replace(corner, lane_offset_ps=0.0)
    later = dataclasses.replace(corner, lane_offset_ps=40.0)
    moved = lanes.sampling_offset_ps(later, lane, 64, 32) - lanes.sampling_offset_ps(base, lane, 64, 32)
    assert (moved + 250.0) % 500.0 - 250.0 == pytest.approx(40.0)


def test_uneven_eye_shifts_the_passing_run(corner):
    import dataclasses

    from model import deskew, lanes
    lane = lanes.Lane(skew_ps=0.0, rotation=0, even_first=False, word_delay=0)
    even = dataclasses.replace(corner, eye_early_ps=200.0, eye_late_ps=200.0)
    late = dataclasses.replace(corner, eye_early_ps=150.0, eye_late_ps=250.0)
    centres = []
    for case in (even, late):
        flags = [bool(lanes.passes(case, lane, code, 32)) for code in range(deskew.COMMON_CODES)]
        run = lanes.chosen_run(flags)
        centres.append((run[0] + run[1]) / 2)

    # The scan sweeps the common line. A later right edge moves the centre of
    # the passing run to later codes, taken within one UI because the nearest
    # run may lie in another eye.
    step = deskew.common_step_ps(corner)
    per_ui = 500.0 / step
    moved = (centres[1] - centres[0] + per_ui / 2) % per_ui - per_ui / 2
    assert moved == pytest.approx(50.0 / step, abs=1.0)


def test_line_tables_interpolate(corner):
    import dataclasses

    from model import deskew
    table = dataclasses.replace(corner, common_codes=(0, 64, 127), common_delay_ps=(1000.0, 1500.0, 1700.0),
                                deskew_codes=(0, 16, 63), deskew_delay_ps=(400.0, 500.0, 700.0))
    assert deskew.common_delay_ps(table, 32) == pytest.approx(1250.0)
    assert deskew.common_delay_ps(table, 127) == pytest.approx(1700.0)
    assert deskew.common_step_ps(table) == pytest.approx(700.0 / 127)
    assert deskew.lane_delay_ps(table, 8) == pytest.approx(450.0)
    assert deskew.lane_delay_ps(table, 63) == pytest.approx(700.0)
    assert deskew.lane_step_ps(table) == pytest.approx(300.0 / 63)


def test_duty_follows_supply_and_temperature(corner):
    import dataclasses

    from model import duty
    sensitive = dataclasses.replace(corner, duty_supply_pct_per_pct=0.2, duty_temperature_pct_per_c=-0.01)
    base = duty.ck_duty_pct(sensitive, 64)
    changed = duty.ck_duty_pct(sensitive, 64, 50.0, np.array([-5.0, 0.0]), np.array([0.0, 100.0]))
    assert changed - base == pytest.approx([-1.0, -1.0])


def test_path_drift_follows_temperature(corner):
    import dataclasses
    warm = dataclasses.replace(corner, delay_temperature_ppm_per_c=1000.0, delay_supply_ps_per_ns_pct=20.0)
    assert environment.path_drift_ps(warm, 4.0, 0.0, 50.0) == pytest.approx(200.0)
    assert environment.path_drift_ps(warm, 4.0, -1.0, 0.0) == pytest.approx(80.0)
    assert environment.supply_jitter_ps(warm, 4.5) == pytest.approx(90.0)


def test_lost_clock_without_receiver_extremes_fails(corner):
    import dataclasses

    from model import duty
    unmeasured = dataclasses.replace(corner, lost_high_above=None)
    with pytest.raises(ValueError, match="no receiver extremes"):
        duty.lost_level(unmeasured, 0)


def test_lane_block_packs_each_sample_together():
    from link_model import LinkModel
    bits = np.zeros((4, 16), dtype=np.uint8)
    bits[0, 0] = bits[1, 3] = bits[3, 15] = 1
    assert LinkModel.pack(bits) == (1 << 0) | (1 << 19) | (1 << 63)
    assert LinkModel.pack(np.array([1, 0, 0, 1, 0, 0, 0, 0], dtype=np.uint8)) == 0b1001


def test_lane_duty_takes_offset_and_trim(corner):
    from unittest import mock

    from link_model import BLOCK, LinkModel
    from model import duty
    model = LinkModel(mock.MagicMock(), corner)
    model.duty_offsets_pct = np.array([0.0, 2.0, -1.0] + [0.0] * 13)
    model.trim_codes[2].add(0.0, 12)
    code = int(model.dcc_codes.values[-1])
    base = model.ck_duty_pct(code)
    assert model.lane_duty_pct(1, code) == pytest.approx(base + 2.0)
    assert model.lane_duty_pct(2, code) == pytest.approx(base - 1.0 + corner.trim_duty_pct[12])
    assert model.lane_duty_pct(1, code, 4) == pytest.approx(base + 2.0 + duty.trim_shift_pct(corner, 4))

    # share of high samples per lane over an even sweep of phases
    times = 3000.0 + np.arange(16 * BLOCK) * 1e6 / 113.7
    shares = model.lane_bits(times).mean(axis=0) * 100
    bias = corner.sampler_bias_ps / 10.0
    assert shares[0] == pytest.approx(base + bias, abs=0.1)
    assert shares[1] == pytest.approx(base + bias + 2.0, abs=0.1)
    assert shares[2] == pytest.approx(base + bias - 1.0 + corner.trim_duty_pct[12], abs=0.1)


# ------------------------------------------------------------------------------
# Shared build
# ------------------------------------------------------------------------------

def shared_setup(tmp_path, monkeypatch):
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    (rtl / "a.sv").write_text("module a; endmodule\n")
    (tmp_path / "harness.sv").write_text("module harness; endmodule\n")
    shared = tmp_path / "shared"
    (shared / "sim").mkdir(parents=True)
    (shared / "sim" / runner.TOP).write_text("")
    monkeypatch.setattr(runner, "RTL", rtl)
    monkeypatch.setattr(runner, "TESTBENCH", tmp_path)
    monkeypatch.setattr(runner, "SHARED", shared)
    builds = []
    monkeypatch.setattr(runner, "build", lambda folder, build_dir=None: builds.append(build_dir) or "runner")
    return rtl, shared, builds


def test_fingerprint_follows_every_source(tmp_path, monkeypatch):
    rtl, _, _ = shared_setup(tmp_path, monkeypatch)
    first = runner.fingerprint()
    (rtl / "a.sv").write_text("module a; wire w; endmodule\n")
    second = runner.fingerprint()
    (rtl / "b.sv").write_text("module b; endmodule\n")
    third = runner.fingerprint()
    assert len({first, second, third}) == 3


def test_matching_stamp_takes_the_shared_build(tmp_path, monkeypatch):
    _, shared, builds = shared_setup(tmp_path, monkeypatch)
    (shared / "fingerprint").write_text(runner.fingerprint() + "\n")
    assert runner.harness(tmp_path / "run") == ("runner", shared / "sim")
    assert builds == [shared / "sim"]


@pytest.mark.parametrize("stamp", [None, "0" * 64, ""])
def test_patched_or_missing_stamp_builds_its_own(tmp_path, monkeypatch, stamp):
    rtl, shared, builds = shared_setup(tmp_path, monkeypatch)
    if stamp is not None:
        (shared / "fingerprint").write_text(stamp)
    assert runner.harness(tmp_path / "run") == ("runner", tmp_path / "run" / "sim")
    assert builds == [None]


def test_stamp_of_other_sources_builds_its_own(tmp_path, monkeypatch):
    rtl, shared, builds = shared_setup(tmp_path, monkeypatch)
    (shared / "fingerprint").write_text(runner.fingerprint() + "\n")
    (rtl / "a.sv").write_text("module a; wire patched; endmodule\n")
    assert runner.harness(tmp_path / "run")[1] == tmp_path / "run" / "sim"
    assert builds == [None]
