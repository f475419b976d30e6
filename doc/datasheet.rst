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
behind each.

The receive clock path is split by role. The forwarded clock passes a clock
receiver that corrects its duty cycle by trip-point adjustment, a common line
of 7 bits, a spine driver and an 800 um spine to the 16 lanes, and in each
lane a short deskew line of 6 bits and a slicer clock buffer. The common line
carries the long reach. The track loop moves it in operation, and the margin
scan of training sweeps it for all lanes at once. A lane's deskew line only
removes that lane's skew, so it is short and adds little delay. A track
sampler on the clock pad, behind a copy of the lane clock path with a deskew
line of its own, shows where the sampling clock sits against the forwarded
clock edge, and a quadrature sampler behind a second copy, set a fraction of
a period away, shows which edge that is. Lane-to-lane skew at the receive pads must lie within plus and
minus 100 ps.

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
order with the supplies vdd and vss last. The clock blocks are listed in the
order in which the clock passes them.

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
   * - common_line
     - 7-bit line of 24 inverter pairs of narrow fingers (5 x 0.84/0.15 um
       nfet, 8 x 1.0/0.15 um pfet) behind a 1/2.5 um input stage, every
       node loaded with 16 low-threshold nfet and pfet varactor units of
       0.42/0.72 um on complementary select lines, 8, 4, 2 and 1 of bits
       6 to 3 and one of bit 2, 1 or 0 or tied off, each select line
       padded to 600 fF a unit on a node, then a pair with fixed loads and
       an output inverter
     - in, code6..code0, out
   * - spine_driver
     - four tapered inverters from 1.2/3 to 24/60 um, after the common line
     - in, out
   * - deskew_line
     - 18 inverters in an input stage of 1.2/3 um, eight pairs of 2/5 um
       inverters and an output stage of 2/5 um, with load units on both
       nodes of each pair, each an nfet varactor on a select line and a pfet
       varactor of the same size on its complement, and a 4-bit duty trim of
       capacitors behind nfet and pfet switches on the inner node of each
       pair
     - in, code5..code0, trim3..trim0, out
   * - slicer_clock_buffer
     - input inverter, split into matched true and complement branches
     - in, ck, ckb
   * - duty_sampler
     - matched compensated dividers to a quarter of the swing about 5/8 of
       vdd, StrongARM, buffered NAND holding latch
     - d, vref, clk_sample, q

The deskew_line serves every lane, the track copy and the quadrature copy.
In the clock path netlist it is simulated whole in the sampled lane, in the
lane beside it and in the track copy, and the other 14 lanes and the
quadrature copy load the spine with its input stage alone
(deskew_line_input). The lane netlist simulates the quadrature copy whole. Bits 5, 4 and 3 of the deskew_line put 4, 2 and 1
units on every pair, and bits 2, 1 and 0 one unit on pairs 1, 3, 5 and 7, on
pairs 2 and 6 and on pair 4. Pair 8 carries an idle unit, so that every pair
has the same load.

