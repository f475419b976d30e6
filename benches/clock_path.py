#!/usr/bin/env python3
# ==============================================================================
# clock_path.py  Receive clock path start-up, insertion and lane duty
# ==============================================================================

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from blocks import clock as blocks_clock  # noqa: E402
from blocks import deck as blocks_deck  # noqa: E402
from blocks.clock import MID_CODES, PERIOD, insertion_delay, matched_edges  # noqa: E402
from model import parameters as model_parameters  # noqa: E402
from waveforms import measure  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

DCC_MID_CODE    = MID_CODES["dcc"]
DCC_TRIAL       = [40, 88]
TRIM_BITS       = 4
TRIM_DECIDE     = 50.175          # duty_trim's threshold, half a nominal step above 50 %

RECORDS         = [32e-9, 48e-9]  # start-up records, the longer only when the first falls short
FINAL_PERIODS   = 6               # periods whose mean duty is the final duty
SETTLED_BAND    = 1.0             # percentage points about the final duty
TRIAL_FIRST     = 30e-9           # first trial code, from the .ic start
TRIAL_SECOND    = 24e-9           # second trial code, 9 ns through the path at ss, then settled
TRIAL_MEASURED  = 4e-9            # last part of a trial window that is measured

LATENCY_MARGIN  = 0.5e-9          # on the pad to ck delay of the sweep
SUPPLY_STEP     = 0.01            # fraction of vdd, downwards
SUPPLY_EDGE     = 0.5e-9
STEP_SETTLE     = 2e-9            # supply edge and marked period over, at the pad
INSERTION_SPAN  = 3e-9
EDGE_LOW        = 0.2             # spine edges, fractions of vdd
EDGE_HIGH       = 0.8

SPREAD_FIGURE   = "second_lane_duty_pct"
SPREAD_SAMPLES  = 16

SEGMENTS   = [("receiver", "xclock.received"), ("common_line", "xclock.common_out"),
              ("spine", "xclock.spine16"), ("lane_line", "xclock.lane_clock"),
              ("buffer", "ck")]
VECTORS    = ["v(pad)"] + [f"v({node})" for _, node in SEGMENTS]


class BenchError(RuntimeError):
    pass


class ClockLost(BenchError):
    pass


class NotSettled(ValueError):
    pass


def environment():
    env = blocks_deck.Environment.from_env()
    if env.duty_in_pct is None:
        raise BenchError("SIGNOFF_DUTY_IN_PCT is not set")
    if not 20 < env.duty_in_pct < 80:
        raise BenchError(f"input duty {env.duty_in_pct:g} % is outside 20 to 80 %")
    return env


# ------------------------------------------------------------------------------
# Runs of the whole path
# ------------------------------------------------------------------------------

def supply_points(step_at):
    if step_at is None:
        return None
    return [(0.0, 1.0), (step_at, 1.0), (step_at + SUPPLY_EDGE, 1.0 - SUPPLY_STEP)]


def simulate(env, name, dcc_schedule, stop, mark_at=None, step_at=None, second_lane=False,
             second_trim=None):
    """Clock path from the pad; every run has the same path devices, only source values change."""
    text, vectors = blocks_clock.path_deck(env, f"clock path, {name}", env.duty_in_pct,
                                           dcc_schedule, stop, mark_at=mark_at,
                                           supply=supply_points(step_at),
                                           second_lane=second_lane, second_trim=second_trim)
    vectors += [vector for vector in VECTORS if vector not in vectors]
    if second_lane:
        vectors.append("v(ck_second)")
    return blocks_clock.simulate(env, name, text, vectors, stop)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def startup_time(t, pad, ck, level, t_stop=None):
    """From the first rising pad crossing to the first ck period after which all stay settled.

    Settled means within SETTLED_BAND of the mean duty of the last FINAL_PERIODS
    periods that end by t_stop.
    """
    first = measure.crossings(t, pad, level, "rise")
    if first.size == 0:
        raise ValueError("no rising crossing at the pad")
    if measure.crossings(t, ck, level, "rise").size < 2:
        raise NotSettled("ck has not started")
    starts, duties = measure.period_duties(t, ck, level, None, t_stop)
    if starts.size <= FINAL_PERIODS:
        raise NotSettled(f"{starts.size} ck periods, the final duty needs more than "
                         f"{FINAL_PERIODS}")
    final = float(np.mean(duties[-FINAL_PERIODS:]))
    settled = measure.settled_index(duties, final, SETTLED_BAND)
    if settled >= starts.size - FINAL_PERIODS:
        raise NotSettled("ck duty has not settled before the final periods")
    return float(starts[settled] - first[0]), final


