# Amethyst-span

Amethyst-span is a die-to-die data slice for chiplets and stacked memory on a
silicon interposer, in SKY130 at 1.8 V. It carries 16 single-ended data lanes
at 2 Gb/s each with a half-rate 1 GHz clock forwarded in quadrature on a lane
of its own. Because data is sent on both clock edges, the duty cycle of the
received clock sets the width of every second bit. The clock receiver
corrects it by trip-point adjustment: the clock is AC-coupled into an inverter
self-biased through a feedback resistor, and a 7-bit current DAC shifts its
trip point. A StrongARM sampler on an unrelated clock compares the slicer
clock with vdd/2, and the logic counts high against low samples to keep the
duty at 50 %. A track sampler on the clock pad, behind a copy of the lane
clock path, holds the sampling point on the forwarded clock edge by moving a
common delay line ahead of the clock spine. The receive clock path is split
by role. The 7-bit common line carries the reach that the track loop and the
margin scan need, and the scan sweeps it for all lanes at once. Each lane
has a short 6-bit deskew line of its own that removes only its skew, so
that its duty holds under mismatch. The SystemVerilog logic trains the link
(DCC search, codes per UI, track lock and gain, lane scan, word and marker
alignment) and runs both loops in the background.

## Block diagram

The diagram shows one data lane, the clock lane and the shared receive clock
path.

```
 transmit die                      interposer                    receive die
 gear word 8b @250M
  tx_serializer 8:2 -> tx_ddr_mux -> tx_driver ==pad==2 mm==pad==+--> rx_slicer (ck)  -> rx_demux 1:4 --+
   (phases I: 1G, 500M, 250M)              neighbour ~~~~~~~~~~~~|    rx_reference (vref)              +--> word
                                                                 +--> rx_slicer (ckb) -> rx_demux 1:4 --+
 word 0x55 -> same path on phases Q ==pad==2 mm==pad==+--> clock_receiver (DCC, 7b) -> common_line (7b) -> spine_driver
                                                      |     -> spine, 16 lanes, 800 um -> deskew_line (6b, lane)
                                                      |     -> slicer_clock_buffer -> ck, ckb, rx_clock_divider
                                                      +--> rx_slicer (track) <- slicer_clock_buffer <- deskew_line (6b, track) <- spine
 clk_sample 113.7 MHz -> duty_sampler (ck) and duty_sampler (track decisions) -> logic
 logic (link_logic): tx_gear, rx_gear, prbs_gen, prbs_check, dcc_loop, track_loop, deskew_search, train_seq, regs
```

## Results

The figures below come from one run of .ci/run in a fresh clone of commit
7bc11c8, which calls `signoff run signoff/lane.toml`, on 22 December 2026.
Every circuit figure is a schematic simulation in ngspice with estimated wire
loads. The lane and model benches run at the DAC, common, track and lane
codes that the logic found on the model at the corner of the run, the dcc
bench at the DAC code that the logic found on a table of its own runs, and
the clock bench at common
code 64 and lane code 32 with a DAC code that it interpolates itself, its
unsampled lane at the trim code that the logic's search reaches for it.
Figures marked model come from the model on parameters from block runs at the
same corner. The logic figures come from the RTL around the model. None
comes from an extracted layout. Rows marked open are listed in
signoff/pending. Rows marked (a) come from the interleaved common line, by
signoff sim of each bench at each corner on commits fd51c92 (common, clock)
and f3b9caf (lane at ss), rows marked (c) from the CI run of 7744125, with
the quadrature sampler and the gain measurement that steps the track copy
through mid-code, and rows marked (d) from signoff sim of the model bench at
each corner and make logic-bench on commit 2108617, whose figures that CI
run repeated; the rest are
from the CI run of 7bc11c8 on the line whose lower bits each sat on a run
of pairs.

