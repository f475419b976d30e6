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
the kit's models, with estimated wire loads and junction areas. Figures of
the model are marked as such. The model takes its parameters from block
simulations at the corner of the run, and the logic, simulated from its RTL,
trains on it. The transistor lane and the duty checks run at the codes that
the logic found. No figure comes from an extracted layout, because no block
is drawn yet.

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
     - matched compensated dividers to a quarter of the swing about 5/8 of
       vdd, StrongARM, buffered NAND holding latch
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
1daa05e, which runs `signoff run signoff/lane.toml`, on 21 December 2026. All
are schematic simulations in ngspice. The lane runs at the DAC, common, track
and lane codes that the logic found by training on the model of the same
corner (section 8), and 128 bits, one PRBS7 period, are compared in each lane
run, from the third demux word after the divider reset.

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
     - 0.966
     - 0.919
     - 0.971
     - UI
   * - Eye height at the slicer input
     - 300 at ss
     - 1779
     - 1696
     - 1875
     - mV
   * - Peak-distortion eye width (model) and its difference
     - 20 %
     - 0.947, 1.91 %
     - 0.898, 2.33 %
     - 0.964, 0.72 %
     - UI
   * - Sampling instant to eye centre, codes from the model
     - 0.1
     - 0.058
     - 0.030
     - 0.094
     - UI
   * - Slicer clock duty in the lane run
     -
     - 49.50
     - 50.06
     - 50.05
     - %
   * - DAC, common, track and lane codes found by the logic
     -
     - 57, 55, 64, 62
     - 62, 72, 64, 62
     - 64, 51, 64, 61
     -
   * - ck settled within 1 % of its final duty, reset release
     -
     - 13.1, 18.6
     - 17.7, 24.3
     - 9.5, 16.0
     - ns
   * - Energy, whole clock path charged to the lane
     - 14 at tt (8 stretch)
     - 6.64
     - 6.10
     - 7.37
     - pJ/bit
   * - Channel insertion loss at 1 GHz, pads excluded
     - 2.0 to 2.1
     - 2.048
     - 2.048
     - 2.048
     - dB
   * - Duty at ck at the code found by the logic, 42, 50 and 58 % input
     - 47 to 53
     - 49.74, 49.81, 49.75
     - 50.05, 49.84, 50.45
     - 49.86, 50.15, 49.78
     - %
   * - DCC span at the receiver, smaller reach about 50 %
     - 11
     - 14.99
     - 17.01
     - 13.39
     - %
   * - DCC largest step between adjacent codes
     - 0.4
     - 0.305
     - 0.342
     - 0.267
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
     - 0.83
     - 0.52
     - 0.23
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
buffer (clock bench, ss, 50 % input), so row clock_insertion is not met.

The dcc bench finds the DAC code with the logic's DCC search on the model at
each input duty and then measures the duty at ck through the whole clock path
on transistors at that code. Its model takes the shape of the table of duty
against code from the committed parameter set of the corner and moves it
onto one whole-path run of its own, at the input duty and mismatch sample of
the run, near the code expected for 50 %. The model's duty at the found code lay within
0.57 % of the transistors' in every run. In the four mismatch samples at tt
the codes found were 64, 42, 57 and 72 at 42 % input, the duty sampler's
own capture gap in those samples was -0.93, +11.28, -9.28 and -2.11 ps, which
the loop takes as duty, and the duty at ck came to 48.31 to 50.92 % over both
inputs. The
span and step rows are measured at the clock receiver output, over a sweep of
nine codes at 50 % input.

In the same run the logic bench passed all 73 checks of its 12 cases, the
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
come from the block runs of the model (section 8) and from the receiver run
of section 7, each named in its file. Every case uses the product's 2^14 samples per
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
       path by the delay sensitivity and path delay of the ss set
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

In the CI run of section 5 the eleven cases other than phase_sweep gave 73
checks and no failure, in 1350 CPU seconds over four simulations. The
parameter sets of tests/cases/ are the block runs of the model at each
corner (section 8), taken once and named in each file.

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

8. Model
--------

