Model ramp capacitance and the planted model fault
==================================================

The model takes C(V) on vramp from one transient in which the forcing source rises from 0.15 V to 1.8 V at 0.1 V/us and falls back at the same rate. The forcing current is I - C dV/dt on the way up and I + C dV/dt on the way down, so half their difference over dV/dt is C(V) and their mean is I(V). The mean must agree with the DC sweep of I(V) within 1 %, and neither curve may have a point far from its neighbours.

The first run held the comparator's other input at 1.6 V, as the transistor ramp bench does. It failed at typical on both checks: at 1.6 V the mean current read 0.9463 uA against 0.9399 uA from the DC sweep, and C read 9.888 pF against about 9.80 pF at 1.55 and 1.65 V. The comparator switches when vramp passes its held input, and its kick lands on vramp. In a conversion that kick comes after the decision, so it belongs in no part of C(V). We moved the held input of the fixture to 1.9 V, above the whole sweep. Below 1.6 V the pair is in the same state either way, because the ramp side carries the tail current, and C at 0.9 V reads 9.840 pF in both runs.

At the fast corner the ramp passes 1.75 V, the top of the curves, before the 284th clock. The integration now stops at the top of the curves, and an input above it is timed on the ramp's last slope.

For the planted fault we first drew both input devices 20 um long for 2 um. That raised the ramp start to 0.3053 V at typical (start step +4.1 mV), so the transistor ramp never rose through 0.3 V and its fit failed at every corner, which signoff counts as a crash. Drawing XM2 31.2 um wide for 21.2 um keeps the start below 0.3 V and moves the figures as follows.

======== ============== ============== ====================== ======================
corner   model inl_mv   model inl_mv   transistor inl_mv      transistor inl_mv
         (clean)        (fault)        (clean)                (fault)
======== ============== ============== ====================== ======================
typical  1.952          2.971          1.560                  2.616
slow     1.553          2.395          1.451                  2.166
fast     0.904          1.305          1.293                  1.779
======== ============== ============== ====================== ======================

The figures are from ``signoff sim signoff/cerslope.toml model`` on the extracted ramp core with schematic blocks, at each corner, in a clean copy and in a copy with the fault applied.
