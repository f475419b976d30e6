.. =============================================================================
.. design_notes.rst  Design failures met, with cause and fix
.. =============================================================================

Design notes
============

Each note records a failure met while designing, its cause and the fix. The
circuit figures are from schematic simulations at the corner named. The
figures of section 9 are from simulations of the RTL around the loop model,
and those of section 10 from the model on schematic block runs.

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
gate capacitance, the capture gap was 6 to 10 ps over corners. The trim now
sets the gap at 0.2 to 0.8 ps at the locked corners and under 5 ps at the
crossed corners.

**Stall at ss, 1.71 V and -40 C.** With df centred on vdd/2 the input pair sat
near its threshold, op and on stalled together for about 0.5 ns, and the
rising capture fell outside the bench's bracket (a 99 ps gap on a wider one).
Driven straight through 100 ohm, the comparator captured a rising d 17.6 ps
later than a falling one at tt, and points inside the specification's range
missed the 5 ps row by up to 15 ps. The dividers now put a quarter of the
swing on df and rf, centred on 5/8 of vdd, which keeps the pair in strong
inversion and ends the stall.

**Holding latch memory.** The NAND latch loaded op and on directly and its
state changed their capacitance, so the sampler favoured its previous
decision (rise capture 15 against 41 ps between the two states at ss). Two
inverters per side now isolate op and on. About 3 ps of memory remains at ss,
1.71 V and -40 C. Stronger and weaker completion pairs, series gate
resistors, neutralisation capacitors, other common modes and a NOR latch were
tried and did not help.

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

**Weak spine driver.** The output stage (10/20 um) gives 145 ps
rising and 114 ps falling edges into the 300 fF of the spine at ss. Two
larger output tapers were tried. One that began with a larger first inverter
(1/2, 5/10, 24/60 um) gave 63 ps edges but loaded the last pair more than the
others and moved the duty shift over codes to 0.62 % at tt. One that kept the
first inverter at pair size (3/7.5, 24/60 um after it) gave 79 and 72 ps, but
its heavier second stage slowed the first and moved the duty shift at ss to
0.68 %, against 0.5 %. Both were dropped, and the line keeps the stage that
meets every row of the deskew bench. A spine driver of its own after the
common line (section 8) now takes the load off the line, so the line's
output stage drives only a spine driver or a slicer clock buffer and is
larger than it needs to be. A single 1.5/3 um inverter saved about 90 ps at
ss in the third attempt of section 7; it is not in the tree, because every
deskew row would have to be run again on it.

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

**Shorter line not reached (second attempt).** A 16-tap multiplexer ahead of
a short fine section replaced the loaded chain. Fifteen inverter pairs
(0.84/1.68 um) give the taps, tri-state leaves in four groups of four and four
tri-state roots select one, the upper four code bits are Gray coded and
retimed by flops clocked from the multiplexer output, and a pair of minimum
inverters with nfet varactors (4, 2 and 1 units on each node) adds the lower
three bits. The line took 1222 ps at code 64 at tt and about 1622 ps at ss,
which would put the path near 4.2 ns, and its range was 1085 ps at ff. It
missed three rows. At ss the carry depended on the tap's place within its
group (10 to 37 ps, largest step 38 ps, one step of -1.2 ps), while at ff the
carries were even (14 to 19 ps). The duty shift over codes was 1.84 % at tt
and 1.85 % at ff, because each tap cell adds about 0.5 ps of rise and fall
difference and the fine pair 4 to 10 ps at full code. Each deskew run cost 12
to 24 CPU minutes, since the flops, decoders and sixteen taps switch every
cycle, so the lane would not have become cheaper either. Four faults were met
on the way. A pass-gate multiplexer driven by minimum tap inverters swung only
0.05 to 1.14 V at tt. Tri-state leaves with the data transistor next to the
shared node coupled the taps of disabled leaves into it (38 to 43 ps steps),
which moving the enable transistors next to the node cured. Flops clocked
straight from the multiplexer output loaded it with a code-dependent gate
capacitance (1.46 % duty over codes at ff), and a minimum inverter now
isolates them. An nfet varactor paired with a pfet varactor on the complement
select gave 28 ps of rise and fall difference at ss, against 6 ps for the nfet
alone. The tree keeps the first line. The ss figures come from a script that
read the waveform, because the flops start in an arbitrary state and the
post took the first code one period off.

**Shorter line not reached (third attempt).** Each load was moved behind a
switch: an nfet switch (0.42 um) to an nfet MOS capacitor. Sizing chains at
ss showed that such a load costs about a quarter of its added delay when off,
against three quarters for the varactor finger, and adds only 1.2 to 1.35
times more delay at ss than at ff, against 1.75. The best candidate had ten
pairs of minimum inverters, one unit of about four LSB on both nodes of a
pair (switch to a 0.84/0.75 um capacitor), bits 6 to 2 spread as whole units,
bit 1 as half-size capacitors and bit 0 as a varactor finger, and a single
1.5/3 um output inverter, because the line now drives only a spine driver or
a slicer clock buffer. In the deskew bench on a candidate copy (schematic)
it took 1394, 2029 and 2695 ps at codes 0, 64 and 127 at ss, and its range
was 1011 ps at ff, but it missed monotonic (-4.8, -1.7
and -0.8 ps at ss, tt and ff, down to -11.2 ps under mismatch), step (33.6
ps at ss) and duty shift (3.76 % at ss, 0.52 % at ff). Above about 65 to 70
ps of added delay per node at ss the pulse no longer settles within a half
period, so 1000 ps of reach at ff needs at least 20 nodes, which alone puts
code 64 near 2 ns at ss and the path near 5 ns. The duty moved with the load
pattern because the nfet switch passes a rising node only to vdd less a
threshold (a probed capacitor node peaked at 0.87 to 0.89 V at ss, next to
the 0.855 V crossing), about -3.5 ps of rise and fall difference per unit on
an isolated pair. Other pair inverter ratios did not remove it, a
transmission-gate switch cut it threefold but raised the ss to ff ratio to
1.6, and pfet switches add 2.3 to 2.65 times more delay at ss than at ff.
Each deskew run cost about half the CPU time of the present line's. The
tree keeps the first line. This is the third recorded attempt on the clock
insertion row, which stays out of reach with the inverter line; a filtered
or regulated supply for the clock path is the next step the architecture
names.

**Delays unwrapped after the mean.** The post took the mean of the edge
delays before unwrapping it. A code whose delay lay within about 10 ps of a
whole number of periods paired some edges one period apart, and at ff, 1.71 V
and 125 C this read as false steps of -240 and +259 ps. Each edge delay is now
unwrapped before the mean.

**Codes held too briefly at ss and -40 C.** The line takes up to 4.9 ns at
ss, 1.71 V and -40 C, and the code schedule leaves under three periods to
measure there, so the post stops at that crossing. The schedule still holds
each code for the locked corners only.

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
the pad toggles from 0.7 ns, and the trip node starts from the mean that a
block run of the clock path measured at the code. ck then settled at 13.1 ns at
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

**Codes from the logic.** The lane no longer chooses its own codes. The block
runs make the corner's parameter set, and training on the model gives the
DCC, common, track and lane codes of the transistor lane. The start-up block
run and the lane start their trip node from the level interpolated between
the clock block run's two anchor codes. Starting the lane from the level that
a start-up run at reltol 3e-3 settled to let the lane's ck settle two periods
after the block run's at ss (18.72 against 16.75 ns), which used up the
release margin. Both now start from the same level at the default tolerance
(17.72 against 17.74 ns at ss).

**Fewer bits compared.** 128 bits, one PRBS7 period in 16 words, replace 176,
and comparison starts two words after the reset release instead of three. In
the saved tt, ss and ff runs the first word read was the only bad one, and on
one tt run 128 bits gave the same errors, eye and centre error as 176.

