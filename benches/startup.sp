* cerslope start-up from a supply ramp
* Two converters run from one control. XRAMPED starts with every node at
* 0 V: its vdda rises from 0 V to the corner's value in 10 us, and rst_n
* stays low for 10 us more. XSTEADY sits on a settled supply from the
* operating point. Both take iref from a plain 2/4 NMOS mirror sink fed
* the ideal 0.9375 uA, which unlike the bench source can stop at zero
* current. Their ramps are compared in the first frame whose result the
* control publishes.
.include $ROOT/circuits/th.sp
.include $ROOT/circuits/ramp.sp
.include $ROOT/circuits/ramp_reset.sp
.include $ROOT/circuits/comparator.sp
.include $ROOT/circuits/level_up.sp
.include $ROOT/circuits/level_down.sp
.include $ROOT/circuits/cerslope.sp
.include $ROOT/benches/sources.sp
.include $ROOT/benches/control.sp

* The iref input stage and its start-up device carry a fraction of a uA at
* -40 C, and in mismatch samples at slow the operating point then failed
* and fell back to a transient one in a wrong state. 10 TOhm from every
* node to ground lets it converge and moves no figure.
.option rshunt=1e13

* timing
* The reset synchroniser starts the first frame at the third clock edge
* after the release. Slopes are taken from charge edge 20 to charge edge
* 250 of the second frame, the first one published.
.param tclk=50n
.param tsupply=10u
.param trelease={2*tsupply+10n}
.param tstart={2*tsupply+125n}
.param frame={288*tclk}
.param tfirst_low={tstart+24*tclk}
.param tfirst_high={tstart+254*tclk}
.param tfit_low={tstart+frame+24*tclk}
.param tfit_high={tstart+frame+254*tclk}
.param tstop={tstart+2*frame+2*tclk}
.csparam tfirst_low={tfirst_low}
.csparam tfirst_high={tfirst_high}
.csparam tfit_low={tfit_low}
.csparam tfit_high={tfit_high}
.csparam tstart={tstart}
.csparam frame={frame}
.csparam tstop={tstop}

* analog supplies, one from 0 V and one settled
VDDAR vddar_src 0 PWL(0 0 {tsupply} {vdd})
RDDAR vddar_src vdda_ramped 1
CDDAR vdda_ramped 0 100p
VDDAS vddas_src 0 {vdd}
RDDAS vddas_src vdda_steady 1
CDDAS vdda_steady 0 100p

* user's iref sink
.subckt mirror_sink iref
IFEED 0 diode 0.9375u
XMD diode diode 0 0 sg13_hv_nmos w=2u l=4u ng=1
XMO iref diode 0 0 sg13_hv_nmos w=2u l=4u ng=1
CPIN iref 0 1p
.ends mirror_sink

* converters
* XSTEADY's comparator drives the control, XRAMPED's a buffer of its own.
* XSTEADY's bypass stays open, so the charge that the opening switch leaves
* on XRAMPED's gate line counts in the figure.
XRAMPED vin_ramped iref_ramped vstart_ramped sample_a reset_a charge_a bypass_a comp_ramped
+ vdda_ramped vddd 0 cerslope
XSTEADY vin_steady iref_steady vstart_steady sample_a reset_a charge_a 0 comp_a
+ vdda_steady vddd 0 cerslope
XSINKR iref_ramped mirror_sink
XSINKS iref_steady mirror_sink
XVSTARTR vstart_ramped vstart_source
XVSTARTS vstart_steady vstart_source
VIN vin_src 0 0.9
RINR vin_src vin_ramped 1k
RINS vin_src vin_steady 1k
XCOMPLOAD comp_ramped_b comp_ramped vddd 0 sg13g2_buf_1

* The steady converter's isolated nodes start at the ramp start level, as
* in the harness. The ramped one starts from 0 V, as its supply does.
.ic v(xsteady.hold)=0.3 v(xsteady.vramp)=0.3 v(xramped.hold)=0 v(xramped.vramp)=0

.control
set num_threads=1
save xramped.vramp xsteady.vramp iref_ramped iref_steady valid
tran 2n $&tstop 0 10n

* ramp levels at both ends of each window
let failed = 0
let ramped_first_low = -1
let ramped_first_high = -1
let steady_first_low = -1
let steady_first_high = -1
let ramped_fit_low = -1
let ramped_fit_high = -1
let steady_fit_low = -1
let steady_fit_high = -1
meas tran ramped_first_low find v(xramped.vramp) at=$&tfirst_low
meas tran ramped_first_high find v(xramped.vramp) at=$&tfirst_high
meas tran steady_first_low find v(xsteady.vramp) at=$&tfirst_low
meas tran steady_first_high find v(xsteady.vramp) at=$&tfirst_high
meas tran ramped_fit_low find v(xramped.vramp) at=$&tfit_low
meas tran ramped_fit_high find v(xramped.vramp) at=$&tfit_high
meas tran steady_fit_low find v(xsteady.vramp) at=$&tfit_low
meas tran steady_fit_high find v(xsteady.vramp) at=$&tfit_high
if ramped_fit_low < 0 or ramped_fit_high < 0 or steady_fit_low < 0 or steady_fit_high < 0
  echo "error: a ramp level of the published frame was not found"
  let failed = failed + 1
end
if ramped_first_low < 0 or ramped_first_high < 0 or steady_first_low < 0 or steady_first_high < 0
  echo "error: a ramp level of the first frame was not found"
  let failed = failed + 1
end

* first valid pulse, which must end the second frame
let valid_time = -1
meas tran valid_time when v(valid)=0.5 rise=1
if valid_time < 0
  echo "error: no valid pulse"
  let failed = failed + 1
end
let first_valid_frame = floor((valid_time - $&tstart) / $&frame)

let pin_ramped = -1
meas tran pin_ramped find v(iref_ramped) at=$&tfit_low
if failed > 0
  quit 1
end

* slopes in V/us, equal windows in both copies
let slope_ramped = (ramped_fit_high - ramped_fit_low) / ($&tfit_high - $&tfit_low) * 1e-6
let slope_steady = (steady_fit_high - steady_fit_low) / ($&tfit_high - $&tfit_low) * 1e-6
let startup_error_pct = abs(slope_ramped / slope_steady - 1) * 100
let first_ratio = (ramped_first_high - ramped_first_low) / (steady_first_high - steady_first_low)
let first_frame_error_pct = abs(first_ratio - 1) * 100
echo "startup_error_pct = $&startup_error_pct"
echo "first_frame_error_pct = $&first_frame_error_pct"
echo "slope_ramped_v_per_us = $&slope_ramped"
echo "slope_steady_v_per_us = $&slope_steady"
echo "first_valid_frame = $&first_valid_frame"
echo "pin_ramped_v = $&pin_ramped"
.endc
.end
