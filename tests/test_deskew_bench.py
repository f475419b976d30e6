# ==============================================================================
# test_deskew_bench.py  Tests of the deskew post script's own parts
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bench_signals import NS, load

deskew = load("deskew_post")

CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "deskew_post.py"


# ------------------------------------------------------------------------------
# Code schedule written into the deck
# ------------------------------------------------------------------------------

def test_schedule_sweep_and_steps():
    changes, sweep_stop, stop = deskew.schedule()
    assert [code for _, code in changes[:64]] == list(range(64))
    assert [time for time, _ in changes[:64]] == pytest.approx(np.arange(64) * 5 * NS)
    assert sweep_stop == pytest.approx(320 * NS)
    assert changes[64] == (pytest.approx(320 * NS), 31)

    # 16 steps each between 31 and 32 and between 15 and 16
    steps = [(time, before, after) for (_, before), (time, after) in zip(changes[64:], changes[65:])
             if {before, after} in ({31, 32}, {15, 16})]
    assert len(steps) == 32
    for pair in ({31, 32}, {15, 16}):
        for upwards in (True, False):
            times = [time for time, before, after in steps if {before, after} == pair and (after > before) == upwards]
            phases = np.sort(np.round((np.array(times) % NS) / (NS / 8)) % 8)
            assert list(phases) == list(range(8))

    # every code of the steps is held long enough for the count
    times = np.array([time for time, _ in changes[64:]] + [stop])
    assert np.diff(times).min() >= 3 * NS - 1e-15


def test_bit_source_edges():
    changes = [(0.0, 0), (1 * NS, 1), (2 * NS, 3), (3 * NS, 2)]
    lines = deskew.bit_source(0, changes)
    assert lines[0] == "vcode0 source0 0 pwl("
    assert lines[1] == "+ 0n 0  0.98n 0  1.02n {vdd}  2.98n {vdd}  3.02n 0"
    assert lines[-1] == "rcode0 source0 code0 100"
    lines = deskew.bit_source(1, changes)
    assert lines[1] == "+ 0n 0  1.98n 0  2.02n {vdd}"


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
