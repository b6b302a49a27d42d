* cerslope bench surroundings of the iref and vstart pins
* The iref sink is the ideal 0.9375 uA with 50 MOhm returned to the pin's
* nominal voltage, a little below the output resistance of a plain 2/4
* NMOS mirror sink, and 1 pF of pin capacitance. vstart is 0.3 V behind
* 1 kOhm.
.param vpin_nominal=0.72

.subckt iref_sink iref
IREF iref 0 0.9375u
RREF iref pin_return 50Meg
VPIN pin_return 0 {vpin_nominal}
CREF iref 0 1p
.ends iref_sink

.subckt vstart_source vstart
VSTART vstart_return 0 0.3
RSTART vstart_return vstart 1k
.ends vstart_source
