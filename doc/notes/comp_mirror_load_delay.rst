Comparator delay with a 10/10 mirror load
=========================================

With the ramp moved to the diode side, the first cut kept the diode pair of the previous comparator for the first stage gain and put in a 10/10 mirror load. Near 1 V the 0.4/5.5 diodes hardly conduct, so the first stage gain rose to 45 and more, and the comparator took over 70 ns at typical. Diodes of 2/3 brought the gain to 4.6 and the delay to 27 ns, but they alone added 0.72 mV of offset sigma. The mirror node, with about 0.6 pF of gate, lagged the ramp by 26 ns.

We replaced both diodes by one rppd resistor between the first node and the mirror node. It sets the gain with no mismatch and no gate capacitance, and it ties the two load nodes together, so the mirror's own pole hardly shows in the delay any more (a 6/6 and a 10/10 load gave the same delay). With 208 kOhm the gain is near 8 and the delay is 12.6 ns at typical and at most 19.8 ns over corners at -40 and 125 C.

The figures are from schematic simulations of standalone copies of the comp_delay bench and from ``signoff sim signoff/cerslope.toml comp_delay``.
