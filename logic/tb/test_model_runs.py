# ==============================================================================
# test_model_runs.py  Model cases for the benches, through runner.py
# ==============================================================================

import json
import os

import cocotb
import numpy as np
from cocotb.triggers import Timer

import registers as reg
from link_model import DAC_SETTLE, LINE_SETTLE
from model import budget, headroom, lanes, parameters
from model.environment import (SLEW_MV_PER_US, VDD, outage, settle_ms, supply_jitter_ps, sweep_points,
                               worst_duty_pct)
from results import Case
from training import POLL_US, run_training, start

VICTIM         = 0
SUPPLY_STEP    = 5.0        # percent of vdd
FAST_EDGE_US   = 0.1
STEP_HOLD_US   = 3300.0     # after each slewed step, past the 3 ms a settle may take
FAST_HOLD_US   = 100.0      # after each fast edge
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

async def trained(dut, case, corner, stimulus, **extra):
    """Training to link_up with the figures of the train case."""
    model, port = await start(dut, corner, input_pct=float(stimulus.get("input_pct", 50.0)), **extra)
    status, flags = await run_training(dut, model, port)
    case.check("link_up", bool(status & reg.LINK_UP), f"status 0x{status:04x} flags {sorted(reg.flag_set(flags))}")
    codes = await read_codes(port)
    duty = model.ck_duty_pct(codes["dcc_code"])
    for name, value in codes.items():
        figure(case, name, value)
    figure(case, "flags", flags)
    figure(case, "status", status)
    if duty is not None:
        figure(case, "duty_ck_pct", round(duty, 4))
    case.check("clock_passes", duty is not None, f"ck at code {codes['dcc_code']}")

    # victim against the model's own centre
    centre = lanes.centre_code(corner, model.lanes[VICTIM], codes["common_code"], phase_ps=model.phase_ps)
    case.write(f"lane {VICTIM} code {codes['lane_code']} model centre {centre:.2f}")
    return model, port, status, codes


@cocotb.test()
async def train(dut):
    case = Case("train", dut._log)
    corner, stimulus = setting()
    await trained(dut, case, corner, stimulus)
    case.done()


# ------------------------------------------------------------------------------
# Supply steps and temperature sweep
# ------------------------------------------------------------------------------

class Watch:
    """Counts every drop of link_up, which is every exit from the active state."""

    def __init__(self, dut):
        self.dut = dut
        self.drops = 0
        self.task = cocotb.start_soon(self.run())

    async def run(self):
        while True:
            await self.dut.link_up.value_change
            if not self.dut.link_up.value.is_resolvable or int(self.dut.link_up.value) == 0:
                self.drops += 1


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


