.. =============================================================================
.. design_review.rst  Findings of the architecture reviews and their tests
.. =============================================================================

Design review
=============

1. Findings
-----------

The architecture was reviewed before design work by reading and hand
arithmetic, with no simulation. Each finding below names the failing case,
its severity, the fix taken into the architecture and the test or run that
covers it. A test
marked pending belongs to a part that is not built yet, or to a row not met,
and is listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Sampler output counted once per clk_word: at 113.7 MHz the 50 % duty
       estimate reads 48.7 to 51.3 % with phase, and 0 or 100 % at 100 or
       125 MHz
     - serious
     - each sample counted once in the clk_sample domain over 2^14 samples,
       toggle handshake into clk_word, clk_sample kept away from 1 GHz/n and
       1 GHz/(n + 1/2), sampler_invalid outside 25 to 75 %
     - logic bench case estimator: 113.7 MHz with the clk_word phase
       stepped in eighths, plus and minus 100 ppm, 105.3 and 133.3 MHz
       within 0.1 %, and sampler_invalid at 125 MHz
   * - R2
     - receive clock insertion drifts 100 to 230 ps on a 5 % supply step
       against 60 ps budgeted
     - serious
     - clock forwarded in quadrature, track sampler on the clock pad behind a
       copy of the lane clock path, track loop on a common line
     - logic bench case supply_step (5 % up and down at 10 mV/us at ss,
       sampling point against the per-side margin); row
       model_timing_margin of the model bench through the slewed steps and
       the temperature sweep at every corner (not met at ss, pending)
   * - R3
     - deskew scan cut off at the range ends: centre off by up to 95 ps and
       width 44 % low
     - serious
     - 7-bit line of at least 1.5 UI at ff, run taken only with failing codes
       on both sides, width in UI from codes per UI on the track path
     - row deskew_reach of the deskew bench; logic bench cases lane_nearest
       (ss) and phase_sweep_42, phase_sweep_50 and phase_sweep_58 (ff, make logic-sweep, outside CI)
   * - R4
     - a 6-bit DAC gives either the range or the LSB, not both
     - serious
     - 7-bit DAC, span and largest step held as rows
     - rows dcc_span and dcc_lsb of the dcc bench at every corner; at two
       of four crossed corners outside CI the largest step read 0.419 and
       0.444 % (datasheet, section 9), listed as crossed_dcc_lsb
   * - R5
     - a plain flop biases the duty sampler by 4 to 9 %
     - serious
     - StrongARM sampler against vref
     - row sampler_bias of the sampler bench at every corner, and at four
       crossed corners outside CI (datasheet, section 9)
   * - R6
     - received words rotated per lane, and code writes that glitch the line
     - serious
     - alignment on a training word with a bit slip of 0 to 15, FIFO reset,
       16 words skipped after a code change, loads that make no extra edge
     - row deskew_glitch of the deskew bench; logic bench case lanes_skew
       (unequal divider phases and skews, slips 0 to 15)
   * - R7
     - timing budget split one-sided offsets over both sides
     - serious
     - per-side budget with offsets taken whole
     - model/budget.py takes each line from the block runs per side; row
       model_timing_margin of the model bench (not met at ss, pending)
   * - R8
     - CPU time of the runs that the rows cause was over the CI aim
     - serious
     - .ic on self-biased nodes, code sweeps inside one transient, supply and
       temperature table only in the model bench, CPU table by runs
     - the command benches print cpu_s by part; the CI run of 7bc11c8
       took 31.1 minutes and about 197 CPU minutes on 8 cores (README),
       over the 30 minutes aimed at (ci_time, pending)
   * - R9
     - one DAC corrects only the sampled lane, and an unpaired load shifts
       duty by up to 1.7 %
     - serious
     - loads switched in pairs on nodes of opposite polarity, lane mismatch in
       the duty budget, DCC search repeated after the scan
     - row deskew_duty_shift of the deskew bench; rows clock_lane_duty and
       clock_lane_duty_mismatch of the clock bench; the repeated search in
       the logic bench training cases
   * - R10
     - the self-synchronising PRBS checker passes an all-zero lane
     - serious
     - checker also counts ones, generator resets to a non-zero seed
     - logic bench case stuck_lanes
   * - m1
     - the duty-range time-out could never fire
     - minor
     - dcc_range comes from the time-out of the wait for 47 to 53 %
     - logic bench cases timeout_low and timeout_high (row
       logic_calibration_timeout)
   * - m2
     - dead band and dither both claimed
     - minor
     - one LSB step outside 50 plus or minus 0.25 %
     - logic bench cases code_limits and modulation
   * - m3
     - ck to ckb skew missing from the timing budget
     - minor
     - 5 ps line added
     - skew of slicer_clock_buffer from its block runs (datasheet, section 3)
   * - m4
     - vref tracks only the receive die
     - minor
     - 45 mV for a 5 % supply difference in the voltage budget
     - model.budget.voltage_margin_mv on the peak-distortion eye height,
       with its known-answer tests; no bench prints it yet
   * - m5
     - a background loop at the end of its range went unflagged
     - minor
     - status bits dcc_limit and track_limit
     - logic bench case code_limits
   * - m6
     - the 0.3 % estimator figure was no 1 sigma figure
     - minor
     - 0.1 % for the clean sweep at 113.7 MHz, 0.39 % rms for random samples
     - logic bench case estimator
   * - m7
     - rx_demux hold race between the even slicer and the divider
     - minor
     - even output retimed on the falling edge of ck, hold checked at ff
     - lane bench (tt in CI) and rx_demux block runs at ss and ff
   * - m8
     - analog to logic boundaries untimed
     - minor
     - launch and capture edges stated, constrained in the flow script
     - flow rows (pending)
   * - m9
     - codes passed from model to transistors by absolute timing
     - minor
     - row model_centre_agreement within 0.1 UI
     - row model_centre_agreement of the lane bench, on the DAC, common,
       track and lane codes found by the logic on the model at every corner
   * - m10
     - self-bias settling eats the compared bits
     - minor
     - .ic start, settling time stated, bits compared counted
     - lane bench (rows prbs_length, prbs_typical)
   * - m11
     - the drawn block's analog configuration had no locked limits
     - minor
     - locked when the layout is planned
     - layout of the clock receiver (pending)

