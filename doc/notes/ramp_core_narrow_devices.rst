Ramp core layout: metal on the narrow devices and the input diodes
==================================================================

The first GDS with the input stage, the filter bypass and the start-up
device failed two rules of the kit's deck. The 0.3 um wide devices (the
bypass pair and the 0.3/200 start-up device) get contact strips of only
0.06 um2 of Metal1 from the generator, under the 0.09 um2 of M1.d. The
script now lengthens each of those strips by 0.3 um of Metal1 on the side
away from the gate pad.

The second was an M2.b notch of 0.14 um in the upper input diode, between
the Metal2 that joins its drain strip to its gate pad and the wire that
takes the gate on to the common-gate device. The joining piece now runs on
under that wire, so the two make one shape.
