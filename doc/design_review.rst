Design review findings
======================

The plan was reviewed before design work by reading and hand calculation,
and a second reading of the plan against the specification added three
cases (S1 to S3). After the whole converter ran at typical, its comparator
was simulated in 16 mismatch samples and the changed plan (span ends,
comparator sizing, frame, drawn ramp core) was read once more with short
trial runs of resized comparator copies (T1 to T7). The comparator and
track-and-hold as built were then read once more against the
specification and the plan, with short runs of copies of the benches (U1
to U3). That reading came after those blocks had been simulated, not
before. The plan for the model, the control's reset test and flow, and
the last two faults was read before they were built, with one-thread runs
of the model's block decks on the extracted core, a few fault variants at
slow, and Icarus runs of the reset test on the RTL and on the gate
netlist (V1 to V11). With every row met, the built converter was read as
at a design review, with short single-corner runs of what the benches
idealise (W1 to W11), and the plan for its surroundings and calibration
was read by calculation (X1 to X8, of which X3, X4 and X7 concern the
surroundings). The concrete plan for the surroundings (frame, filter
bypass, iref input, T-switch, comparator input) was then read once more
before it was built, with short single-corner runs of trial copies
(Y1 to Y6). The converter's own transfer on transistors then showed
about 1 LSB of INL after the end-point fit (Z7). The circuit that answers
it, a comparator pair switched off while sampling, was read twice while
it was built, once as first cut and once with the frame that gives it
three clocks to settle, with short single-corner runs of copies of the
span bench and of standalone decks (AA1 to AA4). Each finding below holds
for the plan as it was written.
The table gives the failing case, its severity, what was changed, and the
test or run that covers it now. Rows marked as not run yet stay on the
pending list (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At 0.300 V the TG's charge injection puts the held input about 1 mV
       below the ramp start, so the comparator is already low when charging
       starts. No falling edge comes, the old rule gave 255 with over set,
       and a fitted latency wrapped codes near 0.3 V to 251 to 255.
     - serious
     - Only the charge phase counts. A comparator low at its first
       synchronised sample gives 0, count less latency is clamped at 0, and
       the latency is the synchroniser's fixed two cycles. The ramp array is
       sized for the whole capacitance on vramp.
     - RTL cases ``low_all_frame``, ``fall_in_sample``, ``fall_in_hold``,
       ``fall_in_release``, ``low_at_charge`` and ``fall_j0`` to
       ``fall_j2``. Row ``zero_030`` (``convert.code_030``) at every corner.
   * - R2
     - A 1.5 V input at typical gave count less latency of 256, which read
       0 in eight bits, and the top of the span had one clock of margin.
     - serious
     - The result is never wrapped. It is now an unclipped nine-bit value
       ``{over, code}`` (see S1), so 256 reads as over set and code 0.
     - RTL cases ``fall_j257`` (255), ``fall_j258`` (256), ``fall_j282``
       (280) and ``fall_j283`` (no crossing, 511). Rows ``top_150`` and
       ``typ_code_135``, and ``convert.over_150`` printed at every corner.
   * - R3
     - The iref pin follows vdda, and 0.5 pF to ground on it carries 8 % of
       the ramp current at 1 MHz with 50 mVpp of ripple, which alone nearly
       fills the 1 LSB ripple row.
     - serious
     - The output devices' gate line is isolated from the pin in the ramp
       block, and ramp current ripple is budgeted at 1 %.
     - ``ramp_supply.ripple_pct`` at every corner (no row of its own) and row
       ``ripple_code`` at typical and slow.
   * - R4
     - A comparator tripping inside the INL window kinks the ramp by 1.5 to
       1.7 mV against a least-squares line, most of the 2.3 mV limit, though
       no conversion ever sees it.
     - serious
     - ramp_inl holds the comparator's input at 1.6 V, so it never trips in
       the window. The INL budget is written in mV against a least-squares
       line.
     - Row ``ramp_inl`` at every corner.
   * - R5
     - The gate-level control in the power run was 20 to 40 CPU minutes a
       frame, past the run limit and the CI aim.
     - serious
     - The power command runs the d_cosim converter frame and the gate
       netlist alone side by side.
     - Row ``power`` at typical, and the bench times in the README. The
       gate deck takes 19 CPU minutes with KLU and a relative tolerance of
       3e-4.
   * - R6
     - At the slow corner the converter's charge phase stops short of
       1.5 V, so a ramp bench reusing it could not reach the end of the fit.
     - minor
     - ramp_inl charges for 290 cycles.
     - Row ``ramp_inl`` at the slow corner.
   * - R7
     - The block diagram put inn on the icomp line.
     - minor
     - Redrawn with vramp to inn, icomp to ibias and out to comp_h.
     - README block diagram and ``circuits/cerslope.sp``.
   * - R8
     - Four consecutive frames can't start at 0, 90, 180 and 270 degrees of
       1 MHz ripple, because a frame is 14.4 periods.
     - minor
     - The ripple bench uses the natural stagger of 0, 144, 288 and 72
       degrees.
     - ``benches/ripple.sp``, row ``ripple_code``.
   * - R9
     - With a long charge phase the fast corner's ramp ends near 1.71 V.
     - minor
     - The ramp block's output range reaches 1.75 V.
     - No bench of the project sweeps the output to 1.75 V yet. A DC sweep
       outside the benches gave a current change below 0.003 % from 0.2 to
       1.75 V at ff and 125 C, and ``ramp_inl`` at the fast corner runs the
       ramp to its end.
   * - S1
     - Slow corner with the array 10 % large. The ramp needed 282 cycles to
       reach 1.5 V against 270 of charge, and the code stopped at 255, so
       1.39 to 1.5 V all read 255. A user's end-point fit then maps 1.5 V to
       255 and misreads 0.9 V by about 12 LSB, while every row passed.
     - serious
     - Sample and reset were cut to 3 and 4 cycles, so the charge phase is
       283 cycles. The typical ramp is 1 % fast (9.9 pF on vramp), and the
       result is an unclipped nine-bit count (0 to 280, 511 for no
       crossing).
     - Row ``top_150`` (``convert.crossed_150``) at every corner, RTL cases
       ``fall_j283`` and ``fall_j284`` (the frame of T4, with 284 charge
       cycles).
   * - S2
     - An input within noise of 0.3 V lets the synchronised comparator go
       low at count 1, so count less latency is -1. Unsigned, it wraps above
       255 and read full scale with over set.
     - serious
     - A first synchronised low at count 0, 1 or 2 gives 0 with over clear.
     - RTL cases ``fall_j0``, ``fall_j1``, ``fall_j2`` (each 0) and
       ``fall_j3`` (1), ``fall_j0_again``. Row ``zero_030``.
   * - S3
     - Every converter bench held vin constant, so a track-and-hold whose
       gate stayed open through the ramp (sample_h and sample_hb swapped)
       passed every row, and no bench measured droop or hold.
     - serious
     - The convert bench applies each input as its sample phase begins and
       steps vin to the far end of the span when the ramp starts, so the
       code rows judge the hold.
     - Rows ``typ_code_045``, ``typ_code_090``, ``typ_code_135``,
       ``code_mid``, ``zero_030`` and ``top_150``. A convert run at typical
       on a copy with the two gates swapped read 254 for 0.45 V and 2 for
       0.9 V, so four code rows failed. The same swap is the planted fault
       ``fault_circuit``, which now fails ``hold_droop`` (it failed
       ``span_bottom_high`` before the hold bench). Droop at 125 C
       is judged through ``hold_droop`` and ``code_mid`` at the fast corner.
   * - T1
     - The 0.5/0.5 NMOS mirror load let the comparator's trip move by
       -28.5 to +38.5 mV over 16 samples at typical. A negative offset
       clips 0.30 V to 0, a positive one pushes 1.5 V past the last
       decision at slow, and either makes the user's end-point fit wrong.
     - serious
     - A 22/2 ng=4 input pair on a 2.5/10 load with gain-limiting diodes,
       an offset sigma of 1.31 mV from the kit's mismatch library, a
       built-in pedestal, and a span bench with rows on both ends in 16
       samples at every corner.
     - Rows ``span_bottom``, ``span_bottom_high`` and ``span_top`` (3
       sigma of 16 samples, every corner). ``comp_delay`` prints each
       point's offset; 16 samples gave a sigma of 1.21 to 1.50 mV at the
       five points at each corner (Corner and mismatch runs).
   * - T2
     - A large pair on a long load took 52 to 84 ns against the 40 ns row.
     - serious
     - Diodes across both gain nodes hold the stage gains near 13 and 6,
       and a low-threshold inverter gives the last gain, so every stage
       is linear near the trip. The first cut, with only the first node
       limited, took 34.6 ns at 125 C (design note Comparator offset,
       pedestal and delay).
     - Rows ``comp_delay`` and ``comp_delay_mismatch``. Worst delay 24.65
       ns at slow and 125 C on the schematic, against the plan's 25 ns.
   * - T3
     - The weak-inversion width-ratio formula gave four times the
       pedestal, so 0.30 V read 5 to 6 and 1.5 V at slow read 511.
     - serious
     - The pedestal is set from DC sweeps at the three corners and both
       temperatures. It comes from a 3.6 % narrower XM2 and from XM5
       running above the load's current density, whose temperature
       drifts cancel. It stays within 4.48 to 5.76 mV.
     - ``comp_delay`` offsets without mismatch at every corner and
       temperature; rows ``zero_030`` and ``top_150`` at every corner.
   * - T4
     - The last decision sees the comparator as it stood at charge edge
       280 while charge lasted 283 edges, so a fall at 280.5 clocks read
       511, and the bottom budget counted a reading of 2 as one clock.
     - serious
     - Sample and reset fall together at edge 3, charge runs from cycle 4
       to 287 (284 cycles), and the last decision sees charge edge 281.
       The bottom row asks for a fall 5 ns to 3 clocks less 10 ns after
       the charge edge, the top row for a fall 10 ns before edge 281.
     - RTL cases ``fall_after_charge``, ``fall_before_k281`` (281),
       ``fall_after_k281``, ``fall_before_k282`` and ``fall_after_k282``
       (511), ``fall_j283`` and ``fall_j284``; the span rows, whose bench
       runs the converter's own frame.
   * - T5
     - 10/10 reference and ramp units give a current-ratio sigma of 0.51 %,
       1.4 clocks at the slow 1.5 V crossing, and 3.1 % of samples read
       511.
     - serious
     - 20/20 units (0.25 %), a cycle more of charge (T4), and the array
       resized so vramp carries 9.8 pF at typical (19.97, then 20.00 um
       units, as the comparator's input capacitance changed).
     - Row ``span_top`` at every corner. At slow its 3 sigma lower bound
       is only 10.2 ns against 10 ns in the 16 draws; the estimate from
       the mismatch library (0.25 % of 276 clocks and 1.31 mV of offset)
       puts 3 sigma at 113 ns against a nominal lead of 152 ns.
   * - T6
     - A 1 LSB pedestal floor lay below the offset spread, and a span
       bench that held 0.30 V from a source never saw the TG's injection.
     - serious
     - Offset sigma of 1.31 mV, a pedestal near 5 mV, and a span bench that
       feeds both inputs through the track-and-hold. The span bench also
       found that the TG's injection at fast was 3.2 mV rather than the
       planned 1.5 mV, and that a charge-edge dip on the comparator's
       bias node made fast-corner falls split into two groups. The
       switches were halved and ibias got 0.5 pF to vss.
     - Rows ``span_bottom`` and ``span_bottom_high`` at every corner. The
       3 sigma bounds of the 16 draws are 33 to 127 ns at typical, 31 to
       137 ns at slow and 33 to 132 ns at fast (window 5 to 140 ns).
   * - T7
     - Sixteen samples estimate sigma only to about 18 %, so a design with
       a true sigma of 1.7 mV reads above 2 mV for about 15 % of seed sets.
     - minor
     - The span rows are judged as 3 sigma about the mean of 16 samples,
       and the comparator was sized for 1.31 mV from the mismatch library,
       not to the draws.
     - The span rows; the sizing table of the design note Comparator
       offset, pedestal and delay.
   * - U1
     - Fast corner, 0.30 V converted right after a full-scale ramp. The
       search began at charge edge 0, which looks at the comparator at
       frame edge 2, inside reset. The comparator, low after the last
       ramp, came back high only 102 ns after the reset edge (115 ns at
       ff, 125 C and 3.0 V), so the result was 0 where 2 was due. Neither
       convert (0.30 V first, from an initial condition) nor span (reset
       held from the start) showed it.
     - serious
     - The search starts at charge edge 2, so only the comparator from the
       charge edge on counts. convert now converts 1.5 V and then 0.30 V,
       and span raises reset at the frame's edge 0 from a charging ramp.
     - RTL cases ``low_in_reset``, ``low_until_charge`` and
       ``high_at_charge_only`` (each fails on the old control). Rows
       ``zero_030`` and the span rows at every corner.
   * - U2
     - After its decision the comparator draws 31 uA at typical and 44 uA
       at ff, -40 C and 3.6 V, against the plan's 25 uA. The second node
       sits near 1.5 V with the output low, where its diode carries about
       9 uA and the 0.3/1 inverter PMOS stays on. comp_ua is taken before
       the trip and never sees it.
     - minor
     - Not fixed in this revision. A longer inverter PMOS would move the
       inverter threshold that the pedestal is tuned to, and the power
       row (95 uW against 360 uW) includes this current.
     - Row ``power`` at typical. Listed in ``signoff/pending`` as
       ``comp_current_after_trip``.
   * - U3
     - The pair's kickback onto the 2 pF hold moves the trip by 0.03 mV at
       0.30 V up to 7.6 mV at 1.5 V at typical (a floating hold against a
       hold from 1 kOhm). Most of it is a 0.63 % gain error that the
       end-point fit removes; up to 0.95 mV (0.2 LSB) remains near 0.38
       V. comp_delay drives its inputs from 1 kOhm and leaves it out.
     - minor
     - No change. The span and convert benches run the hold as built, so
       their rows include the kick. The model must take the trip from a
       bench with the hold as built.
     - Rows ``span_top``, ``top_150`` and the code rows.
   * - V1
     - The rhigh noise check compared the ramp current noise integrated over
       1 Hz to 1 GHz with and without the filter resistors' noise. That
       total is set above 1 MHz and moved by 0.0018 %, so the check could
       never pass, although rhigh raises the weighted ramp noise at 7 us
       from 73.5 to 127.7 uV.
     - serious
     - The check compares the weighted ramp noise at mid-scale, where the
       filter's noise lands, instead of the total.
     - Bench ``model`` (its rhigh check at every corner), test
       ``tests/test_model.py``.
   * - V2
     - C(V) and I(V) from an operating point and an .ac run at each of 156
       points: at slow, 18 points fell back to a transient operating point
       on a false state (49 uA in place of 0.94 uA) and 16 .ac points read
       C 0.6 % high, with ngspice exiting 0. The model INL at slow came
       out 103 mV.
     - serious
     - I(V) comes from one DC sweep, and C(V) from a deck that cannot land
       on a false state. The bench fails on a transient operating point,
       on a stepping failure and on a point far from its neighbours.
     - Bench ``model`` at slow, test ``tests/test_model.py``.
   * - V3
     - The planned fault (the cascode-gate mirror four times stronger)
       leaves 0.55 V across the ramp cascode at 1.5 V at slow, and even a
       cascode in triode moves the current by 80 ppm, because the 20/20
       source unit holds it flat. The transistor INL stays at 1.33 to
       1.47 mV, so the fault could not be caught.
     - serious
     - The fault is a slip that acts through the capacitance on vramp,
       where the ramp's INL comes from (the comparator pair's gate
       capacitance falls 1.2 % between 0.9 and 1.3 V).
     - Fault ``fault_circuit_model``, caught by row ``model_inl``.
   * - V4
     - The plan expected the ramp current noise to be a few uV. It is 128
       uV at 7 us and 214 uV at 13 us, as large as the comparator's 210
       uV. The total is about 0.054 LSB at mid-scale and 0.065 LSB at
       the top.
     - minor
     - Expected sizes corrected. The row's 0.2 LSB is not at risk.
     - Stretch row ``noise``, bench ``model``.
   * - V5
     - The comparator's .noise was to run with inp at the common mode plus
       the offset from comp_delay. The first stage's gain there is 12.7,
       and 1 mV off the trip moves the noise by 15 %. Taken literally the
       point sits twice the offset from the trip.
     - minor
     - The noise deck finds its own trip with a 10 uV sweep and refers the
       first-stage noise by that stage's gain at the point.
     - Bench ``model``.
   * - V6
     - The gate line carries no DC current, so a noiseless stand-in for
       each rhigh cannot take its value from the operating point.
     - minor
     - The quiet run takes each resistance from its own measurement at the
       corner, or removes only the noise.
     - Bench ``model``.
   * - V7
     - The code rule took the trip from comp_delay, whose inputs are ideal,
       and so left out the track-and-hold's own pedestal (-1.16 mV at
       0.3 V to -0.19 mV at 1.5 V at typical), about 0.3 code at the
       bottom.
     - minor
     - The model takes the hold pedestal from a deck of th with the
       comparator as load. The kick onto the hold during the decision
       (U3) is still left out of the model's codes, which the datasheet
       says.
     - Bench ``model`` (its codes beside those of ``convert``).
   * - V8
     - With comp unknown until 3 ns after the first charge edge, the RTL
       reset test counted no unknown output, because an unknown
       ``first_low`` is taken as false in an ``if``, while the gate
       netlist under the same stimulus counted 1917.
     - minor
     - The reset test also runs on the synthesised gate netlist with the
       kit's cell models, and keeps comp unknown through sample and reset
       up to just before the charge edge, where the search must not look.
     - Row ``logic_reset`` (RTL and gate netlist).
   * - V9
     - The flow plan set false paths into the synchronisers' first flops by
       name. rst_n drives both reset flops and synthesis names flops
       anonymously, so one arc was missed. The platform's fill list holds
       decap cells, and the post-CTS step needed more than the plan named.
     - minor
     - False paths from the ports comp and rst_n, fill without decap
       cells, and the post-CTS script as the flow's notes give it.
     - Rows ``flow_setup``, ``flow_hold`` and ``flow_route``.
   * - V10
     - model_agreement at 0.25 LSB barely tells a model from a straight line:
       the equations gave 0.06 to 0.08 LSB, and a line with no bow scores
       0.28 to 0.33 LSB, so a model with a quarter of the real bow would
       pass.
     - note
     - A project row ``model_agreement_close`` holds the same figure to
       0.15 LSB at every corner beside the locked row.
     - Rows ``model_agreement`` and ``model_agreement_close``.
   * - V11
     - The per-point runs took 21 to 69 CPU seconds a corner, not a few.
       ORFS takes every core unless told. The platform's slow and fast
       Liberty files are its own copies (revision 0.1.3) of the kit's
       (0.1.4).
     - minor
     - The model bench avoids per-point runs, and the flow runs on two
       cores with the stock platform's Liberty files.
     - CI run time, bench ``flow``.
   * - W1
     - While the ramp was below the held input, the comparator's
       ramp-side input sat in deep triode (node first 29 mV below the
       tail at typical) and left triode between 1.0 and 1.4 V. Its gate
       capacitance step bent the ramp by 1.56 mV at typical and 2.20 mV
       at ff, 3.6 V, -40 C.
     - serious
     - The ramp drives the diode side of the comparator's load, which
       sinks the whole tail current well below the ramp device's drain
       limit, and a second inverter keeps the output sense.
     - Rows ``ramp_inl_budget`` (1.0 mV) and ``ramp_inl`` at every
       corner; ``ramp_inl.ramp_input_vsd_min_v`` printed; the crossing
       ff, 3.6 V, -40 C in ``doc/crossings.rst``.
   * - W2
     - After a supply ramp the ramp current took 157 us at typical (218
       slow, 100 fast) to settle to 0.1 % through the 25 us filter.
     - serious
     - A bypass switch across the filter, closed from reset through the
       first frame by the control's new ``bypass`` output, which also
       drops the first frame's result.
     - Row ``startup_error_pct`` (bench ``startup``) at every corner; RTL
       cases ``first_frame_dropped`` and ``after_reset_fall_j77``; row
       ``logic_reset`` with ``bypass`` on the RTL and the gate netlist.
   * - W3
     - The iref pin was the mirror's diode and followed vdda, so a plain
       2/4 NMOS mirror sink moved ramp_supply to 1.35 / 1.43 / 1.09 %.
     - serious
     - A common-gate NMOS input holds the pin near 0.72 V (typical), its
       gate on stacked diodes fed from the cascode bias and a start-up
       device from vdda.
     - Row ``ramp_supply`` with the bench's 50 MOhm on iref at every
       corner; the transistor-sink run in the datasheet.
   * - W4
     - With vstart behind 1 kOhm at ss, 3.0 V, 125 C the ramp started
       6.3 mV high and 0.30 V read 0 in all 16 samples.
     - serious
     - Sample and reset take the two cycles after charge edge 281 and
       the first three of the next frame (250 ns), and every bench drives
       vstart from 0.3 V behind 1 kOhm.
     - Rows ``span_bottom``, ``span_bottom_high``, ``zero_030`` at every
       corner; the span run at ss, 3.0 V, 125 C in
       ``doc/crossings.rst``.
   * - W5
     - The untrimmed span top at slow holds only for iref within about
       0.2 %.
     - serious
     - Not mended here. The datasheet gives the iref accuracy that the
       untrimmed top needs, and the case stays on the pending list as
       ``iref_tolerance`` until the slope calibration closes it.
     - Pending row ``iref_tolerance``.
   * - W6
     - vin at vdda during hold moved a held 0.3 V by 1.96 mV at fast,
       and vin at -0.3 V collapsed the hold.
     - serious
     - A T-switch with its middle node on vstart during charge. The
       input-side gate follows charge (see Y5).
     - Row ``hold_droop`` (bench ``hold``) at every corner, and
       ``fault_circuit`` on that row.
   * - W7
     - 50 mVpp of 1 MHz ripple shifted the mean ramp current by up to
       0.22 % with 2 pF on the old pin.
     - minor
     - The pin is now held by the common-gate input. The shift is
       -0.002 % with 1 pF on the pin.
     - Datasheet, iref pin table (one-off runs of the schematic ramp).
   * - W8
     - The reference and ramp units were single adjacent devices, so a
       gradient went straight into their ratio.
     - minor
     - Each is two 10/20 halves in common centroid A B B A, in the
       schematic and the layout.
     - LVS of the ramp core (``signoff/ramp_core.toml``).
   * - W9
     - The filter comment gave 2.7 MOhm and wRC near 50.
     - minor
     - The comment gives 3.24 MOhm, about 7.1 pF on the line and wRC
       about 140 at 1 MHz, as measured on the schematic (not 160).
     - Read in ``circuits/ramp.sp``.
   * - W10
     - make typ exited 0 while a row failed, the README's results table
       stood 225 lines down, its diagram gave 9.9 pF, and there was no
       licence.
     - minor
     - pipefail in make typ, the results table after the diagram, 9.8 pF,
       the rows under their configuration names, a list of the notes, and
       an Apache-2.0 LICENSE.
     - Read in ``Makefile`` and ``README.md``.
   * - W11
     - The convert bench's time-out was 12 minutes against about 6.5
       minutes quiet at typical.
     - minor
     - The time-out is 40 minutes, set from a timing at the slowest
       corner; the CI run at 979e987 took 7.3 minutes at slow with
       8 cores shared.
     - CI run time.
   * - X3
     - The bottom of the span loses margin at fast with 1 kOhm behind
       vstart and a T-switch of doubled devices.
     - serious
     - The hold-side switch is kept as it was, the T-switch's resistance
       is paid for by the five-cycle sample phase, and the bottom is
       budgeted in mV at each corner.
     - ``doc/bottom_budget.rst``; rows ``span_bottom`` and
       ``span_bottom_high``.
   * - X4
     - A pin stage biased from the ramp's own current can start with no
       current while a real sink pulls the pin to 0 V.
     - serious
     - The stage's bias has a start-up device from vdda (0.3/200 PMOS
       with its gate on vss).
     - Row ``startup_error_pct``, whose bench starts from every node at
       0 V with a transistor sink, against a converter started from its
       operating point.
   * - X7
     - A T-switch whose middle node is shunted while the hold-side switch
       is still on disturbs the held charge.
     - minor
     - The shunt closes on charge, one cycle after the hold instant.
     - Row ``hold_droop``.
   * - Y1
     - With the inputs swapped as planned and the second stage unchanged,
       the output inverter conducted before the decision: 31.2 uA at tt,
       33.2 uA at ff, 3.6 V, 125 C, against 25 uA.
     - serious
     - The second stage's diode is capped by three ibias units, so its
       node goes to vdda before the decision, and two plain inverters
       follow with no static current. 18 uA before and 22.5 uA after the
       decision at typical, at most 23.4 uA in the 16 samples at any
       corner.
     - Row ``comp_current`` (before and after the decision) at every
       corner.
   * - Y2
     - The bypass switch's turn-off moved the ramp current by 0.10 % at
       tt and 0.13 % at ff, and the draft startup bench cancelled it by
       switching its reference copy's bypass too.
     - serious
     - A long 0.3/2 switch with a 0.3/1 dummy on bypass_h (step at most
       0.014 %), and the reference copy's bypass held open.
     - Row ``startup_error_pct``.
   * - Y3
     - At 0.5 to 0.7 V a 2/4 sink has 19 to 30 MOhm, and with a bias fed
       from vdda alone the pin moved 56 to 62 mV over supply, so a real
       sink changed the ramp by 0.22 to 0.31 %.
     - serious
     - The common-gate bias is fed from the cascode-bias diode, and the
       pin moves 19 to 21 mV from 3.0 to 3.6 V.
     - The transistor-sink run of ramp_supply in the datasheet (0.11,
       0.11 and 0.14 % at typical, slow and fast, run at revision
       979e987); row ``ramp_supply`` with the bench's 50 MOhm (0.086,
       0.079 and 0.113 % in the CI run at 979e987).
   * - Y4
     - A bench return at one typical pin voltage put a DC iref error of
       -0.18 to +0.29 % on the other corners.
     - serious
     - The bench's 50 MOhm returns to a source held at the pin's own
       operating point at each corner and sample.
     - ``benches/sources.sp``, used by every bench.
   * - Y5
     - The T-switch with both gates on sample let the middle node float
       at the hold instant, so the held 0.30 V fell 2.2 mV at fast
       instead of 1.6 mV.
     - minor
     - The input-side gate follows charge, so the hold-side switch still
       opens against vin.
     - Pedestal runs of ``hold`` in ``doc/bottom_budget.rst``; rows
       ``span_bottom`` and ``span_bottom_high``.
   * - Y6
     - The leakage test with the diode side at vdda measures a bias that
       never occurs.
     - minor
     - Kept as the worse of two cases (diode side at vdda and 2 V
       below), because the limit must hold with volts across the
       channel; 7.5 pA at fast.
     - Row ``bypass_leak``.
   * - Z7
     - Thirteen analog tops holding 0.30 to 1.50 V, their falls taken as a
       transfer, gave 0.97, 0.96 and 0.99 LSB of INL after the end-point
       fit at typical, slow and fast. A held 1.5 V rose 8.8 mV before its
       trip, a held 0.3 V only 0.33 mV, because its hold device already
       conducted at the hold instant.
     - serious
     - The pair carries no current while sampling (the tail current is
       steered into the load's diode side), sample ends three clocks
       before the charge edge, and the pedestal is recentred on the new
       bottom.
     - Row ``converter_inl`` (transfer bench, fourteen inputs in three
       groups) at every corner, and its fault
       ``tests/faults/comp_pair_on_at_hold.patch``; the model's kick deck
       and its ``transfer_inl_lsb``.
   * - AA1
     - With only a tail switch the load decayed while sampling, and at the
       hold instant the first node woke up ahead of the diode. The span
       bench's 0.30 V fall was -38.6, -38.2 and -37.2 ns at typical, slow
       and fast, so 0.30 V read 0 without mismatch.
     - serious
     - The tail current is steered into the diode side while sampling,
       from the tail itself, so the series switch is gone.
     - Rows ``span_bottom``, ``zero_030`` and ``converter_inl`` (whose
       post script refuses a comparator that is low at the charge edge).
   * - AA2
     - With the steer and one or two clocks from the hold instant to the
       charge edge, the first stage rang across the charge edge for inputs
       near the ramp start. With two clocks an offset of -4 mV at slow
       and -6 mV at typical read 0, and at ff, 3.6 V, -40 C a held
       0.298 V did. The 16-sample rows passed, because their 3 sigma is
       extrapolated from samples that never reach that cliff.
     - serious
     - Sample starts at charge edge 281 and ends three clocks before the
       charge edge. A comparator then reads 0 only where its settled fall
       would come less than about 30 ns after the charge edge, as with the
       pair on all the time.
     - Rows ``span_bottom`` and ``span_bottom_high`` in 16 samples at
       every corner. The cliff itself was found with standalone decks
       outside CI (``doc/notes/comp_kick_input.rst``) and has no row.
   * - AA3
     - Sampling in four cycles (200 ns) leaves a held 1.5 V 0.8 mV
       (0.17 LSB) short after a 0.3 V conversion at ss, 3.0 V, 125 C,
       against 0.03 LSB in five cycles.
     - minor
     - None. The track-and-hold's budget (0.1 LSB at slow and cold) holds,
       and the datasheet gives the figure. A fifth cycle would need sample
       to start before the last decision.
     - ``settle_150_mv`` of the hold bench, printed and not judged.
   * - AA4
     - The span bench's operating point fell back to a transient one in
       one of 48 samples at slow and left the ramp 12 % fast, which gave a
       top lead of 2565 ns and a 3 sigma of -1371 ns.
     - serious
     - 1 TOhm shunts and gmin stepping from the start in the analog top's
       benches, and the post scripts of the converter benches refuse a run
       whose operating point fell back to a transient one (which caught a
       second sample in a later clean-clone run before gmin stepping was
       added).
     - Post-script tests; every span, transfer, convert and ripple run.
   * - AA5
     - A series tail switch with a steer behind it left a node of almost
       no capacitance that floated for a moment at each hold instant. The
       transfer bench's fourth group (as the bench then was) at fast
       stopped there with a time step too small in the first clean-clone
       run.
     - serious
     - One NMOS steers from the tail itself and the series switch is gone.
     - Row ``converter_inl`` at every corner, every group.
   * - AB1
     - 100 pF on iref stops the input bias starting after power-up; slow
       iref accuracy rested on one 16-sample sigma.
     - serious
     - Pin capacitance kept small (1 pF run); slow accuracy from 61
       samples.
     - Row ``startup_error_pct``; the datasheet's span runs.
