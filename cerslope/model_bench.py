"""Block simulations behind the model at one corner, and the model's figures (python -m cerslope.model_bench)."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import model
from .measure import LSB, NO_CROSSING, MeasureError, read_columns
from .post import TRANSFER_INPUTS
from .power import OSDI, ROOT, STDCELL, SUBCKT, expand, write_deck

COMMON_MODES = [("032", 0.32), ("060", 0.60), ("090", 0.90), ("120", 1.20), ("148", 1.48)]
CODE_INPUTS = [("030", 0.30), ("045", 0.45), ("090", 0.90), ("135", 1.35), ("150", 1.50)]
HOLD_INPUTS = [("030", 0.30), ("031", 0.31), ("032", 0.32), ("035", 0.35), ("045", 0.45), ("060", 0.60),
               ("090", 0.90), ("120", 1.20), ("150", 1.50)]
HOLD_REPORTED = ["030", "090", "150"]
HOLD_SETTLE = 5e-9
HOLD_CHARGE = 550e-9
HOLD_RAMP_START, HOLD_RAMP_TOP = 0.3, 1.6
HOLD_RAMP_SLOPE = LSB / model.CLOCK_PERIOD
FORCE_LOW, FORCE_HIGH, FORCE_STEP = 0.2, 1.75, 0.01
SWEEP_RATE = 0.1e6
MID_SCALE = 0.9
TRANSFER_POINTS = 2000

# a run that says any of these settled on an operating point it could not trust
FALSE_OPERATING_POINT = ["transient op", "source stepping failed", "gmin stepping failed"]
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)
RHIGH = re.compile(r"^(\s*)(x\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+rhigh\b(.*)$", re.IGNORECASE | re.MULTILINE)

NOISE_NOTE = ("noise is an estimate from stationary .noise at fixed operating points, because ngspice has "
              "no periodic noise analysis")


class BenchError(Exception):
    """A block simulation that failed or left output the model can't use."""


# ramp fixture: vramp forced, charge on, reset off, comparator on vramp
# The held input sits above the whole sweep. At 1.6 V, as in the transistor ramp bench, the
# comparator switched inside the sweep and its kick put a 1 % step on C(V) at 1.6 V.
RAMP_FIXTURE = """
.include $ROOT/benches/sources.sp
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
XSINK iref iref iref_sink
INOISE iref 0 dc 0 ac 1
XSTART vstart vstart_source
VRESET reset_source 0 0
RRESET reset_source reset_h 1k
VCHARGE charge_source 0 {vdd}
RCHARGE charge_source charge_h 1k
VCHARGEB chargeb_source 0 0
RCHARGEB chargeb_source charge_hb 1k
VHOLD hold_source 0 1.9
RHOLD hold_source hold 1k
XRAMP iref charge_h charge_hb 0 vdda vstart vramp icomp vdda 0 ramp
XRESET vramp vstart reset_h 0 ramp_reset
XCOMP hold vramp icomp 0 comp_h vdda 0 comparator
XDOWN comp_h comp vddd 0 level_down
XWRAMP vramp 0 cparasitic c=20f
XWCOMP comp_h 0 cparasitic c=5f
XWRST reset_h 0 cparasitic c=10f
"""

RAMP_IV = """* cerslope model: ramp current against voltage
{fixture}
VFORCE vramp 0 0.9
.control
set num_threads=1
save i(VFORCE)
dc VFORCE {low} {high} {step}
set wr_singlescale
wrdata ramp_iv.txt i(VFORCE)
.endc
.end
"""

# A slow rise and fall of vramp in one run. The forcing current is I - C dV/dt going up and
# I + C dV/dt coming down, so C(V) comes from their difference, with no per-point operating
# point that could settle on a false state.
RAMP_CV = """* cerslope model: capacitance on vramp from a rise and a fall
{fixture}
VFORCE vramp 0 PWL(0 {bottom} {t1} {bottom} {t2} {top} {t3} {top} {t4} {bottom})
.control
set num_threads=1
save vramp i(VFORCE)
tran 2n {t4} 0 10n
set wr_singlescale
wrdata ramp_cv.txt v(vramp) i(VFORCE)
.endc
.end
"""

