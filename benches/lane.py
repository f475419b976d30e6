#!/usr/bin/env python3
# ==============================================================================
# lane.py  Transistor lane: code choice, PRBS7 run, eye and energy
# ==============================================================================

import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from waveforms import measure  # noqa: E402

# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

UI              = 500e-12
BIT_RATE        = 1 / UI
CK_PERIOD       = 2 * UI
WORD_PERIOD     = 8 * UI          # ck250, one gear word of 8 bits
EDGE            = 40e-12          # bench driver edges
DRIVE_OHMS      = 100             # bench driver source impedance
QUADRATURE      = 250e-12         # clock lane phases Q
DATA_LAUNCH     = 150e-12         # gear word after the rising edge of ck250
PIPELINE_WORDS  = 3               # demux words still holding bits from before the reset
COMPARE_BITS    = 176             # at least 160 bits after the pipeline has emptied
TAIL            = 0.5e-9          # run on past the last word read
FIRST_WINDOW    = 28e-9           # ck settles within 19 ns of the .ic at ss
DCC_WINDOW      = 26e-9           # a DCC step passes the path and the self-bias settles
COMMON_WINDOW   = 14e-9           # a common code reaches track_ck after about 10 ns at ss
DCC_MEASURED    = 6e-9            # last part of a DCC window that is measured
COMMON_MEASURED = 3.5e-9          # last part of a common window that is measured
STARTUP_STOP    = 30e-9           # start-up block run from the .ic at the chosen codes
FINAL_WINDOW    = 8e-9            # end of the start-up run that gives the final duty
CK_LOAD         = 40e-15          # slicer, demux, divider and sampler clock inputs
TRACK_LOAD      = 25e-15          # track slicer and sampler
CORE            = "xlane.xcore"
MAX_STEP        = 25e-12
TRIP_START      = 0.48            # of vdd, trip node .ic for the code choice
SAMPLE_CLOCK    = 113.7e6         # clk_sample, unrelated to the link

# ck counts as settled once every later period lies within this many percent
# of its final duty
SETTLED_DUTY    = 1.0

# The divider reset must be released at least this many ck periods after ck
# has settled in the lane run. One clean ck edge loads its synchronous reset,
# and the other three are margin.
SETTLED_PERIODS = 4

# The release is placed this many more periods after the settling time of the
# block run, because the lane's own ck settled one period later than the
# block run's at ff.
RELEASE_MARGIN  = 2
ROUNDING        = 1e-6            # of a ck period, in float comparisons

MID_CODE        = 64
DCC_TRIAL       = [56, 72]
COMMON_TRIAL    = [32, 64, 96]    # 450 ps apart at ss, 512 ps in all at ff
SUPPLIES        = ["tx_data", "tx_clock", "rx_data", "clock", "track"]

COMPOSITES = ["circuits/top/tx_lane.sp", "circuits/top/rx_lane.sp",
              "circuits/top/clock_path.sp", "circuits/top/lane.sp",
              "channel/interposer.sp"]


class LaneError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------

def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
             "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise LaneError("not set: " + ", ".join(missing))
    env = {name: os.environ[name] for name in names}
    env["vdd"] = float(env["SIGNOFF_VDD"])
    env["dir"] = Path(env["SIGNOFF_DIR"])
    return env


# ------------------------------------------------------------------------------
# Bench sources
# ------------------------------------------------------------------------------

def clock_source(name, node, period, delay, vdd, inverted=False):
    low, high = (vdd, 0.0) if inverted else (0.0, vdd)
    width = period / 2 - EDGE
    return (f"v{name} {node}_source 0 pulse({low} {high} {delay:.4e} {EDGE:.4e} "
            f"{EDGE:.4e} {width:.4e} {period:.4e})\n"
            f"r{name} {node}_source {node} {DRIVE_OHMS}\n")