2. Cases from a second reading
------------------------------

A second reading of the architecture against the specification worked six
cases by hand. None was simulated by that reading. The table gives the
project's outcome for each, with the bench case that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Rule or fix
     - Status
   * - C1
     - After a 5 % supply step at ss the clock path delay moves about 180 ps
       at once, while a track loop that steps once per 2^14-sample window
       corrects at most about 20 ps every 288 us, so sampling stays outside
       the 89 ps late margin for about 1.4 ms
     - serious
     - track_loop steps from the track slicer's own 1 GHz decisions with a
       majority vote every few tens of words, and the model bench shows the
       per-side margin through the step
     - logic bench case supply_step at ss; row model_timing_margin of the
       model bench through the slewed steps (not met at ss, pending)
   * - C2
     - With a fixed loop sign only one clock edge per period is stable, so
       from mid-code the common line may need 450 ps; with either edge the
       nearest lies within 250 ps, and twice the budgeted drift adds 450 ps
     - serious
     - the track code stays at mid-range, the loop locks on either edge and
       takes the one nearest mid-range; the common line spans at least
       950 ps at ff
     - track lock of the logic takes either edge nearest mid-code
       (training cases); project row deskew_common_reach (950 ps at ff) on
       the deskew bench
   * - C3
     - clk_sample at 120 MHz, 1 GHz/(8 + 1/3), samples only three clock
       phases, and 11 ppm away the phase slips 1.5 periods in 2^14 samples,
       so the estimate errs by 1.9 %
     - serious
     - clk_sample is specified as 113.7 MHz within 100 ppm. The nearest
       ratio with a small denominator is 8.8 (q = 5), 0.056 % away, so the
       phase slips at least 66 periods in 2^14 samples
     - rule in the datasheet, section 3; logic bench case estimator at
       plus and minus 100 ppm
   * - C4
     - at ss the lane line spans about 3 UI, and a first-run search can pick
       an eye 500 ps from the track code, so drift no longer cancels
     - serious
     - deskew_search takes the complete run whose centre is nearest the
       track code; the model takes lane and track delays at their trained
       codes
     - logic bench case lane_nearest (ss, line of about 3 UI)
   * - C5
     - codes per UI need two forwarded clock edges inside one scan of the
       track line, which holds for only half of the arrival phases at ff
     - serious
     - before the track scan the common line is stepped until an edge lies
       within the first 250 ps of the track line; tested at ff over a full
       period of input phase
     - logic bench cases phase_sweep_42, phase_sweep_50 and phase_sweep_58
       (ff, eight phases each), run by make logic-sweep outside CI and
       recorded in the datasheet, and case far_edge in the CI run
   * - C6
     - lanes can finish training one whole word apart, since a repeated
       training word cannot show a whole-word offset
     - serious
     - a distinct marker word is sent on all lanes after bit alignment, and
       each FIFO read pointer is moved until the marker appears in the same
       clk_word cycle; tested with unequal divider phases
     - logic bench case lanes_skew

