* ==============================================================================
* common_line.sp  Common 7-bit delay line with interleaved switched loads
* ==============================================================================

* ------------------------------------------------------------------------------
* Private first stage, the clock receiver's load
* ------------------------------------------------------------------------------

.subckt common_line_input in out vdd vss
xmn   out       in        vss       vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ about 5 fF at the input, the receiver's load
xmp   out       in        vdd       vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58   $ 2.5 times the nfet for equal edges
cw_out out vss 1f
.ends common_line_input

* ------------------------------------------------------------------------------
* Switched load unit
* ------------------------------------------------------------------------------

* An nfet varactor on a select line that is low to add it and a pfet varactor
* on the complementary line that is high to add it. Together they load a node
* nearly evenly over its swing.
.subckt common_line_load node sel psel vdd vss units=1
xvn   sel       node      sel       vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.72 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult={units} m={units} $ low threshold: its load drifts less with temperature
xvp   psel      node      psel      vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.72 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult={units} m={units} $ the same size, inverted over the lower part of the swing
.ends common_line_load

* ------------------------------------------------------------------------------
* Two loaded inverters with switched loads on both outputs
* ------------------------------------------------------------------------------

* Each output carries 8, 4, 2 and 1 units of bits 6 to 3 and one unit of a
* slot that the line gives to bit 2, 1 or 0 or ties off, 16 units in all.
* The outputs carry opposite edges, so that the rising and the falling clock
* edge take the same added delay, and with equal slopes on both nodes the
* trip-point error of one inverter is taken back by the other.
.subckt common_line_pair in mid out sel6 sel5 sel4 sel3 slot psel6 psel5 psel4 psel3 pslot vdd vss

* inverters
xmn1  mid       in        vss       vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=5 m=5 $ narrow fingers hold the delay over temperature
xmp1  mid       in        vdd       vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8 $ 1 um fingers, the flattest bin; 1.9 times the nfet
xmn2  out       mid       vss       vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=5 m=5
xmp2  out       mid       vdd       vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8

* loads
xb6_mid  mid  sel6 psel6 vdd vss common_line_load units=8
xb5_mid  mid  sel5 psel5 vdd vss common_line_load units=4
xb4_mid  mid  sel4 psel4 vdd vss common_line_load units=2
xb3_mid  mid  sel3 psel3 vdd vss common_line_load units=1
xslot_mid mid slot pslot vdd vss common_line_load units=1
xb6_out  out  sel6 psel6 vdd vss common_line_load units=8
xb5_out  out  sel5 psel5 vdd vss common_line_load units=4
xb4_out  out  sel4 psel4 vdd vss common_line_load units=2
xb3_out  out  sel3 psel3 vdd vss common_line_load units=1
xslot_out out slot pslot vdd vss common_line_load units=1

* wire loads
cw_mid mid vss 2f
cw_out out vss 2f

.ends common_line_pair

* ==============================================================================
* Delay line
* ==============================================================================

* A code step adds 6 units, bit 0's. Every bit sits on the same nodes as
* the bits that it trades with at its carry: bits 6 to 3 put 8, 4, 2 and 1
* units on each of the 48 nodes, and bits 2, 1 and 0 one unit on each node
* of 12, 6 and 3 pairs spread along the line (bit 2 on the odd pairs, bit 1
* on pairs 2, 6, 10, 14, 18 and 22, bit 0 on pairs 4, 12 and 20; pairs 8, 16
* and 24 hold a unit that is tied off). So at every carry into bit 3 or
* above an edge in the line meets the arriving units where it leaves the
* departing ones, wherever it lies when the code changes. A line that put
* each lower bit on a run of pairs of its own moved an edge in flight by up
* to 474 ps at the step from 31 to 32.
.subckt common_line in code6 code5 code4 code3 code2 code1 code0 out vdd vss

* input stage
xinput in n0 vdd vss common_line_input

* ------------------------------------------------------------------------------
* Select lines, sel low and psel high add the load
* ------------------------------------------------------------------------------

