# ==============================================================================
# clock.py  Clock path block runs for the model
# ==============================================================================

import re
from pathlib import Path

import numpy as np

from blocks import deck
from waveforms import measure

ROOT = deck.ROOT

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

PERIOD          = 1e-9            # forwarded clock, 1 GHz
EDGE            = 40e-12          # bench driver edges
SOURCE_OHMS     = 100             # bench driver impedance
MARK            = 300e-12         # one pad period lengthened by this much
MAX_STEP        = 25e-12
BITS            = 7
MID_CODE        = 64
CODE_BITS       = {"dcc": 7, "common": 7, "lane": 6, "track": 6, "quad": 6,
                   "trim": 4, "second_trim": 4, "track_trim": 4}
MID_CODES       = {"dcc": 64, "common": 64, "lane": 32, "track": 32, "quad": 56,
                   "trim": 8, "second_trim": 8, "track_trim": 8}
CK_LOAD         = 40e-15          # slicer, demux, divider and sampler clock inputs
TRACK_LOAD      = 25e-15          # track slicer and sampler

# Every block run but the sampler's uses reltol 3e-3. Against the default on
# the clock path at ss it moved the duties by under 0.1 % and the insertion by
# under 4 ps.
RELTOL          = 3e-3

# Receiver sweep at 50 % input. The span and LSB codes are both ends and the
# middle and last carries as adjacent pairs, the others fill in the shape
# for interpolation, and 40 and 88 are the whole-path anchors.
SWEEP_CODES     = [0, 1, 16, 32, 40, 48, 63, 64, 80, 88, 96, 111, 112, 125, 126, 127]
SPAN_CODES      = [0, 1, 63, 64, 111, 112, 125, 126, 127]
FIRST_SETTLE    = 30e-9           # self-bias settling from the .ic at the first code
JUMP_SETTLE     = 25e-9           # after a jump of more than 16 codes
SHORT_SETTLE    = 18e-9           # after a jump of 2 to 16 codes
STEP_SETTLE     = 12e-9           # after a one-code step
SWEEP_WINDOW    = 8e-9            # periods measured at the end of each code

# Receiver alone at fixed code for the input duty and the environment
INPUTS          = [42.0, 50.0, 58.0]
FIXED_STOP      = 38e-9
FIXED_WINDOW    = 8e-9

# Whole path from the pad to ck and track_ck, two DCC codes in one transient
ANCHOR_CODES    = [40, 88]
ANCHOR_FIRST    = 30e-9           # first code, from the .ic
ANCHOR_SECOND   = 24e-9           # second code, 9 ns through the path at ss, then settled
ANCHOR_WINDOW   = 4e-9            # last part of each code that is measured
CHECK_STOP      = 30e-9           # check run at one code, from the .ic at the anchors' trip mean

# ck counts as settled once every later period lies within this many percent
# of its final duty
SETTLED_DUTY    = 1.0

# Line runs, codes stepped or held, no receiver. The common line drives the
# spine driver and the spine's load; the lane line drives its slicer clock
# buffer. first: settling from the operating point; settle: after a code
# step, the line's longest delay at ss and its select lines.
LINES = {
    "common": {"codes": [0, 16, 32, 48, 64, 80, 96, 112, 127], "bits": 7, "mid": 64,
               "first": 8e-9, "settle": 8e-9},
    "lane":   {"codes": [0, 8, 16, 24, 32, 40, 48, 56, 63], "bits": 6, "mid": 32,
               "first": 5e-9, "settle": 3e-9},
}
LINE_WINDOW     = 4e-9

# Spine as the common line's run sees it: its wire in one piece and the first
# stages of the 16 lane lines
SPINE_WIRE      = 160e-15
SPINE_TAPS      = 16

# Environment runs
SUPPLY_STEP     = 0.05            # fraction of the corner's supply, both ways
TEMPERATURES    = [-40.0, 125.0]

SAMPLER_DECK    = ROOT / "benches" / "sampler.sp"
CLOCK_PATH      = ROOT / "circuits" / "top" / "clock_path.sp"
CHANNEL         = ROOT / "channel" / "interposer.sp"
CODE_NAMES      = ("dcc", "common", "lane", "track", "trim", "second_trim", "track_trim")
PATH_CODES      = ("dcc", "common", "lane", "trim")


class NotSettled(ValueError):
    pass


# ------------------------------------------------------------------------------
# Bench sources
# ------------------------------------------------------------------------------

def pad_corners(duty, stop, mark_at=None):
    """Pad clock corners from t = 0; the period starting at mark_at is MARK longer."""
    points = []
    start = 0.0
    while start < stop:
        high = duty * PERIOD
        low = PERIOD - high
        if mark_at is not None and abs(start - mark_at) < PERIOD / 2:
            high += duty * MARK
            low += (1 - duty) * MARK
        points += [(start, 0.0), (start + EDGE, 1.0),
                   (start + high, 1.0), (start + high + EDGE, 0.0)]
        start += high + low
    return points


def pwl_text(name, node, points, vdd):
    body = " ".join(f"{t:.5e} {level * vdd:.5g}" for t, level in points)
    return (f"v{name} {node}_source 0 pwl({body})\n"
            f"r{name} {node}_source {node} {SOURCE_OHMS}\n")


def code_points(schedule, width=BITS):
    """Per bit, level changes with a bench-driver edge; schedule: (start, code)."""
    bits = {}
    for bit in range(width):
        levels = [(code >> bit) & 1 for _, code in schedule]
        points = [(0.0, levels[0])]
        for (when, _), before, after in zip(schedule[1:], levels[:-1], levels[1:]):
            points += [(when, before), (when + EDGE, after)]
        bits[bit] = points
    return bits


