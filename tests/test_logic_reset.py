# ==============================================================================
# test_logic_reset.py  Log parsing of the logic reset test
# ==============================================================================

from pathlib import Path

import pytest

from bench_signals import load

reset = load("logic_reset")

CASES = Path(__file__).resolve().parent / "cases"


def log(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Known logs
# ------------------------------------------------------------------------------

def test_clean_log_counts_zero():
    assert reset.unknown_outputs(log("reset_clean.log")) == 0


def test_unknown_bits_counted_and_named():
    text = log("reset_unknown.log")
    assert reset.unknown_outputs(text) == 14
    assert reset.unknown_names(text) == ["dcc_code (7 of 7 bits)", "reg_rdata at 0x03 (7 of 16 bits)"]


# ------------------------------------------------------------------------------
# Missing or garbled logs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["reset_missing.log", "reset_garbled.log", "reset_repeated.log"])
def test_bad_log_fails(name):
    with pytest.raises(reset.ResetError):
        reset.unknown_outputs(log(name))


@pytest.mark.parametrize("text", ["", "unknown_outputs = -1\n", "unknown_outputs = 2.5\n",
                                  "unknown_outputs =\n", "unknown_outputs = 0 bits\n"])
def test_malformed_line_fails(text):
    with pytest.raises(reset.ResetError):
        reset.unknown_outputs(text)
