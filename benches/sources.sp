* cerslope bench surroundings of the iref and vstart pins
* The iref sink is the ideal 0.9375 uA with 50 MOhm to a return held at the
* operating-point voltage of the reference pin, a little below the output
* resistance of a plain 2/4 NMOS mirror sink, and 1 pF of pin capacitance.
* The return follows the corner and the mismatch sample, so the resistor
* models only how the sink's current moves about its operating point and
* adds no DC error. vstart is 0.3 V behind 1 kOhm.

* A bench whose copies run on different supplies gives them one reference
* pin, so the resistor sees the pin move with the supply.
.subckt iref_sink iref reference
IREF iref 0 0.9375u
RREF iref pin_return 50Meg
EPIN pin_return 0 pin_held 0 1
* 1 GOhm and 1 F hold the operating point for 1e9 s. 1 GOhm stays far
* below the 10 TOhm rshunt that some decks set, which would pull it down.
RHELD reference pin_held 1G
CHELD pin_held 0 1
CREF iref 0 1p
.ends iref_sink

.subckt vstart_source vstart
VSTART vstart_return 0 0.3
RSTART vstart_return vstart 1k
.ends vstart_source
