Run time and stops of the gate-level power deck
===============================================

``benches/power_logic.sp`` runs the synthesised control (121 kit cells, 36
flops) on the kit's transistor cells for one reset and one frame of 288 cycles.
The first version used ``tran 0.1n``, which also caps the internal step at
0.1 ns, and took 282 CPU seconds per simulated microsecond, or about 70 CPU
minutes a frame. The step is now 5 ns. Over the first microsecond this gives
22.90 uW against 22.91 uW with a 0.1 ns step (gear, reltol 1e-4).

With reltol 1e-3 the deck ran twice as fast, but every run stopped with a
timestep too small at a clock edge: on ``clk`` at 11.4 us with the trapezoidal
rule, and on ``clk_in`` at 6.0 us with gear. Neither ``itl4=50`` nor 5 fF on
``clk_in`` helped. The deck therefore sets ``method=gear reltol=1e-4``, the
same as the sign-off header.

At that setting a full frame takes 1729 CPU seconds (29 minutes), which is
above the deck's budget of 20 CPU minutes. It reads 22.59 uW and the gate
netlist returns code 128 for the 0.9 V crossing.