NOISE_RAMP = """* cerslope model: ramp current noise at mid-scale
{fixture}
VFORCE vramp 0 {mid}
HSENSE sense 0 VFORCE 1
.option sparse
.control
set num_threads=1
op
print v(xramp.gate)
noise v(sense) INOISE dec 20 1 1G
setplot previous
set wr_singlescale
wrdata {name}.txt onoise_spectrum
.endc
.end
"""

RHIGH_DECK = """* cerslope model: rhigh resistance at the gate-line voltage
VDDA vdda 0 {vdd}
VHIGH high 0 {high}
VLOW low 0 {low}
XR high low vdda rhigh {parameters}
.control
set num_threads=1
op
let rhigh_ohm = ({high} - {low}) / i(VHIGH) * -1
print rhigh_ohm
.endc
.end
"""

# comparator at each common mode, first at its own trip point and then in .noise
# noise leaves its summary plot current, and the spectrum is the plot before it
NOISE_COMP = """* cerslope model: comparator noise at its trip point
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
IBIAS vdda ibias 1.875u
VINP inp 0 0.9
VINN inn 0 dc 0.9 ac 1
XCOMP inp inn ibias 0 comp_h vdda 0 comparator
XWCOMP comp_h 0 cparasitic c=5f
.option sparse
.control
set num_threads=1
let half = {vdd} / 2
set half = "$&half"
let centres = vector({count})
{centres}
let index = 0
foreach point {points}
  let common = $point / 100
  set common = "$&common"
  alter VINP dc = $common
  let low = centres[index] - 3m
  let high = centres[index] + 3m
  let index = index + 1
  set low = "$&low"
  set high = "$&high"
  dc VINN $low $high 0.2m
  let coarse = -1
  meas dc coarse when v(comp_h)=$half fall=1
  let low = coarse - 0.3m
  let high = coarse + 0.3m
  set low = "$&low"
  set high = "$&high"
  dc VINN $low $high 10u
  let trip = -1
  meas dc trip when v(comp_h)=$half fall=1
  let below = trip - 50u
  let above = trip + 50u
  meas dc first_below find v(xcomp.first) at=below
  meas dc first_above find v(xcomp.first) at=above
  let gain = (first_above - first_below) / 100u
  let offset = (trip - common) * 1e3
  echo "trip_{{$point}}_mv = $&offset"
  echo "gain_{{$point}} = $&gain"
  set trip = "$&trip"
  alter VINN dc = $trip
  noise v(xcomp.first) VINN dec 20 1 1G
  setplot previous
  set wr_singlescale
  wrdata noise_comp_{{$point}}.txt onoise_spectrum
end
.endc
.end
"""

