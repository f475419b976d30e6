# ==============================================================================
# test_model_runs.py  Model cases for the benches, through runner.py
# ==============================================================================

import json
import os

import cocotb
import numpy as np
from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

import registers as reg
from link_model import DAC_SETTLE, LINE_SETTLE
from model import budget, headroom, lanes, parameters
from model.environment import (SWEEP_HIGH_C, SWEEP_LOW_C, leg, lock_move_periods, outage, retrain_events,
                               settle_ms, supply_jitter_ps, training_temperature, worst_duty_pct)
from results import Case
from training import POLL_US, run_training, start

VICTIM         = 0
LEGS           = (("cold", SWEEP_LOW_C), ("hot", SWEEP_HIGH_C))
JITTER_TONE    = 4.3e6      # supply-induced phase modulation of the sampled clock
DUTY_GRID_US   = 1.0
OFFSET_GRID_US = 0.01
MARGIN_BIN_US  = 10.0


def setting():
    """Parameter set and stimulus handed over by the runner."""
    corner = parameters.load(os.environ["LOGIC_PARAMETERS"])
    stimulus = json.loads(os.environ.get("LOGIC_STIMULUS", "{}"))
    return corner, stimulus


def figure(case, name, value):
    case.figure(name, json.dumps(value))


async def read_codes(port):
    values = {}
    for name, address in (("dcc_code", reg.DCC_CODE), ("common_code", reg.COMMON_CODE),
                          ("track_code", reg.TRACK_CODE), ("lane_code", reg.LANE_CODE + VICTIM)):
        values[name] = await port.read(address)
    values["codes_per_ui"] = (await port.read(reg.CODES_PER_UI) & reg.CODES_MASK) / 16
    return values


# ------------------------------------------------------------------------------
# DCC search
# ------------------------------------------------------------------------------

@cocotb.test()
async def dcc_search(dut):
    """Code on which the DCC search and its wait for the band settle."""
    case = Case("dcc_search", dut._log)
    corner, stimulus = setting()
    model, port = await start(dut, corner, input_pct=float(stimulus.get("input_pct", 50.0)))
    status, flags = await run_training(dut, model, port, until_state=reg.STATE_LANE_TRIM)
    state = reg.state_of(status)
    case.check("search_ended", state >= reg.STATE_LANE_TRIM or not status & reg.BUSY, f"status 0x{status:04x}")

    code = await port.read(reg.DCC_CODE)
    duty = model.ck_duty_pct(code)
    case.check("clock_passes", duty is not None, f"ck at code {code}")
    figure(case, "dcc_code", code)
    if duty is not None:
        figure(case, "model_duty_pct", round(duty, 4))
    figure(case, "flags", flags)
    case.done()


# ------------------------------------------------------------------------------
# Training
# ------------------------------------------------------------------------------

def duty_now(model, code):
    """Duty at ck at a code under the stimulus in effect now, or None."""
    value = model.ck_duty_pct(code, np.array([model.now_ps()]))
    return None if value is None else float(value[0])


async def trained(dut, case, corner, stimulus, label="", **extra):
    """Training to link_up; the codes, flags, status and duty at ck."""
    model, port = await start(dut, corner, input_pct=float(stimulus.get("input_pct", 50.0)), **extra)
    status, flags = await run_training(dut, model, port)
    case.check(f"{label}link_up", bool(status & reg.LINK_UP),
               f"status 0x{status:04x} flags {sorted(reg.flag_set(flags))}")
    codes = await read_codes(port)
    codes["quad_code"] = int(dut.quad_code.value)
    duty = duty_now(model, codes["dcc_code"])
    case.check(f"{label}clock_passes", duty is not None, f"ck at code {codes['dcc_code']}")
    result = {**codes, "flags": flags, "status": status}
    if duty is not None:
        result["duty_ck_pct"] = round(duty, 4)

    # victim against the model's own centre, at the drift of the training
    drift = float(model.drift_ps(np.array([model.now_ps()]))[0])
    centre = lanes.centre_code(corner, model.lanes[VICTIM], codes["common_code"], phase_ps=model.phase_ps + drift)
    case.write(f"lane {VICTIM} code {codes['lane_code']} model centre {centre:.2f}")
    return model, port, result