The model in model/ takes its parameters from block simulations at the corner
of each bench run (blocks/), writes them as a parameter set into the run
folder, and lets the logic train on them through cocotb. The block runs are
short transients with codes stepped inside one run: a pulse-response run of
the data path (tx_driver with its DDR mux, pads, channel, slicer inputs), the
receiver alone over 16 DAC codes and at 42, 50 and 58 % input, the whole clock
path at DAC codes 40 and 88, one deskew line with its buffer over nine codes,
the duty sampler, and for the model bench the receiver and the line again at
the corner's supply plus and minus 5 % and at -40 and 125 C. The figures in
this section come from the CI run of section 5 (model bench, schematic block
runs); the eye, margins and scan width are from the model.

The eye is found by peak-distortion analysis of the victim with its switching
neighbour. Rising and falling edge responses are solved from a high and a low
one-UI pulse, because the CMOS driver does not superpose, and the worst bit
pattern on both lines sets the eye. The slicer threshold is the run's vref.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss
     - ff
     - Unit
   * - Eye width, peak distortion (model)
     - 0.947
     - 0.898
     - 0.964
     - UI
   * - Eye height, peak distortion (model)
     - 1796
     - 1697
     - 1889
     - mV
   * - Clock pad to ck at mid-codes
     - 6612
     - 8906
     - 5117
     - ps
   * - Delay of one deskew line at codes 0, 64 and 127
     - 2291, 2951, 3599
     - 3092, 3998, 4868
     - 1766, 2285, 2788
     - ps
   * - ck to ckb skew
     - 2.2
     - 1.6
     - 1.1
     - ps
   * - Lane path less track path at equal codes
     - 15.7
     - 19.3
     - 14.7
     - ps
   * - Duty at ck at DAC codes 40 and 88, 50 % input
     - 45.75, 57.21
     - 41.43, 60.04
     - 44.81, 55.28
     - %
   * - Change of duty at ck per change of input duty, 42 to 58 %
     - 0.041
     - -0.052
     - 0.100
     - %/%
   * - Path delay against supply
     - 15.6
     - 15.7
     - 14.1
     - ps per ns per %
   * - Path delay against temperature
     - 43
     - -103
     - 139
     - ppm/C
   * - Duty at ck against supply
     - -0.064
     - -0.081
     - 0.016
     - %/%
   * - Duty at ck against temperature
     - -0.0108
     - -0.0137
     - -0.0052
     - %/C
   * - Duty sampler capture gap, rising less falling
     - 0.83
     - 0.52
     - -0.23
     - ps

The self-biased receiver rejects nearly all of an input duty error before the
DAC acts: from 42 to 58 % at the pad the duty at ck moves by 0.04 to 0.10 % per
percent. A receiver run that steps the input to its extremes (section 7)
finds the clock lost at an end code before the correction fails, and only at
ss do 5 and 95 % at the pad leave no code inside 47 to 53 %, which is the
model's case for the calibration time-out.

The timing budget is taken per side of the sampling point, on the lines of
the architecture, with each line from the block runs where one exists. Half
the slicer aperture (10 ps) and random jitter of 2 ps rms taken at 1e-12
(14.1 ps) are assumptions. The supply-induced jitter line is the path delay
sensitivity times the path delay times a supply noise of 1 % of vdd peak
above the track loop's bandwidth, an assumption of the architecture. The
duty error on the falling-edge slicer and the offset of the sampling point
left by the track loop come from the model run itself.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Line
     - tt
     - ss
     - ff
     - Unit
   * - Half the slicer aperture (assumed)
     - 10.0
     - 10.0
     - 10.0
     - ps
   * - Random jitter at 1e-12 (assumed 2 ps rms)
     - 14.1
     - 14.1
     - 14.1
     - ps
   * - ck to ckb skew
     - 2.2
     - 1.6
     - 1.1
     - ps
   * - Half the largest deskew step
     - 5.2
     - 7.1
     - 4.3
     - ps
   * - Supply-induced jitter, 1 % of vdd peak
     - 103.2
     - 139.8
     - 72.1
     - ps
   * - Voltage margin of the eye height (model)
     - 768
     - 719
     - 814
     - mV

The voltage margin is the peak-distortion eye height less 40 mV of slicer
offset, 20 mV of vref error, 45 mV for a 5 % supply difference between the
dies and 25 mV of noise at 1e-12, and is computed by model/budget.py; no bench
prints it.

