.. =============================================================================
.. design_notes.rst  Design failures met, with cause and fix
.. =============================================================================

Design notes
============

Each note records a failure met while designing, its cause and the fix. The
circuit figures are from schematic simulations at the corner named, and the
figures of section 9 from simulations of the RTL around the loop model.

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
Bits are now compared from three words after the reset release.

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

**Shorter line not reached (first attempt).** A redesign aimed at a range
per unit of intrinsic delay about three times higher, so that two lines at
code 64 fit a 4.5 ns path from pad to ck at ss. The nfet varactor turned out
to keep about 30 % of its on capacitance when off (9.2 against 30 fF at ss),
which caps the range per unit of fixed delay. A pfet with its gate on the
select line and both ends on the node gives about 16 to 1, and replaced it.
Sixteen nodes loaded to about 140 ps each at high codes lost the pulse shape
at ss (58 to 60 % duty at codes 126 and 127), so the candidate went back to
32 nodes of 2/6 um inverters. It met range, reach (about 1000 ps at ff),
monotonic in four mismatch samples, step (19.0 ps at ss) and glitch, but its
duty shift over codes was 0.80 % at tt and 0.95 % at ss against 0.5 %, its
delay at code 64 was 2.5 ns at ss, its duty at code 64 spread from 49.2 to
52.1 % over four mismatch samples, and each deskew run cost 7 to 9 CPU
minutes. The sizing runs showed about 45 ps of fixed delay per node at ss and
only 60 to 75 ps of added delay per node before the edges degrade, so no
inverter line with 950 ps of reach at ff comes near 1.7 ns at code 64 at ss.
The tree keeps the first line. A coarse tap multiplexer ahead of a short
fine line, or a filtered or regulated clock supply, is the next step.

**Duty of the first line under mismatch.** The same runs put the first
line's output duty at code 64 at 50.07, 43.37 and 56.86 % in three mismatch
samples at tt, with duty shifts over codes of 0.69, 4.97 and 6.12 % in those
samples. The 34 minimum inverters add their rise and fall mismatch along the
chain, which a lane's 0.9 % share of the duty budget cannot absorb.

**Reset released before ck settled.** With the reset at a fixed 18 ns, the
lane's ck at tt settled within 1 % of its final duty only at 26.1 ns, so
bits were compared from a divider started on an unsettled clock. A start-up
block run of the clock path at the chosen codes now gives the settling time,
the reset is released a stated number of ck periods after it, and the lane
run checks the interval on its own ck and fails if it is short.

**Clock lane idle at start-up.** From the operating point the clock pad
stayed low for 7.6 ns, and the first clock edges kicked the AC-coupled trip
node to about 0.93 V against 0.84 V, which delayed ck. The latches of the
clock lane's serializer and DDR mux now start with the clock word loaded, so
the pad toggles from 0.7 ns, and the trip node starts from the mean that the
code-choice run measured at the chosen code. ck then settled at 13.1 ns at
tt and 18.7 ns at ss.

**Release with no margin at ff.** At ff the lane's ck settled one period
later than in the block run (10.54 against 9.55 ns), so a release placed
exactly four periods after the block's settling came only 3.5 periods after
the lane's. Two more periods of margin are now added.

**Time-weighted means.** A plain mean of ngspice's uneven time steps weights
the edges and biased the trip-node start value. Means are now weighted by
time.

**Faster transient settings rejected.** A 50 ps maximum step cut the CPU time
of a block run by 21 % but moved the ck duty by 0.43 % and the track lag by
9 ps, and bypass cut 29 % but moved the duty by 0.53 %. Both were dropped.

8. Clock path
-------------

**Spine driver.** A driver of its own after the common line (four tapered
inverters ending at 24/60 um) gives 47 ps edges at the far tap at ss. The
first version ended at 36/90 um, which gave 37 ps edges at twice the gate
load on the stage before.

**Insertion marker and the supply step.** The clock path bench first started
its marked pad period and its supply step 2 ns before the end of the record,
so ck edges still in flight took up the step and the insertion read about
10 ps high. Both now start at the end of the record, and only ck edges that
arrived before it are counted.

**Code trials by extrapolation.** DAC trials at 56 and 72 left the sampled
lane at 50.9 % at tt, where the needed code was about 40. Trials at 40 and 88
bracket every code seen (26 to 78) and give 49.8 to 50.4 %.

**Relative tolerance of the clock path bench.** The bench runs with reltol
3e-3, which cuts its CPU time by about a third. Against the default at ss it
moved the duties by under 0.1 % and the insertion delay by under 4 ps.

9. Logic
--------

**Track scan gave almost no codes per UI.** The first vote after an edge sat
right at that edge, read the old level and ended the half period at once.
After an edge is taken the next 16 codes now only follow the level.

**Track loop too slow for a slewed supply step.** With 64-sample votes and a
vote dropped after each step, the loop moved about 12 ps/us against the
50 ps/us of a 5 % step slewed at 10 mV/us on a 4.5 ns path at ss. The votes
are now 16 samples, the window restarts on every code change, and after four
steps the same way the loop steps two codes at a time, about 70 to 140 ps/us
at 14 ps per code.

**An invalid estimate hid the time-out.** Stopping training on
sampler_invalid ended the calibration time-out case without the timeout
flag. sampler_invalid now only sets its flag, and the duty wait times out.

**Marker alignment after the FIFO.** The 4-entry FIFO runs two to three words
behind its writer, which leaves no room to move the read pointer, so each
lane gets a delay of 0 to 3 words after the FIFO instead.

**Simulation speed.** The first RTL ran at about 1 us of simulated time per
CPU second in Icarus, most of it in function loops that were evaluated on
every data change, and the testbench's lane model cost about 53 us of CPU
per receive clock edge. Vector expressions, one shared transmit gear and a
fixed permutation in the lane model brought Icarus to about 5 to 7 us per CPU
second, still about 3 CPU hours for the cases at 2^14 samples per estimate.
Verilator runs the same cases at about 17 to 25 us per CPU second, so the
logic bench runs on Verilator, in four simulations side by side, and Icarus
keeps the reset test.

**Model one block ahead.** The harness's start-up write of its block request
was taken as a block load, so every block of sampler bits was computed for
times one block (9 us) later than it was used. This showed only in the
supply ramp, where the track sampler saw the ramp 9 us early. Transitions
from an unknown value are now ignored.

**Time-out case at tt never timed out.** The receiver at tt corrects every
input from 5 to 95 %, so the time-out case uses the ss receiver, which first
fails to correct at 5 and 95 % input.
