Negative rise delay of level_down
=================================

The first level_shift bench drove level_down from a 3.3 V source through 5 kOhm with 2 ns edges, and the rise delay came out at -0.10 ns at typical. The input inverter runs on vddd and switches near 0.5 V, so on a slow rising edge the output crossed vddd/2 before the input reached 1.65 V.

The bench now drives level_down from a copy of the comparator's output inverter (0.5/0.45 NMOS and 1/0.4 PMOS), which gives the edge rate that level_down sees in the converter. The rise delay is 0.14 ns at typical and 0.27 ns at the slow corner.

The figures are from schematic simulations of the level_shift bench, ``signoff sim signoff/cerslope.toml level_shift`` at typical and slow.
