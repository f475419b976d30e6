* ==============================================================================
* spine_driver.sp  Tapered buffer from the common line to the spine
* ==============================================================================

.subckt spine_driver in out vdd vss

* input stage
xm1n   s1   in   vss  vss  sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98  ps=2.98                 $ about 5 fF on the line's small output stage
xm1p   s1   in   vdd  vdd  sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58                 $ 2.5x puts the trip point near vdd/2

* taper
xm2n   s2   s1   vss  vss  sky130_fd_pr__nfet_01v8 w=3.2  l=0.15 ad=0.928 as=0.928 pd=7.98  ps=7.98                 $ fanout of about 2.7 a stage
xm2p   s2   s1   vdd  vdd  sky130_fd_pr__pfet_01v8 w=8    l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58
xm3n   s3   s2   vss  vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58  mult=3 m=3     $ 9 um in three fingers
xm3p   s3   s2   vdd  vdd  sky130_fd_pr__pfet_01v8 w=7.5  l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 mult=3 m=3

* output stage
xm4n   out  s3   vss  vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58  mult=8 m=8     $ 24 um; 55 ps at the far tap at ss into 280 fF of spine and lane inputs
xm4p   out  s3   vdd  vdd  sky130_fd_pr__pfet_01v8 w=7.5  l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 mult=8 m=8     $ same ratio as the taper, so rise and fall match

* wire loads
cw_s1  s1   vss  1f
cw_s2  s2   vss  2f
cw_s3  s3   vss  4f
cw_out out  vss  5f

.ends spine_driver
