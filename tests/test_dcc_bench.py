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
# Set for the sections that the search does not read
# ------------------------------------------------------------------------------

class Corner:
    def __init__(self, name):
        self.corner = name


def test_a_locked_corner_takes_its_committed_set():
    base, name = dcc.base_set(Corner("ss"))
    assert name == "tests/cases/model_ss.toml"
    assert base.name == "ss"


def test_a_crossed_corner_takes_the_set_of_its_process(monkeypatch):
    monkeypatch.setenv("SIGNOFF_PROCESS", "ff")
    base, name = dcc.base_set(Corner("ff_hot_low_supply"))
    assert name == "tests/cases/model_ff.toml"
    assert base.name == "ff"


def test_a_crossed_corner_needs_its_process(monkeypatch):
    monkeypatch.delenv("SIGNOFF_PROCESS", raising=False)
    with pytest.raises(dcc.DccError, match="SIGNOFF_PROCESS"):
        dcc.base_set(Corner("ss_cold"))


def test_a_crossed_corner_of_an_unknown_process_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_PROCESS", "nokit")
    with pytest.raises(dcc.model_parameters.ParameterError):
        dcc.base_set(Corner("ss_cold"))