**Relative tolerance rejected on the whole lane.** The PRBS deck at tt with
reltol 3e-3 put ck at the slicers 14.6 ps later than with the default and cut
its CPU time by 22 %. That is more than the clock path bench saw at ss, and
the lane compares the sampling instant with the eye centre, so the lane deck
keeps the default tolerances. A second trial at tt, with the start-up run at
the same tolerance, cut the PRBS run's CPU time by about a third, narrowed the
eye by 0.5 % and moved the centre error from 0.058 to 0.035 UI (11 ps), so it
was dropped for the same reason.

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

**DAC table taken at the receiver output.** The first model took the duty
against DAC code at the receiver output. The whole path puts ck 1.4 to 1.6 %
above it at tt, and at ss the two lines multiply the receiver's duty error by
1.47, so a code found on that table misses 50 % at ck. The table is now the
receiver sweep plus the path's own duty change, measured through the whole
path at two codes and interpolated between them.

**One anchor with the receiver's slope.** A single whole-path anchor with the
receiver's slope misplaced the code at ss, because the receiver's slope lacks
the path gain. The dcc bench instead moves the corner's table at ck, which
carries the gain, onto one anchor of its own sample.

**Shorter settling windows rejected.** With the trip node started near its
mean, 22 ns anchor and 24 ns check windows still left ck creeping 0.3 to
0.5 % at ss, so both stay at 30 ns.

**Settling test tripped by time-step noise.** Period duties at ck scatter
about 0.2 % from the simulator's time steps, so a test that compared two
3-period means within 0.3 % failed a settled mismatch sample. The dcc bench
now compares the two 4-period halves of the last 8 periods against 0.5 %.

**ck to ckb skew paired the wrong edge.** The first measurement took the next
ckb edge, which is a period late whenever ckb leads. It takes the nearest
opposite edge.

**Sampler bias under mismatch.** In four mismatch samples at tt the duty
sampler's capture gap was +1.9, +11.7, -3.3 and +13.9 ps, so the loop trained
ck to 48.6 to 48.7 % in two of them. That is inside 47 to 53 % but exceeds the
0.5 % that the duty budget gives the sampler. The present sampler (section 3)
gave -0.93, +11.28, -9.28 and -2.11 ps in the same four samples, which is
still over that share and stays listed in signoff/pending.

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

**Sampled duty rounded to 0.1 %.** The model took its duty sampler bits at
instants rounded to the harness's 1 ps, so the sampled duty moved in 0.1 %
steps, and with the tt set taken at ck the estimator case read 50.09 %
against 49.94 %. The instants are no longer rounded. The code_limits case had
relied on that rounding, so its shifted duty now sits 0.15 % above the band
edge and the case checks that two estimates were read above the band.

**Code history lost before the lane check.** The model kept only its last
2048 to 4096 code changes. With the track loop dithering every vote, the
codes in effect during the lane scan were dropped before the check read them.
The history is now kept whole.

**Long model runs.** The supply steps and temperature sweeps simulate about
12 ms. Converting the code history on every change made the run grow with the
square of its length, over 10 CPU minutes at tt. The history is now held in
arrays, drift and jitter are computed once per block of 1024 samples, and the
testbench stops the lane clocks during the steps and sweeps, with lane errors
taken from the model's equations, as the architecture plans. The run now
takes 6 to 7 CPU minutes.

**Fast supply edges slip the track loop.** A 5 % supply step with a 100 ns
edge moves the clock path by about 515 ps at tt and 700 ps at ss, more than
half a forwarded clock period. The track loop then locks to the neighbouring
edge and the victim lane samples 1 to 2 UI off until training runs again. At
ff (about 360 ps) the lane recovers within 2.3 us. The cause is the length of
the clock path (section 6).

10. Model
---------

**Edge responses never settled.** Edge responses solved from the rising and
falling pulses repeated every 2 UI with about 9 mV of ripple, and the pattern
search added it up over older bits (up to 15 mV on the low level). Both edges
are now held at their final values from one UI after both pulses settled.

**The driver does not superpose.** A 400-bit PRBS7 block run at ss gave
0.923 UI, as the transistor lane does, but every superposition placed the
crossings 9 to 13 ps rms off, because the output stage starts each edge
current-limited from the level it leaves. Taking ones from the rising pulse
and zeros from the falling one gave 0.928 UI, above the PRBS eye. The
double-edge eye (0.898 UI at ss) stays below it, so it is kept as the
conservative bound.

**Crosstalk lands on the edges.** At the neighbour's phase in the lane, its
60 mV crosstalk bumps fall on the victim's transitions and cost only about
0.007 UI of width and 3 mV of height at ss.

11. Simulation time
-------------------

**Block runs one after another.** The block runs of a lane, model or dcc
bench ran one after another although only the whole-path anchors depend on
another run (the receiver sweep gives their starting trip level). They now
share three workers, one ngspice thread each. Run alone at tt, the model
bench's block runs took 176 s of wall time and gave the same figures and
parameter set, digit for digit, as the serial runs of the CI run of 7e32c1d.

