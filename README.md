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
common delay line ahead of the clock spine.

## Block diagram

The diagram shows one data lane, the clock lane and the shared receive clock
path.

```
 transmit die                      interposer                    receive die
 gear word 8b @250M
  tx_serializer 8:2 -> tx_ddr_mux -> tx_driver ==pad==2 mm==pad==+--> rx_slicer (ck)  -> rx_demux 1:4 --+
   (phases I: 1G, 500M, 250M)              neighbour ~~~~~~~~~~~~|    rx_reference (vref)              +--> word
                                                                 +--> rx_slicer (ckb) -> rx_demux 1:4 --+
 word 0x55 -> same path on phases Q ==pad==2 mm==pad==+--> clock_receiver (DCC, 7b) -> deskew_line (common)
                                                      |     -> spine, 16 lanes, 800 um -> deskew_line (lane)
                                                      |     -> slicer_clock_buffer -> ck, ckb, rx_clock_divider
                                                      +--> rx_slicer (track) <- slicer_clock_buffer <- deskew_line (track) <- spine
 clk_sample 113.7 MHz -> duty_sampler (ck) and duty_sampler (track decisions) -> logic
```

## Results

The figures below come from one sign-off run, `signoff run
signoff/lane.toml` as .ci/run calls it, on 20 December 2026. Every one is a
schematic simulation in ngspice with estimated wire loads. None comes from an
extracted layout or from the model, which are not built yet. Rows marked
open are listed in signoff/pending.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| channel_loss (dB) | 2.0 to 2.1 | 2.048 | 2.048 | 2.048 | met |
| prbs_typical, prbs (errors) | 0 | 0 | 0 | 0 | met on the schematic clock receiver |
| prbs_length (bits compared) | at least 127 | 176 | 176 | 176 | met |
| eye_width (UI) | at least 0.65 at ss | 0.967 | 0.922 | 0.972 | met |
| eye_height (mV) | at least 300 at ss | 1783 | 1691 | 1877 | met |
| model_centre_agreement (UI) | at most 0.1 | 0.040 | 0.032 | 0.015 | met, on the bench's own codes |
| energy (pJ/bit) | at most 14 at tt (8 stretch) | 6.21 | 5.70 | 6.89 | met, stretch met |
| dcc_span (%) | at least 11 | 14.89 | 17.04 | 13.29 | met |
| dcc_lsb (%) | at most 0.4 | 0.287 | 0.334 | 0.299 | met |
| deskew_range, deskew_reach (ps) | at least 300, 750 at ff | 1313 | 1780 | 1015 | met |
| deskew_monotonic (ps) | at least 0 | 8.2 | 13.1 | 6.9 | met, and 6.6 in 4 mismatch samples |
| deskew_step (ps) | at most 25 at ss | 13.6 | 16.6 | 9.1 | met |
| deskew_duty_shift (%) | at most 0.5 | 0.455 | 0.447 | 0.443 | met |
| deskew_glitch (edges) | 0 | 0 | 0 | 0 | met |
| slicer_offset (mV) | within 40, 3 sigma | 25.0 | | | met (10 samples at tt) |
| sampler_bias (ps) | at most 5 | 0.58 | 0.04 | 0.30 | met |
| duty_corrected, duty_corrected_mismatch | 47 to 53 % | | | | open: needs the code found by the logic |
| model_eye_agreement, model rows | | | | | open: model not built |
| logic, reset and flow rows | | | | | open: logic not built |

The whole CI run took 41 minutes of wall time and 192 CPU minutes on 8 cores,
of which each lane run took 23 to 40 CPU minutes.

## Use

The lane at the typical corner, with every block as transistors:

    make lane

Install the Python packages and pass the tests and the sign-off run, as CI
does:

    make check

Until the logic and the model are built, the lane bench chooses its DAC,
common-line and lane codes from its own block run of the clock path at the
corner of the run, not from codes found by the logic on the model.
signoff/pending says so too.

The project needs the `signoff` command of this machine, ngspice 45 and
Python 3.11 with numpy. `signoff run signoff/lane.toml` ends in one verdict
line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failure is listed in signoff/pending, which `make check` prints first.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, the eleven leaf cells of the sign-off |
| circuits/top/ | composite levels: tx_lane, rx_lane, clock_path, lane |
| channel/ | interposer channel model, its sweep and loss plot |
| benches/ | ngspice decks and the lane and dcc command benches |
| waveforms/ | waveform and bit measurements used by the benches |
| model/ | loop and link model of the lane |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurements and the channel; inputs in tests/cases/ |
| doc/ | datasheet, design notes, design review table and plots |