def pwl_source(name, node, times, levels, vdd):
    """Level changes at the given times, each with a bench-driver edge."""
    points = [(0.0, levels[0] * vdd)]
    for when, before, after in zip(times, levels[:-1], levels[1:]):
        if before != after:
            points.append((when, before * vdd))
            points.append((when + EDGE, after * vdd))
    body = " ".join(f"{t:.5e} {v:.4g}" for t, v in points)
    return (f"v{name} {node}_source 0 pwl({body})\n"
            f"r{name} {node}_source {node} {DRIVE_OHMS}\n")


def code_sources(prefix, schedule, vdd):
    """schedule: list of (start time, code); bits MSB first."""
    times = [start for start, _ in schedule[1:]]
    lines = ""
    for bit in range(6, -1, -1):
        levels = [(code >> bit) & 1 for _, code in schedule]
        lines += pwl_source(f"{prefix}{bit}", f"{prefix}{bit}", times, levels, vdd)
    return lines


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

CODE_NAMES = ("dcc", "common", "lane", "track")
OUTPUTS = ["qe3", "qe2", "qe1", "qe0", "qo3", "qo2", "qo1", "qo0"]
SERIALIZER_LATCHES = ("xam", "xas", "xbm", "xbs", "xbr")


def deck_head(env, title):
    vdd = env["vdd"]
    lines = [f"* {title}\n"]
    lines.append(f".include {env['SIGNOFF_NETLIST']}\n")
    lines.append(f".include {env['SIGNOFF_HEADER']}\n")
    for item in COMPOSITES:
        lines.append(f".include {ROOT / item}\n")

    lines.append("\n* supplies\n")
    for supply in SUPPLIES + ["bench", "lanes"]:
        lines.append(f"vsupply_{supply} vdd_{supply} 0 {vdd}\n")

    lines.append("\n* clock lane phases Q\n")
    for name, period in (("1g", 1e-9), ("500", 2e-9), ("250", 4e-9)):
        lines.append(clock_source(f"ckq{name}", f"ckq{name}", period, QUADRATURE, vdd))
        lines.append(clock_source(f"ckq{name}b", f"ckq{name}b", period, QUADRATURE, vdd,
                                  True))

    lines.append("\n* clock channel, neighbour quiet\n")
    lines.append("xchannel_clock tx_clock_pad rx_clock_pad quiet_near quiet_far 0 "
                 "interposer\n")
    lines.append("rquiet quiet_near 0 50\n")
    return lines


# The clock lane transmitter starts with its word loaded, so the forwarded
# clock runs from the first edge of ck1g. Left to the operating point, its pad
# idled low for 7.6 ns, and the start of the clock then kicked the AC-coupled
# trip node, which put off a settled ck by about 11 ns at tt.
def clock_word_ic(transmitter, vdd):
    """.ic lines that load the clock word 0x55 into every latch of the clock
    lane transmitter: the even bits hold ones and the odd bits zeros."""
    even = ([f"xser.{cell}.{latch}" for cell in ("xe0", "xe1", "xeven")
             for latch in SERIALIZER_LATCHES] + ["xmux.xem", "xmux.xes"])
    odd = ([f"xser.{cell}.{latch}" for cell in ("xo0", "xo1", "xodd")
            for latch in SERIALIZER_LATCHES] + ["xmux.xom", "xmux.xos", "xmux.xor"])
    lines = ""
    for latches, level in ((even, vdd), (odd, 0.0)):
        nodes = [f"v({transmitter}.{latch}.x)={level:.4f}" for latch in latches]
        lines += ".ic " + " ".join(nodes) + "\n"
    return lines


def deck_tail(env, receiver, transmitter, trip, stop, vectors, data_file):
    vdd = env["vdd"]
    names = " ".join(vectors)
    return f"""
* self-biased nodes
.ic v({receiver}.trip)={trip:.4f} v({receiver}.shaped)={vdd / 2:.4f}

* clock word already in the serializer
{clock_word_ic(transmitter, vdd)}
.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
option noinit
save {names}
tran 1p {stop:.4e} 0 {MAX_STEP:.4e}
wrdata {data_file} {names}
quit
.endc
.end
"""


def code_ports():
    return [f"{prefix}{bit}" for prefix in CODE_NAMES for bit in range(6, -1, -1)]


