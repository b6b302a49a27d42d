Bottom of the span
==================

A 0.30 V input must leave the comparator high until after the charge
edge, so that it reads at least 1, and let it fall within three clocks
less 10 ns, so that it reads at most 3. In time after the charge edge the
window is 5 to 140 ns. This page adds up what sets the fall at each
corner, as millivolts above the 0.30 V input.

How the terms add up
--------------------

The hold-side switch of the track-and-hold moves the held 0.30 V by its
channel charge at the hold instant. The comparator's pair is off while
sampling, and from the hold instant to its decision its hold device lifts
the 2 pF hold (the kick), by about the same for every input. The
comparator then trips its own static offset above the held value, which
is small now that the kick does most of the lifting. The ramp starts at
vstart, plus the I R that the ramp current drops across vstart's 1 kOhm
until the charge edge, less the step that the reset switch leaves at its
release. The fall comes after the comparator's and level_down's delay,
worth the delay times the slope in ramp volts.

.. list-table::
   :header-rows: 1

   * - term (mV above 0.30 V)
     - typical
     - slow
     - fast
   * - pedestal of the hold at the hold instant
     - +3.29
     - +2.92
     - +3.74
   * - kick from the hold instant to the decision
     - +3.24
     - +3.03
     - +3.38
   * - comparator trip above the held input
     - -0.72
     - -0.30
     - -1.89
   * - trip
     - 5.81
     - 5.65
     - 5.23
   * - ramp start
     - +0.06
     - +0.27
     - -0.18
   * - trip above the ramp start
     - 5.74
     - 5.38
     - 5.40
   * - comparator and level_down delay (ns) and its ramp volts
     - 15.4 ns, +1.48
     - 19.0 ns, +1.66
     - 17.2 ns, +1.84
   * - nominal fall after the charge edge (ns)
     - 75.0
     - 80.4
     - 67.8
   * - span bench, 16 samples: mean and sigma of the fall (ns)
     - 81.3, 11.8
     - 83.9, 11.8
     - 72.4, 11.6
   * - 3 sigma low side, at least 5 ns
     - 46.0
     - 48.4
     - 37.7
   * - 3 sigma high side, at most 140 ns
     - 116.6
     - 119.4
     - 107.1
   * - slope (mV a clock)
     - 4.82
     - 4.38
     - 5.34

At 3 sigma both sides keep at least 20 ns to their limits at every
corner, and the high side at slow is the tightest.

A fall cannot come much earlier than about 30 ns after the charge edge.
An input whose trip lies closer to the ramp start than the comparator's
delay allows is already low when charge starts and reads 0, and for an
input near the ramp start the first stage also needs most of the three
clocks from the hold instant to settle after its pair is switched on.
Standalone copies of the analog top holding 0.294 to 0.303 V put that
edge at about 30 ns at typical, slow and at ff, 3.6 V, -40 C, the same as
for a comparator whose pair is on all the time
(``doc/notes/comp_kick_input.rst``). The 3 sigma low side therefore needs
to stay well above 30 ns, not only above the 5 ns of the row.

Where the figures come from
---------------------------

The pedestal, kick, static offset, delays and ramp start are the model
bench's block decks (``model`` in the clean-clone CI run at revision
3c6becb), with the schematic track-and-hold and comparator and the
extracted ramp core. The pedestal is the hold 5 ns after the hold instant
less 0.30 V, which already holds the start of the kick, and the kick the
rise from then until the comparator decides, on an ideal ramp of nominal
slope. The slope is the ``ramp_inl`` bench's and the span figures are the
``span`` bench's 16 fixed-seed samples in the same run, whose sigma is
known to about 18 %. The nominal fall is the sum of the terms, not a run
of its own.
