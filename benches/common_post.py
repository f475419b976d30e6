# ==============================================================================
# common_post.py  Delay, steps, duty and glitches of the common line
# ==============================================================================

import math
import os
import sys
import textwrap
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from line_post import (DRIFT, MARGIN, PERIOD, Line, fail, figures, read_deck_schedule,
                       write_deck_schedule)
from waveforms.measure import read_table

DECK        = Path(__file__).resolve().parent / "common.sp"
CPU_DATA    = "common_cpu.txt"

BITS        = 7
CODES       = 128
MID_CODE    = 64

# code schedule of the deck
PROBE_STOP   = 8e-9      # first output edge at code 0, which sizes the holds
FIRST_DELAY  = 6e-9      # delay assumed before the probe, longer than it runs
GROWTH       = 1.0       # delay at code 127 over code 0, less one
GUARD        = 0.25e-9   # spare time in each held code
STEP_SETTLE  = 1.5e-9    # after the delay, before the next single-code step
PHASES       = 8
STEP_PAIRS   = ((63, 64), (31, 32))
CARRY_PHASES = 4
CARRIES      = tuple(code for code in range(8, CODES, 8) if (code - 1, code) not in STEP_PAIRS)
STEP_COUNT   = 2 * PHASES * len(STEP_PAIRS) + 2 * CARRY_PHASES * len(CARRIES)
BIT_EDGE     = 40e-12
TIME_STEP    = 10e-12

# Each code is held for the settling margin, the drift allowance and two
# periods after the delay, the least the post script accepts. The duty then
# comes from the clock's duty and the two delays, since the window may hold
# fewer than two whole output periods.
MEASURE     = MARGIN + DRIFT + 2 * PERIOD + GUARD

COMMON = Line(
    name         = "common_post",
    data         = "common.txt",
    codes        = CODES,
    mid_code     = MID_CODE,
    step_pairs   = STEP_PAIRS + tuple((carry - 1, carry) for carry in CARRIES),
    step_count   = STEP_COUNT,
    exact_sample = True,
    clock_duty   = True,
    carry_shift  = True,
)


# ------------------------------------------------------------------------------
# Code schedule of the deck
# ------------------------------------------------------------------------------

# A time of the schedule is held as the parameter it starts from ("0" for the
# sweep), counts of the holds added to it and the periods after the steps
# begin. The deck writes each one as an expression of its parameters, and
# value() evaluates the same terms.