def clock_deck(env, title, codes, trip, stop, vectors, data_file):
    """Block run: clock lane transmitter, clock channel and receive clock path."""
    vdd = env["vdd"]
    lines = deck_head(env, title)
    lines.append("\n* codes\n")
    for prefix in CODE_NAMES:
        lines.append(code_sources(prefix, codes[prefix], vdd))
    lines.append("\n* clock lane transmitter, word 0x55\n")
    lines.append("xtx_clock 0 vdd_tx_clock 0 vdd_tx_clock 0 vdd_tx_clock 0 vdd_tx_clock "
                 "ckq1g ckq1gb ckq500 ckq500b ckq250 ckq250b tx_clock_pad vdd_tx_clock 0 "
                 "tx_lane\n")
    lines.append("\n* receive clock path\n")
    lines.append("xclock rx_clock_pad " + " ".join(code_ports())
                 + " ck ckb track_ck track_ckb vdd_lanes vdd_clock 0 clock_path\n")
    lines.append("\n* loads: slicer, divider, demux and sampler clock inputs with wire\n")
    for node, load in (("ck", CK_LOAD), ("ckb", CK_LOAD), ("track_ck", TRACK_LOAD),
                       ("track_ckb", TRACK_LOAD)):
        lines.append(f"cload_{node} {node} 0 {load:.3e}\n")
    return "".join(lines) + deck_tail(env, "xclock.xreceiver", "xtx_clock", trip, stop,
                                      vectors, data_file)


def lane_deck(env, title, codes, trip, stop, vectors, data_file, words, neighbour, release):
    """Whole lane: data and clock transmitters, channels, receiver and clock path."""
    vdd = env["vdd"]
    lines = deck_head(env, title)

    lines.append("\n* data lane phases I\n")
    for name, period in (("1g", 1e-9), ("500", 2e-9), ("250", 4e-9)):
        lines.append(clock_source(f"ck{name}", f"ck{name}", period, 0.0, vdd))
        lines.append(clock_source(f"ck{name}b", f"ck{name}b", period, 0.0, vdd, True))
    lines.append(clock_source("clk_sample", "clk_sample", 1 / SAMPLE_CLOCK, 0.37e-9, vdd))

    lines.append("\n* divider reset\n")
    lines.append(pwl_source("rst", "rst", [release], [1, 0], vdd))

    lines.append("\n* codes\n")
    for prefix in CODE_NAMES:
        lines.append(code_sources(prefix, codes[prefix], vdd))

    lines.append("\n* gear words, launched after the rising edge of ck250\n")
    times = [k * WORD_PERIOD + DATA_LAUNCH for k in range(1, len(words))]
    for bit in range(8):
        lines.append(pwl_source(f"d{bit}", f"d{bit}", times, [word[bit] for word in words],
                                vdd))

    lines.append("\n* neighbour, PRBS9 on the same bit clock\n")
    bit_times = [k * UI + DATA_LAUNCH for k in range(1, len(neighbour))]
    lines.append(pwl_source("neighbour", "neighbour_in", bit_times, list(neighbour), vdd))
    lines.append("xneighbour neighbour_in neighbour_pad vdd_bench 0 tx_driver\n")
    lines.append("xchannel_data tx_data_pad rx_data_pad neighbour_pad neighbour_far 0 "
                 "interposer\n")

    lines.append("\n* lane\n")
    ports = (["d7", "d6", "d5", "d4", "d3", "d2", "d1", "d0",
              "ck1g", "ck1gb", "ck500", "ck500b", "ck250", "ck250b",
              "ckq1g", "ckq1gb", "ckq500", "ckq500b", "ckq250", "ckq250b",
              "tx_data_pad", "tx_clock_pad", "rx_data_pad", "rx_clock_pad", "rst",
              "clk_sample"]
             + code_ports() + OUTPUTS + ["word_clock", "dcc_sample", "track_sample"]
             + [f"vdd_{supply}" for supply in SUPPLIES] + ["vdd_lanes", "0"])
    lines.append("xlane " + " ".join(ports) + " lane\n")
    for node in OUTPUTS + ["word_clock"]:
        lines.append(f"cw_{node} {node} 0 10f\n")
    lines.append(f".ic v({CORE}.vref)={vdd / 2:.4f}\n")
    return "".join(lines) + deck_tail(env, f"{CORE}.xclock.xreceiver", f"{CORE}.xtx_clock",
                                      trip, stop, vectors, data_file)


