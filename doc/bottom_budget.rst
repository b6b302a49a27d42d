Bottom of the span
==================

A 0.30 V input must leave the comparator high until after the charge
edge, so that it reads at least 1, and let it fall within three clocks
less 10 ns, so that it reads at most 3. In ramp volts the window is 5 to
140 ns of ramp, about 0.5 to 13 mV. This page adds up what sets the fall
at each corner, as millivolts of ramp above the ramp's own start.

How the terms add up
--------------------

The hold-side switch of the track-and-hold lowers a held 0.30 V by its
channel charge. The comparator trips its pedestal above the held value.
The ramp starts at vstart plus the I R that the ramp current drops across
the 1 kOhm source during reset (0.94 mV), less the step that the reset
switch and the charge edge leave when the ramp is released. The fall then
comes after the comparator's delay, which is worth the delay times the
slope in ramp volts. Offset mismatch spreads the trip by 3 sigma, taken as
3.3 mV from the kit's mismatch library (1.10 mV sigma, threshold mismatch
only).

.. list-table::
   :header-rows: 1

   * - term (mV of ramp)
     - typical
     - slow
     - fast
   * - comparator pedestal at 0.32 V
     - +6.75
     - +6.46
     - +6.37
   * - hold-side injection at 0.30 V
     - -1.18
     - -0.85
     - -1.59
   * - vstart I R during reset
     - -0.94
     - -0.94
     - -0.94
   * - release and charge-edge step of the ramp
     - +0.87
     - +0.67
     - +1.11
   * - trip above the ramp start
     - 5.51
     - 5.34
     - 4.96
   * - comparator delay (ns) and its ramp volts
     - 12.7 ns, +1.22
     - 17.3 ns, +1.52
     - 14.4 ns, +1.54
   * - nominal fall
     - 6.73
     - 6.86
     - 6.50
   * - 3 sigma of offset
     - 3.3
     - 3.3
     - 3.3
   * - low side, at least 5 ns of ramp
     - 3.43 (0.48)
     - 3.56 (0.44)
     - 3.20 (0.53)
   * - high side, at most 140 ns of ramp
     - 10.03 (13.5)
     - 10.16 (12.3)
     - 9.80 (15.0)
   * - slope (mV a clock)
     - 4.82
     - 4.38
     - 5.34

Limits are in parentheses. At the slope of each corner the low side is a
fall 35.6 ns (typical), 40.6 ns (slow) and 30.0 ns (fast) after the charge
edge, and the high side 104.2, 115.9 and 91.8 ns.

Where the figures come from
---------------------------

Every figure is from one run of one bench at the corner's own supply and
temperature, with 50 MOhm on iref and 1 kOhm behind vstart: the pedestal
and delay from ``comp_delay`` (schematic), the hold-side injection from
``hold`` (its pedestal_030_mv, schematic), and the ramp start, I R, step
and slope from ``ramp_inl`` (extracted ramp core). The span bench in 16
fixed-seed samples at the same revision gives 3 sigma falls of 32.7 to
117.9 ns at typical, 36.3 to 124.1 ns at slow and 33.4 to 95.7 ns at fast.
It also carries the comparator's kick on the held input as the ramp nears
it, which this table leaves out, and its sigma from 16 samples is known
to about 18 %.

The high side at slow is the tightest. Slowing the fast ramp to 4.69 mV a
clock with a trim would move its high side from 91.8 to about 104 ns.
