* ==============================================================================
* tx_ddr_mux.sp  Half-rate 2:1 mux onto the driver
* ==============================================================================

* ------------------------------------------------------------------------------
* Static latch, transparent while ck is high
* ------------------------------------------------------------------------------

.subckt tx_ddr_mux_latch d ck ckb q vdd vss

* input gate
xm1  d   ck   x   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum; settles well inside 500 ps at ss
xm2  d   ckb  x   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum; keeps a full high level on x

* storage
xm3  xb  x    vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum
xm4  xb  x    vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.18 as=0.18 pd=1.84 ps=1.84  $ 1.5x nmos for a centred trip point

* clocked keeper, on while ck is low
xm5  kp  xb   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum; only holds x
xm6  x   ck   kp  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xm7  x   ckb  kn  vss sky130_fd_pr__nfet_01v8 w=1.1  l=0.15 ad=0.32 as=0.32 pd=2.78 ps=2.78  $ minimum
xm8  kn  xb   vss vss sky130_fd_pr__nfet_01v8 w=1.1  l=0.15 ad=0.32 as=0.32 pd=2.78 ps=2.78  $ minimum

* output buffer
xm9  q   xb   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum; drives one latch or mux input
xm10 q   xb   vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.18 as=0.18 pd=1.84 ps=1.84  $ 1.5x nmos

* wire loads
cw_x  x  vss 0.3f
cw_xb xb vss 0.3f
cw_q  q  vss 0.6f

.ends tx_ddr_mux_latch

* ==============================================================================
* DDR mux, out = ck1g ? even : odd
* ==============================================================================

.subckt tx_ddr_mux even odd ck1g ck1gb out vdd vss

* even bit, flop on the falling edge of ck1g
xem  even    ck1g   ck1gb  even_m  vdd vss tx_ddr_mux_latch
xes  even_m  ck1gb  ck1g   even_q  vdd vss tx_ddr_mux_latch

* odd bit, flop and retiming latch
xom  odd     ck1g   ck1gb  odd_m   vdd vss tx_ddr_mux_latch
xos  odd_m   ck1gb  ck1g   odd_q   vdd vss tx_ddr_mux_latch
xor  odd_q   ck1g   ck1gb  odd_r   vdd vss tx_ddr_mux_latch

* Each output edge passes one stack and one inverter device of the other
* type. Stacks and inverter are sized together so that their drifts over the
* corners cancel in the output duty.

* even branch, on while ck1g is high
xm1  pe   even_q  vdd  vdd  sky130_fd_pr__pfet_01v8 w=3.4  l=0.15 ad=0.99 as=0.99 pd=7.38 ps=7.38  $ 3.1x nmos; sized with xm9 for duty over corners
xm2  m    ck1gb   pe   vdd  sky130_fd_pr__pfet_01v8 w=3.4  l=0.15 ad=0.99 as=0.99 pd=7.38 ps=7.38  $ as xm1; clock device next to m
xm3  m    ck1g    ne   vss  sky130_fd_pr__nfet_01v8 w=1.1  l=0.15 ad=0.32 as=0.32 pd=2.78 ps=2.78  $ sized with xm9 for duty over corners
xm4  ne   even_q  vss  vss  sky130_fd_pr__nfet_01v8 w=1.1  l=0.15 ad=0.32 as=0.32 pd=2.78 ps=2.78  $ as xm3

* odd branch, on while ck1g is low
xm5  po   odd_r   vdd  vdd  sky130_fd_pr__pfet_01v8 w=3.4  l=0.15 ad=0.99 as=0.99 pd=7.38 ps=7.38  $ as the even branch
xm6  m    ck1g    po   vdd  sky130_fd_pr__pfet_01v8 w=3.4  l=0.15 ad=0.99 as=0.99 pd=7.38 ps=7.38  $ as the even branch
xm7  m    ck1gb   no   vss  sky130_fd_pr__nfet_01v8 w=1.1  l=0.15 ad=0.32 as=0.32 pd=2.78 ps=2.78  $ as the even branch
xm8  no   odd_r   vss  vss  sky130_fd_pr__nfet_01v8 w=1.1  l=0.15 ad=0.32 as=0.32 pd=2.78 ps=2.78  $ as the even branch

* output inverter
xm9  out  m       vss  vss  sky130_fd_pr__nfet_01v8 w=0.9  l=0.15 ad=0.26 as=0.26 pd=2.38 ps=2.38  $ fanout 3 into the predriver; trims the duty
xm10 out  m       vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.1  l=0.15 ad=0.61 as=0.61 pd=4.78 ps=4.78  $ 2.3x nmos

* wire loads
cw_even_m  even_m  vss 0.75f
cw_even_q  even_q  vss 0.75f
cw_odd_m   odd_m   vss 0.75f
cw_odd_q   odd_q   vss 0.75f
cw_odd_r   odd_r   vss 0.75f
cw_m       m       vss 0.45f
cw_out     out     vss 1.5f

.ends tx_ddr_mux
