Design review findings
======================

The plan was reviewed before design work by reading and hand calculation,
and a second reading of the plan against the specification added three
cases (S1 to S3). After the whole converter ran at typical, its comparator
was simulated in 16 mismatch samples and the changed plan (span ends,
comparator sizing, frame, drawn ramp core) was read once more with short
trial runs of resized comparator copies (T1 to T7). Each finding below holds for the plan as it was written.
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
     - The convert bench applies each input at cycle 0 of its frame and
       steps vin to the far end of the span when the ramp starts, so the
       code rows judge the hold.
     - Rows ``typ_code_045``, ``typ_code_090``, ``typ_code_135``,
       ``code_mid``, ``zero_030`` and ``top_150``. A convert run at typical
       on a copy with the two gates swapped read 254 for 0.45 V and 2 for
       0.9 V, so four code rows failed. The same swap is the planted fault
       ``fault_circuit``, which fails ``span_bottom_high``. Droop at 125 C
       is judged only through ``code_mid`` at the fast corner.
