* ==============================================================================
* rx_lane.sp  Receive data path of one lane
* ==============================================================================

.subckt rx_lane in ck ckb rst vref qe3 qe2 qe1 qe0 qo3 qo2 qo1 qo0 ck250 vdd vss

* reference
xref  vref vdd vss rx_reference

* slicers
xse   in vref ck  de  deb vdd vss rx_slicer
xso   in vref ckb do  dob vdd vss rx_slicer

* divider
xdiv  ck rst ck500 ck250 vdd vss rx_clock_divider

* demuxes
* Both demuxes retime on ckb. The even decision is then taken half a cycle
* after its slicer fires, the odd one a whole cycle after, and both rank-one
* inputs change half a cycle away from the ck500 edges that the divider
* launches on ck. The odd slicer fires on the same ckb edge as its retime
* flop, so its clock-to-output time is the hold margin there. In each word
* qo0 is the earliest bit, and every odd bit comes just ahead of the even
* bit of the same index.
xdme  de ckb ck500 ck250 qe3 qe2 qe1 qe0 vdd vss rx_demux
xdmo  do ckb ck500 ck250 qo3 qo2 qo1 qo0 vdd vss rx_demux

* wire loads
cw_in    in    vss 6f
cw_de    de    vss 3f
cw_do    do    vss 3f
cw_ck500 ck500 vss 8f
cw_ck250 ck250 vss 10f

.ends rx_lane