**A Verilator build in every bench run.** Each lane, model and dcc run, and
each of the logic bench's four groups, built the logic harness for itself,
about a minute of CPU time, 27 times in a CI run. make now leaves one build
in build/logic/harness, stamped with a hash of the RTL, the harness, the
build arguments and the tool versions. A bench
uses it only when the stamp matches its own sources, so a patched copy of
the logic, as the planted logic fault makes, still builds its own. A DCC
search on the typical set then took 33 CPU seconds, and the logic bench 762
CPU seconds at tt, against 1350 in the CI run of 7e32c1d. A fresh cocotb
runner would not test a build that it had not made itself (it lacked the
build's source lists), so the runner now takes the shared build's settings
through its build step with the build commands left out.

**Lanes simulated that no deck reads.** Every whole-path deck built the
second lane and the track copy whole, about 440 of the path's 1,043 devices,
although only the clock bench's check run reads the second lane and only the
two-code anchors of the block runs read the track copy. Their taps now carry
the first stage of a lane line where nothing reads them. That stage is the
whole line's input, so the spine sees the same load, and the lines come after
the path in the deck, so a mismatch sample draws the same path devices either
way (ck at 55.38 and 55.31 % in one sample at tt with and without them). Run
side by side at tt, 50 % input, the clock bench took 164 CPU seconds against
248 before, and the dcc bench 207 against 296. The lane's start-up run and
PRBS run keep the track copy and drop the second lane. Without them the
numerical time steps differ, and the clock bench's trial duty at code 40
moved by 0.40 % (45.32 to 45.72 %), as much as a 50 ps maximum step moved it.

**Model expansion in every run.** Each ngspice run of a deck with the whole
clock path spends about a minute expanding the kit's device models before
its first time step (62 CPU seconds for the lane start-up deck at ff, about
35 ms per device), and the lane decks at ff spend another 25 s on an
operating point that only the transient method finds. For a while a
finished block run was kept in build/block_cache under a hash of its deck
and netlist, and the lane, model and dcc benches and the planted faults read
each other's runs. That let a bench report figures of runs it had not made
at its own sample, and the dcc bench took the shape of its table from a
committed parameter set, so a mismatch sample moved only its level. The
cache is gone. Every bench simulates its own block runs in its own run
folder, which costs the model bench about 8 CPU minutes a corner and the
dcc bench about twice its earlier time.

**Every logic port made public.** cocotb's Verilator runner passes
--public-flat-rw, which kept every port of the logic as a variable and a
trigger of its own (about 2,290 public variables and 335 triggers), so
trigger evaluation took about half of each training step. The build now
turns the option off after the runner's, and the harness opens its own
signals and the four signals inside the logic that the tests read. The loop
model also checked sample bits one object at a time and recomputed the next
sample block at each of about 75,000 code steps of a long run; it now checks
the text of a value and keeps a block's decisions for each pair of common
and track codes. Run side by side, the environment case at tt took 148
against 284 CPU seconds and the logic bench about 500 against 1,340, with
every figure and check line and the training trace identical byte for byte.

**Common bench held for the slowest corner.** The common bench held each
code for the line's delay at ss plus three periods, so the typical and fast
corners and every mismatch sample paid for ss, and at ss, 1.71 V and -40 C
the 4.9 ns line left fewer than two periods in a code's window and the post
gave no figure. The deck now first runs 8 ns at code 0, measures the line's
delay there and holds each code for that delay, grown by 0.7 of itself up
to code 127, plus 3.3 ns. The duty is taken from the clock's duty and the
two edge delays, which needs one launch of each edge a code. Time points
fell by 25 % at tt, 12 % at ss and 35 % at ff, every figure moved by at most
0.06 ps and 0.007 %, and the crossing gave figures. A 20 ps maximum step
moved the ff steps from 6.90 to 3.70 ps and the duty shift by up to 0.69 %,
so the bench keeps 10 ps.

**Wall time taken for CPU time.** The deck benches had no CPU figure of
their own, and their wall time under a loaded machine overstated it by about
two. ngspice's rusage here reports elapsed time, so the common and deskew
decks copy ngspice's own process record at their end, and the posts print
its user and system time as cpu_s. A missing record fails the post.

**A start-up run for one number.** The lane bench ran a 30 ns start-up
block run of the clock path only to place the reset release, and at ff its
operating point failed gmin stepping and took the transient method, 277 CPU
seconds in the CI run of 6392453. The release now comes seven ck periods
after ck settled in the clock path's anchor run at its first DCC code, one
period more margin than before because the lane's own clock waits for the
clock lane (its ck settled 0.3 to 1.5 periods after the block run's), and it
is placed on the next data crossing, a quarter period from every rising edge
of ck. The lane run itself still fails the bench when ck settles fewer than
four periods before the release or when the release lies closer than 0.15
periods to a rising edge of ck. The lane's ck starts 3 to 6.5 % off its
final duty, because the pad idles low for 0.72 ns before its first edge and
the coupling capacitor's kick leaves the trip node about 40 mV high at ss,
which dies away in about 2.5 ns. No start value of the shaping and trip
nodes removed it, so the time before the release was not shortened.

**Receiver held at its high-gain point.** With the trip node held near its
switching point, the receiver's first stage and the path behind it sat at
their high-gain points in the lane's operating point, which failed gmin
stepping at ff and took about 200 CPU seconds to solve. The first stage now
starts high, where the idle pad drives it within 0.2 ns. The lane bench also
skips the receiver run at the other input duties, whose shift is zero at its
50 % input. Side by side on the circuits before the trim, the lane bench
took 1122, 979 and 1349 CPU seconds at tt, ss and ff against 1610, 1343 and
2483, and every printed figure stayed within 0.0003 UI, 1.8 mV, 0.2 % of
energy and 0.02 % of duty. A transient tolerance of trtol 14 cut time points
by 12 to 21 % but moved the centre error by up to 0.012 UI, the track
supply's energy by 1.5 % and the settling at tt by 1 ns, and chgtol 1e-13 moved
ck by 10 ps, so the lane keeps the default tolerances.

**A list name taken twice.** When the lane bench learned to skip the
receiver runs at other input duties, the list of input duties in the clock
path runs was renamed to a name that a later loop over the line sweeps
reused, so the parameter set got a line's duties as its input duties and
the model bench stopped on a set that did not load (CI run of 8f41c94). The
list now has a name of its own.

**Grid points that collapse.** With a longer training the model bench at tt
stopped in the fast-edge trace with times that did not rise strictly. A
code change fell on a grid point within rounding error, and the two points
became one when the times were taken to microseconds. The grid is now
rounded to 1 fs before its points are merged.

12. Clock path by role
----------------------

The 34-stage line now serves as the common line alone, and each lane has a
6-bit line of eight loaded pairs of about five times minimum width. The
figures below are schematic runs of the deskew, common and clock benches and
of the logic bench on the model.

**Lane line duty over codes.** The first cut of the lane line, with nfet
varactor loads only, moved its duty by 0.75 to 0.84 % over the codes. An nfet
varactor loads a node only above its threshold, so the falling edge is slowed
more than the rising one. A pfet ratio of four cut this to 0.26 % at about
10 % more energy. Each load unit is now an nfet varactor on a select line and
a pfet varactor of the same size on its complement, which gave 0.02 % at tt
with a ratio of three. The line keeps a ratio of 2.5 and shifts its duty by
0.04 to 0.29 % across the corners.

**Lane line spread under mismatch.** At five times minimum width the line's
output duty spread 0.55 % rms in 16 samples at tt. Doubling the pair devices
and their loads reached only 0.50 % at 1.6 pJ/bit, and a four times larger
input stage 0.46 %, while a larger output stage or a second input stage
changed nothing. The line keeps 0.46 % rms at its output and 0.69 % at ck
through its buffer, against the 0.2 % a line of the duty budget. In 16
samples of the clock bench the unsampled lane stayed within 48.47 to 52.01 %,
so the one-time trim of each lane is not built yet, and the spread stays on
the pending list.

**Duty shift over codes under mismatch.** With mismatch the lane line's duty
moved by up to 0.59 % at tt and 0.62 % at ss over its codes, against 0.04 to
0.29 % without. The minimum-width varactors' threshold mismatch is the likely
cause. Not fixed, and listed.

**Delays read off a settling line.** To cut CPU time the deskew bench first
counted launches 1 ns after each code change. The line's delay exceeds a
period, so edges launched only 0.5 ns after the change were taken, and the
smallest step read 4.9 ps instead of 6.5 ps. The window again waits for the
expected delay, and a test fails on the short window.

**Too few periods at ss.** A 5 ns hold left one ss mismatch sample with fewer
than two whole periods. The lane line's duty is now the clock's duty plus the
fall less rise delay, which needs fewer periods.

**Coarse time steps.** Steps of 15 and 20 ps moved the largest code step at
tt by 0.7 and 3.4 ps, and on the common line 20 ps scattered the steps from
7.0 to 12.5 ps against 10.2 to 10.6, so both benches keep 10 ps.

**Short windows in the common bench's samples.** The common bench's
mismatch samples run a shortened sweep. Its first hold of 5.8 ns plus 11 ps
per code left 2.5 ns windows, which hold one whole period at some phases, and
every sample failed in the post script. The hold is now 6.6 ns plus 11 ps
per code, which always holds two whole periods. A mismatch sample of the
common line still costs 8.3 to 9.1 CPU minutes, against 3 budgeted, because
each code needs about 1 ns of settling, up to 3.6 ns of delay and three
periods at 10 ps steps.

**Common line duty under mismatch.** In four samples at tt the common line's
duty at code 64 spread from 43.4 to 57.2 %, and one sample's duty moved by
6.1 % over its 128 codes. No row holds this, because the DCC samples ck after
the whole path, but the DCC loop must follow the duty as the track loop steps
the common code.

**Gain taken over too short a span.** With the track copy stepped to codes
16 and 48 the gain of the lane line against the common line read 0.631 at ff
where about 0.67 was needed, because the lane line's local step varies by
about 12 %, and lane centres came out 13.7 ps off. The track copy now steps
to codes 8 and 56, which gave 0.669 and 7.7 ps.

**Codes per UI out of the track path's reach at ff.** The high and low halves
are swept on the common line from an edge near its start, with the track copy
at code 63 when a half does not fit. The two lines reach about 1370 ps at ff,
but a 580 ps half can need up to 1580 ps, so about a quarter of the phases
cannot be measured this way. Codes per UI then come from the lane scan, the
distance between run starts of one lane, and bit 15 of the codes-per-UI
register tells which source was used. In make logic-sweep six of 24 phases
took the scan's figure, and every phase trained.

**Stuck lanes left on a dithered code.** After a scan in which a lane found
no run the track loop stopped on one of the three codes it dithers over, and
the other lanes' centres came out 10.9 to 12.4 ps off. When a lane is
missing, the relock mean is now rounded to a whole code and the loop is left
on it.

**Logic area.** The new deskew_search grew from 5,698 to 10,325 cells, and
link_logic from 27,029 to 31,911 (Yosys on the tt Liberty).

**Block-run CPU mixed in a pool.** The per-run CPU time taken as differences
of the process's own counter mixed in runs that finished beside it in the
worker pool. Each ngspice run is now timed by its own exit status.

**Headroom at a tie.** The headroom of the common line is simulated at one
phase of the forwarded clock and derived at seven more. At ss one derived
phase placed the lock at a tie between two edges, and counting only one of
them read 20 codes where the other gave 12. Both placements now count within
2 codes of a tie.

**No CPU saved by the split.** The CI run of e242887 took 77.1 minutes on 8
cores and about 490 CPU minutes, against 57.1 minutes and about 330 for the
run before the split. The lane line, with an nfet and a pfet varactor in
every load unit, holds about 200 devices, as many as the 34-stage line it
replaces in the lane, the second lane and the track copy, so the lane, dcc,
clock and model benches cost as much as before or more. The common bench
adds about 94 minutes, 12 to 16 a run, and the logic bench grew from 13 to
21 CPU minutes with the new search. A lane line with fewer load units
(merged units per bit on each node) and a cheaper common bench are the
next cuts.

**Shorter line not reached (fourth attempt).** The third attempt was
rebuilt with every bit from one switched unit: an nfet switch (0.42/0.15 um)
to a pfet MOS capacitor (0.42/1.03 um, its channel side on vdd), on both
nodes of sixteen pairs of 2.1/2.75 um inverters, bits 6, 5 and 4 as four,
two and one units on every pair and bits 3 to 0 as one unit on eight, four,
two and one pairs, as in the present lines. On a candidate copy (schematic,
common and clock benches without mismatch) it took 2094 ps at code 64 at ss,
and the clock bench's pad to ck delay at ss fell to 4291 ps, which meets
clock_insertion. Its range was 1048 ps at ff, its steps lay within 3.4 to
11.4 ps and it counted no extra edge, but its duty moved over the codes by
0.80 % at ff and 0.51 % at ss against 0.5 %, so it misses common_duty_shift
and was not adopted. The cause was not isolated. A switched load that
loads a rising and a falling node unequally, left over after the pairing of
opposite nodes, is the likely one. Candidates were sized on copies, each in
a short deck at codes 0, 64 and 127 before any full bench. This is the
fourth recorded attempt on the clock insertion row, which stays pending
with the present line.

13. Lane duty trim
------------------

Each lane line carries a 4-bit trim of its output duty, which training sets
once from the lane's own duty sampler (code 8 untrimmed). The figures below
are schematic runs of the deskew bench at lane code 32.

**Varactors move the duty too little.** Switched varactors on a pair's
inner node gave 0.10 % a code and added 57 ps to the line at tt. A varactor
loads both edges, and only the charge near its threshold differs between
them. A trim unit is now a capacitor behind an nfet and one behind a pfet
on the same node, with both gates on one select line. The nfet passes a
rising edge only to a threshold below vdd, so its capacitor slows that edge
and barely the falling one, and the pfet does the opposite.

**Units on the pairs' outputs weighed unevenly.** With the units on the
outputs, the last pair's unit weighed 1.5 times the others and the carry
from 7 to 8 stepped 0.365 % against 0.24 %. Its output feeds the lightly
loaded output stage, which follows the input slope more than a loaded pair
does. The units now sit on the inner nodes, where every next stage drives an
equal load.

**Middle pairs weigh more.** A unit weighed up to a sixth more on a middle
pair than on the last, and candidate 3 reached -2.61 and +2.29 % at tt. The
capacitors went from 0.62 to 0.66 um, and bits 1 and 0 and the idle unit
were moved among the pairs so that each bit keeps its binary weight.

**Range and step not both met.** Code 8 is the middle, so seven codes lie
above it, and at 0.4 % a code the trim reaches at most 2.8 % upwards. The
final circuit gives -2.87 and +2.53 % at tt, -3.65 and +3.38 % at ss and
-2.62 and +2.36 % at ff, with largest steps of 0.390, 0.499 and 0.360 %.
The ss step is over the DCC's 0.4 % LSB, and the reach at tt and ff short
of 3 %, the unsampled lane's spread at three sigma. The trimmed spread in
16 samples at tt was 0.134 % rms (next paragraph), so neither was pursued
with a fifth bit, which would change the logic's interface.

**Trimmed spread.** In 16 mismatch samples at tt (seeds 1 to 16, line and
buffer alone) ck read 50.49 to 52.44 %, 0.545 % rms, at trim code 8, and
51.03 to 51.37 %, 0.134 % rms, at each sample's best code against the
nominal run's 51.18 %. The best codes lay between 4 and 10.

**Costs.** The trim units slow the line at code 32 by 67 ps at tt, 88 ps at
ss and 50 ps at ff, which adds to the clock insertion at ss, and raise its
energy share at tt from 0.865 to 0.949 pJ/bit. The worst duty shift over the
deskew codes under mismatch rose from 0.59 to 0.84 % (one sample of 16)
while the mean fell from 0.34 to 0.27 %. The cause was not found.

**Search rounding.** A trim search against 50 % ends on the code below 50 %,
which leaves up to a whole step plus the sampler's bias and estimate error,
about 0.53 % in the worst case. The search compares with 50.175 %, half a
nominal step above, so it ends on the nearer code. On the model at tt the
logic bench's trim case left every lane within 0.27 % of 50 % (2.72 %
untrimmed).

**Sampled lane held.** The DCC loop already holds the sampled lane at 50 %.
A trim there would only move the DAC code of the final DCC search, and every
other lane with it, so that lane stays at code 8 while its estimate is still
checked against 47 to 53 %.

**What the trim leaves.** The trim runs before the lane scan, so it does not
take out the lane line's duty change over its deskew codes. Each lane's own
duty sampler is taken at the nominal bias in the model, while the sampler's
offset under mismatch reached 11 ps in four samples of the dcc bench, which
would pass straight into a trimmed lane.

**Common headroom at ff.** After the trim the model bench at ff read 1
code of common headroom at the worst of 8 forwarded clock phases, against 2
and against 7 in the CI run of 6392453. The drift through the supply steps
and the temperature sweep spans 33 codes of the 1015 ps line at ff, and the
placement rule may put the trained lock up to half a UI from mid-code, so
the margin at a phase near that tie is about one code. Read on 16 and 64
phases, the set of 6392453 gives 0 codes as well, so its pass came from
where the 8 phases fell, and the trim units' 50 ps moved them. The row stays
pending, and a longer common line at ff or a regulated supply for the
common part of the path are the fixes.

14. Common line under mismatch
------------------------------

In 16 mismatch samples of the clock bench at ss the 34 minimum inverters of
the common line lost the clock in 5 samples at one of the trial DAC codes,
and at tt the duty at ck at DAC code 40 spread 7.6 % rms, while the DCC
reaches about 8.5 % either way at the receiver. A fifth attempt at the line
was sized on a candidate copy (not adopted). The figures below are
schematic runs of that copy on commit 65029a1 of the candidate.

**Candidate line.** Sixteen pairs of 3/7.5 um inverters with 1/2.5 um in
front and one 3/4.8 um inverter behind. Every unit is a transmission gate
(0.63/0.15 um nfet and pfet) in front of an nfet MOS capacitor (0.75/0.36
um) and a pfet MOS capacitor (0.75/0.83 um), with the bits spread over the
pairs as in the present line and complementary select lines. The clock bench
at ss gave 4564 ps from the clock pad to ck against 4500 (the line 2309 ps at
code 64), and in 16 samples of its own seed at ss no sample lost the clock at
the trial codes, the duty at ck at DAC code 40 spread 1.39 % rms, the DAC
code for 50 % lay between 60 and 78, and the unsampled lane stayed within
49.59 to 50.14 %. A copy of the common bench with longer holds gave a range
of 1835.5 ps at ss and 1175.5 ps at ff, steps of 9.31 to 17.49 and 5.08 to
11.09 ps, a duty shift of 0.328 and 0.429 %, and no extra edge.

**Switch that loads one edge.** An nfet switch passes a rising node only to
a threshold below vdd, so the falling edge took more load and the duty moved
over the codes. The transmission gate passes both edges to the rail, and the
nfet MOS capacitor holds its channel over the upper part of the swing where
the pfet capacitor loses it.

**Duty not monotonic over the codes at ss.** The output inverter's trip point
turned the slopes of the loaded codes into duty, and a pfet of twice the nfet
let the duty fall 1.6 % at full code. The pair pfets went to 2.5 times the
nfet and the output pfet to 1.6 times.

**Minimum first stage.** A minimum first stage alone spread the duty 2.65 %
rms at code 64 at ss and moved it 0.96 % over the codes at tt. It went to
1/2.5 um, which raises the receiver's load from about 2 to about 5 fF.

**Slow loaded edges turn threshold mismatch into duty.** With 2/5 um
inverters the line alone spread 1.40 % rms at code 64 and 0.74 % at code 0.
The 3/7.5 um inverters cut it to 0.62 % rms at code 64 (16 seeds at ss).

**Clock lost at high codes at ss.** At full code each stage adds about 97 ps
at ss, so a half period narrowed by the DAC's search does not settle before
the next edge. The line amplifies the duty error and then swallows the
pulse. At code 127 at ss a 41 % input was lost in the nominal run and in 8 of
8 mismatch samples, and a 59 % input in 7 of 8. Lighter stages (more of
them, about 35 to 40 ps of added delay a node at ss), or a regulated supply
that removes the supply's share of the drift and with it about a third of
the reach, are the fixes. Not fixed, so the candidate was not adopted.

**Energy and simulation time.** The candidate drew 5.91 mW at code 64 at tt
against 1.18 mW for the present line (about 2.4 pJ/bit more charged to the
lane), and cost 28 to 34 CPU minutes a common bench run against 5.3 to 5.8,
and 5.6 to 7.6 CPU minutes a clock bench sample against 3.5 to 4.2. The line
alone at code 64 took 109 CPU seconds for 40 ns against 24 for the present
line, because each pair carries 32 devices and eight inner nodes instead of
eight varactors. A unit of a transmission gate and one MIM capacitor took 55
CPU seconds in the same deck and moved the duty 0.29 % at ss and 0.23 % at ff
over codes 0 to 64.

**Common bench schedule.** The common bench holds each code for the delay of
code 0 grown by 0.7 of itself up to code 127. The candidate's delay at code
127 is 2.24 times that of code 0 at ss and 2.35 times at ff, so the post
script failed on codes held too briefly at every corner. The copy used a
growth of 1.4, and a line of more reach for its delay needs the bench's
schedule widened with it.

**DAC step read on a finer sweep.** With its own table the dcc bench reads
the receiver sweep of 16 codes, where it read 9 before. On the same circuit
at tt the largest step between adjacent codes read 0.274 % against 0.305 %,
because single-code steps scatter by about 0.07 % with the 8 ns windows of
the two schedules. The figure stays well inside 0.4 %, and the bench keeps
the 16-code sweep.

**Environment case that could not fail.** The model's environment case
stepped the supply down and back up and only then swept the temperature at
the nominal supply, and duty_no_retraining counted drops of link_up, which
the case never causes. The case now trains at -40 C and at 125 C, steps the
supply the way that moves the path with the sweep, and sweeps to the other
end at the stepped supply, and every forwarded clock phase at which the
common code reaches an end of its line counts as an event. On the present
line the rows common_headroom and duty_no_retraining then miss at tt and ff
(model bench on commit b3de4b1). A whole code read back through the ff
delay table as 126.00000000000006 counted as an end until the end test took
the same rounding as the headroom figure. At ss the parameter set's
temperature coefficient of the path is -7.2 ppm per C, so the step's sign is
taken from the set, not assumed.

15. Common line, sixth attempt
------------------------------

Two unit types were sized side by side on candidate copies of the common line,
fourteen candidates of each at most, in a short deck of the line alone (a 1 GHz
source through 100 ohm with 40 ps edges, the spine driver and its load) at
codes 0, 64 and 127, and in a deck of the clock receiver, the line and the
spine driver for the lost clock. Neither was adopted. The figures below are
schematic runs of those copies.

**DAC reach at ss.** At a pad duty of 50 % the clock receiver gives 32.5 %
at DAC code 0 and 67.1 % at code 127 at ss (30.3 to 34.2 % and 65.2 to
70.2 % in 16 mismatch samples), 35.1 and 65.8 % at tt. The 8.5 % either way
quoted before holds near the middle codes only. A search at the ends of the
input range first visits about 41.5 and 58.5 % at the line input, and the
lost clock was judged at those duties as well as at codes 0 and 127.

**Present line at the search's duties.** The 34-stage line loses a 41.5 % and
a 58.5 % clock at code 127 at ss and at ss, 1.71 V and -40 C without
mismatch, and at DAC code 0 or 127 it loses the clock already at common code
64. Its range is 1780 ps at ss and 1020 ps at ff in the short deck.

**Transmission gate and MIM unit.** The best of this kind had 24 pairs of 4/10
um inverters, units of a 1.55/3.1 um transmission gate in front of a 1.25 um
square cap_mim_m3_1, every pair loaded with bit 6 and one lower bit, and
separate select lines for the two nodes of a pair. In the common bench it
reached 1261 ps at ff and 2703 ps at ss with no extra edge, but its largest
step read 45.6 ps at ss and its duty moved 2.20, 2.18 and 1.78 % over the
codes at tt, ss and ff. Codes that load every other pair turned the pair's
unequal edges into duty, and the lower bits' select lines, without padding,
bounced more than bit 6's, so their units weighed less at the 63 to 64
carry. The three codes of the short deck had shown only 0.10 to 0.15 %.
Narrow gates let the capacitor lag its node, which shortened the narrower
half of the clock at every stage. MOS capacitors behind the gates cost 3.6
times the present line's CPU time.

**Complementary varactor unit.** The best of this kind has 24 pairs of 4/0.2
um nfets and 7.5/0.15 um pfets behind a 1/2.5 um input stage, every unit an
nfet and a pfet varactor of 0.42/0.72 um on complementary select lines as in
the lane line, and 2 fF of wire on every node. Every node carries eight
units of bit 6 and eight of one lower bit, bit 5 on pairs 1 to 12, bit 4 on
13 to 18, bit 3 on 19 to 21, bit 2 on 22 and 24, bit 1 on 23 and bit 0 on
24 (three units a node), so that pairs 23 and 24 hold six and seven lower
units. Each code input drives a 4/8 um predriver and the psel line through
an inverter sized to the line (24/48 um for bits 6 to 2, 18/36 and 9/18 um
for bits 1 and 0), and each sel line follows its psel line through one more
inverter of the same size. MIM padding brings every line to about 150 fF a
unit a node. The last loaded node drives a pair of the same inverters with
30 fF of MIM on each node, and a pair-size inverter drives the spine driver.

In the short deck it spread the duty at code 64 at ss 0.738 % rms in 16
samples, cost 13.0 to 13.4 CPU s against 8.0 to 8.3 for the present line
(about 1.6 times) and drew 10.73 mW at code 64 at tt against 1.18 mW. At
DAC codes 33 and 95 (38.8 to 42.2 % and 55.4 to 59.1 % at the line input)
it kept every edge at common codes 0, 64, 96 and 127 in 16 samples at ss,
and in the nominal runs at ss and at ss, 1.71 V and -40 C, with 30.49 % the
narrowest output duty. At DAC code 0 it lost the clock at common codes 96
and 127 in the nominal run and in all 16 samples, and at DAC code 127 at
code 127 in the nominal run and in 12 of 16.

In the common bench (GROWTH 0.9, since code 127 takes 1.76 to 1.78 times
code 0) it met every common row at tt, ss and ff, with a range of 1980, 2520
and 1584 ps, largest steps of 17.5, 21.4 and 14.6 ps, a duty shift of 0.232,
0.265 and 0.272 % and no extra edge, and its smallest step in the sign-off's
four samples at tt was 13.4 ps (the duty shift reached 0.80 % in one of
them, which no row judges). A cut with select-line drivers of a third of
the size had read a 28.1 ps step and a 0.891 % duty shift at ss, because
the lines had not settled when the first edges after a code change to 96
were taken. The clock bench gave 6793.7 ps from the pad to ck at ss against
6257 for the present line, and 4279.9 ps at ff, so the supply case asks for
about 1524 ps of range at ff against its 1584. The clock bench's mismatch
samples, the dcc and lane benches and the parameter sets have not been run
on it.

**Model bench on the varactor candidate.** The model bench at tt, ss and ff
on the candidate copy, with its own block runs, read a common headroom of
-9, 10 and -9 codes (-12, 7 and -17 on the present line in the CI run of
6179d41), 34, 0 and 22 retraining events, and a timing margin of 94.34,
56.82 and -165.8 ps, where the present line meets the row at ff with 42.16
ps. The late side set the ff figure (-165.8 ps against -100.7 ps early).
The cause of the ff timing margin was not found, and it must be before the
line goes into the path.

**What stands.** A passive line of either kind that keeps a 41.5 % clock at
full code at ss needs about 50 ps or less of added delay a node, so the reach
that the supply case asks at ff (about 1.3 to 1.55 ns on these paths) takes
24 pairs, and the fixed delay then lengthens the path and the drift that the
reach must cover. Only the lightest varactor candidate (24 pairs of 3/7.5
um inverters with units of 0.42/0.5 um) kept the clock at DAC codes 0 and
127, in 8 samples at ss, and it reached 1127 ps at ff and cost 2.5 times the
present line's CPU time. Varactors that are off still add about half the
delay that switching them on adds, so more reach also raises the delay at
code 0. A regulated supply for the common part of the path, which takes the
supply's share out of the drift, remains the step after this one. This is the sixth recorded attempt on the clock
insertion row and the second on the line under mismatch.

16. Common line, seventh attempt
--------------------------------

**Cause of the candidate's margin at ff.** In the sixth attempt's model
bench at ff (model on schematic block runs) the simulated phase trained the common line at code 45 on the
cold leg and 77 on the hot leg, and the drift then drove the code to 0 and
127, with the victim 255.6 ps early and 321.9 ps late. The candidate's
clock path drifted 835.5 ppm/C over temperature at ff against 277.7 on the
present line, at the same 13.4 ps per ns per % of supply. In a short deck
of the line alone at ff its delay at code 64 moved from 2890 to 3326 ps
between -40 and 125 C (914 ppm/C), where the present line moved from 2268
to 2303 ps (schematic). A ten-stage chain at ff (schematic) traced it to the inverters and to the
units. Inverters of single 4/0.2 and 7.5/0.15 um devices drifted 1079 ppm/C
bare, and those of 0.42/0.15 and 0.84/0.15 um fingers 266 ppm/C. The
kit's narrow bins lose less drive with temperature than its wide ones. The
varactor units add delay in proportion to the charge they take below the
trip point, which grows as their threshold falls with temperature. Units of
0.42/0.72 um added 691 ppm/C and the same in low-threshold devices 473
ppm/C.

**Sizing.** Seven variants of the candidate, with the same units per node,
lines, padding and output stage, were run in the short deck at ff (-40 and
125 C), ss and tt, and in 16 mismatch samples at ss at code 64 (seeds 7201
to 7216, schematic):

.. list-table::
   :header-rows: 1

   * - Inverters (nfet, pfet)
     - Units
     - Range ff / ss (ps)
     - Drift at ff, code 64
     - Duty spread at ss
   * - 4/0.2, 7.5/0.15 um (sixth attempt)
     - 0.42/0.72
     - 1590 / 2521
     - 914 ppm/C
     - 0.738 % rms
   * - 10 x 0.42/0.15, 10 x 0.84/0.15
     - 0.42/0.72
     - 1407 / 2543
     - 174 ppm/C
     - 1.735 % rms
   * - 4/0.2, 7.5/0.15 um
     - lvt 0.42/0.72
     - not run
     - not run
     - 0.942 % rms
   * - 10 x 0.42/0.15, 10 x 0.84/0.15
     - lvt 0.42/0.72
     - 1628 / 2711
     - 174 ppm/C
     - 2.778 % rms
   * - 10 x 0.42/0.15, 8 x 1.0/0.15
     - lvt 0.42/0.72
     - not run
     - not run
     - 2.790 % rms
   * - 3 x 1.4/0.15, 10 x 0.84/0.15
     - lvt 0.42/0.72
     - 1611 / 2423
     - 257 ppm/C
     - 1.178 % rms
   * - 5 x 0.84/0.15, 10 x 0.84/0.15
     - 0.42/0.72
     - 1401 / 2346
     - 264 ppm/C
     - 1.102 % rms
   * - 5 x 0.84/0.15, 8 x 1.0/0.15
     - lvt 0.42/0.72
     - 1798 / 2566
     - 24 ppm/C
     - 1.623 % rms

The 0.42 um nfet fingers set most of the spread. The last variant, 0.84 um
nfet fingers and 1.0 um pfet fingers with low-threshold units, was taken:
it has the most reach at ff for its reach at ss and the least drift, and
its spread is about 5 % of duty at 3 sigma against the DAC's reach of
about 17 % either way at ss.

**Line in the path.** With the line in the path the common bench met every
common row at tt, ss and ff: a range of 2046, 2567 and 1738 ps, steps of
14.8 to 17.9, 19.0 to 21.7 and 12.1 to 16.1 ps, a duty shift of 0.332,
0.366 and 0.411 % and no extra edge (GROWTH 1.0, since code 127 takes 1.85
to 1.92 times code 0). The line drew 11.66 mW at code 64 at tt. The model
bench with its own block runs read a common headroom of 7, 18 and 6 codes,
no retraining event, and a timing margin of 80.23, 55.43 and 128.1 ps at
tt, ss and ff; the clock path drifts 281, 104 and 292 ppm/C. In the short
deck of the receiver, line and spine driver at ss it kept every edge at
DAC codes 33 and 95 (about 41 and 58 % at the line input) at common codes
0, 64, 96 and 127 in 16 mismatch samples (seeds 7301 to 7316), with 34.46 %
the narrowest output duty. Without mismatch it lost the clock at DAC code 0
at common codes 96 and 127 at ss, and at DAC code 127 at code 127 at ss,
1.71 V and -40 C. The path from the pad to ck at ss is longer than with
the present line (model bench block runs, 6582 against 6257 ps), so this
is the seventh recorded attempt at the clock insertion row and it stays
unmet.

**Logic bench on the new sets.** On the parameter sets from the new line's
block runs the logic bench at tt missed four of 104 checks (signoff sim on
commit dce3bfc). In case far_edge the phase that should put the edge
before the longer half of the input beyond the common line's reach no
longer does so: the line reaches 1738 ps at ff, more than a period and the
longer half together, so the logic takes the earlier edge on the common
line alone and the track copy's line never moves, at 42, 50 and 58 % at
the pad. The case stays in as a listed miss; it no longer tests the shift.
In case training_ff the lane gain read 0.385 against the model's 0.409.
The logic measures the gain over a few common codes, and the line's steps
at ff run from 12.1 to 16.1 ps against a mean of 13.7. A gain measured
over a wider span of codes is the fix, not made. The estimator check at
113.7 MHz plus 100 ppm, the miss on the first line's sets, passed. A test
of the headroom table that trained the ff line at code 89, 341 ps from
mid-code on the new table and outside the placement rule, now trains at
code 81.

**Reset release in the lane run.** The first CI run with the new line
(commit 109388d) lost every lane figure at ss: the lane bench found the
divider reset released 3.77 ck periods after ck settled in the lane run,
fewer than the 4 it requires. The release is placed after ck settles in
the clock path block run, whose pad clock starts at once, and with the
longer path the lane's ck settled 3.2 to 3.7 periods later than there at
ss (15.20 ns) against at most 1.5 before. The release margin went from 3
to 5 periods.

**A pending row the sign-off refused.** The second CI run with the new line
(commit 7bc11c8) failed the spec check: a pending row for the energy
stretch row had nothing under it, because the sign-off prints a missed
stretch row without failing it. The stretch figure moved to a project row
of the pending list and to the README and datasheet.

17. Common line carries
-----------------------

**Fault.** In active mode the track loop steps the common line one code per
vote and dithers one code about its lock, so its steps fall on any carry
that the lock and the supply case reach. The line of section 16 put bit 6 on
every pair but each lower bit on a run of pairs of its own: bit 5 on pairs
1 to 12, bit 4 on 13 to 18, bit 3 on 19 to 21 and bits 2 to 0 on 22 to 24.
At a carry the units that arrive and those that leave then lie on different
pairs, so an edge between the two runs when the code changes passes neither
set of loads, or both on the way back. The line always holds four or five
edges, so no moment of the change avoids it. The common bench counted
extra edges only, and the logic and model take a code change as instant and
clean, so no row saw it.

**Benches that show it.** The common bench now steps the line across every
carry into bit 3 or above, at four phases of the clock each way (eight at
31 to 32 and 63 to 64), and prints the largest distance of an edge in
flight beyond the settled edges of the step's two codes (row
common_carry_shift, 10 ps, half of the 20 ps that the timing budget gives
the track loop, since a loop that dithers holds the sampling point within
half a step of its lock). On that line it read 474.04 ps at 31 to 32 at tt,
472.00 at 95 to 96, 203 to 216 at the carries into bit 4, 82 to 98 at those
into bit 3 and 61.62 at 63 to 64 (common bench, signoff sim at tt on commit
563635d). The lane bench at ss now steps the common code across a carry
into bit 4 near the trained code and back, at the lane code that keeps the
sampling point, and compares the bits (row prbs_carry). On that line eight
steps, an eighth of a period apart, across 47 to 48 gave no error in 136
bits; sixteen steps, a sixteenth apart, gave one error in 248 bits (lane
bench at ss, signoff sim on commit be89c29 and on it with the sixteen
steps, schematic), so the bench takes sixteen.

