* cerslope iref pin voltage, supply ripple and a transistor sink
.include $ROOT/circuits/ramp.sp
.include $ROOT/circuits/ramp_reset.sp
.include $ROOT/circuits/comparator.sp
.include $ROOT/circuits/level_down.sp
.include $ROOT/benches/sources.sp

* one ramp with its bench loads, without a sink
* The filter bypass is open and the comparator holds 1.6 V on its other
* input, as in the ramp_supply bench.
.subckt ramp_copy vramp inn reset_h charge_h charge_hb vdda vddd iref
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

* plain 2/4 NMOS mirror sink fed by the ideal current
.subckt mirror_sink iref
IFEED 0 diode 0.9375u
XMD diode diode 0 0 sg13_hv_nmos w=2u l=4u ng=1
XMO iref diode 0 0 sg13_hv_nmos w=2u l=4u ng=1
CPIN iref 0 1p
.ends mirror_sink

VDDD vddd 0 {vddd}

* pin copies, charging into 0.9 V
* The ramp current is read in the source that holds vramp. XPIN has the
* bench sink's own 1 pF on the pin, and XLOADED 99 pF more. In the transient
* their supplies carry 50 mVpp at 1 MHz, and the STILL twins stay quiet.
* The datasheet leaves out XLOADED's figures: they start from the operating
* point, which power-up does not reach with 100 pF on the pin.
VDDAP vddap 0 dc {vdd} ac 1 sin({vdd} 25m 1meg)
RCHARGEP vddap chargep 1k
RCHARGEBP 0 chargebp 1k
VRAMPP vrampp 0 0.9
VINNP innp 0 0.9
XPIN vrampp innp 0 chargep chargebp vddap vddd irefp ramp_copy
XSINKP irefp irefp iref_sink

VDDAL vddal 0 dc {vdd} ac 1 sin({vdd} 25m 1meg)
RCHARGEL vddal chargel 1k
RCHARGEBL 0 chargebl 1k
VRAMPL vrampl 0 0.9
VINNL innl 0 0.9
XLOADED vrampl innl 0 chargel chargebl vddal vddd irefl ramp_copy
XSINKL irefl irefl iref_sink
CLOADED irefl 0 99p

VDDAPS vddaps 0 {vdd}
RCHARGEPS vddaps chargeps 1k
RCHARGEBPS 0 chargebps 1k
VRAMPPS vrampps 0 0.9
VINNPS innps 0 0.9
XPINSTILL vrampps innps 0 chargeps chargebps vddaps vddd irefps ramp_copy
XSINKPS irefps irefps iref_sink

VDDALS vddals 0 {vdd}
RCHARGELS vddals chargels 1k
RCHARGEBLS 0 chargebls 1k
VRAMPLS vrampls 0 0.9
VINNLS innls 0 0.9
XLOADEDSTILL vrampls innls 0 chargels chargebls vddals vddd irefls ramp_copy
XSINKLS irefls irefls iref_sink
CLOADEDSTILL irefls 0 99p

* ramps on 3.0 and 3.6 V with the mirror sink
* Charge ends at 15 us and reset follows, so the ramps do not sit at the
* rail for the rest of the transient.
VDDA30 vdda30 0 3.0
VRESET30 reset30_source 0 PWL(0 3.0 200n 3.0 201n 0 15.05u 0 15.051u 3.0)
RRESET30 reset30_source reset30 1k
VCHARGE30 charge30_source 0 PWL(0 0 250n 0 251n 3.0 15u 3.0 15.001u 0)
RCHARGE30 charge30_source charge30 1k
VCHARGEB30 chargeb30_source 0 PWL(0 3.0 250n 3.0 251n 0 15u 0 15.001u 3.0)
RCHARGEB30 chargeb30_source chargeb30 1k
X30 vramp30 vramp30 reset30 charge30 chargeb30 vdda30 vddd iref30 ramp_copy
XSINK30 iref30 mirror_sink

