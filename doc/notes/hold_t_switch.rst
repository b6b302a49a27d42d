The T-switch lowered the held 0.3 V by 2.3 mV at the fast corner
=================================================================

Symptom
-------

With both switches of the first T-switch on the sample phases, the held
0.30 V sat 2.26 mV below vin at the fast corner, against 1.44 mV with the
single transmission gate, and the pedestal spread over the span grew from
1.24 to 2.50 mV, more than half an LSB (``signoff sim signoff/cerslope.toml
hold --corner fast``, schematic).

Cause
-----

Both gates opened together, so the middle node floated while the hold-side
switch turned off. The channel charge of that switch, and part of the
input-side switch's, then had nowhere to go but the hold capacitor. With
the single gate most of it flowed back into the 1 kOhm source.

Fix
---

The input-side switch now follows charge instead of sample. It conducts
until the charge edge, then one cycle after the hold instant, where the shunt
takes the middle node over, so the hold-side switch still opens against
vin. A small inverter on charge_h inside th drives its NMOS gate, and the
ports stay as they were. Because a hold-side switch that conducts during
hold (swapped sample phases, for example) then only pulls the hold to
vstart, and does so alike in both twins of the hold bench, the bench steps
vin 10 ns after the hold instant rather than at the charge edge.

Results
-------

Schematic figures from the hold bench at each corner, and from one-off
runs of the same frame with a third copy at 0.9 V. Settling is the time
from the sample edge until the hold stays within 0.47 mV of vin, after a
full-span step. The pedestal is the held value less vin 25 ns after the
charge edge.

=======  =====================  =====================  ======================
corner   settling (ns)          pedestal (mV)          droop (LSB)
         0.3 / 0.9 / 1.5 V      0.3 / 0.9 / 1.5 V      0.3 V held / 1.5 V held
=======  =====================  =====================  ======================
typical  64 / 67 / 102          -1.16 / -0.66 / +0.04  0.0030 / 0.0012
slow     66 / 73 / 126          -0.84 / -0.42 / +0.16  0.0023 / 0.0011
fast     66 / 64 / 92           -1.55 / -0.98 / -0.02  0.0022 / 0.0006
=======  =====================  =====================  ======================

The old single gate reads 0.36 and 0.15 LSB at fast on the same bench.

Range of vin during hold
------------------------

From the hold instant to the charge edge (then cycle 3, now cycles 1 to
3) the input-side switch still conducts, and the hold-side switch alone
keeps vin off the hold. Beyond a rail one half of it starts to conduct, so
in those cycles vin must stay within 0 V and vdda. At fast, 0.1 V beyond reads 0.020 LSB and 0.2 V beyond
0.31 LSB.

From the charge edge to the next sample the shunt holds the middle node,
and vin may go from -0.3 V to vdda + 0.3 V. Stepped there at the charge
edge, both cases read at most 0.0031 LSB at every corner. At fast the pin
then draws 0.22 uA at -0.3 V and 0.69 uA at vdda + 0.3 V, nearly all of
it through the input-side switch into vstart. At 0.5 V beyond the rails
this grows to 4.4 uA, so -0.3 V and vdda + 0.3 V are the absolute limits.

With vin constant, the hold rises by 0.30 mV at 0.3 V over the 14.1 us
charge phase at ff, 3.6 V, 125 C (0.064 LSB), 0.11 mV at tt, 3.3 V,
125 C and 0.07 mV at ss, 3.0 V, 125 C. The single gate gives the same
figures, because the leak comes from the hold-side devices' drain
junctions.
