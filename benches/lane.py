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
WORD_PERIOD     = 8 * UI          # ck250, one gear word of 8 bits
EDGE            = 40e-12          # bench driver edges
DRIVE_OHMS      = 100             # bench driver source impedance
QUADRATURE      = 250e-12         # clock lane phases Q
DATA_LAUNCH     = 150e-12         # gear word after the rising edge of ck250
RESET_END       = 18e-9           # divider reset released; ck starts near 14 ns at ss
SETTLE          = 30e-9           # reset release plus three words of demux pipeline
COMPARE_BITS    = 168             # at least 160 bits after SETTLE
LEAD_IN         = 10e-9           # start-up ahead of the first DCC window
DCC_WINDOW      = 34e-9           # self-bias settles in 20 ns, then 9 ns through the path at ss
COMMON_WINDOW   = 14e-9           # a common code reaches track_ck after about 10 ns at ss
DCC_MEASURED    = 6e-9            # last part of a DCC window that is measured
COMMON_MEASURED = 3.5e-9          # last part of a common window that is measured
CK_LOAD         = 40e-15          # slicer, demux, divider and sampler clock inputs
TRACK_LOAD      = 25e-15          # track slicer and sampler
CORE            = "xlane.xcore"
MAX_STEP        = 25e-12
SAMPLE_CLOCK    = 113.7e6         # clk_sample, unrelated to the link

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


def deck_tail(env, receiver, stop, vectors, data_file):
    vdd = env["vdd"]
    names = " ".join(vectors)
    return f"""
* self-biased nodes
.ic v({receiver}.trip)={0.39 * vdd:.4f} v({receiver}.shaped)={vdd / 2:.4f}

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
option noinit
tran 1p {stop:.4e} 0 {MAX_STEP:.4e}
wrdata {data_file} {names}
quit
.endc
.end
"""


def code_ports():
    return [f"{prefix}{bit}" for prefix in CODE_NAMES for bit in range(6, -1, -1)]


def clock_deck(env, title, codes, stop, vectors, data_file):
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
    return "".join(lines) + deck_tail(env, "xclock.xreceiver", stop, vectors, data_file)


def lane_deck(env, title, codes, stop, vectors, data_file, words, neighbour):
    """Whole lane: data and clock transmitters, channels, receiver and clock path."""
    vdd = env["vdd"]
    lines = deck_head(env, title)

    lines.append("\n* data lane phases I\n")
    for name, period in (("1g", 1e-9), ("500", 2e-9), ("250", 4e-9)):
        lines.append(clock_source(f"ck{name}", f"ck{name}", period, 0.0, vdd))
        lines.append(clock_source(f"ck{name}b", f"ck{name}b", period, 0.0, vdd, True))
    lines.append(clock_source("clk_sample", "clk_sample", 1 / SAMPLE_CLOCK, 0.37e-9, vdd))

    lines.append("\n* divider reset\n")
    lines.append(pwl_source("rst", "rst", [RESET_END], [1, 0], vdd))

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
    return "".join(lines) + deck_tail(env, f"{CORE}.xclock.xreceiver", stop, vectors,
                                      data_file)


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
    windows = ([("dcc", DCC_TRIAL[0], LEAD_IN + DCC_WINDOW), ("dcc", DCC_TRIAL[1], DCC_WINDOW)]
               + [("common", code, COMMON_WINDOW) for code in COMMON_TRIAL])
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
    deck = clock_deck(env, "lane code choice, clock path block run", codes, now,
                      ["v(rx_clock_pad)", "v(ck)", "v(track_ck)"], data)
    run_deck(env, "choice", deck)
    table = measure.read_table(data)

    # DCC
    duties = [measure.duty_pct(table["time"], table["ck"], env["vdd"] / 2, start, stop)
              for start, stop in spans[:2]]
    dcc_code = dcc_code_from_duties(duties)

    # common
    dcc_phases = [track_phase(table, start, stop) for start, stop in spans[:2]]
    phases = [track_phase(table, start, stop) for start, stop in spans[2:]]
    return dcc_code, common_code_from_phases(dcc_phases, phases, dcc_code), duties