def code_sources(prefix, schedule, vdd, width=BITS):
    if any(not 0 <= code < 1 << width for _, code in schedule):
        raise ValueError(f"{prefix}: a code of {schedule} does not fit {width} bits")
    text = ""
    for bit, points in sorted(code_points(schedule, width).items(), reverse=True):
        text += pwl_text(f"{prefix}{bit}", f"{prefix}{bit}", points, vdd)
    return text


def code_ports(prefix, width=BITS):
    return " ".join(f"{prefix}{bit}" for bit in range(width - 1, -1, -1))


def sweep_spans(codes, first=FIRST_SETTLE, window=SWEEP_WINDOW):
    """Start and end of each code of a receiver sweep."""
    spans = []
    start = 0.0
    for index, code in enumerate(codes):
        if index == 0:
            settle = first
        elif abs(code - codes[index - 1]) == 1:
            settle = STEP_SETTLE
        elif abs(code - codes[index - 1]) <= 16:
            settle = SHORT_SETTLE
        else:
            settle = JUMP_SETTLE
        spans.append((start, start + settle + window))
        start += settle + window
    return spans


def control(data, vectors, stop, max_step=MAX_STEP):
    return f"""
.control
set num_threads=1
option klu
option noinit
option reltol={RELTOL}
set wr_singlescale
set wr_vecnames
tran 1p {stop:.4e} 0 {max_step:.4e}
wrdata {data} {" ".join(vectors)}
quit
.endc
.end
"""


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def receiver_deck(env, title, copies, stop, supply=1.0, temp=None):
    """Receivers alone, each with its own channel, pad source and code schedule.

    copies: (input duty in %, code schedule); supply scales the receiver
    supply only, because the pad clock comes from the other die.
    """
    vdd = env.vdd
    text = f"* {title}\n" + deck.includes(env, CHANNEL, temp=temp)
    text += f"\nvreceiver vdd_receiver 0 {vdd * supply:.5g}\nvload vdd_load 0 {vdd * supply:.5g}\n"
    vectors = []
    initial = []
    for index, (duty, schedule) in enumerate(copies):
        name = f"r{index}"
        text += f"\n* receiver {index}, {duty:g} % at the pad, neighbour quiet\n"
        text += pwl_text(f"clock_{name}", f"near_{name}", pad_corners(duty / 100, stop), vdd)
        text += f"rneighbour_{name} neighbour_{name} 0 {SOURCE_OHMS}\n"
        text += (f"xchannel_{name} near_{name} pad_{name} neighbour_{name} far_{name} 0 "
                 "interposer\n")
        text += code_sources(f"code_{name}_", schedule, vdd)
        ports = " ".join(f"code_{name}_{bit}" for bit in range(BITS - 1, -1, -1))
        text += f"xreceiver_{name} pad_{name} {ports} out_{name} vdd_receiver 0 clock_receiver\n"
        text += f"cw_out_{name} out_{name} 0 4f\n"
        text += f"xload_{name} out_{name} load_{name} vdd_load 0 common_line_input\n"
        text += f"cw_load_{name} load_{name} 0 2f\n"
        initial += [f"v(xreceiver_{name}.trip)={0.39 * vdd * supply:.4f}",
                    f"v(xreceiver_{name}.shaped)={duty / 100 * vdd:.4f}"]
        vectors += [f"v(out_{name})", f"v(xreceiver_{name}.trip)"]
    text += "\n* The coupling cap starts at its settled charge, so only the DAC step is left.\n"
    text += ".ic " + " ".join(initial) + "\n"
    return text, vectors


def path_deck(env, title, duty, dcc_schedule, stop, mark_at=None, trip=None, supply=None,
              second_lane=False, track=False, trim=None, second_trim=None):
    """The whole clock path from the pad, lines at mid-code.

    Every run of it has the same path devices and only source values change,
    so a mismatch sample stays the same across its runs. supply: (time,
    fraction of vdd) points of the clock path's supply, constant when None.
    second_lane and track build the lane at tap 15 and the track copy whole;
    otherwise their taps carry the first stage of a lane line only. trim and
    second_trim set the trim codes of the sampled lane and of the lane at
    tap 15, the middle code when None; the track copy's stays there.
    """
    held = {"trim": trim, "second_trim": second_trim}
    vdd = env.vdd
    text = f"* {title}\n" + deck.includes(env, CLOCK_PATH, CHANNEL)
    if supply is None:
        text += f"\nvsupply_clock vdd_clock 0 {vdd}\n"
    else:
        body = " ".join(f"{time:.5e} {level * vdd:.5g}" for time, level in supply)
        text += f"\nvsupply_clock vdd_clock 0 pwl({body})\n"
    text += f"vsupply_lanes vdd_lanes 0 {vdd}\n"
    text += "\n* forwarded clock through the channel, neighbour quiet\n"
    text += pwl_text("clock", "near", pad_corners(duty / 100, stop, mark_at), vdd)
    text += f"rneighbour neighbour_near 0 {SOURCE_OHMS}\n"
    text += "xchannel near pad neighbour_near neighbour_far 0 interposer\n"
    text += "\n* codes\n"
    for prefix in CODE_NAMES:
        if prefix == "dcc":
            schedule = dcc_schedule
        else:
            schedule = [(0.0, MID_CODES[prefix] if held.get(prefix) is None else held[prefix])]
        text += code_sources(prefix, schedule, vdd, CODE_BITS[prefix])
    ports = " ".join(code_ports(prefix, CODE_BITS[prefix]) for prefix in PATH_CODES)
    text += "\n* receive clock path\n"
    text += f"xclock pad {ports} ck ckb second_tap track_tap vdd_lanes vdd_clock 0 clock_path\n"

    # after the path, so that its devices draw the same mismatch either way
    text += "\n* lane at tap 15, track copy and the quadrature copy's input\n"
    if second_lane:
        text += (f"xsecond second_tap {code_ports('lane', CODE_BITS['lane'])} "
                 f"{code_ports('second_trim', CODE_BITS['second_trim'])} ck_second ckb_second "
                 "vdd_lanes 0 second_lane\n")
    else:
        text += "xsecond second_tap second_in vdd_lanes 0 deskew_line_input\ncw_second_in second_in 0 3f\n"
    if track:
        text += (f"xtrack track_tap {code_ports('track', CODE_BITS['track'])} "
                 f"{code_ports('track_trim', CODE_BITS['track_trim'])} track_ck track_ckb "
                 "vdd_clock 0 track_copy\n")
    else:
        text += "xtrack track_tap track_in vdd_clock 0 deskew_line_input\ncw_track_in track_in 0 3f\n"
    text += "xquad track_tap quad_in vdd_clock 0 deskew_line_input\ncw_quad_in quad_in 0 3f\n"

    text += "\n* slicer, divider, demux and sampler clock inputs with wire\n"
    loads = [("ck", CK_LOAD), ("ckb", CK_LOAD)]
    if track:
        loads += [("track_ck", TRACK_LOAD), ("track_ckb", TRACK_LOAD)]
    for node, load in loads:
        text += f"cload_{node} {node} 0 {load:.3e}\n"
    trip = 0.39 * vdd if trip is None else trip
    text += "\n* self-biased nodes\n"
    text += f".ic v(xclock.xreceiver.trip)={trip:.4f} v(xclock.xreceiver.shaped)={vdd / 2:.4f}\n"
    vectors = ["v(pad)", "v(xclock.received)", "v(ck)", "v(xclock.xreceiver.trip)"]
    if track:
        vectors.append("v(track_ck)")
    return text, vectors


