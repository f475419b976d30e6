rx_slicer offset and resolve time
* ==============================================================================
* slicer.sp  Slicer offset by input ramp, resolve time
* ==============================================================================

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* Four decisions at plus and minus 50 mV come first, then in ramps from
* vref - 80 mV to vref + 80 mV at 1.6 mV a cycle. The first decision for
* in above vref gives the offset to within 0.8 mV. An offset beyond the ramp
* reads as its end or leaves offset_mv unprinted, and either fails the row.
* The ramp constants are repeated in the control block below.

.param span  = 0.08
.param slope = 1.6e6
.param tramp = 6.5n
.param tend  = {tramp + 2*span/slope}

vsup  vdd   0 {vdd}

* clocks
vck   cks   0 pulse(0 {vdd} 1n 40p 40p 460p 1n)
vckb  ckbs  0 pulse({vdd} 0 1n 40p 40p 460p 1n)
rck   cks   ck   100
rckb  ckbs  ckb  100

* reference and input
vref  refs  0 {vdd/2}
rref  refs  vref 100
cref  vref  0 1p
vin   ins   0 pwl(0      {vdd/2-0.05}
+                 1.5n   {vdd/2-0.05}  1.54n {vdd/2+0.05}
+                 2.5n   {vdd/2+0.05}  2.54n {vdd/2-0.05}
+                 3.5n   {vdd/2-0.05}  3.54n {vdd/2+0.05}
+                 4.5n   {vdd/2+0.05}  4.54n {vdd/2-0.05}
+                 5.5n   {vdd/2-0.05}  5.54n {vdd/2-span}
+                 {tramp} {vdd/2-span}  {tend} {vdd/2+span})
rin   ins   in   100
cin   in    0 1p

* ------------------------------------------------------------------------------
* Slicer and its load
* ------------------------------------------------------------------------------
* The demux hangs only its retime input stage on d, so q drives a copy of
* that clocked inverter here in place of the whole demux, which would take
* the run past its time budget.

xdut  in vref ck q qb vdd 0 rx_slicer
xlp1  la  q   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlp2  lm  ckb la  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xln2  lm  ck  lb  0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xln1  lb  q   0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
clm   lm  0   2f
cw_q  q   0 3f
cw_qb qb  0 3f

.ic v(q)=0 v(qb)={vdd}
.tran 10p {tend+1n}

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.control
set num_threads=1
run

let half = v(vdd)[0]/2
meas tran tck1     when v(ck)=$&half rise=1
meas tran rise_one trig v(ck) val=$&half rise=2 targ v(q) val=$&half rise=1 td=2n
meas tran fall_one trig v(ck) val=$&half rise=3 targ v(q) val=$&half fall=1 td=3n
meas tran rise_two trig v(ck) val=$&half rise=4 targ v(q) val=$&half rise=1 td=4n
meas tran fall_two trig v(ck) val=$&half rise=5 targ v(q) val=$&half fall=1 td=5n
meas tran tflip    when v(q)=$&half rise=1 td=6n

* The decision edge is the last ck edge before q rises, and the offset is
* taken half a ramp step below the input at that edge.
let span       = 0.08
let slope      = 1.6e6
let tramp      = 6.5e-9
let tedge      = tck1 + 1e-9*floor((tflip - tck1)/1e-9)
let vin_edge   = half - span + slope*(tedge - tramp)
let offset_mv  = 1000*(vin_edge - 0.5*slope*1e-9 - half)

* slowest of the four decisions
let worst = rise_one
if fall_one > worst
  let worst = fall_one
end
if rise_two > worst
  let worst = rise_two
end
if fall_two > worst
  let worst = fall_two
end
let resolve_ps = 1e12*worst

print offset_mv
print resolve_ps
.endc

.end
