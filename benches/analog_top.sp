* cerslope analog top under PWL phases, without logic
* Included by the span, hold and transfer benches, which define the frame
* timing tstart, tedge, tsample_end, treset_end and tcharge, and place
* analog_copy once for each input. The phases are PWL sources at vddd, through the same kit
* inverter pairs as in the converter benches.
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
* and fell back to a transient one in a wrong state. 1 TOhm from every node
* to ground and gmin stepping from the start (no plain Newton attempt) let
* it converge and move no figure. With 10 TOhm one span sample in 48 came
* out with a ramp 12 % fast, and with 1 TOhm alone another sample still
* fell back.
.option rshunt=1e12 noopiter

* supplies
VDDA vdda_src 0 {vdd}
RDDA vdda_src vdda 1
CDDA vdda 0 100p
VDDD vddd_src 0 {vddd}
RDDD vddd_src vddd 1
CDDD vddd 0 100p

* phases at vddd
VSAMPLE sample_src 0 PWL(0 0 {tstart} 0 {tstart+tedge} {vddd} {tsample_end} {vddd} {tsample_end+tedge} 0)
VRESET reset_src 0 PWL(0 0 {tstart} 0 {tstart+tedge} {vddd} {treset_end} {vddd} {treset_end+tedge} 0)
VCHARGE charge_src 0 PWL(0 {vddd} {tstart} {vddd} {tstart+tedge} 0 {tcharge} 0 {tcharge+tedge} {vddd})
RSAMPLE sample_src sample_in 100
RRESET reset_src reset_in 100
RCHARGE charge_src charge_in 100

* one converter with its bench surroundings and interface cells
.subckt analog_copy vin_src sample_in reset_in charge_in comp vdda vddd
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
.ends analog_copy
