"""Equations of the converter model, fed from block simulations (python -m cerslope.model full MODEL_JSON)."""

import json
import sys
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp
from scipy.interpolate import PchipInterpolator

from .measure import LSB, NO_CROSSING, SPAN_HIGH, SPAN_LOW, MeasureError, end_point_inl, ramp_residual

CLOCK_PERIOD = 50e-9
CHARGE_CLOCKS = 281
LAST_EDGE = 281
BOLTZMANN = 1.380649e-23
SWEEP_LOW = 0.29
SWEEP_HIGH = 1.51

ROOT = Path(__file__).resolve().parent.parent
FULL_FOLDER = ROOT / "build/model"
FULL_STEPS_PER_LSB = 256
FULL_DRAWS = 64
FULL_SEED = 1


class ModelError(Exception):
    """Model inputs that can't give the figure asked of them."""


def finite(name, *arrays):
    for array in arrays:
        if not np.all(np.isfinite(np.asarray(array, float))):
            raise ModelError(f"{name} holds a value that is not finite")


# ramp

def integrate_ramp(volts, current, capacitance, start, clocks=CHARGE_CLOCKS, period=CLOCK_PERIOD, step=1e-9):
    """Ramp v(t) from dV/dt = I(V) / C(V), starting at the charge edge (t = 0)."""
    volts, current, capacitance = (np.asarray(item, float) for item in (volts, current, capacitance))
    finite("the ramp curves", volts, current, capacitance)
    if np.any(current <= 0) or np.any(capacitance <= 0):
        raise ModelError("the ramp current or capacitance is not positive")
    if not volts[0] <= start < volts[-1]:
        raise ModelError(f"the ramp start {start:.4g} V lies outside the curves")
    slope = PchipInterpolator(volts, current / capacitance)

    # A fast ramp can pass the top of the curves before the last clock. It stops there, and
    # crossing_time carries it on at its last slope. The clip only covers the solver's trial
    # points inside the step that finds the top.
    def rate(_, v):
        return slope(np.clip(v, volts[0], volts[-1]))

    def top(_, v):
        return v[0] - (volts[-1] - 1e-6)

    top.terminal = True
    stop = clocks * period
    time = np.linspace(0, stop, int(round(stop / step)) + 1)
    solution = solve_ivp(rate, (0, stop), [start], t_eval=time, method="RK45", rtol=1e-10, atol=1e-12,
                         events=top)
    if not solution.success:
        raise ModelError(f"the ramp integration failed: {solution.message}")
    if solution.y[0][-1] < SPAN_HIGH:
        raise ModelError(f"the ramp ends at {solution.y[0][-1]:.4g} V, below the span")
    return solution.t, solution.y[0]


def ramp_inl(time, volts):
    """INL of a ramp against its own least-squares line over the span, and its residual against voltage."""
    fit = ramp_residual(time, volts)
    if np.any(np.diff(fit["volts"]) <= 0):
        raise ModelError("the ramp does not rise all the way through the span")
    return {"inl": float(np.max(np.abs(fit["residual"]))), "volts": fit["volts"], "residual": fit["residual"],
            "slope": fit["slope"]}


def inl_agreement(model, transistor, step=1e-3):
    """Largest difference of two INL residuals on a common voltage grid over the span."""
    grid = np.arange(SPAN_LOW, SPAN_HIGH + step / 2, step)
    first = np.interp(grid, model["volts"], model["residual"])
    second = np.interp(grid, transistor["volts"], transistor["residual"])
    return grid, first, second, float(np.max(np.abs(first - second)))


def crossing_time(time, volts, level):
    """When the ramp reaches each level, extended on its first and last slopes outside the record."""
    level = np.asarray(level, float)
    result = np.interp(level, volts, time)
    first = (volts[1] - volts[0]) / (time[1] - time[0])
    last = (volts[-1] - volts[-2]) / (time[-1] - time[-2])
    result = np.where(level < volts[0], time[0] + (level - volts[0]) / first, result)
    return np.where(level > volts[-1], time[-1] + (level - volts[-1]) / last, result)


# comparator and code

class Comparator:
    """Offset and delay against common mode, and the hold's shift at the decision against input.

    The shift is the pedestal plus the comparator's kick, on its own grid of inputs. Every curve
    is linear between points and flat beyond.
    """

    def __init__(self, common_mode, offset, delay, hold_input, hold_shift, extra_delay=0.0):
        self.common_mode = np.asarray(common_mode, float)
        self.offset = np.asarray(offset, float)
        self.delay = np.asarray(delay, float)
        self.hold_input = np.asarray(hold_input, float)
        self.hold_shift = np.asarray(hold_shift, float)
        self.extra_delay = float(extra_delay)
        finite("the comparator curves", self.common_mode, self.offset, self.delay, self.hold_input,
               self.hold_shift)
        if np.any(np.diff(self.common_mode) <= 0):
            raise ModelError("the comparator common modes do not rise")
        if self.hold_input.size != self.hold_shift.size or np.any(np.diff(self.hold_input) <= 0):
            raise ModelError("the held inputs do not rise or do not match their shifts")

    def held(self, vin):
        return vin + np.interp(vin, self.hold_input, self.hold_shift)

    def trip(self, vin):
        hold = self.held(vin)
        return hold + np.interp(hold, self.common_mode, self.offset)

    def fall_delay(self, vin):
        return np.interp(self.held(vin), self.common_mode, self.delay) + self.extra_delay


