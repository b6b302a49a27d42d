Ramp benches found no 0.3 V crossing with the 1 kOhm vstart source
==================================================================

Symptom
-------

With vstart behind 1 kOhm, the post scripts of ramp_inl and ramp_supply
stopped with "the waveform does not rise through 0.3 V" at typical and
slow.

Cause
-----

The steering pair sends the ramp current into vstart until charge starts,
so the array is reset to about 0.3009 V. Less the release step, the ramp
starts 0.2 to 0.3 mV above 0.3 V and never crosses it.

Fix
---

The fit window now starts at the first sample when the ramp starts less
than one LSB above 0.3 V, and a ramp that starts higher is still refused.
Two tests in tests/test_measure.py cover both cases.
