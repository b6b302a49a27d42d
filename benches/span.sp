* cerslope span ends
* Two copies of the analog top over one frame, one holding 0.30 V and one
* 1.50 V. Each input is stepped to the other end of the span when charge
* starts, so the hold is judged too. The phases are PWL sources at vddd and
* no logic runs.
.include $ROOT/benches/analog_top.sp

* frame timing
* Clock edges fall on tstart + k tclk. Edge 0 begins cycle 285 of the frame
* before, where charge falls and sample and reset rise. Sample falls at
* edge 4 (cycle 1), reset at edge 6 (cycle 3), charge rises at edge 7
* (charge edge 0), and the last decision sees the comparator as it stood
* at charge edge 281.
.param tclk=50n
.param tstart=100n
.param tedge=1n
.param tsample_end={tstart+4*tclk}
.param treset_end={tstart+6*tclk}
.param tcharge={tstart+7*tclk}
.param tlast={tstart+288*tclk}
.param tstop={tstart+291*tclk}
.csparam tcharge={tcharge}
.csparam tlast={tlast}
.csparam tstop={tstop}

* inputs, each stepped to the far end when charge starts
VBOTTOM bottom_src 0 PWL(0 0.30 {tcharge} 0.30 {tcharge+tedge} 1.50)
VTOP top_src 0 PWL(0 1.50 {tcharge} 1.50 {tcharge+tedge} 0.30)
XBOTTOM bottom_src sample_in reset_in charge_in comp_bottom vdda vddd analog_copy
XTOP top_src sample_in reset_in charge_in comp_top vdda vddd analog_copy

* Each hold starts at the other end of the span and each ramp at the top of
* a previous ramp, still charging until the frame starts, so sampling and
* reset settle from a full step within the frame's own four and six cycles.
.ic v(xbottom.xadc.hold)=1.5 v(xtop.xadc.hold)=0.3
+ v(xbottom.xadc.vramp)=1.75 v(xtop.xadc.vramp)=1.75

.control
set num_threads=1
save vddd comp_bottom comp_top
tran 1n $&tstop 0 2n
echo "$&tcharge $&tlast" > span_edges.txt
set wr_singlescale
wrdata span.txt v(vddd) v(comp_bottom) v(comp_top)
.endc
.end
