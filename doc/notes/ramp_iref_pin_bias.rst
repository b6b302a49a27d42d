The iref pin followed the supply through its own bias
======================================================

Symptom
-------

The first common-gate input stage took its gate from two stacked NMOS
diodes fed by a 0.3/50 PMOS with its gate on vss. The pin then moved by
67 to 69 mV from 3.0 to 3.6 V, and with a plain 2/4 NMOS mirror sink on
the pin the ramp current changed by 0.25 % at typical and slow and 0.31 %
at fast, against the 0.3 % that the pin may cost.

Cause
-----

The PMOS current rises by about half over the supply range, the diodes
follow it, and the sink's output resistance at the pin is only 25 to
36 MOhm, not the 57 MOhm that was assumed.

Fix
---

The diodes now get about 0.5 uA from a 0.5/8 copy of the cascode-bias
diode, whose gate-source voltage does not move with vdda. A 0.3/200 PMOS
with its gate on vss still adds 0.15 uA, so the common-gate device is on
before the mirror has any current. The pin moves by 19 to 21 mV and the
same sink changes the ramp current by 0.07 to 0.09 % (DC runs of the
schematic ramp at the three corners).
