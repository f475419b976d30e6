# ==============================================================================
# test_link.py  Self-checking cases of the link logic on the model
# ==============================================================================

import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

import registers as reg
from link_model import LANES
from model import deskew, duty, lanes, parameters, track
from results import Case
from runner import ESTIMATE_LOG2
from training import POLL_US, TRAINING_POLLS, WINDOW_US, bench, resume, start
from training import run_training as train

TIMEOUT_POLLS    = int(24 * WINDOW_US / POLL_US) + 20     # search, wait and its time-out
ACTIVE_US        = 40       # PRBS in active mode before the counts are read
BAND             = (47.0, 53.0)
STEP_BAND        = 0.25     # background loop band about 50 %

CORNERS = {name: parameters.corner(name) for name in ("tt", "ss", "ff")}
TRACE = os.environ.get("LOGIC_TRACE")


# ------------------------------------------------------------------------------
# Register reads and trace
# ------------------------------------------------------------------------------

async def lane_registers(port, base):
    return [await port.read(base + lane) for lane in range(LANES)]


def write_trace(trace, name):
    if not TRACE:
        return
    path = Path(TRACE)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w") as handle:
        handle.write(f"estimate_log2 {ESTIMATE_LOG2}\n")
        handle.write("time_us estimate_pct dcc_code common_code track_code state\n")
        for row in trace:
            handle.write(" ".join(f"{value:.4f}" if isinstance(value, float) else str(value)
                                  for value in row) + "\n")


# ------------------------------------------------------------------------------
# Checks shared by the training cases
# ------------------------------------------------------------------------------

async def aligned_words(dut, cycles=16):
    """Received words of every lane after alignment, over some clk_word cycles."""
    rows = []
    for _ in range(cycles):
        await RisingEdge(dut.clk_word)
        await ReadOnly()
        rows.append([int(dut.dut.receive[lane].word.value) for lane in range(LANES)])
    await FallingEdge(dut.clk_word)
    return rows


def trained_common_code(model):
    """Common code of the trained lock, as the time-weighted mean of the codes
    between the end of the lane scan and now. The locked loop dithers between
    neighbouring codes, and the lane codes are set against that mean."""
    times = bench.get("state_times", {})
    later = [time for state, time in times.items() if state > reg.STATE_LANE_SCAN]
    start = min(later) if later else None
    end = model.now_ps()
    timeline = model.common_codes
    if start is None or start >= end:
        return float(timeline.values[-1])
    times = np.clip(np.append(timeline.times, np.inf), start, end)
    spans = np.diff(times)
    return float(np.sum(spans * timeline.values) / np.sum(spans))


def window_centre_ps(corner):
    """Sampling offset at the middle of the model's passing window."""
    early, late = lanes.opening_ps(corner)
    return (late - early) / 2


def lane_centre_error(model, codes, common, stuck, case, widths):
    """Worst distance in ps of a lane's sampling instant from the middle of
    its passing window at the trained common code, and the worst width error
    in UI."""
    corner = model.corner
    early, late = lanes.opening_ps(corner)
    model_width = (early + late) / lanes.UI_PS
    worst = worst_width = 0.0
    for index, lane in enumerate(model.lanes):
        if index in stuck:
            continue
        offset = float(lanes.sampling_offset_ps(corner, lane, common, codes[index], model.phase_ps))
        error = offset - window_centre_ps(corner)
        width = widths[index] / 256
        worst = max(worst, abs(error))
        worst_width = max(worst_width, abs(width - model_width))
        case.write(f"lane {index} code {codes[index]} centre_error_ps {error:.1f} "
                   f"width_ui {width:.3f} model {model_width:.3f}")
    return worst, worst_width