def line_deck(env, line, title, schedule, stop, supply=1.0, temp=None):
    """One line driven like its source in the path, into its real load.

    The deck holds the same devices at every code, supply and temperature,
    so a mismatch sample stays the same across the runs of one line.
    """
    settings = LINES[line]
    vdd = env.vdd * supply
    text = f"* {title}\n" + deck.includes(env, temp=temp)
    text += f"\nvsupply vdd_line 0 {vdd:.5g}\n"
    text += "\n* source: bench driver at the line's own supply\n"
    text += pwl_text("clock", "in", pad_corners(0.5, stop), vdd)
    text += "\n* codes\n" + code_sources("code", schedule, vdd, settings["bits"])
    ports = code_ports("code", settings["bits"])
    if line == "common":
        text += "\n* line, spine driver and the spine's load\n"
        text += f"xline in {ports} out vdd_line 0 common_line\n"
        text += "cw_out out 0 3f\n"
        text += "xspine out spine vdd_line 0 spine_driver\n"
        text += f"cw_spine spine 0 {SPINE_WIRE:.3e}\n"
        for tap in range(SPINE_TAPS):
            text += f"xtap{tap} spine tap{tap} vdd_line 0 deskew_line_input\n"
            text += f"cw_tap{tap} tap{tap} 0 3f\n"
        return text, ["v(in)", "v(out)", "v(spine)"]
    text += code_sources("trim", [(0.0, MID_CODES["trim"])], vdd, CODE_BITS["trim"])
    text += "\n* line, buffer and the clock loads of a lane\n"
    text += f"xline in {ports} {code_ports('trim', CODE_BITS['trim'])} out vdd_line 0 deskew_line\n"
    text += "cw_out out 0 3f\n"
    text += "xbuffer out ck ckb vdd_line 0 slicer_clock_buffer\n"
    text += f"cload_ck ck 0 {CK_LOAD:.3e}\ncload_ckb ckb 0 {CK_LOAD:.3e}\n"
    return text, ["v(in)", "v(out)", "v(ck)", "v(ckb)"]


def simulate(env, name, text, vectors, stop):
    text += control(deck.data_path(env, name).name, vectors, stop)
    _, table = deck.run(env, name, text)
    if table["time"][-1] < stop * 0.999:
        raise deck.BlockError(f"{name}: the transient stopped at {table['time'][-1]:.4e} s")
    return table


# ------------------------------------------------------------------------------
# Edges and windows
# ------------------------------------------------------------------------------

def window_duty(table, node, level, start, stop, what):
    try:
        return measure.duty_pct(table["time"], table[node], level, start, stop)
    except ValueError as error:
        raise deck.BlockError(f"{what}: duty not measured in {start * 1e9:.1f} to "
                              f"{stop * 1e9:.1f} ns: {error}") from None


