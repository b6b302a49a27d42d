* cerslope span ends
* Two copies of the analog top over one frame, one holding 0.30 V and one
* 1.50 V. Each input is stepped to the other end of the span when charge
* starts, so the hold is judged too. The phases are PWL sources at vddd and
* no logic runs.
.include $ROOT/circuits/th.sp
.include $ROOT/circuits/ramp.sp
.include $ROOT/circuits/ramp_reset.sp
.include $ROOT/circuits/comparator.sp
.include $ROOT/circuits/level_up.sp
.include $ROOT/circuits/level_down.sp
.include $ROOT/circuits/cerslope.sp
.include $ROOT/benches/sources.sp

* The iref input stage and its start-up device carry a fraction of a uA at
* -40 C, and in mismatch samples at slow the operating point then failed
* and fell back to a transient one in a wrong state. 10 TOhm from every
* node to ground lets it converge and moves no figure.
.option rshunt=1e13

* frame timing
* Clock edges fall on tstart + k tclk. Edge 0 begins cycle 286 of the frame
* before, where charge falls and sample and reset rise. Sample and reset
* fall at edge 5 (cycle 3), charge rises at edge 6 (charge edge 0), and the
* last decision sees the comparator as it stood at charge edge 281.
.param tclk=50n
.param tstart=100n
.param tedge=1n
.param tsample_end={tstart+5*tclk}
.param tcharge={tstart+6*tclk}
.param tlast={tstart+287*tclk}
.param tstop={tstart+290*tclk}
.csparam tcharge={tcharge}
.csparam tlast={tlast}
.csparam tstop={tstop}

* supplies
VDDA vdda_src 0 {vdd}
RDDA vdda_src vdda 1
CDDA vdda 0 100p
VDDD vddd_src 0 {vddd}
RDDD vddd_src vddd 1
CDDD vddd 0 100p

* phases at vddd
VSAMPLE sample_src 0 PWL(0 0 {tstart} 0 {tstart+tedge} {vddd} {tsample_end} {vddd} {tsample_end+tedge} 0)
VRESET reset_src 0 PWL(0 0 {tstart} 0 {tstart+tedge} {vddd} {tsample_end} {vddd} {tsample_end+tedge} 0)
VCHARGE charge_src 0 PWL(0 {vddd} {tstart} {vddd} {tstart+tedge} 0 {tcharge} 0 {tcharge+tedge} {vddd})
RSAMPLE sample_src sample_in 100
RRESET reset_src reset_in 100
RCHARGE charge_src charge_in 100

* one converter with its bench references and interface cells
.subckt span_copy vin_src sample_in reset_in charge_in comp vdda vddd
XIREF iref iref iref_sink
XVSTART vstart vstart_source
RIN vin_src vin 1k
XINVS1 sample_y sample_in vddd 0 sg13g2_inv_1
XINVS2 sample_a sample_y vddd 0 sg13g2_inv_1
XINVR1 reset_y reset_in vddd 0 sg13g2_inv_1
XINVR2 reset_a reset_y vddd 0 sg13g2_inv_1
XINVC1 charge_y charge_in vddd 0 sg13g2_inv_1
XINVC2 charge_a charge_y vddd 0 sg13g2_inv_1
* The bias filter bypass stays open, as in every frame after the first.
XADC vin iref vstart sample_a reset_a charge_a 0 comp vdda vddd 0 cerslope
XCOMPBUF comp_b comp vddd 0 sg13g2_buf_1
.ends span_copy

* inputs, each stepped to the far end when charge starts
VBOTTOM bottom_src 0 PWL(0 0.30 {tcharge} 0.30 {tcharge+tedge} 1.50)
VTOP top_src 0 PWL(0 1.50 {tcharge} 1.50 {tcharge+tedge} 0.30)
XBOTTOM bottom_src sample_in reset_in charge_in comp_bottom vdda vddd span_copy
XTOP top_src sample_in reset_in charge_in comp_top vdda vddd span_copy

* Each hold starts at the other end of the span and each ramp at the top of
* a previous ramp, still charging until the frame starts, so sampling and
* reset settle from a full step within the frame's own five cycles.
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
