# ==============================================================================
# pulse.py  Victim and crosstalk pulse responses at the slicer input
# ==============================================================================

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from blocks import deck
from blocks.deck import clock_source, pwl_source

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

UI           = 500e-12
CK_PERIOD    = 2 * UI
MUX_LAUNCH   = 150e-12        # even and odd bits after the rising edge of ck1g
NEIGHBOUR    = 150e-12        # neighbour bits after the bit clock, as in the lane bench
GRID         = 2e-12          # sample spacing of the responses
MAX_STEP     = 5e-12
WINDOW_UI    = 4              # each pulse and step has four UI to itself
BASELINE_UI  = 0.5            # steady level taken over this much before the bit clock edge

# A record counts as settled when its last UI lies within this share of the
# swing of its steady level.
SETTLED      = 0.01

# ------------------------------------------------------------------------------
# Stimulus, in UI slots of the victim's bit clock
# ------------------------------------------------------------------------------
# The victim bit of slot s leaves the DDR mux on the ck1g edge at s * UI. Every
# pulse of the victim sits in an even slot, so both take the mux's even branch.
# The neighbour steps high after its first pulse and the victim after the
# neighbour's second, so the neighbour is pulsed from both levels on a low
# and on a high victim.

SLOTS          = 10 * WINDOW_UI
VICTIM_HIGH    = (5 * WINDOW_UI, SLOTS)
NEIGHBOUR_HIGH = (3 * WINDOW_UI, 8 * WINDOW_UI)

# name: (slot, line pulsed, its level around the pulse, victim level)
RECORDS = {
    "rise":                (1 * WINDOW_UI, "victim",    0, 0),
    "crosstalk_rise_low":  (2 * WINDOW_UI, "neighbour", 0, 0),
    "crosstalk_fall_low":  (4 * WINDOW_UI, "neighbour", 1, 0),
    "fall":                (6 * WINDOW_UI, "victim",    1, 1),
    "crosstalk_fall_high": (7 * WINDOW_UI, "neighbour", 1, 1),
    "crosstalk_rise_high": (9 * WINDOW_UI, "neighbour", 0, 1),
}


class PulseError(RuntimeError):
    pass


@dataclass(frozen=True)
class Pulses:
    """Responses at the victim's slicer input, sampled every step_ps.

    Each record starts at the victim's bit clock edge of its own bit. rise and
    fall are the victim's one-UI pulses less the steady level before them;
    the crosstalk records are the neighbour's one-UI pulses seen on the quiet
    victim, held low or high.
    """
    corner:              str
    vdd:                 float
    vref:                float
    step_ps:             float
    low:                 float
    high:                float
    rise:                np.ndarray
    fall:                np.ndarray
    crosstalk_rise_low:  np.ndarray
    crosstalk_fall_low:  np.ndarray
    crosstalk_rise_high: np.ndarray
    crosstalk_fall_high: np.ndarray
    cpu_s:               float = float("nan")

    def save(self, path):
        np.savez(path, **{name: getattr(self, name) for name in self.__dataclass_fields__})

    @classmethod
    def load(cls, path):
        try:
            with np.load(path) as data:
                values = {name: data[name] for name in cls.__dataclass_fields__}
        except (OSError, KeyError, ValueError) as error:
            raise PulseError(f"unreadable pulse file {path}: {error}") from None
        values["corner"] = str(values["corner"])
        for name in ("vdd", "vref", "step_ps", "low", "high", "cpu_s"):
            values[name] = float(values[name])
        return cls(**values)


# ------------------------------------------------------------------------------
# Bit streams
# ------------------------------------------------------------------------------

def bit_streams():
    """Victim and neighbour bits per slot."""
    victim = np.zeros(SLOTS, dtype=int)
    neighbour = np.zeros(SLOTS, dtype=int)
    victim[VICTIM_HIGH[0]:VICTIM_HIGH[1]] = 1
    neighbour[NEIGHBOUR_HIGH[0]:NEIGHBOUR_HIGH[1]] = 1
    for slot, line, level, _ in RECORDS.values():
        stream = victim if line == "victim" else neighbour
        stream[slot] = 1 - level
    return victim, neighbour


