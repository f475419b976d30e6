* ==============================================================================
* duty_sampler.sp  StrongARM duty sampler with holding latch
* ==============================================================================

.subckt duty_sampler d vref clk_sample q vdd vss

* input dividers
* Both inputs pass through the same compensated divider, a quarter of the
* swing centred on 5/8 of vdd. The raised common mode keeps the input pair in
* strong inversion at ss, 1.71 V and -40 C, where a divider centred on vdd/2
* left op and on stalled together for about 0.5 ns. The reference side takes
* its series capacitor to vss, so the kickback on both sides sees the same
* capacitance and none reaches vref.
xr1d  d    df   vss sky130_fd_pr__res_high_po  w=0.35 l=99    $ 100 kohm
xr2d  vdd  df   vss sky130_fd_pr__res_high_po  w=0.35 l=49.5  $ 50 kohm; 14 uA from vdd per divider
xr3d  df   vss  vss sky130_fd_pr__res_high_po  w=0.35 l=99
xc1d  d    df   sky130_fd_pr__cap_mim_m3_1     w=2.83 l=2.83  $ 16 fF; large against the kickback
xc2d  vdd  df   sky130_fd_pr__cap_mim_m3_1     w=4    l=4     $ twice xc1d, as xr2d is half of xr1d
xc3d  df   vss  sky130_fd_pr__cap_mim_m3_1     w=1.6  l=1.6   $ trimmed on the capture gap over corners
xr1r  vref rf   vss sky130_fd_pr__res_high_po  w=0.35 l=99
xr2r  vdd  rf   vss sky130_fd_pr__res_high_po  w=0.35 l=49.5
xr3r  rf   vss  vss sky130_fd_pr__res_high_po  w=0.35 l=99
xc1r  rf   vss  sky130_fd_pr__cap_mim_m3_1     w=2.83 l=2.83
xc2r  vdd  rf   sky130_fd_pr__cap_mim_m3_1     w=4    l=4
xc3r  rf   vss  sky130_fd_pr__cap_mim_m3_1     w=1.6  l=1.6

* tail and input pair
xm0  tail clk_sample vss  vss sky130_fd_pr__nfet_01v8 w=4     l=0.15 ad=1.16    as=1.16    pd=8.58   ps=8.58    $ fast tail for a short aperture
xm1  di   df         tail vss sky130_fd_pr__nfet_01v8 w=3     l=0.15 ad=0.87    as=0.87    pd=6.58   ps=6.58    $ decides about 30 ps after the clock at tt
xm2  ri   rf         tail vss sky130_fd_pr__nfet_01v8 w=3     l=0.15 ad=0.87    as=0.87    pd=6.58   ps=6.58

* regenerative pair
xm3  op   on         di   vss sky130_fd_pr__nfet_01v8 w=1.5   l=0.15 ad=0.435   as=0.435   pd=3.58   ps=3.58
xm4  on   op         ri   vss sky130_fd_pr__nfet_01v8 w=1.5   l=0.15 ad=0.435   as=0.435   pd=3.58   ps=3.58
xm5  op   on         vdd  vdd sky130_fd_pr__pfet_01v8 w=1     l=0.15 ad=0.29    as=0.29    pd=2.58   ps=2.58
xm6  on   op         vdd  vdd sky130_fd_pr__pfet_01v8 w=1     l=0.15 ad=0.29    as=0.29    pd=2.58   ps=2.58

* latch completion
* A clock input that falls during evaluation turns its input device off and
* can leave op stalled near 0.75 V. A second cross-coupled pair to ground,
* switched two gate delays after the clock, finishes the decision.
xm23 op   on         cx   vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42    $ minimum; must not outrun the input pair
xm24 on   op         cx   vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xm25 cx   clkd       vss  vss sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xm26 clkn clk_sample vss  vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42    $ minimum inverters for the delay
xm27 clkn clk_sample vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xm28 clkd clkn       vss  vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xm29 clkd clkn       vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26

* precharge
xm7  op   clk_sample vdd  vdd sky130_fd_pr__pfet_01v8 w=0.6   l=0.15 ad=0.174   as=0.174   pd=1.78   ps=1.78
xm8  on   clk_sample vdd  vdd sky130_fd_pr__pfet_01v8 w=0.6   l=0.15 ad=0.174   as=0.174   pd=1.78   ps=1.78

* decision buffers
* The holding latch must not load op and on directly. Its state changes their
* capacitance, and the sampler then favours its previous decision.
xm30 opb  op         vss  vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42    $ minimum; light load on op and on
xm31 opb  op         vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xm32 onb  on         vss  vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xm33 onb  on         vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xm34 opd  opb        vss  vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xm35 opd  opb        vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xm36 ond  onb        vss  vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xm37 ond  onb        vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26

* holding latch, NAND pair
xm11 s    opd        vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xm12 s    sb         vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xm13 s    opd        sn   vss sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xm14 sn   sb         vss  vss sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xm15 sb   ond        vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xm16 sb   s          vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xm17 sb   ond        sbn  vss sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xm18 sbn  s          vss  vss sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26

* output inverter and its twin
xm19 q    sb         vss  vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xm20 q    sb         vdd  vdd sky130_fd_pr__pfet_01v8 w=1     l=0.15 ad=0.29    as=0.29    pd=2.58   ps=2.58
xm21 qd   s          vss  vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42    $ equal load on both latch nodes
xm22 qd   s          vdd  vdd sky130_fd_pr__pfet_01v8 w=1     l=0.15 ad=0.29    as=0.29    pd=2.58   ps=2.58

* wire loads
cw_df  df  vss 0.3f
cw_rf  rf  vss 0.3f
cw_op  op  vss 0.3f
cw_on  on  vss 0.3f
cw_opb opb vss 0.3f
cw_onb onb vss 0.3f
cw_opd opd vss 0.3f
cw_ond ond vss 0.3f
cw_s   s   vss 0.3f
cw_sb  sb  vss 0.3f
cw_q   q   vss 1f

.ends
