* ==============================================================================
* rx_reference.sp  Slicer reference at half the supply
* ==============================================================================

.subckt rx_reference vref vdd vss

* divider
xrtop vdd  vref vss sky130_fd_pr__res_high_po w=1 l=12  $ 25 kohm a side for 36 uA, 45 ns with the decoupling
xrbot vref vss  vss sky130_fd_pr__res_high_po w=1 l=12

* decoupling
* Half of the capacitance goes to each rail, so vref follows vdd/2 through supply steps.
xcup1 vref vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF, holds the kickback of five comparators near 5 mV
xcdn1 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF

* wire loads
cw_vref vref vss 15f

.ends rx_reference