@cocotb.test()
async def environment(dut):
    case = Case("environment", dut._log)
    corner, stimulus = setting()
    jitter = supply_jitter_ps(corner, corner.path_delay_ps / 1000.0)
    model, port, status, codes = await trained(dut, case, corner, stimulus)
    if not status & reg.LINK_UP:
        case.done()
        return
    lane_codes = [await port.read(reg.LANE_CODE + lane) for lane in range(len(model.lanes))]
    watch = Watch(dut)
    model.tones = ((jitter, JITTER_TONE, 0.0),)
    model.stop_lanes()
    temperature_c = float(stimulus.get("temperature_c", 25.0))

    # schedule, from now
    begin_us = model.now_ps() * 1e-6 + 2.0
    ramp_us = SUPPLY_STEP / 100 * VDD * 1e3 / SLEW_MV_PER_US
    down, up = begin_us, begin_us + STEP_HOLD_US
    sweep_start = up + STEP_HOLD_US
    sweep = sweep_points(sweep_start, temperature_c)
    fast_down = sweep[-1][0] + STEP_HOLD_US / 3
    fast_up = fast_down + FAST_HOLD_US
    end_us = fast_up + FAST_HOLD_US
    model.supply_steps = ((down, -SUPPLY_STEP), (up, SUPPLY_STEP),
                          (fast_down, -SUPPLY_STEP, FAST_EDGE_US), (fast_up, SUPPLY_STEP, FAST_EDGE_US))
    model.temperature = sweep
    model.refresh(model.now_ps())
    case.write(f"trace schedule_us down {down:.1f} up {up:.1f} sweep {sweep_start:.1f} "
               f"fast_down {fast_down:.1f} fast_up {fast_up:.1f} end {end_us:.1f} ramp {ramp_us:.1f}")

    polls = int((end_us - model.now_ps() * 1e-6) / POLL_US) + 1
    at_end = False
    for _ in range(polls):
        await Timer(round(POLL_US * 1000), "ns")
        if int(dut.common_code.value) in (0, 127) and not at_end:
            case.write(f"trace common_code reached {int(dut.common_code.value)} at "
                       f"{model.now_ps() * 1e-6:.1f} us")
        at_end = int(dut.common_code.value) in (0, 127)
    flags = await port.read(reg.FLAGS)
    status = await port.read(reg.STATUS)
    watch.task.cancel()

    # duty at ck
    slow_end = fast_down * 1e6
    times, duty = duty_trace(model, down * 1e6, end_us * 1e6)
    windows = [(down, up), (up, sweep_start)]
    settle = settle_ms(times * 1e-6, duty, windows)
    figure(case, "settle_ms", round(settle, 4))
    figure(case, "sweep_duty_pct", round(worst_duty_pct(duty), 4))
    figure(case, "retrain_events", watch.drops)
    case.write(f"trace duty_pct min {duty.min():.3f} max {duty.max():.3f} flags {flags} status 0x{status:04x}")

    # Common code headroom. The trace is simulated at this phase only; the
    # other phases of the forwarded clock are derived from it in the model.
    seen = model.common_codes.seen(down * 1e6, end_us * 1e6)
    try:
        room, phase = headroom.headroom_codes(corner, [codes["common_code"], *seen], codes["common_code"],
                                              model.phase_ps)
        figure(case, "common_headroom_codes", room)
        case.write(f"trace common_code {min(seen)} to {max(seen)} at phase {model.phase_ps:g} ps, "
                   f"headroom {room} codes at phase {phase:g} ps")
    except headroom.HeadroomError as error:
        case.check("common_headroom", False, str(error))

    # victim timing through the slewed steps and the sweep
    times, offsets = offset_trace(model, down * 1e6, slow_end, codes["lane_code"])
    early = float(-offsets.min())
    late = float(offsets.max())
    figure(case, "early_offset_ps", round(early, 2))
    figure(case, "late_offset_ps", round(late, 2))
    early_margin, late_margin = timing_margins_ps(model, times, offsets)
    figure(case, "early_margin_ps", round(early_margin, 2))
    figure(case, "late_margin_ps", round(late_margin, 2))
    figure(case, "timing_margin_ps", round(min(early_margin, late_margin), 2))
    figure(case, "failing_lanes", failing_lanes(model, down * 1e6, slow_end, lane_codes))

    # Fast edges. A victim still outside its eye at the end of the window has
    # slipped to another eye and loses every bit until training runs again.
    lost, recovery, slip = [], [], []
    early_edge, late_edge = lanes.opening_ps(corner)
    for edge, next_edge in ((fast_down, fast_up), (fast_up, end_us)):
        times, offsets = offset_trace(model, edge * 1e6, next_edge * 1e6, codes["lane_code"])
        failing = (offsets <= -early_edge) | (offsets >= late_edge)
        failed_us, recovered_us = outage(times * 1e-6, failing, edge)
        bits = failed_us * 1e-6 / (lanes.UI_PS * 1e-12)
        lost.append(round(bits) if np.isfinite(recovered_us) else float("inf"))
        recovery.append(round(recovered_us, 3))
        slip.append(round(float(offsets[-1] - offsets[0]) / lanes.UI_PS, 2))
        case.write(f"trace fast edge at {edge:.1f} us worst offset {np.abs(offsets).max():.1f} ps "
                   f"failing {bits:.0f} bits of the window")
    figure(case, "fast_bits_lost", lost)
    figure(case, "fast_recovery_us", recovery)
    figure(case, "fast_slip_ui", slip)
    case.done()