**Interleaving.** Every bit now puts its units on the nodes of the bits that
it trades with: bits 6 to 3 put 8, 4, 2 and 1 units on every node of the 24
pairs, and bits 2, 1 and 0 one unit on each node of 12, 6 and 3 pairs spread
along the line, with a unit tied off on the last 3 pairs. Each node keeps 16
units, as before. Trial copies of the line were run alone (the clock through
100 ohm, the spine driver and 245 fF, one-code steps at eight phases,
schematic), and on commit trials not kept, in the common bench.

- Interleaving alone left a shift in proportion to the units traded. A unit
  that turns on and one that turns off both load their node less than a
  unit at mid-swing, so a swap at once leaves too little delay while the
  lines move. On ideal ramps the shift vanished when the departing lines
  trailed the arriving ones by about 0.4 of a line's edge.
- Predrivers with pfets at 0.7 of a balanced inverter delay every turn-off
  behind the turn-ons of the same change. With select lines of 150 fF a unit
  and the drivers of section 16 this gave 5.42 ps at tt and 5.97 ps at ff,
  but the duty shift over the codes rose to 0.662 % at tt and 0.83 % at ss,
  against 0.5 % and the 0.332 and 0.366 % of the line of runs, and the common
  bench at ss passed its 60 minute time-out (common bench, signoff sim at tt,
  ss and ff on a trial commit, schematic).
