* cerslope hold droop with vin at a rail
.include $ROOT/benches/analog_top.sp

* frame timing
* tstart is the edge that begins cycle 285. Sample is high for cycles 285
* to 0 and reset for cycles 285 to 2, cycle 3 is idle and charge runs from
* cycle 4 to 284.
.param tclk=50n
.param tstart=100n
.param tedge=1n
.param tsample_end={tstart+4*tclk}
.param treset_end={tstart+6*tclk}
.param tcharge={tstart+7*tclk}
.param tstop={tstart+288*tclk}
.csparam tsample_end={tsample_end}
.csparam tcharge={tcharge}
.csparam tstop={tstop}

* vin moves 10 ns after the hold instant. The input-side switch conducts
* until the charge edge, so through cycles 1 to 3 the hold-side switch alone
* keeps vin off the hold.
.param step_delay=10n
.param tstep={tsample_end+step_delay}
.csparam tstep={tstep}

* vin beyond the rails
* Zero here. One-off runs set vin_beyond, and step_delay=50n for a step at
* the charge edge, to find the range of vin during hold.
.param vin_beyond=0
.param vin_top={vdd+vin_beyond}
.param vin_bottom={-vin_beyond}

* held inputs
* Each case has a twin whose vin stays at the held value. Both comparators
* trip at the same point of the ramp, so their kickback on the hold cancels
* in the difference and only the leak from vin is left.
VBOTTOM bottom_src 0 PWL(0 0.3 {tstep} 0.3 {tstep+tedge} {vin_top})
VBOTTOMSTILL bottom_still_src 0 0.3
VTOP top_src 0 PWL(0 1.5 {tstep} 1.5 {tstep+tedge} {vin_bottom})
VTOPSTILL top_still_src 0 1.5
XBOTTOM bottom_src sample_in reset_in charge_in comp_bottom vdda vddd analog_copy
XBOTTOMSTILL bottom_still_src sample_in reset_in charge_in comp_bottom_still vdda vddd analog_copy
XTOP top_src sample_in reset_in charge_in comp_top vdda vddd analog_copy
XTOPSTILL top_still_src sample_in reset_in charge_in comp_top_still vdda vddd analog_copy

* Each hold starts at the far end of the span and each ramp at the top of a
* previous ramp, so the sample phase settles from a full-span step.
.ic v(xbottom.xadc.hold)=1.5 v(xbottomstill.xadc.hold)=1.5
+ v(xtop.xadc.hold)=0.3 v(xtopstill.xadc.hold)=0.3
+ v(xbottom.xadc.vramp)=1.75 v(xbottomstill.xadc.vramp)=1.75
+ v(xtop.xadc.vramp)=1.75 v(xtopstill.xadc.vramp)=1.75

.control
set num_threads=1
save v(xbottom.xadc.hold) v(xbottomstill.xadc.hold) v(xtop.xadc.hold) v(xtopstill.xadc.hold)
tran 1n $&tstop 0 2n

* tracking error at the end of the sample phase
let settle_030 = -1
let settle_150 = -1
meas tran settle_030 find v(xbottom.xadc.hold) at=$&tsample_end
meas tran settle_150 find v(xtop.xadc.hold) at=$&tsample_end
let settle_030_mv = (settle_030 - 0.3) * 1e3
let settle_150_mv = (settle_150 - 1.5) * 1e3

* pedestal with the middle node already on vstart
let pedestal_at = $&tcharge + 25n
let pedestal_030 = -1
let pedestal_150 = -1
meas tran pedestal_030 find v(xbottomstill.xadc.hold) at=pedestal_at
meas tran pedestal_150 find v(xtopstill.xadc.hold) at=pedestal_at
let pedestal_030_mv = (pedestal_030 - 0.3) * 1e3
let pedestal_150_mv = (pedestal_150 - 1.5) * 1e3

* droop against the twin from the step to the end of the charge phase
let lsb = 4.6875m
let bottom_move = v(xbottom.xadc.hold) - v(xbottomstill.xadc.hold)
let top_move = v(xtop.xadc.hold) - v(xtopstill.xadc.hold)
let bottom_start = -1
let top_start = -1
meas tran bottom_start find bottom_move at=$&tstep
meas tran top_start find top_move at=$&tstep
let holding = (time ge $&tstep) and (time le $&tstop)
let bottom_droop = vecmax(abs(bottom_move - bottom_start) * holding) / lsb
let top_droop = vecmax(abs(top_move - top_start) * holding) / lsb
let droop = bottom_droop
if top_droop > droop
  let droop = top_droop
end

if settle_030 = -1 or settle_150 = -1 or pedestal_030 = -1 or pedestal_150 = -1 or bottom_start = -1 or top_start = -1
  echo "error: a hold measure found no value"
else
  echo "settle_030_mv = $&settle_030_mv"
  echo "settle_150_mv = $&settle_150_mv"
  echo "pedestal_030_mv = $&pedestal_030_mv"
  echo "pedestal_150_mv = $&pedestal_150_mv"
  echo "droop_030_lsb = $&bottom_droop"
  echo "droop_150_lsb = $&top_droop"
  echo "droop_lsb = $&droop"
end
.endc
.end