def window_mean(time, value, start, stop):
    """Time-weighted mean; a plain mean would weight the dense steps at the edges."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise ValueError(f"too few points in {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    t, v = time[inside], value[inside]
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (t[-1] - t[0]))


def marked_period(rises, after):
    """Index k of the one period rises[k] to rises[k + 1] after a time that is about MARK long."""
    first = np.searchsorted(rises, after)
    periods = np.diff(rises[first:])
    if periods.size < 3:
        raise ValueError("fewer than three periods after the marker time")
    long = np.flatnonzero(periods > PERIOD + MARK / 2)
    if long.size != 1:
        raise ValueError(f"{long.size} marked periods found, expected one")
    others = np.delete(periods[:long[0] + 3], long[0])
    if np.any(np.abs(others - PERIOD) >= MARK / 2):
        raise ValueError("periods near the marker are irregular")
    return first + int(long[0])


def matched_edges(t, pad, ck, level, mark_at, regular_from):
    """Pad and ck rising crossings paired one to one, counted from the marked period.

    Every period of both clocks from regular_from to the end of the record,
    except the marked one, must be whole, so that no edge was lost or added.
    """
    pad_rises = measure.crossings(t, pad, level, "rise")
    ck_rises = measure.crossings(t, ck, level, "rise")
    pad_mark = marked_period(pad_rises, mark_at - PERIOD / 2)
    ck_mark = marked_period(ck_rises, mark_at - PERIOD / 2)
    for rises, mark in ((pad_rises, pad_mark), (ck_rises, ck_mark)):
        first = np.searchsorted(rises, regular_from)
        if first > mark:
            raise ValueError("the marked period lies before regular_from")
        periods = np.delete(np.diff(rises[first:]), mark - first)
        if np.any(np.abs(periods - PERIOD) >= MARK / 2):
            raise ValueError("a period between the window and the end of the record is not whole")
    offset = ck_mark - pad_mark
    first = max(0, -offset)
    count = min(pad_rises.size, ck_rises.size - offset) - first
    if count <= 0:
        raise ValueError("no pad edge has a matching ck edge")
    return pad_rises[first:first + count], ck_rises[first + offset:first + offset + count]


def insertion_delay(pad_rises, ck_rises, start, stop):
    """Mean delay of matched pairs whose ck edge lies in the window."""
    inside = (ck_rises >= start) & (ck_rises <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError("fewer than two matched edges in the window")
    delay = ck_rises[inside] - pad_rises[inside]
    if np.any(delay <= 0):
        raise ValueError("ck edge ahead of its pad edge")
    return float(np.mean(delay))


def tracked_delays(t, a, b, level, spans, window, first_guess):
    """Rise-to-rise delay a to b at the end of each span.

    Each delay is taken as the one nearest the delay of the span before, so
    a delay longer than a period is followed through the code steps; each
    step must move it by less than half a period.
    """
    launches = measure.crossings(t, a, level, "rise")
    captures = measure.crossings(t, b, level, "rise")
    previous = first_guess
    delays = []
    for start, end in spans:
        inside = captures[(captures >= end - window) & (captures <= end)]
        if inside.size < 2:
            raise ValueError(f"fewer than two rising edges in {end * 1e9 - window * 1e9:.1f} "
                             f"to {end * 1e9:.1f} ns")
        values = []
        for capture in inside:
            candidates = capture - launches[launches < capture]
            if candidates.size == 0:
                raise ValueError("an output edge comes before any input edge")
            values.append(candidates[np.argmin(np.abs(candidates - previous))])
        if np.ptp(values) > 20e-12:
            raise ValueError(f"delay spread of {np.ptp(values) * 1e12:.1f} ps in one window, "
                             "not settled")
        previous = float(np.mean(values))
        delays.append(previous)
    return delays


def first_delay(t, a, b, level):
    """Delay from the first input rise to the first output rise after the operating point."""
    launches = measure.crossings(t, a, level, "rise")
    captures = measure.crossings(t, b, level, "rise")
    if launches.size == 0 or captures.size == 0:
        raise ValueError("no rising edge at the input or output")
    captures = captures[captures > launches[0]]
    if captures.size == 0:
        raise ValueError("no output edge after the first input edge")
    return float(captures[0] - launches[0])


def skew(t, ck, ckb, level, start, stop):
    """Larger of the two ck to ckb skews: ck rising to ckb falling and ck falling to ckb rising."""
    worst = 0.0
    for edge, opposite in (("rise", "fall"), ("fall", "rise")):
        launches = measure.crossings(t, ck, level, edge)
        launches = launches[(launches >= start) & (launches <= stop)]
        captures = measure.crossings(t, ckb, level, opposite)
        if launches.size < 2 or captures.size < 2:
            raise ValueError(f"fewer than two ck {edge} and ckb {opposite} edges in the window")
        nearest = captures[np.argmin(np.abs(captures[None, :] - launches[:, None]), axis=1)]
        delays = nearest - launches
        if np.any(np.abs(delays) >= PERIOD / 4):
            raise ValueError(f"a ck {edge} has no ckb {opposite} within a quarter period")
        worst = max(worst, abs(float(np.mean(delays))))
    return worst


def span_and_lsb(codes, values):
    """Reach from 50 % on the shorter side, and the largest one-code change."""
    if len(codes) != len(values):
        raise ValueError(f"{len(values)} duties for {len(codes)} codes")
    span = min(max(values) - 50, 50 - min(values))
    steps = [abs(values[k + 1] - values[k]) for k in range(len(codes) - 1)
             if codes[k + 1] == codes[k] + 1]
    if not steps:
        raise ValueError("no adjacent code pair in the sweep")
    return span, max(steps)


def path_offset(codes, sweep_codes, sweep_duty, anchor_codes, anchor_offsets):
    """Table at ck: the receiver sweep plus the path's own duty change.

    The change is interpolated between the whole-path anchors and held
    beyond them.
    """
    offsets = np.interp(codes, anchor_codes, anchor_offsets)
    return list(np.interp(codes, sweep_codes, sweep_duty) + offsets)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def receiver_sweep(env, codes=SWEEP_CODES):
    """Duty and trip mean at the receiver output against code, 50 % at the pad."""
    spans = sweep_spans(codes)
    schedule = [(start, code) for (start, _), code in zip(spans, codes)]
    stop = spans[-1][1]
    text, vectors = receiver_deck(env, "receiver sweep, 50 % at the pad", [(50.0, schedule)], stop)
    table = simulate(env, "receiver_sweep", text, vectors, stop)
    duties = [window_duty(table, "out_r0", env.vdd / 2, end - SWEEP_WINDOW, end,
                          f"receiver sweep code {code}")
              for (_, end), code in zip(spans, codes)]
    trips = [window_mean(table["time"], table["xreceiver_r0.trip"], end - SWEEP_WINDOW, end)
             for _, end in spans]
    return duties, trips


def receiver_fixed(env, name, inputs, supply=1.0, temp=None):
    """Duty and trip mean at the receiver output at code 64, one receiver per input duty."""
    copies = [(duty, [(0.0, MID_CODE)]) for duty in inputs]
    text, vectors = receiver_deck(env, f"receiver at code {MID_CODE}, {name}", copies,
                                  FIXED_STOP, supply, temp)
    table = simulate(env, name, text, vectors, FIXED_STOP)
    start = FIXED_STOP - FIXED_WINDOW
    level = env.vdd * supply / 2
    return [window_duty(table, f"out_r{index}", level, start, FIXED_STOP, f"{name} at {duty:g} %")
            for index, duty in enumerate(inputs)]


def path_anchors(env, duty, codes, trip=None):
    """ck duty at one or two DCC codes, and with two the delays from the pad at the second."""
    schedule = [(0.0, codes[0])]
    stop = ANCHOR_FIRST
    ends = [ANCHOR_FIRST]
    if len(codes) == 2:
        schedule.append((ANCHOR_FIRST, codes[1]))
        stop += ANCHOR_SECOND
        ends.append(stop)
    mark_at = ANCHOR_FIRST if len(codes) == 2 else None
    text, vectors = path_deck(env, f"clock path at DCC codes {codes}, {duty:g} % at the pad",
                              duty, schedule, stop, mark_at=mark_at, trip=trip,
                              track=mark_at is not None)
    table = simulate(env, "path_anchors", text, vectors, stop)
    time, level = table["time"], env.vdd / 2

    ck = [window_duty(table, "ck", level, end - ANCHOR_WINDOW, end, f"ck at code {code}")
          for end, code in zip(ends, codes)]
    received = [window_duty(table, "xclock.received", level, end - ANCHOR_WINDOW, end,
                            f"receiver output at code {code}")
                for end, code in zip(ends, codes)]
    trip = [window_mean(time, table["xclock.xreceiver.trip"], end - ANCHOR_WINDOW, end)
            for end in ends]
    figures = {"ck_pct": ck, "received_pct": received, "trip_v": trip,
               "settled_s": settling_time(time, table["ck"], level, ck[0], ends[0])}
    if mark_at is None:
        return figures

    window = (stop - ANCHOR_WINDOW, stop)
    for node, name in (("ck", "path_delay_ps"), ("track_ck", "track_delay_ps")):
        try:
            pad_rises, rises = matched_edges(time, table["pad"], table[node], level,
                                             ANCHOR_FIRST, ANCHOR_FIRST)
            figures[name] = insertion_delay(pad_rises, rises, *window) * 1e12
        except ValueError as error:
            raise deck.BlockError(f"path anchors, pad to {node}: {error}") from None
    return figures


def settling_time(time, ck, level, final_pct, stop):
    """Start of the first ck period from which every period up to stop lies
    within SETTLED_DUTY of final_pct; NaN when the last one does not."""
    starts, duties = measure.period_duties(time, ck, level, None, stop)
    first = measure.settled_index(duties, final_pct, SETTLED_DUTY)
    return float(starts[first]) if first < starts.size else float("nan")


def path_check(env, duty, code, trip=None, name="path_check"):
    """Duty at ck through the whole path at one DCC code, from the .ic."""
    text, vectors = path_deck(env, f"clock path at DCC code {code}, {duty:g} % at the pad",
                              duty, [(0.0, code)], CHECK_STOP, trip=trip)
    table = simulate(env, name, text, vectors, CHECK_STOP)
    return settled_duty(table["time"], table["ck"], env.vdd / 2, CHECK_STOP, name)


def settled_duty(time, ck, level, stop, name):
    """Mean duty of the last eight ck periods, which must hold still.

    Period duties scatter by about 0.2 % from the time steps, so the two
    halves of the eight may differ by up to 0.5 % before the duty counts as
    still moving.
    """
    try:
        starts, duties = measure.period_duties(time, ck, level, stop - 10 * PERIOD, stop)
    except ValueError as error:
        raise deck.BlockError(f"{name}: {error}") from None
    if starts.size < 8:
        raise deck.BlockError(f"{name}: {starts.size} ck periods in the last 10 ns")
    last = duties[-8:]
    drift = abs(float(np.mean(last[:4])) - float(np.mean(last[4:])))
    if drift > 0.5:
        raise NotSettled(f"{name}: ck duty moves by {drift:.2f} % within the last 8 ns")
    return float(np.mean(last))


def line_spans(line):
    settings = LINES[line]
    spans = []
    start = 0.0
    for index, _ in enumerate(settings["codes"]):
        end = start + (settings["first"] if index == 0 else settings["settle"]) + LINE_WINDOW
        spans.append((start, end))
        start = end
    return spans


def line_sweep(env, line):
    """Delay and output duty of one line against code; for the lane line the
    duty at ck and the buffer's ck to ckb skew at mid-code."""
    settings = LINES[line]
    codes = settings["codes"]
    spans = line_spans(line)
    schedule = [(begin, code) for (begin, _), code in zip(spans, codes)]
    stop = spans[-1][1]
    text, vectors = line_deck(env, line, f"{line} line, codes stepped", schedule, stop)
    table = simulate(env, f"{line}_sweep", text, vectors, stop)
    time, level = table["time"], env.vdd / 2
    node = "ck" if line == "lane" else "out"
    try:
        guess = first_delay(time, table["in"], table["out"], level)
        delays = tracked_delays(time, table["in"], table["out"], level, spans, LINE_WINDOW, guess)
        duties = [measure.duty_pct(time, table[node], level, end - LINE_WINDOW, end)
                  for _, end in spans]
        middle = spans[codes.index(settings["mid"])][1]
        figures = {"codes": list(codes), "delay_ps": [delay * 1e12 for delay in delays],
                   "duty_pct": duties}
        if line == "lane":
            figures["ck_skew_ps"] = skew(time, table["ck"], table["ckb"], level,
                                         middle - LINE_WINDOW, middle) * 1e12
    except ValueError as error:
        raise deck.BlockError(f"{line} line sweep: {error}") from None
    figures["cpu_s"] = deck.run_seconds(env, f"{line}_sweep")
    return figures


