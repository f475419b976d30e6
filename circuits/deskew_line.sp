* ==============================================================================
* deskew_line.sp  6-bit lane deskew line with paired loads and duty trim
* ==============================================================================

* ------------------------------------------------------------------------------
* First stage, also the spine load of the other lanes
* ------------------------------------------------------------------------------

.subckt deskew_line_input in out vdd vss
xmn   out       in    vss       vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98                $ 5.2 fF at the input at tt; larger would drive the first pair faster
xmp   out       in    vdd       vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58                    $ 2.5 times the nfet, as in the pairs
cw_out out vss 1f
.ends deskew_line_input

* ------------------------------------------------------------------------------
* Two loaded inverters with switched loads on both outputs
* ------------------------------------------------------------------------------

* A unit of load is an nfet and a pfet varactor on the same node. The nfet's
* source and drain sit on a select line that is low to add it, the pfet's on
* a complementary line that is high to add it. The nfet alone loads a node
* only above its threshold, which slows falling edges more than rising ones
* and moved the duty by 0.6 % over the codes. With the pfet beside it the
* load is nearly even over the swing. Units go on both outputs, which carry
* opposite edges, so that the rising and the falling clock edge take the
* same added delay.
*
* A trim unit is a capacitor behind an nfet and one behind a pfet, both on
* mid, with the gates on one trim select line. An nfet passes a rising edge
* only to about a threshold below vdd, so its capacitor loads the rising edge
* of mid up to the crossing and barely the falling one, and the pfet's does
* the opposite. A high line picks the nfet and shortens the high time of mid,
* which has the polarity of the output. Either way the unit adds about the
* same delay, so a trim code moves the duty and hardly the delay.
.subckt deskew_line_pair in out sel5 sel4 sel3 sel_lower psel5 psel4 psel3 psel_lower
+ tsel_upper tsel_lower vdd vss

* inverters
xmn1  mid       in    vss       vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                    $ about 5x minimum, for duty under mismatch
xmp1  mid       in    vdd       vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58                  $ 2.5 times the nfet; twice lets the duty drift 0.3 % over the codes
xmn2  out       mid   vss       vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                    $ same as the first, so both nodes match
xmp2  out       mid   vdd       vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* loads on mid
xvan5 sel5       mid  sel5       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.62 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4  $ four units
xvap5 psel5      mid  psel5      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.62 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4
xvan4 sel4       mid  sel4       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.62 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2  $ two units
xvap4 psel4      mid  psel4      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.62 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2
xvan3 sel3       mid  sel3       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.62 ad=0.1218 as=0.1218 pd=1.42 ps=1.42             $ unit; about 5.5 ps a step at ff over both nodes
xvap3 psel3      mid  psel3      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.62 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvan2 sel_lower  mid  sel_lower  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.62 ad=0.1218 as=0.1218 pd=1.42 ps=1.42             $ unit of one of bits 2 to 0
xvap2 psel_lower mid  psel_lower vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.62 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* loads on out, the same as on mid
xvbn5 sel5       out  sel5       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.62 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4
xvbp5 psel5      out  psel5      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.62 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4
xvbn4 sel4       out  sel4       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.62 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2
xvbp4 psel4      out  psel4      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.62 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2
xvbn3 sel3       out  sel3       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.62 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvbp3 psel3      out  psel3      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.62 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvbn2 sel_lower  out  sel_lower  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.62 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvbp2 psel_lower out  psel_lower vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.62 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* trim units on mid
xtnu  mid       tsel_upper rise_upper vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum; a short time constant against the edges
xtcnu vdd       rise_upper vdd        vdd sky130_fd_pr__pfet_01v8 w=0.66 l=0.66 ad=0.1914 as=0.1914 pd=1.9 ps=1.9    $ about 3.7 fF for 0.36 % a code at tt; inverted over the low swing
xtpu  mid       tsel_upper fall_upper vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ twice the nfet for a like time constant
xtcpu vss       fall_upper vss        vss sky130_fd_pr__nfet_01v8 w=0.66 l=0.66 ad=0.1914 as=0.1914 pd=1.9 ps=1.9    $ the same; inverted over the high swing
xtnl  mid       tsel_lower rise_lower vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcnl vdd       rise_lower vdd        vdd sky130_fd_pr__pfet_01v8 w=0.66 l=0.66 ad=0.1914 as=0.1914 pd=1.9 ps=1.9
xtpl  mid       tsel_lower fall_lower vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtcpl vss       fall_lower vss        vss sky130_fd_pr__nfet_01v8 w=0.66 l=0.66 ad=0.1914 as=0.1914 pd=1.9 ps=1.9