# held inputs, each on its own 2 pF with a comparator as its load, sampled with real edges
# Charge rises three cycles after the hold instant, as in the frame, and the ramp rises from there at
# the nominal slope. The pedestal is read just after the hold instant (HOLD_SETTLE), and the kick
# is what the hold gains from then until its comparator decides.
# Every comparator has its own 1 kOhm to the ramp source. Nine tails switching on behind one
# resistor lifted vramp by 60 mV at the hold instant, where the ramp array would hold it.
# There is no rshunt here, because 10 GOhm would drain a held 1.5 V by about 1 mV over the ramp.
HOLD_KICK = """* cerslope model: track-and-hold pedestal and comparator kick
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VSAMPLE sample_source 0 PWL(0 {vddd} 400n {vddd} 401n 0)
RSAMPLE sample_source sample_in 100
XBUF1 sample_y sample_in vddd 0 sg13g2_buf_1
XUP sample_y sample_h sample_hb vdda vddd 0 level_up
XWSH sample_h 0 cparasitic c=5f
XWSHB sample_hb 0 cparasitic c=5f
VCHARGE charge_source 0 PWL(0 0 {charge} 0 {charge_done} {vddd})
RCHARGE charge_source charge_in 100
XBUF2 charge_y charge_in vddd 0 sg13g2_buf_1
XUPC charge_y charge_h charge_hb vdda vddd 0 level_up
VSTART vstart_source 0 0.3
RSTART vstart_source vstart 1k
VRAMP ramp_source 0 PWL(0 {ramp_start} {charge} {ramp_start} {ramp_end} {ramp_top})
{blocks}
.control
set num_threads=1
tran 1n {ramp_end} 0 2n
let failed = 0

* hold instant and charge edge
let instant = -1
meas tran instant when v(sample_h)={half} fall=1
let charge_edge = -1
meas tran charge_edge when v(charge_h)={half} rise=1
if instant < 0 or charge_edge < 0
  echo "error: no hold instant or charge edge"
  quit 1
end
let settle = instant + {settle}

{measures}
if failed > 0
  quit 1
end
{figures}
.endc
.end
"""

HOLD_BLOCK = """V{point} source_{point} 0 {volts}
R{point} source_{point} vin_{point} 1k
XTH{point} vin_{point} hold_{point} sample_h sample_hb charge_h vstart vdda 0 th
I{point} vdda ibias_{point} 1.875u
RRAMP{point} ramp_source vramp_{point} 1k
XCOMP{point} hold_{point} vramp_{point} ibias_{point} sample_h comp_{point} vdda 0 comparator
XWHOLD{point} hold_{point} 0 cparasitic c=10f
"""

# We take the comparator's last fall as its decision. The comparators of the lowest inputs wake up
# at the hold instant and may ring low for a while before the charge edge, so a first fall could
# find that instead. A decision before the charge edge stands, because a held input below the
# ramp start must give the model's code 0.
HOLD_MEASURE = """* held input {point}
let settled_{point} = -1
meas tran settled_{point} find v(hold_{point}) at=settle
let decide_{point} = -1
meas tran decide_{point} when v(comp_{point})={half} fall=last
let decided_{point} = -1
meas tran decided_{point} find v(hold_{point}) at=decide_{point}
let final_{point} = {vdd}
meas tran final_{point} find v(comp_{point}) at={final}
if settled_{point} < 0 or decided_{point} < 0 or decide_{point} < instant or final_{point} > {half}
  echo "error: no pedestal or decision on the ramp for held input {point}"
  let failed = failed + 1
end

"""

HOLD_FIGURE = """let pedestal = (settled_{point} - {volts}) * 1e3
echo "pedestal_{point}_mv = $&pedestal"
let kick = (decided_{point} - settled_{point}) * 1e3
echo "kick_{point}_mv = $&kick"
"""

# held node with the switch open, kept at its level by 10 GOhm for the operating point
HOLD_C = """* cerslope model: hold capacitance
VDDA vdda 0 {vdd}
VSAMPLE sample_h 0 0
VSAMPLEB sample_hb 0 {vdd}
VCHARGE charge_h 0 {vdd}
VSTART vstart 0 0.3
VIN vin 0 0.9
RKEEP vin hold 10G
IPROBE 0 hold dc 0 ac 1
XTH vin hold sample_h sample_hb charge_h vstart vdda 0 th
IBIAS vdda ibias 1.875u
VRAMP vramp 0 0.3
XCOMP hold vramp ibias sample_h comp_h vdda 0 comparator
XWHOLD hold 0 cparasitic c=10f
.control
set num_threads=1
ac lin 1 100k 100k
let c_hold_pf = imag(1 / v(hold)) / (2 * pi * 100k) * 1e12
print c_hold_pf
.endc
.end
"""