@cocotb.test()
async def train(dut):
    case = Case("train", dut._log)
    corner, stimulus = setting()
    _, _, result = await trained(dut, case, corner, stimulus)
    for name, value in result.items():
        figure(case, name, value)
    case.done()


# ------------------------------------------------------------------------------
# Training at the ends of the input duty range
# ------------------------------------------------------------------------------

# The ends of the specification's input duty range, each at four phases of
# the forwarded clock against the clock path over one period, so that the
# lock falls on either edge of the shorter half.
INPUT_DUTIES_PCT = (42.0, 58.0)
INPUT_PHASES_PS  = (0.0, 250.0, 500.0, 750.0)


@cocotb.test()
async def input_duty(dut):
    """Training from reset at each input duty and phase; a point without
    link_up or with any flag counts as failed."""
    case = Case("input_duty", dut._log)
    corner, _ = setting()
    model, statuses, flag_words, failures = None, [], [], 0
    for pad_duty in INPUT_DUTIES_PCT:
        for phase in INPUT_PHASES_PS:
            if model is not None:
                model.stop_lanes(False)
            model, port = await start(dut, corner, input_pct=pad_duty, phase_ps=phase)
            status, flags = await run_training(dut, model, port)
            failed = not status & reg.LINK_UP or flags != 0
            failures += int(failed)
            statuses.append(status)
            flag_words.append(flags)
            case.write(f"trace input duty {pad_duty:g} % phase {phase:g} ps: "
                       f"{'failed' if failed else 'link up'}, status 0x{status:04x} "
                       f"flags {sorted(reg.flag_set(flags))}, dcc_code {await port.read(reg.DCC_CODE)}, "
                       f"track_code {await port.read(reg.TRACK_CODE)}")
    figure(case, "input_duty_failures", failures)
    figure(case, "input_duty_status", statuses)
    figure(case, "input_duty_flags", flag_words)
    case.done()


# ------------------------------------------------------------------------------
# Supply steps and temperature sweep
# ------------------------------------------------------------------------------

class Watch:
    """Counts every drop of link_up, which is every exit from the active state."""

    def __init__(self, dut):
        self.dut = dut
        self.drops = []
        self.task = cocotb.start_soon(self.run())

    async def run(self):
        while True:
            await self.dut.link_up.value_change
            if not self.dut.link_up.value.is_resolvable or int(self.dut.link_up.value) == 0:
                self.drops.append(get_sim_time("ps"))


def grid(start_ps, end_ps, step_us, timeline, settle_ps):
    """Even grid over a span, with every code change in it added.

    Points are rounded to 1 fs first. A code change that falls on a grid point
    within rounding error would otherwise give two points that collapse into
    one once the times are taken to microseconds.
    """
    points = np.arange(start_ps, end_ps, step_us * 1e6)
    changes = np.asarray(timeline.times, dtype=float) + settle_ps
    changes = changes[(changes > start_ps) & (changes < end_ps)]
    return np.unique(np.round(np.concatenate([points, changes, changes - 1.0, [end_ps]]), 3))


def duty_trace(model, start_ps, end_ps, times=None):
    if times is None:
        times = grid(start_ps, end_ps, DUTY_GRID_US, model.dcc_codes, DAC_SETTLE)
    codes = model.dcc_codes.at(times, DAC_SETTLE)
    values = np.empty(times.shape)
    for code in np.unique(codes):
        chosen = codes == code
        value = model.ck_duty_pct(int(code), times[chosen])
        if value is None:
            raise AssertionError(f"no clock at ck at code {code}")
        values[chosen] = value
    return times, values