def mux_inputs(victim):
    """even and odd levels per ck1g period: the mux flops both on the falling
    edge of ck1g and sends even in the next high phase, odd in the low phase
    after it, so slot 2m needs even during period m - 1."""
    periods = SLOTS // 2
    even = [victim[2 * (period + 1)] if period + 1 < periods else victim[-2]
            for period in range(periods)]
    odd = [victim[2 * (period + 1) + 1] if period + 1 < periods else victim[-1]
           for period in range(periods)]
    times = [period * CK_PERIOD + MUX_LAUNCH for period in range(1, periods)]
    return times, even, odd


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def pulse_deck(env, data_file):
    vdd = env.vdd
    victim, neighbour = bit_streams()
    times, even, odd = mux_inputs(victim)
    neighbour_times = [slot * UI + NEIGHBOUR for slot in range(1, SLOTS)]
    stop = SLOTS * UI
    return f"""* pulse responses of the data lane, block run
{deck.includes(env, ROOT / "channel" / "interposer.sp")}
* supplies
vsupply_tx    vdd_tx    0 {vdd}
vsupply_rx    vdd_rx    0 {vdd}
vsupply_bench vdd_bench 0 {vdd}

* bit clock, phases I
{clock_source("ck1g", "ck1g", CK_PERIOD, 0.0, vdd)}{clock_source("ck1gb", "ck1gb", CK_PERIOD, 0.0, vdd, True)}
* victim: DDR mux inputs, mux and driver as in the transmit lane
{pwl_source("even", "even", times, even, vdd)}{pwl_source("odd", "odd", times, odd, vdd)}xmux    even odd ck1g ck1gb bit vdd_tx 0 tx_ddr_mux
xdriver bit victim_pad vdd_tx 0 tx_driver
cw_even even 0 3f
cw_odd  odd  0 3f
cw_bit  bit  0 3f

* neighbour, its own driver as in the lane bench
{pwl_source("neighbour", "neighbour_in", neighbour_times, list(neighbour), vdd)}xneighbour neighbour_in neighbour_pad vdd_bench 0 tx_driver

* channel, neighbour far end open as in the lane
xchannel victim_pad rx_data_pad neighbour_pad neighbour_far 0 interposer

* receive: reference and the two slicer inputs of the lane
* The slicer clocks are held, the even slicer evaluating and the odd one in
* precharge as ck and ckb would leave them, because a clocked slicer's
* kickback would enter the records as a pattern-free disturbance.
xreference vref vdd_rx 0 rx_reference
xeven rx_data_pad vref vdd_rx even_q even_qb vdd_rx 0 rx_slicer
xodd  rx_data_pad vref 0      odd_q  odd_qb  vdd_rx 0 rx_slicer
cw_in rx_data_pad 0 6f
.ic v(vref)={vdd / 2:.4f}

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
option noinit
save v(rx_data_pad) v(vref)
tran 1p {stop:.4e} 0 {MAX_STEP:.4e}
wrdata {data_file} v(rx_data_pad) v(vref)
quit
.endc
.end
"""


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def extract(time, slicer_input, vref, vdd, corner, cpu_s=float("nan")):
    """Pulse records from the run's slicer input, on the GRID."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(slicer_input, dtype=float)
    vref = np.asarray(vref, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.shape != vref.shape:
        raise PulseError("time, slicer input and vref must be vectors of one length")
    if time.size < 2 or not (np.all(np.isfinite(value)) and np.all(np.isfinite(vref))):
        raise PulseError("the slicer input and vref must be finite")
    if np.any(np.diff(time) <= 0):
        raise PulseError("time must rise")
    if time[0] > 0 or time[-1] < SLOTS * UI * (1 - 1e-6):
        raise PulseError(f"the run ends at {time[-1] * 1e9:.2f} ns, short of "
                         f"{SLOTS * UI * 1e9:.2f} ns")

    count = int(round(WINDOW_UI * UI / GRID))
    records, levels = {}, {}
    for name, (slot, _, _, victim_level) in RECORDS.items():
        start = slot * UI
        before = np.arange(start - BASELINE_UI * UI, start, GRID)
        steady = float(np.mean(np.interp(before, time, value)))
        record = np.interp(start + GRID * np.arange(count), time, value) - steady
        records[name] = record
        levels.setdefault(victim_level, []).append(steady)

    low, high = float(np.mean(levels[0])), float(np.mean(levels[1]))
    swing = high - low
    if not swing > 0.5 * vdd:
        raise PulseError(f"the victim swings {swing * 1e3:.0f} mV at the slicer input, "
                         f"less than half the supply")
    tail = int(round(UI / GRID))
    for name, record in records.items():
        if np.max(np.abs(record[-tail:])) > SETTLED * swing:
            raise PulseError(f"{name} is not settled at the end of its "
                             f"{WINDOW_UI} UI record")
    return Pulses(corner=corner, vdd=float(vdd), vref=float(np.mean(vref)),
                  step_ps=GRID * 1e12, low=low, high=high, cpu_s=float(cpu_s), **records)


# ------------------------------------------------------------------------------
# Block run
# ------------------------------------------------------------------------------

def run(env):
    """One transient at the corner of env; returns its Pulses."""
    before = deck.cpu_seconds()
    data = deck.data_path(env, "pulse")
    _, table = deck.run(env, "pulse", pulse_deck(env, data.name))
    cpu_s = deck.cpu_seconds() - before
    try:
        return extract(table["time"], table["rx_data_pad"], table["vref"], env.vdd,
                       env.corner, cpu_s)
    except ValueError as error:
        raise PulseError(str(error)) from None


def main():
    from model import peak_distortion

    try:
        env = deck.Environment.from_env()
        pulses = run(env)
        eye = peak_distortion.worst_eye(pulses)
    except (deck.BlockError, PulseError, ValueError) as error:
        print(f"pulse: {error}", file=sys.stderr)
        sys.exit(1)
    pulses.save(env.folder / "pulses.npz")
    print(f"low_mv = {pulses.low * 1e3:.1f}")
    print(f"high_mv = {pulses.high * 1e3:.1f}")
    print(f"vref_mv = {pulses.vref * 1e3:.1f}")
    print(f"model_eye_width_ui = {eye.width_ui:.4f}")
    print(f"model_eye_height_mv = {eye.height_mv:.1f}")
    print(f"model_eye_early_ps = {eye.early_ps:.1f}")
    print(f"model_eye_late_ps = {eye.late_ps:.1f}")
    print(f"model_eye_centre_ps = {eye.centre_ps:.1f}")
    print(f"cpu_s = {pulses.cpu_s:.1f}")


if __name__ == "__main__":
    main()
