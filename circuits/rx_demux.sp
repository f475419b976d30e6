* ==============================================================================
* rx_demux.sp  1:4 demux of one slicer, two ranks of 1:2 flops
* ==============================================================================

* ------------------------------------------------------------------------------
* Static flop, rising edge of ckp
* ------------------------------------------------------------------------------

.subckt rx_demux_flop d ckp ckn q vdd vss

* master, open while ckp is low
xmip1 ma1 d   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum, settles well inside half a cycle
xmip2 mb  ckp ma1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmin2 mb  ckn mb1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmin1 mb1 d   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmvp  m   mb  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmvn  m   mb  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmfp1 ma2 m   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak keeper
xmfp2 mb  ckn ma2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmfn2 mb  ckp mb2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmfn1 mb2 m   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* slave, open while ckp is high
xsip1 sa1 m   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsip2 sb  ckn sa1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsin2 sb  ckp sb1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsin1 sb1 m   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsvp  q   sb  vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ drives two flops and a route
xsvn  q   sb  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsfp1 sa2 q   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak keeper
xsfp2 sb  ckp sa2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsfn2 sb  ckn sb2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsfn1 sb2 q   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends rx_demux_flop

* ------------------------------------------------------------------------------
* Demux
* ------------------------------------------------------------------------------
* Rank one lines both halves up on the falling edge of ck500, and rank two
* samples them on ck250 edges, a whole ck period away from that change. q0
* holds the earliest bit of the word.

.subckt rx_demux d ck ck500 ck250 q3 q2 q1 q0 vdd vss

* clock phases
xpckn ckn ck    vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ one load on each clock port
xnckn ckn ck    vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpckp ckp ckn   vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xnckp ckp ckn   vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpc5n c5n ck500 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xnc5n c5n ck500 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpc5p c5p c5n   vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xnc5p c5p c5n   vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpc2n c2n ck250 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ six flops on each phase
xnc2n c2n ck250 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpc2p c2p c2n   vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xnc2p c2p c2n   vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* retime
xret  d   ckp ckn r   vdd vss rx_demux_flop

* rank one, ck500
xa    r   c5p c5n a   vdd vss rx_demux_flop
xal   a   c5n c5p al  vdd vss rx_demux_flop
xb    r   c5n c5p b   vdd vss rx_demux_flop

* rank two, ck250
xar   al  c2p c2n q2  vdd vss rx_demux_flop
xaf   al  c2n c2p af  vdd vss rx_demux_flop
xafl  af  c2p c2n q0  vdd vss rx_demux_flop
xbr   b   c2p c2n q3  vdd vss rx_demux_flop
xbf   b   c2n c2p bf  vdd vss rx_demux_flop
xbfl  bf  c2p c2n q1  vdd vss rx_demux_flop

* wire loads
cw_ckn  ckn  vss 1f
cw_ckp  ckp  vss 1f
cw_c5n  c5n  vss 2f
cw_c5p  c5p  vss 2f
cw_c2n  c2n  vss 3f
cw_c2p  c2p  vss 3f
cw_r    r    vss 2f
cw_a    a    vss 1f
cw_al   al   vss 2f
cw_b    b    vss 2f
cw_af   af   vss 1f
cw_bf   bf   vss 1f
cw_q3   q3   vss 3f
cw_q2   q2   vss 3f
cw_q1   q1   vss 3f
cw_q0   q0   vss 3f

.ends rx_demux
