* ==============================================================================
* slicer_clock_buffer.sp  Matched true and complement slicer clock drivers
* ==============================================================================

.subckt slicer_clock_buffer in ck ckb vdd vss

* input inverter
xmin   x   in  vss vss sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29    as=0.29    pd=2.58   ps=2.58    $ input about 5 fF; sharp edges on x
xmip   x   in  vdd vdd sky130_fd_pr__pfet_01v8 w=3     l=0.15 ad=0.87    as=0.87    pd=6.58   ps=6.58    $ 3x puts the trip point near vdd/2

* split: inverter for ck, pass gate for ckb
xman   a   x   vss vss sky130_fd_pr__nfet_01v8 w=0.6   l=0.15 ad=0.174   as=0.174   pd=1.78   ps=1.78    $ light; the second rank is the only load
xmap   a   x   vdd vdd sky130_fd_pr__pfet_01v8 w=2     l=0.15 ad=0.58    as=0.58    pd=4.58   ps=4.58    $ 3.3x for a mid trip point
xmbn   x   vdd b   vss sky130_fd_pr__nfet_01v8 w=1.2   l=0.15 ad=0.348   as=0.348   pd=2.98   ps=2.98    $ sets the ck rise to ckb fall skew
xmbp   x   vss b   vdd sky130_fd_pr__pfet_01v8 w=1     l=0.15 ad=0.29    as=0.29    pd=2.58   ps=2.58    $ sets the ck fall to ckb rise skew

* second rank
xma2n  a2  a   vss vss sky130_fd_pr__nfet_01v8 w=0.8   l=0.15 ad=0.232   as=0.232   pd=2.18   ps=2.18    $ fanout of about 3 into the drivers
xma2p  a2  a   vdd vdd sky130_fd_pr__pfet_01v8 w=2     l=0.15 ad=0.58    as=0.58    pd=4.58   ps=4.58
xmb2n  b2  b   vss vss sky130_fd_pr__nfet_01v8 w=0.8   l=0.15 ad=0.232   as=0.232   pd=2.18   ps=2.18
xmb2p  b2  b   vdd vdd sky130_fd_pr__pfet_01v8 w=2     l=0.15 ad=0.58    as=0.58    pd=4.58   ps=4.58

* second-rank cross-coupled pair
xmk2an a2  b2  vss vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42    $ half the rank; aligns without latching
xmk2ap a2  b2  vdd vdd sky130_fd_pr__pfet_01v8 w=1.05  l=0.15 ad=0.3045  as=0.3045  pd=2.68   ps=2.68
xmk2bn b2  a2  vss vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xmk2bp b2  a2  vdd vdd sky130_fd_pr__pfet_01v8 w=1.05  l=0.15 ad=0.3045  as=0.3045  pd=2.68   ps=2.68

* output drivers
xmdan  ck  a2  vss vss sky130_fd_pr__nfet_01v8 w=2.6   l=0.15 ad=0.754   as=0.754   pd=5.78   ps=5.78    $ 40 fF with 50 to 80 ps edges over corners
xmdap  ck  a2  vdd vdd sky130_fd_pr__pfet_01v8 w=6.5   l=0.15 ad=1.885   as=1.885   pd=13.58  ps=13.58
xmdbn  ckb b2  vss vss sky130_fd_pr__nfet_01v8 w=2.6   l=0.15 ad=0.754   as=0.754   pd=5.78   ps=5.78
xmdbp  ckb b2  vdd vdd sky130_fd_pr__pfet_01v8 w=6.5   l=0.15 ad=1.885   as=1.885   pd=13.58  ps=13.58

* output cross-coupled pair
xmk3an ck  ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42    $ a sixth of the drivers; holds the ff skew
xmk3ap ck  ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1.05  l=0.15 ad=0.3045  as=0.3045  pd=2.68   ps=2.68
xmk3bn ckb ck  vss vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xmk3bp ckb ck  vdd vdd sky130_fd_pr__pfet_01v8 w=1.05  l=0.15 ad=0.3045  as=0.3045  pd=2.68   ps=2.68

* wire loads
cw_x   x   vss 0.5f
cw_a   a   vss 0.5f
cw_b   b   vss 0.5f
cw_a2  a2  vss 0.5f
cw_b2  b2  vss 0.5f
cw_ck  ck  vss 1f
cw_ckb ckb vss 1f

.ends
