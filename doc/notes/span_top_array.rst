The 1.5 V input ran off the end of the ramp at the slow corner
==============================================================

Symptom
-------

With the first resized comparator in place, the span bench at the slow
corner read ``top_ns`` of -150 to -132 ns in every one of its 16 samples,
which means the 1.50 V comparator never fell before the end of the frame
(``signoff sim signoff/cerslope.toml span --corner slow``, schematic).

Cause
-----

The array was still sized for the old comparator. Its 40 um2 input pair
puts about 180 fF on vramp below its trip point where the old one put
about 37 fF, so vramp carried 10.04 pF at typical instead of 9.8 pF
(``c_ramp_pf`` of ``signoff sim signoff/cerslope.toml ramp_inl --corner
typical``). At the slow corner the capacitors are 10 % large, and the ramp
then needed about 283 clocks to reach 1.5 V against the 281 that the logic
can decide on.

Fix
---

The array units went from 20.22 um to 19.97 um squares, and the same run
read 9.798 pF, a typical ramp 2 % fast as planned. The array must be
resized again whenever the comparator's input capacitance changes, with
``c_ramp_pf`` of the ramp_inl bench as the check.
