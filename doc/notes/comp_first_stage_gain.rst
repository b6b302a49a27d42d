Comparator delay from the first stage gain
==========================================

The first cut had a 1/1 NMOS mirror load and two 1/1 units in the second stage. It took 43 ns at typical to respond to the nominal ramp, against 25 ns allowed at the worst corner. The first stage gain was 77 and the second stage gain 84, so the gate-drain overlap of the second stage appeared about 85 times over on the first node. That node alone lagged the ramp by 31 ns.

We shortened and narrowed the mirror and the second stage NMOS to 0.5/0.5. The lower output resistance holds the first stage gain near 35, and the smaller gate cuts the Miller load. The second stage load became three 2/0.5 PMOS units, which put half the drain capacitance of the 4/1 units on the second node. The delay is now 14.8 ns at typical and 17.2 ns at the slow corner at 125 C.

The figures are from schematic simulations of the comp_delay bench, in standalone copies of it during the design and in ``signoff sim signoff/cerslope.toml comp_delay`` at typical and slow.
