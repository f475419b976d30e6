#!/usr/bin/env python3
# ==============================================================================
# lane.py  Model and lane benches on the codes found by the logic
# ==============================================================================

import argparse
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "logic" / "tb"))

import runner  # noqa: E402
from blocks import clock as clock_runs  # noqa: E402
from blocks.clock import CODE_BITS, MID_CODES, SETTLED_DUTY, code_sources  # noqa: E402
from blocks import deck as block_deck  # noqa: E402
from blocks.deck import clock_source, pwl_source  # noqa: E402
from blocks import parameters as parameter_set  # noqa: E402
from blocks import pulse  # noqa: E402
from model import bathtub, deskew, peak_distortion  # noqa: E402
from model import parameters as model_parameters  # noqa: E402
from waveforms import measure  # noqa: E402

# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

UI              = 500e-12
BIT_RATE        = 1 / UI
CK_PERIOD       = 2 * UI
WORD_PERIOD     = 8 * UI          # ck250, one gear word of 8 bits
QUADRATURE      = 250e-12         # clock lane phases Q
DATA_LAUNCH     = 150e-12         # gear word after the rising edge of ck250
TAIL            = 0.5e-9          # run on past the last word read
CORE            = "xlane.xcore"
MAX_STEP        = 25e-12
SAMPLE_CLOCK    = 113.7e6         # clk_sample, unrelated to the link
INPUT_PCT       = 50              # forwarded clock duty at the pad

# The first demux word read after the reset release still holds bits from
# before it, and the next was clean at tt, ss and ff. One more word is skipped
# as margin.
PIPELINE_WORDS  = 2

# Sixteen demux words, the fewest whole words that hold one PRBS7 period of
# 127 bits. A word clock edge lost from the window fails row prbs_length.
COMPARE_BITS    = 128

# The divider reset must be released at least this many ck periods after ck
# has settled in the lane run. One clean ck edge loads its synchronous reset,
# and the other three are margin.
SETTLED_PERIODS = 4

# The release is placed this many more periods after ck settled in the clock
# path block run at its first DCC code. That run's pad clock starts at once,
# while the lane's waits for the clock lane. On the interleaved common line
# the lane's ck settled 5.2 periods later than there at tt (14.59 ns in the
# lane run) and earlier at ss and ff.
RELEASE_MARGIN  = 6

# Training sets the slicer clocks onto the eye centres, so a release on a data
# crossing lies a quarter period from every rising edge of ck whichever
# slicer samples which bit. The lane run fails a release closer than this
# share of a period to a rising edge of ck.
RELEASE_GUARD   = 0.15
ROUNDING        = 1e-6            # of a ck period, in float comparisons

# ------------------------------------------------------------------------------
# Carry window
# ------------------------------------------------------------------------------

# Carries into bit 4 come first. One lies within 16 codes of any trained code,
# which the lane line makes up at every corner, and each trades bits 3 to 0
# for bit 4 at once.
CARRIES         = ((16, 48, 80, 112), range(8, 121, 8))
CARRY_STEPS     = 16              # eight up to the carry code and eight back
CARRY_CORNERS   = ("ss",)         # the row's corner; elsewhere the run stops after the held window
CARRY_BITS      = 112             # least bits compared in the window

# Steps are a whole number of nanoseconds and a sixteenth of a ck period
# apart, so that the sixteen fall on sixteen phases of ck. On the common line
# whose lower bits each sat on a run of pairs of their own, eight steps across
# the carry to 48 at ss gave no error in 136 bits, and sixteen gave one in
# 248 (lane bench at ss, schematic). The whole nanoseconds cover
# the pad to ck delay, so that the edges moved by one step have reached the
# slicers before the next step, and are never fewer than this, so that the
# window holds CARRY_BITS on the short path at ff.
STEP_FLOOR      = 6

# The move to the carry point is given this many ck periods before the first
# step. At ss the common line settles within 8 ns of a code change and the
# lane line within 3 ns (the clock path block runs), and the first word
# compared holds bits sampled up to two words before the first step.
CARRY_SETTLE    = 20

# Bits are compared up to this many ck periods after the last step. The
# change reaches ck within the pad to ck delay of 6.6 ns at ss, and the last
# bit sampled before it leaves the demux within two words.
CARRY_PASS      = 16

SUPPLIES        = ["tx_data", "tx_clock", "rx_data", "clock", "track"]

