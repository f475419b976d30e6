#!/usr/bin/env python3
# ==============================================================================
# receiver_extremes.py  Clock receiver output duty at extreme input duty
# ==============================================================================

import argparse
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from waveforms import measure  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

PERIOD      = 1e-9       # forwarded clock, 1 GHz
EDGE        = 40e-12     # bench driver edges, as in the dcc bench
SOURCE_OHMS = 100        # bench driver impedance, as in the dcc bench
SETTLE      = 30e-9      # self-bias settling after each input duty step
WINDOW      = 8e-9       # eight periods measured at the end of each step
MAX_STEP    = 20e-12
BITS        = 7
BAND        = (47.0, 53.0)
LOST_EDGES  = 0.5        # fewer rising edges than this share of the periods: clock lost

# Down to the low extreme, back to 50 %, then up to the high extreme.
INPUT_DUTIES = [50, 40, 30, 20, 15, 10, 5, 50, 60, 70, 80, 85, 90, 95]
CODES        = [0, 32, 64, 96, 127]

KIT_MODELS = "/sky130A/libs.tech/combined"
SPICEINIT  = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class ReceiverError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Corner header
# ------------------------------------------------------------------------------

def corner_settings(name):
    limits = tomllib.loads((ROOT / "signoff" / "lane.limits.toml").read_text())
    for corner in limits["corner"]:
        if corner["name"] == name:
            return corner
    raise ReceiverError(f"no corner {name} in the lane limits")