def line_fixed(env, line, name, supply=1.0, temp=None):
    """Delay of one line at mid-code, the total to its load's output, and the
    duty at the line's output and at that of its load."""
    settings = LINES[line]
    stop = settings["first"] + LINE_WINDOW
    text, vectors = line_deck(env, line, f"{line} line at code {settings['mid']}, {name}",
                              [(0.0, settings["mid"])], stop, supply, temp)
    table = simulate(env, name, text, vectors, stop)
    time, level = table["time"], env.vdd * supply / 2
    load = "ck" if line == "lane" else "spine"
    try:
        line_delay = tracked_delays(time, table["in"], table["out"], level, [(0.0, stop)],
                                    LINE_WINDOW, first_delay(time, table["in"], table["out"], level))[0]
        total = tracked_delays(time, table["in"], table[load], level, [(0.0, stop)],
                               LINE_WINDOW, first_delay(time, table["in"], table[load], level))[0]
        out = measure.duty_pct(time, table["out"], level, stop - LINE_WINDOW, stop)
        end = measure.duty_pct(time, table[load], level, stop - LINE_WINDOW, stop)
    except ValueError as error:
        raise deck.BlockError(f"{name}: {error}") from None
    return {"line_ps": line_delay * 1e12, "total_ps": total * 1e12, "out_pct": out,
            "load_pct": end, "cpu_s": deck.run_seconds(env, name)}


