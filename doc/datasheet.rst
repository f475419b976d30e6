.. =============================================================================
.. datasheet.rst  Amethyst-span lane datasheet
.. =============================================================================

Amethyst-span datasheet
=======================

1. Description
--------------

Amethyst-span is a die-to-die data slice of 16 single-ended lanes at 2 Gb/s
each on SKY130 at 1.8 V, with a half-rate 1 GHz clock forwarded in quadrature
on a lane of its own. The receiver is unterminated. Each data lane has two
StrongARM slicers, one per clock edge, referenced to vdd/2, and a 1:4 demux
behind each. The forwarded clock passes a clock receiver that corrects its
duty cycle by trip-point adjustment, a common deskew line, an 800 um spine to
the 16 lanes, a lane deskew line and a slicer clock buffer. A track sampler
on the clock pad, behind a copy of the lane clock path, shows where the
sampling clock sits against the forwarded clock edge.

Every circuit figure below is from a schematic simulation in ngspice 45 with
the kit's models, with estimated wire loads and junction areas. The logic
figures come from its RTL simulated around the loop model. No figure comes
from an extracted layout, because no block is drawn yet, and the
peak-distortion model of the link is not built yet.

2. Blocks
---------

The table lists the leaf blocks of the lane with their ports, in netlist
order with the supplies vdd and vss last.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Block
     - Contents
     - Ports
   * - tx_serializer
     - 8:2 tree of six 2:1 cells, flops and retiming latches
     - d7..d0, ck250, ck250b, ck500, ck500b, even, odd
   * - tx_ddr_mux
     - 2:1 DDR mux on ck1g with retiming latch
     - even, odd, ck1g, ck1gb, out
   * - tx_driver
     - three-stage predriver, push-pull output, 25 ohm res_generic_po
     - in, pad
   * - rx_reference
     - res_high_po divider to vdd/2, 1.8 pF MIM to each rail
     - vref
   * - rx_slicer
     - StrongARM with directly driven SR latch
     - in, vref, ck, q, qb
   * - rx_demux
     - retime flop on ck, two ranks of 1:2 flops
     - d, ck, ck500, ck250, q3..q0
   * - rx_clock_divider
     - divide by 2 and 4, synchronous reset
     - ck, rst, ck500, ck250
   * - clock_receiver
     - RC slope shaping, MIM coupling, self-biased inverter with res_high_po
       feedback, 7-bit current DAC (3 thermometer and 4 binary bits), three
       gain stages
     - pad, code6..code0, out
   * - deskew_line
     - 16 pairs of minimum inverters with nfet varactor units on both nodes
       of each pair, output taper
     - in, code6..code0, out
   * - spine_driver
     - four tapered inverters from 1.2/3 to 24/60 um, after the common line
     - in, out
   * - slicer_clock_buffer
     - input inverter, split into matched true and complement branches
     - in, ck, ckb
   * - duty_sampler
     - matched compensated dividers into a StrongARM, NAND holding latch
     - d, vref, clk_sample, q

3. Clocking and interfaces
--------------------------

The transmit data lane runs on phases I (ck1g, ck500, ck250 and their
complements, rising edges together every 4 ns) and the clock lane on the same
phases delayed by 250 ps (phases Q). The gear word leaves the logic on the
rising edge of ck250 and is captured by tx_serializer on its falling edge. The
first bit of a word is d0. The demux word is launched on the rising edge of
the lane's ck250 and read by the logic on its falling edge. In each word the
odd bit of a pair comes just before the even bit of the same index, because
both demuxes retime on ckb.

A higher DAC code raises the duty at the clock receiver output, and code 64
sits near 50 %. A higher deskew code adds delay, and code 0 is the shortest.

clk_sample must come from an oscillator that does not share the link's
reference. It is specified as 113.7 MHz within 100 ppm. There 1 GHz/clk_sample
lies at least 0.0041 away from 8.8, the nearest ratio n + p/q with q up to 9,
so the sampling phase slips at least 66 clock periods over the 2^14 samples of
one estimate.

4. Logic
--------

