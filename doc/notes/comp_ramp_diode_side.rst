Comparator with the ramp on the diode side
==========================================

The comparator is a PMOS pair on a 10/10 NMOS mirror, an NMOS common-source second stage on PMOS tail units, an inverter and an output inverter. The ramp (inn) drives XM1, whose drain is the diode node of the mirror, and the held input (inp) drives XM2, whose drain is the first node. The figures here are from schematic simulations.

Why the ramp moved
------------------

In the previous comparator the ramp drove the device on the first node. While the ramp was below the hold that device took the whole tail current, the first node rose to within 29 mV of the tail and the device sat in deep triode until the ramp reached 1.0 to 1.4 V. Its gate capacitance stepped by about 1 % of vramp inside the fit window, which put the ramp INL at 1.56 mV at typical.

On the diode side the ramp device always drains into a low-impedance node. The mirror carries the whole tail current at 0.87 to 1.01 V over corners, so at a ramp of 0.3 V the device keeps 0.60 V or more of source-drain voltage against a saturation voltage of at most 0.18 V. Its gate then stays bootstrapped by the tail, and the ramp INL falls to 0.2 to 0.34 mV.

We also looked at a clamp on the first node and at cascodes on the pair's drains. Both need a level that follows the input common mode from 0.3 to 1.5 V, and a clamp with its gate on the ramp would put its own changing capacitance on vramp. The swap needs neither.

Stages
------

With the swap the first node is low while the ramp is below the hold, so the sense of the chain flips and an output inverter restores it (out high while inn is below inp).

A 208 kOhm rppd resistor between the first node and the mirror node holds the first stage gain near 8. It replaced the diode pair of the previous comparator, see the note on the mirror load delay. The second stage keeps its diode for a gain near 6, but the diode's current is capped by three ibias units. While the ramp is below the hold the second node then rises to vdda instead of resting on the diode, so the inverter behind it draws no current in either state.

Pedestal
--------

Three terms set the trip point above the held input, at typical and 0.9 V roughly:

- XM2 is 0.15 um longer than XM1. Its threshold is higher, which gives about +5 mV that falls with temperature.
- XM2 is 7.5 % narrower than its W/L would be, which gives about +5 mV that grows with temperature.
- XM5 puts the first node about 30 mV below the mirror node at the trip, which gives about -3.5 mV that falls with temperature.

The length step is the one term that falls with temperature. A width ratio alone drifted by 40 % of its value over -40 to 125 C, see the note on the pedestal drift.

Offset
------

The table gives each device's share of the offset sigma at the input, from the trip shift per millivolt of gate offset times the device's threshold sigma from the kit's mismatch library.

===============  ====================  ===================================
device           size (um)             offset sigma at the input (mV)
===============  ====================  ===================================
XM1, XM2         44/1 and 46.8/1.15    0.68 and 0.61
XM3, XM4         10/10                 0.21 and 0.30
XM5              4.5/2                 0.29
XMLN, XMI1       0.6/1.5, 1.2/0.45     0.14 and 0.16
tail units       5 x 4/1               0.07 each
load units       5 x 4/1               0.10 each
bias devices     2/2, 2/2, 4/1         0.13, 0.14 and 0.10
total                                  1.10 (threshold mismatch only)
===============  ====================  ===================================

A standalone run of 100 mismatch samples of one comparator gave a sigma of 1.13 mV at typical and 0.9 V, and 1.23 mV at the fast corner and 1.48 V.

The pair stays at 44 um2 because the hold device kicks the held input, see the note on the hold kick. In the 16-sample runs of comp_delay the comparator held at 1.2 V shows a sigma of 1.64 mV at typical and 1.76 mV at fast, above the 1.5 mV budget. Halving the threshold sigma of each device group in turn showed that the pair's draws for that comparator cause most of it.

Results
-------

comp_delay, nominal, pedestal over the five points from 0.32 to 1.48 V:

=========  =========  ==============  ============  ==================  =================
corner     temp (C)   pedestal (mV)   delay (ns)    before trip (uA)    after trip (uA)
=========  =========  ==============  ============  ==================  =================
typical    -40        6.20 to 6.62    17.7 to 18.2  18.2                22.6
typical    27         6.42 to 6.75    12.6 to 12.9  18.1                22.5
typical    125        6.41 to 6.61    16.1 to 16.4  18.1                22.3
slow       -40        5.94 to 6.46    16.8 to 17.9  17.8                22.1
slow       125        6.42 to 6.68    18.2 to 18.4  17.8                21.9
fast       -40        6.32 to 6.62    19.2 to 19.8  18.6                23.2
fast       125        6.26 to 6.38    14.1 to 14.5  18.4                22.8
=========  =========  ==============  ============  ==================  =================

comp_delay, 16 mismatch samples, offset mean and sigma in mV:

=========  ===========  ===========  ===========  ===========  ===========
corner     0.32 V       0.60 V       0.90 V       1.20 V       1.48 V
=========  ===========  ===========  ===========  ===========  ===========
typical    6.70, 0.91   6.53, 0.83   6.81, 0.90   6.70, 1.64   6.50, 1.38
slow       6.47, 0.86   6.22, 0.81   6.43, 0.85   6.30, 1.55   6.00, 1.29
fast       6.24, 1.00   6.17, 0.85   6.54, 0.97   6.45, 1.76   6.36, 1.52
=========  ===========  ===========  ===========  ===========  ===========

In those samples the delay stays within 11.7 to 22.5 ns, and the supply current within 17.2 to 18.9 uA before the trips and 21.3 to 23.4 uA after them.

ramp_inl with the schematic ramp:

====================  ============  ======================================
corner                inl_mv        least source-drain voltage (V)
====================  ============  ======================================
typical               0.25          0.715
slow                  0.20          0.658
fast                  0.34          0.748
ff, 3.6 V, -40 C      0.22          0.795
ss, 3.0 V, 125 C      0.30          0.604
====================  ============  ======================================

The stage gains at typical are 8.0 and 6.2. The figures are from ``signoff sim signoff/cerslope.toml comp_delay`` and ``ramp_inl`` with ``--schematic`` at the three corners, with ``--at temp=27`` and ``--at temp=-40`` or ``125`` for the extra points, and from standalone DC sweeps and mismatch runs that are not kept in the project.
