* ==============================================================================
* interposer.sp  Coupled 2 mm interposer traces with pads
* ==============================================================================
* The line is written once, in interposer_bare. The channel is a model and not
* part of the IP, so it uses plain R, L and C with no temperature coefficient:
* its loss must stay put across the corners.

* ------------------------------------------------------------------------------
* One 200 um section of the coupled pair
* ------------------------------------------------------------------------------
* Pi section: series impedance in the middle, half the shunt admittance at
* each end. Only the external inductances are coupled, because the skin
* branches model current inside each conductor.

.subckt interposer_section victim_in victim_out neighbour_in neighbour_out gnd

* per metre
* Nearly all of the loss at 1 GHz is r_dc. An R-L skin branch adds at most
* pi f L to R, under 0.2 kohm/m at 1 GHz for the 56 nH/m of internal
* inductance here, and a larger L would lift the impedance above 60 ohm.
.param length      = 200u        $ 2 mm in ten sections, about 1/35 wavelength at 20 GHz
.param r_dc        = 13.2k       $ 0.68 x 2 um copper at 1.8e-8 ohm m; sets 2.05 dB at 1 GHz
.param l_external  = 300n        $ 2 um trace 1 um over the ground mesh in oxide, 45 ohm
.param k_coupling  = 0.2         $ neighbour at 4 um pitch
.param r_skin1     = 0.8k        $ return current gathering under the trace
.param f_skin1     = 4g          $ skin depth near the 1 um to ground
.param r_skin2     = 1.6k        $ skin effect in the trace, twice R per four times f
.param f_skin2     = 16g
.param r_skin3     = 3.2k
.param f_skin3     = 64g
.param c_ground    = 120p        $ 2 um trace 1 um over ground with fringe, loss branch included
.param c_mutual    = {0.2*c_ground}
.param c_loss      = 12p         $ field reaching the silicon through the ground mesh
.param f_loss      = 10g         $ silicon near 10 ohm cm under 1 um of oxide

* per section
.param two_pi      = 6.283185307
.param r_series    = {r_dc*length}
.param l_series    = {l_external*length}
.param c_half      = {(c_ground - c_loss)*length/2}
.param cm_half     = {c_mutual*length/2}
.param closs_half  = {c_loss*length/2}
.param rloss_half  = {1/(two_pi*f_loss*closs_half)}

* victim series
rdc_victim     victim_in  victim_1    {r_series}
lext_victim    victim_1   victim_2    {l_series}
rskin1_victim  victim_2   victim_3    {r_skin1*length}
lskin1_victim  victim_2   victim_3    {r_skin1*length/(two_pi*f_skin1)}
rskin2_victim  victim_3   victim_4    {r_skin2*length}
lskin2_victim  victim_3   victim_4    {r_skin2*length/(two_pi*f_skin2)}
rskin3_victim  victim_4   victim_out  {r_skin3*length}
lskin3_victim  victim_4   victim_out  {r_skin3*length/(two_pi*f_skin3)}

* neighbour series
rdc_neighbour     neighbour_in  neighbour_1    {r_series}
lext_neighbour    neighbour_1   neighbour_2    {l_series}
rskin1_neighbour  neighbour_2   neighbour_3    {r_skin1*length}
lskin1_neighbour  neighbour_2   neighbour_3    {r_skin1*length/(two_pi*f_skin1)}
rskin2_neighbour  neighbour_3   neighbour_4    {r_skin2*length}
lskin2_neighbour  neighbour_3   neighbour_4    {r_skin2*length/(two_pi*f_skin2)}
rskin3_neighbour  neighbour_4   neighbour_out  {r_skin3*length}
lskin3_neighbour  neighbour_4   neighbour_out  {r_skin3*length/(two_pi*f_skin3)}

kext  lext_victim  lext_neighbour  {k_coupling}

* shunt at the input end
cg_victim_in        victim_in          gnd                {c_half}
cg_neighbour_in     neighbour_in       gnd                {c_half}
cm_in               victim_in          neighbour_in       {cm_half}
closs_victim_in     victim_in          loss_victim_in     {closs_half}
rloss_victim_in     loss_victim_in     gnd                {rloss_half}
closs_neighbour_in  neighbour_in       loss_neighbour_in  {closs_half}
rloss_neighbour_in  loss_neighbour_in  gnd                {rloss_half}

* shunt at the output end
cg_victim_out        victim_out          gnd                 {c_half}
cg_neighbour_out     neighbour_out       gnd                 {c_half}
cm_out               victim_out          neighbour_out       {cm_half}
closs_victim_out     victim_out          loss_victim_out     {closs_half}
rloss_victim_out     loss_victim_out     gnd                 {rloss_half}
closs_neighbour_out  neighbour_out       loss_neighbour_out  {closs_half}
rloss_neighbour_out  loss_neighbour_out  gnd                 {rloss_half}

.ends interposer_section

* ------------------------------------------------------------------------------
* Bare line, 2 mm
* ------------------------------------------------------------------------------

.subckt interposer_bare victim_near victim_far neighbour_near neighbour_far gnd
xsection1   victim_near  victim_1    neighbour_near  neighbour_1    gnd  interposer_section
xsection2   victim_1     victim_2    neighbour_1     neighbour_2    gnd  interposer_section
xsection3   victim_2     victim_3    neighbour_2     neighbour_3    gnd  interposer_section
xsection4   victim_3     victim_4    neighbour_3     neighbour_4    gnd  interposer_section
xsection5   victim_4     victim_5    neighbour_4     neighbour_5    gnd  interposer_section
xsection6   victim_5     victim_6    neighbour_5     neighbour_6    gnd  interposer_section
xsection7   victim_6     victim_7    neighbour_6     neighbour_7    gnd  interposer_section
xsection8   victim_7     victim_8    neighbour_7     neighbour_8    gnd  interposer_section
xsection9   victim_8     victim_9    neighbour_8     neighbour_9    gnd  interposer_section
xsection10  victim_9     victim_far  neighbour_9     neighbour_far  gnd  interposer_section
.ends interposer_bare

* ------------------------------------------------------------------------------
* Line with pads
* ------------------------------------------------------------------------------

.subckt interposer victim_near victim_far neighbour_near neighbour_far gnd
.param c_pad  = 150f   $ pad and ESD at each end
xline  victim_near  victim_far  neighbour_near  neighbour_far  gnd  interposer_bare
cpad_victim_near     victim_near     gnd  {c_pad}
cpad_victim_far      victim_far      gnd  {c_pad}
cpad_neighbour_near  neighbour_near  gnd  {c_pad}
cpad_neighbour_far   neighbour_far   gnd  {c_pad}
.ends interposer
