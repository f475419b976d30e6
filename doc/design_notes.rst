.. =============================================================================
.. design_notes.rst  Design failures met, with cause and fix
.. =============================================================================

Design notes
============

Each note records a failure met while designing, its cause and the fix. All
figures are from schematic simulations at the corner named.

1. Channel
----------

**Loss not reachable with a low-resistance line.** A line of a few hundred
ohm to a few kohm per metre could not reach 2 dB at 1 GHz while its impedance
stayed within 40 to 60 ohm. A parallel R-L skin branch adds at most pi f L of
resistance, and the several kohm per metre needed at 1 GHz would take about
1 uH/m of internal inductance, which lifts the impedance past 90 ohm. The loss
now comes from a DC resistance of 13.2 kohm/m (thin interposer copper), with
the skin branches kept physical. The loss is therefore nearly flat: 2.035 dB
at DC and 2.25 dB at 5 GHz.

**pi undefined under the sign-off's ngspice settings.** The compatibility
mode of the sign-off runs does not define pi, so the channel deck defines its
own two_pi parameter.

2. Receive data path
--------------------

**Slicer too slow at ss.** The first rx_slicer (input pair w=4 l=0.3 with a
NAND SR latch) needed 370 to 515 ps to resolve 50 mV at ss, and the even
retime half a cycle later lost 9 bits. The input pair is now short and wide
at the same area (w=8 l=0.15), the tail and latch are larger, and op and on
drive the SR latch directly, which gives 210 to 250 ps.

**Odd demux on ck raced the divider.** With the odd demux retiming on ck, its
retimed data changed on the same ck edge that launches ck500. Both demuxes
now retime on ckb, so in each word the odd bit of a pair comes just before
the even bit of the same index.

3. Slicer clock buffer and duty sampler
---------------------------------------

**Buffer duty distortion.** The first slicer_clock_buffer added 7.5 % duty
distortion and 11 ps of skew, because its input inverter drove every load and
its slow rising edge stretched the duty. The split now sits behind a stronger
input inverter, a first-rank cross-coupled pair was removed and the ratios
were set to 3 and 3.3, which leaves under 1.5 ps of skew and 0.6 % of added
duty at every corner.

**Plain StrongARM biased by a full-swing input.** With d at the rails, the
rising and falling capture points of duty_sampler sat 37 to 60 ps apart,
because a rail-level d drives its input device far harder than vref at
mid-supply. Matched compensated dividers now bring d and vref to a third of
the swing about vdd/2.

**Stalled decisions.** A d edge falling during evaluation switched off its
input device and left op at 0.75 V with q unresolved. A small second
cross-coupled pair, switched two gate delays after the clock, now completes
such decisions.

**Divider compensation.** With the compensating capacitor reduced only by the
gate capacitance, the capture gap was 6 to 10 ps over corners. Taking the
resistor parasitics into account as well brought it under 0.6 ps.

**Track-and-hold front end dropped.** A sampled front end gave a 45 to 55 ps
gap, because an n-only switch clips at 1.0 V and a complementary switch turns
its p side off first.

4. Transmit path
----------------

**DDR mux duty drifted over corners.** With minimum-size stacks the mux
output high time was 22 ps short at ss and 11 ps long at ff, because the
stacks and the output inverter drifted differently. The stacks (n 1.1, p 3.4)
and the output inverter (n 0.9, p 2.1) are now sized together, which leaves
the high time within 3 ps of 500 ps at every corner.

**Pad duty off by 25 ps.** A rise and fall imbalance in the predriver moved
the pad duty by 25 ps at tt and about 10 ps over corners. The first stage is
now n 1 and p 3 and the third stage pmos is 36 um, which leaves 5.5 ps at
worst (ss).

**Slow runs with a lossless line.** A driver load built from an ideal
transmission line forced sub-picosecond time steps through its breakpoints,
six minutes for 56 ns. The benches use the RLGC ladder of the channel model.

5. Clock receiver
-----------------

**Sheet resistance of res_high_po.** The kit's model gives about 325 ohm/sq
for res_high_po, so every resistor of the receiver was sized from simulation
rather than from a sheet figure.

**Model bin of narrow fingers.** pfets with several 0.5 um fingers fall into
a model bin that stops with "Vsat is not positive". The DAC uses parallel
units (m and mult) instead.

**Slow tail after code steps.** DAC cells with a single series switch let
their tail node collapse when off, and each code step disturbed the bias, so
the duty kept moving for about 20 ns and the 63 to 64 step came out negative.
Current-steering cells fixed it.

**Flat upper carries.** With minimum-size switches the 111 to 112 step was
-0.01 % at ff. The switches now grow with the cell from 8 units up.

**Duty gain spread at ss.** With a weak self-biased inverter the duty per
code at ss was 31 % above that at ff and the largest step reached 0.37 %.
Doubling the inverter brought the ratio to about 1.23 and the largest step at
ss to 0.33 %.

6. Deskew line
--------------

**Simulation too slow.** The first deskew_line, with a thermometer decoder
and 370 devices, cost about 1.5 CPU seconds per simulated nanosecond. The
loads are now copies of one varactor unit driven straight from the code bits,
which halved the device count.

**Oversized steps at the carries.** The 63 to 64 step first came out at 15 to
20 ps at tt and the duty jumped at each carry. A rising node draws channel
charge from its select line, and the lines differed in impedance per unit.
Drivers and padding in proportion to the units on each line cut the step to
12 ps.

**Delays off after the operating point.** Delays taken on the first edges
after the operating point were off by up to 30 ps. The post script measures
only once the line and its select lines have settled.

**Weak spine driver, still open.** The output stage (10/20 um) gives 145 ps
rising and 114 ps falling edges into the 300 fF of the spine at ss. Two
larger output tapers were tried. One that began with a larger first inverter
(1/2, 5/10, 24/60 um) gave 63 ps edges but loaded the last pair more than the
others and moved the duty shift over codes to 0.62 % at tt. One that kept the
first inverter at pair size (3/7.5, 24/60 um after it) gave 79 and 72 ps, but
its heavier second stage slowed the first and moved the duty shift at ss to
0.68 %, against 0.5 %. Both were dropped, and the line keeps the stage that
meets every row of the deskew bench. A spine driver of its own, after the
common line, would take the load off the line.

7. Lane bench
-------------

**First word after reset counted.** The first whole-transistor lane at tt
showed 2 errors in 176 bits, both in the first word read after the divider
reset. The demux pipeline was still filling with bits from before the reset.
The settling time now runs to three words after the reset release (30 ns),
and the reset is released at 18 ns, after ck has started at ss.

**Code windows not settled.** The first code choice measured the track phase
over the second half of 8 ns windows and took the mean, which mixed in the
3 to 4 ns that a new common code needs to pass through the path, and it
measured duty while the self-bias was still moving. The windows are now
measured over their last 35 % with the median of the lags, and each DCC code
holds for 25 ns.

**Codes chosen on the whole lane were too slow.** Choosing codes on the whole
lane cost about 8 CPU seconds per simulated nanosecond. The code choice now
runs on a block run of the clock lane transmitter, the clock channel and the
clock path with lumped clock loads, which costs about 5.