| Row | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| channel_loss (dB) | 2.0 to 2.1 | 2.048 | 2.048 | 2.048 | schematic | met |
| prbs_typical, prbs (errors) (c) | 0 | 0 | 0 | 0 | schematic | met on the schematic clock receiver |
| prbs_length (bits compared) (c) | at least 127 | 128 | 128 | 128 | schematic | met |
| eye_width (UI) (c) | at least 0.65 at ss | 0.965 | 0.917 | 0.970 | schematic | met |
| eye_height (mV) (c) | at least 300 at ss | 1788 | 1685 | 1866 | schematic | met |
| model eye width (UI) | | 0.947 | 0.898 | 0.964 | model | |
| model_eye_agreement (%) (c) | at most 20 | 1.82 | 2.12 | 0.66 | model against schematic | met |
| model_centre_agreement (UI) (c) | at most 0.1 | 0.025 | 0.067 | 0.073 | schematic, codes from the model | met |
| energy (pJ/bit) (c) | at most 14 at tt (8 stretch) | 13.59 | 12.53 | 14.84 | schematic | met at tt, stretch missed (the common line draws about 11.7 mW and the quadrature copy about 1.2 pJ/bit) |
| duty_corrected (%) | 47 to 53 at 42, 50, 58 % in | 49.23 to 50.27 | 49.04 to 49.48 | 49.99 to 50.24 | schematic, DAC code from the model | met |
| duty_corrected_mismatch (%) | 47 to 53, 4 samples at 42 and 58 % | 48.43 to 50.86 | | | schematic | met |
| duty_corrected_mismatch_slow (%) | 47 to 53, 4 samples at 42 and 58 % | | 47.62 to 51.60 | | schematic | met; no lost clock in 16 samples of make clock-mismatch at ss and tt |
| dcc_span (%) | at least 11 | 14.95 | 16.93 | 13.48 | schematic, 16-code sweep | met |
| dcc_lsb (%) | at most 0.4 | 0.280 | 0.358 | 0.306 | schematic, 16-code sweep | met |
| duty_supply_step (ms) (d) | at most 3 | 0 | 0 | 0 | model | met |
| duty_no_retraining (events) (d) | 0 | 0 | 0 | 0 | model, sixteen 100 ns supply edges inside 1.71 to 1.89 V | met (90 at ss without the quadrature sampler) |
| duty_temperature_sweep (%) (d) | 47 to 53 | 49.45 | 49.28 | 49.56 | model, sweep at the stepped supply | met |
| model_timing_margin (ps) (d) | at least 0 | 88.43 | 53.29 | 121.0 | model | met |
| common_headroom (codes) (d) | at least 2 | 6 | 17 | 6 | model, 64 phases, trainings at -40 and 125 C | met (-20 at ss without the quadrature sampler) |
| scan_width_stretch (UI) (d) | at least 0.4 (stretch) | 0.5425 | 0.4075 | 0.6425 | model | stretch met |
| train_input_duty (trainings of 8) (d) | 0 | 0 | 0 | 0 | model, 42 and 58 % at the pad at forwarded clock phases 0, 250, 500 and 750 ps | met |
| deskew_range (ps), lane line | at least 300 at ff | 449.1 | 590.2 | 352.1 | schematic, trim code 8 | met |
| deskew_monotonic (ps), lane line | at least 0 | 6.60 | 8.98 | 5.10 | schematic | met, and 5.87 in 4 mismatch samples |
| deskew_step (ps), lane line | at most 25 at ss | | 9.65 | | schematic | met |
| deskew_duty_shift (%), lane line | at most 0.5 | 0.256 | 0.049 | 0.248 | schematic | met |
| deskew_glitch (edges), lane line | 0 | 0 | 0 | 0 | schematic | met |
| deskew_reach (ps), common line (a) | at least 1000 at ff | 2047 | 2568 | 1742 | schematic | met |
| common_monotonic (ps) (a) | at least 0 | 15.39 | 19.71 | 12.35 | schematic | met |
| common_step (ps) (a) | at most 25 at ss | 17.25 | 20.99 | 15.32 | schematic | met |
| common_duty_shift (%) (a) | at most 0.5 | 0.265 | 0.299 | 0.271 | schematic | met |
| common_glitch (edges) (a) | 0 | 0 | 0 | 0 | schematic | met |
| common_carry_shift (ps) (a) | at most 10 | 3.77 | 7.41 | 4.11 | schematic, one-code steps across every carry into bit 3 or above | met |
| prbs_carry (errors) (a) | 0 at ss | | 0 | | schematic, 248 bits, sixteen steps across the carry to 48 and back | met |
| slicer_offset (mV) | within 40, 3 sigma | 25.0 | | | schematic | met (10 samples at tt) |
| sampler_bias (ps) | at most 5 | 0.83 | 0.52 | 0.23 | schematic | met |
| clock_insertion (ps) (c) | at most 4500 at ss | 5151 | 6616 | 4163 | schematic | open: seven recorded attempts at the common line |
| clock_spine_edges (ps) | at most 80 at ss | 47.2 | 54.8 | 39.2 | schematic | met |
| clock_lane_duty (%) | 47 to 53 | 49.78 | 49.47 | 50.13 | schematic, unsampled lane at its trained trim code | met |
| clock_lane_duty_mismatch (%) | 47 to 53, 4 samples | 49.94 to 50.63 | | | schematic, at the trained trim code | met |
| clock_startup (ns) | at most 40 | 16.1 | 18.6 | 11.2 | schematic | met (worst of 42, 50 and 58 % input) |
| logic_bench (failed checks) (d) | 0 | 3 | | | RTL on the model | open: listed misses of case far_edge |
| logic_calibration_timeout (flag) | at least 1 | 1 | | | RTL on the model | met |
| logic_reset (unknown outputs) | 0 | 0 | | | RTL in Icarus | met |
| flow rows | | | | | | open: flow not built |

