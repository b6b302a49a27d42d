The span bench fell into a wrong state in mismatch samples at slow
===================================================================

Symptom
-------

With the iref input stage in the ramp, ``signoff sim signoff/cerslope.toml
span --corner slow --samples 16`` gave a top lead of -150 ns or about
12.9 us and a bottom fall of about 1.1 to 1.25 us in 15 of 16 samples, and
one sample stopped on "timestep too small". The nominal run at slow was
fine (bottom 81 ns, top 184 ns). The convert bench at slow showed the
same warnings.

Cause
-----

The logs showed gmin stepping and source stepping failing, so ngspice
fell back to a transient operating point. The input stage's diodes and
its start-up device carry a fraction of a uA at -40 C, and in those
samples the fallback left the comparator's bias short for about a
microsecond.

Fix
---

The converter benches (the harness, span, hold and startup) set
``rshunt=1e13``, as the ramp supply bench already did. The same 16 samples
then converged at the operating point and gave 36.3 to 124.1 ns at the
bottom and 91.1 ns at the top (3 sigma).