def run_deck(env, name, text):
    deck = env["dir"] / f"{name}.sp"
    log = env["dir"] / f"{name}.log"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)],
                            cwd=env["dir"], stdin=subprocess.DEVNULL,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    text_log = log.read_text(errors="replace") if log.exists() else ""
    failed = [line for line in text_log.splitlines()
              if line.lower().startswith(("error", "fatal"))
              or "timestep too small" in line.lower()]
    if result.returncode != 0 or failed:
        raise LaneError(f"ngspice failed on {deck.name}: "
                        + "; ".join(failed[:3] or [f"exit {result.returncode}"]))


# ------------------------------------------------------------------------------
# Code choice
# ------------------------------------------------------------------------------

def track_phase(table, start, stop):
    """Lag of track_ck behind the forwarded clock's rising edge, mod 1 ns, median."""
    lags = measure.delays(table["time"], table["rx_clock_pad"], table["track_ck"],
                          float(np.mean(table["rx_clock_pad"])), "rise", "rise", start, stop)
    return float(np.median(lags % 1e-9))


def check_trials(values, count, name):
    if len(values) != count or not np.all(np.isfinite(values)):
        raise LaneError(f"{name}: need {count} finite values, got {values}")


def dcc_code_from_duties(duties):
    """DCC code for 50 % at ck, on the line through the duties at the two trial codes."""
    check_trials(duties, len(DCC_TRIAL), "duties at the DCC trial codes")
    slope = (duties[1] - duties[0]) / (DCC_TRIAL[1] - DCC_TRIAL[0])
    if slope <= 0:
        raise LaneError(f"duty at ck does not rise with the DCC code: {duties}")
    return int(np.clip(round(DCC_TRIAL[0] + (50.0 - duties[0]) / slope), 0, 127))


def common_code_from_phases(dcc_phases, phases, dcc_code):
    """Common code nearest mid-code that puts track_ck on a forwarded clock edge."""
    check_trials(dcc_phases, len(DCC_TRIAL), "track phases at the DCC trial codes")
    check_trials(phases, len(COMMON_TRIAL), "track phases at the common trial codes")

    # The common sweep ran at the second DCC code. The chosen DCC code moves the
    # rising edge of track_ck, by an amount taken from the two DCC windows.
    moved = (dcc_phases[1] - dcc_phases[0] + 500e-12) % 1e-9 - 500e-12
    edge_per_code = moved / (DCC_TRIAL[1] - DCC_TRIAL[0])
    shift = edge_per_code * (dcc_code - DCC_TRIAL[1])

    unwrapped = np.unwrap(np.array(phases) * 2 * np.pi / 1e-9) * 1e-9 / (2 * np.pi) + shift
    if np.any(np.diff(unwrapped) <= 0):
        raise LaneError(f"track path delay does not rise with the common code: {phases}")

    # either edge of the forwarded clock will do; take the one nearest mid-code
    half = 500e-12
    targets = np.arange(np.ceil(unwrapped[0] / half), np.floor(unwrapped[-1] / half) + 1)
    if targets.size == 0:
        raise LaneError("the common line does not reach a forwarded clock edge")
    candidates = [float(np.interp(target * half, unwrapped, COMMON_TRIAL))
                  for target in targets]
    common_code = min(candidates, key=lambda code: abs(code - MID_CODE))
    return int(np.clip(round(common_code), 0, 127))