3. Findings after the first lane
--------------------------------

The first transistor lane was read at the level of its netlists, its tt
waveforms and a clean-clone sign-off run, together with two lane runs with
the forwarded clock at 41.2 and 57.7 % duty at the pad. One more reading of
the revised plan worked five cases by hand. The table gives each finding
with the project's outcome. A finding marked pending is listed in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The receive clock path from the clock pad to ck passed two deskew
       lines of 34 minimum inverters, about 9 ns at ss at mid-codes. At
       about 20 ps per ns of path for 1 % of supply, 1 % of supply noise
       above the track loop's bandwidth moves sampling by about 180 ps,
       more than the whole late margin
     - serious
     - deskew_line redesigned for range per unit of intrinsic delay, the
       path from pad to ck held at 4.5 ns at ss, its supply sensitivity
       printed at every corner, and a 90 ps supply-induced jitter line in
       the timing budget
     - row clock_insertion of the clock bench (ss), not met at 8959 ps and
       pending, out of reach after three redesigns of the line; figure
       clock.sensitivity_ps_per_pct at every corner; the supply-induced
       jitter line from the block runs in row model_timing_margin (not met
       at ss, pending)
   * - L2
     - One DAC corrects only the sampled lane, and one of four mismatch
       samples of the lane line gave 43 % at code 0
     - serious
     - a second lane path with its own line and buffer beside the sampled
       one, its duty held at the code that makes the sampled lane 50 %
     - rows clock_lane_duty (every corner, met) and
       clock_lane_duty_mismatch (four samples, not met at 47.3 to 65.2 %,
       pending) of the clock bench
   * - L3
     - The spine was driven with 145 ps edges at ss by the line's own
       output stage
     - minor
     - a spine driver of its own after the common line
     - row clock_spine_edges of the clock bench (80 ps at ss)
   * - L4
     - The whole CI run took 29 to 41 minutes on 8 cores, set by one lane
       run of up to 40 CPU minutes
     - minor
     - shorter clock path, shorter code-choice windows, no run past 25 CPU
       minutes, a CPU table by bench in the README
     - the command benches print cpu_s; CPU table in the README; the CI
       run of 7bc11c8 took 31.1 minutes, over the aim (ci_time, pending),
       with lane runs up to 14.5 CPU minutes, where another machine took
       78.8 minutes on 6179d41
   * - L5
     - Codes per UI taken over half a period of an uncorrected clock are
       16 % off at 42 or 58 % duty, and at ff the second edge can lie past
       the line, so training ends in track_fail
     - serious
     - codes per UI as the mean of one high and one low time, each swept on
       the common line from an edge near its start, with the track copy's
       line shifting an edge that lies too far in, and from the lane scan
       where the two lines cannot hold a half at ff
     - logic bench, case far_edge, and the ff phase sweep of make
       logic-sweep at 42, 50 and 58 %
   * - L6
     - No input duty can make calibration time out, because the
       self-biased receiver rejects nearly all of the input's duty error
     - serious
     - a receiver run steps the input duty to its extremes and finds where
       the correction or the clock fails; the time-out case uses that input
     - receiver run at the duty extremes (make receiver-extremes) and row
       logic_calibration_timeout of the logic bench
   * - L7
     - A 40 ps jitter allowance needs a 2 ns path, which two lines of 750
       and 950 ps reach cannot give
     - serious
     - the allowance is taken from the printed sensitivity (90 ps on a
       4.5 ns path), and the model judges the real eye
     - row model_timing_margin of the model bench, with the sensitivity and
       the path delay from the block runs at the corner (not met at ss,
       pending)
   * - L8
     - At 10 mV/us the track loop follows a 5 % supply step, but with a
       1 us edge it lags by over 200 ps and every lane loses bits
     - serious
     - rows judged through the stated slew, the same steps with a 100 ns
       edge run beside them with bits lost and recovery time printed
     - model bench: the rows through the slewed steps, and fast_bits_lost
       and fast_recovery_us for the 100 ns edges, which show the link lost
       at tt and ss (pending as fast_supply_edge)
   * - L9
     - 60 to 90 ps of supply-induced jitter on the sampled clock adds about
       0.2 % rms to one duty estimate, so the loop would step on noise
     - minor
     - dcc_loop steps only when two successive estimates lie on the same
       side of the band
     - logic bench, estimator case with the sampled clock phase-modulated
   * - L10
     - In a lane run at ss with 58 % at the pad, ck started 6.6 ns after
       the fixed divider reset release and the first compared word held a
       wrong bit sampled while the duty settled
     - serious
     - the lane bench releases the reset a stated number of ck periods
       after ck has settled within 1 % of its final duty and checks it on
       its own ck; the start-up time is a row
     - row clock_startup of the clock bench at 42, 50 and 58 %, and the
       check in the lane bench

