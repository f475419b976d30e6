# ==============================================================================
# dcc.py  Duty against DAC code of the clock receiver
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from waveforms import measure  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

PERIOD       = 1e-9      # forwarded clock, 1 GHz
EDGE         = 40e-12    # bench driver edges
SOURCE_OHMS  = 100       # bench driver impedance
FIRST_SETTLE = 30e-9     # self-bias settling from the .ic at the first code
JUMP_SETTLE  = 25e-9     # six loop time constants after a jump between pairs
STEP_SETTLE  = 12e-9     # after a one-code step inside a pair
WINDOW       = 8e-9      # eight periods measured at the end of each code
MAX_STEP     = 20e-12
BITS         = 7

# Both ends and the middle and last carries, as adjacent pairs. The upper
# segment is thermometer coded, so every carry swaps the 15 binary units for
# one 16-unit cell, and the duty gain is highest at the top end.
SWEEP_CODES = [0, 1, 63, 64, 111, 112, 125, 126, 127]
RANGE_CODES = [0, 127]


def fail(message):
    print(f"dcc: {message}", file=sys.stderr)
    sys.exit(1)


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_DUTY_IN_PCT"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        fail(f"missing environment: {' '.join(missing)}")
    return {name: os.environ[name] for name in names}


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def code_times(codes):
    """Start and end of each code in the transient."""
    spans = []
    start = 0.0
    for index, code in enumerate(codes):
        if index == 0:
            settle = FIRST_SETTLE
        elif code == codes[index - 1] + 1:
            settle = STEP_SETTLE
        else:
            settle = JUMP_SETTLE
        end = start + settle + WINDOW
        spans.append((start, end))
        start = end
    return spans


def code_source(bit, codes, spans):
    points = []
    for index, code in enumerate(codes):
        level = "{vdd}" if (code >> bit) & 1 else "0"
        start = spans[index][0]
        if index > 0:
            points.append(f"{start:.4e} {previous}")
            start += EDGE
        points.append(f"{start:.4e} {level}")
        previous = level
    pwl = " ".join(points)
    return (f"vcode{bit} drive{bit} 0 pwl({pwl})\n"
            f"rcode{bit} drive{bit} code{bit} {SOURCE_OHMS}\n")


def deck(env, codes, spans):
    duty = float(env["SIGNOFF_DUTY_IN_PCT"]) / 100
    width = duty * PERIOD - EDGE
    stop = spans[-1][1]
    code_ports = " ".join(f"code{bit}" for bit in reversed(range(BITS)))
    sources = "".join(code_source(bit, codes, spans) for bit in range(BITS))
    return f"""dcc code sweep
.include {env['SIGNOFF_NETLIST']}
.include {env['SIGNOFF_HEADER']}
.include {ROOT / 'channel' / 'interposer.sp'}

* supplies
vreceiver vdd_receiver 0 {{vdd}}
vload     vdd_load     0 {{vdd}}

* clock driver, quiet neighbour
vclock drive 0 pulse(0 {{vdd}} 0 {EDGE:.4e} {EDGE:.4e} {width:.4e} {PERIOD:.4e})
rclock drive near {SOURCE_OHMS}
rneighbour neighbour_near 0 {SOURCE_OHMS}
xchannel near pad neighbour_near neighbour_far 0 interposer

* code inputs
{sources}
* receiver with the common line input as its load
xreceiver pad {code_ports} out vdd_receiver 0 clock_receiver
cw_out out 0 4f
xload out load vdd_load 0 deskew_line_input
cw_load load 0 2f

* The coupling cap starts at its settled charge, so only the DAC step is left.
.ic v(xreceiver.trip)={{0.39*vdd}} v(xreceiver.shaped)={{{duty}*vdd}}

.control
set num_threads=1
tran {MAX_STEP:.4e} {stop:.4e}
set wr_singlescale
set wr_vecnames
wrdata dcc.dat v(out) v(xreceiver.trip) i(vreceiver)
.endc
.end
"""


def simulate(env, codes):
    spans = code_times(codes)
    folder = Path(env["SIGNOFF_DIR"])
    (folder / "dcc.sp").write_text(deck(env, codes, spans))
    data = folder / "dcc.dat"
    if data.exists():
        data.unlink()
    result = subprocess.run(["ngspice", "-b", "dcc.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "dcc.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "aborted" in result.stdout + result.stderr:
        fail(f"ngspice failed (exit {result.returncode}); see {folder / 'dcc.log'}")
    try:
        table = measure.read_table(data)
    except ValueError as error:
        fail(f"no waveforms: {error}")
    if table["time"][-1] < 0.999 * spans[-1][1]:
        fail("the transient stopped early")
    return table, spans


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def duties(table, spans, vdd):
    values = []
    for start, end in spans:
        try:
            values.append(measure.duty_pct(table["time"], table["v(out)"], vdd / 2, end - WINDOW, end))
        except ValueError as error:
            fail(f"duty not measured in {start * 1e9:.0f} to {end * 1e9:.0f} ns: {error}")
    return values


def window_stats(table, spans, vdd):
    """Peak clock swing on trip and receiver supply power in each window."""
    time = table["time"]
    peaks, powers = [], []
    for _, end in spans:
        inside = (time >= end - WINDOW) & (time <= end)
        if np.count_nonzero(inside) < 10:
            fail(f"too few points in the window ending at {end * 1e9:.0f} ns")
        peaks.append(np.ptp(table["v(xreceiver.trip)"][inside]) / 2)
        t, i = time[inside], table["i(vreceiver)"][inside]
        current = np.sum((i[1:] + i[:-1]) * np.diff(t)) / 2 / (t[-1] - t[0])
        powers.append(-current * vdd)
    return peaks, powers


def span_and_lsb(codes, values):
    """Reach from 50 % on the shorter side, and the largest one-code change."""
    if len(codes) != len(values):
        raise ValueError(f"{len(values)} duties for {len(codes)} codes")
    span = min(max(values) - 50, 50 - min(values))
    steps = [abs(values[k + 1] - values[k]) for k in range(len(codes) - 1) if codes[k + 1] == codes[k] + 1]
    if not steps:
        raise ValueError("no adjacent code pair in the sweep")
    return span, max(steps)


def main():
    env = environment()
    vdd = float(env["SIGNOFF_VDD"])
    duty_in = float(env["SIGNOFF_DUTY_IN_PCT"])
    codes = SWEEP_CODES if duty_in == 50 else RANGE_CODES
    table, spans = simulate(env, codes)
    values = duties(table, spans, vdd)
    peaks, powers = window_stats(table, spans, vdd)

    print(f"trip_peak_min_mv = {min(peaks) * 1e3:.1f}")
    print(f"trip_peak_max_mv = {max(peaks) * 1e3:.1f}")
    print(f"receiver_power_uw = {max(powers) * 1e6:.1f}")

    if duty_in == 50:
        for code, value in zip(codes, values):
            print(f"duty_code_{code}_pct = {value:.4f}")
        span, lsb = span_and_lsb(codes, values)
        print(f"span_pct = {span:.4f}")
        print(f"lsb_max_pct = {lsb:.4f}")
    else:
        print(f"duty_code_min_pct = {values[0]:.4f}")
        print(f"duty_code_max_pct = {values[-1]:.4f}")


if __name__ == "__main__":
    main()