def offset_trace(model, start_ps, end_ps, lane_code, lane=VICTIM):
    """Sampling instant of a lane against the eye centre it was trained on.

    The model's offset folds into plus or minus half a UI, so it is unfolded
    along the grid to keep a move past the eye's edge from reading as the
    next eye.
    """
    times = grid(start_ps, end_ps, OFFSET_GRID_US, model.common_codes, LINE_SETTLE)
    common = model.common_codes.at(times, LINE_SETTLE)
    offsets = lanes.sampling_offset_ps(model.corner, model.lanes[lane], common, lane_code,
                                       model.phase_ps, model.drift_ps(times))
    return times, np.unwrap(offsets, period=lanes.UI_PS)


def code_trace(timeline, start_ps, end_ps):
    """Codes in effect from start to end in time order, each with the time it
    took effect, the first at start."""
    times = np.asarray(timeline.times, dtype=float)
    inside = (times > start_ps) & (times <= end_ps)
    first = int(timeline.at(np.array([start_ps]), 0.0)[0])
    return (np.concatenate([[start_ps], times[inside]]),
            np.concatenate([[first], timeline.values[inside]]).astype(int))


def failing_lanes(model, start_ps, end_ps, lane_codes):
    """Lanes whose sampling instant leaves the model's eye at some point; the
    lane clocks are stopped, so these are the lane errors of the run."""
    early, late = lanes.opening_ps(model.corner)
    failing = []
    for lane, code in enumerate(lane_codes):
        _, offsets = offset_trace(model, start_ps, end_ps, code, lane)
        if offsets.min() <= -early or offsets.max() >= late:
            failing.append(lane)
    return failing


def timing_margins_ps(model, times_ps, offsets_ps, bin_us=MARGIN_BIN_US):
    """Smallest early and late margin of the victim along a trace.

    The budget is taken once per bin, with the extremes of the duty and of
    the offset in that bin, which is slightly pessimistic.
    """
    times_ps, duty = duty_trace(model, times_ps[0], times_ps[-1], times_ps)
    bins = np.floor((times_ps - times_ps[0]) / (bin_us * 1e6)).astype(int)
    edges = np.flatnonzero(np.diff(bins)) + 1
    early = late = np.inf
    for chosen in np.split(np.arange(times_ps.size), edges):
        early = min(early, budget.margin_ps(model.corner, duty[chosen].min(), offsets_ps[chosen].min())[0])
        late = min(late, budget.margin_ps(model.corner, duty[chosen].max(), offsets_ps[chosen].max())[1])
    return float(early), float(late)