# level_down's own delay behind a comparator on the nominal ramp
LEVEL_DELAY = """* cerslope model: level_down delay
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VRAMP ramp 0 PWL(0 {ramp_low} 1.0667u {ramp_high})
RRAMP ramp inn 1k
VINP inp 0 0.9
IBIAS vdda ibias 1.875u
XCOMP inp inn ibias 0 comp_h vdda 0 comparator
XDOWN comp_h comp vddd 0 level_down
XBUF logic comp vddd 0 sg13g2_buf_1
XWCOMP comp_h 0 cparasitic c=5f
.option noopiter rshunt=1e10
.control
set num_threads=1
tran 1n 1.0667u
meas tran comp_fall when v(comp_h)={half_vdd} fall=1
meas tran logic_fall when v(comp)={half_vddd} fall=1
let level_down_ns = (logic_fall - comp_fall) * 1e9
print level_down_ns
.endc
.end
"""


# running and parsing

def parse_figures(log, names, deck):
    """The named figures of a run's log, each one number."""
    found = {}
    for name, value in FIGURE.findall(log):
        found.setdefault(name, value)
    figures = {}
    for name in names:
        if name not in found:
            raise BenchError(f"{deck}: the run printed no {name}")
        try:
            figures[name] = float(found[name])
        except ValueError:
            raise BenchError(f"{deck}: {name} = {found[name]} is not a number") from None
        if not np.isfinite(figures[name]):
            raise BenchError(f"{deck}: {name} is not finite")
    return figures


def check_log(log, deck):
    lowered = log.lower()
    for phrase in FALSE_OPERATING_POINT:
        if phrase in lowered:
            raise BenchError(f"{deck}: the run reports '{phrase}'")
    for line in log.splitlines():
        if line.lower().startswith("error") or "measure" in line.lower() and "fail" in line.lower():
            raise BenchError(f"{deck}: {line.strip()[:100]}")


def read_table(path, columns):
    try:
        return read_columns(path, columns)
    except MeasureError as error:
        raise BenchError(str(error)) from None


class Runner:
    """Decks of one corner, written and run one at a time in the run folder."""

    def __init__(self, folder, header, netlist, pdk, vdd, vddd, temperature):
        self.folder, self.header, self.netlist, self.pdk = Path(folder), header, netlist, Path(pdk)
        self.vdd, self.vddd, self.temperature = vdd, vddd, temperature
        self.logs = []
        init = ["set num_threads=1", "set ng_nomodcheck"]
        init += [f"osdi {self.pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/{name}" for name in OSDI]
        (self.folder / ".spiceinit").write_text("\n".join(init) + "\n")

    def run(self, name, text, netlist=None, stdcell=False):
        includes = [self.header, netlist or self.netlist] + ([self.pdk / STDCELL] if stdcell else [])
        deck = write_deck(self.folder, name, text, includes)
        return self.run_deck(deck)

    def run_deck(self, deck):
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True)
        (self.folder / f"{deck.stem}.log").write_text(result.stdout)
        self.logs.append(deck.stem)
        if result.returncode != 0:
            raise BenchError(f"ngspice failed on {deck.stem} (exit {result.returncode}), see {deck.stem}.log")
        check_log(result.stdout, deck.stem)
        return result.stdout

    def format(self, template, **values):
        return template.format(vdd=self.vdd, vddd=self.vddd, **values)


def smooth(values, tolerance, what):
    """Refuse a curve with a point far from the mean of its neighbours."""
    values = np.asarray(values, float)
    jump = np.abs(values[1:-1] - (values[:-2] + values[2:]) / 2)
    worst = int(np.argmax(jump))
    if jump[worst] > tolerance:
        raise BenchError(f"{what}: point {worst + 1} is {jump[worst]:.3g} off its neighbours")