def sweep_time(code):
    return ("0", ((code, "hold_base"), (code * (code - 1) // 2, "hold_growth")), 0.0)


def step_time(holds, periods, carry=None):
    if carry is None:
        return ("steps", ((holds, "step_hold"),), periods)
    return (f"carry{carry}_start", ((holds, f"carry{carry}_hold"),), periods)


def schedule_terms():
    """(time, code) of every code change, the start of each carry's steps,
    and the stop times of the sweep alone and of the whole run."""
    listed = [(sweep_time(code), code) for code in range(CODES)]
    sweep_stop = sweep_time(CODES)

    # Each pair is entered from the code before, then stepped up and down at
    # eight phases of the clock, one eighth of a period apart.
    holds, periods = 0, 0.0
    for low, high in STEP_PAIRS:
        listed.append((step_time(holds, periods), low))
        holds += 1
        for phase in range(PHASES):
            offset = periods + phase / PHASES
            listed += [(step_time(holds, offset), high), (step_time(holds + 1, offset), low)]
            holds += 2
        periods += 1

    # Every other carry gets four phases, from a start and a hold of its own,
    # so that the short codes do not wait for the delay of the long ones.
    starts = []
    origin = step_time(holds, periods)
    for carry in CARRIES:
        starts.append((f"carry{carry}_start", origin))
        listed.append((step_time(0, 0.0, carry), carry - 1))
        for phase in range(CARRY_PHASES):
            offset = phase / CARRY_PHASES
            listed += [(step_time(2 * phase + 1, offset, carry), carry),
                       (step_time(2 * phase + 2, offset, carry), carry - 1)]
        origin = step_time(2 * CARRY_PHASES + 1, 1.0, carry)
    return listed, starts, sweep_stop, origin


def step_hold(first_delay, code):
    """Delay at code and the settling time, in whole periods."""
    delay = first_delay * (1 + GROWTH * code / (CODES - 1))
    return math.ceil((delay + STEP_SETTLE) / PERIOD) * PERIOD


def value(term, names):
    origin, holds, periods = term
    return names[origin] + sum(count * names[name] for count, name in holds) + periods * PERIOD


def timing(first_delay):
    """Every parameter of the deck's schedule, for a line whose code 0 takes
    first_delay, in the deck's order."""
    _, starts, sweep_stop, _ = schedule_terms()
    names = {"0": 0.0, "hold_base": first_delay + MEASURE,
             "hold_growth": first_delay * GROWTH / (CODES - 1)}
    names["steps"] = math.ceil(value(sweep_stop, names) / PERIOD) * PERIOD + PERIOD / 2
    names["step_hold"] = step_hold(first_delay, MID_CODE)
    for carry, (name, start) in zip(CARRIES, starts):
        names[f"carry{carry}_hold"] = step_hold(first_delay, carry)
        names[name] = value(start, names)
    return names


def schedule(first_delay):
    """(time, code) of every change, and the two stop times, in seconds."""
    listed, _, sweep_stop, stop = schedule_terms()
    names = timing(first_delay)
    return ([(value(term, names), code) for term, code in listed],
            value(sweep_stop, names), value(stop, names))


def expression(term, shift=0.0):
    """A time of the schedule as a deck expression, shifted by shift seconds."""
    origin, holds, periods = term
    parts = [] if origin == "0" else [origin]
    parts += [name if count == 1 else f"{count}*{name}" for count, name in holds if count]
    if periods:
        parts.append(f"{periods:g}n")
    text = " + ".join(parts) or "0"
    if shift:
        text += f" {'+' if shift > 0 else '-'} {abs(shift) * 1e12:g}p"
    return "{" + text + "}"


def bit_source(bit, listed):
    """PWL corners of one code bit, each change a straight edge centred on its time."""
    level = (listed[0][1] >> bit) & 1
    corners = ["0", "{vdd}" if level else "0"]
    for term, code in listed[1:]:
        new = (code >> bit) & 1
        if new == level:
            continue
        for shift, state in ((-BIT_EDGE / 2, level), (BIT_EDGE / 2, new)):
            corners += [expression(term, shift), "{vdd}" if state else "0"]
        level = new
    pairs = [f"{corners[index]} {corners[index + 1]}" for index in range(0, len(corners), 2)]
    lines = [f"vcode{bit} source{bit} 0 pwl("]
    for index in range(0, len(pairs), 4):
        lines.append("+ " + "  ".join(pairs[index:index + 4]))
    lines += ["+ )", f"rcode{bit} source{bit} code{bit} 100"]
    return lines


def seconds(value):
    return f"{value * 1e9:g}n"


def schedule_text():
    """The generated end of the deck: hold parameters, code sources and the
    control block."""
    listed, starts, sweep_stop, stop = schedule_terms()
    (low, high), (second_low, second_high) = STEP_PAIRS
    words = (
        f"Codes 0 to {CODES - 1} from 0 ns. Each is held for the line's delay, 1 ns for "
        f"the select lines to settle, the drift allowance, two clock periods and "
        f"{GUARD * 1e12:g} ps to spare. The delay is that of code 0, which a first run "
        f"of {PROBE_STOP * 1e9:g} ns finds, and it is taken to grow to {1 + GROWTH:g} times "
        f"itself at code {CODES - 1}. Then {low} and {high} swap at {PHASES} phases of the clock, "
        f"each step once upwards and once downwards, step_hold apart, and "
        f"{second_low} and {second_high} after them. Every other carry into bit 3 or above "
        f"follows, {CARRIES[0] - 1} and {CARRIES[0]} first and {CARRIES[-1] - 1} and "
        f"{CARRIES[-1]} last. Each is entered at its lower code and swaps at "
        f"{CARRY_PHASES} phases, its own hold apart, which is the line's delay at the "
        f"upper code and {STEP_SETTLE * 1e9:g} ns in whole periods, as step_hold is at code "
        f"{MID_CODE}. These are the track loop's one-code steps, which can fall on any "
        f"carry because its lock can sit anywhere in the range. Generated by "
        f"python3 benches/common_post.py --schedule from the constants that the "
        f"post script also reads."
    )

    def hold(code):
        return (f"{{ceil((first_delay * (1 + {GROWTH:g} * {code} / {CODES - 1})"
                f" + {seconds(STEP_SETTLE)}) / 1n) * 1n}}")

    parameters = [
        ("first_delay", seconds(FIRST_DELAY)),
        ("hold_base", f"{{first_delay + {seconds(MEASURE)}}}"),
        ("hold_growth", f"{{first_delay * {GROWTH:g} / {CODES - 1}}}"),
        ("steps", f"{{ceil(({expression(sweep_stop)[1:-1]}) / 1n) * 1n + 0.5n}}"),
        ("step_hold", hold(MID_CODE)),
    ]
    for carry, (name, start) in zip(CARRIES, starts):
        parameters += [(f"carry{carry}_hold", hold(carry)), (name, expression(start))]
    stops = [("sweep_stop", expression(sweep_stop)), ("run_stop", expression(stop)),
             ("half", "{vdd / 2}")]
    width = max(len(name) for name, _ in parameters + stops)
    lines = [f"* {text}" for text in textwrap.wrap(words, 76)] + [""]
    lines += [f".param    {name:<{width}} = {body}" for name, body in parameters]
    lines += [f".csparam  {name:<{width}} = {body}" for name, body in stops] + [""]
    for bit in reversed(range(BITS)):
        lines += bit_source(bit, listed) + [""]
    lines += [
        "* ------------------------------------------------------------------------------",
        "* Transient",
        "* ------------------------------------------------------------------------------",
        "",
        "* The first run holds code 0 from the operating point, and its first output",
        "* edge sizes every hold of the second. A mismatch sample needs only the",
        "* code sweep, so it stops there. The time step stays at 10 ps, because 20 ps",
        "* moved the smallest code step at ff by 3.2 ps and the duty shift by 0.7 %.",
        "* ngspice's rusage gives elapsed time only, so the process's own CPU count",
        "* goes to the post script.",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "",
        "* probe",
        f"tran {TIME_STEP * 1e12:g}p {seconds(PROBE_STOP)}",
        "meas tran probe_delay trig v(in) val=$&half rise=1 targ v(out) val=$&half rise=1",
        "alterparam first_delay = $&probe_delay",
        "reset",
        "",
        "* sweep and steps",
        "if sweep_only > 0.5",
        f"  tran {TIME_STEP * 1e12:g}p $&sweep_stop",
        "else",
        f"  tran {TIME_STEP * 1e12:g}p $&run_stop",
        "end",
        "wrdata common.txt v(in) v(out) v(vdd) i(vdd) v(mismatch) "
        + " ".join(f"v(code{bit})" for bit in reversed(range(BITS))),
        f"shell 'cat /proc/$$/stat > {CPU_DATA}'",
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def write_schedule(deck=DECK):
    write_deck_schedule(deck, schedule_text())


def deck_schedule(deck=DECK):
    return read_deck_schedule(deck)


# ------------------------------------------------------------------------------
# CPU time of the run
# ------------------------------------------------------------------------------

def cpu_seconds(path, tick=None):
    """User and system CPU seconds of ngspice from its own process record."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no CPU record at {path}")
    text = path.read_text().strip()
    open_name, close_name = text.find("("), text.rfind(")")
    if open_name < 0 or close_name < open_name:
        raise ValueError(f"{path} is not a process record")
    name = text[open_name + 1:close_name]
    if name != "ngspice":
        raise ValueError(f"{path} records {name!r}, not ngspice")

    # user and system time are the 14th and 15th fields, in clock ticks
    fields = text[close_name + 1:].split()
    try:
        user, system = int(fields[11]), int(fields[12])
    except (IndexError, ValueError):
        raise ValueError(f"{path} has no CPU times") from None
    tick = tick or os.sysconf("SC_CLK_TCK")
    return (user + system) / tick


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail(COMMON.name, "SIGNOFF_DIR is not set")
    try:
        printed = figures(read_table(Path(folder) / COMMON.data), COMMON)
        printed["cpu_s"] = f"{cpu_seconds(Path(folder) / CPU_DATA):.1f}"
    except (ValueError, KeyError) as error:
        fail(COMMON.name, str(error))
    for key, text in printed.items():
        print(f"{key} = {text}")


if __name__ == "__main__":
    if sys.argv[1:] == ["--schedule"]:
        write_schedule()
    elif sys.argv[1:]:
        fail(COMMON.name, "the only option is --schedule, which writes the code schedule into the deck")
    else:
        main()
