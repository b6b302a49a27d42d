Ramp supply bench lost its operating point at the slow corner
=============================================================

Symptom
-------

With the resized comparator, ``signoff sim signoff/cerslope.toml
ramp_supply --corner slow`` stopped with "the waveform does not rise
through 1.5 V". Both ramps ended near 1.06 V instead of 1.57 V, and the
log showed a singular matrix at the nodes between the rhigh segments of
the extracted gate-line filter, failed gmin and source stepping, and a
transient start.

Cause
-----

At -40 C with wcs resistors the filter nodes sit behind several MOhm, and
the deck holds three comparators near high-gain points. The operating
point did not converge, ngspice fell back to a transient operating point,
and the gate-line filter (2.7 MOhm with 2 pF, about 5 us) was still
settling when the ramp started, so the ramp current was far too low.

Fix
---

The bench sets ``option rshunt=1e13`` before its transient, 10 TOhm from
every node to ground. The operating point then converges and both ramps
reach 1.565 V at slow, as the ramp_inl bench does. A shunt of 10 GOhm also
converged but raised both slopes by about 5 % at typical (0.1009 against
0.0955 V/us), so it was not used. KLU converged too and gave the same end
point. With the fix the slope change is 0.33 % at typical, 0.33 % at slow
and 0.15 % at fast (schematic comparator, extracted ramp core).