def ramp_curves(runner):
    grid = np.round(np.arange(FORCE_LOW, FORCE_HIGH + FORCE_STEP / 2, FORCE_STEP), 6)
    runner.run("ramp_iv", runner.format(RAMP_IV, fixture=RAMP_FIXTURE, low=FORCE_LOW, high=FORCE_HIGH,
                                        step=FORCE_STEP))
    sweep, current = read_table(runner.folder / "ramp_iv.txt", 2)
    if len(sweep) != len(grid) or np.max(np.abs(sweep - grid)) > 1e-6:
        raise BenchError(f"ramp_iv: {len(sweep)} sweep points, expected {len(grid)}")

    bottom, top = FORCE_LOW - 0.05, FORCE_HIGH + 0.05
    rise = (top - bottom) / SWEEP_RATE
    t1, t2 = 0.5e-6, 0.5e-6 + rise
    t3, t4 = t2 + 0.5e-6, t2 + 0.5e-6 + rise
    runner.run("ramp_cv", runner.format(RAMP_CV, fixture=RAMP_FIXTURE, bottom=bottom, top=top, t1=t1, t2=t2,
                                        t3=t3, t4=t4))
    time, volts, forced = read_table(runner.folder / "ramp_cv.txt", 3)
    up = (time > t1) & (time < t2)
    down = (time > t3) & (time < t4)
    if np.count_nonzero(up) < len(grid) or np.count_nonzero(down) < len(grid):
        raise BenchError("ramp_cv: too few points on the rise or the fall")
    current_up = np.interp(grid, volts[up], forced[up])
    current_down = np.interp(grid, volts[down][::-1], forced[down][::-1])
    capacitance = (current_down - current_up) / (2 * SWEEP_RATE)
    current_mean = (current_up + current_down) / 2

    if np.any(current <= 0) or np.any(capacitance <= 0):
        raise BenchError("the ramp current or capacitance is not positive")
    disagree = np.abs(current_mean - current) / current
    if np.max(disagree) > 0.01:
        where = grid[int(np.argmax(disagree))]
        raise BenchError(f"ramp current in the sweep and the DC run differ by {np.max(disagree):.2%} "
                         f"at {where:.2f} V")
    smooth(current, 1e-3 * np.median(current), "ramp current")
    smooth(capacitance, 2e-3 * np.median(capacitance), "ramp capacitance")
    return grid, current, capacitance


def transistor_ramp(runner, defined):
    log = runner.run("ramp_tran", expand(ROOT / "benches/ramp_inl.sp", defined))
    figures = parse_figures(log, ["vramp_reset", "vstart_reset", "vramp_start", "start_step_mv"], "ramp_tran")
    time, volts = read_table(runner.folder / "ramp.txt", 2)
    return time - time[0], volts, figures


def comparator_points(runner, defined):
    log = runner.run("comp", expand(ROOT / "benches/comp_delay.sp", defined), stdcell=True)
    names = [f"delay_{label}_ns" for label, _ in COMMON_MODES] + [f"offset_{label}_mv" for label, _ in COMMON_MODES]
    figures = parse_figures(log, names, "comp")
    delay = np.array([figures[f"delay_{label}_ns"] for label, _ in COMMON_MODES])
    offset = np.array([figures[f"offset_{label}_mv"] for label, _ in COMMON_MODES])

    log = runner.run("hold_c", runner.format(HOLD_C))
    hold = parse_figures(log, ["c_hold_pf"], "hold_c")["c_hold_pf"]

    trip = MID_SCALE + offset[2] * 1e-3
    log = runner.run("level_delay", runner.format(LEVEL_DELAY, half_vdd=runner.vdd / 2, half_vddd=runner.vddd / 2,
                                                  ramp_low=trip - 0.05, ramp_high=trip + 0.05), stdcell=True)
    level = parse_figures(log, ["level_down_ns"], "level_delay")["level_down_ns"]
    if not 0 < level < 20:
        raise BenchError(f"level_delay: level_down delay of {level:.3g} ns")
    return delay, offset, hold, level


