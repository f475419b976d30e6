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

Every figure below is from a schematic simulation in ngspice 45 with the
kit's models, with estimated wire loads and junction areas. None is from an
extracted layout or from the model, which are not built yet.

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
       of each pair, output taper for the spine
     - in, code6..code0, out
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

The figures below are from one sign-off run, `signoff run signoff/lane.toml`
as .ci/run calls it, on 20 December 2026. All are schematic simulations.
The lane uses DAC, common-line and lane codes chosen by its own block run of
the clock path at each corner, not codes found by the logic on the model.

.. list-table::
   :header-rows: 1
   :widths: 34 22 11 11 11 11

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - Unit
   * - PRBS7 errors, 176 bits compared, neighbour switching
     - 0
     - 0
     - 0
     - 0
     - bits
   * - Eye width at the slicer input
     - 0.65 at ss
     - 0.967
     - 0.922
     - 0.972
     - UI
   * - Eye height at the slicer input
     - 300 at ss
     - 1783
     - 1691
     - 1877
     - mV
   * - Sampling instant to eye centre
     - 0.1
     - 0.040
     - 0.032
     - 0.015
     - UI
   * - Slicer clock duty at the chosen DAC code
     -
     - 50.62
     - 49.68
     - 50.67
     - %
   * - DAC code, common-line code chosen
     -
     - 66, 64
     - 64, 80
     - 74, 64
     -
   * - Energy, whole clock path charged to the lane
     - 14 at tt (8 stretch)
     - 6.21
     - 5.70
     - 6.89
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
   * - Deskew delay at code 0 and 127
     -
     - 2287, 3602
     - 3100, 4881
     - 1762, 2779
     - ps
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

In 4 mismatch samples at tt the smallest deskew step was 6.6 ps, so the line
stayed monotonic. The DCC sweep steps the codes 0, 1, 63, 64, 111, 112, 125,
126 and 127 and is measured at the clock receiver output, not at ck. A sweep
through the whole clock path costs about 40 CPU minutes a run.

The energy splits by supply as follows at tt, in pJ/bit: data transmitter
0.98, clock transmitter 1.79, receive data path 0.70, clock path with the
common, lane and track lines, spine and buffers 2.62, track sampler and duty
samplers 0.12.


6. Open items
-------------

The pending list of the sign-off, signoff/pending, holds every row that is not
met and every part of the specification that is not built. The lane chooses
its DAC, common-line and lane codes from its own block run of the clock path,
because the logic and the model that should find them are not built yet.
