Comparator supply current with half-length load units
=====================================================

Five 2/0.5 PMOS units in the second stage load, copied from a 4/1 diode, took the comparator to 27.9 uA at typical against the 25 uA budget. The short units carry 3.1 uA each instead of 1.9 uA when the second stage output is low and they see 3.2 V, because of their shorter channel.

We cut the load to three units. They carry about 9 uA, which is what the two NMOS units of the second stage carry at balance, and the comparator now draws 21.6 uA at typical with its output high.

The figures are from schematic simulations of the comp_delay bench at typical (its comp_ua figure).