- The duty moved with the select lines' kicks: a node that switches draws
  the channel charge of its units from their lines, and with every bit on
  every node each line now takes kicks from all 48 nodes. Select lines held
  by ideal 1 ohm sources gave a smooth duty; grouping the slot bits in runs
  or alternating them did not help. Four times the drive alone gave 48.93 to
  49.28 % at ss over codes 0, 60, 100, 116 and 127, and four times the drive
  and the capacitance 48.94 to 49.19 %, against 48.87 to 49.19 % for the line
  of runs (line alone at ss).
- Cheaper lines failed: 12 pairs of twice the load collapsed the duty at
  high codes and lost the clock at code 127 at ss; one varactor type a node
  moved the duty by 3 % either way; loaded pairs between unloaded ones took
  the duty from 45 to 29 % (line alone at ss).
- With four times the drive the predrivers set how far the turn-offs
  trail. At tt at the step to 64, predrivers of two thirds of the drivers'
  scale left an edge 22.2 ps early, a sixth of it 27.1 ps late and a third
  3.4 ps early (line alone), which the line keeps: 7.4 ps at ss and 3.6 ps
  at ff there.

**Result.** The common bench gives a carry shift of 3.77, 7.41 and 4.11 ps at
tt, ss and ff, each at the step to 64, a duty shift of 0.265, 0.299 and
0.271 %, a range of 2047, 2568 and 1742 ps and steps of 15.39 to 17.25,
19.71 to 20.99 and 12.35 to 15.32 ps, and 11.63 mW at tt (common bench,
signoff sim at each corner on commit fd51c92, schematic). In 16 mismatch
samples of the line alone at ss (seeds 4101 to 4116, schematic) the steps
at 31 to 32, 63 to 64 and 95 to 96 lay within 19.0 to 21.9 ps and the duty at
code 64 spread 1.46 % rms, and the duty moved over codes 0 to 127 by
0.10 to 2.10 %, where the line of runs moved by 0.42 to 1.03 % in four of
the same seeds. That every code now loads every node alike, and so scales
one rise-to-fall imbalance of the whole line, is the likely cause; it was
not tested. The clock bench gives the same insertion within 7 ps at tt and
ss (5152 and 6615 ps, and 4163 ps at ff), the dcc bench meets its rows at
tt and ss, and the lane at ss made no error in 248 bits while the common
code stepped sixteen times across the carry to 48 and back (clock, dcc and
lane benches, signoff sim on commits fd51c92 and f3b9caf, schematic). The line costs about 1.5 times as much
simulation time as the line of runs: the common bench took 1957, 2145 and
1780 CPU seconds at tt, ss and ff against 1270 at tt before.

