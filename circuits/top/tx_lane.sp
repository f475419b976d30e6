* ==============================================================================
* tx_lane.sp  Transmit lane from gear word to pad
* ==============================================================================

.subckt tx_lane d7 d6 d5 d4 d3 d2 d1 d0 ck1g ck1gb ck500 ck500b ck250 ck250b pad vdd vss

* serializer
xser d7 d6 d5 d4 d3 d2 d1 d0 ck250 ck250b ck500 ck500b even odd vdd vss tx_serializer

* DDR mux
xmux even odd ck1g ck1gb bit vdd vss tx_ddr_mux

* driver
xdrv bit pad vdd vss tx_driver

* wire loads
cw_even even vss 3f
cw_odd  odd  vss 3f
cw_bit  bit  vss 3f

.ends tx_lane