def segment_delays(t, waves, level, mark_at, regular_from, pad_start, pad_stop):
    """Mean delay of each stage, node to node in path order, over the same pad edges."""
    arrivals = []
    for wave in waves[1:]:
        pad_rises, rises = matched_edges(t, waves[0], wave, level, mark_at, regular_from)
        inside = (pad_rises >= pad_start) & (pad_rises <= pad_stop)
        arrivals.append(rises[inside] - pad_rises[inside])
    counts = {arrival.size for arrival in arrivals}
    if len(counts) != 1 or 0 in counts:
        raise ValueError(f"the nodes have {sorted(counts)} matched edges in the window")
    means = [float(np.mean(arrival)) for arrival in arrivals]
    return list(np.diff([0.0] + means))


def edge_time(t, v, low, high, edge, start, stop):
    """Largest low-to-high (rise) or high-to-low (fall) crossing time in the window."""
    if edge == "rise":
        first = measure.crossings(t, v, low, "rise")
        second = measure.crossings(t, v, high, "rise")
        back = measure.crossings(t, v, low, "fall")
    elif edge == "fall":
        first = measure.crossings(t, v, high, "fall")
        second = measure.crossings(t, v, low, "fall")
        back = measure.crossings(t, v, high, "rise")
    else:
        raise ValueError(f"edge must be rise or fall, got {edge!r}")
    first = first[(first >= start) & (first <= stop)]
    times = []
    for when in first:
        after = second[second > when]
        if after.size == 0:
            continue
        turned = back[(back > when) & (back < after[0])]
        if turned.size:
            raise ValueError(f"{edge} at {when:.4e} s turns back before it completes")
        times.append(after[0] - when)
    if len(times) < 2:
        raise ValueError(f"fewer than two complete {edge} edges in the window")
    return float(max(times))


def spine_edges(t, v, vdd, start, stop):
    """Largest 20 to 80 % rise and fall in the window, and the larger of the two."""
    low, high = EDGE_LOW * vdd, EDGE_HIGH * vdd
    rise = edge_time(t, v, low, high, "rise", start, stop)
    fall = edge_time(t, v, low, high, "fall", start, stop)
    return rise, fall, max(rise, fall)


def sensitivity_ps_per_pct(nominal, lowered):
    """Delay added by a supply drop of one percent, from a drop of SUPPLY_STEP."""
    return (lowered - nominal) * 1e12 / (SUPPLY_STEP * 100)


def half_duty_code(codes, duties):
    """Code for 50 % on the line through two trial codes, neither rounded nor clipped."""
    if len(codes) != 2 or len(duties) != 2 or not np.all(np.isfinite(duties)):
        raise ValueError(f"need two finite duties, got {duties}")
    slope = (duties[1] - duties[0]) / (codes[1] - codes[0])
    if slope <= 0:
        raise ValueError(f"duty does not rise with the DCC code: {duties}")
    return float(codes[0] + (50.0 - duties[0]) / slope)


def code_for_half_duty(codes, duties):
    """Integer code for 50 % on the line through two trial codes."""
    return int(np.clip(round(half_duty_code(codes, duties)), 0, 127))


def trim_table(corner):
    """Trim table of the corner's committed set, or at a crossed corner that
    of its process."""
    name = corner
    if not (model_parameters.CASES / f"model_{corner}.toml").is_file():
        name = os.environ.get("SIGNOFF_PROCESS")
        if not name:
            raise BenchError(f"no set for corner {corner} and SIGNOFF_PROCESS is not set")
    return np.asarray(model_parameters.corner(name).trim_duty_pct, dtype=float), name


