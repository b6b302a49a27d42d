* cerslope converter harness
* Included by the converter benches, which define vdda and vin_src.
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

.param tclk=50n
* The reset synchroniser starts the first frame at the third clock edge
* after the release, 225 ns.
.param trelease=110n
.param tstart=225n

* converter
XADC vin iref vstart sample_a reset_a charge_a bypass_a comp_a vdda vddd 0 cerslope

* supply network
* 100 pF of decoupling on each supply stands in for the chip's own. Without
* it the 1 Ohm supply nodes stalled the time step at frame edges.
CDDA vdda 0 100p

* bench references
XIREF iref iref iref_sink
XVSTART vstart vstart_source
RIN vin_src vin 1k

* The hold node and the ramp are isolated at the operating point, which
* then fails to converge, so both start at the ramp start level.
.ic v(xadc.hold)=0.3 v(xadc.vramp)=0.3
