# ==============================================================================
# test_deskew_bench.py  Tests of the deskew post script's own parts
# ==============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bench_signals import NS, PS, VDD, corner_grid, levels_wave, load, pulses, table

deskew = load("deskew_post")

CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "deskew_post.py"


# ------------------------------------------------------------------------------
# Code schedule written into the deck
# ------------------------------------------------------------------------------

def test_schedule_sweep_trims_and_steps():
    changes, trims, trim_stop, stop = deskew.schedule()
    assert [code for _, code in changes[:64]] == list(range(64))
    assert [time for time, _ in changes[:64]] == pytest.approx(np.arange(64) * 5 * NS)

    # trim codes 0 to 15 at code 32 after the sweep, then trim code 8 again
    assert changes[64] == (pytest.approx(320 * NS), 32)
    assert trims[0] == (0.0, 8)
    assert [trim for _, trim in trims[1:]] == list(range(16)) + [8]
    assert [time for time, _ in trims[1:]] == pytest.approx(320 * NS + np.arange(17) * 5 * NS)
    assert trim_stop == pytest.approx(400 * NS)
    assert changes[65] == (pytest.approx(400 * NS), 15)

    # 16 steps each between 31 and 32 and between 15 and 16, none from code 32
    steps = [(time, before, after) for (_, before), (time, after) in zip(changes[64:], changes[65:])
             if {before, after} in ({31, 32}, {15, 16})]
    assert len(steps) == 32
    for pair in ({31, 32}, {15, 16}):
        for upwards in (True, False):
            times = [time for time, before, after in steps if {before, after} == pair and (after > before) == upwards]
            phases = np.sort(np.round((np.array(times) % NS) / (NS / 8)) % 8)
            assert list(phases) == list(range(8))

    # every code of the steps is held long enough for the count
    times = np.array([time for time, _ in changes[65:]] + [stop])
    assert np.diff(times).min() >= 3 * NS - 1e-15


def test_bit_source_edges():
    changes = [(0.0, 0), (1 * NS, 1), (2 * NS, 3), (3 * NS, 2)]
    lines = deskew.bit_source(0, changes)
    assert lines[0] == "vcode0 source0 0 pwl("
    assert lines[1] == "+ 0n 0  0.98n 0  1.02n {vdd}  2.98n {vdd}  3.02n 0"
    assert lines[-1] == "rcode0 source0 code0 100"
    lines = deskew.bit_source(1, changes)
    assert lines[1] == "+ 0n 0  1.98n 0  2.02n {vdd}"


def test_bit_source_of_a_trim_bit():
    lines = deskew.bit_source(3, [(0.0, 8), (1 * NS, 0), (2 * NS, 15)], "trim", "trim_source")
    assert lines[0] == "vtrim3 trim_source3 0 pwl("
    assert lines[1] == "+ 0n {vdd}  0.98n {vdd}  1.02n 0  1.98n 0  2.02n {vdd}"
    assert lines[-1] == "rtrim3 trim_source3 trim3 100"


def test_deck_holds_the_generated_schedule():
    assert deskew.deck_schedule() == deskew.schedule_text()