Each lane line carries a 4-bit duty trim, which training sets once for every
lane but the sampled one from the lane's own duty sampler. The unsampled
lane's duty was run in 16 mismatch samples at tt and ss by `make
clock-mismatch` outside CI on commit dce3bfc (schematic, at the trim code
that the logic's search reaches on the lane's duty at code 8, on the
parameter set's trim table). At tt its offset from the sampled lane at trim
code 8 spread 0.82 % rms, and trimmed it lay between 49.46 and 50.63 %,
0.30 % rms, 0.91 % at three sigma against the 0.9 % that the duty budget
gives the lanes' own mismatch. At ss it lay between 49.04 and 49.89 %,
0.27 % rms. No sample lost the clock at either corner, and every sample's
DAC code for 50 % at ck lay at least 45 codes from either end. The clock
bench trims on the transistor duty, so each lane sampler's own offset,
which reached 11 ps in four samples of the dcc bench, is not in these
figures.

The CPU time below is what each bench printed in the run of .ci/run on
commit 7744125, in a fresh clone on a machine of 8 cores (the common and
deskew decks from ngspice's own process record). No bench reads another's
block runs or keeps a cache, so the model bench and the model fault simulate
their own. The run took 88.0 minutes (5281 s), within the 120 that CI
allows and over the 30 aimed at: 4191 s for the spec stage and 984 s for
the planted faults. The next run, on commit af7bed1 with the same decks,
took 103.2 minutes (6190 s) on the same machine. The same decks but for the model bench's input duty
case took 119.3 minutes on commit 81d6bee on the machine of that run, also
of 8 cores, which ran the lane at tt in 32.5 CPU minutes against 21.8 here,
so CPU time moves by about 1.5 times between the machines.

| Bench | Runs | CPU minutes |
|---|---|---|
| common | 7 | 177.2 (31.5 to 37.9 at the corners, 17.9 to 19.2 a mismatch sample) |
| dcc | 25 | 95.9 (3.3 to 4.3 a run, its table from its own runs) |
| lane | 3 | 92.9 (tt 21.8, ss 35.9, ff 35.1) |
| model | 3 | 41.9 (tt 14.0, ss 13.3, ff 14.6, each with its eight input duty trainings in a process beside the environment case) |
| clock | 13 | 40.9 (4.1 to 5.5 at 50 %, 1.1 to 1.3 at 42 and 58 %) |
| deskew | 7 | 18.8 (3.1 to 3.2 at the corners, 2.2 to 2.6 a mismatch sample) |
| logic | 1, six groups side by side | 6.7 |
| slicer, sampler, tx, channel, reset | 19 | under 1 (wall time) |
| faults (each reruns its row on a patched copy) | 3 | 984 s of wall time; their CPU time was not summed |

The command benches (lane, dcc, clock, model and logic) printed 278.2 CPU
minutes in all before the decks and the faults, and all benches 474.2.
The last sign-off on the landing machine was reported at 98 CPU minutes for
the command benches; that run's logs were not read here. Five runs pass the
25 CPU minutes that no run may take: the lane at ss and ff and the common
bench at tt, ss and ff. ci_time stays in signoff/pending.

The figures that follow are from the CI run of 7bc11c8 (table not repeated).
The whole run took 1866 s (31.1 minutes) on 8 cores and about 197 CPU
minutes, over the 30 minutes and within the 240 CPU minutes aimed at, and
its longest single run was the lane at ff with 14.5 CPU minutes against 25.
The common line of 24 pairs nearly doubled the common bench and lengthened
the lane and model benches. The same decks of 6179d41 took 78.8 minutes
and about 425 CPU minutes on another machine, so CPU time moves by a
factor of about 2.5 between the machines that CI has run on, and a machine
of two cores would take about 1.7 hours on this one's figures.

## Use

The lane at the typical corner, with every block as transistors:

    make lane

One bench at one corner, for example the clock path bench:

    make bench BENCH=clock CORNER=ss

The model bench at one corner runs the block runs, writes the parameter set
into its run folder and trains the logic on it, in 826 CPU seconds at tt (signoff sim on commit 2108617, with its input duty trainings):

    make bench BENCH=model CORNER=tt

The logic:

| Target | Does |
|---|---|
| make lint | Verilator lint of every module with -Wall |
| make synth | Yosys synthesis of link_logic, failing on any latch |
| make reset | Icarus reset test, counts outputs that are X or Z after reset |
| make harness | Verilator build of the logic harness that the benches read |
| make logic-bench | self-checking bench on the loop model, cocotb on Verilator |
| make logic-sweep | phase sweep at ff, about 22 CPU minutes, outside CI |
| make trace-plot | training trace from the last logic bench run |
| make receiver-extremes | clock receiver at extreme input duty, outside CI |
| make crossed | each block's shortest bench at four crossed corners, outside CI |
| make clock-mismatch | clock bench in 16 mismatch samples at CORNER (tt by default) on MISMATCH_JOBS cores (2 by default), each sample's DAC code, its distance from either end and a lost clock, then the unsampled lane's duty spread, outside CI |
| make parameter-sets | model bench at tt, ss and ff, spliced into tests/cases/model_*.toml by blocks/commit_set.py, outside CI |
| make plots | channel loss, eye and margin-scan plots under doc/ |

Install the Python packages and pass lint, synthesis, the tests and the
sign-off run, as CI does:

    make check

The lane, model and dcc benches first run the blocks at the corner of the
run and write the model's parameter set into their run folder. The logic
then trains on the model through cocotb, and the lane and the duty check run
on transistors at the codes it found. No bench reads another's runs and
none keeps a cache, so a planted fault or a mismatch sample reaches every
figure that it could move. The dcc bench builds its table of duty against
DAC code from its own receiver sweep and two whole-path runs at its input
duty and sample.

The project needs the `signoff` command of this machine. It is the
project's sign-off, and `signoff run signoff/lane.toml` ends in one verdict
line: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure
is listed in signoff/pending, which `make check` prints first. The project
also needs ngspice 45, Icarus Verilog 13, Verilator 5, Yosys with read_slang,
and Python 3.11 with numpy, matplotlib, pytest and cocotb 2.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, the thirteen leaf cells of the sign-off |
| circuits/top/ | composite levels: tx_lane, rx_lane, clock_path, lane |
| channel/ | interposer channel model, its sweep and loss plot |
| benches/ | ngspice decks and the command benches (lane, dcc, clock, logic, reset) |
| logic/rtl/ | SystemVerilog of link_logic, one module a file |
| logic/tb/ | reset test, cocotb harness and cases of the logic bench |
| waveforms/ | waveform and bit measurements used by the benches |
| blocks/ | block runs at the corner of a bench run, which give the model its parameters |
| model/ | the model: peak-distortion eye, timing and voltage budgets, margin scan, and the loop model that the logic trains on |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurements, benches and model; inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet, design notes, design review table and plots |
