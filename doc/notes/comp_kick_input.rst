The comparator's kick depended on the input
===========================================

Symptom
-------

Every row passed, but the converter's INL after the user's end-point fit
at 0.3 and 1.5 V was about 1 LSB, largest near 0.5 V. The comparator's
falls of thirteen analog tops holding 0.30 to 1.50 V, taken as a transfer
without quantisation, gave 0.97, 0.96 and 0.99 LSB at typical, slow and
fast (schematic blocks, extracted ramp core, revision 8b4d5cb).

Cause
-----

The hold-side input device lifts the 2 pF hold before the comparator
decides, through its overlap to the rising tail and first nodes and
through the channel that forms as the ramp arrives. A held 1.5 V rose by
8.8 mV at typical, a held 0.3 V by only 0.33 mV. At the hold instant the
ramp sits at vstart beside a 0.3 V input, so that input's hold device
already carried current when the input was sampled and no channel formed
later. Every input above about 0.35 V got the whole kick and the fit's
own bottom end point did not, so the line through the end points missed
the rest by about 0.66 LSB, plus a bow.

Fix
---

The pair now carries no current while sample is high. An NMOS (XMTD)
steers the tail current into the diode side of the load, which pulls the
tail down to about 1 V, so no input from 0.3 V up turns the pair on, and
keeps the load where it sits while the ramp is far below the input. From
the hold instant on, every input's hold device forms its channel after
sampling, and the part of the kick that still differs is linear in the
input, which the fit removes.

Three first cuts failed.

- A PMOS switch in series with the tail, alone, let the load decay while
  sampling. At the hold instant the first node woke up ahead of the diode,
  and a 0.30 V comparator was low from 11 ns after the hold instant until
  2.6 ns after the charge edge at typical, so it read 0.
- With a steer behind that switch the first stage still rings as its
  first node slews about 0.7 V for an input near the ramp start, with a
  period of about 60 ns. With one clock between the hold instant and the
  charge edge, 0.2967 V (standing for an offset 3.3 mV low) was low at the
  charge edge at typical. With two clocks every input whose settled fall
  came less than about 40 ns after the charge edge read 0 at slow, and at
  ff, 3.6 V, -40 C even 0.298 V did.
- The switch and the steer left a node between them with almost no
  capacitance, which floated for a moment at every hold instant. One
  transfer run at fast stopped there with a time step too small. Steering
  from the tail itself needs one device and leaves no such node.

Sample therefore starts at charge edge 281, whose comparator state is the
last one a decision reads, and ends three clocks before the next charge
edge. Reset still ends one clock before it. With three clocks the
comparator reads 0 only where its settled fall would come less than about
30 ns after the charge edge, which is where a comparator with its pair on
all the time reads 0 too (its delay and the ramp's start). Sampling lasts
four cycles (200 ns) instead of five.

The kick is now about 6 mV at 0.30 V, so the hold-side device's built-in
pedestal was lowered from 0.15 um longer than the ramp-side device to
0.045 um longer (and from 7.5 % to 2.25 % narrower than its W/L would be).

Results
-------

In the clean-clone CI run at revision 3c6becb (schematic blocks, extracted
ramp core) the converter's INL after the end-point fit (``converter_inl``,
fourteen inputs) is 0.059, 0.049 and 0.088 LSB at typical, slow and fast,
and the model gives 0.082, 0.062 and 0.104 LSB at the same inputs. When
its comparator decides, a held 0.30 V sits 6.5 mV above vin at typical
and a held 1.5 V 10.8 mV, almost linearly in between (the model's kick
deck). The span
bench's 0.30 V fall lies 46 to 117 ns after the charge edge at typical,
48 to 119 ns at slow and 38 to 107 ns at fast (3 sigma of 16 samples).

The first cuts above were judged with standalone copies of the span
bench's analog tops holding 0.294 to 0.303 V with the sample phase moved,
which are not kept in the project, and with ``signoff sim
signoff/cerslope.toml span --samples 0`` and ``transfer`` at each corner.
