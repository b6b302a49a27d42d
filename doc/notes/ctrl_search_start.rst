A 0.30 V input after a full-scale conversion read 0 at the fast corner
======================================================================

Symptom
-------

A copy of the convert bench that converted 0.9 V and then 0.30 V at the
fast corner read 116 and then 0, where the span bench put the 0.30 V
comparator fall 85 ns after the charge edge, which reads 2. The convert
and span benches both passed, because in convert 0.30 V was the first
frame, starting from an initial condition at the ramp start, and the span
bench held reset from the start of its run.

Cause
-----

Charge edge j looks at the synchronised comparator, which shows the
comparator as it stood two edges earlier. The search started at charge
edge 0, so it looked at frame edges 2 and 3, inside reset. After a ramp
the comparator has decided low, and reset needs about 60 ns to bring the
ramp back within the pedestal of a 0.30 V hold. The comparator then
recovers from saturation with only a few millivolts of overdrive, and at
fast its output came back high 102 ns after the reset edge (115 ns at ff,
125 C and 3.0 V), after frame edge 2 had already seen it low.

Fix
---

The search starts at charge edge 2, so the first sample it uses is the
comparator at the charge edge itself, 200 ns after reset rises. RTL cases
``low_in_reset``, ``low_until_charge`` and ``high_at_charge_only`` fail
on the old control and pass now. The convert bench converts 1.5 V first
and 0.30 V right after it, and the span bench raises reset at the frame's
own edge 0 from a ramp that is still charging. After the fix, ``signoff sim signoff/cerslope.toml convert --corner
fast`` (schematic, extracted ramp core) read 231 for 1.5 V and then 2 for
0.30 V.
