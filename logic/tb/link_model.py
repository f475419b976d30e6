# ==============================================================================
# link_model.py  Loop model driving the harness through cocotb
# ==============================================================================

from dataclasses import dataclass

import numpy as np
from cocotb.triggers import First
from cocotb.utils import get_sim_time

from model import deskew, duty, environment, lanes, parameters, sampler, track

BLOCK       = 1024
LANES       = 16
DAC_SETTLE  = 25e3    # ps, DAC and self-bias after a code jump (dcc bench settling)
LINE_SETTLE = 10e3    # ps, a new common or track code reaching the track clock
TRIM_SETTLE = 10e3    # ps, a new trim code reaching the lane's ck
LANE_BITS   = 6       # lane_code bits a lane
TRIM_BITS   = 4       # lane_trim bits a lane
TRIM_MASK   = (1 << TRIM_BITS) - 1


def known(signal, default):
    """Value of a signal, or the default while it holds X or Z."""
    value = signal.value

    # The test is made on the text, because is_resolvable makes an object of
    # each bit, and the model reads the codes at every change of the logic.
    return int(value) if not str(value).strip("01LH") else default


@dataclass
class SampleBlock:
    first_ps:  float
    period_ps: float

    def times(self, start=0, count=BLOCK):
        """Sample instants of the block. They are not rounded to the harness's
        1 ps steps, which would round the sampled duty to 0.1 % steps."""
        return self.first_ps + (start + np.arange(count)) * self.period_ps

    def last_ps(self):
        return self.first_ps + (BLOCK - 1) * self.period_ps


class Timeline:
    """Code values with the time each took effect, in arrays that grow by
    doubling. Nothing is dropped, because the checks look back over a whole
    training and the environment case over 10 ms."""

    def __init__(self):
        self._times = np.full(64, -np.inf)
        self._values = np.zeros(64, dtype=np.int64)
        self.count = 1

    @property
    def times(self):
        return self._times[:self.count]

    @property
    def values(self):
        return self._values[:self.count]

    def add(self, time_ps, value):
        if self.count == self._times.size:
            self._times = np.concatenate([self._times, np.full(self._times.size, np.inf)])
            self._values = np.concatenate([self._values, np.zeros(self._values.size, dtype=np.int64)])
        self._times[self.count] = time_ps
        self._values[self.count] = value
        self.count += 1

    def seen(self, start_ps, end_ps, share=0.0):
        """Values in effect between start and end for at least a share of that time."""
        times = np.clip(np.append(self.times, np.inf), start_ps, end_ps)
        totals = {}
        for value, span in zip(self.values, np.diff(times)):
            totals[int(value)] = totals.get(int(value), 0.0) + span
        return sorted(value for value, total in totals.items()
                      if total > 0 and total >= share * (end_ps - start_ps))

    def at(self, times_ps, settle_ps):
        index = np.searchsorted(self.times, np.asarray(times_ps) - settle_ps, side="right") - 1
        return self.values[np.maximum(index, 0)]


