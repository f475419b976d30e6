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
