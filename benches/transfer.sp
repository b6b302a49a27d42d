* cerslope transfer after the end-point fit
* Six copies of the analog top over one frame: the two ends of the span and
* four inputs of one group. The three groups together hold 0.31 to 0.35 V in
* 10 mV steps and 0.45 to 1.35 V in 0.15 V steps. Each input is stepped to
* the far end of the span when charge starts. The phases are PWL sources at
* vddd and no logic runs.
.include $ROOT/benches/analog_top.sp

* The group (1 to 3) comes from the row's settings. The copies share one
* time step, so every comparator edge slows all of them, and six copies a
* run take a fraction of the time of fourteen.

* frame timing, as in the span bench
.param tclk=50n
.param tstart=100n
.param tedge=1n
.param tsample_end={tstart+4*tclk}
.param treset_end={tstart+6*tclk}
.param tcharge={tstart+7*tclk}
.param tstop={tstart+291*tclk}
.csparam tcharge={tcharge}
.csparam tstop={tstop}

* inputs of the group
.param in_b={group == 1 ? 0.31 : group == 2 ? 0.32 : 0.33}
.param in_c={group == 1 ? 0.34 : group == 2 ? 0.35 : 0.45}
.param in_d={group == 1 ? 0.60 : group == 2 ? 0.75 : 0.90}
.param in_e={group == 1 ? 1.05 : group == 2 ? 1.20 : 1.35}
.param far_d={in_d < 0.85 ? 1.5 : 0.3}
.csparam in_b={in_b}
.csparam in_c={in_c}
.csparam in_d={in_d}
.csparam in_e={in_e}

VA in_a 0 PWL(0 0.30 {tcharge} 0.30 {tcharge+tedge} 1.50)
VB in_b 0 PWL(0 {in_b} {tcharge} {in_b} {tcharge+tedge} 1.50)
VC in_c 0 PWL(0 {in_c} {tcharge} {in_c} {tcharge+tedge} 1.50)
VD in_d 0 PWL(0 {in_d} {tcharge} {in_d} {tcharge+tedge} {far_d})
VE in_e 0 PWL(0 {in_e} {tcharge} {in_e} {tcharge+tedge} 0.30)
VF in_f 0 PWL(0 1.50 {tcharge} 1.50 {tcharge+tedge} 0.30)

XA in_a sample_in reset_in charge_in comp_a vdda vddd analog_copy
XB in_b sample_in reset_in charge_in comp_b vdda vddd analog_copy
XC in_c sample_in reset_in charge_in comp_c vdda vddd analog_copy
XD in_d sample_in reset_in charge_in comp_d vdda vddd analog_copy
XE in_e sample_in reset_in charge_in comp_e vdda vddd analog_copy
XF in_f sample_in reset_in charge_in comp_f vdda vddd analog_copy

* Each hold starts at the far end of the span and each ramp at the top of a
* previous ramp, so sampling and reset settle from a full step.
.ic v(xa.xadc.hold)=1.5 v(xb.xadc.hold)=1.5 v(xc.xadc.hold)=1.5
+ v(xd.xadc.hold)={far_d} v(xe.xadc.hold)=0.3 v(xf.xadc.hold)=0.3
+ v(xa.xadc.vramp)=1.75 v(xb.xadc.vramp)=1.75 v(xc.xadc.vramp)=1.75
+ v(xd.xadc.vramp)=1.75 v(xe.xadc.vramp)=1.75 v(xf.xadc.vramp)=1.75

.control
set num_threads=1
save vddd comp_a comp_b comp_c comp_d comp_e comp_f
tran 1n $&tstop 0 2n
echo "$&tcharge" > transfer_edge.txt
echo "0.30 $&in_b $&in_c $&in_d $&in_e 1.50" > transfer_inputs.txt
set wr_singlescale
wrdata transfer.txt v(vddd) v(comp_a) v(comp_b) v(comp_c) v(comp_d) v(comp_e) v(comp_f)
.endc
.end