4. Findings on the trained lane and the split clock path
--------------------------------------------------------

The trained lane was reviewed once more with the clock path split by role,
as the architecture now gives it: the common line carries the reach that
the track loop and the margin scan need, and every lane has a short line of
its own for its skew. The findings below are those on the clock path. Each
names the row or case that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The duty at ck of a lane that the DCC does not sample spreads about
       4.6 % rms a line, because the 34 minimum inverters of the old line
       each add about 7.9 ps of high-time error from the nfet's 55 mV
       threshold sigma, and one sample read 65.2 %
     - serious
     - the old line becomes the common line, shared by all lanes, and each
       lane gets a short 6-bit line of larger devices
     - row clock_lane_duty_mismatch of the clock bench, and the 16-sample
       spread of make clock-mismatch (datasheet)
   * - S1
     - The lock point can fall anywhere in the common line's reach, so the
       drift through the supply steps and the temperature sweep can drive
       the line to an end
     - serious
     - the gain is calibrated with the track copy stepped about mid-code,
       and the trained lock sits as near mid-code as the forwarded clock's
       edges allow
     - project row common_headroom of the model bench at every corner,
       at least 2 codes from either end; met at tt and ss, missed at ff
       with 1 code, and read on finer phase grids the ff margin was at or
       below zero before as well (signoff/pending)
   * - S2
     - At ff the common line alone holds an edge and the next half period
       only for some phases of the forwarded clock, so codes per UI could
       not be measured and training ended in track_fail
     - serious
     - an edge that lies too far in is first moved with the track copy's
       line
     - logic bench case far_edge (ff, 42, 50 and 58 %, the edge placed so
       that the track copy must shift it), and the phase sweep of make
       logic-sweep at 42, 50 and 58 %, in which six of 24 phases took codes
       per UI from the scan
   * - S3
     - Area scaling alone puts a ten-stage line of eight times minimum width
       near 0.4 % rms, twice the lane line's share of the duty budget
     - serious
     - the line is sized from mismatch runs of at least 16 samples, and
       the spread left the budget, so each lane line carries a 4-bit trim of
       unpaired switched loads, which training sets once for every lane at
       once from the lane's own duty sampler
     - rows clock_lane_duty and clock_lane_duty_mismatch at the trim code
       that the logic's search reaches, make clock-mismatch (16 samples),
       the deskew bench's trim figures, and the logic bench cases trim and
       trim_reach
   * - S4
     - The locked reach row read the deskew bench, which the short lane
       line cannot meet at 1000 ps
     - serious
     - the reach row reads a bench of its own on the common line, with its
       own monotonic, step, duty shift and glitch rows; the specification's
       deskew rows hold the lane line
     - rows deskew_reach and common_* of the common bench, rows deskew_* of
       the deskew bench
   * - S5
     - The CPU budget of the whole CI run summed over 240 CPU minutes, and
       several bench budgets lay below their own measurements
     - serious
     - a total of 240 CPU minutes, each cut counted only once measured
     - the CPU table of the README from the CI run
   * - S6
     - At ss with 42 or 58 % at the pad, half the clock phases ended
       training in track_fail: the gain's 48-code jump passed the next edge
     - serious
     - gain steps through mid-code (design notes, section 19)
     - row train_input_duty