The trim works on the inner node of each pair. A trim unit is a capacitor
behind an nfet and one behind a pfet, with both gates on one select line.
The nfet passes a rising edge only to a threshold below vdd, so its
capacitor slows the rising edge of the node and barely the falling one, and
the pfet's does the opposite, so a code moves the duty and hardly the delay.
Bit 3 puts one unit on every pair, and bits 2, 1 and 0 one unit on the odd
pairs, on pairs 4 and 8 and on pair 2, with an idle unit on pair 6. Code 8
is the untrimmed middle. Training sets the code of every lane but the
sampled one once, from the lane's own duty sampler, and the track copy's
stays at 8. The deskew bench at lane code 32 gave the figures below in the
CI run of 3ddf006 (schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - duty at ck, code 0 against 8 (%)
     - -2.870
     - -3.651
     - -2.619
   * - duty at ck, code 15 against 8 (%)
     - +2.533
     - +3.378
     - +2.363
   * - largest step between adjacent codes (%)
     - 0.390
     - 0.499
     - 0.360
   * - mean delay change over the 16 codes (ps)
     - 0.72
     - 18.68
     - 4.86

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
sits near 50 %. A higher code of the common line or of a deskew line adds
delay, and code 0 is the shortest. Mid-code is 64 on the common line and 32 on
a deskew line.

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
[8i+7:8i] (data), [6i+5:6i] (lane codes) or [4i+3:4i] (trim codes).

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
   * - dcc_sample, track_sample, quad_sample
     - in
     - 1 each
     - duty sampler decisions on ck, on the track slicer output and on the
       quadrature slicer output
   * - lane_sample
     - in
     - 16
     - each lane's own duty sampler decision on its ck, clk_sample domain
   * - dcc_code, common_code
     - out
     - 7 each
     - DAC and common line codes
   * - track_code
     - out
     - 6
     - deskew line code of the track copy
   * - quad_code
     - out
     - 6
     - deskew line code of the quadrature copy, 24 codes above track_code,
       or below it when track_code exceeds 39
   * - lane_code
     - out
     - 16 x 6
     - lane deskew codes
   * - lane_trim
     - out
     - 16 x 4
     - lane duty trim codes, 8 after reset and at every training start, a
       higher code giving a higher duty at the lane's ck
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
   * - 0x03, 0x04
     - dcc_code, common_code
     - r
     - bits 6:0
   * - 0x05
     - track_code
     - r
     - bits 5:0
   * - 0x06
     - codes_per_ui
     - r
     - common codes per UI times 16, bits 11:0; bit 15 set when the figure
       came from the lane scan
   * - 0x07
     - duty_estimate
     - r
     - last estimate as 65536 times the share of high samples
   * - 0x08
     - lane_failed
     - r
     - bit i for a lane with no complete passing run or a failed ones count
   * - 0x09
     - lane_gain
     - r
     - common codes per lane code times 1536, bits 10:0
   * - 0x0A
     - trim_failed
     - r
     - bit i for a lane whose trim estimate lay outside 47 to 53 % or
       outside 25 to 75 %
   * - 0x10 + i
     - lane_code
     - r
     - bits 5:0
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
   * - 0x50 + i
     - lane_trim
     - r
     - bits 3:0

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
     - lane trim
     - every lane at once from its own duty sampler, a binary search of the
       trim code from 8 and one confirming estimate; the sampled lane stays
       at 8, and a lane whose confirming estimate lies outside 47 to 53 %
       raises lane_fail
     - 2^18, lane_fail
   * - 4
     - track scan
     - with track code 0, the high time and then the low time of the
       forwarded clock at the pad are each swept on the common line from an
       edge near its start, and the track code goes to 63 when a half does
       not fit; codes per UI of the common line is the mean of the two, so
       the input's duty error cancels
     - 2^15, track_fail
   * - 5
     - track lock
     - track code 32, common code at the edge nearest mid-code, either
       polarity; track_loop starts; the track code then steps to 8, back to
       32 and on to 56, no step over 24 codes, with the loop relocking
       after each, and 32 votes at 8 and at 56 give the gain of the deskew
       line against the common line
     - 2^14, track_fail
   * - 6
     - lane scan
     - track loop held; every lane at once, common codes 0 to 127, 16 words
       skipped and 64 checked per code; each lane takes the complete passing
       run, failing on both sides, nearest the lock; the lanes' mean offset,
       folded to within half a UI, moves the track code through the gain,
       and the loop relocks over 32 votes; each lane code is 32 plus the
       lane's remaining offset through the gain
     - 2^15, lane_fail
   * - 7
     - word alignment
     - FIFOs reset, training word 0x12B7, even and odd swap and bit slip 0
       to 15 per lane
     - 2^10, align_fail
   * - 8
     - marker alignment
     - marker word 0xED48, a delay of 0 to 3 words per lane so that the
       marker appears in one clk_word cycle on every lane
     - 2^8, align_fail
   * - 9, 10
     - DCC search and wait
     - as states 1 and 2, at the final codes
     - as states 1 and 2
   * - 11
     - active
     - PRBS7 on every lane, error counters running, both loops in the
       background
     - none

At ff about a quarter of the forwarded clock's phases leave a half period
that does not fit on the common line even with the track code at 63. Codes
per UI then come from the lane scan, as the distance between the run starts
of one lane, and bit 15 of codes_per_ui is set. A lane code outside 0 to 63
raises lane_fail and is not clipped.

The lane trim compares each estimate with 50.175 %, half a nominal trim step
of 0.35 % above 50 %, so that the search ends on the code nearer 50 % rather
than the one below it. The trim is taken once, before the scans, and no loop
revisits it in active mode.

In active mode dcc_loop takes one LSB step only when two successive
estimates lie outside 50 plus or minus 0.25 % on the same side, and sets
sampler_invalid for an estimate outside 25 to 75 %. track_loop votes over 16
track_sample samples, restarts its vote after every code change of either
line, and steps the common line one code at a time. It also counts half
periods of the forwarded clock from its edge on every clk_sample sample:
each change of track_sample crosses an edge, quad_sample tells whether the
edge rises or falls and so which way the sampling point moved, and while
the count lies past the far edge the loop steps back through it whatever
the vote says. A supply edge that moves the path by half a period between
two votes therefore brings the loop back to its own edge. The count starts
again from track_sample while the loop is held, after a load of the common
code and after a new track code, each once the next vote is clean. The common bench steps
the line across every carry into bit 3 or above at four or eight phases of
the clock each way, and no edge in flight lies more than 7.41 ps beyond the
settled edges of the step's two codes at any corner (row
common_carry_shift, 10 ps), and the lane bench at ss steps the common code
across a carry into bit 4 and back at sixteen phases of ck at the trained
sampling point with no bit error (row prbs_carry; common and lane benches,
signoff sim at each corner on commits fd51c92 and f3b9caf, schematic).
Neither loop restarts training. The transmit pattern (PRBS7 from seed 0x7F, training word,
marker) follows the local sequencer, and the link partner runs the same
sequence. The PRBS checker is self-synchronising and also counts ones, and a
lane fails outside 400 to 620 ones per 1024 bits, so a stuck lane fails.

`make lint` (Verilator 5 with -Wall) reports no warning on the committed
RTL, with one waiver for the unused upper bits of reg_wdata. `make synth`
(Yosys with read_slang) finds no latch in any module and gives 36393 generic
cells for link_logic, of which deskew_search takes 10323 (make synth on
commit 2108617). The lane trim with its 16 estimators added 4496 cells to
the 31911 before it. The self-test mode
is not built.

5. Performance
--------------