* A node that switches draws the channel charge of its loads from their
* lines, which moves every other load on them. Drivers and padding give each
* line 600 fF for every unit that it puts on one node, so that a unit weighs
* the same on every line, and equal drive over capacitance gives all lines
* one settling time. At 150 fF a unit these kicks moved the duty over the
* codes by 0.66 % at tt and 0.83 % at ss; four times the capacitance and the
* drive keep it under 0.3 % (line alone). The padding is MIM over the line,
* which takes no device area and little simulation time. Each sel line
* follows its psel line through one more inverter of the same size.
*
* A unit that turns on and one that turns off both load their node less than
* a unit at mid-swing, so a swap of equal loads at once leaves too little
* delay. The predrivers' pfets, 0.7 of a balanced inverter's, delay every
* turn-off behind the turn-ons of the same code change. Predrivers of a sixth
* of this drive left an edge 22 ps early at the step to 64 at tt, and of two
* thirds of it 27 ps late (line alone).

* predrivers, a twelfth of their driver's nfet
xmi6n codeb6    code6     vss       vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8 um; 19 um of gate on the code input
xmi6p codeb6    code6     vdd       vdd sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78 mult=2 m=2 $ 1.4 times the nfet, 0.7 of a balanced inverter
xmi5n codeb5    code5     vss       vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmi5p codeb5    code5     vdd       vdd sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78
xmi4n codeb4    code4     vss       vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi4p codeb4    code4     vdd       vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmi3n codeb3    code3     vss       vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi3p codeb3    code3     vdd       vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmi2n codeb2    code2     vss       vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi2p codeb2    code2     vdd       vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmi1n codeb1    code1     vss       vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi1p codeb1    code1     vdd       vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmi0n codeb0    code0     vss       vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi0p codeb0    code0     vdd       vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18

* drivers of psel
xmq6n psel6     codeb6    vss       vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=12 m=12 $ 96/192 um for 4.8 pF; drive in proportion to each line
xmq6p psel6     codeb6    vdd       vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=24 m=24
xmq5n psel5     codeb5    vss       vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=6 m=6 $ 48/96 um for 2.4 pF
xmq5p psel5     codeb5    vdd       vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=12 m=12
xmq4n psel4     codeb4    vss       vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=3 m=3 $ 24/48 um for 1.2 pF
xmq4p psel4     codeb4    vdd       vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=6 m=6
xmq3n psel3     codeb3    vss       vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=2 m=2 $ 12/24 um for 0.6 pF
xmq3p psel3     codeb3    vdd       vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=3 m=3
xmq2n psel2     codeb2    vss       vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=3 m=3 $ 24/48 um for 0.6 pF, twice bit 3's, as sized and checked with the predrivers' delay of the turn-offs
xmq2p psel2     codeb2    vdd       vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=6 m=6
xmq1n psel1     codeb1    vss       vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=3 m=3
xmq1p psel1     codeb1    vdd       vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=6 m=6
xmq0n psel0     codeb0    vss       vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=3 m=3
xmq0p psel0     codeb0    vdd       vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=6 m=6

* drivers of sel
xms6n sel6      psel6     vss       vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=12 m=12 $ the same sizes as the psel drivers
xms6p sel6      psel6     vdd       vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=24 m=24
xms5n sel5      psel5     vss       vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=6 m=6
xms5p sel5      psel5     vdd       vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=12 m=12
xms4n sel4      psel4     vss       vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=3 m=3
xms4p sel4      psel4     vdd       vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=6 m=6
xms3n sel3      psel3     vss       vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=2 m=2
xms3p sel3      psel3     vdd       vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=3 m=3
xms2n sel2      psel2     vss       vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=3 m=3
xms2p sel2      psel2     vdd       vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=6 m=6
xms1n sel1      psel1     vss       vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=3 m=3
xms1p sel1      psel1     vdd       vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=6 m=6
xms0n sel0      psel0     vss       vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=3 m=3
xms0p sel0      psel0     vdd       vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=6 m=6