def trim_search(untrimmed_pct, table):
    """Trim code that the logic's search reaches for a lane whose duty reads
    untrimmed_pct at code 8 and moves by table from it: the bits from the
    MSB, each cleared when the duty at the code tried lies above TRIM_DECIDE."""
    code = 1 << (TRIM_BITS - 1)
    for bit in reversed(range(TRIM_BITS)):
        if untrimmed_pct + table[code] > TRIM_DECIDE:
            code &= ~(1 << bit)
        if bit:
            code |= 1 << (bit - 1)
    return code


# ------------------------------------------------------------------------------
# Spread over mismatch samples
# ------------------------------------------------------------------------------

def logged_value(log, name=SPREAD_FIGURE):
    """One printed figure of a command log, or None where it was not printed."""
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
    if not found:
        return None
    if len(found) > 1:
        raise ValueError(f"{len(found)} lines of {name}")
    try:
        value = float(found[0])
    except ValueError:
        raise ValueError(f"{name} = {found[0]} is not a number") from None
    if not np.isfinite(value):
        raise ValueError(f"{name} is not finite")
    return value


def spread(values, samples=SPREAD_SAMPLES):
    """Mean, rms about the mean, lowest and highest of at least samples values."""
    values = np.asarray(list(values), dtype=float)
    if values.size < max(samples, 2):
        raise ValueError(f"{values.size} samples, the spread needs {max(samples, 2)}")
    if not np.all(np.isfinite(values)):
        raise ValueError("a sample is not finite")
    return (float(np.mean(values)), float(np.std(values, ddof=1)), float(np.min(values)),
            float(np.max(values)))


LOST  = re.compile(r"^clock: no clock at (\S+) at trial code (\d+)\b", re.MULTILINE)


def folder_name(where):
    """Run folder of a point as signoff names it."""
    return re.sub(r"[^\w.+-]", "_", where)


def trial_code(log):
    """Code for 50 % from a sample's command log and the empty string, or None
    and where the clock was lost."""
    lost = LOST.search(log)
    if lost:
        return None, f"{lost.group(1)} at code {lost.group(2)}"
    duties = []
    for code in DCC_TRIAL:
        found = re.findall(rf"^duty_code_{code}_pct\s*=\s*(\S+)\s*$", log, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"{len(found)} lines of duty_code_{code}_pct and no lost clock")
        try:
            duties.append(float(found[0]))
        except ValueError:
            raise ValueError(f"duty_code_{code}_pct = {found[0]} is not a number") from None
    return half_duty_code(DCC_TRIAL, duties), ""


def sample_number(folder):
    found = re.search(r"_sample_(\d+)$", folder.name)
    return int(found.group(1)) if found else -1


def mismatch_run(folder, samples):
    """Per sample of a mismatch run, from its own command log: its code for
    50 %, where it lost the clock, its unsampled lane's duty, and why it gave
    none.

    The sign-off's values table drops a row's samples once one of them fails,
    so each value is read from the log of its own sample. Every sample must
    have either a value or a lost clock.
    """
    folder = Path(folder)
    runs = sorted((folder / "spec" / "clock").glob("*_sample_*"), key=sample_number)
    if len(runs) != samples:
        raise ValueError(f"{len(runs)} sample folders under {folder}, expected {samples}")

    results = {}
    for run in runs:
        result = {"code": None, "lost": "", "value": None, "error": ""}
        try:
            log_path = run / "command.log"
            if not log_path.is_file():
                raise ValueError("no command log")
            log = log_path.read_text(errors="replace")
            result["code"], result["lost"] = trial_code(log)
            result["value"] = logged_value(log)
            if result["lost"] and result["value"] is not None:
                raise ValueError(f"lost the clock but prints {SPREAD_FIGURE}")
            if not result["lost"] and result["value"] is None:
                raise ValueError(f"no {SPREAD_FIGURE} and no lost clock")
        except ValueError as error:
            result["error"] = str(error)
        results[run.name] = result
    return results


