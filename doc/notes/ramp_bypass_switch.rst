The filter bypass leaked, and then settled slowly
=================================================

Symptom
-------

A 0.5/0.5 PMOS bypass leaked 65 pA into the gate line at ff, 3.6 V and
125 C with the diode side at vdda, against 10 pA. When it opened it also
raised the gate line by 150 uV and cut the ramp current by 0.10 %.

Cause
-----

The leakage is subthreshold current through the channel and scales with
W/L, and below 0.5 um the narrow-width effect cancels any gain from a
narrower device. Half the channel charge goes to the gate line when the
switch opens, and that line moves the ramp current by about 0.7 % per mV.

Fix
---

The switch is 0.3/2 (7.5 pA with its dummy, gate_leak bench), and a 0.3/1
dummy on bypass_h takes the charge back, which leaves a step of +0.009,
+0.014 and -0.004 % at typical, slow and fast. The price is a time
constant of about 1.8 us for the bypassed line, after the line has slewed
down from vdda at the sink's 0.94 uA. With the bypass closed for only
10 us after vdda settles, the current is still 0.74 to 1.06 % low when it
opens, while the control's bypass through the first frame leaves less
than 0.015 %.