def choose_codes(env):
    """DCC code for 50 % at ck, then the common code that puts track_ck on a clock edge.

    One block run of the clock path: two DCC codes at the middle common code,
    then a sweep of the common code at the second DCC code. Lane and track
    codes stay at mid-code.
    """
    # The second DCC window already runs at the middle common code, so it
    # stands as that point of the common sweep.
    windows = ([("dcc", DCC_TRIAL[0], FIRST_WINDOW), ("dcc", DCC_TRIAL[1], DCC_WINDOW)]
               + [("common", code, COMMON_WINDOW) for code in COMMON_TRIAL
                  if code != MID_CODE])
    dcc_schedule, common_schedule, spans = [], [], []
    now = 0.0
    for kind, code, length in windows:
        spans.append((now + length - (DCC_MEASURED if kind == "dcc" else COMMON_MEASURED),
                      now + length))
        dcc_schedule.append((now, code if kind == "dcc" else DCC_TRIAL[1]))
        common_schedule.append((now, code if kind == "common" else MID_CODE))
        now += length
    codes = {"dcc": dcc_schedule, "common": common_schedule,
             "lane": [(0.0, MID_CODE)], "track": [(0.0, MID_CODE)]}
    data = env["dir"] / "choice.txt"
    trip = "xclock.xreceiver.trip"
    deck = clock_deck(env, "lane code choice, clock path block run", codes,
                      TRIP_START * env["vdd"], now,
                      ["v(rx_clock_pad)", "v(ck)", "v(track_ck)", f"v({trip})"], data)
    run_deck(env, "choice", deck)
    table = measure.read_table(data)
    time = table["time"]

    # DCC
    duties = [measure.duty_pct(time, table["ck"], env["vdd"] / 2, start, stop)
              for start, stop in spans[:2]]
    dcc_code = dcc_code_from_duties(duties)
    levels = [window_mean(time, table[trip], start, stop) for start, stop in spans[:2]]

    # common
    dcc_phases = [track_phase(table, start, stop) for start, stop in spans[:2]]
    swept = iter(track_phase(table, start, stop) for start, stop in spans[2:])
    phases = [dcc_phases[1] if code == MID_CODE else next(swept) for code in COMMON_TRIAL]
    common_code = common_code_from_phases(dcc_phases, phases, dcc_code)
    return dcc_code, common_code, trip_at_code(levels, dcc_code, env["vdd"])