def print_spread(folder, samples):
    """Each sample's code and clock, then the spread of the samples that kept
    a clock; fails on a sample that gave no value for another reason."""
    results = mismatch_run(folder, samples)
    print(f"{'sample':<36} {'code':>7} {'from 0':>7} {'from 127':>8}  clock")
    for name, result in results.items():
        code = result["code"]
        if code is None:
            numbers = f"{'-':>7} {'-':>7} {'-':>8}"
        else:
            numbers = f"{code:7.1f} {code:7.1f} {127 - code:8.1f}"
        if result["error"]:
            state = f"no value: {result['error']}"
        elif result["lost"]:
            state = f"lost at {result['lost']}"
        else:
            state = "kept"
        print(f"{name:<36} {numbers}  {state}")

    lost = [name for name, result in results.items() if result["lost"] and not result["error"]]
    failed = [name for name, result in results.items() if result["error"]]
    print(f"samples = {len(results)}")
    print(f"lost_clock_samples = {len(lost)}")
    if failed:
        raise ValueError(f"no value in {len(failed)} samples: {', '.join(failed)}")
    kept = [result["value"] for result in results.values() if not result["lost"]]
    mean, rms, lowest, highest = spread(kept, len(kept))
    print(f"second_lane_duty_mean_pct = {mean:.3f}")
    print(f"second_lane_duty_rms_pct = {rms:.3f}")
    print(f"second_lane_duty_lowest_pct = {lowest:.3f}")
    print(f"second_lane_duty_highest_pct = {highest:.3f}")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def with_records(run):
    """Start-up measured on the shorter record, or on the longer when it has not settled."""
    for index, record in enumerate(RECORDS):
        try:
            return run(record)
        except NotSettled as error:
            if index == len(RECORDS) - 1:
                raise
            print(f"clock: {error} in {record * 1e9:.0f} ns, running "
                  f"{RECORDS[index + 1] * 1e9:.0f} ns", file=sys.stderr)


def startup_run(env, record):
    table = simulate(env, "startup", [(0.0, DCC_MID_CODE)], record)
    startup, _ = startup_time(table["time"], table["pad"], table["ck"], env.vdd / 2)
    return startup


def trial_duty(table, node, level, window, code):
    """Duty in a trial window; a window without two whole periods lost the clock."""
    try:
        return measure.duty_pct(table["time"], table[node], level, *window)
    except ValueError as error:
        raise ClockLost(f"no clock at {node} at trial code {code}: {error}") from None


def choose_code(env):
    """Two DCC trial codes in one transient, then the code for 50 % at ck.

    The pad period at the code change is marked, so the sweep also gives the
    pad to ck delay that sets the windows of the check run.
    """
    schedule = [(0.0, DCC_TRIAL[0]), (TRIAL_FIRST, DCC_TRIAL[1])]
    stop = TRIAL_FIRST + TRIAL_SECOND
    table = simulate(env, "sweep", schedule, stop, TRIAL_FIRST, second_lane=True)
    level = env.vdd / 2
    windows = [(end - TRIAL_MEASURED, end) for end in (TRIAL_FIRST, stop)]
    duties = [trial_duty(table, "ck", level, window, code)
              for window, code in zip(windows, DCC_TRIAL)]
    seconds = [trial_duty(table, "ck_second", level, window, code)
               for window, code in zip(windows, DCC_TRIAL)]
    for code, duty in zip(DCC_TRIAL, duties):
        print(f"duty_code_{code}_pct = {duty:.3f}")
    pad_rises, ck_rises = matched_edges(table["time"], table["pad"], table["ck"], level,
                                        TRIAL_FIRST, TRIAL_FIRST)
    latency = insertion_delay(pad_rises, ck_rises, stop - TRIAL_MEASURED, stop)
    code = code_for_half_duty(DCC_TRIAL, duties)

    # The unsampled lane at trim code 8 reads its offset from the sampled
    # lane, taken on the line through the two trial codes at the found code.
    offsets = [second - duty for second, duty in zip(seconds, duties)]
    offset = float(np.interp(code, DCC_TRIAL, offsets))
    return code, latency + LATENCY_MARGIN, offset


