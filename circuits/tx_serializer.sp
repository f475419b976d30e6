* ==============================================================================
* tx_serializer.sp  8:2 CMOS flop tree on the transmit lane
* ==============================================================================

* ------------------------------------------------------------------------------
* Static latch, transparent while ck is high
* ------------------------------------------------------------------------------

.subckt tx_serializer_latch d ck ckb q vdd vss

* input gate
xm1  d   ck   x   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum; the whole tree runs at 1 Gb/s or less
xm2  d   ckb  x   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum; keeps a full high level on x

* storage
xm3  xb  x    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xm4  xb  x    vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.18 as=0.18 pd=1.84 ps=1.84  $ 1.5x nmos for a centred trip point

* clocked keeper, on while ck is low
xm5  kp  xb   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum; only holds x
xm6  x   ck   kp  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xm7  x   ckb  kn  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xm8  kn  xb   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum

* output buffer
xm9  q   xb   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum; drives one latch or mux input
xm10 q   xb   vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.18 as=0.18 pd=1.84 ps=1.84  $ 1.5x nmos

* wire loads
cw_x  x  vss 0.3f
cw_xb xb vss 0.3f
cw_q  q  vss 0.6f

.ends tx_serializer_latch

* ------------------------------------------------------------------------------
* Clocked-inverter 2:1 mux, out = s ? a : b
* ------------------------------------------------------------------------------

.subckt tx_serializer_mux a b s sb out vdd vss

* branch a, on while s is high
xm1  pa  a    vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.18 as=0.18 pd=1.84 ps=1.84  $ stacked pair; 1.5x nmos
xm2  m   sb   pa  vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.18 as=0.18 pd=1.84 ps=1.84  $ clock device next to m
xm3  m   s    na  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xm4  na  a    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum

* branch b, on while s is low
xm5  pb  b    vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.18 as=0.18 pd=1.84 ps=1.84  $ as branch a
xm6  m   s    pb  vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.18 as=0.18 pd=1.84 ps=1.84  $ as branch a
xm7  m   sb   nb  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as branch a
xm8  nb  b    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as branch a

* output inverter
xm9  out m    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ drives the next rank over a short route
xm10 out m    vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 2x nmos against the route load

* wire loads
cw_m  m  vss 0.3f

.ends tx_serializer_mux

* ------------------------------------------------------------------------------
* 2:1 cell: a and b taken on the falling edge of k, a sent while k is high
* ------------------------------------------------------------------------------

.subckt tx_serializer_cell a b k kb out vdd vss

* first bit, flop
xam   a   k   kb  am   vdd vss tx_serializer_latch
xas   am  kb  k   aq   vdd vss tx_serializer_latch

* second bit, flop and retiming latch
xbm   b   k   kb  bm   vdd vss tx_serializer_latch
xbs   bm  kb  k   bq   vdd vss tx_serializer_latch
xbr   bq  k   kb  br   vdd vss tx_serializer_latch

* select
xmux  aq  br  k   kb   out  vdd vss tx_serializer_mux

* wire loads
cw_am am vss 0.75f
cw_aq aq vss 0.75f
cw_bm bm vss 0.75f
cw_bq bq vss 0.75f
cw_br br vss 0.75f

.ends tx_serializer_cell

* ==============================================================================
* Serializer
* ==============================================================================

.subckt tx_serializer d7 d6 d5 d4 d3 d2 d1 d0 ck250 ck250b ck500 ck500b even odd vdd vss

* first rank, word captured on the falling edge of ck250
xe0    d0  d4  ck250  ck250b  e0    vdd vss tx_serializer_cell
xe1    d2  d6  ck250  ck250b  e1    vdd vss tx_serializer_cell
xo0    d1  d5  ck250  ck250b  o0    vdd vss tx_serializer_cell
xo1    d3  d7  ck250  ck250b  o1    vdd vss tx_serializer_cell

* second rank, sampled mid-bit on the falling edge of ck500
xeven  e0  e1  ck500  ck500b  even  vdd vss tx_serializer_cell
xodd   o0  o1  ck500  ck500b  odd   vdd vss tx_serializer_cell

* wire loads
cw_e0   e0   vss 3f
cw_e1   e1   vss 3f
cw_o0   o0   vss 3f
cw_o1   o1   vss 3f
cw_even even vss 1.5f
cw_odd  odd  vss 1.5f

.ends tx_serializer