**Supply case at ss.** On the sets of the interleaved line the model bench
at ss misses rows common_headroom (-7 codes) and duty_no_retraining (20
events). On the cold leg the first 100 ns supply edge moved the path by
about 500 ps, half a forwarded clock period, faster than the track loop
follows; the loop locked one period later and the cold trace reached code
10, and the phases derived from it reach code 0. On the sets of the line of
runs the same edge left the loop 500.4 ps off and it came back, with 18
codes of headroom (model bench at ss on commit be89c29, model on schematic
block runs). The two sets differ by under 9 ps in the path's delay, 3
ppm/C in its drift and 0.01 ps per ns per % in its supply gain, so the
direction that the loop takes after a half-period jump is decided by
picoseconds. The fix is in the clock supply or the track loop, not in the
line, and both rows stay in the pending list.

**Reset release in the lane run.** The first CI run on the interleaved line
(commit 42881a2) lost every lane figure at tt: the lane's ck settled at
14.59 ns, 5.2 periods later than in the clock path block run, and the
divider reset, released five periods after the block run's settling, came
3.77 periods after it, fewer than the 4 that the bench requires. The
release margin went from 5 to 6 periods, a whole period, so that the
release keeps its phase to ck.

18. Supply edges and the quadrature sampler
-------------------------------------------