* wire loads
cw_mid mid vss 0.5f
cw_out out vss 0.5f

.ends deskew_line_pair

* ==============================================================================
* Delay line
* ==============================================================================

* Every code step adds one unit on each node of one pair, and all 8 pairs
* are identical. Bits 5, 4 and 3 put 4, 2 and 1 units on every pair, and
* bits 2 to 0 put one unit on each of 4, 2 and 1 pairs. A binary load scaled
* in size would miss its weight at the major carries under mismatch and
* width effects. Here each pair trades the units of the lower bits for an
* equal count of units of the upper bit on the same node, so a carry gains
* exactly one unit whatever the driver strength of each pair.
.subckt deskew_line in code5 code4 code3 code2 code1 code0 trim3 trim2 trim1 trim0 out vdd vss

* input stage
xinput in n0 vdd vss deskew_line_input

* ------------------------------------------------------------------------------
* Select lines, sel low and psel high add the load
* ------------------------------------------------------------------------------

* A rising node draws the channel charge of its loads from their select line,
* which moves that line and the loads of every other node on it. A line's
* own loads then see a bump in proportion to their count on one node over the
* line's capacitance. Drivers and padding give each line about 150 fF for
* every varactor that it puts on a node, so that a unit weighs the same on
* every line and the major carries stay one unit. Equal drive over
* capacitance also gives all lines one settling time, so the kicks of the
* falling and the rising lines cancel at a carry. Each psel line follows its
* sel line through one more inverter of the same size.

* drivers of sel
xms5n sel5      code5 vss       vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58                 $ 600 fF; drive in proportion to each line
xms5p sel5      code5 vdd       vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xms4n sel4      code4 vss       vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58                   $ 300 fF
xms4p sel4      code4 vdd       vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms3n sel3      code3 vss       vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                   $ 150 fF
xms3p sel3      code3 vdd       vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms2n sel2      code2 vss       vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                   $ 150 fF
xms2p sel2      code2 vdd       vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms1n sel1      code1 vss       vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                   $ 150 fF
xms1p sel1      code1 vdd       vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms0n sel0      code0 vss       vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                   $ 150 fF
xms0p sel0      code0 vdd       vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* drivers of psel
xmq5n psel5     sel5  vss       vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58                 $ the same sizes as the sel drivers
xmq5p psel5     sel5  vdd       vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmq4n psel4     sel4  vss       vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmq4p psel4     sel4  vdd       vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmq3n psel3     sel3  vss       vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmq3p psel3     sel3  vdd       vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmq2n psel2     sel2  vss       vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmq2p psel2     sel2  vdd       vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmq1n psel1     sel1  vss       vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmq1p psel1     sel1  vdd       vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmq0n psel0     sel0  vss       vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmq0p psel0     sel0  vdd       vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* padding of sel, pfet gate capacitance while the line is low
xmc5  vdd       sel5  vdd       vdd sky130_fd_pr__pfet_01v8 w=5 l=4.6 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=2 m=2      $ 390 fF beside 64 varactors, wire and driver
xmc4  vdd       sel4  vdd       vdd sky130_fd_pr__pfet_01v8 w=5 l=4.4 ad=1.45 as=1.45 pd=10.58 ps=10.58                $ 185 fF beside 32 varactors
xmc3  vdd       sel3  vdd       vdd sky130_fd_pr__pfet_01v8 w=4 l=2.6 ad=1.16 as=1.16 pd=8.58 ps=8.58                  $ 87 fF beside 16 varactors
xmc2  vdd       sel2  vdd       vdd sky130_fd_pr__pfet_01v8 w=4 l=3.5 ad=1.16 as=1.16 pd=8.58 ps=8.58                  $ 116 fF beside 8 varactors
xmc1  vdd       sel1  vdd       vdd sky130_fd_pr__pfet_01v8 w=4 l=3.9 ad=1.16 as=1.16 pd=8.58 ps=8.58                  $ 130 fF beside 4 varactors
xmc0  vdd       sel0  vdd       vdd sky130_fd_pr__pfet_01v8 w=4 l=4.2 ad=1.16 as=1.16 pd=8.58 ps=8.58                  $ 140 fF beside 2 varactors

