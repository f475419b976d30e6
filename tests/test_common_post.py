# ==============================================================================
# test_common_post.py  Tests of the common post script's own parts
# ==============================================================================

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bench_signals import NS, PS, load

common = load("common_post")
line = load("line_post")

CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "common_post.py"

# code 0 of the line at ff, tt and ss, schematic
DELAYS = [1.88 * NS, 2.34 * NS, 3.03 * NS]


# ------------------------------------------------------------------------------
# Code schedule written into the deck
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("first_delay", DELAYS)
def test_schedule_sweep_and_steps(first_delay):
    changes, sweep_stop, stop = common.schedule(first_delay)
    times = np.array([time for time, _ in changes] + [stop])
    assert [code for _, code in changes[:128]] == list(range(128))
    assert changes[0][0] == 0.0
    assert sweep_stop == pytest.approx(changes[127][0] + first_delay * (1 + common.GROWTH)
                                       + common.MEASURE)

    # each code of the sweep holds its own delay, grown by GROWTH over the codes
    holds = np.diff(times[:129])[:127]
    needed = first_delay * (1 + common.GROWTH * np.arange(127) / 127) + common.MEASURE
    assert holds == pytest.approx(needed, abs=1e-15)

    # the steps start half a period after a clock period begins
    assert changes[128] == (pytest.approx(math.ceil(sweep_stop / NS) * NS + 0.5 * NS), 63)
    assert changes[128][0] >= sweep_stop

    # 16 steps each between 63 and 64 and between 31 and 32
    steps = [(time, before, after) for (_, before), (time, after) in zip(changes[128:], changes[129:])
             if {before, after} in ({63, 64}, {31, 32})]
    assert len(steps) == 32
    for pair in ({63, 64}, {31, 32}):
        for upwards in (True, False):
            times_of = [time for time, before, after in steps if {before, after} == pair and (after > before) == upwards]
            phases = np.sort(np.round((np.array(times_of) % NS) / (NS / 8)) % 8)
            assert list(phases) == list(range(8))

    # every code of these steps holds the delay at code 64 and the settling time
    middle = first_delay * (1 + common.GROWTH * 64 / 127)
    step_holds = np.diff(times[128:163])
    assert step_holds.min() >= middle + common.STEP_SETTLE
    assert step_holds.min() == pytest.approx(round(step_holds.min() / NS) * NS)
    assert changes[162][1] == 7


@pytest.mark.parametrize("first_delay", DELAYS)
def test_schedule_carries(first_delay):
    changes, _, stop = common.schedule(first_delay)
    times = np.array([time for time, _ in changes] + [stop])
    codes = [code for _, code in changes]
    assert np.all(np.diff(times) > 0)

    # every carry into bit 3 or above, the two of the first steps among them
    pairs = {frozenset(pair) for pair in zip(codes[128:], codes[129:]) if abs(pair[0] - pair[1]) == 1}
    assert pairs == {frozenset({carry - 1, carry}) for carry in range(8, 128, 8)}
    carries = [carry for carry in range(8, 128, 8) if carry not in (32, 64)]
    assert list(common.CARRIES) == carries

    holds = []
    for index, carry in enumerate(carries):
        entry = 162 + 9 * index
        assert codes[entry - 1] not in (carry - 1, carry)
        assert codes[entry:entry + 9] == [carry - 1] + [carry, carry - 1] * 4

        # four phases a quarter period apart, upwards and downwards
        for first in (entry + 1, entry + 2):
            quarters = (times[first:entry + 9:2] % NS) / (NS / 4)
            assert quarters == pytest.approx(np.round(quarters), abs=1e-6)
            assert sorted(np.round(quarters) % 4) == [0, 1, 2, 3]

        # the carry's own hold covers its upper code's delay and settling
        hold = np.diff(times[entry:entry + 10]).min()
        needed = first_delay * (1 + common.GROWTH * carry / 127) + common.STEP_SETTLE
        assert needed - 1e-15 <= hold < needed + NS
        assert hold == pytest.approx(round(hold / NS) * NS, abs=1e-15)
        holds.append(round(hold / NS))

    # holds in whole periods grow with the code, so the low codes wait less
    assert np.all(np.diff(holds) >= 0)
    assert holds[-1] >= holds[0] + 2
    assert times[-1] == pytest.approx(times[162 + 9 * len(carries) - 1] + holds[-1] * NS + NS / 4)


def test_schedule_step_count():
    # the count that the post script expects, and the pairs it looks for
    assert common.STEP_COUNT == 2 * 8 * 2 + 2 * 4 * 13 == 136
    changes, _, _ = common.schedule(common.FIRST_DELAY)
    codes = [code for _, code in changes[128:]]
    pairs = [set(pair) for pair in common.COMMON.step_pairs]
    assert sum({before, after} in pairs for before, after in zip(codes, codes[1:])) == 136


@pytest.mark.parametrize("growth", [0.85, 0.93])
def test_schedule_leaves_the_post_its_two_periods(growth):
    # ss grows from 3.03 to 5.60 ns, and no corner grew by more than 0.93 (ff 0.923)
    first_delay = 3.03 * NS
    changes, _, _ = common.schedule(first_delay)
    delays = first_delay * (1 + growth * np.arange(128) / 127)
    starts = np.array([time for time, _ in changes[:129]])
    windows = starts[1:128] + delays[:127] + line.DRIFT + line.MARGIN
    assert np.all(starts[2:129] - windows >= 2 * line.PERIOD + common.GUARD - 1e-15)