def hold_curves(log):
    """Pedestal and kick of every held input from the hold_kick log, in mV."""
    names = [f"{kind}_{label}_mv" for kind in ("pedestal", "kick") for label, _ in HOLD_INPUTS]
    figures = parse_figures(log, names, "hold_kick")
    pedestal = np.array([figures[f"pedestal_{label}_mv"] for label, _ in HOLD_INPUTS])
    kick = np.array([figures[f"kick_{label}_mv"] for label, _ in HOLD_INPUTS])
    return pedestal, kick


def hold_kick(runner):
    half = runner.vdd / 2
    ramp_end = HOLD_CHARGE + (HOLD_RAMP_TOP - HOLD_RAMP_START) / HOLD_RAMP_SLOPE
    blocks = "".join(HOLD_BLOCK.format(point=label, volts=volts) for label, volts in HOLD_INPUTS)
    measures = "".join(HOLD_MEASURE.format(point=label, half=half, vdd=runner.vdd, final=ramp_end - 10e-9)
                       for label, _ in HOLD_INPUTS)
    figures = "".join(HOLD_FIGURE.format(point=label, volts=volts) for label, volts in HOLD_INPUTS)
    log = runner.run("hold_kick", runner.format(HOLD_KICK, blocks=blocks, measures=measures, figures=figures,
                                                half=half, settle=HOLD_SETTLE, charge=HOLD_CHARGE,
                                                charge_done=HOLD_CHARGE + 1e-9, ramp_start=HOLD_RAMP_START,
                                                ramp_end=ramp_end, ramp_top=HOLD_RAMP_TOP), stdcell=True)
    return hold_curves(log)


def comparator_noise(runner, offset):
    points = " ".join(label for label, _ in COMMON_MODES)
    centres = "\n".join(f"let centres[{index}] = {volts + offset[index] * 1e-3:.6f}"
                        for index, (_, volts) in enumerate(COMMON_MODES))
    log = runner.run("noise_comp", runner.format(NOISE_COMP, points=points, count=len(COMMON_MODES),
                                                 centres=centres))
    names = [f"trip_{label}_mv" for label, _ in COMMON_MODES] + [f"gain_{label}" for label, _ in COMMON_MODES]
    figures = parse_figures(log, names, "noise_comp")
    squares = []
    for label, _ in COMMON_MODES:
        gain = figures[f"gain_{label}"]
        if abs(gain) < 1:
            raise BenchError(f"noise_comp: first-stage gain {gain:.3g} at the {label} trip")
        frequency, density = read_table(runner.folder / f"noise_comp_{label}.txt", 2)
        squares.append(model.integrate_psd(frequency, density ** 2) / gain ** 2)
    return np.array(squares), figures


def quiet_netlist(runner, gate_volts):
    """A copy of the netlist with every rhigh replaced by a noiseless resistor of its own value."""
    text = Path(runner.netlist).read_text()
    instances = RHIGH.findall(text)
    if not instances:
        raise BenchError("the netlist holds no rhigh to silence")
    values = {}
    for _, _, _, _, _, parameters in instances:
        key = " ".join(parameters.split())
        if key in values:
            continue
        name = f"rhigh_{len(values)}"
        log = runner.run(name, runner.format(RHIGH_DECK, high=gate_volts + 0.005, low=gate_volts - 0.005,
                                             parameters=key))
        values[key] = parse_figures(log, ["rhigh_ohm"], name)["rhigh_ohm"]
        if not 1e3 < values[key] < 1e9:
            raise BenchError(f"{name}: rhigh of {values[key]:.3g} Ohm")

    def replace(match):
        indent, name, first, second, _, parameters = match.groups()
        return f"{indent}R{name} {first} {second} {values[' '.join(parameters.split())]:.6g} noisy=0"

    quiet = runner.folder / "cells_quiet.spice"
    quiet.write_text(RHIGH.sub(replace, text))
    return quiet, values