class LinkModel:
    """Sampler bits and lane errors of the loop model, written into the harness."""

    def __init__(self, dut, corner, seed=1):
        self.dut = dut
        self.corner = corner
        self.rng = np.random.default_rng(seed)

        self.reset_stimulus(corner)
        self.lane_phase_ps  = [125 + 250 * (i % 7) for i in range(LANES)]
        self.ck_origin_ps   = 1000.0   # slicer clock rising edge, locked to clk_word

        # sample schedule
        self.period_ps = 1e6 / 113.7
        self.current = SampleBlock(3000.0, self.period_ps)
        self.next = SampleBlock(self.current.last_ps() + self.period_ps, self.period_ps)
        self.pending_shift_ps = 0.0

        self.dcc_codes = Timeline()
        self.common_codes = Timeline()
        self.track_codes = Timeline()
        self.quad_codes = Timeline()
        self.lane_codes = np.full(LANES, deskew.LANE_CODES // 2)
        self.lane_packed = None
        self.trim_codes = [Timeline() for _ in range(LANES)]
        for timeline in self.trim_codes:
            timeline.values[-1] = parameters.TRIM_MIDDLE
        self.trim_packed = None
        self.lane_failing = np.zeros(LANES, dtype=bool)
        self.lanes_stopped = False
        self.track_cache = {}

    def reset_stimulus(self, corner):
        """Nominal stimulus of a case at the given corner."""
        self.corner         = corner
        self.input_pct      = 50.0     # forwarded clock duty at the pad
        self.phase_ps       = 0.0      # forwarded clock against the clock path
        self.tones          = ()
        self.supply_steps   = ()
        self.temperature    = ()       # (time_us, change_c) points
        self.path_ns        = corner.path_delay_ps / 1000.0
        self.extra_drift_ps = 0.0
        self.drift_slope_ps_per_us = 0.0
        self.drift_start_ps = 0.0
        self.duty_shift_pct = 0.0
        self.stuck          = {}
        self.lanes          = lanes.draw(corner)
        self.duty_offsets_pct = lanes.duty_offsets_pct(corner, LANES)

    # --------------------------------------------------------------------------
    # Model equations at given sample times
    # --------------------------------------------------------------------------

    def supply_pct(self, times_ps):
        return environment.supply_pct(np.asarray(times_ps, dtype=float) * 1e-6, self.supply_steps)

    def temperature_change(self, times_ps):
        return environment.temperature_change_c(np.asarray(times_ps, dtype=float) * 1e-6, self.temperature)

    def drift_ps(self, times_ps):
        times_ps = np.asarray(times_ps, dtype=float)
        ramp = self.drift_slope_ps_per_us * np.maximum(times_ps - self.drift_start_ps, 0.0) * 1e-6
        drift = environment.path_drift_ps(self.corner, self.path_ns, self.supply_pct(times_ps),
                                          self.temperature_change(times_ps))
        return drift + self.extra_drift_ps + ramp

    def ck_duty_pct(self, code, times_ps=None):
        """Duty at ck at a code, at the corner's supply and temperature, or
        along the profiles at the given times."""
        if times_ps is None:
            value = duty.ck_duty_pct(self.corner, code, self.input_pct)
        else:
            value = duty.ck_duty_pct(self.corner, code, self.input_pct, self.supply_pct(times_ps),
                                     self.temperature_change(times_ps))
        return None if value is None else value + self.duty_shift_pct

    def dcc_bits(self, times_ps):
        codes = self.dcc_codes.at(times_ps, DAC_SETTLE)
        bits = np.empty(times_ps.shape, dtype=np.uint8)
        for code in np.unique(codes):
            chosen = codes == code
            value = self.ck_duty_pct(int(code), times_ps[chosen])
            lost = None if value is not None else duty.lost_level(self.corner, int(code))
            bits[chosen] = sampler.duty_bits(times_ps[chosen], value, self.corner.sampler_bias_ps,
                                             self.ck_origin_ps, self.tones, lost)
        return bits

    def lane_bits(self, times_ps):
        """Every lane's own duty sampler, one row of LANES bits a sample: the
        sampled lane's duty at the DAC code, the lane's offset and its trim."""
        codes = self.dcc_codes.at(times_ps, DAC_SETTLE)
        trims = np.stack([timeline.at(times_ps, TRIM_SETTLE) for timeline in self.trim_codes], axis=1)
        shifts = np.asarray(self.duty_offsets_pct, dtype=float) + duty.trim_shift_pct(self.corner, trims)
        bits = np.empty((times_ps.size, LANES), dtype=np.uint8)
        for code in np.unique(codes):
            chosen = codes == code
            value = self.ck_duty_pct(int(code), times_ps[chosen])
            if value is None:
                bits[chosen] = duty.lost_level(self.corner, int(code))
                continue
            bits[chosen] = sampler.lane_bits(times_ps[chosen], value, shifts[chosen],
                                             self.corner.sampler_bias_ps, self.ck_origin_ps, self.tones)
        return bits

    def lane_duty_pct(self, lane, code, trim=None):
        """Duty at a lane's ck at a DAC code and at its trim, by default the
        trim now in effect."""
        value = self.ck_duty_pct(code)
        if value is None:
            return None
        trim = int(self.trim_codes[lane].values[-1]) if trim is None else trim
        return value + float(self.duty_offsets_pct[lane]) + float(duty.trim_shift_pct(self.corner, trim))

    def track_bits(self, block, start=0):
        """Track and quadrature decisions of a block from a sample on.

        Drift and jitter are drawn once per block and stimulus, because the
        track loop changes codes far more often than blocks load.
        """
        key = (block.first_ps, block.period_ps, self.supply_steps, self.temperature, self.extra_drift_ps,
               self.drift_slope_ps_per_us, self.drift_start_ps, self.phase_ps, self.path_ns, id(self.corner))
        if key not in self.track_cache:
            times = block.times()
            jitter = self.rng.normal(0.0, self.corner.track_jitter_ps, BLOCK) if self.corner.track_jitter_ps else 0.0
            kept = {old: value for old, value in self.track_cache.items() if old[0] >= self.current.first_ps - 1}
            self.track_cache = {**kept, key: (times, self.drift_ps(times) + jitter, {})}
        times, base, held = self.track_cache[key]

        # A block that begins after the last code change has settled sees one
        # pair of codes throughout, and the loop dithers between a few pairs,
        # so the decisions of each pair are kept with the block.
        settled = times[0] - LINE_SETTLE
        if (start == 0 and self.common_codes.times[-1] <= settled and self.track_codes.times[-1] <= settled
                and self.quad_codes.times[-1] <= settled):
            codes = (int(self.common_codes.values[-1]), int(self.track_codes.values[-1]),
                     int(self.quad_codes.values[-1]), self.input_pct)
            if codes not in held:
                held[codes] = self.track_decisions(times, base)
            return tuple(bits.copy() for bits in held[codes])
        return self.track_decisions(times[start:], base[start:])

    def track_decisions(self, times, base):
        """Decisions of the track sampler and of the quadrature sampler, whose
        copy differs only in its line's code and shares the path's drift and
        jitter."""
        common = self.common_codes.at(times, LINE_SETTLE)
        decided = []
        for timeline in (self.track_codes, self.quad_codes):
            delay = track.track_delay_ps(self.corner, common, timeline.at(times, LINE_SETTLE), self.phase_ps, base)
            decided.append(track.decisions(self.corner, delay, self.input_pct, times.size, jitter_ps=0.0))
        return tuple(decided)

    def lane_flags(self, time_ps):
        common = int(self.common_codes.values[-1])
        drift = float(self.drift_ps(np.array([time_ps]))[0])
        fails = np.array([not lanes.passes(self.corner, lane, common, int(code), self.phase_ps, drift)
                          for lane, code in zip(self.lanes, self.lane_codes)])
        return fails

    # --------------------------------------------------------------------------
    # Harness writes
    # --------------------------------------------------------------------------

    @staticmethod
    def pack(bits):
        """A block as one number, sample 0 lowest; a block of lane rows keeps
        each sample's LANES bits together, lane 0 lowest."""
        if bits.ndim == 2:
            return int.from_bytes(np.packbits(bits, axis=1, bitorder="little").tobytes(), "little")
        return int.from_bytes(np.packbits(bits[::-1]).tobytes(), "big")

    def configure(self):
        dut = self.dut
        dut.sample_origin_ps.value = int(round(self.current.first_ps))
        dut.sample_period_fs.value = int(round(self.period_ps * 1e3))
        dut.sample_period_next_fs.value = int(round(self.period_ps * 1e3))
        dut.sample_shift_next_fs.value = 0
        track_current, quad_current = self.track_bits(self.current)
        track_next, quad_next = self.track_bits(self.next)
        self.bits = {"dcc_current": self.dcc_bits(self.current.times()),
                     "track_current": track_current, "quad_current": quad_current,
                     "dcc_next": self.dcc_bits(self.next.times()),
                     "track_next": track_next, "quad_next": quad_next,
                     "lane_current": self.lane_bits(self.current.times()),
                     "lane_next": self.lane_bits(self.next.times())}
        for name, bits in self.bits.items():
            getattr(dut, name).value = self.pack(bits)
        self.write_lane_setup()
        self.write_lanes(0.0)
        dut.configured.value = 1

    def write_lane_setup(self):
        dut = self.dut
        phases = 0
        offsets = 0
        even_first = 0
        for index, lane in enumerate(self.lanes):
            phases |= int(self.lane_phase_ps[index]) << (16 * index)
            offsets |= lanes.stream_offset(lane) << (8 * index)
            even_first |= int(lane.even_first) << index
        dut.rx_phase_ps.value = phases
        dut.lane_offset.value = offsets
        dut.even_first.value = even_first

    def stop_lanes(self, stopped=True):
        """Stop the lane clocks of the harness; lane errors then come only
        from the model's equations."""
        self.lanes_stopped = stopped
        self.dut.lanes_run.value = int(not stopped)

    def write_lanes(self, time_ps):
        if self.lanes_stopped:
            return
        self.lane_failing = self.lane_flags(time_ps)
        error = stuck = level = 0
        for index in range(LANES):
            error |= int(self.lane_failing[index]) << index
            if index in self.stuck:
                stuck |= 1 << index
                level |= int(self.stuck[index]) << index
        self.dut.lane_error.value = error
        self.dut.stuck.value = stuck
        self.dut.stuck_value.value = level

    def refresh(self, time_ps, dcc=True, lines=True, trims=True):
        """Rewrite the bits not yet shifted out after a code change."""
        index = int(self.dut.sample_index.value)
        times = self.current.times(index, BLOCK - index)
        if dcc:
            self.bits["dcc_current"][index:] = self.dcc_bits(times)
            self.bits["dcc_next"] = self.dcc_bits(self.next.times())
            self.write_bits("dcc_current", "dcc_next")
        if dcc or trims:
            self.bits["lane_current"][index:] = self.lane_bits(times)
            self.bits["lane_next"] = self.lane_bits(self.next.times())
            self.write_bits("lane_current", "lane_next")
        if lines:
            track_current, quad_current = self.track_bits(self.current, index)
            self.bits["track_current"][index:] = track_current
            self.bits["quad_current"][index:] = quad_current
            self.bits["track_next"], self.bits["quad_next"] = self.track_bits(self.next)
            self.write_bits("track_current", "track_next", "quad_current", "quad_next")

    def write_bits(self, *names):
        for name in names:
            getattr(self.dut, name).value = self.pack(self.bits[name])

    def set_sample_period(self, period_ps, shift_ps=0.0):
        """New clk_sample period and a one-time phase shift from the next block on."""
        self.period_ps = period_ps
        self.pending_shift_ps = shift_ps

    # --------------------------------------------------------------------------
    # Coroutines
    # --------------------------------------------------------------------------

    async def feed(self):
        """Fill the next block each time the harness takes one."""
        dut = self.dut
        last = dut.request.value
        while True:
            await dut.request.value_change

            # The harness sets request at time zero, which is no block load.
            value = dut.request.value
            if not (value.is_resolvable and last.is_resolvable):
                last = value
                continue
            last = value

            self.current = self.next
            first = self.current.last_ps() + self.period_ps + self.pending_shift_ps
            self.next = SampleBlock(first, self.period_ps)
            dut.sample_period_next_fs.value = int(round(self.period_ps * 1e3))
            dut.sample_shift_next_fs.value = int(round(self.pending_shift_ps * 1e3))
            self.pending_shift_ps = 0.0
            self.bits["dcc_current"] = self.bits["dcc_next"]
            self.bits["track_current"] = self.bits["track_next"]
            self.bits["quad_current"] = self.bits["quad_next"]
            self.bits["lane_current"] = self.bits["lane_next"]
            self.bits["dcc_next"] = self.dcc_bits(self.next.times())
            self.bits["track_next"], self.bits["quad_next"] = self.track_bits(self.next)
            self.bits["lane_next"] = self.lane_bits(self.next.times())
            self.write_bits("dcc_next", "track_next", "quad_next", "lane_next")
            self.write_lanes(self.current.first_ps)

    async def watch(self):
        """Follow code changes of the logic."""
        dut = self.dut
        while True:
            await First(dut.dcc_code.value_change, dut.common_code.value_change,
                        dut.track_code.value_change, dut.quad_code.value_change, dut.lane_code.value_change,
                        dut.lane_trim.value_change)
            now = self.now_ps()
            dcc = known(dut.dcc_code, self.dcc_codes.values[-1])
            common = known(dut.common_code, self.common_codes.values[-1])
            track_code = known(dut.track_code, self.track_codes.values[-1])
            quad_code = known(dut.quad_code, self.quad_codes.values[-1])
            dcc_changed = dcc != self.dcc_codes.values[-1]
            line_changed = (common != self.common_codes.values[-1] or track_code != self.track_codes.values[-1]
                            or quad_code != self.quad_codes.values[-1])
            if dcc_changed:
                self.dcc_codes.add(now, dcc)
            if common != self.common_codes.values[-1]:
                self.common_codes.add(now, common)
            if track_code != self.track_codes.values[-1]:
                self.track_codes.add(now, track_code)
            if quad_code != self.quad_codes.values[-1]:
                self.quad_codes.add(now, quad_code)
            packed = known(dut.lane_code, 0)
            if packed != self.lane_packed:
                self.lane_packed = packed
                self.lane_codes = np.array([(packed >> (LANE_BITS * i)) & (deskew.LANE_CODES - 1)
                                            for i in range(LANES)])
            trims_changed = self.follow_trims(now)
            if dcc_changed or line_changed or trims_changed:
                self.refresh(now, dcc=dcc_changed, lines=line_changed, trims=trims_changed)
            self.write_lanes(now)

    def follow_trims(self, now):
        """Record new trim codes; true when any lane's code changed."""
        packed = known(self.dut.lane_trim, self.trim_packed)
        if packed is None or packed == self.trim_packed:
            return False
        self.trim_packed = packed
        for lane, timeline in enumerate(self.trim_codes):
            code = (packed >> (TRIM_BITS * lane)) & TRIM_MASK
            if code != timeline.values[-1]:
                timeline.add(now, code)
        return True

    def now_ps(self):
        return float(get_sim_time("ps"))

    def start_values(self):
        """Record the codes present at start."""
        self.dcc_codes.values[-1] = known(self.dut.dcc_code, 64)
        self.common_codes.values[-1] = known(self.dut.common_code, deskew.COMMON_CODES // 2)
        self.track_codes.values[-1] = known(self.dut.track_code, deskew.LANE_CODES // 2)
        self.quad_codes.values[-1] = known(self.dut.quad_code, deskew.LANE_CODES // 2)
        packed = known(self.dut.lane_trim, None)
        if packed is not None:
            self.trim_packed = packed
            for lane, timeline in enumerate(self.trim_codes):
                timeline.values[-1] = (packed >> (TRIM_BITS * lane)) & TRIM_MASK
