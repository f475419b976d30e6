# ==============================================================================
# test_dcc_bench.py  Known-answer tests of the dcc bench
# ==============================================================================

import numpy as np
import pytest

from bench_signals import NS, VDD, load, pulses, table, corner_grid

dcc = load("dcc")


# ------------------------------------------------------------------------------
# dcc: duty per code window, span and LSB
# ------------------------------------------------------------------------------

def dcc_table(codes, targets, settle_duty=30.0, flat_last=False):
    """1 GHz out at settle_duty while settling and at the target in each window."""
    spans = dcc.code_times(codes)
    rises, falls = [], []
    for start, end in spans:
        if flat_last and end == spans[-1][1]:
            break
        for rise in np.arange(start, end, NS) + 0.25 * NS:
            inside = rise >= end - dcc.WINDOW
            duty = targets[spans.index((start, end))] if inside else settle_duty
            rises.append(rise)
            falls.append(rise + duty / 100 * NS)
    wave = pulses(rises, falls)
    return table(corner_grid(wave, stop=spans[-1][1]), **{"v(out)": wave}), spans


def test_dcc_duties_per_window():
    codes = [0, 1, 63, 64]
    targets = [44.0, 44.7, 50.5, 51.1]
    values = dcc.duties(*dcc_table(codes, targets), VDD)
    assert values == pytest.approx(targets, abs=1e-6)


def test_dcc_duties_rejects():
    codes = [0, 1, 63, 64]
    targets = [44.0, 44.7, 50.5, 51.1]
    with pytest.raises(SystemExit):
        dcc.duties(*dcc_table(codes, targets, flat_last=True), VDD)
    missing, spans = dcc_table(codes, targets)
    del missing["v(out)"]
    with pytest.raises(SystemExit):
        dcc.duties(missing, spans, VDD)


@pytest.mark.parametrize("values, span, lsb", [
    # below 50 % reaches 6.0, above 6.5; largest step a fall at the first pair
    ([44.9, 44.0, 49.9, 50.3, 53.0, 53.4, 55.6, 56.1, 56.5], 6.0, 0.9),
    # above 50 % reaches 3.0, below 6.0; largest step at the last pair
    ([44.0, 44.2, 49.9, 50.3, 51.0, 51.4, 52.0, 52.1, 53.0], 3.0, 0.9),
    # the jump from 1 to 63 is no one-code step
    ([44.0, 44.2, 55.0, 55.3, 55.4, 55.5, 55.6, 55.7, 55.8], 5.8, 0.3),
])
def test_span_and_lsb(values, span, lsb):
    got_span, got_lsb = dcc.span_and_lsb(dcc.SWEEP_CODES, values)
    assert got_span == pytest.approx(span, abs=1e-9)
    assert got_lsb == pytest.approx(lsb, abs=1e-9)


def test_span_and_lsb_rejects():
    with pytest.raises(ValueError):
        dcc.span_and_lsb(dcc.RANGE_CODES, [40.0, 60.0])
    with pytest.raises(ValueError):
        dcc.span_and_lsb(dcc.SWEEP_CODES, [50.0] * 8)
