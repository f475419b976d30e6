* ==============================================================================
* common_line.sp  Common 7-bit delay line with paired switched loads
* ==============================================================================

* ------------------------------------------------------------------------------
* Private first stage, the clock receiver's load
* ------------------------------------------------------------------------------

.subckt common_line_input in out vdd vss
xmn   out       in    vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42            $ minimum; input about 2 fF
xmp   out       in    vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26            $ twice the nfet for equal edges
cw_out out vss 1f
.ends common_line_input

* ------------------------------------------------------------------------------
* Two loaded inverters with switched loads on both outputs
* ------------------------------------------------------------------------------

* Each load is an nfet varactor whose source and drain sit on a select line:
* low forms the channel and adds the load, high keeps it off. Loads go on
* both outputs, which carry opposite edges, so that the rising and the
* falling clock edge take the same added delay.
.subckt common_line_pair in out sel6 sel5 sel4 sel_lower vdd vss

* inverters
xmn1  mid       in    vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42            $ minimum; a weak driver makes small loads count
xmp1  mid       in    vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26            $ twice the nfet for equal edges
xmn2  out       mid   vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42            $ same as the first, so both nodes match
xmp2  out       mid   vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* loads on mid
xva6  sel6      mid   sel6      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4  $ four units
xva5  sel5      mid   sel5      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2  $ two units
xva4  sel4      mid   sel4      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42             $ unit; about 10 ps a step at tt over both nodes
xva3  sel_lower mid   sel_lower vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42             $ unit of one of bits 3 to 0

* loads on out, the same as on mid
xvb6  sel6      out   sel6      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4
xvb5  sel5      out   sel5      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2
xvb4  sel4      out   sel4      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvb3  sel_lower out   sel_lower vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads
cw_mid mid vss 0.5f
cw_out out vss 0.5f

.ends common_line_pair

* ==============================================================================
* Delay line
* ==============================================================================

* Every code step adds one unit, an nfet finger on each node of one pair, and
* all 16 pairs are identical. Bits 6, 5 and 4 put 4, 2 and 1 fingers on every
* pair, and bits 3 to 0 put one finger on each of 8, 4, 2 and 1 pairs. A
* binary load scaled in size would miss its weight at the major carries under
* mismatch and width effects. Here each pair trades the fingers of the lower
* bits for an equal count of fingers of the upper bit on the same node, so a
* carry gains exactly one unit whatever the driver strength of each pair.
.subckt common_line in code6 code5 code4 code3 code2 code1 code0 out vdd vss

* input stage
xinput in n0 vdd vss common_line_input

* ------------------------------------------------------------------------------
* Select lines, low adds the load
* ------------------------------------------------------------------------------

* A rising node draws the channel charge of its loads from their select line,
* which moves that line and the loads of every other node on it. A line's
* own loads then see a bump in proportion to their count on one node over the
* line's capacitance. Drivers and padding give each line 64 fF for every
* finger that it puts on a node, so that a finger weighs the same on every
* line and the major carries stay one unit. Equal drive over capacitance
* also gives all lines one settling time, so the kicks of the falling and
* the rising lines cancel at a carry.

