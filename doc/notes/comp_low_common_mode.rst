Comparator at low common mode and high temperature
==================================================

With the input pair's bulks on the tail node, the comparator held at 0.32 V showed 9 mV of offset at the slow corner at 125 C, while the other points stayed near 1 mV. Its delay was also 7 ns shorter than at the other points. At that common mode the pair's drains sit on the NMOS mirror about 0.25 V below its sources, and hot devices leave saturation there.

We tied the bulks to vdda. The body effect raises the pair's threshold at low common mode, which lifts the tail and gives the pair back its drain-source voltage. At 1.75 V on a 3.0 V supply the source-bulk voltage is only about 0.4 V, so the top of the range loses little. The offset now stays within 1.8 mV and the delay within 0.5 ns from 0.30 V to 1.75 V at all three corners.

The figures are from schematic simulations: ``signoff sim signoff/cerslope.toml comp_delay`` at the slow corner, and a standalone copy of that bench with its inputs at 0.30 and 1.75 V on 3.0 V at all three corners, which is not kept in the project.
