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
``clk_in`` helped. The deck therefore kept ``method=gear reltol=1e-4``, the
same as the sign-off header.

At that setting a full frame takes 1729 CPU seconds (29 minutes), which is
above the deck's budget of 20 CPU minutes. It reads 22.59 uW and the gate
netlist returns code 128 for the 0.9 V crossing.

Almost all of that time is spent evaluating the PSP transistors, about 9.5 ms
for every Newton iteration, so only fewer iterations help much. We compared
settings over the first 1.24 us (table below). The step size at the clock
edges is set by the charge truncation error, and ``trtol``, ``chgtol`` and
``reltol`` all trade iterations for power. Raising ``reltol`` gives the best
trade, and KLU removes most of the factor time. Driving ``clk_in`` straight
from the source, without the 100 Ohm resistor, changed neither the iterations
nor the power. A 25 ns maximum step stopped on a timestep too small in the
clock buffer.

===============================  ==========  ===========  ==========
Setting (gear unless noted)      Iterations  CPU seconds  Power (uW)
===============================  ==========  ===========  ==========
reltol 1e-4                      13248       151          22.81
reltol 1e-4, KLU                 13244       123          22.81
reltol 1e-4, KLU, trapezoidal    9693        94           23.13
reltol 1e-4, KLU, trtol 20       9343        89           23.24
reltol 1e-4, KLU, chgtol 1e-13   7193        76           23.59
reltol 2e-4, KLU                 11100       120          22.84
reltol 3e-4, KLU                 9153        88           23.08
reltol 4e-4, KLU                 8821        89           23.15
reltol 5e-4, KLU                 8024        80           23.44
===============================  ==========  ===========  ==========

The deck now sets ``method=gear klu reltol=3e-4``. A full frame takes 1133
CPU seconds (19 minutes, with two other runs on the machine), reads 22.87 uW,
which is 1.3 % above the reltol 1e-4 result, and returns code 128. This is
within the 20 minute budget but not below 15 minutes. With ``reltol=5e-4`` the
full frame stopped on a timestep too small on ``clk_in`` at 9.9 us.

All figures here are from standalone runs of the power_logic deck at typical, built as the power command builds it (sign-off header, the kit's cell netlists and the synthesised gate netlist), so they come from the schematic of the gate netlist with no extracted wiring.

Stop after the shared synchroniser
----------------------------------

Once both synchronisers became one module, synthesis gave a slightly
different netlist (122 cells, another mix of inverters, muxes and nand
gates), and the CI run of the power command stopped with a timestep too
small on ``clk_in`` at 2.33 us, with ``method=gear klu reltol=3e-4``. The
same gate netlist ran a full frame with each of the settings below
(standalone runs of the deck that CI wrote, one at a time a core, with
three others on the machine). All three return code 128.

===============================  ===========  ==========
Setting (KLU in every row)       CPU seconds  Power (uW)
===============================  ===========  ==========
gear, reltol 2e-4                1206         22.75
gear, reltol 2.5e-4              1085         22.94
trapezoidal, reltol 3e-4         774          22.81
===============================  ===========  ==========

The deck now sets ``method=trap klu reltol=3e-4``, which reads within 0.3 %
of gear at 2e-4 and is the fastest of the three. A fourth run, gear at 3e-4
with ``trtol=3``, was stopped before it finished. The stop shows that these
settings sit close to the edge of what the clock edges allow, so a change of
the gate netlist can stop the deck again. It then fails loudly, because the
deck checks that the transient reached the end of the frame.

Time-out with the present gate netlist
--------------------------------------

With the gate netlist of the frame that samples from charge edge 281, a
clean-clone CI run at revision e6d199c stopped the power command at its 30
minute time-out, the only item of that run to fail. The deck that run wrote,
run alone with the same settings, took 1686 CPU seconds (28.1 minutes) and
read 23.81 uW, so the budget had no room for a machine shared with the other
benches. The bench's time-out is now 60 minutes; the deck and its settings
are unchanged.
