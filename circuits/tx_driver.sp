* ==============================================================================
* tx_driver.sp  Push-pull pad driver with poly series resistor
* ==============================================================================

.subckt tx_driver in pad vdd vss

* predriver, fanout about 4 a stage
xm1  p1   in   vss  vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ light load on the mux; sized with xm2 so pad duty holds over corners
xm2  p1   in   vdd  vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 3x nmos; sets equal rise and fall delay at tt
xm3  p2   p1   vss  vss sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ fanout 4
xm4  p2   p1   vdd  vdd sky130_fd_pr__pfet_01v8 w=7.5  l=0.15 nf=2 ad=1.09 as=2.18 pd=8.08 ps=16.16  $ fanout 4
xm5  p3   p2   vss  vss sky130_fd_pr__nfet_01v8 w=12   l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74  $ fanout 4
xm6  p3   p2   vdd  vdd sky130_fd_pr__pfet_01v8 w=36   l=0.15 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32  $ 3x nmos; hurries the pad fall, the slower edge of the output pair

* output stage
xm7  drive p3  vss  vss sky130_fd_pr__nfet_01v8 w=32   l=0.15 nf=8 ad=4.64 as=5.8  pd=34.32 ps=42.9  $ about 25 ohm in triode at tt
xm8  drive p3  vdd  vdd sky130_fd_pr__pfet_01v8 w=136  l=0.15 nf=16 ad=19.72 as=22.19 pd=140.64 ps=158.22  $ 4.2x nmos for the same 25 ohm
xr1  drive pad sky130_fd_pr__res_generic_po w=16 l=8.3  $ 25 ohm, half of the 50 ohm output; the kit's model adds no head term

* wire loads
cw_p1    p1    vss 0.75f
cw_p2    p2    vss 1.5f
cw_p3    p3    vss 6f
cw_drive drive vss 3f
cw_pad   pad   vss 3f

.ends tx_driver