def fall_time(time, volts, comparator, vin):
    return crossing_time(time, volts, comparator.trip(vin)) + comparator.fall_delay(vin)


def end_point(vin, fall):
    """INL of the falls after the user's end-point fit, in LSB, as the transfer bench reads its own."""
    finite("the falls", vin, fall)
    try:
        return end_point_inl(vin, fall)
    except MeasureError as error:
        raise ModelError(str(error)) from None


def worst(values):
    """Largest magnitude of a set of errors."""
    values = np.asarray(values, float)
    finite("the errors", values)
    if values.size == 0:
        raise ModelError("no errors to judge")
    return float(np.max(np.abs(values)))


def code_of_fall(fall, period=CLOCK_PERIOD, last_edge=LAST_EDGE):
    """A fall in (edge k-1, edge k] of the charge phase reads k, at or before edge 0 reads 0."""
    edge = np.ceil(np.asarray(fall, float) / period - 1e-9)
    code = np.clip(edge, 0, None).astype(int)
    return np.where(edge > last_edge, NO_CROSSING, code)


def convert(time, volts, comparator, vin):
    return code_of_fall(fall_time(time, volts, comparator, np.asarray(vin, float)))


def span_top(codes, last):
    """Code of the span's top, or where the ramp never reaches it, the highest code read."""
    if last != NO_CROSSING:
        return last
    crossed = np.asarray(codes)[np.asarray(codes) != NO_CROSSING]
    if crossed.size == 0:
        raise ModelError("no input is crossed")
    return int(crossed.max())


def code_widths(vin, codes, step):
    """Input width of every code between the codes of the span ends, in LSB, and the DNL over them."""
    first = int(codes[np.searchsorted(vin, SPAN_LOW - step / 2)])
    last = span_top(codes, int(codes[np.searchsorted(vin, SPAN_HIGH - step / 2)]))
    if last - first < 3:
        raise ModelError(f"the span reads codes {first} to {last}")
    inner = np.arange(first + 1, last)
    hits = np.array([np.count_nonzero(codes == code) for code in inner])
    if np.any(hits == 0):
        raise ModelError(f"codes missing between {first} and {last}")
    widths = hits * step / LSB
    dnl = widths / widths.mean() - 1
    return inner, widths, dnl


def code_sweep(time, volts, comparator, step=LSB / 64):
    vin = np.arange(SWEEP_LOW, SWEEP_HIGH + step / 2, step)
    codes = convert(time, volts, comparator, vin)
    if np.any(np.diff(codes[codes != NO_CROSSING]) < 0):
        raise ModelError("the code falls as the input rises")
    inner, widths, dnl = code_widths(vin, codes, step)
    return {"vin": vin, "code": codes, "inner": inner, "width": widths, "dnl": dnl,
            "dnl_lsb": float(np.max(np.abs(dnl)))}


# noise

def ktc(capacitance, temperature_c):
    return BOLTZMANN * (temperature_c + 273.15) / capacitance


def integrate_psd(frequency, density):
    """Integral of a one-sided power density over the simulated band."""
    return float(np.trapezoid(density, frequency))


def charge_noise(frequency, current_density, duration, dense=4000, cycles=50):
    """Variance of the charge that a noise current S_i(f) delivers over a window of the given length.

    The window weights S_i by (sin(pi f T) / (pi f))^2. Below 50 / T that weight is integrated on a
    linear grid fine enough for its lobes, and above it by its average 1 / (2 pi^2 f^2), because a
    decade-spaced grid would sample the lobes at random.
    """
    if duration <= 0:
        return 0.0
    frequency, current_density = np.asarray(frequency, float), np.asarray(current_density, float)
    finite("the current noise", frequency, current_density)
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0 or np.any(current_density < 0):
        raise ModelError("the current noise is not a density on a rising frequency grid")
    split = min(cycles / duration, frequency[-1])

    def density(f):
        return np.exp(np.interp(np.log(f), np.log(frequency), np.log(np.maximum(current_density, 1e-300))))

    low = np.unique(np.concatenate([np.geomspace(frequency[0], split, 400),
                                    np.linspace(frequency[0], split, dense)]))
    weight = (np.sin(np.pi * low * duration) / (np.pi * low)) ** 2
    total = np.trapezoid(density(low) * weight, low)
    high = np.geomspace(split, frequency[-1], 400)
    total += np.trapezoid(density(high) / (2 * np.pi ** 2 * high ** 2), high)
    return float(total)