def sampler_gap(log):
    """Signed capture gap from the sampler deck's log: positive lengthens the sampled high time."""
    values = {}
    for name in ("capture_rise_ps", "capture_fall_ps", "bias_ps"):
        found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
        if len(found) != 1:
            raise deck.BlockError(f"sampler: {len(found)} lines of {name} in the log")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise deck.BlockError(f"sampler: {name} = {found[0]} is not a number") from None
        if not np.isfinite(values[name]):
            raise deck.BlockError(f"sampler: {name} is not finite")
    gap = values["capture_rise_ps"] - values["capture_fall_ps"]

    # The deck adds 1000 ps to bias_ps for each capture bracket that did not hold
    if abs(abs(gap) - values["bias_ps"]) > 0.01:
        raise deck.BlockError(f"sampler: a capture bracket did not hold (bias_ps = "
                              f"{values['bias_ps']:g})")
    return gap


def sampler_bias(env):
    """The sampler bench's capture point search, at the corner of env."""
    lines = SAMPLER_DECK.read_text().splitlines()
    text = (f"* duty sampler capture points\n{deck.includes(env)}"
            + "\n".join(lines[1:]) + "\n")
    log, _ = deck.run(env, "sampler", text)
    return sampler_gap(log)


def sensitivities(runs, nominal_ps, path_gain):
    """Supply and temperature sensitivities from the four environment runs.

    runs maps supply_low, supply_high, cold and hot to the receiver duty and
    the figures of the common line run (line and spine driver) and of the
    lane line run (line and slicer clock buffer), both at mid-code;
    nominal_ps is the sum of their two totals at the corner. Delay: those
    two, which make up most of the path, per ns of their sum. Duty: the
    receiver change times the path's gain, plus the duty change at the
    spine and at ck of the two runs.
    """
    def path_duty(values):
        return (path_gain * values["receiver_pct"] + values["common"]["load_pct"]
                + values["lane"]["load_pct"])

    duty = {label: path_duty(values) for label, values in runs.items()}
    delay = {label: values["common"]["total_ps"] + values["lane"]["total_ps"]
             for label, values in runs.items()}
    supply_span = 2 * SUPPLY_STEP * 100
    temp_span = TEMPERATURES[1] - TEMPERATURES[0]
    return {
        "delay_supply_ps_per_ns_pct": (delay["supply_low"] - delay["supply_high"])
                                      / supply_span / (nominal_ps / 1e3),
        "delay_temperature_ppm_per_c": (delay["hot"] - delay["cold"]) / temp_span
                                       / nominal_ps * 1e6,
        "duty_supply_pct_per_pct": (duty["supply_high"] - duty["supply_low"]) / supply_span,
        "duty_temperature_pct_per_c": (duty["hot"] - duty["cold"]) / temp_span,
    }


ENVIRONMENTS = (("supply_low", 1 - SUPPLY_STEP, None), ("supply_high", 1 + SUPPLY_STEP, None),
                ("cold", 1.0, TEMPERATURES[0]), ("hot", 1.0, TEMPERATURES[1]))


def environment_submit(workers, env):
    """Receiver alone and each line with its load at mid-code at the supply and
    temperature ends, each run that the corner's own temperature does not
    already give."""
    pending = {}
    for label, supply, temp in ENVIRONMENTS:
        if temp is not None and temp == env.temp:
            continue
        pending[label] = (workers.submit(receiver_fixed, env, f"receiver_{label}", [50.0],
                                         supply, temp),
                          workers.submit(line_fixed, env, "common", f"common_{label}", supply, temp),
                          workers.submit(line_fixed, env, "lane", f"lane_{label}", supply, temp))
    return pending


