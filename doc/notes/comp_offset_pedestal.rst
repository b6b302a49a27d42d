Comparator offset, pedestal and delay
=====================================

This note covers the comparator as it was before the ramp moved to the diode side of the load. The present one is described in Comparator with the ramp on the diode side.

The comparator is a PMOS pair on a long NMOS mirror, an NMOS common-source second stage on PMOS tail units, and an inverter. Both gain nodes carry a weak NMOS diode, so every stage works as a linear amplifier near the trip. The figures here are from schematic simulations.

Offset
------

The comparator with the 0.5/0.5 um NMOS mirror load tripped between -28.5 and +38.5 mV from its held input over 16 mismatch samples at typical, because the load's threshold mismatch reached the input almost unattenuated. The present sizes were set from the kit's mismatch library. The table gives each device's share of the offset sigma at the input, from the simulated trip shift per millivolt of gate offset times the device's threshold sigma.

==========  ==================  ===================================
device      size (um)           offset sigma at the input (mV)
==========  ==================  ===================================
XM1, XM2    22/2 and 21.2/2     0.68 and 0.69
XM3, XM4    2.5/10              0.36 and 0.47
XMD3, XMD4  0.4/5.5             0.35 and 0.37
XM5         1.9/2.2             0.27
XMLN, XMI1  0.3/1.5, 1.2/0.45   0.13 and 0.12
tail units  5 x 4/1             0.09 each
load units  5 x 4/1             0.09 each
total                           1.31 (threshold mismatch only)
==========  ==================  ===================================

The load's share falls with its length and not with its area, so the load is long and only as wide as the pair's headroom at 0.3 V needs. Every device behind the first node counts divided by the first stage gain, which is why the gain is not lowered further for speed.

Delay
-----

In the first cut the second stage had no gain limit. It started every decision saturated at ground and integrated the first stage's ramp into its node, which took about 30 ns at 125 C. A diode on the second node (XMLN) now holds the second stage gain near 6, so that node leaves ground about 100 ns before the trip and then follows the first stage with a lag of about 8 ns.

The first node is slower than its own time constant suggests. Its swing couples back into the tail and slows the mirror half of the signal, so the first stage lag grows faster than its gain. With the gain near 17 the first node alone lagged 17 to 20 ns at 125 C, and near 13 it lags 6 to 10 ns. Extra capacitance costs about 0.25 ns per fF on the first node, 0.15 ns on the second node and 0.4 ns on the output.

Pedestal
--------

The pedestal comes from two terms whose temperature drifts cancel. XM2 is 3.6 % narrower than XM1, which gives a negative term that grows with temperature. XM5 runs above the current density of the load, so at the trip the first node sits about 110 mV below the mirror node, which gives a positive term that also grows with temperature and is about twice as large. Over corners and temperature the pedestal stays between 4.5 and 5.8 mV.

With the diode on the second node, a balanced output inverter spread the pedestal over supply. XMLN conducts about 1 uA at the trip, where its gate sits at the inverter threshold, and a balanced inverter moves that threshold by half of every supply change. The pedestal then moved by about 1 mV between 3.0 and 3.6 V. A strong NMOS and a weak PMOS in the inverter put its threshold near 0.85 V, where it follows the NMOS threshold, as XMLN does, and hardly moves with the supply.

A kit resistor (rhigh, 160 um) between the first node and the mirror node was tried in place of XMD3 and XMD4. It adds no mismatch, but its temperature coefficient moves the first stage gain, and the pedestal then drifted from 3 to 17 mV over temperature.

Bench convergence
-----------------

With this comparator the first point of each trip sweep in the comp_delay bench failed to converge at -40 C, with one comparator held close to its trip and level_down and the kit buffer behind it. The bench now places 10 GOhm from every node to ground (option rshunt), which moves the trip by a few microvolts.

Results
-------

=========  ==========  ==============  ===============  ===========
corner     temp (C)    pedestal (mV)   delay (ns)       supply (uA)
=========  ==========  ==============  ===============  ===========
typical    -40         5.03 to 5.42    14.1 to 14.5     22.6
typical    125         4.78 to 5.14    22.7 to 23.0     22.3
slow       -40         4.73 to 5.16    17.5 to 17.8     22.1
slow       125         4.48 to 4.93    24.5 to 24.7     21.9
fast       -40         5.37 to 5.76    11.3 to 11.7     23.2
fast       125         5.10 to 5.44    21.8 to 22.2     22.8
=========  ==========  ==============  ===============  ===========

Over 16 mismatch samples at each corner the trip lies 4.6 to 5.6 mV above the held input on average, with a sigma of 1.21 to 1.50 mV at the five points. The stage gains at typical are 12.7, 5.8 and 37. The comparator puts 186 fF on inn at 0.3 V below its trip, falling to 164 fF at 0.9 V and 73 fF at 1.35 V, because XM2 leaves the linear region as the ramp rises. That step sits inside the ramp's fit window and raises the ramp INL at typical to 1.57 mV.

Charge-edge kick at the fast corner
-----------------------------------

In the span bench the 0.30 V comparator first fell 41 to 93 ns after the charge edge at typical and 45 to 102 ns at slow, but at fast the falls split into two groups, 76 to 97 ns and 24 to 33 ns, and one sample fell before the charge edge. The span rows at fast were missed (3 sigma bounds -34 and 159 ns). Probing one sample of each group showed the cause. At every charge edge the ibias node, a small node behind the ramp's cascoded icomp output, dipped by about 60 mV for 15 ns. The dip moved the tail and load currents of a comparator that sits within a few millivolts of its trip, with its second stage in the linear range, so comparators with a small margin fell at once and the others recovered slowly and fell late. The first cut, whose second stage sat at a rail, shrugged the dip off.

A 0.5 pF cap_cmim from ibias to vss, about 25 times the node's own capacitance, now holds the dip to 7 mV at fast. At the same time the track-and-hold switches were halved, because at fast they lowered the held 0.30 V by 3.2 mV, more than half of the pedestal, and now lower it by 1.5 mV. With both changes the falls at fast form one group again (35 to 106 ns) and every span row is met at every corner. With the cap but the old switches the rows still missed at fast (3 sigma lower bound -8.9 ns) and span_top missed at slow (8.9 ns against 10), so both changes are needed.

The figures are from ``signoff sim signoff/cerslope.toml comp_delay``, ``span`` and ``ramp_inl`` at the typical, slow and fast corners, and from standalone DC, AC and gate-offset sweeps that are not kept in the project.