The logic is synthesisable SystemVerilog in logic/rtl/ under the top
link_logic. It runs on clk_word (125 MHz), with the transmit gear on clk_tx
(250 MHz, from the same source), one receive clock per lane (the lane's
ck250) and clk_sample. Every flop is reset asynchronously and released
through a two-flop synchroniser in its own domain. Counts of sampler bits
cross from clk_sample to clk_word by a toggle handshake, restart requests
cross back as a Gray count, and received words cross through a 4-entry
Gray-pointer FIFO per lane. ESTIMATE_LOG2 sets 2^14 samples per duty
estimate in the product.

The ports of link_logic are listed below. Lane i of a vector occupies bits
[8i+7:8i] (data) or [7i+6:7i] (codes).

.. list-table::
   :header-rows: 1
   :widths: 18 8 14 60

   * - Port
     - Dir
     - Width
     - Function
   * - clk_word, clk_tx, clk_sample
     - in
     - 1 each
     - word clock, transmit gear clock, duty sampling clock
   * - rst_n
     - in
     - 1
     - reset, asserted asynchronously
   * - tx_data
     - out
     - 16 x 8
     - gear words, bit 0 sent first, launched on the rising edge of clk_tx
   * - tx_clock_word
     - out
     - 8
     - clock lane pattern 0x55
   * - rx_clk
     - in
     - 16
     - ck250 of each lane
   * - rx_data
     - in
     - 16 x 8
     - demux words, bit 2k from qe_k and bit 2k+1 from qo_k, captured on
       the falling edge of the lane's rx_clk
   * - dcc_sample, track_sample
     - in
     - 1 each
     - duty sampler decisions on ck and on the track slicer output
   * - dcc_code, common_code, track_code
     - out
     - 7 each
     - DAC, common line and track line codes
   * - lane_code
     - out
     - 16 x 7
     - lane deskew codes
   * - reg_addr, reg_write, reg_wdata, reg_rdata
     - in, in, in, out
     - 8, 1, 16, 16
     - register port on clk_word, read data one cycle after the address
   * - link_up
     - out
     - 1
     - training done

The registers are listed below. Flags are sticky, cleared by writing 1 and
at the start of training.

.. list-table::
   :header-rows: 1
   :widths: 12 18 10 60

   * - Address
     - Name
     - Access
     - Fields
   * - 0x00
     - control
     - rw
     - bit 0 train (starts training, reads 0), bit 1 self_test (not built,
       reads 0), bit 2 loops_hold (holds both background loops)
   * - 0x01
     - status
     - r
     - bit 0 link_up, bit 1 busy, bits 7:4 state, bit 8 dcc_limit, bit 9
       track_limit (active mode only)
   * - 0x02
     - flags
     - r, w1c
     - bit 0 dcc_range, bit 1 sampler_invalid, bit 2 track_fail, bit 3
       lane_fail, bit 4 align_fail, bit 5 timeout
   * - 0x03 to 0x05
     - dcc_code, common_code, track_code
     - r
     - bits 6:0
   * - 0x06
     - codes_per_ui
     - r
     - codes per UI times 16, bits 11:0
   * - 0x07
     - duty_estimate
     - r
     - last estimate as 65536 times the share of high samples
   * - 0x08
     - lane_failed
     - r
     - bit i for a lane with no complete passing run or a failed ones count
   * - 0x10 + i
     - lane_code
     - r
     - bits 6:0
   * - 0x20 + i
     - eye_width
     - r
     - width of the passing run in UI times 256
   * - 0x30 + i
     - error_count
     - r
     - saturating PRBS errors in active mode
   * - 0x40 + i
     - bit_slip
     - r
     - bit 4 even and odd swap, bits 3:0 slip

Writing control.train starts training, which runs the states below in order.
Each state has its own time-out in clk_word cycles, sized at the slowest
clk_sample of 90 MHz. A time-out sets timeout and the state's own flag, and
training stops in idle with link_up low and every code held.