The figures below are schematic simulations in ngspice of the benches of the
sign-off, `signoff run signoff/lane.toml`. Every figure in the table comes
from one run of .ci/run in a fresh clone of commit 7bc11c8 (the CI run of
7bc11c8), on the common line whose lower bits each sat on a run of pairs,
except the rows marked (a), which come from signoff sim of the common bench
at each corner on commit fd51c92 and of the lane bench at ss on commit
f3b9caf, on the interleaved common line. On that line the clock bench gave
the clock pad to ck within 7 ps of the figures below at tt and ss (5152.2
and 6614.9 ps, signoff sim on commit fd51c92). Figures in the text that the CI run did not
print say so or name their run. The CI run of 1daa05e was made before the
clock path was split, on a path that had the 34-stage line in every role.

The lane runs at the DAC, common, track and lane codes that the logic found
by training on the model of the same corner (section 8), and 128 bits, one
PRBS7 period, are compared in each lane run, from the third demux word after
the divider reset.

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
   * - PRBS7 errors while the common code steps across the carry to 48 and
       back at sixteen phases of ck, in 248 bits (a)
     - 0
     -
     - 0
     -
     - bits
   * - Eye width at the slicer input
     - 0.65 at ss
     - 0.965
     - 0.919
     - 0.971
     - UI
   * - Eye height at the slicer input
     - 300 at ss
     - 1782
     - 1686
     - 1863
     - mV
   * - Peak-distortion eye width (model) and its difference
     - 20 %
     - 0.947, 1.87 %
     - 0.898, 2.30 %
     - 0.964, 0.75 %
     - UI
   * - Sampling instant to eye centre, codes from the model
     - 0.1
     - 0.045
     - 0.074
     - 0.050
     - UI
   * - Slicer clock duty in the lane run
     -
     - 49.96
     - 49.73
     - 50.24
     - %
   * - DAC, common, track and lane codes found by the logic
     -
     - 61, 58, 33, 30
     - 68, 60, 33, 31
     - 57, 55, 34, 32
     -
   * - ck settled within 1 % of its final duty, reset release
     -
     - 10.6, 20.4
     - 15.2, 21.0
     - 8.5, 17.3
     - ns
   * - Energy, whole clock path charged to the lane (CI run of 7744125)
     - 14 at tt (8 stretch)
     - 13.586
     - 12.525
     - 14.843
     - pJ/bit
   * - Channel insertion loss at 1 GHz, pads excluded
     - 2.0 to 2.1
     - 2.048
     - 2.048
     - 2.048
     - dB
   * - Duty at ck at the code found by the logic, 42, 50 and 58 % input
     - 47 to 53
     - 49.23, 49.63, 50.27
     - 49.04, 49.48, 49.23
     - 49.99, 50.24, 50.02
     - %
   * - DCC span at the receiver, smaller reach about 50 %
     - 11
     - 14.95
     - 16.93
     - 13.48
     - %
   * - DCC largest step between adjacent codes
     - 0.4
     - 0.280
     - 0.358
     - 0.306
     - %
   * - Clock pad to ck at common code 64 and lane code 32, clock bench
     - 4500 at ss
     - 5146
     - 6608
     - 4155
     - ps
   * - Its sensitivity to the clock path supply
     -
     - 79
     - 97
     - 59
     - ps per 1 %
   * - Spine edge at the far tap, slower of rise and fall
     - 80 at ss
     - 47.2
     - 54.8
     - 39.2
     - ps
   * - Duty at ck of a lane the DCC does not sample
     - 47 to 53
     - 49.78
     - 49.47
     - 50.13
     - %
   * - The same in four mismatch samples, lowest to highest
     - 47 to 53
     - 49.94 to 50.63
     -
     -
     - %
   * - Clock path start-up at 50 % input
     - 40
     - 14.15
     - 17.61
     - 11.16
     - ns
   * - Clock path start-up at 42 and 58 % input
     - 40
     - 16.1, 9.2
     - 18.6, 13.7
     - 11.1, 6.2
     - ns
   * - Common line range (a)
     - 1000 at ff
     - 2047.4
     - 2567.6
     - 1741.6
     - ps
   * - Common line smallest and largest step (a)
     - 0 and 25 at ss
     - 15.39, 17.25
     - 19.71, 20.99
     - 12.35, 15.32
     - ps
   * - Common line smallest step in four mismatch samples
     - 0
     - 11.51
     -
     -
     - ps
   * - Common line duty shift over all codes (a)
     - 0.5
     - 0.265
     - 0.299
     - 0.271
     - %
   * - Common line extra edges on the track loop's steps (a)
     - 0
     - 0
     - 0
     - 0
     - edges
   * - Common line edge shift beyond the settled edges on one-code steps
       across every carry into bit 3 or above (a)
     - 10
     - 3.77
     - 7.41
     - 4.11
     - ps
   * - Deskew line range
     - 300 at ff
     - 449.1
     - 590.2
     - 352.1
     - ps
   * - Deskew line smallest and largest step
     - 0 and 25 at ss
     - 6.60, 7.63
     - 8.98, 9.65
     - 5.10, 6.42
     - ps
   * - Deskew line smallest step in four mismatch samples
     - 0
     - 5.87
     -
     -
     - ps
   * - Deskew line duty shift over all codes
     - 0.5
     - 0.256
     - 0.049
     - 0.248
     - %
   * - Deskew line extra edges on single-code steps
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

The lane run at tt in the CI run of 7bc11c8 (schematic) took 719 CPU
seconds, of which 138 went to the block runs, 29 to training and 552 to the
start-up and the PRBS run. Its energy splits into 0.963 pJ/bit of transmit data, 1.807 of
the transmit clock copy, 0.697 of receive data, 8.530 of the receive clock
path and 0.140 of the track path. With the quadrature copy the lane at tt draws 13.586
pJ/bit, of which 9.852 is the receive clock path and 0.248 the track and
quadrature samplers (CI run of 7744125). The energy stretch row of 8 pJ/bit
is missed, because the common line of 24 pairs draws about 11.7 mW at tt,
all of it charged to the one lane, and the quadrature copy about 1.2 pJ/bit.