5. Findings on the clock path by role
-------------------------------------

The landed clock path, split by role, was reviewed with a clean-clone
sign-off run, the clock bench in 16 mismatch samples at each corner on a
seed of its own, and the logic bench on new lane skews at another clk_sample
frequency. The table gives each finding with the project's outcome. A
finding marked pending is listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The 34 minimum inverters of the common line lost the clock in 5 of 16
       samples at ss at one of the clock bench's trial DAC codes, and spread
       the duty at ck 7.6 % rms at tt, where the DAC reaches about 8.5 %
       either way at the receiver
     - serious
     - a common line of 24 pairs of inverters of narrow fingers, every
       unit a low-threshold nfet and pfet varactor on complementary select
       lines (design notes, section 16), sized on 16 samples at ss: 1.62 %
       rms of duty at code 64, and every edge kept at DAC codes 33 and 95
       at common codes 0, 64, 96 and 127 in 16 samples at ss; it loses the
       clock at DAC code 0 at high common codes at ss (pending)
     - locked row duty_corrected_mismatch_slow of the dcc bench (4 samples
       at ss, 42 and 58 % input), met on the line of 24 pairs (47.62 to
       51.60 %, signoff sim on commit dce3bfc), and make clock-mismatch
       at ss and tt with 16 samples, which
       prints each sample's DAC code, its distance from either end and a
       lost clock (datasheet, section 5); project row common_line_mismatch
       in signoff/pending
   * - P2
     - The model's environment case swept the temperature at the nominal
       supply after the steps, so the path's drift through a step and the
       sweep in the same direction was never traced; at ff it reaches about
       52 codes against the 33 traced
     - serious
     - the case trains at -40 C and at 125 C, steps the supply the way that
       moves the path with the sweep and sweeps to the other end at the
       stepped supply; headroom on 64 phases; every phase at which the
       common code reaches an end counts as an event that needs retraining
     - rows common_headroom and duty_no_retraining of the model bench at
       every corner (met on the line of 24 pairs: 7, 18 and 6 codes and no
       event at tt, ss and ff), and tests/test_environment_case.py, whose
       forced drift must count events
   * - P3
     - The lanes are scanned with the DCC frozen at the code of its first
       search, so the final search moves both slicers by half the common
       line's duty change between mid-code and the lock code
     - serious
     - a DCC search at the lock code between the track lock and the lane
       scan; not built (pending)
     - a logic bench case with a 6 % slope of the common line's duty over
       its codes, to come with the fix
   * - P4
     - Each lane's trim drives its own duty sampler's reading to 50.175 %,
       so the sampler's capture gap (up to 11.3 ps in four samples) passes
       into the trimmed lane, and no row sees it
     - serious
     - chopping of the duty sampler's inputs; not built (pending)
     - the clock bench's unsampled lane trimmed on the transistor duty plus
       its own sampler's gap, to come with the fix
   * - P5
     - The block runs' tables disagree with the benches (the ff set gives
       the lane line's duty at code 8 as -1.378 %, the deskew bench 0.285 %
       over every code), because the block runs use coarser steps and
       another method
     - moderate
     - block runs at the benches' step and method; not built (pending)
     - a test that each parameter set agrees with the bench figures of its
       corner, to come with the fix
   * - P6
     - Block runs were shared between the lane, model and dcc benches and
       the planted faults through a cache, and the dcc bench took the shape
       of its table from a committed parameter set, so a fault or a
       mismatch sample did not reach every figure it could move
     - serious
     - no cache; every bench runs the block runs that its model needs in
       its own run folder, and the dcc bench builds its table from its own
       receiver sweep and whole-path anchors at its input duty and sample
     - tests/test_block_runs.py (runs in the bench's own folder), the dcc
       bench's own table in every one of its 25 runs, and the CPU table of
       the README from the CI run

6. Findings in active mode
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - A one-code carry step moved common line edges up to 474 ps; lanes
       erred while the track loop stepped
     - serious
     - every bit on the nodes it trades with (design notes, section 17)
     - rows common_carry_shift, prbs_carry
   * - A2
     - A 5 % supply edge of 100 ns moved the 6.59 ns path at ss by half a
       period and the track loop locked a period late
     - serious
     - quadrature sampler and half-period count in track_loop (design notes,
       section 18)
     - rows duty_no_retraining, common_headroom