def ramp_noise(runner):
    log = runner.run("noise_ramp", runner.format(NOISE_RAMP, fixture=RAMP_FIXTURE, mid=MID_SCALE, name="noise_ramp"))
    match = re.search(r"^\s*v\(xramp\.gate\)\s*=\s*(\S+)", log, re.MULTILINE)
    if not match:
        raise BenchError("noise_ramp: the run printed no v(xramp.gate)")
    gate = float(match.group(1))
    frequency, noisy = read_table(runner.folder / "noise_ramp.txt", 2)

    netlist, values = quiet_netlist(runner, gate)
    runner.run("noise_ramp_quiet", runner.format(NOISE_RAMP, fixture=RAMP_FIXTURE, mid=MID_SCALE,
                                                 name="noise_ramp_quiet"), netlist=netlist)
    quiet_frequency, quiet = read_table(runner.folder / "noise_ramp_quiet.txt", 2)
    if len(quiet_frequency) != len(frequency) or np.any(quiet_frequency != frequency):
        raise BenchError("noise_ramp_quiet: its frequencies differ from noise_ramp")
    return frequency, noisy ** 2, quiet ** 2, gate, values


def rhigh_change(frequency, noisy, quiet, duration, capacitance):
    """Change of the weighted ramp noise when the gate-line resistors are made noiseless, in percent."""
    loud = model.ramp_noise(frequency, noisy, duration, capacitance)
    silent = model.ramp_noise(frequency, quiet, duration, capacitance)
    change = (1 - np.sqrt(silent / loud)) * 100
    if not change > 1:
        raise BenchError(f"noise_ramp: silencing the rhigh changes the ramp noise by only {change:.3g} %")
    return change, np.sqrt(loud), np.sqrt(silent)


# the model at one corner