# ------------------------------------------------------------------------------
# PRBS run
# ------------------------------------------------------------------------------

def prbs_run(env, dcc_code, common_code, lane_code, track_code):
    stop = SETTLE + COMPARE_BITS * UI + 2 * WORD_PERIOD
    word_count = int(stop / WORD_PERIOD) + 2
    sent = measure.prbs(7, 8 * word_count + 127)
    words = [list(sent[8 * k: 8 * k + 8]) for k in range(word_count)]
    neighbour = measure.prbs(9, int(stop / UI) + 2)
    codes = {"dcc": [(0, dcc_code)], "common": [(0, common_code)],
             "lane": [(0, lane_code)], "track": [(0, track_code)]}
    core = CORE
    vectors = (["v(rx_data_pad)", f"v({core}.vref)", f"v({core}.ck)", f"v({core}.ckb)",
                "v(word_clock)"] + [f"v({name})" for name in OUTPUTS]
               + [f"i(vsupply_{supply})" for supply in SUPPLIES])
    data = env["dir"] / "prbs.txt"
    deck = lane_deck(env, "lane PRBS7 run", codes, stop, vectors, data, words, neighbour)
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

def main():
    env = environment()
    vdd = env["vdd"]

    dcc_code, common_code, _ = choose_codes(env)
    print(f"dcc_code = {dcc_code}")
    print(f"common_code = {common_code}")
    lane_code = track_code = MID_CODE

    table, sent, stop = prbs_run(env, dcc_code, common_code, lane_code, track_code)
    time = table["time"]
    stop -= WORD_PERIOD

    streams = received_bits(table, vdd, SETTLE, stop)
    errors, compared, offset, order = compare(sent, streams)
    print(f"alignment: offset {offset}, {order}", file=sys.stderr)

    core = CORE
    level = float(np.mean(table[f"{core}.vref"][time >= SETTLE]))
    eye = measure.eye(time, table["rx_data_pad"], UI, level, SETTLE, stop)
    edges = np.concatenate([
        measure.crossings(time, table[f"{core}.ck"], vdd / 2, "rise"),
        measure.crossings(time, table[f"{core}.ckb"], vdd / 2, "rise")])
    edges = edges[(edges >= SETTLE) & (edges <= stop)]
    centre_error = measure.sample_phase_error_ui(edges, eye["centre_s"], UI)

    currents = [-table[f"i(vsupply_{supply})"] for supply in SUPPLIES]
    energy = measure.energy_pj_per_bit(time, currents, [vdd] * len(SUPPLIES), SETTLE, stop,
                                       BIT_RATE)
    duty = measure.duty_pct(time, table[f"{core}.ck"], vdd / 2, SETTLE, stop)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu = usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime

    print(f"bit_errors = {errors}")
    print(f"bits_compared = {compared}")
    print(f"eye_width_ui = {eye['width_ui']:.4f}")
    print(f"eye_height_mv = {eye['height_v'] * 1e3:.1f}")
    print(f"centre_error_ui = {centre_error:.4f}")
    print(f"energy_pj_per_bit = {energy:.3f}")
    print(f"duty_ck_pct = {duty:.2f}")
    for supply, current in zip(SUPPLIES, currents):
        part = measure.energy_pj_per_bit(time, [current], [vdd], SETTLE, stop, BIT_RATE)
        print(f"energy_{supply}_pj_per_bit = {part:.3f}")
    print(f"cpu_s = {cpu:.1f}")
    np.savez(env["dir"] / "eye.npz", time=time, slicer_input=table["rx_data_pad"],
             vref=level, centre=eye["centre_s"], start=SETTLE, stop=stop, ui=UI)


if __name__ == "__main__":
    try:
        main()
    except (LaneError, ValueError, KeyError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
