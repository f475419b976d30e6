# ==============================================================================
# test_dcc_bench.py  Code hand-over of the dcc bench
# ==============================================================================

import pytest

from bench_signals import load

dcc = load("dcc")


@pytest.mark.parametrize("figures, code", [
    ({"dcc_code": 57, "flags": 0, "model_duty_pct": 50.1}, 57),
    ({"dcc_code": 0.0, "flags": 0}, 0),
    ({"dcc_code": 127, "flags": 0}, 127),
])
def test_dcc_code_taken(figures, code):
    assert dcc.dcc_code(figures) == code


@pytest.mark.parametrize("figures", [
    {"dcc_code": 57, "flags": 1},           # a flag raised
    {"dcc_code": 128, "flags": 0},          # beyond the DAC
    {"dcc_code": -1, "flags": 0},
    {"dcc_code": 57.5, "flags": 0},         # not a code
    {"dcc_code": [57], "flags": 0},
    {"flags": 0},                           # missing
    {"dcc_code": 57},
])
def test_dcc_code_refused(figures):
    with pytest.raises(dcc.DccError):
        dcc.dcc_code(figures)


# ------------------------------------------------------------------------------
# Fixed set of the corner
# ------------------------------------------------------------------------------

class Corner:
    def __init__(self, name):
        self.corner = name


def test_a_locked_corner_takes_its_committed_set():
    base, name = dcc.fixed_set(Corner("ss"))
    assert name == "tests/cases/model_ss.toml"
    assert base.name == "ss"


def test_a_crossed_corner_needs_its_process(monkeypatch):
    monkeypatch.delenv("SIGNOFF_PROCESS", raising=False)
    with pytest.raises(dcc.DccError, match="SIGNOFF_PROCESS"):
        dcc.fixed_set(Corner("ss_cold"))


def test_a_crossed_corner_runs_its_own_blocks(monkeypatch, tmp_path):
    """The clock part from block runs at the crossing, the rest from the process's set."""
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")
    seen = {}

    def blocks(env, input_pct, environment):
        seen.update(input_pct=input_pct, environment=environment)
        raise dcc.deck.BlockError("stop here")

    class Environment(Corner):
        folder = tmp_path

        def within(self, name):
            seen["folder"] = name
            return self

    monkeypatch.setattr(dcc.clock, "run", blocks)
    with pytest.raises(dcc.deck.BlockError, match="stop here"):
        dcc.fixed_set(Environment("ss_cold"))
    assert seen == {"input_pct": 50.0, "environment": False, "folder": "crossing"}
