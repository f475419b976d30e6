duty sampler bias between rising and falling capture points
* ==============================================================================
* sampler.sp  Duty sampler capture points for rising and falling d
* ==============================================================================

* ------------------------------------------------------------------------------
* Sources and loads
* ------------------------------------------------------------------------------

.param tsample = {1/113.7meg}

vsup  vdd   0 {vdd}

* slicer clock: bench driver into a slicer clock buffer with its loads
vck   cksrc 0 pulse(0 {vdd} 0.3n 40p 40p 460p 1n)
rck   cksrc ckin 100
xbuf  ckin d ckb vdd 0 slicer_clock_buffer
cd    d     0 37f
cdb   ckb   0 40f

* reference at mid-supply
vref  vrsrc 0 {vdd/2}
rref  vrsrc vref 1k

* sample clock; the control block moves its delay
vsmp  smsrc 0 pulse(0 {vdd} 2n 40p 40p {tsample/2-40p} {tsample})
rsmp  smsrc clk_sample 100

xdut  d vref clk_sample q vdd 0 duty_sampler
cq    q     0 2f

* ------------------------------------------------------------------------------
* Capture point search
* ------------------------------------------------------------------------------

.control
set num_threads=1
let tsample = 1/113.7e6
let steps   = 12

* The bracket stays well inside half a period of d, so the opposite d edge
* never falls into a decision, and a bracket that does not hold still fails.
let window  = 200e-12

* state lives in the constant plot; declare it before the first analysis
let vsupply = 0
let half    = 0
let tcal    = 2e-9
let clk_lag = 0
let drise   = 0
let dfall   = 0
let run     = 0
let edge    = 0
let tedge   = 0
let ncross  = 0
let qearly  = 0
let lo      = 0
let hi      = 0
let step    = 0
let valid   = 0
let offset  = 0
let tdelay  = 0
let tstop   = 0
let measured = 0
let qend    = 0
let early   = 0
let off_lo  = 0
let off_hi  = 0
let capture_rise = 0
let capture_fall = 0
let valid_rise = 0
let valid_fall = 0

* calibration: d edges and the sample clock edge apart
op
let vsupply = v(vdd)
let half    = vsupply/2
alter @vsmp[pulse] = [ 0 $&vsupply $&tcal 40e-12 40e-12 $&tsample/2-40e-12 $&tsample ]
tran 1p 2.6n 0 1p
meas tran cal_drise when v(d)=$&half rise=1
meas tran cal_dfall when v(d)=$&half fall=1
meas tran cal_clk   when v(clk_sample)=$&half rise=1
let clk_lag = cal_clk - tcal
let drise   = cal_drise
let dfall   = cal_dfall

* bisection on the offset of the d crossing after the clock crossing
while edge < 2
  if edge = 0
    let tedge  = drise
    let qearly = 1
  else
    let tedge  = dfall
    let qearly = 0
  end
  let ncross = edge + 1
  let lo = -window
  let hi = window
  let step = 0
  let valid = 1
  while step < steps + 2
    if step = 0
      let offset = lo
    else
      if step = 1
        let offset = hi
      else
        let offset = (lo + hi)/2
      end
    end
    let tdelay = tedge - offset - clk_lag
    alter @vsmp[pulse] = [ 0 $&vsupply $&tdelay 40e-12 40e-12 $&tsample/2-40e-12 $&tsample ]
    let tstop = tdelay + 0.5e-9
    tran 2p $&tstop 0 2p
    meas tran dcross_$&run when v(d)=$&half cross=$&ncross
    meas tran ccross_$&run when v(clk_sample)=$&half rise=1
    let measured = dcross_$&run - ccross_$&run
    let qend = v(q)[length(v(q)) - 1]
    let early = (qend gt half) eq qearly
    if step = 0
      let valid = valid * early
      let off_lo = measured
    else
      if step = 1
        let valid = valid * (1 - early)
        let off_hi = measured
      else
        if early
          let lo = offset
          let off_lo = measured
        else
          let hi = offset
          let off_hi = measured
        end
      end
    end
    let run = run + 1
    let step = step + 1
  end
  if edge = 0
    let capture_rise = (off_lo + off_hi)/2
    let valid_rise = valid
  else
    let capture_fall = (off_lo + off_hi)/2
    let valid_fall = valid
  end
  let edge = edge + 1
end

* a bracket that does not hold fails the row
setplot const
let capture_rise_ps = capture_rise/1e-12
let capture_fall_ps = capture_fall/1e-12
let bias_ps = abs(capture_rise_ps - capture_fall_ps) + 1e3*(2 - valid_rise - valid_fall)
echo capture_rise_ps = $&capture_rise_ps
echo capture_fall_ps = $&capture_fall_ps
echo bias_ps = $&bias_ps
.endc

.end
