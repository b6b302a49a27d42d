The model's planted fault no longer moved its ramp INL
======================================================

Symptom
-------

The planted fault of the model drew the comparator's ramp-side input
10 um too wide, and the model's ramp INL rose from 1.95 to 2.97 mV at
typical because that device sat in triode. Once the ramp drove the diode
side of the comparator's load, the patch no longer applied, and no slip of
the same kind moved the model's INL past its limit.

Cause
-----

With the ramp-side input saturated over the whole ramp, its gate
capacitance on vramp no longer steps, and the model's INL is 0.18 mV at
typical. We ran the model bench at typical on copies with one slip each:
the mirror load drawn 2.5/10 or 2/10 for 10/10 (0.18 mV), the pair's bulks
on the tail for vdda (0.11 mV), and the reset switch drawn 20/0.45 for
2/0.45 (0.17 mV). A 1/10 load, a ramp-side input ten times wider and a
ramp-side bulk on the tail shifted the trip point so far that the
comparator deck found no trip, which is a crash and no catch. A reset
switch drawn 200/0.45 pulled the ramp start out of the model's curves.

Fix
---

The fault now draws the track-and-hold's hold-side NMOS 10 um wide for
1 um (``tests/faults/hold_switch_wide.patch``). The model takes the hold
pedestal from its own deck, so the model's code for 0.30 V falls from 2
to 0 at every corner. A project row ``model_zero_030`` holds that code
from 1 to 3, and the goal on the model's own ramp INL stays in place.