def check_run(env, dcc_code, latency, record, second_trim):
    """Start-up, duties, spine edges and insertion at nominal supply, then the supply step."""
    vdd = env.vdd

    # The marker and the supply step start where the record ends, so every ck
    # edge of the record arrived before either. Pairs after the step are taken
    # once their pad edges left after the step and the marked period.
    step_at = record
    lowered_window = (step_at + STEP_SETTLE + latency,
                      step_at + STEP_SETTLE + latency + INSERTION_SPAN)
    stop = lowered_window[1]
    table = simulate(env, "check", [(0.0, dcc_code)], stop, step_at, step_at, second_lane=True,
                     second_trim=second_trim)
    time = table["time"]
    window = (record - FINAL_PERIODS * PERIOD, record)

    # start-up and duties
    startup, duty = startup_time(time, table["pad"], table["ck"], vdd / 2, record)
    second = measure.duty_pct(time, table["ck_second"], vdd / 2, *window)

    # spine edges
    rise, fall, worst = spine_edges(time, table["xclock.spine16"], vdd, *window)

    # insertion and supply sensitivity
    pad_rises, ck_rises = matched_edges(time, table["pad"], table["ck"], vdd / 2, step_at,
                                        window[0])
    nominal = insertion_delay(pad_rises, ck_rises, *window)
    lowered = insertion_delay(pad_rises, ck_rises, *lowered_window)
    if max(nominal, lowered) > latency:
        raise BenchError(f"insertion delays of {nominal * 1e9:.2f} and {lowered * 1e9:.2f} ns pass "
                         f"the {latency * 1e9:.2f} ns that the windows allow")

    # stage delays over the pad edges of the insertion window
    counted = pad_rises[(ck_rises >= window[0]) & (ck_rises <= window[1])]
    waves = [table["pad"]] + [table[node] for _, node in SEGMENTS]
    stages = segment_delays(time, waves, vdd / 2, step_at, counted[0], counted[0], counted[-1])

    figures = {"startup_ns": startup * 1e9, "duty_sampled_pct": duty,
               "second_lane_duty_pct": second, "insertion_ps": nominal * 1e12,
               "sensitivity_ps_per_pct": sensitivity_ps_per_pct(nominal, lowered),
               "spine_rise_ps": rise * 1e12, "spine_fall_ps": fall * 1e12,
               "spine_edge_ps": worst * 1e12}
    for (name, _), stage in zip(SEGMENTS, stages):
        figures[f"{name}_ps"] = stage * 1e12
    return figures


def main():
    parser = argparse.ArgumentParser(description="receive clock path bench")
    parser.add_argument("--spread", metavar="RUN_FOLDER",
                        help="print each sample's DAC code and the unsampled lane's duty "
                             "spread from the folder of a mismatch run")
    parser.add_argument("--samples", type=int, default=SPREAD_SAMPLES)
    args = parser.parse_args()
    if args.spread:
        print_spread(args.spread, args.samples)
        return

    env = environment()
    if env.duty_in_pct == 50:
        dcc_code, latency, offset = choose_code(env)
        table, table_corner = trim_table(env.corner)
        second_trim = trim_search(50.0 + offset, table)
        print(f"dcc_code = {dcc_code}")
        print(f"common_code = {MID_CODES['common']}")
        print(f"lane_code = {MID_CODES['lane']}")
        print(f"trim_code = {MID_CODES['trim']}")
        print(f"second_lane_offset_pct = {offset:.3f}")
        print(f"second_trim_code = {second_trim}")
        print(f"clock: second lane trimmed on the table of model_{table_corner}.toml",
              file=sys.stderr)
        figures = with_records(lambda record: check_run(env, dcc_code, latency, record,
                                                        second_trim))
        for name, value in figures.items():
            print(f"{name} = {value:.3f}")
    else:
        startup = with_records(lambda record: startup_run(env, record))
        print(f"startup_ns = {startup * 1e9:.3f}")
    print(f"cpu_s = {blocks_deck.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, blocks_deck.BlockError, ValueError) as error:
        print(f"clock: {error}", file=sys.stderr)
        sys.exit(1)
