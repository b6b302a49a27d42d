Ramp gate filter passed ripple through its own ground capacitance
=================================================================

Symptom
-------

The first gate-line filter of the ramp source used two PMOS
pseudo-resistors in series (0.5/20, gate at vss, about 0.9 MOhm each) with
2 pF of cap_cmim to vdda. The ramp current alone then carried 0.80 %
ripple for 50 mVpp at 1 MHz at typical and 0.85 % at ss and -40 C. That is
close to the 1 % limit before the comparator's own coupling from vdda
(about 0.37 %) is added. Four pseudo-resistors in series, which double
wRC, made it no better.

Cause
-----

The gate of a pseudo-resistor is at vss, so its channel capacitance
(about 30 fF per device) is capacitance from the gate line to ground. The
filter capacitor holds the output gates to vdda, while this capacitance
pulls them towards ground, and the output gates then carry the ratio of
the two (about 2.5 % of the supply ripple) whatever the resistance. An .ac
run gave it away: at 10 kHz, where the filter should pass the pin
unchanged, the output gates carried more ripple than the pin itself.

Fix
---

The resistor is now 2.7 MOhm of rhigh (four 0.5/250 segments) with its
body terminal on vdda, so it is placed over an n-well tied to vdda and its
own capacitance adds to the filter instead of fighting it. The ripple on
the output gates fell from 2.5 % to 0.6 % of the supply ripple, and the
ramp current ripple to 0.15 % at typical and 0.16 % at ss and -40 C.

The layout must keep the resistor over the vdda n-well. With its body on
vss the same resistor gives 0.63 % at typical, because its own area and
edge capacitance (about 95 fF) then go to ground.

The figures are from schematic simulations: the ramp_supply bench (``signoff sim signoff/cerslope.toml ramp_supply`` at typical and slow) and standalone .ac decks of the ramp block made during the design, which are not kept in the project.