* drivers
xms6n sel6      code6 vss       vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58                   $ 256 fF in about 0.2 ns
xms6p sel6      code6 vdd       vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms5n sel5      code5 vss       vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                   $ 128 fF
xms5p sel5      code5 vdd       vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms4n sel4      code4 vss       vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                   $ 64 fF
xms4p sel4      code4 vdd       vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms3n sel3      code3 vss       vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                   $ 64 fF
xms3p sel3      code3 vdd       vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms2n sel2      code2 vss       vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                   $ 64 fF
xms2p sel2      code2 vdd       vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms1n sel1      code1 vss       vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                   $ 64 fF
xms1p sel1      code1 vdd       vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms0n sel0      code0 vss       vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                   $ 64 fF
xms0p sel0      code0 vdd       vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* padding, pfet gate capacitance while the line is low
xmc6  vdd       sel6  vdd       vdd sky130_fd_pr__pfet_01v8 w=3 l=2.9 ad=0.87 as=0.87 pd=6.58 ps=6.58                    $ 74 fF over 128 fingers at 1.2 fF, wire and driver
xmc5  vdd       sel5  vdd       vdd sky130_fd_pr__pfet_01v8 w=2 l=1.6 ad=0.58 as=0.58 pd=4.58 ps=4.58                    $ 27 fF over 64 fingers
xmc3  vdd       sel3  vdd       vdd sky130_fd_pr__pfet_01v8 w=2 l=1.35 ad=0.58 as=0.58 pd=4.58 ps=4.58                   $ 23 fF over 16 fingers
xmc2  vdd       sel2  vdd       vdd sky130_fd_pr__pfet_01v8 w=2 l=2.5 ad=0.58 as=0.58 pd=4.58 ps=4.58                    $ 42 fF over 8 fingers
xmc1  vdd       sel1  vdd       vdd sky130_fd_pr__pfet_01v8 w=2 l=2.9 ad=0.58 as=0.58 pd=4.58 ps=4.58                    $ 49 fF over 4 fingers
xmc0  vdd       sel0  vdd       vdd sky130_fd_pr__pfet_01v8 w=2 l=3.3 ad=0.58 as=0.58 pd=4.58 ps=4.58                    $ 56 fF over 2 fingers

* ------------------------------------------------------------------------------
* Loaded pairs
* ------------------------------------------------------------------------------

* Bit 3 takes the odd pairs and the smaller bits fall between them, so that
* the lower carries also trade units spread along the whole line. The last
* pair holds an idle unit, so that all pairs carry the same load.
xpair1  n0  n1  sel6 sel5 sel4 sel3 vdd vss common_line_pair
xpair2  n1  n2  sel6 sel5 sel4 sel2 vdd vss common_line_pair
xpair3  n2  n3  sel6 sel5 sel4 sel3 vdd vss common_line_pair
xpair4  n3  n4  sel6 sel5 sel4 sel1 vdd vss common_line_pair
xpair5  n4  n5  sel6 sel5 sel4 sel3 vdd vss common_line_pair
xpair6  n5  n6  sel6 sel5 sel4 sel2 vdd vss common_line_pair
xpair7  n6  n7  sel6 sel5 sel4 sel3 vdd vss common_line_pair
xpair8  n7  n8  sel6 sel5 sel4 sel0 vdd vss common_line_pair
xpair9  n8  n9  sel6 sel5 sel4 sel3 vdd vss common_line_pair
xpair10 n9  n10 sel6 sel5 sel4 sel2 vdd vss common_line_pair
xpair11 n10 n11 sel6 sel5 sel4 sel3 vdd vss common_line_pair
xpair12 n11 n12 sel6 sel5 sel4 sel1 vdd vss common_line_pair
xpair13 n12 n13 sel6 sel5 sel4 sel3 vdd vss common_line_pair
xpair14 n13 n14 sel6 sel5 sel4 sel2 vdd vss common_line_pair
xpair15 n14 n15 sel6 sel5 sel4 sel3 vdd vss common_line_pair
xpair16 n15 n16 sel6 sel5 sel4 vdd  vdd vss common_line_pair

* ------------------------------------------------------------------------------
* Output driver
* ------------------------------------------------------------------------------

* The last stage was sized for the spine itself and now drives only the
* spine driver, about 8 fF with wire. It keeps its size because the duty
* shift over codes sits near its 0.5 % limit and moved with every output
* taper tried.
xmo1n o1        n16   vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42            $ same as a pair inverter, so the last pair sees the usual load
xmo1p o1        n16   vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmo2n o2        o1    vss       vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                   $ taper of about five
xmo2p o2        o1    vdd       vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo3n out       o2    vss       vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58                  $ once 300 fF of spine with edges under 80 ps at ss
xmo3p out       o2    vdd       vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* wire loads
cw_sel6 sel6 vss 20f
cw_sel5 sel5 vss 20f
cw_sel4 sel4 vss 20f
cw_sel3 sel3 vss 20f
cw_sel2 sel2 vss 10f
cw_sel1 sel1 vss 8f
cw_sel0 sel0 vss 4f
cw_o1   o1   vss 0.5f
cw_o2   o2   vss 1f
cw_out  out  vss 2f

.ends common_line
