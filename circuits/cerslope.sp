* cerslope analog top
* The decks include every leaf block beside this file. Wire loads outside
* the drawn ramp core are estimates for a compact floorplan.
.subckt cerslope vin iref vstart sample reset charge bypass comp vdda vddd vss

* phase shifters
XUPS sample sample_h sample_hb vdda vddd vss level_up
XUPR reset reset_h reset_hb vdda vddd vss level_up
XUPC charge charge_h charge_hb vdda vddd vss level_up
XUPB bypass bypass_h bypass_hb vdda vddd vss level_up

* signal path
XTH vin hold sample_h sample_hb charge_h vstart vdda vss th
XRAMP iref charge_h charge_hb bypass_h bypass_hb vstart vramp icomp vdda vss ramp
XRESET vramp vstart reset_h vss ramp_reset
XCOMP hold vramp icomp sample_h comp_h vdda vss comparator
XDOWN comp_h comp vddd vss level_down

* wire loads
* The drawn ramp core carries its own wiring. vramp keeps 20 fF for the
* route from the core to the array and the comparator.
XWHOLD hold vss cparasitic c=10f
XWRAMP vramp vss cparasitic c=20f
XWCOMP comp_h vss cparasitic c=5f
XWSH sample_h vss cparasitic c=5f
XWSHB sample_hb vss cparasitic c=5f
XWRST reset_h vss cparasitic c=10f
XWRSTB reset_hb vss cparasitic c=2f
XWCH charge_h vss cparasitic c=10f
XWBYP bypass_h vss cparasitic c=2f
XWBYPB bypass_hb vss cparasitic c=5f

.ends cerslope
