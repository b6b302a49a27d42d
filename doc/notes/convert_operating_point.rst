Converter benches failed at the operating point
===============================================

Symptom
-------

The first convert run stopped before its first time step with "Transient
op failed, timestep too small". Gmin and source stepping both failed, and
every node voltage was reported as nan. The block benches of the same
circuits converged.

Cause
-----

At the operating point the track-and-hold switch is open and the ramp is
neither reset nor charged, so the hold node and vramp are tied to nothing
but capacitors and off transistors. With the comparator's gain between
them, Newton iterations on those two nodes did not settle. Removing the
kit buffer behind level_down, or forcing sample and reset on with ideal
sources, each let it converge, which pointed at the floating inputs rather
than at any one block.

Fix
---

The harness starts both nodes at the 0.3 V ramp start level with an
initial condition (``.ic``). The operating point then converges, and the
first frame overwrites both within its sample and reset phases.

A second stall came 29 us into the first full convert run, at the start
of the third frame, with "Timestep too small" on the vdda source's
branch, and a third at the start of the fourth frame on vddd's. The
supplies reached the circuit through 1 Ohm with nothing on the supply
nodes, and the bridges that drive the phase inverters switched in 0.2 ns,
so every frame edge moved both supplies by the whole switching charge of
three shifters at once. The harness now puts 100 pF of decoupling on vdda
and on vddd, as the chip's own supply network will have, and the phase
bridges switch in 1 ns like any other gate input. The five-frame run then
went through in 322 CPU seconds at typical.

The failures and the run time are from schematic runs of ``signoff sim signoff/cerslope.toml convert --corner typical`` and of copies of its deck with single elements removed.
