* ==============================================================================
* clock_receiver.sp  Forwarded clock receiver with trip-point duty correction
* ==============================================================================
* A higher code sources more current into trip and raises the duty at out,
* which is in phase with pad. Code 64 sits near 50 %. The feedback resistor
* holds the mean of first at the mean of trip less the DAC current times its
* value, so a code step moves the duty by I*R over roughly vdd plus pi times
* the clock peak on trip. The DAC current is a fixed fraction of
* (vdd - vgs)/R of a bias resistor made of six copies of the feedback
* resistor, so I*R holds over the resistor corners.

* ------------------------------------------------------------------------------
* Logic gates for the code decoder, minimum size
* ------------------------------------------------------------------------------

.subckt clock_receiver_inv a y vdd vss
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends clock_receiver_inv

.subckt clock_receiver_nand2 a b y vdd vss
xmna y  a n1  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnb n1 b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpa y  a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpb y  b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends clock_receiver_nand2

.subckt clock_receiver_nand3 a b c y vdd vss
xmna y  a n1  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnb n1 b n2  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnc n2 c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpa y  a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpb y  b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpc y  c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends clock_receiver_nand3

.subckt clock_receiver_nor2 a b y vdd vss
xmna y  a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnb y  b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpa p1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpb y  b p1  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends clock_receiver_nor2

.subckt clock_receiver_nor3 a b c y vdd vss
xmna y  a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnb y  b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnc y  c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpa p1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpb p2 b p1  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpc y  c p2  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends clock_receiver_nor3

* y = not((a1 and a2) or b)
.subckt clock_receiver_aoi21 a1 a2 b y vdd vss
xmna1 y  a1 n1  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmna2 n1 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnb  y  b  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpa1 p1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpa2 p1 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpb  y  b  p1  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends clock_receiver_aoi21

* y = not((a1 or a2) and b)
.subckt clock_receiver_oai21 a1 a2 b y vdd vss
xmna1 y  a1 n1  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmna2 y  a2 n1  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnb  n1 b  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpa1 p1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpa2 y  a2 p1  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpb  y  b  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends clock_receiver_oai21

* ------------------------------------------------------------------------------
* DAC source cell: units of the LSB source, steered to out or dumped
* ------------------------------------------------------------------------------
* Every cell is built of the same unit device in parallel. Fingers are avoided
* because the kit bins a narrow multi-finger pfet into a broken model. The
* tail sits near 1 V in both states, so a code step moves little charge on
* pbias. A cell with a single series switch let its tail collapse when off,
* kicked pbias on every code step and left a 20 ns tail in the duty.

.subckt clock_receiver_source out on onb pbias vdd vss units=1
xsource tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=4 m={units} mult={units} ad=0.16 as=0.16 pd=1.68 ps=1.68  $ long channel for output resistance and matching
* The switches grow with the cell from 8 units up. With minimum switches a
* 16-unit cell gave about one LSB less than 16 units once the clock swung
* on out, and the upper carries went flat.
xsteer  out  onb   tail vdd sky130_fd_pr__pfet_01v8 w={0.42*max(1,units/4)} l=0.15 ad={0.1218*max(1,units/4)} as={0.1218*max(1,units/4)} pd={2*(0.42*max(1,units/4)+0.29)} ps={2*(0.42*max(1,units/4)+0.29)}  $ minimum up to 4 units, little load on out
xdump   vss  on    tail vdd sky130_fd_pr__pfet_01v8 w={0.42*max(1,units/4)} l=0.15 ad={0.1218*max(1,units/4)} as={0.1218*max(1,units/4)} pd={2*(0.42*max(1,units/4)+0.29)} ps={2*(0.42*max(1,units/4)+0.29)}  $ same as the steer switch
cw_tail tail vss 0.5f
.ends clock_receiver_source

* ------------------------------------------------------------------------------
* Clock receiver
* ------------------------------------------------------------------------------

.subckt clock_receiver pad code6 code5 code4 code3 code2 code1 code0 out vdd vss

* slope shaping
xr_shape pad shaped vss sky130_fd_pr__res_high_po w=1 l=5.76     $ 2.3 kohm; pole near 0.6 GHz, so trip is close to a sine of 0.3 to 0.5 V peak
xc_shape shaped vss sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6       $ 90 fF
cw_shaped shaped vss 2f

* AC coupling
xc_couple shaped trip sky130_fd_pr__cap_mim_m3_1 w=10 l=10       $ 200 fF, five times the DAC and gate load on trip
cw_trip trip vss 3f

* self-biased inverter
xmn1 first trip vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ strong enough to square the clock at ss, which holds the duty gain at ss near that at ff
xmp1 first trip vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  $ twice the nfet, trip point near vdd/2
xr_feedback first trip vss sky130_fd_pr__res_high_po w=0.5 l=37.2  $ 25.6 kohm; settles the bias in a few ns, light Miller load
cw_first first vss 1f

