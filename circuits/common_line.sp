* ==============================================================================
* common_line.sp  Common 7-bit delay line with paired switched loads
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

* Both outputs carry eight units of bit 6 and eight units of one lower bit.
* The outputs carry opposite edges, so that the rising and the falling clock
* edge take the same added delay, and with equal slopes on both nodes the
* trip-point error of one inverter is taken back by the other.
.subckt common_line_pair in mid out sel6 sel_lower psel6 psel_lower vdd vss lower=8

* inverters
xmn1  mid       in        vss       vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=5 m=5 $ narrow fingers hold the delay over temperature
xmp1  mid       in        vdd       vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8 $ 1 um fingers, the flattest bin; 1.9 times the nfet
xmn2  out       mid       vss       vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=5 m=5
xmp2  out       mid       vdd       vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8

* loads
xload_mid  mid  sel6      psel6      vdd vss common_line_load units=8
xlower_mid mid  sel_lower psel_lower vdd vss common_line_load units={lower}
xload_out  out  sel6      psel6      vdd vss common_line_load units=8
xlower_out out  sel_lower psel_lower vdd vss common_line_load units={lower}

* wire loads
cw_mid mid vss 2f
cw_out out vss 2f

.ends common_line_pair

* ==============================================================================
* Delay line
* ==============================================================================

* A code step adds three units on each node of one pair, and all 24 pairs
* are the same. Bit 6 puts eight units on every node, so that the carry to
* code 64 trades the lower units of each node for as many of bit 6 on that
* node and gains one step whatever the strength of each pair. The lower
* bits fill the other eight places of each node, bit 5 on pairs 1 to 12,
* bit 4 on 13 to 18, bit 3 on 19 to 21, bit 2 on 22 and 24, bit 1 on 23
* and bit 0 on 24. Bits spread over every other pair let the select-line
* kicks of each pair's first node act on its second node only, which moved
* the duty by up to 0.6 % over the codes. A run of neighbouring pairs gives each
* line as many kicks from a rising node onto a falling one as the other way.
.subckt common_line in code6 code5 code4 code3 code2 code1 code0 out vdd vss

* input stage
xinput in n0 vdd vss common_line_input

* ------------------------------------------------------------------------------
* Select lines, sel low and psel high add the load
* ------------------------------------------------------------------------------

* A node that switches draws the channel charge of its loads from their
* lines, which moves every other load on them. Drivers and padding give each
* line 150 fF for every unit that it puts on one node, so that a unit weighs
* the same on every line, and equal drive over capacitance gives all lines
* one settling time. The padding is MIM over the line, which takes no device
* area and little simulation time. At ss each line is within 10 % of its new
* level 0.8 ns after a code change. Drivers of a third of the size, driven
* from the code inputs, left the edges 1.2 ns after the change to code 96
* skewed by 16 ps. Each sel line follows its psel line through one more
* inverter of the same size.

* predrivers
xmi6n codeb6    code6     vss       vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ 12 um of gate on the code input
xmi6p codeb6    code6     vdd       vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmi5n codeb5    code5     vss       vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmi5p codeb5    code5     vdd       vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmi4n codeb4    code4     vss       vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmi4p codeb4    code4     vdd       vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmi3n codeb3    code3     vss       vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmi3p codeb3    code3     vdd       vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmi2n codeb2    code2     vss       vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmi2p codeb2    code2     vdd       vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmi1n codeb1    code1     vss       vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmi1p codeb1    code1     vdd       vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmi0n codeb0    code0     vss       vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmi0p codeb0    code0     vdd       vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* drivers of psel
xmq6n psel6     codeb6    vss       vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58    $ 1.2 pF; drive in proportion to each line
xmq6p psel6     codeb6    vdd       vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmq5n psel5     codeb5    vss       vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmq5p psel5     codeb5    vdd       vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmq4n psel4     codeb4    vss       vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmq4p psel4     codeb4    vdd       vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmq3n psel3     codeb3    vss       vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmq3p psel3     codeb3    vdd       vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmq2n psel2     codeb2    vss       vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmq2p psel2     codeb2    vdd       vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmq1n psel1     codeb1    vss       vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58    $ 0.9 pF
xmq1p psel1     codeb1    vdd       vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
xmq0n psel0     codeb0    vss       vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58     $ 0.45 pF
xmq0p psel0     codeb0    vdd       vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58

* drivers of sel
xms6n sel6      psel6     vss       vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58    $ the same sizes as the psel drivers
xms6p sel6      psel6     vdd       vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
xms5n sel5      psel5     vss       vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xms5p sel5      psel5     vdd       vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
xms4n sel4      psel4     vss       vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xms4p sel4      psel4     vdd       vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
xms3n sel3      psel3     vss       vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xms3p sel3      psel3     vdd       vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
xms2n sel2      psel2     vss       vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xms2p sel2      psel2     vdd       vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
xms1n sel1      psel1     vss       vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
xms1p sel1      psel1     vdd       vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
xms0n sel0      psel0     vss       vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xms0p sel0      psel0     vdd       vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58