async def run_leg(dut, case, model, port, result, schedule):
    """One leg after its training: stimulus, the wait, and its measurements."""
    corner = model.corner
    lane_codes = [await port.read(reg.LANE_CODE + lane) for lane in range(len(model.lanes))]
    watch = Watch(dut)
    model.tones = ((supply_jitter_ps(corner, corner.path_delay_ps / 1000.0), JITTER_TONE, 0.0),)
    model.stop_lanes()
    model.supply_steps = schedule.supply_steps
    model.temperature = schedule.temperature
    model.refresh(model.now_ps())
    back = "" if schedule.return_us is None else f"return {schedule.return_us:.1f} ({-schedule.step_pct:+g} %) "
    case.write(f"trace {schedule.name} schedule_us step {schedule.step_us:.1f} ({schedule.step_pct:+g} %) "
               f"sweep {schedule.sweep_us:.1f} ({schedule.start_c:g} to {schedule.end_c:g} C) "
               f"swept {schedule.swept_us:.1f} {back}fast {len(schedule.fast_us)} edges "
               f"{schedule.fast_us[0]:.3f} to {schedule.fast_us[-1]:.3f} end {schedule.end_us:.1f}")

    polls = int((schedule.end_us - model.now_ps() * 1e-6) / POLL_US) + 1
    for _ in range(polls):
        await Timer(round(POLL_US * 1000), "ns")
    watch.task.cancel()
    figures = {"flags": await port.read(reg.FLAGS), "status": await port.read(reg.STATUS)}
    figures["link_drops"] = [time * 1e-6 for time in watch.drops]
    begin_ps, slow_end_ps, end_ps = schedule.step_us * 1e6, schedule.fast_us[0] * 1e6, schedule.end_us * 1e6

    # duty at ck
    times, duty = duty_trace(model, begin_ps, end_ps)
    figures["settle_ms"] = settle_ms(times * 1e-6, duty, [(schedule.step_us, schedule.sweep_us)])
    figures["duty"] = duty
    case.write(f"trace {schedule.name} duty_pct min {duty.min():.3f} max {duty.max():.3f} "
               f"flags {figures['flags']} status 0x{figures['status']:04x}")

    # Common code headroom and ends of the line. The trace is simulated at
    # this phase only; the other phases of the forwarded clock are derived
    # from it in the model.
    trained_code = result["common_code"]
    code_times, codes = code_trace(model.common_codes, begin_ps, end_ps)
    trace = [trained_code, *codes]
    try:
        figures["headroom"] = headroom.headroom_codes(corner, trace, trained_code, model.phase_ps)
        events = headroom.end_events(corner, trace, trained_code, model.phase_ps)
    except headroom.HeadroomError as error:
        case.check(f"{schedule.name}_common_headroom", False, str(error))
        return None
    times_us = np.concatenate([[begin_ps], code_times]) * 1e-6
    figures["end_events"] = [(phase, float(times_us[index]), end) for phase, index, end in events]
    case.write(f"trace {schedule.name} common_code {codes.min()} to {codes.max()} at phase {model.phase_ps:g} ps, "
               f"trained {trained_code}, headroom {figures['headroom'][0]} codes at phase "
               f"{figures['headroom'][1]:g} ps of {headroom.PHASES}")

    # victim timing through the slewed step and the sweep
    times, offsets = offset_trace(model, begin_ps, slow_end_ps, result["lane_code"])
    figures["early_offset_ps"] = float(-offsets.min())
    figures["late_offset_ps"] = float(offsets.max())
    figures["margins"] = timing_margins_ps(model, times, offsets)
    figures["failing_lanes"] = failing_lanes(model, begin_ps, slow_end_ps, lane_codes)

    # Fast edges. A victim still outside its eye at the end of the window has
    # slipped to another eye and loses every bit until training runs again.
    # The victim follows the common code, so its offset also tells whether
    # the track loop came back to the edge it held before the edge.
    figures["lost"], figures["recovery"], figures["slip"], figures["lock_moves"] = [], [], [], []
    early_edge, late_edge = lanes.opening_ps(corner)
    for edge, next_edge in zip(schedule.fast_us, (*schedule.fast_us[1:], schedule.end_us)):
        times, offsets = offset_trace(model, edge * 1e6, next_edge * 1e6, result["lane_code"])
        failing = (offsets <= -early_edge) | (offsets >= late_edge)
        failed_us, recovered_us = outage(times * 1e-6, failing, edge)
        bits = failed_us * 1e-6 / (lanes.UI_PS * 1e-12)
        figures["lost"].append(round(bits) if np.isfinite(recovered_us) else float("inf"))
        figures["recovery"].append(round(recovered_us, 3))
        figures["slip"].append(round(float(offsets[-1] - offsets[0]) / lanes.UI_PS, 2))
        periods = lock_move_periods(offsets[0], offsets[-1])
        if periods:
            figures["lock_moves"].append((edge, periods))
        case.write(f"trace {schedule.name} fast edge at {edge:.3f} us worst offset {np.abs(offsets).max():.1f} ps "
                   f"failing {bits:.0f} bits of the window, track lock moved {periods} periods")
    return figures