The common line has 24 inverter pairs with switched varactor units on
both nodes of every pair, every bit on the nodes of the bits that it trades
with at its carries (section 2, design notes, sections 16 and 17), and is
run by the common bench (benches/common.sp) into the spine driver and a
lumped estimate of 245 fF for the spine. Its delay at code 64 is 3372, 4337
and 2765 ps at tt, ss and ff, its range 2047, 2568 and 1742 ps, its carry
shift 3.77, 7.41 and 4.11 ps, each at the step to 64, and it draws 11.63 mW
at code 64 at tt against 1.18 mW for the first line of 34 minimum inverters
(common bench, signoff sim at each corner on commit fd51c92, schematic).
The mismatch samples of the common bench run a shortened code sweep. In 16
mismatch samples of the line alone at ss (seeds 4101 to 4116, a short deck
outside CI, schematic) its steps at 31 to 32, 63 to 64 and 95 to 96 lay
within 19.0 to 21.9 ps, its output duty at code 64 spread 1.46 % rms, and
its duty moved by 0.10 to 2.10 % over the codes.

The deskew line is run by the deskew bench (benches/deskew.sp) into the slicer
clock buffer. Its delay at codes 0, 32 and 63 is 702, 926 and 1144 ps at tt,
898, 1192 and 1477 ps at ss, and 551, 727 and 897 ps at ff, and at code 32 it
draws 0.865, 0.799 and 0.943 pJ/bit at tt, ss and ff (deskew bench, CI run of
e242887, schematic). A separate deck of the slicer clock buffer alone with
40 fF on ck and ckb gave 0.278 pJ/bit at tt (schematic, outside CI), so the
line and its buffer draw about 1.14 pJ/bit at code 32 and 1.35 at code 63,
against the 1.2 pJ/bit of the energy budget for lane deskew and buffer. A study outside CI ran the
deskew bench with 16 mismatch samples at tt (seeds 1 to 16, schematic), which
found the smallest step between 6.01 and 6.57 ps, and with four samples each
at ss and ff, which found 8.10 to 8.70 and 4.72 to 5.07 ps. Samples 1 to 4 at
tt give the row's figure above. In 16 mismatch samples of the line alone at tt
and code 32 (seeds 1 to 16, schematic) its output duty spread 0.46 % rms
(49.54 to 50.92 %) and the duty at ck after its buffer 0.69 % rms (49.88 to
52.04 %). Four samples at ss gave 0.87 and 1.20 % rms. Under mismatch the
line's duty moved by 0.07 to 0.59 % over its codes at tt, 0.39 to 0.62 % at ss
and 0.20 to 0.53 % at ff, while row deskew_duty_shift judges the nominal line
only.