COMPOSITES = ["circuits/top/tx_lane.sp", "circuits/top/rx_lane.sp",
              "circuits/top/clock_path.sp", "circuits/top/lane.sp",
              "channel/interposer.sp"]


class LaneError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

CODE_NAMES = ("dcc", "common", "lane", "trim", "track", "quad")
OUTPUTS = ["qe3", "qe2", "qe1", "qe0", "qo3", "qo2", "qo1", "qo0"]
SERIALIZER_LATCHES = ("xam", "xas", "xbm", "xbs", "xbr")


def deck_head(env, title):
    vdd = env.vdd
    lines = [f"* {title}\n"]
    lines.append(f".include {env.netlist}\n")
    lines.append(f".include {env.header}\n")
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


# With trip held near its switching point, the receiver's first stage and the
# path behind it sat at their high-gain points in the operating point, which
# failed gmin stepping at ff and took about 200 CPU seconds to solve. The
# first stage starts high instead, where the idle pad drives it within 0.2 ns.
def deck_tail(env, receiver, transmitter, trip, stop, vectors, data_file):
    vdd = env.vdd
    names = " ".join(vectors)
    return f"""
* self-biased nodes
.ic v({receiver}.trip)={trip:.4f} v({receiver}.shaped)={vdd / 2:.4f}

* first receiver stage, as the idle pad leaves it
.ic v({receiver}.first)={vdd:.4f}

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
    return [f"{prefix}{bit}" for prefix in CODE_NAMES
            for bit in range(CODE_BITS[prefix] - 1, -1, -1)]


def lane_deck(env, title, codes, trip, stop, vectors, data_file, words, neighbour, release):
    """Whole lane: data and clock transmitters, channels, receiver and clock path."""
    vdd = env.vdd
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
        lines.append(code_sources(prefix, codes[prefix], vdd, CODE_BITS[prefix]))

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
             + code_ports() + OUTPUTS + ["word_clock", "dcc_sample", "track_sample", "quad_sample"]
             + [f"vdd_{supply}" for supply in SUPPLIES] + ["vdd_lanes", "0"])
    lines.append("xlane " + " ".join(ports) + " lane\n")
    for node in OUTPUTS + ["word_clock"]:
        lines.append(f"cw_{node} {node} 0 10f\n")
    lines.append(f".ic v({CORE}.vref)={vdd / 2:.4f}\n")
    return "".join(lines) + deck_tail(env, f"{CORE}.xclock.xreceiver", f"{CORE}.xtx_clock",
                                      trip, stop, vectors, data_file)


# ------------------------------------------------------------------------------
# ck settling and reset release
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


def reset_release(settled, centre_ps):
    """First data crossing SETTLED_PERIODS plus RELEASE_MARGIN ck periods or
    more after settled, the eye centre lying centre_ps after each bit clock
    edge."""
    for name, value in (("ck settling time", settled), ("eye centre", centre_ps)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise LaneError(f"{name} {value} is not a time")
    earliest = settled + (SETTLED_PERIODS + RELEASE_MARGIN) * CK_PERIOD
    crossing = (centre_ps * 1e-12 + UI / 2) % UI
    steps = math.ceil((earliest - crossing) / UI - ROUNDING)
    return float(crossing + steps * UI)


def release_clearance(release, rises):
    """Distance in ck periods from the reset release to the nearest rising edge
    of ck; fails below RELEASE_GUARD."""
    rises = np.asarray(rises, dtype=float)
    if rises.ndim != 1 or rises.size == 0 or not np.all(np.isfinite(rises)):
        raise LaneError(f"no rising edge of ck to check the reset release against: {rises}")
    if rises[0] > release or rises[-1] < release:
        raise LaneError(f"the rising edges of ck do not surround the release at "
                        f"{release * 1e9:.2f} ns")
    clearance = float(np.min(np.abs(rises - release))) / CK_PERIOD
    if not clearance >= RELEASE_GUARD - ROUNDING:
        raise LaneError(f"divider reset released {clearance:.3f} ck periods from a rising "
                        f"edge of ck, closer than {RELEASE_GUARD}")
    return clearance


def periods_after_settling(settled, release):
    """ck periods from settling to the reset release; fails below SETTLED_PERIODS."""
    periods = (release - settled) / CK_PERIOD
    if not np.isfinite(periods) or periods < SETTLED_PERIODS - ROUNDING:
        raise LaneError(f"divider reset released {periods:.2f} ck periods after ck settled "
                        f"in the lane run, fewer than {SETTLED_PERIODS}")
    return float(periods)


def fixed_codes(chosen):
    """Held codes of the decks; the lane's trim at its middle code unless chosen."""
    codes = {name: [(0.0, code)] for name, code in chosen.items()}
    codes.setdefault("trim", [(0.0, MID_CODES["trim"])])
    return codes


