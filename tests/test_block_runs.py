# ==============================================================================
# test_block_runs.py  Block runs in the run folder of their own bench
# ==============================================================================

import numpy as np
import pytest

from blocks import deck

CELLS = """* cells
.subckt inverter a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends inverter
"""


def environment(tmp_path, name):
    folder = tmp_path / name
    folder.mkdir()
    (folder / "cells.spice").write_text(CELLS)
    (folder / "header.spice").write_text("* tt\n")
    work = folder / "clock"
    work.mkdir()
    return deck.Environment(folder / "header.spice", folder / "cells.spice", work, 1.8, "tt", 27.0)


def inverter_deck(env, writes=True):
    data = f"wrdata {deck.data_path(env, 'inverter')} v(y)\n" if writes else "print v(y)\n"
    return (f"* inverter\n{deck.includes(env)}vdd vdd 0 1.8\nvin a 0 0.9\n"
            f"xinverter a y vdd 0 inverter\n.control\nop\n{data}quit\n.endc\n.end\n")


def fake_ngspice(tmp_path, monkeypatch, exit_code=0, data=True, spin=0):
    """An ngspice stand-in that counts its calls, writes its log and, when
    asked, the deck's data file, and spends some CPU time."""
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    calls = tmp_path / "calls"
    tool.write_text(f"""#!/usr/bin/env python3
import re, sys
log, name = sys.argv[3], sys.argv[4]
open({str(calls)!r}, "a").write(name + "\\n")
total = sum(k * k for k in range({spin}))
open(log, "w").write("ran " + name + "\\n")
found = re.search(r"^wrdata (\\S+)", open(name).read(), re.MULTILINE)
if found and {data}:
    open(found.group(1), "w").write("time v(y)\\n0 0.9\\n1e-9 0.9\\n")
sys.exit({exit_code})
""")
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}:{deck.os.environ['PATH']}")
    return calls


def test_every_bench_simulates_its_own_runs(tmp_path, monkeypatch):
    calls = fake_ngspice(tmp_path, monkeypatch)
    lane = environment(tmp_path, "lane")
    model = environment(tmp_path, "model")
    _, first = deck.run(lane, "inverter", inverter_deck(lane))
    _, second = deck.run(model, "inverter", inverter_deck(model))
    assert calls.read_text().splitlines() == ["inverter.sp", "inverter.sp"]
    assert np.array_equal(first["y"], second["y"])
    for env in (lane, model):
        assert (env.folder / "inverter.dat").is_file()
        assert (env.folder / "inverter.log").read_text().startswith("ran inverter.sp")
    assert not (deck.ROOT / "build" / "block_cache").exists()


def test_a_rerun_in_the_same_folder_simulates_again(tmp_path, monkeypatch):
    calls = fake_ngspice(tmp_path, monkeypatch)
    env = environment(tmp_path, "lane")
    deck.run(env, "inverter", inverter_deck(env))
    deck.run(env, "inverter", inverter_deck(env))
    assert len(calls.read_text().splitlines()) == 2


def test_each_run_keeps_its_own_cpu_time(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, spin=3_000_000)
    short = environment(tmp_path, "short")
    deck.run(short, "inverter", inverter_deck(short))
    seconds = deck.run_seconds(short, "inverter")
    assert 0.05 < seconds < 60
    assert deck.RUN_SECONDS[str(short.folder / "inverter.sp")] == seconds
    with pytest.raises(deck.BlockError, match="has not run"):
        deck.run_seconds(short, "other")


def test_a_deck_without_control_block_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch)
    env = environment(tmp_path, "lane")
    with pytest.raises(deck.BlockError, match="no .control"):
        deck.run(env, "inverter", inverter_deck(env).replace(".control\n", ""))


def test_one_thread_is_set(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch)
    env = environment(tmp_path, "lane")
    deck.run(env, "inverter", inverter_deck(env))
    assert ".control\nset num_threads=1\n" in (env.folder / "inverter.sp").read_text()


def test_a_failed_run_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, exit_code=1)
    env = environment(tmp_path, "lane")
    with pytest.raises(deck.BlockError, match="exit 1"):
        deck.run(env, "inverter", inverter_deck(env))


def test_a_missing_data_file_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, data=False)
    env = environment(tmp_path, "lane")
    (env.folder / "inverter.dat").write_text("time v(y)\n0 0.9\n1e-9 0.9\n")
    with pytest.raises(deck.BlockError, match="inverter"):
        deck.run(env, "inverter", inverter_deck(env))


def test_a_printing_deck_returns_no_table(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch)
    env = environment(tmp_path, "lane")
    log, table = deck.run(env, "inverter", inverter_deck(env, writes=False))
    assert table is None and log.startswith("ran inverter.sp")