The clock bench (benches/clock_path.py) runs the whole receive path from the
pad at common code 64, lane code 32 and trim code 8 in the sampled lane. At
ss the path from the clock pad to ck takes 6608 ps against 4500 ps, and
5146 ps at tt (clock bench at 50 % input in `make clock-mismatch` at ss and
tt on commit dce3bfc, schematic), so row clock_insertion is not met. Of
this the common line takes 4354 ps at ss, the receiver 442 ps, the spine
248 ps and the deskew line with its buffer 1565 ps. The lane that the DCC
does not sample is set to the trim code that the logic's search reaches for
its duty at code 8, on the trim table of the corner's parameter set. In 16
mismatch samples at tt (`make clock-mismatch CORNER=tt MISMATCH_JOBS=3` on
commit dce3bfc, the sign-off's default seed, schematic, outside CI) its
offset from the sampled lane at code 8 spread 0.82 % rms, and trimmed it
read a mean duty of 49.98 % with 0.30 % rms, from 49.46 to 50.63 %, with
trim codes 3 to 14. At ss the same target gave 49.04 to 49.89 %, 0.27 %
rms. The clock bench trims on the transistor duty, so each lane sampler's
own offset is not in these figures.

The dcc bench finds the DAC code with the logic's DCC search on the model at
each input duty and then measures the duty at ck through the whole clock path
on transistors at that code. Its model takes the table of duty at ck against
DAC code from its own runs at the input duty and mismatch sample of the run:
a receiver sweep over 16 codes at 50 % input gives the shape, and two
whole-path runs at codes 40 and 88 give the level and the path's gain. The
check at the found code runs the anchors' netlist with only source values
changed, so it sees the same sample. In the CI run of 7bc11c8 the duty at
ck at the found code lay within 49.04 to 50.27 % at every corner and input,
within 48.43 to 50.86 % in the four samples at tt and within 47.62 to
51.60 % in the four samples at ss. The span and step rows are measured at
the clock receiver output over the sweep's 16 codes. The largest step read
0.280, 0.358 and 0.306 % at tt, ss and ff in the CI run of 7bc11c8.
Single-code steps scatter by about 0.07 % between the 16-code and the
nine-code sweep schedules (schematic).

In 16 mismatch samples of the clock bench at ss (`make clock-mismatch
CORNER=ss MISMATCH_JOBS=3` on commit dce3bfc, the sign-off's default seed,
schematic, outside CI) no sample lost the clock. The duty at ck at DAC code
40 spread 2.28 % rms (38.65 to 46.99 %), and the DAC code for 50 % lay
between 50.4 and 82.0, at least 45 codes from either end. At tt the same
target lost no clock either, with 1.52 % rms at code 40 (42.20 to 47.95 %)
and DAC codes between 48.3 and 72.3. On the first common line of 34
minimum inverters one of 16 samples at ss had lost the clock and the duty
at code 40 had spread 5.35 % rms. Without mismatch the new line still loses
the clock at ss at the DAC's ends at high common codes (section 11).

The logic bench on the committed RTL (section 6) ran 15 cases with 104
checks in the CI run of 7bc11c8, of which four failed, listed in section 11. The time-out cases passed, so the calibration time-out
was flagged. The Icarus reset test found no output X or Z after reset.

6. Logic bench
--------------

The logic bench (benches/logic.py, `make logic-bench`) runs link_logic in
Verilator under cocotb 2, inside a harness that generates every clock and
loops the transmitted words back through the loop model in model/. The model
gives the duty at ck from a table of duty against DAC code and the input
duty, the duty sampler's bits from that duty and the phase of a slicer clock
locked 8:1 to clk_word, the track sampler's decisions from the track path
delay against the forwarded clock, and each lane's errors from its sampling
point against its eye. The track path delay adds the common line at its code
and one deskew line at the track code, and a lane's sampling point adds its
own deskew line, its offset from the track path and its skew. The model
assumes 2 ps rms of jitter on the track decisions and on the lane eyes. Its
parameter sets at tt, ss and ff, in tests/cases/, come from the block runs of
the model (section 8) and from the receiver run of section 7, each named in
its file. Every case uses the product's 2^14 samples per estimate. Icarus
runs the same harness at about 5 to 7 us of simulated time per CPU second,
which would take about three CPU hours for the cases below, so the bench runs
on Verilator and Icarus keeps the reset test.

The cases are listed below. The sign-off runs the 13 cases other than the
three phase sweeps, in five simulations side by side.

.. list-table::
   :header-rows: 1
   :widths: 18 50 32

   * - Case
     - Stimulus
     - Passes when
   * - training_tt, _ss, _ff
     - training on the corner's parameter set, 16 lanes with skews of up
       to 100 ps and their own divider phases
     - duty at ck in 47 to 53 %, track lock within two common steps of an
       edge, codes per UI and lane gain within 5 % of the model's, every
       lane within one common step of the model's eye centre and its width
       within two, marker in one clk_word cycle, no PRBS error, ones counts
       good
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
     - ss set, where the common line spans more than three UI
     - each lane takes the passing run nearest the track edge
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
     - DAC and common codes driven to the ends of their ranges, estimate
       just outside 50 plus or minus 0.25 %
     - dcc_limit and track_limit set, one LSB step
   * - far_edge
     - ff set at 42, 50 and 58 % at the pad, each at the clock phase that
       puts the edge before the longer half period half the deskew line's
       range beyond where that half still fits on the common line alone
     - the track copy's line moves the edge in, the track path measures
       both halves, codes per UI within 5 % of the model's
   * - phase_sweep_42, _50, _58
     - ff set, forwarded clock phase stepped over a period in eighths at
       42, 50 and 58 % at the pad
     - a complete scan and codes per UI within 5 % of the model's at every
       point

In the CI run of e242887 the 13 cases gave 91 checks on the committed RTL, of
which one failed, in 20.8 CPU minutes over five simulations. The training
cases gave the figures below (logic bench, RTL on the model), each
with the model's own figure or the case's limit in parentheses.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss
     - ff
     - Unit
   * - Codes per UI of the common line (model)
     - 48.50 (48.52)
     - 35.50 (35.77)
     - 63.00 (62.11)
     - codes
   * - Lane gain, common codes per lane code (model)
     - 0.671 (0.670)
     - 0.646 (0.653)
     - 0.669 (0.672)
     -
   * - Common and track codes after training
     - 53, 35
     - 54, 34
     - 55, 35
     -
   * - Worst lane centre error (one mean common step)
     - 8.5 (10.3)
     - 9.3 (14.0)
     - 7.7 (8.0)
     - ps
   * - Worst eye width error
     - 0.008
     - 0.026
     - 0.010
     - UI

In lane_nearest every lane took the run nearest the track edge. In
supply_step the sampling point moved by at most 22.1 ps against a per-side
margin of 80.5 ps. In far_edge the track copy's line moved the edge in at
all three input duties, and codes per UI read 62.5 to 63.0 against the
model's 62.11.

The failed check is in the estimator case at tt. With the clk_word phase
stepped to 6 of 8 at 113.7 MHz the estimate read 49.756 % against the
model's 49.866 %, 0.11 % off against the case's 0.1 %. The same case passed
at every phase on the parameter sets before the split, and the estimator and
dcc_loop did not change, so the miss is listed (section 11).

`make logic-sweep` runs the three phase sweeps at ff outside CI. On the
committed RTL they gave 48 checks and no failure, with codes per UI of 62.00
to 63.06 against the model's 62.11, in 22.3 CPU minutes (logic bench, RTL on
the model). At six of the 24 points the track path could not hold a half
period, and codes per UI came from the lane scan.

