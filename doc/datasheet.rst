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

4. Performance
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


5. Open items
-------------

The pending list of the sign-off, signoff/pending, holds every row that is not
met and every part of the specification that is not built. The lane chooses
its DAC, common-line and lane codes from its own block run of the clock path,
because the logic and the model that should find them are not built yet.