def trip_at_code(codes, levels, dcc_code, vdd):
    """Mean of the trip node at dcc_code, on the line through its means at two
    DCC codes of the clock path block run."""
    codes = np.asarray(codes, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if codes.shape != (2,) or levels.shape != (2,) or not np.all(np.isfinite(levels)) \
            or not np.all(np.isfinite(codes)) or codes[0] == codes[1]:
        raise LaneError(f"need trip levels at two DCC codes, got {levels} at {codes}")
    slope = (levels[1] - levels[0]) / (codes[1] - codes[0])
    level = levels[0] + slope * (dcc_code - codes[0])
    if not 0 < level < vdd:
        raise LaneError(f"trip level {level:.3f} V at code {dcc_code} lies outside the supply")
    return float(level)


# ------------------------------------------------------------------------------
# Codes from the logic and the model eye
# ------------------------------------------------------------------------------

TRAINED = {"dcc": "dcc_code", "common": "common_code", "track": "track_code",
           "quad": "quad_code", "lane": "lane_code"}


def trained_codes(figures):
    """Codes of the train case for the transistor deck; fails on a raised flag
    or a code that is not a whole number that fits its line."""
    missing = [key for key in ["flags", *TRAINED.values()] if key not in figures]
    if missing:
        raise LaneError(f"training left out {', '.join(missing)}")
    if figures["flags"] != 0:
        raise LaneError(f"training raised flags {figures['flags']}")
    codes = {}
    for name, key in TRAINED.items():
        value = figures[key]
        if (isinstance(value, bool) or not isinstance(value, (int, float))
                or not math.isfinite(value) or value != int(value)
                or not 0 <= value < 1 << CODE_BITS[name]):
            raise LaneError(f"training gave {key} = {value}, not a code")
        codes[name] = int(value)
    return codes


def eye_width_error_pct(model_ui, transistor_ui):
    """Model eye width against the transistor eye width, magnitude in percent."""
    for name, value in (("model", model_ui), ("transistor", transistor_ui)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value < 0:
            raise LaneError(f"{name} eye width {value} is not a width")
    if transistor_ui == 0:
        raise LaneError("the transistor eye is closed, so no agreement can be taken")
    return 100 * abs(model_ui - transistor_ui) / transistor_ui


def worst(value, name):
    """A figure of the logic, or the largest of its list."""
    items = value if isinstance(value, list) else [value]
    if not items:
        raise LaneError(f"{name} is an empty list")
    return max(items)


# ------------------------------------------------------------------------------
# PRBS run
# ------------------------------------------------------------------------------

def prbs_run(env, codes, trip, release, stop):
    word_count = int(stop / WORD_PERIOD) + 2
    sent = measure.prbs(7, 8 * word_count + 127)
    words = [list(sent[8 * k: 8 * k + 8]) for k in range(word_count)]
    neighbour = measure.prbs(9, int(stop / UI) + 2)
    core = CORE
    vectors = (["v(rx_data_pad)", f"v({core}.vref)", f"v({core}.ck)", f"v({core}.ckb)",
                "v(word_clock)"] + [f"v({name})" for name in OUTPUTS]
               + [f"i(vsupply_{supply})" for supply in SUPPLIES])
    deck = lane_deck(env, "lane PRBS7 run", codes, trip, stop, vectors,
                     block_deck.data_path(env, "prbs"), words, neighbour, release)
    _, table = block_deck.run(env, "prbs", deck)
    return table, sent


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
# Carry window
# ------------------------------------------------------------------------------

def carry_lane_code(corner, common, lane, carry):
    """Lane code that holds the sampling point of common and lane codes with
    the common code stepping between carry - 1 and carry; None off either end."""
    held = deskew.common_delay_ps(corner, common) + deskew.lane_delay_ps(corner, lane)
    stepping = (deskew.common_delay_ps(corner, carry - 1)
                + deskew.common_delay_ps(corner, carry)) / 2

    # The end steps go on one code past either end, so that a delay more than
    # half a step beyond the line reads as a code that does not fit.
    delays = deskew.lane_delay_ps(corner, np.arange(deskew.LANE_CODES))
    delays = np.concatenate([[2 * delays[0] - delays[1]], delays,
                             [2 * delays[-1] - delays[-2]]])
    code = int(np.argmin(np.abs(stepping + delays - held))) - 1
    return code if 0 <= code < deskew.LANE_CODES else None


def carry_point(corner, common, lane):
    """Carry code nearest the held common code, the lower on a tie, whose lane
    code fits; a carry into bit 4, else a multiple of 8."""
    for carries in CARRIES:
        for carry in sorted(carries, key=lambda code: (abs(code - common), code)):
            code = carry_lane_code(corner, common, lane, carry)
            if code is not None:
                return carry, code
    raise LaneError(f"no carry keeps the sampling point of common code {common} and lane "
                    f"code {lane} within the lane line")


def step_spacing(corner, common, lane):
    """Whole nanoseconds, at least the pad to ck delay at the held codes and
    STEP_FLOOR, and a sixteenth of a ck period."""

    # the set's pad to ck delay is taken at the middle codes
    reach = (corner.path_delay_ps
             + deskew.common_delay_ps(corner, common) + deskew.lane_delay_ps(corner, lane)
             - deskew.common_delay_ps(corner, MID_CODES["common"])
             - deskew.lane_delay_ps(corner, MID_CODES["lane"]))
    if not np.isfinite(reach) or reach <= 0:
        raise LaneError(f"pad to ck delay of {reach} ps at the held codes is not a delay")
    return max(math.ceil(reach / 1e3 - ROUNDING), STEP_FLOOR) * 1e-9 + CK_PERIOD / CARRY_STEPS


def carry_schedule(move, first, spacing, carry):
    """Common code from move on: carry - 1, then CARRY_STEPS steps to carry
    and back, from first on and spacing apart."""
    return [(move, carry - 1)] + [(first + step * spacing, carry - step % 2)
                                  for step in range(CARRY_STEPS)]


def carry_codes(chosen, carry, carry_lane, move, first, spacing):
    """Code schedules of the deck: held, then at the carry point from move on."""
    codes = fixed_codes(chosen)
    codes["common"] += carry_schedule(move, first, spacing, carry)
    codes["lane"].append((move, carry_lane))
    return codes


def carry_errors(sent, streams, order, offset, skip):
    """Errors and bits compared from word skip on, at the slicer order,
    rotation and offset of the held window."""
    if offset is None:
        raise LaneError("the held window found no alignment to compare the carry window at")
    received = measure.interleave([streams[name] for name in order.split()])
    got = received[8 * skip:]
    expected = sent[offset + 8 * skip:offset + received.size]
    if got.size < CARRY_BITS:
        raise LaneError(f"the carry window holds {got.size} bits, fewer than {CARRY_BITS}")
    if expected.size != got.size:
        raise LaneError(f"{got.size} bits received in the carry window but only "
                        f"{expected.size} sent")
    return int(np.count_nonzero(got != expected)), int(got.size)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def block_runs(env, environment):
    """Clock path and pulse block runs, the model eye, and the corner's parameter set."""
    clock = clock_runs.run(env.within("clock"), INPUT_PCT, environment=environment,
                           inputs=environment)
    eye = peak_distortion.worst_eye(pulse.run(env.within("pulse")))
    path = env.folder / f"model_{env.corner}.toml"
    if environment:
        return clock, eye, parameter_set.write(env, clock, eye, path)

    # Training holds supply and temperature at a 50 % input, so the lane bench
    # takes the sensitivities and the receiver's input shift, zero at 50 %,
    # from the logic bench's fixed set instead of running them.
    base = model_parameters.corner(env.corner)
    return clock, eye, parameter_set.write(env, clock, eye, path, base=base,
                                           base_name=f"tests/cases/model_{env.corner}.toml")


def trace_lines(path, topic):
    """A case's trace lines on one topic from its check file, without 'trace'."""
    return [line.split(maxsplit=1)[1] for line in Path(path).read_text().splitlines()
            if line.startswith(f"trace {topic} ")]


def retrain_lines(path):
    """The environment case's account of each event that needs training again."""
    return trace_lines(path, "retrain") or ["retrain: no event"]


def input_duty_lines(path):
    """The input duty case's account of each training."""
    lines = trace_lines(path, "input duty")
    if not lines:
        raise LaneError(f"{path}: no training of the input duty case")
    return lines


def model_bench(env):
    clock, _, path = block_runs(env, environment=True)
    block_cpu = block_deck.cpu_seconds()
    for name, seconds in clock["run_cpu_s"].items():
        print(f"cpu_{name}_s = {seconds:.1f}")

    # Training from reset at the ends of the input duty range, on the same
    # set, in a process of its own beside the environment case.
    duty_folder = env.folder / "input_duty"
    duty_folder.mkdir(parents=True, exist_ok=True)
    with open(duty_folder / "runner.log", "w") as log:
        duty_run = subprocess.Popen([sys.executable, str(ROOT / "logic" / "tb" / "runner.py"), "input_duty",
                                     str(path), "--folder", str(duty_folder)],
                                    stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
        try:
            figures = runner.run(env.folder / "logic", "environment", path, input_pct=INPUT_PCT,
                                 temperature_c=env.temp, vdd=env.vdd)
        finally:
            code = duty_run.wait()
    if code != 0:
        raise LaneError(f"the input duty case exited with {code}; see {duty_folder / 'runner.log'}")
    duty_figures = runner.case_result(duty_folder, "input_duty")
    scan = bathtub.scan_width_ui(model_parameters.load(path))
    cpu = block_deck.cpu_seconds()

    for name in ("settle_ms", "retrain_events", "retrain_link_drops", "retrain_end_simulated",
                 "retrain_end_derived", "retrain_lock_moves", "sweep_duty_pct", "timing_margin_ps", "early_margin_ps",
                 "late_margin_ps", "common_headroom_codes"):
        print(f"{name} = {figures[name]:.4g}")
    for leg, room in zip(("cold", "hot"), figures["leg_headroom_codes"]):
        print(f"common_headroom_{leg}_codes = {room:.4g}")
    for line in retrain_lines(env.folder / "logic" / "checks.txt"):
        print(line, file=sys.stderr)
    print(f"scan_width_ui = {scan:.4f}")
    print(f"fast_bits_lost = {worst(figures['fast_bits_lost'], 'fast_bits_lost'):.6g}")
    print(f"fast_recovery_us = {worst(figures['fast_recovery_us'], 'fast_recovery_us'):.4g}")
    print(f"input_duty_failures = {duty_figures['input_duty_failures']}")
    for line in input_duty_lines(duty_folder / "checks.txt"):
        print(line, file=sys.stderr)
    print(f"block_cpu_s = {block_cpu:.1f}")
    print(f"logic_cpu_s = {cpu - block_cpu:.1f}")
    print(f"cpu_s = {cpu:.1f}")


def lane_bench(env):
    vdd = env.vdd
    clock, model_eye, path = block_runs(env, environment=False)
    block_cpu = block_deck.cpu_seconds()

    chosen = trained_codes(runner.run(env.folder / "logic", "train", path, input_pct=INPUT_PCT))
    for name, code in chosen.items():
        print(f"{name}_code = {code}")
    training_cpu = block_deck.cpu_seconds() - block_cpu

    # The lane starts from the trip level of the clock path block run at the
    # found code.
    trip = trip_at_code(clock["anchor_codes"], clock["anchor_trip_v"], chosen["dcc"], vdd)
    release = reset_release(clock["anchor_settled_s"], model_eye.centre_ps)

    start = release + PIPELINE_WORDS * WORD_PERIOD
    stop = start + COMPARE_BITS * UI

    # Carry window. The move waits for the end of the held run as it stood
    # without the window, so that every held figure comes from the same
    # waveforms as before.
    move = stop + TAIL
    stepping = env.corner in CARRY_CORNERS
    if stepping:
        corner = model_parameters.load(path)
        carry, carry_lane = carry_point(corner, chosen["common"], chosen["lane"])
        spacing = step_spacing(corner, chosen["common"], chosen["lane"])
        first = move + CARRY_SETTLE * CK_PERIOD
        codes = carry_codes(chosen, carry, carry_lane, move, first, spacing)
        carry_stop = codes["common"][-1][0] + CARRY_PASS * CK_PERIOD
        table, sent = prbs_run(env, codes, trip, release, carry_stop + TAIL)
    else:
        table, sent = prbs_run(env, fixed_codes(chosen), trip, release, move)
    time = table["time"]

    # ck settling and the release in the lane itself
    core = CORE
    settled, _ = ck_settled(time, table[f"{core}.ck"], vdd, start, stop)
    rises = measure.crossings(time, table[f"{core}.ck"], vdd / 2, "rise")

    streams = received_bits(table, vdd, start, stop)
    errors, compared, offset, order = compare(sent, streams)
    print(f"alignment: offset {offset}, {order}", file=sys.stderr)

    held = (time >= start) & (time <= move)
    level = float(np.mean(table[f"{core}.vref"][held]))
    eye = measure.eye(time, table["rx_data_pad"], UI, level, start, stop)
    edges = np.concatenate([
        measure.crossings(time, table[f"{core}.ck"], vdd / 2, "rise"),
        measure.crossings(time, table[f"{core}.ckb"], vdd / 2, "rise")])
    edges = edges[(edges >= start) & (edges <= stop)]
    centre_error = measure.sample_phase_error_ui(edges, eye["centre_s"], UI)
    width_error = eye_width_error_pct(model_eye.width_ui, eye["width_ui"])

    currents = [-table[f"i(vsupply_{supply})"] for supply in SUPPLIES]
    energy = measure.energy_pj_per_bit(time, currents, [vdd] * len(SUPPLIES), start, stop,
                                       BIT_RATE)
    duty = measure.duty_pct(time, table[f"{core}.ck"], vdd / 2, start, stop)
    cpu = block_deck.cpu_seconds()

    print(f"ck_settled_ns = {settled * 1e9:.2f}")
    print(f"reset_release_ns = {release * 1e9:.2f}")
    print(f"settled_to_release_periods = {(release - settled) / CK_PERIOD:.2f}")
    print(f"release_clearance_periods = {np.min(np.abs(rises - release)) / CK_PERIOD:.3f}")
    print(f"bit_errors = {errors}")
    print(f"bits_compared = {compared}")
    print(f"eye_width_ui = {eye['width_ui']:.4f}")
    print(f"eye_height_mv = {eye['height_v'] * 1e3:.1f}")
    print(f"model_eye_width_ui = {model_eye.width_ui:.4f}")
    print(f"eye_width_error_pct = {width_error:.2f}")
    print(f"centre_error_ui = {centre_error:.4f}")
    print(f"energy_pj_per_bit = {energy:.3f}")
    print(f"duty_ck_pct = {duty:.2f}")
    for supply, current in zip(SUPPLIES, currents):
        part = measure.energy_pj_per_bit(time, [current], [vdd], start, stop, BIT_RATE)
        print(f"energy_{supply}_pj_per_bit = {part:.3f}")
    print(f"block_cpu_s = {block_cpu:.1f}")
    print(f"training_cpu_s = {training_cpu:.1f}")
    print(f"prbs_cpu_s = {cpu - block_cpu - training_cpu:.1f}")
    print(f"cpu_s = {cpu:.1f}")
    np.savez(env.folder / "eye.npz", time=time, slicer_input=table["rx_data_pad"],
             vref=level, centre=eye["centre_s"], start=start, stop=stop, ui=UI)

    periods_after_settling(settled, release)
    release_clearance(release, rises)
    if not stepping:
        return

    # Words are counted from the held window's start, so that a slip or a
    # rotation after it reads as errors rather than as a new alignment.
    skip = received_bits(table, vdd, start, first)["qe0"].size
    carry_streams = received_bits(table, vdd, start, carry_stop)
    print(f"carry_low_code = {carry - 1}")
    print(f"carry_lane_code = {carry_lane}")
    print(f"carry_step_spacing_ns = {spacing * 1e9:.3f}")
    print(f"carry_first_step_ns = {first * 1e9:.3f}")
    carry_bit_errors, carry_compared = carry_errors(sent, carry_streams, order, offset, skip)
    print(f"carry_bit_errors = {carry_bit_errors}")
    print(f"carry_bits_compared = {carry_compared}")


def main():
    parser = argparse.ArgumentParser(description="model and lane benches")
    parser.add_argument("--stop-at-model", action="store_true",
                        help="block runs and the logic on the model only")
    args = parser.parse_args()
    env = block_deck.Environment.from_env()
    if args.stop_at_model:
        model_bench(env)
    else:
        lane_bench(env)


if __name__ == "__main__":
    try:
        main()
    # the model's and the parameter set's errors are ValueErrors
    except (LaneError, block_deck.BlockError, pulse.PulseError, runner.RunnerError,
            ValueError, KeyError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