* padding of psel, nfet gate capacitance while the line is high
xmd5  vss       psel5 vss       vss sky130_fd_pr__nfet_01v8 w=5 l=4.6 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=2 m=2      $ the same as on sel
xmd4  vss       psel4 vss       vss sky130_fd_pr__nfet_01v8 w=5 l=4.4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmd3  vss       psel3 vss       vss sky130_fd_pr__nfet_01v8 w=4 l=2.6 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd2  vss       psel2 vss       vss sky130_fd_pr__nfet_01v8 w=4 l=3.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd1  vss       psel1 vss       vss sky130_fd_pr__nfet_01v8 w=4 l=3.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd0  vss       psel0 vss       vss sky130_fd_pr__nfet_01v8 w=4 l=4.2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Trim select lines, low to lengthen the high time
* ------------------------------------------------------------------------------

* The trim is set once in training, so its lines only hold gates. Code 8 puts
* one unit of each kind on every pair. A change of code with the clock running
* makes no extra edge, and the periods during it stay within about a step of
* the duties of the two codes.
xmt3n tsel3     trim3 vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ static; 30 fF of gates and wire at most
xmt3p tsel3     trim3 vdd       vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt2n tsel2     trim2 vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmt2p tsel2     trim2 vdd       vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt1n tsel1     trim1 vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmt1p tsel1     trim1 vdd       vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt0n tsel0     trim0 vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmt0p tsel0     trim0 vdd       vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Loaded pairs
* ------------------------------------------------------------------------------

* Bit 2 takes the odd pairs and the smaller bits fall between them, so that
* the lower carries also trade units spread along the whole line. The last
* pair holds an idle unit, so that all pairs carry the same load. Trim bit 3
* puts one unit on every pair in the same way. A trim unit weighs up to a
* sixth more on a middle pair than on the last, so trim bit 2 takes the odd
* pairs, bit 1 pairs 4 and 8, bit 0 pair 2 and the idle unit pair 6, which
* brings each bit nearer its binary weight than the order of the code bits.
xpair1  n0  n1  sel5 sel4 sel3 sel2 psel5 psel4 psel3 psel2 tsel3 tsel2 vdd vss deskew_line_pair
xpair2  n1  n2  sel5 sel4 sel3 sel1 psel5 psel4 psel3 psel1 tsel3 tsel0 vdd vss deskew_line_pair
xpair3  n2  n3  sel5 sel4 sel3 sel2 psel5 psel4 psel3 psel2 tsel3 tsel2 vdd vss deskew_line_pair
xpair4  n3  n4  sel5 sel4 sel3 sel0 psel5 psel4 psel3 psel0 tsel3 tsel1 vdd vss deskew_line_pair
xpair5  n4  n5  sel5 sel4 sel3 sel2 psel5 psel4 psel3 psel2 tsel3 tsel2 vdd vss deskew_line_pair
xpair6  n5  n6  sel5 sel4 sel3 sel1 psel5 psel4 psel3 psel1 tsel3 vdd   vdd vss deskew_line_pair
xpair7  n6  n7  sel5 sel4 sel3 sel2 psel5 psel4 psel3 psel2 tsel3 tsel2 vdd vss deskew_line_pair
xpair8  n7  n8  sel5 sel4 sel3 vdd  psel5 psel4 psel3 vss   tsel3 tsel1 vdd vss deskew_line_pair

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------

xmon  out       n8    vss       vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                    $ same as a pair inverter, so the last pair sees the usual load
xmop  out       n8    vdd       vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58                  $ drives the slicer clock buffer, about 10 fF with wire

* wire loads
cw_sel5  sel5  vss 20f
cw_sel4  sel4  vss 15f
cw_sel3  sel3  vss 12f
cw_sel2  sel2  vss 8f
cw_sel1  sel1  vss 6f
cw_sel0  sel0  vss 4f
cw_psel5 psel5 vss 20f
cw_psel4 psel4 vss 15f
cw_psel3 psel3 vss 12f
cw_psel2 psel2 vss 8f
cw_psel1 psel1 vss 6f
cw_psel0 psel0 vss 4f
cw_tsel3 tsel3 vss 12f
cw_tsel2 tsel2 vss 8f
cw_tsel1 tsel1 vss 6f
cw_tsel0 tsel0 vss 4f
cw_out   out   vss 1f

.ends deskew_line
