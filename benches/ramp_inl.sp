* cerslope ramp linearity
.include $ROOT/circuits/ramp.sp
.include $ROOT/circuits/ramp_reset.sp
.include $ROOT/circuits/comparator.sp
.include $ROOT/circuits/level_down.sp
.include $ROOT/benches/sources.sp

* supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* reference current and start level
XSINK iref iref iref_sink
XSTART vstart vstart_source

* phases
* Reset 200 ns, release 50 ns, then charge for 290 cycles.
VRESET reset_source 0 PWL(0 {vdd} 200n {vdd} 201n 0)
RRESET reset_source reset_h 1k
VCHARGE charge_source 0 PWL(0 0 250n 0 251n {vdd})
RCHARGE charge_source charge_h 1k
VCHARGEB chargeb_source 0 PWL(0 {vdd} 250n {vdd} 251n 0)
RCHARGEB chargeb_source charge_hb 1k

* held input above the fit window
VHOLD hold_source 0 1.6
RHOLD hold_source hold 1k

* ramp with its loads, filter bypass open
XRAMP iref charge_h charge_hb 0 vdda vstart vramp icomp vdda 0 ramp
XRESET vramp vstart reset_h 0 ramp_reset
XCOMP hold vramp icomp 0 comp_h vdda 0 comparator
XDOWN comp_h comp vddd 0 level_down

* wire loads
XWRAMP vramp 0 cparasitic c=20f
XWCOMP comp_h 0 cparasitic c=5f
XWRST reset_h 0 cparasitic c=10f

* Start from the top of a previous ramp, so reset is checked from 1.75 V.
.ic v(vramp)=1.75

.control
set num_threads=1
save vramp vstart xcomp.tail xcomp.mirror
tran 1n 14.75u 0 10n

* reset settling to 0.1 LSB and the step left by release and charge
let reset_offset = v(vramp) - v(vstart)
meas tran reset_settle when reset_offset=0.47m fall=1
meas tran vramp_reset find v(vramp) at=199n
meas tran vstart_reset find v(vstart) at=199n
meas tran vramp_start find v(vramp) at=249n
let reset_settle_ns = reset_settle * 1e9
let reset_error_mv = (vramp_reset - vstart_reset) * 1000
let start_step_mv = (vramp_start - vramp_reset) * 1000
echo "reset_settle_ns = $&reset_settle_ns"
echo "reset_error_mv = $&reset_error_mv"
echo "start_step_mv = $&start_step_mv"

* least source-drain voltage of the comparator's ramp-side input device
* over the fit window
* The window is a mask, not two crossings, because a ramp that starts a
* little above 0.3 V never crosses it.
let in_window = (time ge 250n) and (v(vramp) ge 0.3) and (v(vramp) le 1.5)
if vecmax(in_window) < 1
  echo "error: no charge-phase sample of vramp inside the fit window"
  quit 1
end
let ramp_input_vsd = v(xcomp.tail) - v(xcomp.mirror)
let ramp_input_vsd_min_v = vecmin(ramp_input_vsd + 100 * (1 - in_window))
echo "ramp_input_vsd_min_v = $&ramp_input_vsd_min_v"

* charge phase for the post script
let cut-tstart = 250n
let cut-tstop = 14.75u
cutout
set wr_singlescale
wrdata ramp.txt v(vramp)
.endc
.end