def header(corner):
    """Model includes in the order the sign-off header uses."""
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise ReceiverError("PDK_ROOT is not set")
    models = Path(kit + KIT_MODELS)
    process = corner["process"]
    res = {"high": "high", "low": "low"}.get(corner.get("res"), "nom")
    cap = {"high": "high", "low": "low"}.get(corner.get("cap"), "nom")
    rescap = {"nom": "typical"}
    rescap_name = f"res_{rescap.get(res, res)}__cap_{rescap.get(cap, cap)}"
    lines = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {models}/continuous/parameters_fet_{process}.spice",
        f".include {models}/continuous/parameters_res_{res}.spice",
        f".include {models}/continuous/parameters_cap_{cap}.spice",
    ]
    for part in ["global", "fet", "bjt", "diodes", "resistors", "capacitors"]:
        lines.append(f".include {models}/continuous/models_{part}.spice")
    lines += [
        f".include {models}/corners/{process}.spice",
        f".include {models}/corners/{process}/specialized_cells.spice",
        f".include {models}/rescap/{rescap_name}.spice",
        f".include {models}/rescap/{rescap_name}__lin.spice",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    for line in lines:
        if line.startswith(".include") and not Path(line.split()[1]).exists():
            raise ReceiverError(f"kit file missing: {line.split()[1]}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def step_times():
    spans = []
    start = 0.0
    for _ in INPUT_DUTIES:
        end = start + SETTLE + WINDOW
        spans.append((start, end))
        start = end
    return spans


def pad_drive(spans, vdd):
    """Clock whose high time follows the input duty of each step."""
    points = []
    for duty, (start, end) in zip(INPUT_DUTIES, spans):
        periods = round((end - start) / PERIOD)
        for k in range(periods):
            t0 = start + k * PERIOD
            high = duty / 100 * PERIOD
            points += [(t0, 0.0), (t0 + EDGE, vdd), (t0 + high, vdd), (t0 + high + EDGE, 0.0)]
    text = " ".join(f"{t:.5e} {v:g}" for t, v in points)
    return f"vclock drive 0 pwl({text})\n"


def deck(corner, code, spans):
    vdd = corner["vdd"]
    code_ports = " ".join(f"code{bit}" for bit in reversed(range(BITS)))
    code_sources = "".join(
        f"vcode{bit} code{bit} 0 {vdd if (code >> bit) & 1 else 0}\n" for bit in range(BITS))
    return f"""receiver at extreme input duty, code {code}
.include header.spice
.include {ROOT / 'circuits' / 'clock_receiver.sp'}
.include {ROOT / 'circuits' / 'common_line.sp'}
.include {ROOT / 'channel' / 'interposer.sp'}

* supplies
vreceiver vdd_receiver 0 {vdd}
vload     vdd_load     0 {vdd}

* clock driver, quiet neighbour
{pad_drive(spans, vdd)}rclock drive near {SOURCE_OHMS}
rneighbour neighbour_near 0 {SOURCE_OHMS}
xchannel near pad neighbour_near neighbour_far 0 interposer

* code inputs
{code_sources}
* receiver with the common line input as its load
xreceiver pad {code_ports} out vdd_receiver 0 clock_receiver
cw_out out 0 4f
xload out load vdd_load 0 common_line_input
cw_load load 0 2f

.ic v(xreceiver.trip)={0.39 * vdd} v(xreceiver.shaped)={0.5 * vdd}

.control
set num_threads=1
tran {MAX_STEP:.4e} {spans[-1][1]:.4e}
set wr_singlescale
set wr_vecnames
wrdata receiver.dat v(out)
.endc
.end
"""


def simulate(folder, corner, code, spans):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "header.spice").write_text(header(corner))
    (folder / "receiver.sp").write_text(deck(corner, code, spans))
    data = folder / "receiver.dat"
    if data.exists():
        data.unlink()
    result = subprocess.run(["ngspice", "-b", "receiver.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "receiver.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "aborted" in result.stdout + result.stderr:
        raise ReceiverError(f"ngspice failed (exit {result.returncode}); see {folder / 'receiver.log'}")
    table = measure.read_table(data)
    if table["time"][-1] < 0.999 * spans[-1][1]:
        raise ReceiverError(f"the transient of code {code} stopped early")
    return table


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def output_duty(time, value, level, start, end):
    """Duty in the window, or None when the receiver passes no clock."""
    rises = measure.crossings(time, value, level, "rise")
    rises = rises[(rises >= start) & (rises <= end)]
    if rises.size < LOST_EDGES * (end - start) / PERIOD:
        return None
    return measure.duty_pct(time, value, level, start, end)


def mean_level(time, value, start, end):
    inside = (time >= start) & (time <= end)
    return float(np.mean(value[inside]))


def correctable(by_code):
    """True when a code measured, or a pair of neighbouring ones, reaches the band.

    The duty rises with the code in steps under 0.4 %, so a band of 6 % that
    lies between two neighbouring codes' duties holds a code between them.
    """
    codes = sorted(by_code)
    values = [by_code[code] for code in codes]
    if any(value is not None and BAND[0] <= value <= BAND[1] for value in values):
        return True
    for low, high in zip(values, values[1:]):
        if low is not None and high is not None and low <= BAND[1] and high >= BAND[0]:
            return True
    return False


def first_failures(duties):
    """Input duty on each side at which correction fails and the clock is lost.

    The clock counts as lost at the first input at which any code measured
    passes no clock; the codes lost there are listed with it.
    """
    result = {}
    for side in ("low", "high"):
        inputs = sorted((d for d in duties if (d < 50 if side == "low" else d > 50)),
                        key=lambda d: -d if side == "low" else d)
        correction = clock = None
        lost_codes = []
        for duty in inputs:
            by_code = duties[duty]
            if clock is None and any(value is None for value in by_code.values()):
                clock = duty
                lost_codes = [code for code, value in sorted(by_code.items()) if value is None]
            if correction is None and not correctable(by_code):
                correction = duty
        result[side] = (correction, clock, lost_codes)
    return result


def pass_limits(duties, code):
    """Most extreme inputs, low and high, at which the code still passes a clock."""
    passing = [duty for duty in sorted(duties) if duties[duty][code] is not None]
    low = high = None
    for duty in sorted(d for d in duties if d <= 50):
        if duties[duty][code] is not None:
            low = duty
            break
    for duty in sorted((d for d in duties if d >= 50), reverse=True):
        if duties[duty][code] is not None:
            high = duty
            break
    if not passing:
        raise ReceiverError(f"code {code} passes no clock at any input")
    return low, high


def rejection(duties, code):
    """Change of output duty per change of input duty, 40 to 60 %."""
    low, high = duties[40][code], duties[60][code]
    if low is None or high is None:
        raise ReceiverError("no clock at 40 or 60 % input")
    return (high - low) / 20.0


def main():
    parser = argparse.ArgumentParser(description="clock receiver at extreme input duty")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="build/receiver_extremes")
    parser.add_argument("--codes", type=int, nargs="+", default=CODES)
    parser.add_argument("-j", "--jobs", type=int, default=1)
    args = parser.parse_args()

    corner = corner_settings(args.corner)
    spans = step_times()
    level = corner["vdd"] / 2
    base = Path(args.out) / args.corner

    def run(code):
        return code, simulate(base / f"code_{code}", corner, code, spans)

    codes = sorted(set(args.codes))
    if 64 not in codes or len(codes) < 2:
        raise ReceiverError("the codes must include 64 and one other")
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        tables = dict(pool.map(run, codes))

    # The second 50 % step follows the low extreme, so only the first is kept.
    duties = {}
    for duty, (start, end) in zip(INPUT_DUTIES, spans):
        if duty in duties:
            continue
        duties[duty] = {}
        for code in codes:
            table = tables[code]
            duties[duty][code] = output_duty(table["time"], table["v(out)"], level, end - WINDOW, end)

    print(f"corner = {args.corner}")
    for duty in sorted(duties):
        for code in codes:
            value = duties[duty][code]
            text = "lost" if value is None else f"{value:.3f}"
            print(f"duty_out_code_{code}_in_{duty}_pct = {text}")
            if value is None:
                start, end = spans[INPUT_DUTIES.index(duty)]
                table = tables[code]
                level_v = mean_level(table["time"], table["v(out)"], end - WINDOW, end)
                print(f"level_out_code_{code}_in_{duty}_v = {level_v:.3f}")
    recovered = {}
    start, end = spans[INPUT_DUTIES.index(50, 1)]
    for code in codes:
        table = tables[code]
        recovered[code] = output_duty(table["time"], table["v(out)"], level, end - WINDOW, end)
        text = "lost" if recovered[code] is None else f"{recovered[code]:.3f}"
        print(f"duty_out_code_{code}_in_50_after_low_pct = {text}")

    print(f"rejection_code_64 = {rejection(duties, 64):.4f}")
    for code in codes:
        low, high = pass_limits(duties, code)
        print(f"clock_passes_code_{code}_pct = {low} {high}")
    for side, (correction, clock, lost_codes) in first_failures(duties).items():
        print(f"correction_fails_{side}_pct = {correction if correction is not None else 'none'}")
        print(f"clock_lost_{side}_pct = {clock if clock is not None else 'none'}")
        print(f"clock_lost_{side}_codes = {' '.join(map(str, lost_codes)) or 'none'}")
        if correction is None and clock is None:
            first = "neither"
        elif clock is not None and (correction is None or clock == correction
                                    or abs(clock - 50) < abs(correction - 50)):
            first = "clock"
        else:
            first = "correction"
        print(f"first_failure_{side} = {first}")


if __name__ == "__main__":
    try:
        main()
    except (ReceiverError, ValueError) as error:
        print(f"receiver_extremes: {error}", file=sys.stderr)
        sys.exit(1)