.. list-table::
   :header-rows: 1
   :widths: 8 18 50 24

   * - State
     - Name
     - Action
     - Time-out (cycles), flag
   * - 1
     - DCC search
     - binary search of the DAC code from 64, one estimate a step
     - 2^18, timeout
   * - 2
     - DCC wait
     - waits for an estimate inside 47 to 53 %
     - 2^17, dcc_range
   * - 3
     - track scan
     - with track code 0, the common line places one forwarded clock edge
       in the first codes of the track line, the track code counts to the
       next edge, and the same is done for the other edge; codes per UI is
       the mean of the two counts, so the input's duty error cancels
     - 2^15, track_fail
   * - 4
     - track lock
     - track code 64, common code at the edge nearest mid-code, either
       polarity; track_loop starts
     - 2^13, track_fail
   * - 5
     - lane scan
     - every lane at once, codes 0 to 127, 16 words skipped and 64 checked
       per code; each lane takes the complete passing run, failing on both
       sides, whose centre is nearest the track code
     - 2^14, lane_fail
   * - 6
     - word alignment
     - FIFOs reset, training word 0x12B7, even and odd swap and bit slip 0
       to 15 per lane
     - 2^10, align_fail
   * - 7
     - marker alignment
     - marker word 0xED48, a delay of 0 to 3 words per lane so that the
       marker appears in one clk_word cycle on every lane
     - 2^8, align_fail
   * - 8, 9
     - DCC search and wait
     - as states 1 and 2, at the final codes
     - as states 1 and 2
   * - 10
     - active
     - PRBS7 on every lane, error counters running, both loops in the
       background
     - none

In active mode dcc_loop takes one LSB step only when two successive
estimates lie outside 50 plus or minus 0.25 % on the same side, and sets
sampler_invalid for an estimate outside 25 to 75 %. track_loop votes over 16
track_sample samples, restarts its vote after every code change, and steps
two codes at a time after four steps in the same direction. Neither loop
restarts training. The transmit pattern (PRBS7 from seed 0x7F, training word,
marker) follows the local sequencer, and the link partner runs the same
sequence. The PRBS checker is self-synchronising and also counts ones, and a
lane fails outside 400 to 620 ones per 1024 bits, so a stuck lane fails.

`make lint` (Verilator 5 with -Wall) reports no warning, with one waiver for
the unused upper bits of reg_wdata. `make synth` (Yosys with read_slang)
finds no latch in any module and gives 27029 generic cells for link_logic.
The self-test mode is not built.

5. Performance
--------------

The figures below are from one run of .ci/run in a fresh clone of commit
8e452df, which runs `signoff run signoff/lane.toml`, on 20 December 2026. All
are schematic simulations in ngspice. The lane uses DAC and common-line codes
chosen by its own block run of the clock path at each corner, not codes found
by the logic on the model, and 176 bits are compared in each lane run.

.. list-table::
   :header-rows: 1
   :widths: 34 22 11 11 11 11

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - Unit
   * - PRBS7 errors, neighbour switching
     - 0
     - 0
     - 0
     - 0
     - bits
   * - Eye width at the slicer input
     - 0.65 at ss
     - 0.967
     - 0.921
     - 0.972
     - UI
   * - Eye height at the slicer input
     - 300 at ss
     - 1784
     - 1692
     - 1865
     - mV
   * - Sampling instant to eye centre
     - 0.1
     - 0.040
     - 0.033
     - 0.031
     - UI
   * - Slicer clock duty at the chosen DAC code
     -
     - 50.52
     - 50.21
     - 50.02
     - %
   * - DAC code, common-line code chosen
     -
     - 60, 53
     - 61, 69
     - 64, 52
     -
   * - ck settled within 1 % of its final duty, reset release
     -
     - 13.1, 19.6
     - 17.7, 25.2
     - 10.5, 16.1
     - ns
   * - Energy, whole clock path charged to the lane
     - 14 at tt (8 stretch)
     - 6.65
     - 6.13
     - 7.37
     - pJ/bit
   * - Channel insertion loss at 1 GHz, pads excluded
     - 2.0 to 2.1
     - 2.048
     - 2.048
     - 2.048
     - dB
   * - DCC span, smaller reach about 50 %
     - 11
     - 14.89
     - 17.04
     - 13.29
     - %
   * - DCC largest step between adjacent codes
     - 0.4
     - 0.287
     - 0.334
     - 0.299
     - %
   * - Clock pad to ck at codes 64, clock bench
     - 4500 at ss
     - 6647
     - 8959
     - 5139
     - ps
   * - Its sensitivity to the clock path supply
     -
     - 102
     - 138
     - 74
     - ps per 1 %
   * - Spine edge at the far tap, slower of rise and fall
     - 80 at ss
     - 38.4
     - 47.4
     - 33.5
     - ps
   * - Duty at ck of a lane the DCC does not sample
     - 47 to 53
     - 49.81
     - 50.48
     - 49.81
     - %
   * - Clock path start-up at 42, 50 and 58 % input
     - 40
     - 22.6, 14.7, 11.7
     - 20.9, 20.0, 17.0
     - 13.1, 12.1, 7.2
     - ns
   * - Deskew range
     - 750 at ff (950 own row)
     - 1313
     - 1780
     - 1015
     - ps
   * - Deskew smallest and largest step
     - 0 and 25 at ss
     - 8.2, 13.6
     - 13.1, 16.6
     - 6.9, 9.2
     - ps
   * - Deskew duty shift over all codes
     - 0.5
     - 0.455
     - 0.447
     - 0.443
     - %
   * - Deskew extra edges on single-code steps
     - 0
     - 0
     - 0
     - 0
     - edges
   * - Slicer offset, mean and 3 sigma of 10 samples
     - 40
     - 25.0
     -
     -
     - mV
   * - Duty sampler capture gap
     - 5
     - 0.58
     - 0.04
     - 0.30
     - ps
   * - tx_driver output resistance, high and low
     - 40 to 60 at tt
     - 48.9, 49.0
     -
     -
     - ohm
   * - tx_driver 20 to 80 % edges at the pad
     - 120 at ss
     -
     - 76, 89
     -
     - ps

