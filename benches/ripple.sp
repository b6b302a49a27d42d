* cerslope ripple bench
* Four conversions of 0.9 V with 50 mVpp at 1 MHz on the analog supply,
* after the first frame, whose result the control drops. A frame is 14.4
* ripple periods, so the four frames start at 144, 288, 72 and 216 degrees
* of the ripple.
.include $ROOT/benches/harness.sp


* ripple phase is zero at the start of the first frame
VDDA vdda_src 0 SIN({vdd} 25m 1meg 0 0 {-360*1e6*tstart})
RDDA vdda_src vdda 1

VIN vin_src 0 0.9

.control
set num_threads=1
save v(valid) v(over) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
tran 1n 72.3u 0 2n
set wr_singlescale
wrdata results.txt v(valid) v(over) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
.endc
.end