def environment_figures(pending, nominal_receiver, nominal_lines, path_gain):
    """nominal_lines: the common and lane fixed runs at the corner's own supply
    and temperature."""
    runs = {}
    for label, _, _ in ENVIRONMENTS:
        if label in pending:
            receiver, common, lane = (future.result() for future in pending[label])
            runs[label] = {"receiver_pct": receiver[0], "common": common, "lane": lane}
        else:
            runs[label] = {"receiver_pct": nominal_receiver, **nominal_lines}
    nominal_ps = nominal_lines["common"]["total_ps"] + nominal_lines["lane"]["total_ps"]
    figures = sensitivities(runs, nominal_ps, path_gain)
    figures["runs"] = runs
    figures["path_gain"] = path_gain
    return figures


def sweep_and_anchors(env, anchors_at, input_pct, codes):
    """Receiver sweep, then whole-path anchors started at its trip level."""
    sweep, trips = receiver_sweep(env, SWEEP_CODES)
    anchors = anchors_at(env, input_pct, codes, trip=float(np.interp(codes[0], SWEEP_CODES, trips)))
    return sweep, anchors


def dcc_runs(env, input_pct, input_shift):
    """The dcc bench's DAC table and sampler bias from its own runs.

    The receiver sweep at 50 % input gives the table's shape. Two whole-path
    runs at the bench's input duty, on the deck that the check at the found
    code uses, give its level and the path's gain, so a mismatch sample
    reaches both. input_shift is the input shift of the set that the table
    goes into, at this input.
    """
    input_pct = float(input_pct)
    if not 20 < input_pct < 80:
        raise deck.BlockError(f"input duty {input_pct:g} % is outside 20 to 80 %")
    mark = deck.cpu_seconds()
    codes = list(ANCHOR_CODES)

    with deck.pool() as workers:
        whole = workers.submit(sweep_and_anchors, env, dcc_anchors, input_pct, codes)
        bias_run = workers.submit(sampler_bias, env)
        sweep, anchors = whole.result()
        bias = bias_run.result()

    try:
        at_ck, gain = gained_table(SWEEP_CODES, sweep, codes, anchors["ck_pct"])
    except ValueError as error:
        raise deck.BlockError(f"dcc table: {error}") from None
    span, lsb = span_and_lsb(SPAN_CODES, [sweep[SWEEP_CODES.index(code)] for code in SPAN_CODES])

    # The model adds the set's input shift to the table, so the table holds
    # the duty at ck at this input less that shift. At this input the model
    # then gives the fitted duty exactly, whatever the shift, and a receiver
    # run at each input duty would change no figure of the bench.
    figures = {
        "corner": env.corner, "input_pct": input_pct,
        "runs": f"blocks/clock.py at {env.corner} (schematic, {input_pct:g} % at the pad)",
        "dac_codes": list(SWEEP_CODES),
        "dac_duty_pct": [duty - input_shift for duty in at_ck],
        "dac_source": f"receiver sweep at 50 % input times the path's gain of {gain:.3f}, "
                      f"through the whole path's {anchors['ck_pct'][0]:.3f} % at code "
                      f"{codes[0]} and {anchors['ck_pct'][1]:.3f} % at code {codes[1]} at "
                      f"{input_pct:g} % input, less the input shift of {input_shift:+.3f} % "
                      "that [receiver] gives there",
        "receiver_codes": list(SWEEP_CODES), "receiver_duty_pct": sweep,
        "span_pct": span, "lsb_max_pct": lsb, "path_gain": gain,
        "anchor_codes": codes, "anchor_ck_pct": anchors["ck_pct"],
        "anchor_received_pct": anchors["received_pct"], "anchor_trip_v": anchors["trip_v"],
        "sampler_bias_ps": bias,
    }
    figures["cpu_s"] = {"blocks": deck.cpu_seconds() - mark}
    figures["run_cpu_s"] = run_cpu(env)
    return figures


def gained_table(codes, received, anchor_codes, anchor_ck):
    """Duty at ck against code: the receiver sweep times the path's gain,
    through both whole-path anchors, and that gain.

    Beyond the anchors the gain still applies, because codes found under
    mismatch lie outside them.
    """
    if len(codes) != len(received) or len(anchor_codes) != 2 or len(anchor_ck) != 2:
        raise ValueError("a sweep and two anchors are needed")
    at = np.interp(anchor_codes, codes, received)
    if not at[1] > at[0]:
        raise ValueError(f"receiver duty does not rise from code {anchor_codes[0]} to "
                         f"{anchor_codes[1]}: {at[0]:.3f} and {at[1]:.3f} %")
    gain = (anchor_ck[1] - anchor_ck[0]) / (at[1] - at[0])
    if not gain > 0:
        raise ValueError(f"ck duty does not rise with the code: {anchor_ck[0]:.3f} % at code "
                         f"{anchor_codes[0]}, {anchor_ck[1]:.3f} % at {anchor_codes[1]}")
    return [float(anchor_ck[0] + gain * (value - at[0])) for value in received], float(gain)


def dcc_anchors(env, duty, codes, trip):
    """ck duty, receiver duty and trip mean at two DCC codes in one transient.

    The deck carries no marker and no track copy, so it differs from the
    check's deck in source values only and draws the same mismatch sample.
    """
    schedule = [(0.0, codes[0]), (ANCHOR_FIRST, codes[1])]
    stop = ANCHOR_FIRST + ANCHOR_SECOND
    ends = [ANCHOR_FIRST, stop]
    text, vectors = path_deck(env, f"clock path at DCC codes {codes}, {duty:g} % at the pad",
                              duty, schedule, stop, trip=trip)
    table = simulate(env, "path_anchors", text, vectors, stop)
    time, level = table["time"], env.vdd / 2
    return {
        "ck_pct": [window_duty(table, "ck", level, end - ANCHOR_WINDOW, end, f"ck at code {code}")
                   for end, code in zip(ends, codes)],
        "received_pct": [window_duty(table, "xclock.received", level, end - ANCHOR_WINDOW, end,
                                     f"receiver output at code {code}")
                         for end, code in zip(ends, codes)],
        "trip_v": [window_mean(time, table["xclock.xreceiver.trip"], end - ANCHOR_WINDOW, end)
                   for end in ends],
    }