In four mismatch samples at tt the smallest deskew step was 6.6 ps, so the
line stayed monotonic, but its output duty at code 64 was 50.07, 43.37, 56.86
and 57.24 % against 50.18 % nominal. In the four samples of the clock bench the
sampled lane was brought to 49.8 to 50.2 % while the lane that the DCC does
not sample sat at 65.16, 48.23, 53.87 and 47.32 %, so row
clock_lane_duty_mismatch is not met. The insertion delay at ss splits into
444 ps in the receiver, 4004 ps in the common line, 237 ps in the spine
driver and spine, 4009 ps in the lane line and 265 ps in the slicer clock
buffer (clock bench, ss, 50 % input), so row clock_insertion is not met. The
DCC sweep is measured at the clock receiver output, not at ck.

In the same run the logic bench passed all 72 checks of its 12 cases, the
calibration time-out was flagged, and the Icarus reset test found no output
X or Z after reset.

6. Logic bench
--------------

The logic bench (benches/logic.py, `make logic-bench`) runs link_logic in
Verilator under cocotb 2, inside a harness that generates every clock and
loops the transmitted words back through the loop model in model/. The model
gives the duty at ck from a table of duty against DAC code and the input
duty, the duty sampler's bits from that duty and the phase of a slicer clock
locked 8:1 to clk_word, the track sampler's decisions from the track path
delay against the forwarded clock, and each lane's errors from its sampling
point against its eye. It assumes 2 ps rms of jitter on the track decisions
and on the lane eyes. Its parameter sets at tt, ss and ff, in tests/cases/,
come from the dcc and deskew benches and from the receiver run of section 7,
each named in its file. Every case uses the product's 2^14 samples per
estimate. Icarus runs the same harness at about 5 to 7 us of simulated time
per CPU second, which would take about three CPU hours for the cases below,
so the bench runs on Verilator and Icarus keeps the reset test.

The cases are listed below. The sign-off runs all of them but phase_sweep,
in four simulations side by side.

