* cerslope convert bench
* Five conversions at 1.5, 0.30, 0.45, 0.9 and 1.35 V after the first frame,
* whose result the control drops. Each input is applied when its sample
* phase begins, at cycle 286 of the frame before, and then stepped to the
* far end of the span when the ramp starts, so the codes also judge the
* hold. 0.30 V follows a full-scale ramp, so reset must bring the ramp back
* from its top.
.include $ROOT/benches/harness.sp

.param frame={288*tclk}
.param tcharge={4*tclk}
.param tsample={-2*tclk}

VDDA vdda_src 0 {vdd}
RDDA vdda_src vdda 1

VIN vin_src 0 PWL(0 0.90
+ {tstart+frame+tsample} 0.90 {tstart+frame+tsample+1n} 1.50
+ {tstart+frame+tcharge} 1.50 {tstart+frame+tcharge+1n} 0.30
+ {tstart+2*frame+tsample} 0.30 {tstart+2*frame+tsample+1n} 0.30
+ {tstart+2*frame+tcharge} 0.30 {tstart+2*frame+tcharge+1n} 1.50
+ {tstart+3*frame+tsample} 1.50 {tstart+3*frame+tsample+1n} 0.45
+ {tstart+3*frame+tcharge} 0.45 {tstart+3*frame+tcharge+1n} 1.50
+ {tstart+4*frame+tsample} 1.50 {tstart+4*frame+tsample+1n} 0.90
+ {tstart+4*frame+tcharge} 0.90 {tstart+4*frame+tcharge+1n} 0.30
+ {tstart+5*frame+tsample} 0.30 {tstart+5*frame+tsample+1n} 1.35
+ {tstart+5*frame+tcharge} 1.35 {tstart+5*frame+tcharge+1n} 0.30)

.control
set num_threads=1
save v(valid) v(over) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
tran 1n 86.7u 0 2n
set wr_singlescale
wrdata results.txt v(valid) v(over) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
.endc
.end