def test_probe_holds_code_zero():
    # the first run must end before the longest first hold it could start with
    changes, _, _ = common.schedule(common.FIRST_DELAY)
    assert changes[1][0] - common.BIT_EDGE / 2 > common.PROBE_STOP
    assert common.FIRST_DELAY < common.PROBE_STOP - 0.5 * NS


def test_expressions():
    assert common.expression(common.sweep_time(0)) == "{0}"
    assert common.expression(common.sweep_time(1)) == "{hold_base}"
    assert common.expression(common.sweep_time(3), -20 * PS) == "{3*hold_base + 3*hold_growth - 20p}"
    assert common.expression(common.step_time(0, 0.0), 20 * PS) == "{steps + 20p}"
    assert common.expression(common.step_time(3, 1.125)) == "{steps + 3*step_hold + 1.125n}"
    assert common.expression(common.step_time(5, 0.5, 16), -20 * PS) == \
        "{carry16_start + 5*carry16_hold + 0.5n - 20p}"
    assert common.expression(common.step_time(0, 0.0, 120)) == "{carry120_start}"


def test_bit_source_edges():
    listed = [(common.sweep_time(0), 0), (common.sweep_time(1), 1), (common.sweep_time(2), 3),
              (common.step_time(1, 0.0), 2)]
    lines = common.bit_source(0, listed)
    assert lines[0] == "vcode0 source0 0 pwl("
    assert lines[1] == ("+ 0 0  {hold_base - 20p} 0  {hold_base + 20p} {vdd}  "
                        "{steps + step_hold - 20p} {vdd}")
    assert lines[2] == "+ {steps + step_hold + 20p} 0"
    assert lines[-1] == "rcode0 source0 code0 100"


def deck_value(text, names):
    """A deck expression in Python, with its n and p suffixes."""
    text = re.sub(r"(\d+(?:\.\d+)?)([np])\b", lambda match: f"({match[1]}e{-9 if match[2] == 'n' else -12})", text)
    return eval(text.strip("{}"), {"ceil": math.ceil}, names)


@pytest.mark.parametrize("first_delay", DELAYS)
def test_deck_expressions_give_the_schedule(first_delay):
    # the parameters and sources as ngspice reads them, evaluated here
    text = common.schedule_text()
    names = {"vdd": 1.8}
    for name, body in re.findall(r"^\.param\s+(\w+)\s*=\s*(\S.*)$", text, re.M):
        names[name] = first_delay if name == "first_delay" else deck_value(body, names)
    stops = dict(re.findall(r"^\.csparam\s+(\w+)\s*=\s*(\{.*\})$", text, re.M))

    changes, sweep_stop, stop = common.schedule(first_delay)
    assert deck_value(stops["sweep_stop"], names) == pytest.approx(sweep_stop, abs=1e-15)
    assert deck_value(stops["run_stop"], names) == pytest.approx(stop, abs=1e-15)
    for bit in range(common.BITS):
        source = re.search(rf"^vcode{bit} source{bit} 0 pwl\(\n(.*?)^\+ \)", text, re.M | re.S)[1]
        tokens = re.findall(r"\{[^}]*\}|[^\s+]+", source)
        corners = [(deck_value(tokens[index], names), tokens[index + 1]) for index in range(0, len(tokens), 2)]
        centres = [(first + second) / 2 for (first, _), (second, _) in zip(corners[1::2], corners[2::2])]
        expected = [time for (time, code), (_, before) in zip(changes[1:], changes)
                    if (code >> bit) & 1 != (before >> bit) & 1]
        assert centres == pytest.approx(expected, abs=1e-15)


def test_deck_holds_the_generated_schedule():
    assert common.deck_schedule() == common.schedule_text()


def test_deck_schedule_rejects_a_deck_without_marker(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.end\n")
    with pytest.raises(ValueError, match="Code schedule"):
        common.deck_schedule(deck)
    with pytest.raises(ValueError, match="Code schedule"):
        common.write_schedule(deck)


# ------------------------------------------------------------------------------
# CPU time of the run
# ------------------------------------------------------------------------------

def test_cpu_seconds():
    # 1168 ticks of user and 39 of system time
    assert common.cpu_seconds(CASES / "common_cpu.txt", 100) == pytest.approx(12.07)
    assert common.cpu_seconds(CASES / "common_cpu.txt", 1000) == pytest.approx(1.207)


def test_cpu_seconds_rejects(tmp_path):
    with pytest.raises(ValueError, match="not ngspice"):
        common.cpu_seconds(CASES / "common_cpu_other.txt")
    with pytest.raises(ValueError, match="no CPU times"):
        common.cpu_seconds(CASES / "common_cpu_short.txt")
    with pytest.raises(ValueError, match="no CPU record"):
        common.cpu_seconds(tmp_path / "missing.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(ValueError, match="not a process record"):
        common.cpu_seconds(tmp_path / "empty.txt")


# ------------------------------------------------------------------------------
# Script options
# ------------------------------------------------------------------------------

def run_script(folder, *options):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT), *options], env=environment,
                          capture_output=True, text=True)


def test_script_refuses_other_options(tmp_path):
    result = run_script(tmp_path, "--schedules")
    assert result.returncode != 0
    assert "the only option is --schedule" in result.stderr