.. list-table::
   :header-rows: 1
   :widths: 18 50 32

   * - Case
     - Stimulus
     - Passes when
   * - training_tt, _ss, _ff
     - training on the corner's parameter set, 16 lanes with skews of up
       to 100 ps and their own divider phases
     - duty at ck in 47 to 53 %, track lock, every lane within one code of
       the model's eye centre, marker in one clk_word cycle, no PRBS error,
       ones counts good
   * - lanes_skew
     - unequal divider phases and skews, fixed seed
     - slips 0 to 15 all reached, align_fail clear
   * - estimator
     - clk_sample at 113.7 MHz with the clk_word phase stepped in eighths,
       plus and minus 100 ppm, 105.3 and 133.3 MHz, then 125 MHz
     - estimate within 0.1 % of the model's duty, sampler_invalid at
       125 MHz
   * - modulation
     - sampled clock phase-modulated by 60 to 90 ps tones from 1 to 20 MHz
     - no DCC step on a lone estimate
   * - lane_nearest
     - ss set, where a lane line spans about 3 UI
     - each lane takes the passing run nearest the track code
   * - supply_step
     - 5 % supply step down and up, slewed at 10 mV/us, moving the clock
       path by 20 ps per ns of a 4.5 ns path per 1 % at ss
     - sampling point inside the per-side margin, no PRBS error
   * - stuck_lanes
     - one lane stuck at 0 and one at 1
     - lane_fail for both, the others pass
   * - timeout_low, timeout_high
     - ss set with 5 % and 95 % at the pad, where no code reaches 47 to 53 %
     - dcc_range and timeout flagged, training stops in idle
   * - code_limits
     - DAC and track codes driven to the ends of their ranges, estimate
       just outside 50 plus or minus 0.25 %
     - dcc_limit and track_limit set, one LSB step
   * - phase_sweep
     - ff set, forwarded clock phase stepped over a period in eighths at 42,
       50 and 58 % at the pad
     - a complete scan and codes per UI within 5 % of the model's at every
       point

In the CI run of section 5 the eleven cases other than phase_sweep, with
training_ss, training_ff and the others, gave 72 checks and no failure, in
1390 CPU seconds over four simulations. At tt the DCC search settled at code
63 with 49.8 % at ck, and the estimator stayed within 0.08 % of the model's
duty at every clk_sample setting.

The phase sweep ran once, with training_ff in the same simulation, at 2^14
samples per estimate in Verilator, before the bench gained its --sweep
option (`python3 benches/logic.py training_ff phase_sweep` at that commit).
All 48 of its checks passed, with 62.50 codes per UI against the model's
62.44, in 1450 CPU seconds. It is not part of the CI run.

The planted logic fault (tests/faults/logic_timeout_narrow.patch) declares
the training timer one bit too narrow, so the duty wait never times out. On a
patched copy the bench printed timeout_flagged = 0 with six failed checks in
the two time-out cases.

7. Clock receiver at extreme input duty
---------------------------------------

The self-biased receiver rejects nearly all of an input duty error before
the DAC acts. `make receiver-extremes` (benches/receiver_extremes.py) steps
the input duty at the pad from 50 % out to 5 and 95 % in one transient at DAC
codes 0, 32, 64, 96 and 127, through the same pad drive as the dcc bench,
and reports the duty at the receiver output. The table gives the result of
its runs at each corner (schematic). Rejection is the change of output duty
per change of input duty between 40 and 60 % input.

.. list-table::
   :header-rows: 1
   :widths: 10 18 36 36

   * - Corner
     - Rejection
     - Clock first lost
     - Correction first fails
   * - tt
     - 0.013 %/%
     - 10 % input at code 127, 90 % at code 0
     - never between 5 and 95 %; code 64 stays within 47.9 to 50.1 %
   * - ss
     - -0.065 %/%
     - 10 % input at code 127, 90 % at codes 0 and 127
     - 5 % input (code 64 gives 54.3 %) and 95 % (code 64 gives 43.2 %)
   * - ff
     - 0.090 %/%
     - 5 % input at code 127, 95 % at code 0
     - never between 5 and 95 %

At every corner the clock is lost at an end code before the correction
fails at mid-codes, so an input duty beyond the DCC range shows first as a
clock that stops at the extreme codes of the search. Only at ss do inputs of
5 and 95 % leave no code that reaches 47 to 53 %, and the time-out cases of
the logic bench use those inputs.

8. Open items
-------------

The pending list of the sign-off, signoff/pending, holds every row that is not
met and every part of the specification that is not built. The lane chooses
its DAC, common-line and lane codes from its own block run of the clock path,
because the peak-distortion model and the block runs that would let the logic
find them on the model at each corner are not built yet.

Two rows of the clock path are not met. The path from the clock pad to ck
takes about 9 ns at ss at mid-codes against 4.5 ns, because each of its two
deskew lines is 34 inverters long, and under mismatch the duty at ck of a
lane that the DCC does not sample spreads far past 47 to 53 % for the same
reason. One redesign of the line (design notes, section 6) did not reach the
target. The self-test mode, the layout of the clock receiver, the logic's
OpenROAD flow and three of the four planted faults are not built.