**Fault.** At ss a 5 % supply change moves the 6.59 ns clock path by
15.1 x 6.59 x 5 = 498 ps, within 2 ps of half a forwarded clock period. A
100 ns supply edge is over within one vote of the track loop (16 samples,
about 0.18 us), so the track sampler is left on the forwarded clock's edge
of the other polarity, where the loop's step law is reversed. The loop's
one-code dither and the moment of the edge then decided whether it walked
back to its own edge or on to the next edge of its polarity, a period later,
after which every lane samples two bits late and the common code runs to an
end of its line. The model bench gave each leg only two fast edges, and the
cold leg at ss stepped to 1.62 V, below the supply range. On the sets of the
line of runs its four edges happened to resolve backward.

**Bench.** Each leg of the environment case now ends with eight 100 ns edges
of 5 % between two levels inside 1.71 to 1.89 V, alternately away and back,
100.029 us apart, so that they meet eight phases of the 4.3 MHz supply tone
and different moments of the loop's votes. A stepped supply outside the
range is slewed back to the corner's own first. A change of the victim's
unwrapped sampling offset of more than half a period across an edge's
window is a move of the track lock to another edge, and it counts as an
event that needs retraining, beside the phases at an end of the common
line. On the loop with one track sampler the bench gave 90 events at ss (the
cold leg's sixth and the hot leg's fifth edge moved the lock a period later,
then 2 ends of the line at the simulated phase and 86 at derived phases)
and -20 codes of headroom, and 0 events and 6 codes at tt and ff (model
bench, signoff sim at each corner on commit 790fc86, model on schematic
block runs).

