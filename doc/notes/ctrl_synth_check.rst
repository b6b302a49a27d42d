Undriven outputs after mapping
==============================

``check -assert`` in ``scripts/synth_ctrl.ys`` first failed with every output
reported as used but undriven. Yosys did not know the directions of the
mapped kit cells, so it could not see the flops and gates driving the ports.
Reading the Liberty file with ``read_liberty -lib`` before synthesis gives it
the cell ports, and the check then passes with no problems.

The kit has no flop with an asynchronous set outside the scan cells, so the
``reset`` phase, which is 1 in reset, is a reset flop followed by an inverter.
The output still cannot glitch. The frame counter holds the cycle that the
next edge begins, which lets it reset to 0 and start the first frame at the
first edge after reset.