The planted logic fault (tests/faults/logic_timeout_narrow.patch) declares
the training timer one bit too narrow, so the duty wait never times out. On a
patched copy the bench printed timeout_flagged = 0 with six failed checks in
the two time-out cases, in the CI run of e242887.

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
path at DAC codes 40 and 88 and at common code 64 with lane and track code 32,
the common line into the spine driver and the spine's load over nine codes,
one deskew line into its slicer clock buffer over nine codes, the duty
sampler, and for the model bench the receiver and both lines again at the
corner's supply plus and minus 5 % and at -40 and 125 C.

The model holds two line types, each as delay and duty shift against code:
the common line (codes 0 to 127) and the deskew line (codes 0 to 63), which
the track copy and the quadrature copy also use. The track path delay is the
insertion delay, the forwarded clock's phase and the drift plus the common
line at its code and the deskew line at the track code. The quadrature path
differs only in its deskew line's code, and shares the track path's drift
and jitter. The insertion delay is the whole path's
delay from the pad to track_ck at common code 64 and track code 32, less both
lines at those codes. A lane's sampling instant adds the lane's offset from
the track path and its deskew line at the lane code.

Unless they name the CI run of e242887, the figures in this section come
from the model bench runs of the committed design at tt, ss and ff
(`signoff sim` on 21 December 2026, schematic block runs), which wrote the
parameter sets in tests/cases/. The eye, margins and scan width are from the
model. The CI run of e242887 wrote parameter sets with the same values, apart
from the receiver's figures at extreme input duty, which come from the runs
of section 7.

The eye is found by peak-distortion analysis of the victim with its switching
neighbour. Rising and falling edge responses are solved from a high and a low
one-UI pulse, because the CMOS driver does not superpose, and the worst bit
pattern on both lines sets the eye. The slicer threshold is the run's vref.

The block runs gave the figures below, as held by the committed parameter
sets in tests/cases/ (model bench, schematic block runs). Of these, the CI
run of e242887 printed only the model's eye width, which agrees.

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
   * - Clock pad to ck at common code 64 and lane code 32
     - 4610
     - 6133
     - 3578
     - ps
   * - Common line into the spine driver at codes 0, 64 and 127
     - 2290, 2952, 3599
     - 3092, 3998, 4868
     - 1766, 2285, 2788
     - ps
   * - Deskew line into its buffer at codes 0, 32 and 63
     - 716, 935, 1151
     - 907, 1198, 1482
     - 564, 739, 905
     - ps
   * - ck to ckb skew
     - 2.4
     - 1.3
     - 0.5
     - ps
   * - Lane path less track path at equal codes
     - 17.5
     - 20.0
     - 15.8
     - ps
   * - Duty at ck at DAC codes 40 and 88, 50 % input
     - 45.53, 56.97
     - 42.50, 57.47
     - 45.44, 56.33
     - %
   * - Change of duty at ck per change of input duty, 42 to 58 %
     - 0.041
     - -0.052
     - 0.100
     - %/%
   * - Path delay against supply
     - 15.3
     - 15.4
     - 14.0
     - ps per ns per %
   * - Path delay against temperature
     - 151
     - -6
     - 264
     - ppm/C
   * - Duty at ck against supply
     - 0.0004
     - -0.023
     - 0.002
     - %/%
   * - Duty at ck against temperature
     - -0.0120
     - -0.0178
     - -0.0056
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
quantisation line is half the largest step of the deskew line, because the
lane code sets the sampling point. The duty error on the falling-edge slicer
and the offset of the sampling point left by the track loop come from the
model run itself. The lines below are computed by model/budget.py from the
committed parameter sets.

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
     - 2.4
     - 1.3
     - 0.5
     - ps
   * - Half the largest step of the deskew line
     - 3.6
     - 4.6
     - 3.0
     - ps
   * - Supply-induced jitter, 1 % of vdd peak
     - 70.5
     - 94.4
     - 50.0
     - ps
   * - Voltage margin of the eye height (model)
     - 768
     - 719
     - 814
     - mV

The voltage margin is the peak-distortion eye height less 40 mV of slicer
offset, 20 mV of vref error, 45 mV for a 5 % supply difference between the
dies and 25 mV of noise at 1e-12. No bench prints it.

The model bench trains the logic on the corner's set twice, once held at
-40 C and once at 125 C. After each training the supply steps by 5 %,
slewed at 10 mV/us, in the direction that moves the path the same way as
the sweep that follows, and the temperature then sweeps to the other end of
the range in 3 ms at the stepped supply, as the specification's row reads.
At the far end the supply takes eight steps of 5 % with a 100 ns edge,
alternately away and back, 100.029 us apart so that they meet eight phases
of the supply tone, between two levels inside 1.71 to 1.89 V; a stepped
supply outside the range is first slewed back to the corner's own. Both
loops run throughout, with the sampled clock phase-modulated by the supply-induced
jitter. During the steps and sweeps the logic's lanes are stopped and lane
errors are taken from the model's equations. The headroom of the common
line is the smallest distance of the common code from either end through
both legs. It is simulated at one phase of the forwarded clock and derived
at 63 more (model/headroom.py), and counts both placements of a lock that
lies within 2 codes of a tie between two edges. Every phase at which the
common code comes within one code of an end counts as an event that needs
retraining, as do a drop of link_up and a move of the track lock to
another edge of the forwarded clock across a fast edge. On the same set
the model bench also trains the logic from reset at 42 and 58 % at the
clock pad, each at forwarded clock phases 0, 250, 500 and 750 ps, and
counts every training that ends without link_up or with a flag (row
train_input_duty). The model bench gave the figures below (model on
schematic block runs, signoff sim of the model bench at each corner on
commit 2108617).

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
   * - Events that need retraining, over 64 phases and both legs
     - 0
     - 0
     - 0
     - 0
     - events
   * - Duty at ck farthest from 50 % through steps and sweeps
     - 47 to 53
     - 49.45
     - 49.28
     - 49.56
     - %
   * - Smallest timing margin per side, early and late
     - 0
     - 98.90, 88.43
     - 53.29, 55.06
     - 131.3, 121.0
     - ps
   * - Headroom of the common code at either end, worst of 64 phases
     - 2
     - 6
     - 17
     - 6
     - codes
   * - The same, training at -40 C and at 125 C
     -
     - 9, 6
     - 20, 17
     - 7, 6
     - codes
   * - Trainings without link_up or with a flag, 42 and 58 % at the pad,
       four phases each
     - 0
     - 0
     - 0
     - 0
     - of 8
   * - Margin-scan width at an estimated 1e-12
     - 0.4 (stretch)
     - 0.5425
     - 0.4075
     - 0.6425
     - UI
   * - Bits lost on a 100 ns supply edge, worst of sixteen (estimate)
     -
     - 4770
     - 6386
     - 2396
     - bits
   * - Recovery after a 100 ns supply edge, worst of sixteen
     -
     - 2.45
     - 3.24
     - 1.28
     - us

