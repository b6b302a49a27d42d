Comparator supply current with the sense flipped
================================================

With the ramp on the diode side the second node is high while the ramp is below the hold, and in the previous comparator that node rested on its gain-limit diode at about 1.5 V. An inverter behind it then conducts through both devices for the whole of that state, the same crowbar current that gave 31 uA after the decision before (44 uA at ff, 3.6 V, -40 C).

A current-limited inverter (one 4/1 PMOS unit as its pull-up) kept the current at 24.5 uA at typical, but its output rose on 1.9 uA and added 10 ns of delay at typical. We put three ibias units (5.6 uA) in series with the diode instead. Near the trip the diode carries 1.1 to 2.1 uA and the units sit in their linear region, so the gain limit works as before. Below the trip the units saturate and the node goes to vdda, so two plain inverters follow with no static current. The comparator draws 17.8 to 18.6 uA before the trips and 21.9 to 23.2 uA after them over corners at -40 and 125 C.

The figures are from schematic simulations: standalone DC runs, and ``signoff sim signoff/cerslope.toml comp_delay`` (comp_ua_before and comp_ua_after).