**Why the loop alone cannot mend it.** A move of +498 ps and one of -502 ps
leave the track sampler at the same point of the forwarded clock. The only
record of the direction is the dozen samples taken during the edge, and
these look like the loop's own runs, because a one-code step against 2 ps
of jitter makes each vote read all high or all low. A faster loop does not
help either: a step takes at least about 70 ns of synchronisers, line
settling and handshake, so no more than two steps fit into the edge. Taking
the edge off the path would need a regulated supply for the common line,
which draws 6.5 mA, or an on-chip filter with a time constant of some
microseconds at that current, neither of which fits the path as built.

**Mend.** A second copy of the track path (the track_copy cell, a deskew line
and a slicer clock buffer) hangs on the track tap, and its slicer samples
the clock pad through a duty sampler flop of its own. The logic sets its
line 24 codes from the track copy's (the other way when the track code is
above 39), which is 133 ps at ff and 223 ps at ss on the deskew line's
steps of 5.5 to 9.3 ps. At every change of the track sampler's decision
the quadrature decision tells whether a rising or a falling edge of the
forwarded clock was crossed, and so whether the sampling point moved later
or earlier. track_loop counts half periods from its edge in the clk_sample
domain, and once the count shows the sampling point past the far edge it
steps back through that edge whatever the vote says. The samples come
every 8.8 ns, in which a 100 ns edge at ss moves the path by 44 ps, well
under the distance between the two samplers, so no crossing is missed. A
crossing of the wrong kind restarts the count from the track sampler. The
first build restarted the count only on a load of the common code, and
training failed with track_fail at ss and ff: the gain measurement jumps
the track code by 48 codes (446 ps at ss), which the count read as a
crossing of the far edge. A new track code now restarts the count after
the next clean vote.

**Result.** With the quadrature sampler the model bench gave 0 events at
tt, ss and ff and 7, 17 and 6 codes of headroom, and the loop came back to
its own edge after all sixteen fast edges of each corner, with up to 4566,
6386 and 2396 bits lost and the link back in its eye within 2.34, 3.24 and
1.28 us (model bench, signoff sim at each corner with --samples 0 on commit
e163ed9, model on schematic block runs that load the track tap with the
quadrature copy's input stage). The logic bench keeps its three listed
misses of case far_edge (signoff sim on commit e163ed9). The lane at tt made
no error in 128 bits at an eye of 0.9643 UI and draws 13.564 pJ/bit, of
which 9.827 is the receive clock path; a deskew line and its buffer draw
about 1.14 pJ/bit at code 32 (datasheet, section 5), so the quadrature copy takes
most of the rise against the 12.14 pJ/bit of the CI run of 7bc11c8, and the
binding 14 pJ/bit is met with 0.44 to spare (lane bench, signoff sim at tt
on commit e163ed9, schematic). The clock bench at tt gives an insertion of
5150.8 ps against 5152.2 before (signoff sim on commit e163ed9). The
quadrature sampler's use depends on no matched pair, because its sample
lies 133 ps or more from the edge that the track sampler crosses, against
a capture gap of the duty sampler of up to 11 ps under mismatch.

19. Training at the ends of the input duty range
-------------------------------------------------

**Fault.** At ss with 42 or 58 % at the clock pad, training ended in idle
with link_up low and track_fail at half the phases of the forwarded clock.
The model bench's new case input_duty, which trains from reset at 42 and
58 % at phases 0, 250, 500 and 750 ps, gave 4 failed points of 8 at ss: 42 %
at 250 and 500 ps and 58 % at 0 and 750 ps (model bench, signoff sim at ss
on commit 4f57be1, RTL on the model, parameter set from the run's own
schematic block runs). Until then the model runs trained at 50 % only, and
the logic bench's cases at 42 and 58 % run on the ff set.

**Cause.** After the lock sweep the gain of the track copy's deskew line
was measured at track codes 8 and 56, set one after the other, a jump of 48
codes with the loop relocking between them. On the ss set these codes lie
444.6 ps apart, more than the 420 ps of the shorter half at 42 or 58 % at
the pad. When the lock sat on the edge that starts the shorter half (the
falling edge at 58 %, the rising edge at 42 %), the jump carried the
sampling point past the next edge, which has the other polarity and on
which track_loop's step direction is reversed. The loop walked away from
it, the summed votes gave a gain out of range, and the gain state set
track_fail. Which edge the lock takes depends on the phase, hence the
split over the phases. At ff the 48 codes are about 264 ps, inside either
half.

**Fix.** The track copy now goes from code 8 back to mid-code 32, where the
loop settles for the same 40 votes, and then on to 56, so that no step is
larger than 24 codes, about 222 ps at ss, against 420 ps. The settings, the
vote counts and the scale of the lane gain are those of before, and the
gain takes 40 more votes. A smaller step of 20 codes (about 370 ps at ss)
would leave about 50 ps to the shorter half and change the gain's scale.

**Result.** The model bench trained at every point of the case with link_up
and no flag at tt, ss and ff (0 failed points of 8 at each; signoff sim of
the model bench at each corner on commit 2108617, model on schematic block
runs). Its other figures kept their values at ff. At ss only the late
timing margin moved, to 55.06 ps against 55.50. At tt the headroom of the
common code reads 6 codes (9 and 6 in the two legs) against 7, the duty
farthest from 50 % through the sweeps 49.45 % against 49.44, the timing
margin 98.9 and 88.43 ps against 98.22 and 89.15, and the worst fast edge
4770 bits lost and 2.445 us against 4566 and 2.34 (the runs of commit
e163ed9). No corner has an event that needs retraining, and every row of
the model bench holds.