def window_mean(time, values, start, stop):
    """Time average over start to stop; the simulator's time steps are uneven."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 2 or not np.all(np.isfinite(values)):
        raise LaneError("time and values must be finite and of one length")
    if not time[0] <= start < stop <= time[-1]:
        raise LaneError(f"window {start:g} .. {stop:g} lies outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    return float(np.trapezoid(np.interp(grid, time, values), grid) / (stop - start))


def trip_at_code(levels, dcc_code, vdd):
    """Mean of the trip node at dcc_code, on the line through the DCC trial codes."""
    check_trials(levels, len(DCC_TRIAL), "trip levels at the DCC trial codes")
    slope = (levels[1] - levels[0]) / (DCC_TRIAL[1] - DCC_TRIAL[0])
    level = levels[0] + slope * (dcc_code - DCC_TRIAL[0])
    if not 0 < level < vdd:
        raise LaneError(f"trip level {level:.3f} V at code {dcc_code} lies outside the supply")
    return float(level)


# ------------------------------------------------------------------------------
# Start-up and reset release
# ------------------------------------------------------------------------------

def ck_settled(time, ck, vdd, final_start, final_stop):
    """Start of the first ck period from which every period to final_stop lies
    within SETTLED_DUTY of the duty over the final window; and that duty."""
    final = measure.duty_pct(time, ck, vdd / 2, final_start, final_stop)
    starts, duties = measure.period_duties(time, ck, vdd / 2, None, final_stop)
    first_inside = measure.settled_index(duties, final, SETTLED_DUTY)
    if first_inside == starts.size or starts[first_inside] >= final_start:
        last = first_inside - 1
        raise LaneError(f"ck duty is not settled before {final_start * 1e9:.1f} ns: "
                        f"{duties[last]:.2f} % against {final:.2f} % at "
                        f"{starts[last] * 1e9:.2f} ns")
    return float(starts[first_inside]), final


def reset_release(settled, rises):
    """First time SETTLED_PERIODS plus RELEASE_MARGIN after settled that lies
    halfway between rising edges of ck, which run on from the last of rises
    at CK_PERIOD."""
    rises = np.asarray(rises, dtype=float)
    if rises.ndim != 1 or rises.size == 0 or not np.all(np.isfinite(rises)):
        raise LaneError(f"no rising edge of ck to place the reset release on: {rises}")
    if not np.isfinite(settled):
        raise LaneError(f"ck settling time is not finite: {settled}")
    earliest = settled + (SETTLED_PERIODS + RELEASE_MARGIN) * CK_PERIOD
    middle = rises[-1] + CK_PERIOD / 2
    steps = np.ceil((earliest - middle) / CK_PERIOD - ROUNDING)
    return float(middle + steps * CK_PERIOD)


def periods_after_settling(settled, release):
    """ck periods from settling to the reset release; fails below SETTLED_PERIODS."""
    periods = (release - settled) / CK_PERIOD
    if not np.isfinite(periods) or periods < SETTLED_PERIODS - ROUNDING:
        raise LaneError(f"divider reset released {periods:.2f} ck periods after ck settled "
                        f"in the lane run, fewer than {SETTLED_PERIODS}")
    return float(periods)


def fixed_codes(chosen):
    return {name: [(0.0, code)] for name, code in chosen.items()}


def startup(env, chosen, trip):
    """ck settling time from the .ic of the lane deck, at the chosen codes."""
    data = env["dir"] / "startup.txt"
    deck = clock_deck(env, "lane start-up, clock path block run", fixed_codes(chosen), trip,
                      STARTUP_STOP, ["v(ck)"], data)
    run_deck(env, "startup", deck)
    table = measure.read_table(data)
    time, ck = table["time"], table["ck"]
    final_start = STARTUP_STOP - FINAL_WINDOW
    settled, _ = ck_settled(time, ck, env["vdd"], final_start, STARTUP_STOP)
    rises = measure.crossings(time, ck, env["vdd"] / 2, "rise")
    return settled, reset_release(settled, rises[rises >= final_start])


# ------------------------------------------------------------------------------
# PRBS run
# ------------------------------------------------------------------------------

def prbs_run(env, chosen, trip, release):
    stop = release + PIPELINE_WORDS * WORD_PERIOD + COMPARE_BITS * UI + TAIL
    word_count = int(stop / WORD_PERIOD) + 2
    sent = measure.prbs(7, 8 * word_count + 127)
    words = [list(sent[8 * k: 8 * k + 8]) for k in range(word_count)]
    neighbour = measure.prbs(9, int(stop / UI) + 2)
    core = CORE
    vectors = (["v(rx_data_pad)", f"v({core}.vref)", f"v({core}.ck)", f"v({core}.ckb)",
                "v(word_clock)"] + [f"v({name})" for name in OUTPUTS]
               + [f"i(vsupply_{supply})" for supply in SUPPLIES])
    data = env["dir"] / "prbs.txt"
    deck = lane_deck(env, "lane PRBS7 run", fixed_codes(chosen), trip, stop, vectors, data,
                     words, neighbour, release)
    run_deck(env, "prbs", deck)
    return measure.read_table(data), sent, stop


def received_bits(table, vdd, start, stop):
    """Demux outputs read on the falling edge of the word clock, as rx_gear does."""
    time = table["time"]
    edges = measure.crossings(time, table["word_clock"], vdd / 2, "fall")
    edges = edges[(edges >= start) & (edges <= stop)]
    streams = {}
    for name in ("qe0", "qe1", "qe2", "qe3", "qo0", "qo1", "qo2", "qo3"):
        streams[name] = (np.interp(edges, time, table[name]) > vdd / 2).astype(int)
    return streams


def compare(sent, streams):
    """Best slicer order and demux rotation; alignment from the first bits, then all bits."""
    candidates = []
    for first, second in (("qe", "qo"), ("qo", "qe")):
        for rotation in range(4):
            order = []
            for position in range(4):
                index = (rotation + position) % 4
                order += [f"{first}{index}", f"{second}{index}"]
            candidates.append(order)
    best = None
    for order in candidates:
        received = measure.interleave([streams[name] for name in order])
        try:
            errors, compared, offset, inverted = measure.align_and_count(sent, received,
                                                                         127)
        except ValueError:
            continue
        if inverted:
            errors = compared
        if best is None or errors < best[0]:
            best = (errors, compared, offset, " ".join(order))
    if best is None:
        received = measure.interleave([streams[name] for name in candidates[0]])
        return len(received), len(received), None, "no alignment"
    return best


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime


def main():
    env = environment()
    vdd = env["vdd"]

    dcc_code, common_code, trip = choose_codes(env)
    print(f"dcc_code = {dcc_code}")
    print(f"common_code = {common_code}")
    chosen = {"dcc": dcc_code, "common": common_code, "lane": MID_CODE, "track": MID_CODE}
    choice_cpu = cpu_seconds()

    block_settled, release = startup(env, chosen, trip)
    startup_cpu = cpu_seconds() - choice_cpu

    table, sent, _ = prbs_run(env, chosen, trip, release)
    time = table["time"]
    start = release + PIPELINE_WORDS * WORD_PERIOD
    stop = start + COMPARE_BITS * UI

    # ck settling in the lane itself
    core = CORE
    settled, _ = ck_settled(time, table[f"{core}.ck"], vdd, start, stop)

    streams = received_bits(table, vdd, start, stop)
    errors, compared, offset, order = compare(sent, streams)
    print(f"alignment: offset {offset}, {order}", file=sys.stderr)

    level = float(np.mean(table[f"{core}.vref"][time >= start]))
    eye = measure.eye(time, table["rx_data_pad"], UI, level, start, stop)
    edges = np.concatenate([
        measure.crossings(time, table[f"{core}.ck"], vdd / 2, "rise"),
        measure.crossings(time, table[f"{core}.ckb"], vdd / 2, "rise")])
    edges = edges[(edges >= start) & (edges <= stop)]
    centre_error = measure.sample_phase_error_ui(edges, eye["centre_s"], UI)

    currents = [-table[f"i(vsupply_{supply})"] for supply in SUPPLIES]
    energy = measure.energy_pj_per_bit(time, currents, [vdd] * len(SUPPLIES), start, stop,
                                       BIT_RATE)
    duty = measure.duty_pct(time, table[f"{core}.ck"], vdd / 2, start, stop)
    cpu = cpu_seconds()

    print(f"ck_settled_block_ns = {block_settled * 1e9:.2f}")
    print(f"ck_settled_ns = {settled * 1e9:.2f}")
    print(f"reset_release_ns = {release * 1e9:.2f}")
    print(f"settled_to_release_periods = {(release - settled) / CK_PERIOD:.2f}")
    print(f"bit_errors = {errors}")
    print(f"bits_compared = {compared}")
    print(f"eye_width_ui = {eye['width_ui']:.4f}")
    print(f"eye_height_mv = {eye['height_v'] * 1e3:.1f}")
    print(f"centre_error_ui = {centre_error:.4f}")
    print(f"energy_pj_per_bit = {energy:.3f}")
    print(f"duty_ck_pct = {duty:.2f}")
    for supply, current in zip(SUPPLIES, currents):
        part = measure.energy_pj_per_bit(time, [current], [vdd], start, stop, BIT_RATE)
        print(f"energy_{supply}_pj_per_bit = {part:.3f}")
    print(f"choice_cpu_s = {choice_cpu:.1f}")
    print(f"startup_cpu_s = {startup_cpu:.1f}")
    print(f"prbs_cpu_s = {cpu - choice_cpu - startup_cpu:.1f}")
    print(f"cpu_s = {cpu:.1f}")
    np.savez(env["dir"] / "eye.npz", time=time, slicer_input=table["rx_data_pad"],
             vref=level, centre=eye["centre_s"], start=start, stop=stop, ui=UI)
    periods_after_settling(settled, release)


if __name__ == "__main__":
    try:
        main()
    except (LaneError, ValueError, KeyError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