The duty never left 47 to 53 % through the steps and the sweeps, the
timing margin is met at every corner, and no phase took the common code to
an end of its line. A fast edge at ss moves the path by about 500 ps, half
a forwarded clock period, within one vote of the track loop. Without the
quadrature sampler the loop then locked a period late after two of the
sixteen edges at ss, for 90 events and -20 codes of headroom (model bench
at ss on commit 790fc86), and with it the loop came back to its own edge
after every edge. Every training at 42 and 58 % at the pad came up with no
flag at every corner (model, the same runs of commit 2108617). The clock
path drifts 281, 101 and 298 ppm/C and 15.2, 15.1 and 13.9 ps per ns
per % of supply at tt, ss and ff (schematic block runs of the corner's set
in the same runs). On the first common line the same case reached an end
at 33 and 30 phases at tt and ff, because that line reached only 1016 ps at
ff (design notes, section 16). At ss the supply-induced jitter line took
94 ps of the 224 ps half-eye on the 6.1 ns path of the first line, and it
grows in proportion to the path, now 6.6 ns. On a 5 % supply step
with a 100 ns edge the path moves faster than the track loop follows, and
the bits lost are listed in section 11. The scan width assumes the 2 ps rms
random jitter and the supply-induced jitter as a sine of the budget's
amplitude, with the eye edges pulled in by half the aperture. Figure
margin_scan.png
shows the estimated error rate against the sampling phase at ss. It was
drawn by model/plot_margin.py, the step of `make plots`, from the committed
parameter set at ss (model), with a scan width of 0.4075 UI.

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
They were made on the first common line of 34 minimum inverters and have
not been repeated on the line of 24 pairs.

The runs below were made on commit 4b8778a, after the split of the clock
path. The slicer bench has only a mismatch row, so without mismatch it gave
its decision times alone.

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
   * - Duty sampler capture gap
     - 5
     - 4.96
     - 4.28
     - 4.38
     - 2.33
     - ps
   * - Duty at ck with the code found by the logic, 50 % input
     - 47 to 53
     - 49.34
     - 50.23
     - 50.34
     - 49.90
     - %
   * - DCC span and largest step at the receiver
     - 11, 0.4
     - 14.88, 0.330
     - 14.12, 0.419
     - 14.90, 0.308
     - 15.69, 0.444
     - %
   * - Clock insertion, pad to ck, codes 64 and 32
     - 4500 at ss
     - 6242
     - 4232
     - 6118
     - 3656
     - ps
   * - Duty at ck of a lane the DCC does not sample
     - 47 to 53
     - 50.59
     - 49.84
     - 49.79
     - 50.23
     - %
   * - Clock start-up
     - 40
     - 15.2
     - 12.2
     - 14.1
     - 16.7
     - ns
   * - Range of the lane line
     - 300 at ff
     - 497
     - 445
     - 579
     - 345
     - ps
   * - Smallest and largest step of the lane line
     - 0, 25 at ss
     - 7.45, 8.24
     - 6.49, 7.37
     - 8.75, 9.43
     - 4.83, 6.25
     - ps
   * - Duty shift of the lane line over all codes
     - 0.5
     - 0.450
     - 0.145
     - 0.037
     - 0.285
     - %
   * - Range of the common line
     - 1000 at ff
     - not measured (a)
     - 1193
     - 1780
     - 1016
     - ps
   * - Smallest and largest step of the common line
     - 0, 25 at ss
     - not measured (a)
     - 7.49, 12.95
     - 12.99, 16.74
     - 6.90, 9.17
     - ps
   * - Duty shift of the common line over all codes
     - 0.5
     - not measured (a)
     - 0.360
     - 0.453
     - 0.430
     - %

(a) The common bench holds each code for the locked corners. At ss_cold
the line's delay reaches about 4.9 ns and the window of a code held fewer
than two whole periods, so the post stopped and gave no figure.

Both line benches counted no extra or missing edge at any crossing where
they measured. The interposer loss is 2.048 dB at every corner, because the
channel model does not depend on process. Two rows miss at the crossings,
as listed in signoff/pending. The clock insertion misses 4.5 ns at both slow
crossings, as it does at the locked slow corner. The largest DAC step at
the receiver reads 0.419 % at ff_hot_low_supply, at the major carry from
code 63 to 64, and 0.444 % at ff_passives_high, from code 126 to 127, where
the step below read 0.135 %. The one-code steps of the sweep settle for
12 ns, so part of the latter is likely the self-biased node's slow tail.
The mismatch rows were not run at the crossings.

