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
8e452df, which calls `signoff run signoff/lane.toml`, on 20 December 2026.
Every circuit figure is a schematic simulation in ngspice with estimated wire
loads. The logic figures come from the RTL around the loop model. None comes
from an extracted layout or from the peak-distortion model, which are not
built yet. Rows marked open are listed in signoff/pending.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| channel_loss (dB) | 2.0 to 2.1 | 2.048 | 2.048 | 2.048 | met |
| prbs_typical, prbs (errors) | 0 | 0 | 0 | 0 | met on the schematic clock receiver |
| prbs_length (bits compared) | at least 127 | 176 | 176 | 176 | met |
| eye_width (UI) | at least 0.65 at ss | 0.967 | 0.921 | 0.972 | met |
| eye_height (mV) | at least 300 at ss | 1784 | 1692 | 1865 | met |
| model_centre_agreement (UI) | at most 0.1 | 0.040 | 0.033 | 0.031 | met, on the bench's own codes |
| energy (pJ/bit) | at most 14 at tt (8 stretch) | 6.65 | 6.13 | 7.37 | met, stretch met |
| dcc_span (%) | at least 11 | 14.89 | 17.04 | 13.29 | met |
| dcc_lsb (%) | at most 0.4 | 0.287 | 0.334 | 0.299 | met |
| deskew_range, deskew_reach, deskew_common_reach (ps) | at least 300, 750 and 950 at ff | 1313 | 1780 | 1015 | met |
| deskew_monotonic (ps) | at least 0 | 8.2 | 13.1 | 6.9 | met, and 6.6 in 4 mismatch samples |
| deskew_step (ps) | at most 25 at ss | 13.6 | 16.6 | 9.2 | met |
| deskew_duty_shift (%) | at most 0.5 | 0.455 | 0.447 | 0.443 | met |
| deskew_glitch (edges) | 0 | 0 | 0 | 0 | met |
| slicer_offset (mV) | within 40, 3 sigma | 25.0 | | | met (10 samples at tt) |
| sampler_bias (ps) | at most 5 | 0.58 | 0.04 | 0.30 | met |
| clock_insertion (ps) | at most 4500 at ss | 6647 | 8959 | 5139 | open: two 34-stage deskew lines |
| clock_spine_edges (ps) | at most 80 at ss | 38.4 | 47.4 | 33.5 | met |
| clock_lane_duty (%) | 47 to 53 | 49.81 | 50.48 | 49.81 | met |
| clock_lane_duty_mismatch (%) | 47 to 53, 4 samples | 47.32 to 65.16 | | | open: deskew line mismatch |
| clock_startup (ns) | at most 40 | 22.6 | 20.9 | 13.1 | met (worst of 42, 50 and 58 % input) |
| logic_bench (failed checks) | 0 | 0 | | | met, 72 checks in 12 cases |
| logic_calibration_timeout (flag) | at least 1 | 1 | | | met |
| logic_reset (unknown outputs) | 0 | 0 | | | met |
| duty_corrected, duty_corrected_mismatch | 47 to 53 % | | | | open: needs the code found by the logic on the model at each corner |
| model_eye_agreement, model rows | | | | | open: peak-distortion model and model bench not built |
| flow rows | | | | | open: flow not built |

The CPU time of that run by bench is given below. Lane, clock and logic print
their own CPU time. For the other benches the table gives the wall time of
each single-threaded run from its run folder, which overstates CPU time
because up to about 11 processes shared the 8 cores.

| Bench | Runs | Minutes | Kind |
|---|---|---|---|
| lane | 3 | 108.2 (tt 35.2, ss 27.9, ff 45.1) | CPU, printed |
| clock | 13 | 48.6 (5.1 to 6.0 at 50 %, 1.6 to 2.0 at 42 and 58 %) | CPU, printed |
| logic | 1, four simulations side by side | 23.2 | CPU, printed |
| deskew | 7 | 87.2 (up to 14.3 a run) | wall |
| dcc | 17 | 9.8 | wall |
| slicer, sampler, tx, channel, reset | 19 | 1.9 | wall |
| faults (logic bench on the patched copy) | 1 | 6.4 | wall |

The whole run took 3268 s (54.5 minutes) on 8 cores, against the 30 minutes
aimed at, and its longest single run was the lane at ff with 45.1 CPU
minutes, against 25. Both stay open in signoff/pending as ci_time.

## Use

The lane at the typical corner, with every block as transistors:

    make lane

One bench at one corner, for example the clock path bench:

    make bench BENCH=clock CORNER=ss

The logic:

| Target | Does |
|---|---|
| make lint | Verilator lint of every module with -Wall |
| make synth | Yosys synthesis of link_logic, failing on any latch |
| make reset | Icarus reset test, counts outputs that are X or Z after reset |
| make logic-bench | self-checking bench on the loop model, cocotb on Verilator |
| make logic-sweep | phase sweep at ff, about 24 CPU minutes, outside CI |
| make trace-plot | training trace from the last logic bench run |
| make receiver-extremes | clock receiver at extreme input duty, outside CI |

Install the Python packages and pass lint, synthesis, the tests and the
sign-off run, as CI does:

    make check

The lane bench still chooses its DAC, common-line and lane codes from its own
block run of the clock path at the corner of the run, not from codes found by
the logic on the model. signoff/pending says so too.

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
| model/ | loop model of the lane that the logic bench closes its loops around |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurements, benches and model; inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet, design notes, design review table and plots |