VDDA36 vdda36 0 3.6
VRESET36 reset36_source 0 PWL(0 3.6 200n 3.6 201n 0 15.05u 0 15.051u 3.6)
RRESET36 reset36_source reset36 1k
VCHARGE36 charge36_source 0 PWL(0 0 250n 0 251n 3.6 15u 3.6 15.001u 0)
RCHARGE36 charge36_source charge36 1k
VCHARGEB36 chargeb36_source 0 PWL(0 3.6 250n 3.6 251n 0 15u 0 15.001u 3.6)
RCHARGEB36 chargeb36_source chargeb36 1k
X36 vramp36 vramp36 reset36 charge36 chargeb36 vdda36 vddd iref36 ramp_copy
XSINK36 iref36 mirror_sink

.control
set num_threads=1
* 10 TOhm from every node to ground, as in the ramp_supply bench, where the
* operating point of several ramp copies was singular at the slow corner
option rshunt=1e13
save irefp vrampp#branch vrampl#branch vrampps#branch vrampls#branch vramp30 vramp36 iref30 iref36

* pin voltage over the supply
* The sweep runs past both ends, so the measures never sit on its last point.
dc VDDAP 2.9 3.7 0.1
let pin_30_v = -1
let pin_33_v = -1
let pin_36_v = -1
meas dc pin_30_v find v(irefp) at=3.0
meas dc pin_33_v find v(irefp) at=3.3
meas dc pin_36_v find v(irefp) at=3.6
if pin_30_v < 0 or pin_33_v < 0 or pin_36_v < 0
  echo "error: a pin voltage was not found"
  quit 1
end

* ramp current ripple for 50 mVpp at 1 MHz
ac lin 1 1meg 1meg
let ripple_1p_pct = mag(i(vrampp)) * 0.05 / 0.9375u * 100
let ripple_100p_pct = mag(i(vrampl)) * 0.05 / 0.9375u * 100
echo "ripple_1p_pct = $&ripple_1p_pct"
echo "ripple_100p_pct = $&ripple_100p_pct"

* slope with the mirror sink, and the mean current shift from the ripple
* The shift settles within about 40 us, behind the gate-line filter and the
* 100 pF pin, so it is averaged from 40 to 60 us.
tran 1n 60u 0 10n
let low30 = -1
let high30 = -1
let low36 = -1
let high36 = -1
meas tran low30 when v(vramp30)=0.4 rise=1
meas tran high30 when v(vramp30)=1.4 rise=1
meas tran low36 when v(vramp36)=0.4 rise=1
meas tran high36 when v(vramp36)=1.4 rise=1
if low30 < 0 or high30 <= low30 or low36 < 0 or high36 <= low36
  echo "error: a ramp did not pass 0.4 and 1.4 V"
  quit 1
end
let sink_slope_30_v_per_us = 1.0 / (high30 - low30) * 1e-6
let sink_slope_36_v_per_us = 1.0 / (high36 - low36) * 1e-6
let sink_slope_change_pct = abs(sink_slope_36_v_per_us / sink_slope_30_v_per_us - 1) * 100
echo "sink_slope_30_v_per_us = $&sink_slope_30_v_per_us"
echo "sink_slope_36_v_per_us = $&sink_slope_36_v_per_us"
echo "sink_slope_change_pct = $&sink_slope_change_pct"

let rippled_1p = -1
let still_1p = -1
let rippled_100p = -1
let still_100p = -1
meas tran rippled_1p avg i(vrampp) from=40u to=60u
meas tran still_1p avg i(vrampps) from=40u to=60u
meas tran rippled_100p avg i(vrampl) from=40u to=60u
meas tran still_100p avg i(vrampls) from=40u to=60u
if rippled_1p <= 0 or still_1p <= 0 or rippled_100p <= 0 or still_100p <= 0
  echo "error: a mean ramp current was not found"
  quit 1
end
let shift_1p_pct = (rippled_1p / still_1p - 1) * 100
let shift_100p_pct = (rippled_100p / still_100p - 1) * 100
echo "shift_1p_pct = $&shift_1p_pct"
echo "shift_100p_pct = $&shift_100p_pct"
.endc
.end
