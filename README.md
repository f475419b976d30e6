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
common delay line ahead of the clock spine. The SystemVerilog logic trains
the link (DCC search, track scan and lock, lane scan, word and marker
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
 word 0x55 -> same path on phases Q ==pad==2 mm==pad==+--> clock_receiver (DCC, 7b) -> deskew_line (common) -> spine_driver
                                                      |     -> spine, 16 lanes, 800 um -> deskew_line (lane)
                                                      |     -> slicer_clock_buffer -> ck, ckb, rx_clock_divider
                                                      +--> rx_slicer (track) <- slicer_clock_buffer <- deskew_line (track) <- spine
 clk_sample 113.7 MHz -> duty_sampler (ck) and duty_sampler (track decisions) -> logic
 logic (link_logic): tx_gear, rx_gear, prbs_gen, prbs_check, dcc_loop, track_loop, deskew_search, train_seq, regs
```

## Results

The figures below come from one run of .ci/run in a fresh clone of commit
1daa05e, which calls `signoff run signoff/lane.toml`, on 21 December 2026.
Every circuit figure is a schematic simulation in ngspice with estimated wire
loads, at the DAC, common, track and lane codes that the logic found on the
model at the corner of the run. Figures marked model come from the model on
parameters from block runs at the same corner. The logic figures come from
the RTL around the model. None comes from an extracted layout. Rows marked
open are listed in signoff/pending.

| Row | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| channel_loss (dB) | 2.0 to 2.1 | 2.048 | 2.048 | 2.048 | schematic | met |
| prbs_typical, prbs (errors) | 0 | 0 | 0 | 0 | schematic | met on the schematic clock receiver |
| prbs_length (bits compared) | at least 127 | 128 | 128 | 128 | schematic | met |
| eye_width (UI) | at least 0.65 at ss | 0.966 | 0.919 | 0.971 | schematic | met |
| eye_height (mV) | at least 300 at ss | 1779 | 1696 | 1875 | schematic | met |
| model eye width (UI) | | 0.947 | 0.898 | 0.964 | model | |
| model_eye_agreement (%) | at most 20 | 1.91 | 2.33 | 0.72 | model against schematic | met |
| model_centre_agreement (UI) | at most 0.1 | 0.058 | 0.030 | 0.094 | schematic, codes from the model | met |
| energy (pJ/bit) | at most 14 at tt (8 stretch) | 6.64 | 6.10 | 7.37 | schematic | met, stretch met |
| duty_corrected (%) | 47 to 53 at 42, 50, 58 % in | 49.74 to 49.81 | 49.84 to 50.45 | 49.78 to 50.15 | schematic, codes from the model | met |
| duty_corrected_mismatch (%) | 47 to 53, 4 samples at 42 and 58 % | 48.31 to 50.92 | | | schematic | met |
| dcc_span (%) | at least 11 | 14.99 | 17.01 | 13.39 | schematic | met |
| dcc_lsb (%) | at most 0.4 | 0.305 | 0.342 | 0.267 | schematic | met |
| duty_supply_step (ms) | at most 3 | 0 | 0 | 0 | model | met |
| duty_no_retraining (events) | 0 | 0 | 0 | 0 | model | met |
| duty_temperature_sweep (%) | 47 to 53 | 49.29 | 50.89 | 50.50 | model | met |
| model_timing_margin (ps) | at least 0 | 49.4 | -11.4 | 102.1 | model | open: 8.9 ns clock path at ss |
| scan_width_stretch (UI) | at least 0.4 (stretch) | 0.443 | 0.248 | 0.584 | model | stretch missed at ss |
| deskew_range, deskew_reach, deskew_common_reach (ps) | at least 300, 750 and 950 at ff | | | 1016 | schematic | met |
| deskew_monotonic (ps) | at least 0 | 8.2 | 13.1 | 6.9 | schematic | met, and 6.6 in 4 mismatch samples |
| deskew_step (ps) | at most 25 at ss | | 16.6 | | schematic | met |
| deskew_duty_shift (%) | at most 0.5 | 0.455 | 0.447 | 0.443 | schematic | met |
| deskew_glitch (edges) | 0 | 0 | 0 | 0 | schematic | met |
| slicer_offset (mV) | within 40, 3 sigma | 25.0 | | | schematic | met (10 samples at tt) |
| sampler_bias (ps) | at most 5 | 0.83 | 0.52 | 0.23 | schematic | met |
| clock_insertion (ps) | at most 4500 at ss | | 8959 | | schematic | open: two 34-stage deskew lines |
| clock_spine_edges (ps) | at most 80 at ss | | 47.4 | | schematic | met |
| clock_lane_duty (%) | 47 to 53 | 49.81 | 50.48 | 49.81 | schematic | met |
| clock_lane_duty_mismatch (%) | 47 to 53, 4 samples | 47.32 to 65.16 | | | schematic | open: deskew line mismatch |
| clock_startup (ns) | at most 40 | 22.6 | | | schematic | met (worst of every corner and input) |
| logic_bench (failed checks) | 0 | 0 | | | RTL on the model | met |
| logic_calibration_timeout (flag) | at least 1 | 1 | | | RTL on the model | met |
| logic_reset (unknown outputs) | 0 | 0 | | | RTL in Icarus | met |
| flow rows | | | | | | open: flow not built |

The CPU time of that run by bench is given below. The command benches print
their own CPU time. For the deck benches the table gives the wall time of
each single-threaded run from its run folder, which overstates CPU time
because more processes than cores shared the machine.

| Bench | Runs | Minutes | Kind |
|---|---|---|---|
| lane | 3 | 84.6 (tt 27.0, ss 22.1, ff 35.5) | CPU, printed |
| dcc | 17 | 69.6 (3.4 to 5.6 a run) | CPU, printed |
| clock | 13 | 42.1 (4.0 to 5.2 at 50 %, 1.4 to 1.6 at 42 and 58 %) | CPU, printed |
| model | 3 | 30.5 (tt 10.1, ss 9.8, ff 10.6) | CPU, printed |
| logic | 1, four simulations side by side | 13.1 | CPU, printed |
| deskew | 7 | 72.7 (9.3 to 10.9 a run) | wall |
| slicer, sampler, tx, channel, reset | 19 | 1.5 | wall |
| faults (each reruns its row on a patched copy, two cores each) | 3 | 15.1 (model fault 8.9 to 9.6 CPU minutes a corner) | wall |

The whole run took 3428 s (57.1 minutes) on 8 cores, 40 minutes of benches
and 15 of planted faults, against the 30 minutes aimed at, and its longest
single run was the lane at ff with 35.5 CPU minutes, against 25. Both stay
open in signoff/pending as ci_time. The run before it, on commit 0f1cacf,
whose decks are the same, gave the same figures in 69.4 minutes, so these
times vary by about a fifth from run to run. The run on 7e32c1d, before the
changes of section 11 of the design notes, took 84.3. The block runs of a
bench share three workers, and the benches read one Verilator build of the
logic harness that make leaves (design notes, section 11). The clock path
with its two 34-stage deskew lines sets most of the cost: the lane's PRBS
run, the block runs of the whole path in the lane, model and dcc benches,
and the clock and deskew benches. A shorter line is out of reach after three
attempts (design notes, sections 6 and 7).

## Use

The lane at the typical corner, with every block as transistors:

    make lane

One bench at one corner, for example the clock path bench:

    make bench BENCH=clock CORNER=ss

The model bench at one corner runs the block runs, writes the parameter set
into its run folder and trains the logic on it, in about 10 CPU minutes:

    make bench BENCH=model CORNER=tt

The logic:

| Target | Does |
|---|---|
| make lint | Verilator lint of every module with -Wall |
| make synth | Yosys synthesis of link_logic, failing on any latch |
| make reset | Icarus reset test, counts outputs that are X or Z after reset |
| make harness | Verilator build of the logic harness that the benches read |
| make logic-bench | self-checking bench on the loop model, cocotb on Verilator |
| make logic-sweep | phase sweep at ff, about 24 CPU minutes, outside CI |
| make trace-plot | training trace from the last logic bench run |
| make receiver-extremes | clock receiver at extreme input duty, outside CI |
| make crossed | each block's shortest bench at four crossed corners, outside CI |
| make plots | channel loss, eye and margin-scan plots under doc/ |

Install the Python packages and pass lint, synthesis, the tests and the
sign-off run, as CI does:

    make check

The lane, model and dcc benches first run the blocks at the corner of the
run and write the model's parameter set into their run folder. The logic
then trains on the model through cocotb, and the lane and the duty check run
on transistors at the codes it found.

The project needs the `signoff` command of this machine. It is the
project's sign-off, and `signoff run signoff/lane.toml` ends in one verdict
line: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure
is listed in signoff/pending, which `make check` prints first. The project
also needs ngspice 45, Icarus Verilog 13, Verilator 5, Yosys with read_slang,
and Python 3.11 with numpy, matplotlib, pytest and cocotb 2.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, the twelve leaf cells of the sign-off |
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
