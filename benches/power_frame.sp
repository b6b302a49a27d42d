* cerslope power frame
* One conversion of 0.9 V. The power command prepends the models and cells.
.include $ROOT/benches/harness.sp

* window of the first frame, from the harness timing
.csparam frame_start={tstart}
.csparam frame_stop={tstart+288*tclk}

VDDA vdda_src 0 {vdd}
RDDA vdda_src vdda 1
VIN vin_src 0 0.9

.control
set num_threads=1
save vdda_src vddd_src vdda#branch vddd#branch
tran 1n $&frame_stop 0 2n
let analog_w = -v(vdda_src)*vdda#branch
let shifter_w = -v(vddd_src)*vddd#branch
meas tran analog_avg avg analog_w from=$&frame_start to=$&frame_stop
meas tran shifter_avg avg shifter_w from=$&frame_start to=$&frame_stop
let vdda_uw = analog_avg*1e6
let vddd_uw = shifter_avg*1e6
let analog_uw = vdda_uw + vddd_uw
print vdda_uw vddd_uw analog_uw
.endc
.end