* padding of sel
xmc6  sel6      vss                     sky130_fd_pr__cap_mim_m3_1 w=43.47 l=43.47 $ 3.81 pF beside 384 units, wire and driver
xmc5  sel5      vss                     sky130_fd_pr__cap_mim_m3_1 w=30.57 l=30.57 $ 1.89 pF beside 192 units
xmc4  sel4      vss                     sky130_fd_pr__cap_mim_m3_1 w=21.40 l=21.40 $ 0.93 pF beside 96 units
xmc3  sel3      vss                     sky130_fd_pr__cap_mim_m3_1 w=14.85 l=14.85 $ 0.45 pF beside 48 units
xmc2  sel2      vss                     sky130_fd_pr__cap_mim_m3_1 w=15.82 l=15.82 $ 0.51 pF beside 24 units, one a node
xmc1  sel1      vss                     sky130_fd_pr__cap_mim_m3_1 w=16.28 l=16.28 $ 0.54 pF beside 12 units
xmc0  sel0      vss                     sky130_fd_pr__cap_mim_m3_1 w=16.51 l=16.51 $ 0.56 pF beside 6 units

* padding of psel
xmd6  psel6     vss                     sky130_fd_pr__cap_mim_m3_1 w=43.47 l=43.47 $ the same as on sel
xmd5  psel5     vss                     sky130_fd_pr__cap_mim_m3_1 w=30.57 l=30.57
xmd4  psel4     vss                     sky130_fd_pr__cap_mim_m3_1 w=21.40 l=21.40
xmd3  psel3     vss                     sky130_fd_pr__cap_mim_m3_1 w=14.85 l=14.85
xmd2  psel2     vss                     sky130_fd_pr__cap_mim_m3_1 w=15.82 l=15.82
xmd1  psel1     vss                     sky130_fd_pr__cap_mim_m3_1 w=16.28 l=16.28
xmd0  psel0     vss                     sky130_fd_pr__cap_mim_m3_1 w=16.51 l=16.51

* wire loads
cw_codeb6 codeb6 vss 2f
cw_codeb5 codeb5 vss 2f
cw_codeb4 codeb4 vss 2f
cw_codeb3 codeb3 vss 2f
cw_codeb2 codeb2 vss 2f
cw_codeb1 codeb1 vss 2f
cw_codeb0 codeb0 vss 2f
cw_sel6  sel6  vss 30f
cw_sel5  sel5  vss 30f
cw_sel4  sel4  vss 30f
cw_sel3  sel3  vss 30f
cw_sel2  sel2  vss 20f
cw_sel1  sel1  vss 20f
cw_sel0  sel0  vss 20f
cw_psel6 psel6 vss 30f
cw_psel5 psel5 vss 30f
cw_psel4 psel4 vss 30f
cw_psel3 psel3 vss 30f
cw_psel2 psel2 vss 20f
cw_psel1 psel1 vss 20f
cw_psel0 psel0 vss 20f

* ------------------------------------------------------------------------------
* Loaded pairs
* ------------------------------------------------------------------------------

