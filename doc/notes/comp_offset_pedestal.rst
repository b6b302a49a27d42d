Comparator offset, pedestal and delay
=====================================

The comparator with the 0.5/0.5 NMOS mirror load tripped between -28.5 and +38.5 mV from its held input over 16 mismatch samples at typical. The load's threshold mismatch, 20 mV of sigma for the pair of devices, reached the input almost unattenuated. We resized the first stage for matching as follows.

==========  ==================  ==========================================
device      size                offset sigma at the input (Pelgrom)
==========  ==================  ==========================================
XM1, XM2    20/2 um, ng=4       1.01 mV
XM3, XM4    2/8 um              0.79 mV (load gm about 0.32 of the pair's)
XMD3, XMD4  0.3/6 um            0.39 mV
XM5, XML    1.15/2, 4 x 4/1 um  0.37 mV (divided by the first stage gain)
current     every device        0.21 mV
total                           1.40 mV
==========  ==================  ==========================================

The long load alone gave a first stage gain of several hundred and a very slow first node, so a weak diode (XMD3, XMD4) sits on each side of the mirror and holds the gain near 15. The diodes are symmetric, so they add no systematic offset.

Second stage balance
--------------------

The second stage NMOS cannot match the current density of the 2/8 load without putting tens of femtofarads on the first node. With a short XM5 sized for zero systematic offset, the trip point drifted by about 5 mV between -40 C and 125 C, because the short device and the long load do not track in temperature. That drift alone filled the pedestal window. We oversized XM5 instead, so the first node sits about 70 mV below the mirror node at the trip. This step adds about 4.5 mV to the pedestal, and its temperature drift nearly cancels that of the pair's width ratio (XM2 1% wider, about 1 mV). The second stage load units are tail units, so the ratio of the two currents does not move with supply or process. Load units of half length did, and they spread the pedestal by 4 to 7 mV over the corners.

Results
-------

=========  ==========  ==================  ===============================
corner     temp (C)    pedestal (mV)       delay (ns), 0.32 to 1.48 V
=========  ==========  ==================  ===============================
typical    -40         6.23 to 6.69        26.1 to 26.7
typical    125         5.36 to 5.73        34.1 to 34.5
slow       -40         6.21 to 6.71        26.3 to 26.9
slow       125         5.37 to 5.82        34.0 to 34.3
fast       -40         6.24 to 6.68        26.0 to 26.6
fast       125         5.34 to 5.68        34.0 to 34.6
=========  ==========  ==================  ===============================

Over 16 mismatch samples at typical the trip point lies 5.6 to 6.3 mV above the held input on average, with a sigma of 1.2 to 1.8 mV at the five points. The supply current is 19.4 to 21.0 uA. The first stage gain is 14.8 to 15.2 at typical. The comparator puts about 105 fF on inn above its trip, 140 fF at the trip and up to 190 fF well below it, where XM2 carries the whole tail current and leaves saturation. With the held input at 1.6 V it stays near 180 fF from 0.3 to 1.2 V of ramp and falls to 100 fF at 1.5 V.

The delay misses the 25 ns aim by about 10 ns at 125 C. Most of it is the second stage, which starts each decision saturated low and must charge its node through the small current of XM5's falling gate drive. A short XM5 (0.7/1) brought the delay to 22 ns at the slow corner at 125 C, but it moved the pedestal out of its window over temperature.

The figures are from schematic simulations: ``signoff sim signoff/cerslope.toml comp_delay`` at the typical, slow and fast corners with 16 samples, and standalone DC sweeps of the trip point and first node at the same corners, which are not kept in the project.
