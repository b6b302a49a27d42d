Ramp core layout: a long steer track bent the ramp
=================================================

Symptom
-------

The first drawn core had the steering pair at the right end of the block,
next to the ports, and steer ran about 100 um along the gap between the
source and cascode rows from the ramp cascode's drain. DRC and LVS were
clean, but the extracted core doubled the ramp INL:

========  ==============  ==================
Corner    Schematic (mV)  First layout (mV)
========  ==============  ==================
typical   0.116           0.234
slow      0.094           0.185
fast      0.154           0.317
========  ==============  ==================

Cause
-----

We reran the typical ramp_inl deck in ngspice with copies of the extracted
netlist, each with one group of wiring capacitors taken out. Without the
capacitors on steer and vramp the INL fell to 0.087 mV, while taking out
those on iref, the gate line, cgate or the unit drains changed it by less
than 0.015 mV. Without the 6.8 fF from steer to icomp alone it was 0.171 mV,
and without the 5.7 fF from steer to vdda alone 0.182 mV.

steer sits above vramp by the drop across the switch, and that drop shrinks
as vramp rises, so steer does not move at the ramp's rate. Charge on steer
therefore takes a share of the ramp current that changes along the ramp,
even when the capacitance goes to a fixed node. icomp makes it worse,
because it follows vramp through the comparator with its own curve.

Fix
---

The pair now sits between the rows, next to the ramp cascode, and steer is
about 10 um long. vramp, vstart and the two phases go straight up to the
top edge. The extracted INL is 0.126 mV at typical, 0.102 mV at slow and
0.167 mV at fast.

Wiring to vdda on steer or vramp feeds the supply ripple straight into the
ramp current, because the ramp_supply bench holds vramp with a source. A vdda
shield track tried between icomp and steer raised ripple_pct from 0.217 % to
0.396 % at typical, so it was taken out again. With the pair in its new place
ripple_pct is 0.216 % at typical (0.164 % on the schematic). Taking the 3.5 fF
from steer and vramp to vdda and the 1.2 fF from cgate to steer out of the
netlist brings it to 0.092 %, so that is where the rest of the increase comes
from.

The extracted gate line also has 7.5 fF to vss, though it runs over the
n-well or the vdda plate between the wells everywhere. Magic puts about
1.8 fF on each 20/20 output unit's gate as fringe to the substrate (the four
cascode gates get the same on cgate), so it comes from the device gates
rather than from the wiring. Taking it out of the netlist moves ripple_pct by
0.01 %.
With the ramp unit drawn as two halves, the line has 8.3 fF to vss.

First DRC run
-------------

The first GDS failed three rules of the kit's deck. The n-well ties sat 0.45
to 0.6 um inside their well edges, and NW.e1 asks for 0.62 um inside thick
oxide. The tops of the 20 um source units and the cascodes were more than
20 um from an n-well tie (LU.a), so a third tie strip now runs between the
rows. The 0.3 um gate stubs on the 1/0.45 switches widened the gate pad to
within 0.2 um of the drain and source strips (M2.b), and those stubs are now
0.2 um wide.

The extracted figures are from ``signoff sim signoff/cerslope.toml ramp_inl``
and ``ramp_supply`` with the ramp cell's layout key, at each corner. The
schematic figures are from the same benches without that key. The runs with
capacitors taken out were ngspice reruns of the typical decks that signoff
wrote, with edited copies of the extracted netlist, and are not kept in the
project.

These figures were taken with the comparator that the converter first
had, whose input capacitance hardly moves along the ramp. With the present
comparator and the core redrawn with split source units, the extracted ramp
INL is 1.56 mV at typical, 1.50 mV at slow and 1.30 mV at fast (1.58, 1.51
and 1.32 mV on the schematic), most of it from the comparator's input (see
the note on the comparator's offset, pedestal and delay).