def test_deck_schedule_rejects_a_deck_without_marker(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.end\n")
    with pytest.raises(ValueError, match="Code schedule"):
        deskew.deck_schedule(deck)
    with pytest.raises(ValueError, match="Code schedule"):
        deskew.write_schedule(deck)


# ------------------------------------------------------------------------------
# Trim codes
# ------------------------------------------------------------------------------

HOLD = 5 * NS
TRIM_START = 64 * HOLD
TRIM_STOP = TRIM_START + 16 * HOLD

# ck of trim code k at code 32: rise 20 ps less 1.5 ps a code from code 8,
# fall 28 ps plus 1.5 ps a code, with a 0.5 ps a code drift of both, behind
# out; out rises 1.2 ns plus 2 ps a code after the clock and falls 8 ps later
TRIMS = np.arange(16)
TRIM_RISE = 20 * PS - 1.5 * PS * (TRIMS - 8) + 0.5 * PS * TRIMS
TRIM_FALL = 28 * PS + 1.5 * PS * (TRIMS - 8) + 0.5 * PS * TRIMS


def record(trim_order=tuple(range(16)), steps=False, mismatch=1.0, trim_rise=TRIM_RISE,
           trim_fall=TRIM_FALL):
    """Sweep, trim codes at code 32 and, with steps, trim code 8 at code 15 to the end."""
    code_changes = [(code * HOLD, code) for code in range(64)] + [(TRIM_START, 32)]
    trim_changes = [(0.0, 8)] + [(TRIM_START + index * HOLD, trim)
                                 for index, trim in enumerate(trim_order)]
    stop = TRIM_STOP
    if steps:
        code_changes.append((TRIM_STOP, 15))
        trim_changes.append((TRIM_STOP, 8))
        stop = TRIM_STOP + 6 * NS

    def held(changes, when):
        starts = np.array([start for start, _ in changes])
        values = np.array([value for _, value in changes])
        return values[np.searchsorted(starts, when, side="right") - 1]

    rises = 0.5 * NS + NS * np.arange(int(round(stop / NS)))
    falls = rises + 0.5 * NS
    out_rises = rises + 1.2 * NS + 2 * PS * held(code_changes, rises)
    out_falls = falls + 1.2 * NS + 2 * PS * held(code_changes, falls) + 8 * PS
    ck_rises = out_rises + trim_rise[held(trim_changes, rises)]
    ck_falls = out_falls + trim_fall[held(trim_changes, falls)]
    waves = {"in": pulses(rises, falls), "out": pulses(out_rises, out_falls),
             "ck": pulses(ck_rises, ck_falls)}
    for name, changes, bits in (("code", code_changes, 6), ("trim", trim_changes, 4)):
        for bit in range(bits):
            waves[f"{name}{bit}"] = levels_wave([start for start, _ in changes[1:]],
                                                [(value >> bit) & 1 for _, value in changes])
    flat = np.array([0.0, stop])
    waves.update({"vdd": (flat, np.full(2, VDD)), "i(vdd)": (flat, np.full(2, -1e-3)),
                  "mismatch": (flat, np.full(2, mismatch))})
    return table(corner_grid(*waves.values(), stop=stop), **waves)


def test_trim_segments():
    data = record()
    segments, stop, steps = deskew.trim_segments(data["time"], data, VDD / 2)
    assert [trim for _, trim in segments] == list(range(16))
    # a change starts at the first sample past the crossing of its first bit
    assert [start for start, _ in segments] == pytest.approx(TRIM_START + np.arange(16) * HOLD,
                                                             abs=25 * PS)
    assert stop == pytest.approx(TRIM_STOP)
    assert steps is False

    data = record(steps=True, mismatch=0.0)
    segments, stop, steps = deskew.trim_segments(data["time"], data, VDD / 2)
    assert len(segments) == 16
    assert stop == pytest.approx(TRIM_STOP, abs=25 * PS)
    assert steps is True


def test_trim_segments_rejects():
    order = list(range(16))
    order[3], order[4] = order[4], order[3]
    data = record(tuple(order))
    with pytest.raises(ValueError, match="trim codes run"):
        deskew.trim_segments(data["time"], data, VDD / 2)
    data = record(tuple(range(15)))
    with pytest.raises(ValueError, match="trim codes run"):
        deskew.trim_segments(data["time"], data, VDD / 2)
    data = record()
    del data["trim2"]
    with pytest.raises(ValueError, match="trim2"):
        deskew.trim_segments(data["time"], data, VDD / 2)


def test_trim_sweep_delay_and_duty():
    data = record()
    segments, stop, _ = deskew.trim_segments(data["time"], data, VDD / 2)
    # the delay to ck at code 32 lies above a period, which the unwrap needs
    expected = 1.2 * NS + 64 * PS + 24 * PS
    rise, fall, duty = deskew.trim_sweep(data["time"], data["in"], data["ck"], VDD / 2, segments,
                                         stop, expected)
    assert rise == pytest.approx(1.264 * NS + TRIM_RISE, abs=0.01 * PS)
    assert fall == pytest.approx(1.272 * NS + TRIM_FALL, abs=0.01 * PS)
    assert duty == pytest.approx(50 + 100 * (8 * PS + TRIM_FALL - TRIM_RISE) / NS, abs=1e-6)

    # a code held too briefly to settle is refused
    short = [(start, trim) for start, trim in segments]
    short[5] = (segments[6][0] - 2.5 * NS, 5)
    with pytest.raises(ValueError, match="trim code 5"):
        deskew.trim_sweep(data["time"], data["in"], data["ck"], VDD / 2, short, stop, expected)


def test_trim_figures_known_answer():
    # 0.3 % a code and 0.5 ps a code of drift of the mean delay
    rise = 1.2 * NS - 1.5 * PS * (TRIMS - 8) + 0.5 * PS * TRIMS
    fall = rise + 3 * PS * (TRIMS - 8)
    duty = 50.0 + 0.3 * (TRIMS - 8)
    printed = deskew.trim_figures(rise, fall, duty)
    assert list(printed) == ["trim_range_low_pct", "trim_range_high_pct", "trim_step_max_pct",
                             "trim_monotonic", "trim_delay_shift_ps"] + [
                                 f"trim_shift_code{trim}_pct" for trim in range(16)]
    assert [float(printed[f"trim_shift_code{trim}_pct"]) for trim in range(16)] == \
        pytest.approx(list(0.3 * (TRIMS - 8)))
    assert float(printed["trim_range_low_pct"]) == pytest.approx(-2.4)
    assert float(printed["trim_range_high_pct"]) == pytest.approx(2.1)
    assert float(printed["trim_step_max_pct"]) == pytest.approx(0.3)
    assert printed["trim_monotonic"] == "1"
    assert float(printed["trim_delay_shift_ps"]) == pytest.approx(7.5)


@pytest.mark.parametrize("where", [0, 14])
def test_trim_figures_worst_step_at_either_end(where):
    duty = 50.0 + 0.3 * (TRIMS - 8)
    duty[where + 1:] += 0.15
    delay = np.full(16, 1.2 * NS)
    delay[15 - where] += 2 * PS
    printed = deskew.trim_figures(delay, delay, duty)
    assert float(printed["trim_step_max_pct"]) == pytest.approx(0.45)
    assert float(printed["trim_delay_shift_ps"]) == pytest.approx(2.0)
    assert printed["trim_monotonic"] == "1"


@pytest.mark.parametrize("where", [2, 12])
def test_trim_figures_not_monotonic(where):
    duty = 50.0 + 0.3 * (TRIMS - 8)
    duty[where + 1:] -= 0.8
    delay = np.full(16, 1.2 * NS)
    printed = deskew.trim_figures(delay, delay, duty)
    assert printed["trim_monotonic"] == "0"
    assert float(printed["trim_step_max_pct"]) == pytest.approx(0.5)


def test_trim_figures_rejects():
    delay = np.full(16, 1.2 * NS)
    duty = 50.0 + 0.3 * (TRIMS - 8)
    with pytest.raises(ValueError, match="15"):
        deskew.trim_figures(delay[:15], delay[:15], duty[:15])
    duty[4] = np.nan
    with pytest.raises(ValueError, match="finite"):
        deskew.trim_figures(delay, delay, duty)


# Line figures of the sample follow from 2 ps a code and an 8 ps longer fall;
# ck adds the trim's rise and fall, 20 and 28 ps at trim code 8, plus 4 ps.
SAMPLE_FIGURES = {
    "delay_code0_ps": 1204.0, "delay_code32_ps": 1268.0, "delay_code63_ps": 1330.0,
    "delay_mid_ps": 1268.0, "range_ps": 126.0, "min_step_ps": 2.0, "max_step_ps": 2.0,
    "duty_shift_pct": 0.0, "duty_code32_pct": 50.8, "ck_duty_shift_pct": 0.0,
    "ck_duty_code32_pct": 51.6, "power_mw": 1.8, "energy_pj_per_bit": 0.9,
    "trim_range_low_pct": -2.4, "trim_range_high_pct": 2.1, "trim_step_max_pct": 0.3,
    "trim_monotonic": 1, "trim_delay_shift_ps": 7.5,
    **{f"trim_shift_code{trim}_pct": 0.3 * (trim - 8) for trim in range(16)},
}


def test_run_figures_of_a_sample():
    printed = deskew.run_figures(record())
    assert list(printed) == list(SAMPLE_FIGURES)
    for key, value in SAMPLE_FIGURES.items():
        assert float(printed[key]) == pytest.approx(value, abs=0.006), key


def test_run_figures_rejects():
    # a sample that goes on after the trim codes, and a corner run that stops there
    with pytest.raises(ValueError, match="mismatch sample must end"):
        deskew.run_figures(record(steps=True, mismatch=1.0))
    with pytest.raises(ValueError, match="single-code steps"):
        deskew.run_figures(record(mismatch=0.0))
    data = record()
    del data["ck"]
    with pytest.raises(ValueError, match="ck"):
        deskew.run_figures(data)


def write_record(path, data):
    names = ["time"] + [f"v({name})" for name in data.names if name not in ("time", "i(vdd)")]
    names.append("i(vdd)")
    columns = [data[name[2:-1] if name.startswith("v(") else name] for name in names]
    rows = np.column_stack(columns)
    path.write_text(" ".join(names) + "\n"
                    + "\n".join(" ".join(f"{value:.12g}" for value in row) for row in rows) + "\n")


def test_script_on_a_sample(tmp_path):
    write_record(tmp_path / "deskew.txt", record())
    shutil.copy(CASES / "common_cpu.txt", tmp_path / "deskew_cpu.txt")
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(printed) == list(SAMPLE_FIGURES) + ["cpu_s"]
    assert float(printed["cpu_s"]) > 0
    assert printed["trim_monotonic"] == "1"
    assert float(printed["trim_range_low_pct"]) == pytest.approx(-2.4, abs=0.001)


def test_script_fails_without_its_cpu_record(tmp_path):
    write_record(tmp_path / "deskew.txt", record())
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "no CPU record" in result.stderr


# ------------------------------------------------------------------------------
# Script on bad tables and options
# ------------------------------------------------------------------------------

def run_script(folder, *options):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT), *options], env=environment,
                          capture_output=True, text=True)


@pytest.mark.parametrize("case", ["deskew_garbled", "deskew_no_flag"])
def test_script_fails_on_bad_tables(case):
    result = run_script(CASES / case)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("deskew_post: ")


def test_script_refuses_other_options(tmp_path):
    result = run_script(tmp_path, "--schedules")
    assert result.returncode != 0
    assert "the only option is --schedule" in result.stderr