* gain stages
xmn2 second first vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ light load on the first stage
xmp2 second first vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_second second vss 1f
xmn3 third second vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ fanout 2
xmp3 third second vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_third third vss 1f
xmn4 out third vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ fanout 2, drives the common line input and its wire
xmp4 out third vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_out out vss 2f

* DAC bias
xr_bias1 vdd bias1 vss sky130_fd_pr__res_high_po w=0.5 l=37.2  $ six feedback resistors in series, 154 kohm
xr_bias2 bias1 bias2 vss sky130_fd_pr__res_high_po w=0.5 l=37.2
xr_bias3 bias2 bias3 vss sky130_fd_pr__res_high_po w=0.5 l=37.2
xr_bias4 bias3 bias4 vss sky130_fd_pr__res_high_po w=0.5 l=37.2
xr_bias5 bias4 bias5 vss sky130_fd_pr__res_high_po w=0.5 l=37.2
xr_bias6 bias5 nbias vss sky130_fd_pr__res_high_po w=0.5 l=37.2
xbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=4 m=32 mult=32 ad=0.16 as=0.16 pd=1.68 ps=1.68  $ 32 units, about 7.5 uA; the nfet leaves most of vdd on the resistor
xc_nbias nbias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ filters what the clock on trip couples through the sink
xmirror pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=4 m=32 mult=32 ad=0.16 as=0.16 pd=1.68 ps=1.68  $ 32 units, low impedance on pbias
xsource_bias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=4 m=32 mult=32 ad=0.16 as=0.16 pd=1.68 ps=1.68  $ 32 units
xc_pbias pbias vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ holds the bias through code steps
cw_nbias nbias vss 2f
cw_pbias pbias vss 2f

* DAC sink
xsink trip nbias vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=4 m=70 mult=70 ad=0.16 as=0.16 pd=1.68 ps=1.68  $ 64 units net zero at code 64; six more centre code 64 on 50 % duty against the skew of the gain stages

* binary cells, code3 to code0
xinv0  code0 sel0b vdd vss clock_receiver_inv
xinv0b sel0b sel0  vdd vss clock_receiver_inv
xinv1  code1 sel1b vdd vss clock_receiver_inv
xinv1b sel1b sel1  vdd vss clock_receiver_inv
xinv2  code2 sel2b vdd vss clock_receiver_inv
xinv2b sel2b sel2  vdd vss clock_receiver_inv
xinv3  code3 sel3b vdd vss clock_receiver_inv
xinv3b sel3b sel3  vdd vss clock_receiver_inv
xcell0 trip sel0 sel0b pbias vdd vss clock_receiver_source units=1
xcell1 trip sel1 sel1b pbias vdd vss clock_receiver_source units=2
xcell2 trip sel2 sel2b pbias vdd vss clock_receiver_source units=4
xcell3 trip sel3 sel3b pbias vdd vss clock_receiver_source units=8

* thermometer cells, code6 to code4
* Line k is on when code6..code4 exceeds k, so a carry only adds cells and
* the upper segment is monotonic by construction.
xdec0 code6 code5 code4 therm0b vdd vss clock_receiver_nor3
xdec1 code6 code5 therm1b vdd vss clock_receiver_nor2
xdec2 code5 code4 code6 therm2b vdd vss clock_receiver_aoi21
xdec3 code6 therm3b vdd vss clock_receiver_inv
xdec4 code5 code4 code6 therm4b vdd vss clock_receiver_oai21
xdec5 code6 code5 therm5b vdd vss clock_receiver_nand2
xdec6 code6 code5 code4 therm6b vdd vss clock_receiver_nand3
xtinv0 therm0b therm0 vdd vss clock_receiver_inv
xtinv1 therm1b therm1 vdd vss clock_receiver_inv
xtinv2 therm2b therm2 vdd vss clock_receiver_inv
xtinv3 therm3b therm3 vdd vss clock_receiver_inv
xtinv4 therm4b therm4 vdd vss clock_receiver_inv
xtinv5 therm5b therm5 vdd vss clock_receiver_inv
xtinv6 therm6b therm6 vdd vss clock_receiver_inv
xunit0 trip therm0 therm0b pbias vdd vss clock_receiver_source units=16
xunit1 trip therm1 therm1b pbias vdd vss clock_receiver_source units=16
xunit2 trip therm2 therm2b pbias vdd vss clock_receiver_source units=16
xunit3 trip therm3 therm3b pbias vdd vss clock_receiver_source units=16
xunit4 trip therm4 therm4b pbias vdd vss clock_receiver_source units=16
xunit5 trip therm5 therm5b pbias vdd vss clock_receiver_source units=16
xunit6 trip therm6 therm6b pbias vdd vss clock_receiver_source units=16

.ends clock_receiver