10. Planted faults
------------------

Each planted fault is a patch that the sign-off applies to a copy of the
project before it reruns the row named. The table gives the slip, the row it
must fail and the figures it gave on the patched copy in the CI run of
commit e242887, where each of the three failed its row.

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
     - timeout_flagged 0, six failed checks in the time-out cases besides
       the estimator miss that the unpatched bench also shows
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
     - duty at ck 43.68, 41.41 and 44.94 % through the sweep at tt, ss and
       ff, against 50.48, 50.56 and 49.49 % unpatched

11. Open items
--------------

The pending list of the sign-off, signoff/pending, holds every row that is not
met and every part of the specification that is not built, and CI prints it.

The clock insertion row is not met. The path from the clock pad to ck
takes 6615 ps at ss at common code 64 and lane code 32 against 4500 ps
(clock bench, signoff sim at ss on commit fd51c92, schematic), of which
the common line of 24 pairs takes 4337 ps (common bench).
Seven designs of the common line have been recorded (design notes,
sections 6, 7, 12, 14, 15 and 16). The line in the tree is the first that
keeps the clock at the duties that the DCC search visits under mismatch
and holds the supply case at ff, and its reach at ff and the edge rate
that keeps a 41 % clock at ss set its delay. The fourth design brought the
path to 4291 ps at ss on a candidate copy but moved its duty over the
codes by 0.80 % at ff, and no design that kept the clock under mismatch
came near 4500 ps. Without mismatch the line loses the clock at ss at DAC
code 0 at common codes 96 and 127, and at DAC code 127 at code 127 at ss,
1.71 V and -40 C.

The energy stretch row is not met: 13.59 pJ/bit at tt against 8 (lane
bench, signoff sim at tt on commit 2108617, schematic), with the whole clock
path charged to one lane, because the common line draws about 11.7 mW and
the quadrature copy about 1.2 pJ/bit. The binding 14 pJ/bit is met.

The logic bench misses three of its 104 checks on the parameter sets of the
interleaved common line (RTL on the model, make logic-bench on commit
2108617). In
case far_edge the common line now reaches more than a period and the
longer half together at ff, so the track copy's line never has to move the
edge and the case's three checks of that shift fail. They stay listed. The
lane gain of case training_ff, missed on the sets of the line of runs
(0.385 against 0.409), reads 0.396 against 0.408.

The pending list also holds findings that no row judges:

- Under mismatch the deskew line's duty moves by up to 0.84 % over its codes
  at tt (with its trim units), 0.62 % at ss and 0.53 % at ff (before them),
  against the 0.5 % that the duty budget gives the deskew code, and the
  trim, set before the lane scan, does not take this out.
- A 5 % supply step with a 100 ns edge moves the 6.6 ns clock path faster
  than the track loop follows, and the model bench estimates up to 4770,
  6386 and 2396 bits lost before the link is back in its eye at tt, ss and
  ff (section 8). A filtered or regulated clock supply would take the edge
  off the path.
- The model's supply tone modulates the duty samplers' clock but not the
  track and quadrature decisions, so the softening of the track loop's
  votes by supply noise is not simulated.
- In the four mismatch samples of the dcc bench at tt, in the CI runs of
  1daa05e and e242887, the duty sampler's capture gap reached 11.28 ps, up to 1.13 % of duty
  against the 0.5 % of the duty budget, and row sampler_bias judges the
  nominal sampler only. With the holding latch's previous state forced, the
  capture gap at ss_cold reaches 5.9 ps for one pairing of states, which
  the sampler bench does not test.
- The common line keeps the clock in 16 mismatch samples of the clock bench
  at ss and tt, but loses it without mismatch at the DAC's ends at high
  common codes at ss (section 5).
- The lanes are scanned with the DCC frozen at the code of its first search,
  and the final search then moves both slicers, and the block runs behind
  the parameter sets use coarser steps than the benches (the design review,
  findings P3 and P5).
- At the crossed corners the clock insertion and the largest DAC step miss,
  and at ss_cold the common line's duty shift reads 0.769 % (section 9 and
  signoff/pending). These runs were made on the first common line and have
  not been repeated on the line of 24 pairs.

The whole CI run of 7bc11c8 took 31.1 minutes on 8 cores and about 197 CPU
minutes, every bench but the four small decks by its own printed CPU time,
over the 30 minutes and within the 240 CPU minutes aimed at, and its
longest run was the lane at ff with 14.5 CPU minutes. The common line of
24 pairs nearly doubled the common bench. The run of 6179d41, with the
first line, took 78.8 minutes and about 425 CPU minutes on another machine.
The CI run of 7744125 took 88.0 minutes on 8 cores and 474.2 CPU minutes by
the benches' own records, over the 30 minutes aimed at (ci_time in
signoff/pending). The README gives the table by bench. The figures of this datasheet that name the CI run of
e242887 come from the same circuits. In the run of 6392453 the four
mismatch samples of the unsampled lane read 50.62 to 51.26 % (new mismatch
draws, because the path's devices now come first in the deck).

The self-test mode, the layout of the clock receiver with its analog
configuration and its planted fault, and the logic's OpenROAD flow with its
six rows are not built.
