# ==============================================================================
# test_channel.py  Interposer loss, crosstalk and pulse against FFT
# ==============================================================================

import numpy as np
import pytest

from channel import sweep
from waveforms import measure

# ------------------------------------------------------------------------------
# Sweep, pulse and limits
# ------------------------------------------------------------------------------

STEP_HZ    = 20e6           # 50 ns period, far longer than the response
STOP_HZ    = 20e9
POINTS     = 1001           # 0 Hz to STOP_HZ in STEP_HZ
FFT_SIZE   = 16384          # zero padding to a 3 ps grid

WIDTH_S    = 500e-12        # one UI at 2 Gb/s, between the 50 % points
EDGE_S     = 100e-12
START_S    = 100e-12
KNOTS      = 20             # per edge
RECORD_S   = 3e-9
TRAN_STEP  = 0.5e-12

LOSS_MIN_DB    = 2.0
LOSS_MAX_DB    = 2.1
PEAK_TOLERANCE = 0.03       # FFT peak against transient peak
SHAPE_BOUND    = 0.01       # largest difference over the record, fraction of the peak
NEXT_MIN_DB    = -60.0
NEXT_MAX_DB    = -20.0
DELAY_MIN_S    = 10e-12
DELAY_MAX_S    = 20e-12


# ------------------------------------------------------------------------------
# Pulse and its spectrum
# ------------------------------------------------------------------------------

def pulse_knots(width=WIDTH_S, edge=EDGE_S, start=START_S, knots=KNOTS):
    """Trapezoid with raised-cosine edges, as (time, volts) pairs."""
    # A raised-cosine edge of 100 ps has its first spectral zero at 20 GHz,
    # where the sweep stops, so the truncated spectrum hardly rings.
    ramp = 0.5 * (1 - np.cos(np.pi * np.arange(knots + 1) / knots))
    step = edge * np.arange(knots + 1) / knots
    rise = list(zip(start + step, ramp))
    fall = list(zip(start + width + step, 1 - ramp))
    return [(0.0, 0.0)] + rise + fall


def pwl_spectrum(knots, frequency):
    """Fourier transform of a piecewise-linear waveform that starts and ends at 0."""
    time = np.array([knot[0] for knot in knots])
    volts = np.array([knot[1] for knot in knots])
    slopes = np.concatenate([[0.0], np.diff(volts) / np.diff(time), [0.0]])
    kinks = np.diff(slopes)

    spectrum = np.empty(frequency.size, dtype=complex)
    omega = 2 * np.pi * frequency
    moving = omega > 0
    phase = np.exp(-1j * np.outer(omega[moving], time))
    spectrum[moving] = phase @ kinks / (1j * omega[moving]) ** 2
    spectrum[~moving] = np.trapezoid(volts, time)
    return spectrum


def fft_response(frequency, transfer, knots, size=FFT_SIZE):
    """Time response to the knots through a transfer sampled from 0 Hz on a linear grid."""
    step = frequency[1] - frequency[0]
    if frequency[0] != 0 or not np.allclose(np.diff(frequency), step):
        raise ValueError("transfer must be sampled from 0 Hz on a uniform grid")
    half = np.zeros(size // 2 + 1, dtype=complex)
    half[:frequency.size] = transfer * pwl_spectrum(knots, frequency)
    time = np.arange(size) / (size * step)
    return time, np.fft.irfft(half, n=size) * size * step


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel")
    try:
        sweep_result = sweep.ac(folder, POINTS, STOP_HZ)
        pulse_result = sweep.pulse(folder, pulse_knots(), RECORD_S, TRAN_STEP)
    except (RuntimeError, ValueError) as error:
        pytest.fail(f"channel simulation did not run: {error}")
    return sweep_result, pulse_result


def at_hz(result, name, frequency):
    index = int(np.argmin(np.abs(result["frequency"] - frequency)))
    assert result["frequency"][index] == pytest.approx(frequency)
    return 2 * result[name][index]


# ------------------------------------------------------------------------------
# FFT routine on a known answer
# ------------------------------------------------------------------------------

def test_fft_response_of_delay_and_half_gain():
    frequency = STEP_HZ * np.arange(POINTS)
    delay = 100e-12
    knots = pulse_knots()
    time, response = fft_response(frequency, 0.5 * np.exp(-2j * np.pi * frequency * delay), knots)

    expected = 0.5 * np.interp(time - delay, *zip(*knots), right=0.0)
    assert np.max(np.abs(response - expected)) < 0.01 * 0.5
    rise = measure.crossings(time, response, 0.25, "rise")
    assert rise[0] == pytest.approx(START_S + EDGE_S / 2 + delay, abs=1e-12)


def test_fft_response_rejects_a_grid_without_dc():
    frequency = STEP_HZ * np.arange(1, POINTS)
    with pytest.raises(ValueError):
        fft_response(frequency, np.ones(frequency.size), pulse_knots())


def test_failed_run_raises(tmp_path):
    with pytest.raises(RuntimeError):
        sweep.run("broken deck\nrorphan a\n.tran 1p 1n\n.end\n", tmp_path, "broken")


# ------------------------------------------------------------------------------
# Loss and crosstalk
# ------------------------------------------------------------------------------

def test_loss_at_1ghz(runs):
    sweep_result, _ = runs
    loss_db = -20 * np.log10(abs(at_hz(sweep_result, "victim", 1e9)))
    assert LOSS_MIN_DB <= loss_db <= LOSS_MAX_DB


def test_loss_rises_with_frequency(runs):
    sweep_result, _ = runs
    gain = 2 * np.abs(sweep_result["victim"])
    assert np.all(gain <= 1)
    assert np.all(np.diff(gain) < 0)


def test_near_end_crosstalk(runs):
    sweep_result, _ = runs
    next_db = 20 * np.log10(abs(at_hz(sweep_result, "neighbour_near", 1e9)))
    fext_db = 20 * np.log10(abs(at_hz(sweep_result, "neighbour_far", 1e9)))
    assert NEXT_MIN_DB < next_db < NEXT_MAX_DB
    assert fext_db < next_db


# ------------------------------------------------------------------------------
# Pulse response against the FFT of S21
# ------------------------------------------------------------------------------

def test_pulse_matches_fft(runs):
    sweep_result, pulse_result = runs
    time, response = fft_response(sweep_result["frequency"], sweep_result["victim"], pulse_knots())
    inside = time <= RECORD_S
    time, response = time[inside], response[inside]
    transient = np.interp(time, pulse_result["time"], pulse_result["victim_far"])

    peak = transient.max()
    assert response.max() == pytest.approx(peak, rel=PEAK_TOLERANCE)
    assert np.max(np.abs(response - transient)) < SHAPE_BOUND * peak


def test_line_delay(runs):
    _, pulse_result = runs
    near = pulse_result["victim_near"]
    far = pulse_result["victim_far"]
    delay = measure.delay(pulse_result["time"], near / near.max(), far / far.max(), 0.5,
                          t_stop=START_S + WIDTH_S)
    assert DELAY_MIN_S < delay < DELAY_MAX_S