The model bench trains the logic on the corner's set, then runs 5 % supply
steps down and up slewed at 10 mV/us, a temperature sweep from -40 to 125 C
and back in 3 ms each, and the same supply steps with a 100 ns edge, with both
loops running and the sampled clock phase-modulated by the supply-induced
jitter. During the steps and sweeps the logic's lanes are stopped and lane
errors are taken from the model's equations.

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 14 10 8

   * - Figure (model)
     - Limit
     - tt
     - ss
     - ff
     - Unit
   * - Time for the duty to return to 47 to 53 % after a step
     - 3
     - 0
     - 0
     - 0
     - ms
   * - Training restarts
     - 0
     - 0
     - 0
     - 0
     - events
   * - Duty at ck farthest from 50 % through steps and sweeps
     - 47 to 53
     - 49.29
     - 50.89
     - 50.50
     - %
   * - Smallest timing margin per side, early and late
     - 0
     - 49.4, 63.1
     - -11.4, 0.3
     - 102.1, 122.5
     - ps
   * - Sampling offset left by the track loop, early and late
     -
     - 48.2, 38.1
     - 62.9, 48.2
     - 37.4, 16.9
     - ps
   * - Margin-scan width at an estimated 1e-12
     - 0.4 (stretch)
     - 0.443
     - 0.248
     - 0.584
     - UI
   * - Bits lost on a 100 ns supply edge, down and up (estimate)
     -
     - 6264, lost
     - lost, lost
     - 4160, 4052
     - bits
   * - Recovery after a 100 ns supply edge, down and up
     -
     - 3.2, none
     - none, none
     - 2.2, 2.1
     - us

The duty never left 47 to 53 % through the steps and the sweeps, and no
training restarted. The timing margin is not met at ss, where the
supply-induced jitter line of the 8.9 ns clock path takes 140 ps of the
224 ps half-eye. On a 5 % supply step with a 100 ns edge the path moves by
about 515 ps at tt and 700 ps at ss, more than half a clock period, so the
track loop locks to the neighbouring edge and the victim lane stays 1 to 2 UI
off until training runs again (printed as infinite). Both come from the
length of the clock path and are listed in signoff/pending. The scan width
assumes the 2 ps rms random jitter and the supply-induced jitter as a sine of
the budget's amplitude, with the eye edges pulled in by half the aperture.
Figure margin_scan.png shows the estimated error rate against the sampling
phase at ss, from tests/cases/model_ss.toml (`make plots`).

9. Crossed corners
------------------

The locked corners pair slow transistors with a hot, low supply and fast
transistors with a cold, high one. Four further corners inside the
specification's range of 1.8 V plus and minus 5 % and -40 to 125 C were run
once outside CI, from benches/crossed.toml with `signoff sim` and no mismatch
(`make crossed`): ss at 1.71 V and -40 C (ss_cold), ff at 1.71 V and 125 C
(ff_hot_low_supply), and the locked ss and ff corners with the passives
swapped (ss_passives_low, and ff with res and cap high). The dcc and clock
benches ran at 50 % input duty. All figures are schematic simulations.

.. list-table::
   :header-rows: 1
   :widths: 30 14 12 12 12 12 8

   * - Figure
     - Limit
     - ss_cold
     - ff_hot_low_supply
     - ss_passives_low
     - ff_passives_high
     - Unit
   * - tx_driver output resistance, high and low
     - 40 to 60 at tt
     - 54.8, 49.9
     - 47.4, 53.3
     - 52.3, 59.4
     - 47.4, 43.3
     - ohm
   * - tx_driver rise and fall at the pad
     - 120 at ss
     - 73.0, 72.7
     - 65.1, 75.6
     - 72.0, 85.8
     - 58.4, 59.2
     - ps
   * - Slicer decision time, slowest of four
     -
     - 373
     - 165
     - 253
     - 109
     - ps
   * - Duty sampler capture gap (a)
     - 5
     - 4.96
     - 4.28
     - 4.38
     - 2.33
     - ps
   * - DCC span and largest step at the receiver
     - 11, 0.4
     - 14.83, 0.319
     - 14.14, 0.347
     - 14.92, 0.300
     - 15.58, 0.294
     - %
   * - Clock insertion, pad to ck, codes 64
     - 4500 at ss
     - 9173
     - 5921
     - 8906
     - 5188
     - ps
   * - Duty at ck of a lane the DCC does not sample
     - 47 to 53
     - 49.88
     - 49.97
     - 49.88
     - 49.98
     - %
   * - Clock start-up
     - 40
     - 20.2
     - 14.9
     - 16.9
     - 16.2
     - ns
   * - Deskew range
     - 300 at ff
     - 1658 (b)
     - 1193
     - 1780
     - 1015
     - ps
   * - Deskew smallest and largest step
     - 0, 25 at ss
     - 10.7, 15.5 (b)
     - 7.5, 12.9 (b)
     - 13.1, 16.6
     - 6.9, 9.2
     - ps
   * - Deskew duty shift over all codes
     - 0.5
     - 0.775 (b)
     - 0.349
     - 0.447
     - 0.443
     - %