* padding of sel
xmc6  sel6      vss                     sky130_fd_pr__cap_mim_m3_1 w=10.15 l=10.15                               $ 206 fF beside 384 units, wire and driver
xmc5  sel5      vss                     sky130_fd_pr__cap_mim_m3_1 w=18.55 l=18.55                               $ 688 fF beside 192 units
xmc4  sel4      vss                     sky130_fd_pr__cap_mim_m3_1 w=21.55 l=21.55                               $ 929 fF beside 96 units
xmc3  sel3      vss                     sky130_fd_pr__cap_mim_m3_1 w=22.91 l=22.91                               $ 1050 fF beside 48 units
xmc2  sel2      vss                     sky130_fd_pr__cap_mim_m3_1 w=23.61 l=23.61                               $ 1115 fF beside 24 units
xmc1  sel1      vss                     sky130_fd_pr__cap_mim_m3_1 w=20.61 l=20.61                               $ 850 fF beside 12 units, six a node
xmc0  sel0      vss                     sky130_fd_pr__cap_mim_m3_1 w=14.4 l=14.4                                 $ 415 fF beside 6 units, three a node

* padding of psel
xmd6  psel6     vss                     sky130_fd_pr__cap_mim_m3_1 w=10.15 l=10.15                               $ the same as on sel
xmd5  psel5     vss                     sky130_fd_pr__cap_mim_m3_1 w=18.55 l=18.55
xmd4  psel4     vss                     sky130_fd_pr__cap_mim_m3_1 w=21.55 l=21.55
xmd3  psel3     vss                     sky130_fd_pr__cap_mim_m3_1 w=22.91 l=22.91
xmd2  psel2     vss                     sky130_fd_pr__cap_mim_m3_1 w=23.61 l=23.61
xmd1  psel1     vss                     sky130_fd_pr__cap_mim_m3_1 w=20.61 l=20.61
xmd0  psel0     vss                     sky130_fd_pr__cap_mim_m3_1 w=14.4 l=14.4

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
cw_sel2  sel2  vss 25f
cw_sel1  sel1  vss 20f
cw_sel0  sel0  vss 20f
cw_psel6 psel6 vss 30f
cw_psel5 psel5 vss 30f
cw_psel4 psel4 vss 30f
cw_psel3 psel3 vss 30f
cw_psel2 psel2 vss 25f
cw_psel1 psel1 vss 20f
cw_psel0 psel0 vss 20f

* ------------------------------------------------------------------------------
* Loaded pairs
* ------------------------------------------------------------------------------

* Pairs 23 and 24 hold six and seven lower units, and the missing units
* change the delay at every code alike.
xpair1  n0  m1  n1  sel6 sel5 psel6 psel5 vdd vss common_line_pair
xpair2  n1  m2  n2  sel6 sel5 psel6 psel5 vdd vss common_line_pair
xpair3  n2  m3  n3  sel6 sel5 psel6 psel5 vdd vss common_line_pair
xpair4  n3  m4  n4  sel6 sel5 psel6 psel5 vdd vss common_line_pair
xpair5  n4  m5  n5  sel6 sel5 psel6 psel5 vdd vss common_line_pair
xpair6  n5  m6  n6  sel6 sel5 psel6 psel5 vdd vss common_line_pair
xpair7  n6  m7  n7  sel6 sel5 psel6 psel5 vdd vss common_line_pair
xpair8  n7  m8  n8  sel6 sel5 psel6 psel5 vdd vss common_line_pair
xpair9  n8  m9  n9  sel6 sel5 psel6 psel5 vdd vss common_line_pair
xpair10 n9  m10 n10 sel6 sel5 psel6 psel5 vdd vss common_line_pair
xpair11 n10 m11 n11 sel6 sel5 psel6 psel5 vdd vss common_line_pair
xpair12 n11 m12 n12 sel6 sel5 psel6 psel5 vdd vss common_line_pair
xpair13 n12 m13 n13 sel6 sel4 psel6 psel4 vdd vss common_line_pair
xpair14 n13 m14 n14 sel6 sel4 psel6 psel4 vdd vss common_line_pair
xpair15 n14 m15 n15 sel6 sel4 psel6 psel4 vdd vss common_line_pair
xpair16 n15 m16 n16 sel6 sel4 psel6 psel4 vdd vss common_line_pair
xpair17 n16 m17 n17 sel6 sel4 psel6 psel4 vdd vss common_line_pair
xpair18 n17 m18 n18 sel6 sel4 psel6 psel4 vdd vss common_line_pair
xpair19 n18 m19 n19 sel6 sel3 psel6 psel3 vdd vss common_line_pair
xpair20 n19 m20 n20 sel6 sel3 psel6 psel3 vdd vss common_line_pair
xpair21 n20 m21 n21 sel6 sel3 psel6 psel3 vdd vss common_line_pair
xpair22 n21 m22 n22 sel6 sel2 psel6 psel2 vdd vss common_line_pair
xpair23 n22 m23 n23 sel6 sel1 psel6 psel1 vdd vss common_line_pair lower=6
xpair24 n23 m24 n24 sel6 sel2 psel6 psel2 vdd vss common_line_pair lower=4
xbit0_mid m24 sel0 psel0 vdd vss common_line_load units=3
xbit0_out n24 sel0 psel0 vdd vss common_line_load units=3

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
