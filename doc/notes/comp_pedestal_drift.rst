Pedestal drift of a width ratio
===============================

With the pair swapped, a narrower hold device still gives a positive pedestal, but its term follows the pair's I/gm and grew from 0.84 to 1.24 times its 27 C value between -40 and 125 C. The step that XM5 puts on the first node either grew faster still, when it was positive, or stayed flat or fell slowly, when it was negative. No mix of the two gave a positive pedestal that held 1.5 mV over corners and temperature; the flattest mixes sat below zero.

At equal W/L and 4.7 uA a 1.2 um long hv PMOS needs 4.9 mV more gate drive than a 1 um one at typical, 5.3 mV at -40 C and 4.2 mV at 125 C, so a length step gives a term that falls with temperature. XM2 is now 0.15 um longer and 7.5 % narrower than its W/L would be, and with the XM5 step the pedestal stays within 5.9 to 6.8 mV over the three corners, -40 to 125 C and 0.32 to 1.48 V.

The figures are from standalone DC sweeps of the trip point at the three corners and temperatures, which are not kept in the project, and from ``signoff sim signoff/cerslope.toml comp_delay``.
