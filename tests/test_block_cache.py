# ==============================================================================
# test_block_cache.py  Keys and reuse of finished block runs
# ==============================================================================

import numpy as np
import pytest

from blocks import deck

CELLS = """* The cells of bench {bench}
.subckt inverter a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w={width} l=0.15
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends inverter
.subckt buffer a y vdd vss
x1 a m vdd vss inverter
x2 m y vdd vss inverter
.ends buffer
.subckt other a y vdd vss
r1 a y {other}
.ends other
"""


def environment(tmp_path, name, bench="lane", width=0.42, other="1k", header="* tt\n"):
    folder = tmp_path / name
    folder.mkdir()
    netlist = folder / "cells.spice"
    netlist.write_text(CELLS.format(bench=bench, width=width, other=other))
    (folder / "header.spice").write_text(header)
    work = folder / "clock"
    work.mkdir()
    return deck.Environment(folder / "header.spice", netlist, work, 1.8, "tt", 27.0)


def buffer_deck(env):
    return (f"* buffer\n{deck.includes(env)}vdd vdd 0 1.8\nvin a 0 0.9\n"
            "xbuffer a\n+ y vdd 0 buffer\n"
            f".control\nop\nwrdata {deck.data_path(env, 'buffer')} v(y)\nquit\n.endc\n.end\n")


# ------------------------------------------------------------------------------
# Keys
# ------------------------------------------------------------------------------

def test_two_benches_share_a_key(tmp_path):
    lane = environment(tmp_path, "lane", bench="lane")
    model = environment(tmp_path, "model", bench="model")
    assert deck.run_key(lane, buffer_deck(lane)) == deck.run_key(model, buffer_deck(model))


def test_a_reached_cell_changes_the_key(tmp_path):
    base = environment(tmp_path, "base")
    wider = environment(tmp_path, "wider", width=0.84)
    assert deck.run_key(base, buffer_deck(base)) != deck.run_key(wider, buffer_deck(wider))


def test_a_cell_out_of_reach_keeps_the_key(tmp_path):
    base = environment(tmp_path, "base")
    patched = environment(tmp_path, "patched", other="2k")
    assert deck.run_key(base, buffer_deck(base)) == deck.run_key(patched, buffer_deck(patched))


def test_the_header_changes_the_key(tmp_path):
    base = environment(tmp_path, "base")
    seeded = environment(tmp_path, "seeded", header="* tt\n.option seed=2\n")
    assert deck.run_key(base, buffer_deck(base)) != deck.run_key(seeded, buffer_deck(seeded))


def test_a_missing_include_fails(tmp_path):
    env = environment(tmp_path, "base")
    with pytest.raises(deck.BlockError, match="includes no file"):
        deck.run_key(env, buffer_deck(env) + f".include {tmp_path / 'absent.sp'}\n")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def fake_ngspice(tmp_path, monkeypatch, exit_code=0):
    """An ngspice stand-in that writes its log and the deck's data file."""
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text(f"""#!/usr/bin/env python3
import re, sys
log, deck = sys.argv[3], sys.argv[4]
text = open(deck).read()
open(log, "w").write("ran " + deck + "\\n")
data = re.search(r"^wrdata (\\S+)", text, re.MULTILINE)
if data:
    open(data.group(1), "w").write("time v(y)\\n0 0.9\\n1e-9 0.9\\n")
sys.exit({exit_code})
""")
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}:{deck.os.environ['PATH']}")
    monkeypatch.setattr(deck, "CACHE", tmp_path / "cache")


def test_a_second_bench_takes_the_run_from_the_cache(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch)
    lane = environment(tmp_path, "lane", bench="lane")
    model = environment(tmp_path, "model", bench="model")
    _, first = deck.run(lane, "buffer", buffer_deck(lane))
    log, second = deck.run(model, "buffer", buffer_deck(model))
    assert str(model.folder / "buffer.sp") in deck.CACHED
    assert str(lane.folder / "buffer.sp") not in deck.CACHED
    assert deck.run_seconds(model, "buffer") == 0.0
    assert log.startswith("ran buffer.sp")
    assert np.array_equal(first["y"], second["y"])
    assert (model.folder / "buffer.dat").is_file()


def test_a_failed_run_is_not_kept(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, exit_code=1)
    env = environment(tmp_path, "lane")
    with pytest.raises(deck.BlockError, match="exit 1"):
        deck.run(env, "buffer", buffer_deck(env))
    assert not any(path.is_dir() for path in (tmp_path / "cache").iterdir())