def ramp_noise(frequency, current_density, duration, capacitance):
    """Mean square of the ramp voltage after it has charged for the given time."""
    return charge_noise(frequency, current_density, duration) / capacitance ** 2


def total_noise(vin, fall, hold_ktc, array_ktc, comparator_cm, comparator_square, ramp_frequency,
                ramp_density, capacitance_at):
    """Input-referred noise in LSB rms at each input, from its own trip time and voltage."""
    parts = []
    for level, moment in zip(np.atleast_1d(vin), np.atleast_1d(fall)):
        ramp = ramp_noise(ramp_frequency, ramp_density, max(moment, 0.0), capacitance_at(level))
        comp = np.interp(level, comparator_cm, comparator_square)
        parts.append(hold_ktc + array_ktc + comp + ramp)
    return np.sqrt(np.array(parts)) / LSB


# full code sweep with noise

def transfer_from(record):
    """Ramp and comparator of a model.json record."""
    ramp, comp, figures = record["ramp"], record["comparator"], record["figures"]
    time, volts = integrate_ramp(ramp["v"], np.array(ramp["i_ua"]) * 1e-6, np.array(ramp["c_pf"]) * 1e-12,
                                 figures["start_v"])
    hold = record["hold"]
    shift = (np.array(hold["pedestal_mv"]) + np.array(hold["kick_mv"])) * 1e-3
    comparator = Comparator(comp["vcm"], np.array(comp["offset_mv"]) * 1e-3, np.array(comp["delay_ns"]) * 1e-9,
                            hold["vin"], shift, figures["level_down_ns"] * 1e-9)
    return time, volts, comparator


def full_sweep(time, volts, comparator, noise_vin, noise_lsb, steps=FULL_STEPS_PER_LSB, draws=FULL_DRAWS,
               seed=FULL_SEED):
    """Code histogram of a fine input sweep with Gaussian input noise, and its DNL and end-point INL."""
    step = LSB / steps
    vin = np.arange(SWEEP_LOW, SWEEP_HIGH + step / 2, step)
    sigma = np.interp(vin, noise_vin, noise_lsb) * LSB
    generator = np.random.default_rng(seed)
    hits = np.zeros(NO_CROSSING + 1, int)
    for _ in range(draws):
        codes = convert(time, volts, comparator, vin + generator.normal(0.0, 1.0, vin.size) * sigma)
        hits += np.bincount(codes, minlength=NO_CROSSING + 1)

    first = int(convert(time, volts, comparator, [SPAN_LOW])[0])
    last = span_top(np.flatnonzero(hits), int(convert(time, volts, comparator, [SPAN_HIGH])[0]))
    if last - first < 3:
        raise ModelError(f"the span reads codes {first} to {last}")
    inner = np.arange(first + 1, last)
    width = hits[inner] / (steps * draws)
    dnl = width / width.mean() - 1
    edges = np.concatenate([[0.0], np.cumsum(width)])[:-1]
    inl = edges / width.mean() - np.arange(inner.size)
    return {"code": inner, "hits": hits[inner], "width": width, "dnl": dnl, "inl": inl,
            "missing": int(np.count_nonzero(hits[inner] == 0))}


def full(path):
    record = json.loads(Path(path).read_text())
    time, volts, comparator = transfer_from(record)
    noise = record["noise"]
    result = full_sweep(time, volts, comparator, noise["vin"], noise["lsb_rms"])

    FULL_FOLDER.mkdir(parents=True, exist_ok=True)
    lines = ["code,hits,width_lsb,dnl_lsb,inl_lsb"]
    for row in zip(result["code"], result["hits"], result["width"], result["dnl"], result["inl"]):
        lines.append(f"{row[0]},{row[1]},{row[2]:.6f},{row[3]:.6f},{row[4]:.6f}")
    (FULL_FOLDER / "inl_full.csv").write_text("\n".join(lines) + "\n")

    summary = [
        f"corner = {record['corner']}",
        f"codes = {result['code'][0]} to {result['code'][-1]}",
        f"steps_per_lsb = {FULL_STEPS_PER_LSB}",
        f"draws_per_step = {FULL_DRAWS}",
        f"seed = {FULL_SEED}",
        f"noise_lsb_rms = {float(np.max(noise['lsb_rms'])):.4g}",
        f"missing_codes = {result['missing']}",
        f"dnl_lsb = {float(np.max(np.abs(result['dnl']))):.4g}",
        f"inl_lsb = {float(np.max(np.abs(result['inl']))):.4g}",
    ]
    text = "\n".join(summary) + "\n"
    (FULL_FOLDER / "inl_full.txt").write_text(text)
    print(text, end="")


def main(arguments):
    if len(arguments) != 2 or arguments[0] != "full":
        print("Error: usage: python -m cerslope.model full MODEL_JSON")
        return 2
    try:
        full(arguments[1])
    except (ModelError, MeasureError, OSError, KeyError, ValueError) as error:
        print(f"Error: model full: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
