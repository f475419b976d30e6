* tx_driver output resistance and edges into the channel
* ==============================================================================
* tx_driver.sp  Driver output resistance and pad edges
* ==============================================================================

* Standalone run from the project root, with the corner's models first:
* ngspice -b build/headers/tt.spice benches/tx_driver.sp
.include circuits/tx_driver.sp
.include channel/interposer.sp

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vip    vip    0 {vdd}
vbench vbench 0 {vdd}

* ------------------------------------------------------------------------------
* Output resistance, input held high and low
* ------------------------------------------------------------------------------

* A load step from -1 mA to +1 mA gives the resistance in triode.
xup   vbench pad_up   vip 0 tx_driver
xdown 0      pad_down vip 0 tx_driver
iup    sense    0 pwl(0 -1m 0.5n -1m 0.6n 1m)
vsense pad_up   sense 0
fdown  pad_down 0 vsense 1

* ------------------------------------------------------------------------------
* Edges into the channel
* ------------------------------------------------------------------------------

* Bit source behind 100 ohm, 40 ps edges, four-bit runs at 2 Gb/s
vbit  bit_src 0 pulse(0 {vdd} 1n 40p 40p 1.96n 4n)
rbit  bit_src in 100
xedge in pad vip 0 tx_driver

* Channel with its pads, far end open; the neighbour's driver holds it low
xchannel pad far neighbour neighbour_far 0 interposer
xquiet   0 neighbour vip 0 tx_driver

* ------------------------------------------------------------------------------
* Analyses and figures
* ------------------------------------------------------------------------------

.tran 2p 12n

.meas tran v_up_sink     find v(pad_up)   at=1n
.meas tran v_up_source   find v(pad_up)   at=0.45n
.meas tran rout_up_ohm   param='(v_up_source - v_up_sink) / 2m'

.meas tran v_down_sink   find v(pad_down) at=1n
.meas tran v_down_source find v(pad_down) at=0.45n
.meas tran rout_down_ohm param='(v_down_source - v_down_sink) / 2m'
.meas tran rout_ohm      param='(rout_up_ohm + rout_down_ohm) / 2'

.meas tran rise_s      trig v(pad) val={0.2*vdd} rise=2 targ v(pad) val={0.8*vdd} rise=2
.meas tran fall_s      trig v(pad) val={0.8*vdd} fall=2 targ v(pad) val={0.2*vdd} fall=2
.meas tran far_rise_s  trig v(far) val={0.2*vdd} rise=2 targ v(far) val={0.8*vdd} rise=2
.meas tran far_fall_s  trig v(far) val={0.8*vdd} fall=2 targ v(far) val={0.2*vdd} fall=2
.meas tran tpd_rise_s  trig v(in)  val={0.5*vdd} rise=2 targ v(pad) val={0.5*vdd} rise=2
.meas tran tpd_fall_s  trig v(in)  val={0.5*vdd} fall=2 targ v(pad) val={0.5*vdd} fall=2
.meas tran rise_ps     param='rise_s * 1e12'
.meas tran fall_ps     param='fall_s * 1e12'
.meas tran far_rise_ps param='far_rise_s * 1e12'
.meas tran far_fall_ps param='far_fall_s * 1e12'
.meas tran tpd_rise_ps param='tpd_rise_s * 1e12'
.meas tran tpd_fall_ps param='tpd_fall_s * 1e12'

.end