def evaluate(folder, header, netlist, pdk, vdd, vddd, temperature, corner):
    runner = Runner(folder, header, netlist, pdk, vdd, vddd, temperature)
    defined = set(SUBCKT.findall(Path(netlist).read_text()))

    # block simulations
    grid, current, capacitance = ramp_curves(runner)
    tran_time, tran_volts, ramp_figures = transistor_ramp(runner, defined)
    delay, offset, c_hold, level_down = comparator_points(runner, defined)
    pedestal, kick = hold_kick(runner)
    comp_squares, comp_figures = comparator_noise(runner, offset)
    frequency, noisy, quiet, gate, rhigh_values = ramp_noise(runner)

    # ramp and its INL
    start = ramp_figures["vramp_start"]
    time, volts = model.integrate_ramp(grid, current, capacitance, start)
    model_inl = model.ramp_inl(time, volts)
    tran_inl = model.ramp_inl(tran_time, tran_volts)
    inl_grid, model_curve, tran_curve, agreement = model.inl_agreement(model_inl, tran_inl)

    # codes
    common = np.array([volts for _, volts in COMMON_MODES])
    held = np.array([volts for _, volts in HOLD_INPUTS])
    comparator = model.Comparator(common, offset * 1e-3, delay * 1e-9, held, (pedestal + kick) * 1e-3,
                                  level_down * 1e-9)
    sweep = model.code_sweep(time, volts, comparator)
    codes = {label: int(model.convert(time, volts, comparator, [vin])[0]) for label, vin in CODE_INPUTS}

    # transfer after the end-point fit
    transfer_vin = np.array(TRANSFER_INPUTS)
    transfer_inl = model.end_point(transfer_vin, model.fall_time(time, volts, comparator, transfer_vin))

    # noise
    def capacitance_at(level):
        return float(np.interp(level, grid, capacitance))

    hold_ktc = model.ktc(c_hold * 1e-12, temperature)
    array_ktc = model.ktc(capacitance_at(0.3), temperature)
    noise_vin = model.SPAN_LOW + (np.arange(256) + 0.5) * LSB
    fall = model.fall_time(time, volts, comparator, noise_vin)
    noise_lsb = model.total_noise(noise_vin, fall, hold_ktc, array_ktc, common, comp_squares, frequency, noisy,
                                  capacitance_at)
    mid_fall = float(model.fall_time(time, volts, comparator, np.array([MID_SCALE]))[0])
    mid_trip = float(comparator.trip(np.array([MID_SCALE]))[0])
    change, loud_uv, silent_uv = rhigh_change(frequency, noisy, quiet, mid_fall, capacitance_at(mid_trip))
    ramp_uv = loud_uv * 1e6

    position = {label: index for index, (label, _) in enumerate(HOLD_INPUTS)}
    figures = {
        "inl_mv": model_inl["inl"] * 1e3,
        "inl_agreement_lsb": agreement / LSB,
        "transistor_inl_mv": tran_inl["inl"] * 1e3,
        "dnl_lsb": sweep["dnl_lsb"],
        "noise_lsb_rms": float(np.max(noise_lsb)),
        "c_ramp_pf": capacitance_at(0.9) * 1e12,
        "c_hold_pf": c_hold,
        **{f"code_{label}": value for label, value in codes.items()},
        **{f"pedestal_{label}_mv": float(pedestal[position[label]]) for label in HOLD_REPORTED},
        **{f"kick_{label}_mv": float(kick[position[label]]) for label in HOLD_REPORTED},
        "transfer_inl_lsb": model.worst(transfer_inl),
        "ktc_hold_uv": np.sqrt(hold_ktc) * 1e6,
        "ktc_array_uv": np.sqrt(array_ktc) * 1e6,
        "comp_noise_uv": np.sqrt(np.interp(MID_SCALE, common, comp_squares)) * 1e6,
        "ramp_noise_uv": ramp_uv,
        "ramp_noise_quiet_uv": silent_uv * 1e6,
        "rhigh_noise_change_pct": change,
    }
    for name, value in figures.items():
        if not np.isfinite(value):
            raise BenchError(f"the model's {name} is not finite")

    decimate = max(1, len(sweep["vin"]) // TRANSFER_POINTS)
    record = {
        "corner": corner,
        "ramp": {"v": grid.tolist(), "i_ua": (current * 1e6).tolist(), "c_pf": (capacitance * 1e12).tolist()},
        "inl": {"v": inl_grid.tolist(), "model_mv": (model_curve * 1e3).tolist(),
                "transistor_mv": (tran_curve * 1e3).tolist()},
        "comparator": {"vcm": common.tolist(), "delay_ns": delay.tolist(), "offset_mv": offset.tolist(),
                       "noise_uv": (np.sqrt(comp_squares) * 1e6).tolist()},
        "hold": {"vin": held.tolist(), "pedestal_mv": pedestal.tolist(), "kick_mv": kick.tolist()},
        "transfer_inl": {"vin": transfer_vin.tolist(), "inl_lsb": transfer_inl.tolist()},
        "transfer": {"vin": sweep["vin"][::decimate].tolist(), "code": sweep["code"][::decimate].tolist()},
        "dnl": {"code": sweep["inner"].tolist(), "dnl_lsb": sweep["dnl"].tolist()},
        "noise": {"vin": noise_vin.tolist(), "lsb_rms": noise_lsb.tolist()},
        "figures": {**figures, "start_v": start, "level_down_ns": level_down, "gate_v": gate,
                    "rhigh_ohm": list(rhigh_values.values()),
                    "first_stage_gain": [comp_figures[f"gain_{label}"] for label, _ in COMMON_MODES]},
        "note": NOISE_NOTE,
    }
    (Path(folder) / "model.json").write_text(json.dumps(record, indent=1) + "\n")
    return figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    for path in (header, netlist, pdk / STDCELL):
        if not Path(path).is_file():
            raise BenchError(f"{path}: no such file")
    vdd, vddd = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    print(f"model: {NOISE_NOTE}")
    figures = evaluate(folder, header, netlist, pdk, vdd, vddd, temperature, os.environ.get("SIGNOFF_CORNER", ""))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.ModelError, MeasureError, KeyError, ValueError, OSError) as error:
        print(f"Error: model: {error}")
        sys.exit(1)