async def training_checks(case, dut, model, port, status, flags, stuck=()):
    corner = model.corner
    case.check("link_up", bool(status & reg.LINK_UP), f"status 0x{status:04x}")
    case.check("no_flags", flags == 0, f"flags {sorted(reg.flag_set(flags))}")
    if not status & reg.LINK_UP:
        return

    # duty at ck
    dcc_code = await port.read(reg.DCC_CODE)
    ck = model.ck_duty_pct(dcc_code)
    case.figure("dcc_code", dcc_code)
    case.figure("duty_ck_pct", f"{ck:.3f}")
    case.check("duty_ck", BAND[0] <= ck <= BAND[1], f"{ck:.3f} % at code {dcc_code}")

    # track lock near mid-code, with room for drift both ways
    common = await port.read(reg.COMMON_CODE)
    track_code = await port.read(reg.TRACK_CODE)
    delay = track.track_delay_ps(corner, common, track_code, model.phase_ps,
                                 float(model.drift_ps(np.array([model.now_ps()]))[0]))
    error = track.edge_error_ps(delay, model.input_pct)
    step = deskew.common_step_ps(corner)
    expected = deskew.codes_per_ui(corner)
    case.figure("common_code", common)
    case.figure("track_code", track_code)
    case.check("track_lock", error <= 2 * step, f"{error:.1f} ps from an edge, step {step:.1f} ps")
    case.check("common_near_mid", abs(common - deskew.COMMON_CODES // 2) <= expected / 2 + 2,
               f"common_code {common}, half a UI is {expected / 2:.1f} codes")

    cpu_value = await port.read(reg.CODES_PER_UI)
    cpu_read = (cpu_value & reg.CODES_MASK) / 16
    case.figure("codes_per_ui", f"{cpu_read:.2f} (model {expected:.2f})")
    case.figure("codes_per_ui_source", "scan" if cpu_value & reg.FROM_SCAN else "track")
    case.check("codes_per_ui", abs(cpu_read / expected - 1) <= 0.05, f"{cpu_read:.2f} against {expected:.2f}")
    gain = await port.read(reg.LANE_GAIN) / reg.GAIN_SCALE
    model_gain = deskew.lane_step_ps(corner) / step
    case.figure("lane_gain", f"{gain:.3f} (model {model_gain:.3f})")
    case.check("lane_gain", abs(gain / model_gain - 1) <= 0.05, f"{gain:.3f} against {model_gain:.3f}")

    # lanes against the model's eye centres, one step of the scanned line
    codes = await lane_registers(port, reg.LANE_CODE)
    widths = await lane_registers(port, reg.EYE_WIDTH)
    trained = trained_common_code(model)
    case.figure("trained_common_code", f"{trained:.2f}")
    worst, worst_width = lane_centre_error(model, codes, trained, stuck, case, widths)
    case.figure("worst_centre_error_ps", f"{worst:.1f}")
    case.figure("worst_width_error_ui", f"{worst_width:.3f}")
    case.check("lane_centres", worst <= step, f"worst {worst:.1f} ps from the model's centre, step {step:.1f} ps")
    case.check("lane_widths", worst_width <= 2 / expected,
               f"worst {worst_width:.3f} UI from the model's width, two steps {2 / expected:.3f} UI")

    # alignment and PRBS
    slips = await lane_registers(port, reg.BIT_SLIP)
    case.figure("bit_slips", " ".join(f"{value:02x}" for value in slips))
    rows = await aligned_words(dut)
    good = [index for index in range(LANES) if index not in stuck]
    same = all(len({row[index] for index in good}) == 1 for row in rows)
    case.check("marker_aligned", same, "received words equal on every lane in each clk_word cycle")
    await Timer(ACTIVE_US, "us")
    counts = await lane_registers(port, reg.ERROR_COUNT)
    failed = await port.read(reg.LANE_FAILED)
    case.check("prbs_error_free", all(counts[i] == 0 for i in good), f"error counts {counts}")
    case.check("ones_count", failed == 0 if not stuck else True, f"lane_failed 0x{failed:04x}")



async def clean_estimates(dut, count):
    """The logic's next clean duty estimates, in percent."""
    loop = dut.dut.duty_loop
    values = []
    while len(values) < count:
        await RisingEdge(loop.clean_valid)
        await ReadOnly()
        values.append(int(loop.estimate.value) / 655.36)
        await FallingEdge(dut.clk_word)

    # flags and codes follow the estimate by two registers
    for _ in range(4):
        await FallingEdge(dut.clk_word)
    return values


async def collect_estimates(dut, store):
    """Append every clean estimate of the logic to store, until cancelled."""
    loop = dut.dut.duty_loop
    while True:
        await RisingEdge(loop.clean_valid)
        await ReadOnly()
        store.append(int(loop.estimate.value) / 655.36)
        await FallingEdge(dut.clk_word)


def sampled_duty_pct(model, code):
    """Duty the sampler sees: the ck duty lengthened by the sampler bias."""
    return model.ck_duty_pct(code) + model.corner.sampler_bias_ps / 10.0


async def settle_block(dut):
    """Wait until a block with the new schedule is under way, and past any
    estimate already in the handshake."""
    await dut.request.value_change
    await dut.request.value_change
    await Timer(200, "ns")


# ------------------------------------------------------------------------------
# Training cases
# ------------------------------------------------------------------------------

async def training_case(dut, name, corner_name, trace=False):
    case = Case(name, dut._log)
    model, port = await start(dut, CORNERS[corner_name])
    rows = [] if trace else None
    status, flags = await train(dut, model, port, rows)
    if trace:
        write_trace(rows, corner_name)
    await training_checks(case, dut, model, port, status, flags)
    bench["trained"] = corner_name if status & reg.LINK_UP else None
    return case


@cocotb.test()
async def training_tt(dut):
    case = await training_case(dut, "training_tt", "tt", trace=True)
    case.done()


@cocotb.test()
async def lanes_skew(dut):
    """Unequal divider phases, word orders and skews, checked on the tt training."""
    case = Case("lanes_skew", dut._log)
    model, port = resume()
    case.check("trained", bench.get("trained") == "tt", "shares the start of training_tt")
    flags = await port.read(reg.FLAGS)
    case.check("align_fail_clear", not flags & (1 << 4), f"flags {sorted(reg.flag_set(flags))}")
    slips = await lane_registers(port, reg.BIT_SLIP)
    reached = sorted({value & 0xF for value in slips})
    swaps = sum(value >> 4 & 1 for value in slips)
    case.figure("slips", " ".join(str(value & 0xF) for value in slips))
    case.figure("swapped_lanes", swaps)
    case.check("slips_reached", reached == list(range(16)), f"slips reached {reached}")
    rows = await aligned_words(dut, 32)
    same = all(len(set(row)) == 1 for row in rows)
    case.check("marker_one_cycle", same, "every lane shows the same word in each of 32 clk_word cycles")
    case.done()


@cocotb.test()
async def estimator(dut):
    """Duty estimate against the model at several clk_sample settings, loops held."""
    case = Case("estimator", dut._log)
    model, port = resume()
    case.check("trained", bench.get("trained") == "tt", "shares the start of training_tt")
    await port.write(reg.CONTROL, reg.LOOPS_HOLD)
    code = int(dut.dcc_code.value)
    expected = sampled_duty_pct(model, code)
    case.figure("model_duty_pct", f"{expected:.4f}")

    nominal = 1e6 / 113.7
    settings = [(f"113.7MHz_phase_{k}", nominal, 1000.0) for k in range(8)]
    settings += [("113.7MHz_plus_100ppm", nominal / (1 + 100e-6), 0.0),
                 ("113.7MHz_minus_100ppm", nominal / (1 - 100e-6), 0.0),
                 ("105.3MHz", 1e6 / 105.3, 0.0),
                 ("133.3MHz", 1e6 / 133.3, 0.0)]
    for label, period, shift in settings:
        model.set_sample_period(period, shift)
        await settle_block(dut)
        values = await clean_estimates(dut, 2)
        error = values[-1] - expected
        case.check(f"estimate_{label}", abs(error) <= 0.1, f"{values[-1]:.4f} % against {expected:.4f} %")

    await port.write(reg.FLAGS, 0x3F)
    model.set_sample_period(8000.0)
    await settle_block(dut)
    values = await clean_estimates(dut, 2)
    flags = await port.read(reg.FLAGS)
    case.figure("estimate_125MHz_pct", f"{values[-1]:.3f}")
    case.check("sampler_invalid_125MHz", bool(flags & (1 << 1)), f"flags {sorted(reg.flag_set(flags))}")

    model.set_sample_period(nominal)
    await settle_block(dut)
    await clean_estimates(dut, 1)
    await port.write(reg.FLAGS, 0x3F)
    await port.write(reg.CONTROL, 0)
    case.done()


@cocotb.test()
async def modulation(dut):
    """Phase-modulated sampled clock: the loop never steps on a lone estimate."""
    case = Case("modulation", dut._log)
    model, port = resume()
    case.check("trained", bench.get("trained") == "tt", "shares the start of training_tt")
    tones = [(60.0, 1.0e6, 0.0), (90.0, 20.0e6, 0.7), (75.0, 4.3e6, 1.9)]
    history = []
    for tone in tones:
        model.tones = (tone,)
        model.refresh(model.now_ps())
        for _ in range(4):
            code = int(dut.dcc_code.value)
            value = (await clean_estimates(dut, 1))[0]
            await RisingEdge(dut.clk_word)
            await RisingEdge(dut.clk_word)
            history.append((value, code, int(dut.dcc_code.value)))
    model.tones = ()
    model.refresh(model.now_ps())

    errors = [value - sampled_duty_pct(model, code) for value, code, _ in history]
    case.figure("estimate_error_rms_pct", f"{np.sqrt(np.mean(np.square(errors))):.3f}")
    lone_steps = 0
    for index, (value, before, after) in enumerate(history):
        if after == before:
            continue
        previous = history[index - 1][0] if index > 0 else None
        side = np.sign(value - 50.0)
        paired = (previous is not None and abs(value - 50) > STEP_BAND and abs(previous - 50) > STEP_BAND
                  and np.sign(previous - 50.0) == side and after - before == -side)
        if not paired:
            lone_steps += 1
    outside = sum(abs(value - 50) > STEP_BAND for value, _, _ in history)
    case.figure("estimates_outside_band", f"{outside} of {len(history)}")
    case.check("no_lone_step", lone_steps == 0, f"{lone_steps} steps without two estimates on one side")
    case.done()


@cocotb.test()
async def training_ss(dut):
    case = await training_case(dut, "training_ss", "ss")
    case.done()


@cocotb.test()
async def lane_nearest(dut):
    """ss: the common line spans several eyes, and each lane sits in the eye
    nearest the track path's edge, on the ss training."""
    case = Case("lane_nearest", dut._log)
    model, port = resume()
    case.check("trained", bench.get("trained") == "ss", "shares the start of training_ss")
    corner = model.corner
    codes = await lane_registers(port, reg.LANE_CODE)
    track_code = await port.read(reg.TRACK_CODE)
    falling = int(dut.dut.search.lock_falling.value)

    # A falling edge lies off the eye centres by the input's duty error.
    edge_ps = model.input_pct * 10 - lanes.UI_PS if falling else 0.0
    misses = []
    runs_seen = []
    for index, lane in enumerate(model.lanes):
        flags = [bool(lanes.passes(corner, lane, code, deskew.LANE_CODES // 2, model.phase_ps))
                 for code in range(deskew.COMMON_CODES)]
        runs = lanes.passing_runs(flags)
        runs_seen.append(len(runs))
        apart = (corner.lane_offset_ps + deskew.lane_delay_ps(corner, codes[index])
                 - deskew.lane_delay_ps(corner, track_code) - lane.skew_ps + edge_ps)
        if abs(apart) >= lanes.UI_PS / 2:
            misses.append(index)
        case.write(f"lane {index} runs {runs} code {codes[index]} from_edge_ps {apart:.1f}")
    case.figure("lock_edge", "falling" if falling else "rising")
    case.figure("complete_runs_per_lane", " ".join(map(str, runs_seen)))
    case.check("several_runs", max(runs_seen) >= 2, "the common line spans more than one eye")
    case.check("nearest_eye", not misses, f"lanes off the eye nearest the track edge: {misses}")
    case.done()


@cocotb.test()
async def supply_step(dut):
    """Track path drift through 5 % supply steps slewed at 10 mV/us, on the ss training."""
    case = Case("supply_step", dut._log)
    model, port = resume()
    case.check("trained", bench.get("trained") == "ss", "shares the start of training_ss")
    corner = model.corner
    margin = timing_margin_ps(corner)
    case.figure("margin_ps", f"{margin:.1f}")

    start_us = model.now_ps() * 1e-6 + 2.0
    model.supply_steps = ((start_us, -5.0), (start_us + 30.0, 5.0))
    reference = None
    worst = 0.0
    for _ in range(70):
        await Timer(1, "us")
        now = model.now_ps()
        drift = float(model.drift_ps(np.array([now]))[0])
        delay = track.track_delay_ps(corner, int(dut.common_code.value), int(dut.track_code.value),
                                     model.phase_ps, drift)
        if reference is None:
            reference = delay
        offset = (delay - reference + 500.0) % 1000.0 - 500.0
        worst = max(worst, abs(offset))
        case.write(f"supply drift_ps {drift:.1f} common_code {int(dut.common_code.value)} offset_ps {offset:.1f}")
    counts = await lane_registers(port, reg.ERROR_COUNT)
    case.figure("worst_offset_ps", f"{worst:.1f}")
    case.check("inside_margin", worst <= margin, f"sampling point moved {worst:.1f} ps against {margin:.1f} ps")
    case.check("no_errors", not any(counts), f"error counts {counts}")
    model.supply_steps = ()
    case.done()


def timing_margin_ps(corner):
    """Room per side for the drift left by the track loop: half the model's eye
    less the other lines of the timing budget (architecture, section 4)."""
    other = 10 + 14 + 15 + 5 + 10 + 90
    return corner.eye_width_ui * lanes.UI_PS / 2 - other


@cocotb.test()
async def training_ff(dut):
    case = await training_case(dut, "training_ff", "ff")
    case.done()


async def codes_per_ui_case(case, dut, corner, pad_duty, phase_ps, label):
    """Training through the lane scan at one input and phase; codes per UI
    against the model, whether the track copy's line had to shift an edge,
    and whether the scan stood in for the track path."""
    expected = deskew.codes_per_ui(corner)
    model, port = await start(dut, corner, input_pct=pad_duty, phase_ps=phase_ps)
    status, flags = await train(dut, model, port, until_state=reg.STATE_ALIGN_WORD)
    value = await port.read(reg.CODES_PER_UI)
    measured = (value & reg.CODES_MASK) / 16
    error = abs(measured / expected - 1)
    times = bench["state_times"]
    shifted = deskew.LANE_CODES - 1 in model.track_codes.seen(min(times.values()),
                                                              times.get(reg.STATE_TRACK_LOCK, model.now_ps()))
    case.figure(f"codes_per_ui_{label}", f"{measured:.2f} (model {expected:.2f})")
    case.figure(f"shifted_{label}", int(shifted))
    case.figure(f"from_scan_{label}", int(bool(value & reg.FROM_SCAN)))
    case.check(f"complete_{label}", reg.state_of(status) >= reg.STATE_ALIGN_WORD and not flags & (3 << 2),
               f"state {reg.state_of(status)} flags {sorted(reg.flag_set(flags))}")
    case.check(f"codes_per_ui_{label}", error <= 0.05, f"{measured:.2f} against {expected:.2f}")
    return shifted, bool(value & reg.FROM_SCAN)


def far_edge_phase_ps(corner, pad_duty):
    """Phase that puts the edge before the longer half period of the input
    half a track line beyond where that half still fits on the common line."""
    reach = float(deskew.common_delay_ps(corner, deskew.COMMON_CODES - 1) - deskew.common_delay_ps(corner, 0))
    shift = float(deskew.lane_delay_ps(corner, deskew.LANE_CODES - 1) - deskew.lane_delay_ps(corner, 0))
    longer = max(pad_duty, 100 - pad_duty) * 10
    position = reach - longer + shift / 2
    edge = 0.0 if pad_duty >= 50 else pad_duty * 10
    start = float(track.track_delay_ps(corner, 0, 0))
    return (edge - position - start) % track.CLOCK_PERIOD_PS


@cocotb.test()
async def far_edge(dut):
    """ff: the edge that starts the longer half lies too far in for the common
    line alone, at 42, 50 and 58 % at the pad."""
    case = Case("far_edge", dut._log)
    corner = CORNERS["ff"]
    for pad_duty in (42.0, 50.0, 58.0):
        label = f"{pad_duty:.0f}pct"
        phase = far_edge_phase_ps(corner, pad_duty)
        case.figure(f"phase_ps_{label}", f"{phase:.1f}")
        shifted, from_scan = await codes_per_ui_case(case, dut, corner, pad_duty, phase, label)
        case.check(f"track_line_shift_{label}", shifted and not from_scan,
                   "the track copy's line moved the edge in, and the track path held both halves")
    case.done()


async def phase_sweep(dut, pad_duty):
    """ff: forwarded clock phase over a period in eighths at one input duty."""
    case = Case(f"phase_sweep_{pad_duty:.0f}", dut._log)
    corner = CORNERS["ff"]
    for step in range(8):
        label = f"{pad_duty:.0f}pct_phase_{step}"
        await codes_per_ui_case(case, dut, corner, pad_duty, 125.0 * step, label)
    case.done()


@cocotb.test()
async def phase_sweep_42(dut):
    await phase_sweep(dut, 42.0)


@cocotb.test()
async def phase_sweep_50(dut):
    await phase_sweep(dut, 50.0)


@cocotb.test()
async def phase_sweep_58(dut):
    await phase_sweep(dut, 58.0)


# ------------------------------------------------------------------------------
# Calibration that cannot succeed
# ------------------------------------------------------------------------------

# Only the ss receiver run found inputs at which no code reaches 47 to 53 %
# (5 and 95 %); at tt and ff the receiver corrects every input from 5 to 95 %.
TIMEOUT_CORNER = "ss"


def beyond_input(side):
    """Input at which the receiver run found the correction failing, on one side."""
    corner = CORNERS[TIMEOUT_CORNER]
    return corner.correction_low_pct if side == "low" else corner.correction_high_pct


async def timeout_case(dut, side):
    case = Case(f"timeout_{side}", dut._log)
    input_pct = beyond_input(side)
    case.figure("input_pct", input_pct)
    model, port = await start(dut, CORNERS[TIMEOUT_CORNER], input_pct=input_pct)
    estimates = []
    collector = cocotb.start_soon(collect_estimates(dut, estimates))
    status = await port.read(reg.STATUS)
    await port.write(reg.CONTROL, reg.TRAIN)
    for _ in range(TIMEOUT_POLLS):
        await Timer(round(POLL_US * 1000), "ns")
        status = await port.read(reg.STATUS)
        if not status & reg.BUSY or status & reg.LINK_UP:
            break
    collector.cancel()
    flags = await port.read(reg.FLAGS)
    case.figure("estimates_pct", " ".join(f"{value:.2f}" for value in estimates))
    invalid_seen = any(value < 25 or value > 75 for value in estimates)
    case.figure("flags", " ".join(sorted(reg.flag_set(flags))) or "none")
    case.check("dcc_range", bool(flags & 1), f"flags {sorted(reg.flag_set(flags))}")
    case.check("timeout_flag", bool(flags & (1 << 5)), "any state's time-out")
    case.check("sampler_invalid_matches", bool(flags & 2) == invalid_seen,
               f"estimate left 25 to 75 %: {invalid_seen}")
    code = int(dut.dcc_code.value)
    await Timer(int(2 * WINDOW_US) + 1, "us")
    status = await port.read(reg.STATUS)
    case.check("stopped_idle", reg.state_of(status) == 0 and not status & (reg.BUSY | reg.LINK_UP),
               f"status 0x{status:04x}")
    case.check("codes_held", int(dut.dcc_code.value) == code, f"dcc_code {code} then {int(dut.dcc_code.value)}")
    return case


@cocotb.test()
async def timeout_low(dut):
    case = await timeout_case(dut, "low")
    case.done()


@cocotb.test()
async def timeout_high(dut):
    case = await timeout_case(dut, "high")
    case.done()


# ------------------------------------------------------------------------------
# Stuck lanes and range ends
# ------------------------------------------------------------------------------

STUCK = {3: 0, 11: 1}


@cocotb.test()
async def stuck_lanes(dut):
    case = Case("stuck_lanes", dut._log)
    model, port = await start(dut, CORNERS["tt"], stuck=dict(STUCK))
    status, flags = await train(dut, model, port)
    failed = await port.read(reg.LANE_FAILED)
    expected = sum(1 << lane for lane in STUCK)
    case.check("lane_fail", bool(flags & (1 << 3)), f"flags {sorted(reg.flag_set(flags))}")
    case.check("lane_failed_bits", failed == expected, f"lane_failed 0x{failed:04x}, expected 0x{expected:04x}")
    codes = await lane_registers(port, reg.LANE_CODE)
    widths = await lane_registers(port, reg.EYE_WIDTH)
    step = deskew.common_step_ps(model.corner)
    worst, _ = lane_centre_error(model, codes, trained_common_code(model), STUCK, case, widths)
    case.check("others_pass", worst <= step, f"worst {worst:.1f} ps from the model's centre, step {step:.1f} ps")
    case.done()


@cocotb.test()
async def code_limits(dut):
    """DAC code at its top with the estimate just outside the band, then the
    common code driven to its end by drift."""
    case = Case("code_limits", dut._log)
    corner = CORNERS["tt"]
    top = duty.table_duty_pct(corner, 127)
    shift = 49.70 - corner.sampler_bias_ps / 10.0 - top
    model, port = await start(dut, corner, duty_shift_pct=shift)
    status, flags = await train(dut, model, port)
    case.check("link_up", bool(status & reg.LINK_UP), f"status 0x{status:04x} flags {sorted(reg.flag_set(flags))}")
    code = int(dut.dcc_code.value)
    case.check("dac_at_top", code == 127, f"dcc_code {code}")
    values = await clean_estimates(dut, 3)
    status = await port.read(reg.STATUS)
    case.figure("estimates_pct", " ".join(f"{value:.3f}" for value in values))
    case.check("dcc_limit", bool(status & reg.DCC_LIMIT), f"status 0x{status:04x}")
    case.check("no_wrap", int(dut.dcc_code.value) == 127, f"dcc_code {int(dut.dcc_code.value)}")

    # The estimate is good to about 0.1 %, so the duty is put 0.15 % above
    # the band's edge to be read above it.
    model.duty_shift_pct = shift + 0.70
    model.refresh(model.now_ps())
    seen = []
    for _ in range(6):
        seen.append((await clean_estimates(dut, 1))[0])
        if int(dut.dcc_code.value) != 127:
            break
    await clean_estimates(dut, 2)
    after = int(dut.dcc_code.value)
    above = sum(value > 50.0 + STEP_BAND for value in seen)
    case.figure("estimates_after_shift_pct", " ".join(f"{value:.3f}" for value in seen))
    case.check("estimates_above_band", above >= 2, f"{above} of {len(seen)} estimates above the band")
    case.check("one_lsb_step", after == 126, f"dcc_code {after} after estimates above the band")

    model.drift_start_ps = model.now_ps()
    model.drift_slope_ps_per_us = -8.0
    for _ in range(200):
        await Timer(1, "us")
        if int(dut.common_code.value) in (0, 127):
            break
    await Timer(2, "us")
    status = await port.read(reg.STATUS)
    case.figure("common_code", int(dut.common_code.value))
    case.check("track_limit", bool(status & reg.TRACK_LIMIT), f"status 0x{status:04x}")
    model.drift_slope_ps_per_us = 0.0
    case.done()


# ------------------------------------------------------------------------------
# Lane duty trim
# ------------------------------------------------------------------------------

TRIM_BAND    = 0.5      # trained lane duty about 50 %
TRIM_MIDDLE  = parameters.TRIM_MIDDLE
SAMPLED_LANE = 0
REACH_LANE   = 5

# Duty of each lane against the sampled lane, unequal and of both signs
TRIM_OFFSETS = [0.0, 2.5, -2.5, 1.9, -1.3, 0.6, -0.2, 2.2, -2.1, 0.9, -0.7, 1.4, -1.7, 0.3, -0.4, -0.9]


def port_trims(dut):
    packed = int(dut.lane_trim.value)
    return [packed >> (4 * lane) & 0xF for lane in range(LANES)]


@cocotb.test()
async def trim(dut):
    """Lanes up to 2.5 % either side of the sampled one, trimmed in training at tt."""
    case = Case("trim", dut._log)
    model, port = await start(dut, CORNERS["tt"], duty_offsets_pct=np.array(TRIM_OFFSETS))
    status, flags = await train(dut, model, port)
    case.check("link_up", bool(status & reg.LINK_UP), f"status 0x{status:04x}")
    case.check("no_flags", flags == 0, f"flags {sorted(reg.flag_set(flags))}")

    dcc_code = await port.read(reg.DCC_CODE)
    codes = await lane_registers(port, reg.LANE_TRIM)
    case.check("trim_registers", codes == port_trims(dut), f"registers {codes}, lane_trim {port_trims(dut)}")
    case.check("sampled_lane_untrimmed", codes[SAMPLED_LANE] == TRIM_MIDDLE, f"code {codes[SAMPLED_LANE]}")

    # every lane at the final DAC code
    untrimmed = [model.lane_duty_pct(lane, dcc_code, TRIM_MIDDLE) for lane in range(LANES)]
    trimmed = [model.lane_duty_pct(lane, dcc_code, codes[lane]) for lane in range(LANES)]
    for lane in range(LANES):
        case.write(f"lane {lane} offset_pct {TRIM_OFFSETS[lane]:+.2f} code {codes[lane]} "
                   f"untrimmed_pct {untrimmed[lane]:.3f} trimmed_pct {trimmed[lane]:.3f}")
    worst = max(abs(value - 50.0) for value in trimmed)
    case.figure("trim_codes", " ".join(map(str, codes)))
    case.figure("worst_untrimmed_error_pct", f"{max(abs(value - 50.0) for value in untrimmed):.3f}")
    case.figure("worst_trimmed_error_pct", f"{worst:.3f}")
    case.check("lane_duty", worst <= TRIM_BAND, f"worst lane {worst:.3f} % from 50 % against {TRIM_BAND} %")

    ordered = sorted((TRIM_OFFSETS[lane], codes[lane]) for lane in range(LANES) if lane != SAMPLED_LANE)
    falling = all(later <= earlier for (_, earlier), (_, later) in zip(ordered, ordered[1:]))
    case.check("trim_monotonic", falling, "codes fall as the lane offsets rise")
    case.done()


async def poll_training(dut, port, done):
    """Poll the status until done(status) holds or training stops."""
    status = await port.read(reg.STATUS)
    for _ in range(TRAINING_POLLS):
        if done(status) or not status & reg.BUSY:
            break
        await Timer(round(POLL_US * 1000), "ns")
        status = await port.read(reg.STATUS)
    return status


@cocotb.test()
async def trim_reach(dut):
    """A lane beyond the trim's reach stops training with lane_fail, and a
    restart, in the trim or after the stop, sets every code back to 8."""
    case = Case("trim_reach", dut._log)
    corner = CORNERS["tt"]
    offsets = lanes.duty_offsets_pct(corner, LANES)
    offsets[REACH_LANE] = BAND[1] - 50.0 - corner.trim_duty_pct[0] + 1.0
    case.figure("reach_offset_pct", f"{offsets[REACH_LANE]:.2f}")
    model, port = await start(dut, corner, duty_offsets_pct=offsets)

    # restart once the search has moved a code
    await port.write(reg.CONTROL, reg.TRAIN)
    status = await poll_training(dut, port, lambda status: reg.state_of(status) == reg.STATE_LANE_TRIM
                                 and port_trims(dut) != [TRIM_MIDDLE] * LANES)
    case.check("trim_under_way", reg.state_of(status) == reg.STATE_LANE_TRIM, f"status 0x{status:04x}")
    await port.write(reg.CONTROL, reg.TRAIN)
    codes = await lane_registers(port, reg.LANE_TRIM)
    status = await port.read(reg.STATUS)
    case.check("restart_in_trim", codes == [TRIM_MIDDLE] * LANES and reg.state_of(status) == reg.STATE_DCC_SEARCH,
               f"codes {codes}, state {reg.state_of(status)}")

    # the restarted training stops at the trim
    status = await poll_training(dut, port, lambda status: False)
    flags = await port.read(reg.FLAGS)
    failed = await port.read(reg.TRIM_FAILED)
    codes = await lane_registers(port, reg.LANE_TRIM)
    dcc_code = await port.read(reg.DCC_CODE)
    duty_at_end = model.lane_duty_pct(REACH_LANE, dcc_code, codes[REACH_LANE])
    case.figure("flags", " ".join(sorted(reg.flag_set(flags))) or "none")
    case.figure("trim_codes", " ".join(map(str, codes)))
    case.figure("reach_lane_duty_pct", f"{duty_at_end:.3f}")
    case.check("lane_fail", flags == 1 << 3, f"flags {sorted(reg.flag_set(flags))}")
    case.check("trim_failed_bits", failed == 1 << REACH_LANE,
               f"trim_failed 0x{failed:04x}, expected 0x{1 << REACH_LANE:04x}")
    case.check("stopped_idle", reg.state_of(status) == reg.STATE_IDLE and not status & (reg.BUSY | reg.LINK_UP),
               f"status 0x{status:04x}")
    case.check("reach_lane_at_end", codes[REACH_LANE] == 0 and duty_at_end > BAND[1],
               f"code {codes[REACH_LANE]}, {duty_at_end:.3f} % at ck")

    # restart after the stop
    await port.write(reg.CONTROL, reg.TRAIN)
    codes = await lane_registers(port, reg.LANE_TRIM)
    case.check("restart_after_stop", codes == [TRIM_MIDDLE] * LANES, f"codes {codes}")
    case.done()
