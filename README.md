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

RESULTS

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
| model/ | waveform and bit measurements used by the benches |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurements and the channel; inputs in tests/cases/ |
| doc/ | datasheet, design notes, design review table and plots |
