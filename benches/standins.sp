* ==============================================================================
* standins.sp  Behavioural stand-ins for closing the lane early
* ==============================================================================
* Included after the blocks, so that a block already in the netlist wins.

.model standin_switch sw vt={vdd/2} vh=0.01 ron=200 roff=1e12

* level restore with a real edge
.subckt standin_restore a y vdd vss
b1 n vss v = v(vdd,vss)*(0.5 + 0.5*tanh(30*(v(a,vss) - v(vdd,vss)/2)))
r1 n y 1k
c1 y vss 20f
.ends standin_restore

.subckt standin_latch d en q vdd vss
s1 d n en vss standin_switch
c1 n vss 20f
xr n q vdd vss standin_restore
.ends standin_latch

.subckt standin_flop d ck q vdd vss
b1 ckb vss v = v(vdd,vss) - v(ck,vss)
xm d ckb m vdd vss standin_latch
xs m ck q vdd vss standin_latch
.ends standin_flop

.subckt standin_mux a b sel y vdd vss
b1 n vss v = v(sel,vss) > v(vdd,vss)/2 ? v(a,vss) : v(b,vss)
xr n y vdd vss standin_restore
.ends standin_mux

* transmit
.subckt tx_serializer d7 d6 d5 d4 d3 d2 d1 d0 ck250 ck250b ck500 ck500b even odd vdd vss
xc0 d0 ck250b c0 vdd vss standin_flop
xc1 d1 ck250b c1 vdd vss standin_flop
xc2 d2 ck250b c2 vdd vss standin_flop
xc3 d3 ck250b c3 vdd vss standin_flop
xc4 d4 ck250b c4 vdd vss standin_flop
xc5 d5 ck250b c5 vdd vss standin_flop
xc6 d6 ck250b c6 vdd vss standin_flop
xc7 d7 ck250b c7 vdd vss standin_flop
xe02 c0 c2 ck500 e02 vdd vss standin_mux
xe46 c4 c6 ck500 e46 vdd vss standin_mux
xo13 c1 c3 ck500 o13 vdd vss standin_mux
xo57 c5 c7 ck500 o57 vdd vss standin_mux
xe e46 e02 ck250 even vdd vss standin_mux
xo o57 o13 ck250 odd vdd vss standin_mux
.ends tx_serializer

.subckt tx_ddr_mux even odd ck1g ck1gb out vdd vss
xlo odd ck1g oddl vdd vss standin_latch
xm even oddl ck1g out vdd vss standin_mux
.ends tx_ddr_mux

.subckt tx_driver in pad vdd vss
b1 n vss v = v(vdd,vss)*(0.5 + 0.5*tanh(30*(v(in,vss) - v(vdd,vss)/2)))
r1 n pad 50
.ends tx_driver

* receive data
.subckt rx_reference vref vdd vss
b1 vref vss v = v(vdd,vss)/2
.ends rx_reference

.subckt rx_slicer in vref ck q qb vdd vss
b1 dec vss v = v(in,vss) > v(vref,vss) ? v(vdd,vss) : 0
xf dec ck q vdd vss standin_flop
b2 qb vss v = v(vdd,vss) - v(q,vss)
.ends rx_slicer

.subckt rx_demux d ck ck500 ck250 q3 q2 q1 q0 vdd vss
xr d ck dr vdd vss standin_flop
b1 ck500b vss v = v(vdd,vss) - v(ck500,vss)
xa dr ck500 a vdd vss standin_flop
xb dr ck500b b vdd vss standin_flop
xa2 a ck500b a2 vdd vss standin_flop
b2 ck250b vss v = v(vdd,vss) - v(ck250,vss)
xp0 a2 ck250b p0 vdd vss standin_flop
xp1 b ck250b p1 vdd vss standin_flop
xp2 a2 ck250 p2 vdd vss standin_flop
xp3 b ck250 p3 vdd vss standin_flop
xq0 p0 ck250 q0 vdd vss standin_flop
xq1 p1 ck250 q1 vdd vss standin_flop
xq2 p2 ck250 q2 vdd vss standin_flop
xq3 p3 ck250 q3 vdd vss standin_flop
.ends rx_demux

.subckt rx_clock_divider ck rst ck500 ck250 vdd vss
b1 n500 vss v = v(rst,vss) > v(vdd,vss)/2 ? 0 : v(vdd,vss) - v(ck500,vss)
xf1 n500 ck ck500 vdd vss standin_flop
b2 n250 vss v = v(rst,vss) > v(vdd,vss)/2 ? 0 : (v(ck500,vss) > v(vdd,vss)/2 ? v(vdd,vss) - v(ck250,vss) : v(ck250,vss))
xf2 n250 ck ck250 vdd vss standin_flop
.ends rx_clock_divider

* receive clock
.subckt clock_receiver pad code6 code5 code4 code3 code2 code1 code0 out vdd vss
b1 code vss v = (v(code6,vss)*64 + v(code5,vss)*32 + v(code4,vss)*16 + v(code3,vss)*8
+ + v(code2,vss)*4 + v(code1,vss)*2 + v(code0,vss))/v(vdd,vss)
b2 n vss v = v(vdd,vss)*(0.5 + 0.5*tanh(30*(v(pad,vss) - v(vdd,vss)/2 + 0.003*(v(code,vss) - 64))))
xr n out vdd vss standin_restore
.ends clock_receiver

.subckt deskew_line_input in out vdd vss
c1 in vss 3f
b1 out vss v = v(vdd,vss) - v(in,vss)
.ends deskew_line_input

.subckt standin_delay_stage a y code vdd vss
b1 a n i = v(a,n)/(200 + 40*v(code,vss))
c1 n vss 50f
xr n y vdd vss standin_restore
.ends standin_delay_stage

.subckt deskew_line in code6 code5 code4 code3 code2 code1 code0 out vdd vss
c1 in vss 3f
b1 code vss v = (v(code6,vss)*64 + v(code5,vss)*32 + v(code4,vss)*16 + v(code3,vss)*8
+ + v(code2,vss)*4 + v(code1,vss)*2 + v(code0,vss))/v(vdd,vss)
xs1 in  s1 code vdd vss standin_delay_stage
xs2 s1  s2 code vdd vss standin_delay_stage
xs3 s2  s3 code vdd vss standin_delay_stage
xs4 s3 out code vdd vss standin_delay_stage
.ends deskew_line

.subckt slicer_clock_buffer in ck ckb vdd vss
xr in ck vdd vss standin_restore
b1 n vss v = v(vdd,vss) - v(in,vss)
xrb n ckb vdd vss standin_restore
.ends slicer_clock_buffer

.subckt duty_sampler d vref clk_sample q vdd vss
b1 dec vss v = v(d,vss) > v(vref,vss) ? v(vdd,vss) : 0
xf dec clk_sample q vdd vss standin_flop
.ends duty_sampler