def retrain_lines(name, figures, simulated_ps):
    """One trace line for each event that needs training again."""
    lines = [f"trace retrain {name} link_up dropped at {time:.1f} us" for time in figures["link_drops"]]
    lines += [f"trace retrain {name} track lock moved {periods:+d} periods at the fast edge at {time:.3f} us"
              for time, periods in figures["lock_moves"]]
    for phase, time, end in figures["end_events"]:
        kind = "simulated" if phase == simulated_ps else "derived"
        lines.append(f"trace retrain {name} common code at {end} from {time:.1f} us, "
                     f"phase {phase:g} ps ({kind})")
    return lines


@cocotb.test()
async def environment(dut):
    """Training at either end of the temperature range, a 5 % supply step that
    moves the path the way the sweep will, and the sweep to the other end at
    the stepped supply."""
    case = Case("environment", dut._log)
    corner, stimulus = setting()
    corner_c = float(stimulus.get("temperature_c", 25.0))
    if "vdd" not in stimulus:
        case.check("corner_supply", False, "the case needs the corner's supply to keep its fast edges in range")
        case.done()
        return
    corner_vdd = float(stimulus["vdd"])
    path_ns = corner.path_delay_ps / 1000.0
    model, results, legs = None, [], []
    for name, start_c in LEGS:

        # The lane scan of a second training needs the lane clocks again.
        if model is not None:
            model.stop_lanes(False)
        model, port, result = await trained(dut, case, corner, stimulus, label=f"{name}_",
                                            temperature=training_temperature(corner_c, start_c))
        if not result["status"] & reg.LINK_UP or "duty_ck_pct" not in result:
            case.done()
            return
        schedule = leg(corner, path_ns, name, start_c, corner_c, corner_vdd, model.now_ps() * 1e-6 + 2.0)
        figures = await run_leg(dut, case, model, port, result, schedule)
        if figures is None:
            case.done()
            return
        results.append(result)
        legs.append(figures)

    # training codes, one of each leg
    for name in results[0]:
        figure(case, name, [result[name] for result in results])

    # Retraining. Every drop of link_up counts, and every trace that reaches
    # an end of the common line, at the simulated phase or a derived one,
    # because the track loop can then no longer follow the drift.
    counts = {"link_drops": 0, "end_simulated": 0, "end_derived": 0, "lock_moves": 0}
    for (name, _), figures in zip(LEGS, legs):
        for kind, count in retrain_events(figures["link_drops"], figures["end_events"], model.phase_ps,
                                          figures["lock_moves"]).items():
            counts[kind] += count
        for line in retrain_lines(name, figures, model.phase_ps):
            case.write(line)
    figure(case, "retrain_events", sum(counts.values()))
    for kind, count in counts.items():
        figure(case, f"retrain_{kind}", count)

    # duty and headroom over both legs
    figure(case, "settle_ms", round(max(figures["settle_ms"] for figures in legs), 4))
    figure(case, "sweep_duty_pct", round(worst_duty_pct(np.concatenate([figures["duty"] for figures in legs])), 4))
    figure(case, "common_headroom_codes", min(figures["headroom"][0] for figures in legs))
    figure(case, "leg_headroom_codes", [figures["headroom"][0] for figures in legs])

    # victim timing
    early = min(figures["margins"][0] for figures in legs)
    late = min(figures["margins"][1] for figures in legs)
    figure(case, "early_offset_ps", round(max(figures["early_offset_ps"] for figures in legs), 2))
    figure(case, "late_offset_ps", round(max(figures["late_offset_ps"] for figures in legs), 2))
    figure(case, "early_margin_ps", round(early, 2))
    figure(case, "late_margin_ps", round(late, 2))
    figure(case, "timing_margin_ps", round(min(early, late), 2))
    figure(case, "failing_lanes", sorted(set().union(*(figures["failing_lanes"] for figures in legs))))

    # fast edges of both legs
    figure(case, "fast_bits_lost", [value for figures in legs for value in figures["lost"]])
    figure(case, "fast_recovery_us", [value for figures in legs for value in figures["recovery"]])
    figure(case, "fast_slip_ui", [value for figures in legs for value in figures["slip"]])
    case.done()
