# cerslope

cerslope is an 8-bit single-slope ADC for IHP SG13G2. It converts at
69.4 kS/s from a 20 MHz clock, 288 cycles a conversion, over a 0.3 to 1.5 V
input span (1 LSB is 4.6875 mV). The analog blocks are sg13_hv MOS on a
3.3 V supply, and the conversion control is SystemVerilog for
sg13g2_stdcell at 1.2 V.

A track-and-hold samples the input on 2 pF. A capacitor array is reset to
the 0.3 V start level and then charged by a constant current of 0.9375 uA,
so the ramp rises by one LSB a clock. The comparator watches the ramp cross
the held input while the control counts clock edges, and the count at the
crossing is the code. The ramp current comes from a wide-swing cascode PMOS
mirror with long current sources and wide, low-overdrive cascodes, which
keeps the slope flat over the whole ramp and over the 3.0 to 3.6 V supply.
Everything else is deliberately plain.

```
                 sample_h/_hb, charge_h
                      |
   vin ──[ th: T-switch into 2 pF ]── hold ─────── inp ┌────────────┐ comp_h ┌────────────┐
                                                       │ comparator ├───────►│ level_down ├── comp ─┐
   iref ──[ ramp: common-gate input,   ]─┬─ vramp ─inn ┤  2 stages  │        └────────────┘         │
          [ cascode mirror, filter     ] │   icomp ────┤ + 2 inverters                              ▼
          [ with bypass                ] │             └────────────┘                     ┌───────────────┐
             charge_h/_hb, bypass_h/_hb  │                                                │ cerslope_ctrl │◄─ clk
                          │   [ ramp_reset: NMOS switch,                                  │  1.2 V logic  │◄─ rst_n
                          │     9.8 pF on vramp ]── vstart                                │               │
                          └───────────────────[ level_up x4 ]◄── sample, reset, charge, ──┤               │
                                                                 bypass                   └───────┬───────┘
                                                                                  code[7:0], over, valid
```

## Results

The figures below come from one run of `.ci/run` (which calls `make test`)
in a clean clone with an empty HOME, at revision 3c6becb on 2026-12-26.
It took 31.5 minutes on 8 cores, and both configurations ended
SIGNOFF PASS. Each row is judged at every corner it names, and a figure
is that corner's worst. "Extracted core" means the capacitance
extraction of the drawn ramp core; every other block is its schematic
with estimated wire loads, and every bench that uses the ramp simulates
the extracted core. "Transistors with logic" means the whole converter on
transistors with the control's RTL in d_cosim. "Model" means the Python
model fed by the model bench's block simulations at the same corner. The
benches supply iref with 50 MOhm to the pin's own operating point and
vstart from 0.3 V behind 1 kOhm.

### Configuration cerslope (`signoff/cerslope.toml`)

Rows of the specification:

