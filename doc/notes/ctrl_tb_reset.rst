Unknown outputs in the Icarus testbench
=======================================

The first run of ``tests/rtl/tb_cerslope_ctrl.sv`` reported every output as
unknown for the whole simulation. ``rst_n`` was declared with an initial value
of 0, which Icarus applies before the flops wait on ``negedge rst_n``, so the
asynchronous reset never fired and the reset synchroniser stayed unknown. The
testbench now leaves ``rst_n`` unknown at time 0 and drives it low at 1 ns,
which a real power-up resembles anyway.

Icarus 13 also returns 1 from ``$isunknown`` of a concatenation even when every
bit is known. The check uses a reduction xor compared with ``1'bx`` instead.