xpair1   n0   m1   n1   sel6 sel5 sel4 sel3 sel2 psel6 psel5 psel4 psel3 psel2 vdd vss common_line_pair
xpair2   n1   m2   n2   sel6 sel5 sel4 sel3 sel1 psel6 psel5 psel4 psel3 psel1 vdd vss common_line_pair
xpair3   n2   m3   n3   sel6 sel5 sel4 sel3 sel2 psel6 psel5 psel4 psel3 psel2 vdd vss common_line_pair
xpair4   n3   m4   n4   sel6 sel5 sel4 sel3 sel0 psel6 psel5 psel4 psel3 psel0 vdd vss common_line_pair
xpair5   n4   m5   n5   sel6 sel5 sel4 sel3 sel2 psel6 psel5 psel4 psel3 psel2 vdd vss common_line_pair
xpair6   n5   m6   n6   sel6 sel5 sel4 sel3 sel1 psel6 psel5 psel4 psel3 psel1 vdd vss common_line_pair
xpair7   n6   m7   n7   sel6 sel5 sel4 sel3 sel2 psel6 psel5 psel4 psel3 psel2 vdd vss common_line_pair
xpair8   n7   m8   n8   sel6 sel5 sel4 sel3 vdd  psel6 psel5 psel4 psel3 vss   vdd vss common_line_pair
xpair9   n8   m9   n9   sel6 sel5 sel4 sel3 sel2 psel6 psel5 psel4 psel3 psel2 vdd vss common_line_pair
xpair10  n9   m10  n10  sel6 sel5 sel4 sel3 sel1 psel6 psel5 psel4 psel3 psel1 vdd vss common_line_pair
xpair11  n10  m11  n11  sel6 sel5 sel4 sel3 sel2 psel6 psel5 psel4 psel3 psel2 vdd vss common_line_pair
xpair12  n11  m12  n12  sel6 sel5 sel4 sel3 sel0 psel6 psel5 psel4 psel3 psel0 vdd vss common_line_pair
xpair13  n12  m13  n13  sel6 sel5 sel4 sel3 sel2 psel6 psel5 psel4 psel3 psel2 vdd vss common_line_pair
xpair14  n13  m14  n14  sel6 sel5 sel4 sel3 sel1 psel6 psel5 psel4 psel3 psel1 vdd vss common_line_pair
xpair15  n14  m15  n15  sel6 sel5 sel4 sel3 sel2 psel6 psel5 psel4 psel3 psel2 vdd vss common_line_pair
xpair16  n15  m16  n16  sel6 sel5 sel4 sel3 vdd  psel6 psel5 psel4 psel3 vss   vdd vss common_line_pair
xpair17  n16  m17  n17  sel6 sel5 sel4 sel3 sel2 psel6 psel5 psel4 psel3 psel2 vdd vss common_line_pair
xpair18  n17  m18  n18  sel6 sel5 sel4 sel3 sel1 psel6 psel5 psel4 psel3 psel1 vdd vss common_line_pair
xpair19  n18  m19  n19  sel6 sel5 sel4 sel3 sel2 psel6 psel5 psel4 psel3 psel2 vdd vss common_line_pair
xpair20  n19  m20  n20  sel6 sel5 sel4 sel3 sel0 psel6 psel5 psel4 psel3 psel0 vdd vss common_line_pair
xpair21  n20  m21  n21  sel6 sel5 sel4 sel3 sel2 psel6 psel5 psel4 psel3 psel2 vdd vss common_line_pair
xpair22  n21  m22  n22  sel6 sel5 sel4 sel3 sel1 psel6 psel5 psel4 psel3 psel1 vdd vss common_line_pair
xpair23  n22  m23  n23  sel6 sel5 sel4 sel3 sel2 psel6 psel5 psel4 psel3 psel2 vdd vss common_line_pair
xpair24  n23  m24  n24  sel6 sel5 sel4 sel3 vdd  psel6 psel5 psel4 psel3 vss   vdd vss common_line_pair

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------

* The last loaded node drives a pair with fixed loads, so that the output
* inverter sees the same slope at every code. A light inverter straight
* after the loaded pairs turned their slopes into duty, 0.5 % over the codes
* at ff, and wider pfets traded ff against ss at 0.30 to 0.35 %. Its light
* load also made the last pair's units weigh 9 % less than the others.
xme1n e1        n24       vss       vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=5 m=5 $ a pair inverter
xme1p e1        n24       vdd       vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8
xme2n e2        e1        vss       vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=5 m=5
xme2p e2        e1        vdd       vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8
xce1  e1        vss                     sky130_fd_pr__cap_mim_m3_1 w=3.87 l=3.87                                 $ 30 fF, near a pair node at low codes
xce2  e2        vss                     sky130_fd_pr__cap_mim_m3_1 w=3.87 l=3.87
xmon  out       e2        vss       vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=5 m=5 $ a pair inverter
xmop  out       e2        vdd       vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8

* wire loads
cw_e1  e1  vss 2f
cw_e2  e2  vss 2f
cw_out out vss 2f

.ends common_line
