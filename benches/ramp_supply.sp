* cerslope ramp supply sensitivity
.include $ROOT/circuits/ramp.sp
.include $ROOT/circuits/ramp_reset.sp
.include $ROOT/circuits/comparator.sp
.include $ROOT/circuits/level_down.sp
.include $ROOT/benches/sources.sp

* one ramp with its bench loads
* The filter bypass is open and the comparator holds 1.6 V on its other
* input. Every copy's iref sink returns to the pin voltage of the copy on
* the corner's own supply, so the 3.0 and 3.6 V copies see their pins move.
.subckt ramp_copy vramp inn reset_h charge_h charge_hb vdda vddd iref reference
XSINK iref reference iref_sink
XSTART vstart vstart_source
VHOLD hold_source 0 1.6
RHOLD hold_source hold 1k
XRAMP iref charge_h charge_hb 0 vdda vstart vramp icomp vdda 0 ramp
XRESET vramp vstart reset_h 0 ramp_reset
XCOMP hold inn icomp 0 comp_h vdda 0 comparator
XDOWN comp_h comp vddd 0 level_down
XWRAMP vramp 0 cparasitic c=20f
XWCOMP comp_h 0 cparasitic c=5f
XWRST reset_h 0 cparasitic c=10f
.ends ramp_copy

VDDD vddd 0 {vddd}

* ramp on 3.0 V
VDDA30 vdda30 0 3.0
VRESET30 reset30_source 0 PWL(0 3.0 200n 3.0 201n 0)
RRESET30 reset30_source reset30 1k
VCHARGE30 charge30_source 0 PWL(0 0 250n 0 251n 3.0)
RCHARGE30 charge30_source charge30 1k
VCHARGEB30 chargeb30_source 0 PWL(0 3.0 250n 3.0 251n 0)
RCHARGEB30 chargeb30_source chargeb30 1k
X30 vramp30 vramp30 reset30 charge30 chargeb30 vdda30 vddd iref30 irefr ramp_copy

* ramp on 3.6 V
VDDA36 vdda36 0 3.6
VRESET36 reset36_source 0 PWL(0 3.6 200n 3.6 201n 0)
RRESET36 reset36_source reset36 1k
VCHARGE36 charge36_source 0 PWL(0 0 250n 0 251n 3.6)
RCHARGE36 charge36_source charge36 1k
VCHARGEB36 chargeb36_source 0 PWL(0 3.6 250n 3.6 251n 0)
RCHARGEB36 chargeb36_source chargeb36 1k
X36 vramp36 vramp36 reset36 charge36 chargeb36 vdda36 vddd iref36 irefr ramp_copy

* ripple copy, charging into 0.9 V
* The comparator input is held by its own source, so the ramp current is
* measured alone and the comparator's coupling from vdda is printed beside
* it. The charge_h level comes from a shifter on vdda and rides on the ripple.
VDDAR vddar 0 {vdd} ac 1
RCHARGER vddar charger 1k
RCHARGEBR 0 chargebr 1k
VRAMPR vrampr 0 0.9
VINNR innr 0 0.9
XR vrampr innr 0 charger chargebr vddar vddd irefr irefr ramp_copy

.control
set num_threads=1
save vramp30 vramp36 vrampr#branch vinnr#branch
* The filter nodes between the rhigh segments left the operating point
* singular at the slow corner with three comparators in the deck. It fell
* back to a transient start, and the 5 us gate-line filter was still
* settling when charge started. 10 TOhm from every node to ground lets it
* converge and moves no figure (10 GOhm did, by 5 % of the slope).
option rshunt=1e13
tran 1n 14.75u 0 10n

* charge phase for the post script
let cut-tstart = 250n
let cut-tstop = 14.75u
cutout
set wr_singlescale
wrdata ramp30.txt v(vramp30)
wrdata ramp36.txt v(vramp36)

* ramp current ripple for 50 mVpp at 1 MHz
ac lin 1 1meg 1meg
let ripple_pct = mag(i(vrampr)) * 0.05 / 0.9375u * 100
let comp_ripple_pct = mag(i(vinnr)) * 0.05 / 0.9375u * 100
echo "ripple_pct = $&ripple_pct"
echo "comp_ripple_pct = $&comp_ripple_pct"
.endc
.end