(a) The present duty sampler. Its first design captured a rising input
69.9 ps after a falling one at ss_cold and 6.9 ps at ff_hot_low_supply, and
was mended (design notes, section 3). The other rows come from the circuits
as committed with that first sampler, which none of them contains.

(b) Recomputed from the bench's waveform with each edge delay unwrapped
before the mean, as the deskew post now does. At ff_hot_low_supply the post
of that time reported false steps of -240 and +259 ps, and at ss_cold it
stopped on a code held too briefly for the line's 4.9 ns delay.

The interposer loss is 2.048 dB at every corner, because the channel model
does not depend on process. The deskew line's duty shift at ss_cold exceeds
0.5 %, and the clock insertion misses 4.5 ns at every crossing as at the
locked slow corner. Both are listed in signoff/pending. The mismatch rows and
the duty_corrected row were not run at the crossings.

10. Planted faults
------------------

Each planted fault is a patch that the sign-off applies to a copy of the
project before it reruns the row named. The table gives the slip, the row it
must fail and the figures it gave on the patched copy in the CI run of
section 5, where each of the three failed its row.

.. list-table::
   :header-rows: 1
   :widths: 26 36 14 24

   * - Patch
     - Slip
     - Row
     - Patched copy
   * - logic_timeout_narrow
     - training timer declared one bit too narrow, so the duty wait never
       times out
     - logic_calibration_timeout
     - timeout_flagged 0, six failed checks in the time-out cases
   * - sampler_divider_uncompensated
     - the duty sampler's divider trim capacitors drawn at the size of the
       series capacitors, without the trim for the parasitics on df and rf
     - sampler_bias
     - capture gap 13.08, 18.66 and 10.81 ps at tt, ss and ff, against
       0.83, 0.52 and 0.23 ps unpatched
   * - sampler_reference_divider_short
     - the lower resistor of the sampler's reference divider drawn a third
       short, so the sampled high time grows by tens of picoseconds; the
       block run measures that bias and the loop model trains ck low
     - duty_temperature_sweep (model)
     - duty at ck 43.37, 41.82 and 45.28 % through the steps and sweeps at
       tt, ss and ff, and no settling after the steps, against 49.29, 50.89
       and 50.50 % unpatched

11. Open items
--------------

The pending list of the sign-off, signoff/pending, holds every row that is not
met and every part of the specification that is not built, and CI prints it.

Three rows of the clock path are not met, all for one cause. The path from
the clock pad to ck takes about 9 ns at ss at mid-codes against 4.5 ns,
because each of its two deskew lines is 34 inverters long. Under mismatch the
duty at ck of a lane that the DCC does not sample spreads far past 47 to 53 %
for the same reason. On that path the supply-induced jitter line of the
timing budget takes 140 ps at ss, so the model's timing margin is -11.4 ps
there, and a 5 % supply step with a 100 ns edge slips the lanes by a UI or
more. Three redesigns of the line (design notes, sections 6 and 7) did not
reach the target, so the tree keeps the first line and the row stands unmet
with its best figure. The third, with each load behind a switch, came to
about 2 ns a line at code 64 at ss but missed the monotonic, step and duty
shift rows, and its runs show that no inverter line with 950 ps of reach at
ff comes near 1.75 ns at ss. A filtered or regulated supply for the clock
path, a block of its own, is the next step. The whole CI run takes longer
than the 30 minutes aimed at, for the same reason.

The self-test mode, the layout of the clock receiver with its planted fault,
and the logic's OpenROAD flow are not built.