def check_trip(code, anchor_codes, anchor_trips):
    """Starting trip of the check: the anchors' trip means, interpolated at the code."""
    return float(np.interp(code, anchor_codes, anchor_trips))


def run(env, input_pct, environment=True, inputs=True):
    """Every clock path figure of the parameter set at the corner of env.

    Without inputs the receiver is not run at the other input duties, and
    the figures hold no input shift table; only a 50 % input, whose shift is
    zero by definition, can do without it.
    """
    input_pct = float(input_pct)
    if not 20 < input_pct < 80:
        raise deck.BlockError(f"input duty {input_pct:g} % is outside 20 to 80 %")
    if not inputs and (environment or input_pct != 50.0):
        raise deck.BlockError("the environment runs and an input other than 50 % need the "
                              "receiver run at each input duty")
    mark = deck.cpu_seconds()
    input_duties = sorted(set(INPUTS) | {input_pct})
    codes = list(ANCHOR_CODES)

    # The runs are independent but for the anchors' starting trip, so they
    # share a few workers, the longest first.
    with deck.pool() as workers:
        whole = workers.submit(sweep_and_anchors, env, path_anchors, input_pct, codes)
        common_run = workers.submit(line_sweep, env, "common")
        lane_run = workers.submit(line_sweep, env, "lane")
        if inputs:
            fixed_run = workers.submit(receiver_fixed, env, "receiver_inputs", input_duties)
        bias_run = workers.submit(sampler_bias, env)
        if environment:
            nominal_runs = {line: workers.submit(line_fixed, env, line, f"{line}_nominal")
                            for line in LINES}
            pending = environment_submit(workers, env)
        sweep, anchors = whole.result()
        fixed = fixed_run.result() if inputs else None
        common = common_run.result()
        lane = lane_run.result()
        bias = bias_run.result()
        if environment:
            nominal = {line: future.result() for line, future in nominal_runs.items()}
            figures_environment = environment_figures(pending, fixed[input_duties.index(50.0)],
                                                      nominal, path_gain(sweep, anchors))

    shift = [value - fixed[input_duties.index(50.0)] for value in fixed] if inputs else None
    input_shift = shift[input_duties.index(input_pct)] if inputs else 0.0
    offsets = [ck - input_shift - float(np.interp(code, SWEEP_CODES, sweep))
               for ck, code in zip(anchors["ck_pct"], codes)]
    table = path_offset(SWEEP_CODES, SWEEP_CODES, sweep, codes, offsets)

    span, lsb = span_and_lsb(SPAN_CODES, [sweep[SWEEP_CODES.index(code)] for code in SPAN_CODES])
    figures = {
        "corner": env.corner, "input_pct": input_pct,
        "runs": f"blocks/clock.py at {env.corner} (schematic, {input_pct:g} % at the pad)",
        "dac_codes": list(SWEEP_CODES), "dac_duty_pct": table,
        "dac_source": "receiver sweep at 50 % input plus the path's own duty change, "
                      f"{offsets[0]:+.3f} % at code {codes[0]} and {offsets[1]:+.3f} % at "
                      f"code {codes[1]} of the whole path",
        "receiver_codes": list(SWEEP_CODES), "receiver_duty_pct": sweep,
        "span_pct": span, "lsb_max_pct": lsb,
        "anchor_codes": codes, "anchor_ck_pct": anchors["ck_pct"],
        "anchor_received_pct": anchors["received_pct"], "anchor_trip_v": anchors["trip_v"],
        "anchor_settled_s": anchors["settled_s"],
        "path_offset_pct": offsets, "sampler_bias_ps": bias,
        "ck_skew_ps": lane["ck_skew_ps"],
        "path_delay_ps": anchors["path_delay_ps"],
        "lane_offset_ps": anchors["path_delay_ps"] - anchors["track_delay_ps"],
    }
    for line, prefix, sweep_figures in (("common", "common", common), ("lane", "deskew", lane)):
        middle = sweep_figures["codes"].index(LINES[line]["mid"])
        duties = sweep_figures["duty_pct"]
        figures.update({f"{prefix}_codes": sweep_figures["codes"],
                        f"{prefix}_delay_ps": sweep_figures["delay_ps"],
                        f"{prefix}_duty_shift_pct": [duty - duties[middle] for duty in duties]})
    figures["insertion_ps"] = (anchors["track_delay_ps"]
                               - common["delay_ps"][common["codes"].index(LINES["common"]["mid"])]
                               - lane["delay_ps"][lane["codes"].index(LINES["lane"]["mid"])])
    if inputs:
        figures.update({"inputs_pct": input_duties, "shift_pct": shift})
    figures["cpu_s"] = {"blocks": deck.cpu_seconds() - mark}
    figures["run_cpu_s"] = run_cpu(env)
    if environment:
        figures["environment"] = figures_environment
    return figures


def run_cpu(env):
    """CPU seconds of every ngspice run in the run folder, by deck name."""
    return {Path(deck_path).stem: seconds for deck_path, seconds in sorted(deck.RUN_SECONDS.items())
            if Path(deck_path).parent == env.folder}


def path_gain(sweep, anchors):
    """Change of ck duty per change of receiver duty between the two anchors."""
    codes = list(ANCHOR_CODES)
    return ((anchors["ck_pct"][1] - anchors["ck_pct"][0])
            / (float(np.interp(codes[1], SWEEP_CODES, sweep))
               - float(np.interp(codes[0], SWEEP_CODES, sweep))))