| row | limit | typical | slow | fast | source | status |
|---|---|---|---|---|---|---|
| ramp_inl (mV) | at most 2.3 | 0.27 | 0.21 | 0.37 | extracted core with the comparator and array | met |
| ramp_supply, slope change 3.0 to 3.6 V (%) | at most 1 | 0.086 | 0.079 | 0.113 | extracted core | met |
| ripple_code (LSB) | at most 1 | 0 | 0 | not judged | transistors with logic | met |
| code_mid, 0.9 V | 102 to 154 | 127 | 139 | 115 | transistors with logic | met |
| power (uW) | at most 360 | 113.3 | not judged | not judged | transistors, gate netlist for the control | met |
| typ_code_045 | 26 to 38 | 33 | not judged | not judged | transistors with logic | met |
| typ_code_090 | 122 to 134 | 127 | not judged | not judged | transistors with logic | met |
| typ_code_135 | 218 to 230 | 221 | not judged | not judged | transistors with logic | met |
| comp_delay (ns), five span points at -40 and 125 C | at most 40 | 19.0 | 19.3 | 20.7 | schematic | met |
| comp_delay_mismatch (ns), 16 samples | at most 40 | 17.7 | not judged | not judged | schematic | met |
| model_agreement (LSB) | at most 0.25 | 0.018 | 0.011 | 0.030 | model against the extracted core | met |
| dnl (LSB), stretch | at most 0.5 | 0.008 | 0.011 | 0.008 | model | met |
| noise (LSB rms), stretch | at most 0.2 | 0.062 | 0.056 | 0.072 | model, estimated from .noise | met |
| logic_bench (failures) | 0 | 0 | | | RTL in Icarus | met |
| logic_reset (outputs) | 0 | 0 | | | RTL and gate netlist in Icarus | met |
| flow_setup (ns) | at least 0 | 44.16 (the flow's slow and fast corners) | | | OpenROAD flow, routed, 5 % derate | met |
| flow_hold (ns) | at least 0 | 0.118 (the flow's slow and fast corners) | | | OpenROAD flow, routed, 5 % derate | met |
| flow_route (violations) | 0 | 0 | | | OpenROAD flow | met |
| zero_030, 0.30 V | at most 3 | 2 | 2 | 2 | transistors with logic | met |
| top_150, 1.5 V crossed | at least 1 | 1 | 1 | 1 | transistors with logic | met |
| span_bottom (ns), 3 sigma of 16 samples | at least 5 | 46.0 | 48.4 | 37.7 | analog top without logic | met |
| span_bottom_high (ns), 3 sigma of 16 samples | at most 140 | 116.6 | 119.4 | 107.1 | analog top without logic | met |
| span_top (ns), 3 sigma of 16 samples | at least 10 | 1386 | 146.1 | 2629 | analog top without logic | met |
| shift_up, level_up rise (ns) | at most 5 | 0.71 | 1.06 | 0.63 | schematic | met |
| shift_up_fall (ns) | at most 5 | 0.99 | 1.68 | 0.81 | schematic | met |
| shift_down, level_down rise (ns) | at most 5 | 0.14 | 0.27 | 0.09 | schematic | met |
| shift_down_fall (ns) | at most 5 | 0.48 | 0.74 | 0.41 | schematic | met |

The project's own rows:

| row | limit | typical | slow | fast | source | status |
|---|---|---|---|---|---|---|
| converter_inl (LSB), INL after the end-point fit at 0.3 and 1.5 V | at most 0.25 | 0.059 | 0.049 | 0.088 | analog top without logic, fourteen inputs in three groups | met |
| ramp_inl_budget (mV), the plan's INL budget | at most 1.0 | 0.27 | 0.21 | 0.37 | extracted core | met |
| comp_current (uA), before and after the decision | at most 25 | 18.1, 22.5 | 17.8, 22.1 | 18.5, 22.8 | schematic | met |
| hold_droop (LSB), vin stepped to a rail after the hold instant | at most 0.25 | 0.0028 | 0.0022 | 0.0036 | schematic, comparator as load | met |
| startup_error_pct (%), first published frame after power-up | at most 0.1 | 0.020 | 0.022 | 0.019 | transistors with logic, transistor iref sink | met |
| bypass_leak (pA), ff at 3.6 V and 125 C | at most 10 | not judged | not judged | 7.53 | schematic | met |
| model_inl (mV), and the goal on it | at most 2.3 | 0.18 | 0.16 | 0.22 | model | met |
| model_agreement_close (LSB) | at most 0.15 | 0.018 | 0.011 | 0.030 | model against the extracted core | met |
| model_zero_030, the model's code for 0.30 V | 1 to 3 | 2 | 2 | 2 | model | met |

model_inl carries the specification's 2.3 mV on the model's own ramp INL,
and a goal of the configuration bounds it too (signoff's goals read only
row figures). model_agreement_close holds the model to 0.15 LSB, tighter
than the specification. The model's own INL after the end-point fit at
the transfer bench's fourteen inputs is 0.082, 0.062 and 0.104 LSB at
typical, slow and fast (`transfer_inl_lsb`, printed and not judged). The
four planted faults of this configuration are caught in the same run:
the comparator's tail steer left off, so the pair conducts at the hold
instant (`tests/faults/comp_pair_on_at_hold.patch`), by converter_inl
(0.58 to 0.88 LSB); the track-and-hold's sample phases swapped
(`tests/faults/swapped_sample_phases.patch`) by hold_droop (576 to 704 LSB);
the hold-side switch drawn wide (`tests/faults/hold_switch_wide.patch`)
by model_zero_030 (code 0 at every corner); and the comparator's
synchroniser counted as one cycle by logic_bench (18 failures).

### Configuration ramp_core (`signoff/ramp_core.toml`)

| check or row | limit | typical | slow | fast | source | status |
|---|---|---|---|---|---|---|
| kit DRC of the ramp core | no error | no error | | | layout | met |
| netgen LVS of the ramp core | match | match | | | layout | met |
| ramp_inl (mV) | at most 2.3 | 0.27 | 0.21 | 0.37 | extracted core | met |

Its planted fault, the ramp halves' gates on the diode track, is caught by
the LVS check, and the project's LU.b and wide-metal check finds no
violation on the core.

### Open items

One item stays on the pending list, `signoff/pending`, which `make test`
prints: `iref_tolerance`. Without calibration the top of the span at the
slow corner holds only while iref is at most 0.8 % low. That figure takes
the top lead without mismatch less three sigmas from 61 samples, not the
16 samples of the span_top row above (datasheet, iref). The slope
calibration that closes it is not built yet.

### Other figures of the same run

At typical the ramp current ripple for 50 mVpp at 1 MHz on vdda is
0.27 % (0.28 % at slow, 0.26 % at fast), and the comparator's own coupling
from vdda adds 1.76 % of the ramp current (1.79 % at slow). Reset settles
from 1.75 V to 0.1 LSB in 118 ns at typical (125 ns at slow), inside the
converter's 300 ns reset. The ramp-side input of the comparator keeps at
least 0.66 V between source and drain over the fit window at every corner
(`ramp_input_vsd_min_v` of ramp_inl). The power figure is 89.5 uW from the
converter frame and 23.8 uW from the control's gate netlist. The model at
typical gives these noise parts at
mid-scale: kT/C of the hold 44.7 uV and of the array 20.6 uV, the
comparator 199 uV and the ramp current 116 uV (65 uV with the gate-line
filter's rhigh made noiseless). The bottom of the span is added up term by
term in `doc/bottom_budget.rst`.

The datasheet (`doc/datasheet.rst`, made by `make datasheet` at revision
3c6becb) adds the codes at each corner, the converter's INL after
the end-point fit at each corner beside the model's, the start-up table
and the pin requirements. The crossings of the specification's ranges in
`doc/crossings.rst` were run before the comparator's pair was switched
off while sampling and before the frame change, and have not been run
again. The wake-up of the comparator at ff, 3.6 V, -40 C was checked with
standalone decks (`doc/notes/comp_kick_input.rst`). `make corners` has
not been run either, and the CI run above is the corner run of this
revision.

### Bench run times

Wall time of each bench's run at typical in the CI run above, where
8 cores were shared by the runs of every bench, one ngspice thread a run.

| bench | what it runs | wall time a run |
|---|---|---|
| ramp_inl | ramp, array and comparator load, 290 charge cycles | 3 s |
| ramp_supply | the ramp at 3.0 and 3.6 V, and an .ac run from vdda | 12 s |
| gate_leak | DC run of the filter bypass at fast | under 1 s |
| comp_delay | five comparators on a nominal ramp, with DC trip points | 10 s (13 s at -40 C, 8 to 12 s a mismatch sample) |
| level_shift | both shifters with kit-cell drivers and loads | 3 s |
| span | two analog tops through one frame, PWL phases, no logic | 24 to 38 s a sample |
| transfer | six analog tops through one frame, PWL phases, no logic | 2.2 to 2.7 min a group |
| hold | track-and-hold with the comparator as load, vin stepped to each rail | 67 s |
| startup | two whole converters with the RTL, one powered up from 0 V | 11.2 min |
| convert | whole converter with the RTL, five conversions | 10.8 min (10.2 min at slow) |
| ripple | whole converter with the RTL, four conversions with supply ripple | 9.3 min |
| power | the converter frame and the control's gate netlist side by side | 28.1 min for the gate netlist's deck alone |
| model | the model's block decks and the transistor ramp, then the model | 69 s |
| logic | RTL testbench, and the reset test on the RTL and the synthesised gate netlist in Icarus | under 1 s after synthesis |

The gate-level power deck runs with KLU, the trapezoidal rule and a
relative tolerance of 3e-4 (see `doc/notes/ctrl_power_deck.rst`).

## Getting started

Two commands do all set-up on a fresh machine of the project's kind:

| command | what it does |
|---|---|
| `make typ` | builds the Python environment and the co-simulation library, runs the whole converter on transistors with the RTL at typical, and prints the codes for 0.45, 0.9 and 1.35 V |
| `make test` | draws the ramp core, runs the measurement, model and layout-rule tests, the RTL testbench and reset test, the project's own LU.b and wide-metal check on the core, and `signoff run` on every configuration in `signoff/` (which also runs the model bench and the control's OpenROAD flow), and prints the pending list |

`.ci/run` installs what is missing and calls `make test`. These targets
run outside CI:

| command | what it does |
|---|---|
| `make model` | the model bench at `CORNER` (default typical), printing the model's ramp INL beside the transistor ramp's and their agreement |
| `make inl-full` | the model bench at `CORNER`, then the full code sweep on the model (256 steps a LSB, 64 seeded noise draws a step) into `build/model/inl_full.csv` and `inl_full.txt` |
| `make datasheet` | the model bench, the converter and the start-up bench at each corner and the full code sweep at typical, into `doc/datasheet.rst` and its plots |
| `make flow` | the control through the stock OpenROAD flow, with its slack and route figures |
| `make flow-png` | the picture of the routed control, `doc/ctrl_layout.png` |
| `make core` | draws the ramp core, checks it (own rules, DRC, LVS, extraction) and runs both ramp benches on the extracted core |
| `make corners` | every simulated bench at each corner, and comp_delay and span in 16 fixed-seed samples at each corner, into `doc/corners.rst` |
| `make crossings` | the shortest bench of each block at the crossings of the specification's ranges (configuration `crossings/cerslope_crossings.toml`), into `doc/crossings.rst` |

The project needs these tools on the machine: ngspice 45 with XSPICE and
`vlnggen`, Verilator, Icarus Verilog, Yosys with `read_slang`, OpenROAD
with OpenROAD-flow-scripts in `$FLOW_HOME`, Magic, Netgen, KLayout, the
IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with `venv`, and `signoff`.
The Python packages (numpy, scipy, matplotlib, pytest, klayout) come from
PyPI into `build/venv`.
`signoff` is the project's sign-off command. It runs every bench at the
specification's corners and judges each figure against the locked limits
in `signoff/cerslope.limits.toml`. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is on the pending list, `signoff/pending`.

## Conversion

The control divides each frame of 288 cycles into phases. Sample and reset
start at charge edge 281, whose comparator state is the last one a
decision reads, and charge ends there. Sample lasts four cycles (200 ns)
and reset six (300 ns). The input is held three clocks before charging
starts and the ramp released one clock before, so level-shifter skew can
never overlap sampling, reset and charging. The comparator's input pair is
switched off while sampling, so that it carries no current at the hold
instant, and the three clocks give its first stage time to settle before
the charge edge.

| frame cycle | sample | reset | charge | what happens |
|---|---|---|---|---|
| 285 to 287 of the frame before, 0 | 1 | 1 | 0 | hold node tracks vin, ramp array returns to vstart, ramp current is steered into vstart, comparator pair off |
| 1, 2 | 0 | 1 | 0 | input held, comparator pair on and settling; the ramp is still held at vstart |
| 3 | 0 | 0 | 0 | ramp released at vstart; the track-and-hold's input-side switch still conducts |
| 4 to 284 | 0 | 0 | 1 | ramp rises about 1 LSB a cycle for 281 cycles; the track-and-hold's middle node sits on vstart |

After reset the control also closes a bypass across the ramp's gate-line
filter (output `bypass`), keeps it closed through the first frame and
opens it at the edge that begins that frame's cycle 287, inside the next
sample and reset phase. The first frame's result is dropped, so the first
valid pulse ends the second frame.

The comparator output is high while the ramp is below the held input. It
passes a two-flop synchroniser. We number the clock edges of the charge
phase from j = 0, the edge that raises charge, to j = 283, and the result
is j - 2 at the first edge that sees the synchronised comparator low. The
two cycles are the synchroniser's latency and are never fitted. The search
starts at j = 2, so only the comparator from the charge edge on counts,
and a comparator still recovering from the last ramp during reset reads
nothing. A comparator that falls between charge edges k - 1 and k reads k,
and one that is already low when charge rises reads 0, so an input at or
below the ramp start never wraps to full scale. The last decision, at j = 283, sees
the comparator as it stood at charge edge 281. With no crossing at all the
result is 511.

The result is an unclipped nine-bit value `{over, code}` from 0 to 281.
The typical ramp is made 2 % fast (9.8 pF on vramp in all), so a 1.5 V
input converts near 250 at typical and still converts within the charge
phase at the slow corner, where the capacitors are 10 % large. Codes above
255 set `over`.

### Span ends

The user removes gain and offset with a two-point end-point fit at 0.3 V
and 1.5 V. That fit is right only while neither end clips: a 0.3 V input
must leave the comparator high until after the charge edge, and a 1.5 V
input must trip it before charge edge 281. A clipped end moves every
corrected reading by up to the clipped amount. The track-and-hold's
pedestal and the comparator's kick lift a held input by 6 to 12 mV
before its decision, almost linearly from 0.3 to 1.5 V, and the
comparator then trips within 2 mV of the held value (its built-in
pedestal, -1.9 to -0.3 mV over the corners). Together they put the 0.3 V
fall 1.4 to 1.7 clocks after the charge edge, and the offset sigma is held
to 1.5 mV so that three sigma of mismatch still lands inside the window
(`doc/bottom_budget.rst`). The span bench runs two copies of the analog top
through one frame in 16 mismatch samples at every corner and judges both
ends.

The fit also needs the kick to be the same for every input, because it
removes only what is linear in the input. With the pair conducting at the
hold instant, a held 0.3 V sat beside the ramp at vstart and its hold
device already carried current, so it missed most of the kick that every
higher input got as the ramp arrived, and the transfer missed the line
through its end points by about 1 LSB. With the pair off while sampling,
every input gets the same kick less a part that is linear in the input.
The transfer bench judges the converter's INL after the end-point fit on
transistors (row `converter_inl`).

| port | direction | meaning |
|---|---|---|
| clk | in | 20 MHz conversion clock |
| rst_n | in | asynchronous reset, active low, released through a synchroniser |
| comp | in | comparator decision, asynchronous |
| sample, reset, charge | out | phases of the table above, each from a flop |
| bypass | out | gate-line filter bypass, high from reset through the first frame |
| code[7:0] | out | low eight bits of the last result, held for a frame |
| over | out | ninth bit of the last result (result of 256 or more) |
| valid | out | one-cycle pulse at cycle 287 when the result updates, from the second frame after reset on |

After reset the outputs are sample 0, reset 1, charge 0, bypass 1, code 0,
over 0 and valid 0, and the first frame starts at the third clock edge
after the release. Both synchronisers (reset release and comparator) are the same
two-flop module, `rtl/cerslope_sync.sv`.

The control has a self-checking RTL testbench (`tests/rtl/tb_cerslope_ctrl.sv`)
and a reset test (`tests/rtl/tb_cerslope_reset.sv`) in Icarus. The reset test
starts with every flop unknown, asserts and releases rst_n twice (once
from power-up and once in the middle of a charge phase) with the
comparator unknown through sample and reset, and counts every output bit
that is unknown at or between the clock edges through the next two frames.
It runs on the RTL and on the synthesised gate netlist with the kit's cell
models, because an unknown comparator sample that reaches an RTL
if-condition reads as false and stays hidden there.

## Blocks

| block | file | job |
|---|---|---|
| th | `circuits/th.sp` | T-switch into 2 pF of cap_cmim: the hold-side transmission gate on sample, an input-side one that opens at the charge edge, and an NMOS shunt that holds the middle node on vstart while charge is high |
| ramp | `circuits/ramp.sp` | common-gate iref input on a bias with a start-up device, cascode mirror of 20/20 units (reference and ramp units as two 10/20 halves each), cascode bias branch, gate-line filter to vdda with its bypass switch, steering pair, 1.875 uA comparator bias leg; drawn in `layout/ramp.tcl` |
| ramp_reset | `circuits/ramp_reset.sp` | 16 cap_cmim units and the NMOS reset switch to vstart |
| comparator | `circuits/comparator.sp` | 44/1 PMOS input pair with the ramp on the diode side of a 10/10 NMOS mirror, its tail current steered into the mirror's diode side while sampling, a resistor across the first stage, NMOS common-source second stage with a current-capped diode, two inverters |
| level_up | `circuits/level_up.sp` | 1.2 V to 3.3 V, both output polarities |
| level_down | `circuits/level_down.sp` | 3.3 V to 1.2 V |
| cerslope | `circuits/cerslope.sp` | analog top with estimated wire loads outside the drawn ramp core, included by the converter benches |
| cerslope_ctrl | `rtl/cerslope_ctrl.sv`, `rtl/cerslope_sync.sv` | conversion control and its two-flop synchroniser |

Every bench supplies iref as an ideal 0.9375 uA sink with 50 MOhm to a
return held at the pin's own operating point and 1 pF on the pin, vstart
as 0.3 V behind 1 kOhm, and vin through 1 kOhm (`benches/sources.sp`). The
review findings are in `doc/design_review.rst`.

## Surroundings

The converter is judged with the chip's pins around it, not ideal ones.

| pin or event | requirement | judged by |
|---|---|---|
| power-up | rst_n low for at least 10 us after vdda reaches its value; the first valid pulse then comes 579 clocks after the release | row `startup_error_pct`: ramp slope in the first published frame within 0.1 % of a converter started from its operating point, from every node at 0 V with a plain 2/4 NMOS mirror sink on iref |
| iref | a sink of 0.9375 uA with compliance down to 0.55 V; the pin sits at 0.58 to 0.83 V and moves about 20 mV from 3.0 to 3.6 V; the pin's capacitance kept small: the benches run it with 1 pF, and with 100 pF the input bias relaxes after power-up instead of starting | rows `ramp_supply` and `ripple_code` with the bench's 50 MOhm, `startup_error_pct` from power-up with 1 pF; datasheet |
| vstart | 0.3 V from at most 1 kOhm, sinking about 0.94 uA on average (about 13 pC a frame from the array) | rows `span_bottom`, `span_bottom_high`, `zero_030`; `doc/bottom_budget.rst` |
| vin | at most 1 kOhm; from the charge edge to the next sample anywhere from -0.3 V to vdda + 0.3 V, in cycles 1 to 3 within 0 V to vdda | row `hold_droop`: at most 0.25 LSB with vin stepped to either rail after the hold instant |

The filter bypass switch leaks at most 10 pA at ff, 3.6 V, 125 C (row
`bypass_leak`), because the gate line moves the ramp current by about
2.4 % per nA.

## Notes

Each design failure met, with its cause and fix, is a short note in
`doc/notes/`:

- `comp_first_stage_gain.rst`: comparator delay from the first stage gain
- `comp_hold_kick.rst`: comparator kick on the held input
- `comp_kick_input.rst`: the comparator's kick depended on the input
- `comp_low_common_mode.rst`: comparator at low common mode and high temperature
- `comp_mirror_load_delay.rst`: comparator delay with a 10/10 mirror load
- `comp_offset_pedestal.rst`: comparator offset, pedestal and delay
- `comp_pedestal_drift.rst`: pedestal drift of a width ratio
- `comp_ramp_diode_side.rst`: comparator with the ramp on the diode side
- `comp_second_stage_cap.rst`: comparator supply current with the sense flipped
- `comp_supply_current.rst`: comparator supply current with half-length load units
- `convert_operating_point.rst`: converter benches failed at the operating point
- `ctrl_power_deck.rst`: run time and stops of the gate-level power deck
- `ctrl_search_start.rst`: A 0.30 V input after a full-scale conversion read 0 at the fast corner
- `ctrl_synth_check.rst`: undriven outputs after mapping
- `ctrl_tb_reset.rst`: unknown outputs in the Icarus testbench
- `ctrl_vlnggen.rst`: vlnggen and SystemVerilog sources
- `hold_t_switch.rst`: the T-switch lowered the held 0.3 V by 2.3 mV at the fast corner
- `model_fault_saturated_input.rst`: the model's planted fault no longer moved its ramp INL
- `model_ramp_capacitance.rst`: model ramp capacitance and the planted model fault
- `ramp_bypass_switch.rst`: the filter bypass leaked, and then settled slowly
- `ramp_core_layout.rst`: ramp core layout: a long steer track bent the ramp
- `ramp_core_narrow_devices.rst`: ramp core layout: metal on the narrow devices and the input diodes
- `ramp_gate_filter.rst`: ramp gate filter passed ripple through its own ground capacitance
- `ramp_iref_pin_bias.rst`: the iref pin followed the supply through its own bias
- `ramp_start_above_span.rst`: ramp benches found no 0.3 V crossing with the 1 kOhm vstart source
- `ramp_supply_operating_point.rst`: ramp supply bench lost its operating point at the slow corner
- `shift_down_edge.rst`: negative rise delay of level_down
- `span_top_array.rst`: the 1.5 V input ran off the end of the ramp at the slow corner


## Model

The Python model (`cerslope/model.py`) rebuilds a conversion from block
simulations made at the same corner. The command bench `model`
(`cerslope/model_bench.py`) runs these decks through signoff, so the ramp
it reads is the extracted core:

| deck | what it gives the model |
|---|---|
| ramp_iv | ramp current against vramp, from one DC sweep of a source forcing vramp |
| ramp_cv | capacitance on vramp, from a slow rise and fall of that source (half the difference of the two currents over dV/dt) |
| ramp_inl | the transistor ramp, the same deck as the ramp_inl row, and its start level |
| comp_delay | comparator delay and trip point against common mode, the same deck as the comp_delay row |
| pedestal | the track-and-hold's own pedestal at five inputs, with real sample edges and the comparator as load |
| level_down | the shifter's delay |
| noise | .noise of the comparator at its own trip (found by a 10 uV sweep) and of the ramp current at mid-scale, once with the gate-line filter's rhigh as drawn and once with each replaced by a noiseless resistor of its measured value |

The model integrates dV/dt = I(V) / C(V) from the start level, takes the
INL against a least-squares line over 0.3 to 1.5 V with the same fit as
the transistor bench, and reports the largest difference of the two INL
curves (`inl_agreement_lsb`). The comparator falls when the ramp reaches
the held input plus the pedestal and its trip point, after its delay, and
a fall between charge edges k - 1 and k reads k, as in the control. A
sweep of the input in steps of 1/64 LSB gives the code widths and the
DNL. The noise adds kT/C of the hold and of the array, the comparator's
input-referred noise and the ramp current's noise integrated over the
charge time, at each input. ngspice has no periodic noise analysis, so
the noise figure is an estimate from stationary .noise at fixed operating
points. The bench fails if removing the rhigh noise leaves the weighted
ramp noise unchanged, on any operating point that fell back to a
transient one, and on any missing or garbled output.

## Layout

The ramp core is drawn by `layout/ramp.tcl`, a Magic script that places
the kit's generated devices and draws straight wires between them. The
source row holds, from left to right, a dummy, the cascode-bias unit, a
comparator-bias unit, the reference (A) and ramp (B) units as 10/20 halves
in the order A B B A, the second comparator-bias unit and a dummy. The
cascodes sit in a row above, the reference and ramp cascodes over the first
A and B halves. The gate line runs over the n-well on vdda. The four rhigh
segments of the filter lie in their own n-well on vdda below the source
row, with the bypass pair at their left end, where the diode and gate ends
of the filter meet, and the 0.3/200 start-up device along the bottom. The
iref input stage sits at the right edge below the cascode-bias mirror,
outside the wells and within 20 um of the substrate ring on vss that
surrounds the block (308.8 by 80.0 um).

![ramp core](doc/ramp_core.png)

`make core` draws it into `build/layout/`, adds the nSD and EXTBlock layers
that Magic leaves out of rhigh (`layout/ramp_layers.py`), measures LU.b and
the wide-metal spacing rules with `scripts/layout_rules.py`, and runs
`signoff run signoff/ramp_core.toml` (kit DRC, netgen LVS, capacitance
extraction and the ramp_inl row on the extracted core) and the two ramp
benches on the extracted core. `make core-png` redraws the picture. The
ramp cell of `signoff/cerslope.toml` has its layout key, so every bench
that uses the ramp simulates the extracted core.

The control is placed and routed by the stock OpenROAD flow of
`$FLOW_HOME` for ihp-sg13g2 (`flow/config.mk`, `scripts/flow.sh`), at
50 ns with the slow and fast corners and a 5 % derate in
`flow/constraint.sdc`. comp and rst_n are asynchronous and are not timed.
After routing, OpenSTA reads the final database with the flow's
extracted parasitics, one corner at a time, and the bench prints the worst
setup and hold slack and the detailed router's violation count. The
flow's own LVS step fails as installed, so the control's layout has no
LVS run.

![routed control](doc/ctrl_layout.png)
