"""Waveform measurements shared by the benches' post scripts and the model."""

from pathlib import Path

import numpy as np

SPAN_LOW = 0.3
SPAN_HIGH = 1.5
LSB = (SPAN_HIGH - SPAN_LOW) / 256
NO_CROSSING = 511


class MeasureError(Exception):
    """A waveform that can't give the figure asked of it."""


def read_columns(path, columns):
    """Numeric columns of an ngspice wrdata file (time first, wr_singlescale)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if len(values) != columns:
            raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {columns}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    table = np.array(rows).T
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    if np.any(np.diff(table[0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return table


def read_numbers(path, count):
    """The numbers of a one-line file that a deck echoed."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        values = [float(word) for word in path.read_text().split()]
    except ValueError:
        raise MeasureError(f"{path}: not a line of numbers") from None
    if len(values) != count:
        raise MeasureError(f"{path}: {len(values)} numbers, expected {count}")
    return values


def crossing(time, volts, level, rising=True, after=None):
    """First time the waveform passes level in the given direction, linearly interpolated."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    above = volts >= level if rising else volts <= level
    start = 1 if after is None else int(np.searchsorted(time, after)) + 1
    for index in range(start, len(time)):
        if above[index] and not above[index - 1]:
            share = (level - volts[index - 1]) / (volts[index] - volts[index - 1])
            return time[index - 1] + share * (time[index] - time[index - 1])
    direction = "rise through" if rising else "fall through"
    raise MeasureError(f"the waveform does not {direction} {level:g} V")


def window_start(time, volts, low):
    """Where a rising ramp passes low, or its first sample if it starts less than one LSB above low.

    The ramp current flows into vstart's source until charge starts, so a ramp
    can start a little above the bottom of the span and never cross it.
    """
    try:
        return crossing(time, volts, low)
    except MeasureError:
        if low <= volts[0] < low + LSB:
            return float(time[0])
        raise


def ramp_residual(time, volts, low=SPAN_LOW, high=SPAN_HIGH, points=4001):
    """Least-squares line through a rising ramp between two levels, and the ramp's residual from it.

    The ramp is resampled evenly in time first, because the simulator's own steps crowd
    round the clock edges and would weight those stretches more.
    """
    start = window_start(time, volts, low)
    stop = crossing(time, volts, high, after=start)
    grid = np.linspace(start, stop, points)
    ramp = np.interp(grid, time, volts)
    slope, offset = np.polyfit(grid - start, ramp, 1)
    if slope <= 0:
        raise MeasureError("the ramp does not rise over the window")
    residual = ramp - (offset + slope * (grid - start))
    return {"slope": slope, "offset": offset, "start": start, "stop": stop,
            "time": grid, "volts": ramp, "residual": residual}


def ramp_fit(time, volts, low=SPAN_LOW, high=SPAN_HIGH, points=4001):
    """Least-squares line through a rising ramp between two levels, and its worst deviation."""
    fit = ramp_residual(time, volts, low, high, points)
    return {"slope": fit["slope"], "offset": fit["offset"], "inl": float(np.max(np.abs(fit["residual"]))),
            "start": fit["start"], "stop": fit["stop"]}


def slope_change_pct(slope_low_supply, slope_high_supply):
    """Size of the slope change between the two ends of the supply range, in percent of the first."""
    if slope_low_supply <= 0 or slope_high_supply <= 0:
        raise MeasureError("a slope that is not positive")
    return abs(slope_high_supply - slope_low_supply) / slope_low_supply * 100


def read_results(time, valid, over, bits, threshold):
    """The nine-bit results {over, code} latched at each valid pulse.

    Each pulse is read at its middle, where every bit must sit clearly at a rail.
    """
    time, valid, over = (np.asarray(item, float) for item in (time, valid, over))
    bits = [np.asarray(bit, float) for bit in bits]
    if len(bits) != 8:
        raise MeasureError(f"{len(bits)} code bits, expected 8")
    results, after = [], None
    while True:
        try:
            rise = crossing(time, valid, threshold, True, after)
        except MeasureError:
            break
        try:
            fall = crossing(time, valid, threshold, False, rise)
        except MeasureError:
            raise MeasureError(f"the valid pulse at {rise:.4g} s never ends") from None
        middle = (rise + fall) / 2
        value = 0
        for weight, wave in enumerate([*bits, over]):
            level = float(np.interp(middle, time, wave))
            if abs(level - threshold) < threshold / 2:
                raise MeasureError(f"bit {weight} sits at {level:.3g} V at {middle:.4g} s")
            value |= (level > threshold) << weight
        results.append((middle, value))
        after = fall
    return results


def spread(values):
    """Largest less smallest of a set of codes."""
    values = list(values)
    if not values:
        raise MeasureError("no codes to compare")
    return max(values) - min(values)


def last_crossing(time, volts, level, before, rising=False):
    """Last time before a given time that the waveform passes level in the given direction."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    stop = int(np.searchsorted(time, before))
    found = None
    while True:
        try:
            moment = crossing(time[:stop], volts[:stop], level, rising, found)
        except MeasureError:
            break
        found = moment
    if found is None:
        direction = "rise through" if rising else "fall through"
        raise MeasureError(f"the waveform does not {direction} {level:g} V before {before:.4g} s")
    return found


def span_ends(time, bottom, top, threshold, charge_edge, last_edge):
    """Comparator falls of the span bench against the charge edge and the last decision edge.

    bottom is the fall of the 0.30 V copy less the charge edge, negative where it is already
    low when charge starts, and taken from the record's start where it was never high. top is
    the lead of the 1.50 V copy's fall before the last edge, negative where it falls after it
    or not at all.
    """
    time = np.asarray(time, float)
    if not time[0] < charge_edge < last_edge:
        raise MeasureError("the charge edge and last edge are not inside the record in order")
    if time[-1] <= last_edge:
        raise MeasureError(f"the record ends at {time[-1]:.4g} s, before the last edge")

    if np.interp(charge_edge, time, bottom) > threshold:
        bottom_fall = crossing(time, bottom, threshold, rising=False, after=charge_edge)
    else:
        try:
            bottom_fall = last_crossing(time, bottom, threshold, charge_edge)
        except MeasureError:
            bottom_fall = time[0]

    if np.interp(charge_edge, time, top) <= threshold:
        raise MeasureError("the 1.50 V comparator is already low when charge starts")
    try:
        top_fall = crossing(time, top, threshold, rising=False, after=charge_edge)
    except MeasureError:
        top_fall = time[-1]
    return {"bottom_ns": (bottom_fall - charge_edge) * 1e9, "top_ns": (last_edge - top_fall) * 1e9}


def falls_after(time, waves, threshold, charge_edge):
    """Fall of each comparator after the charge edge, in seconds from that edge.

    A comparator that is already low at the charge edge reads 0, as in the control, so its
    fall is taken as the charge edge itself. One that never falls was not crossed and gives
    no point of the transfer.
    """
    time = np.asarray(time, float)
    if not time[0] < charge_edge < time[-1]:
        raise MeasureError("the charge edge is not inside the record")
    falls = []
    for index, wave in enumerate(waves):
        if np.interp(charge_edge, time, wave) <= threshold:
            falls.append(0.0)
            continue
        try:
            falls.append(crossing(time, wave, threshold, rising=False, after=charge_edge) - charge_edge)
        except MeasureError:
            raise MeasureError(f"comparator {index} never falls after the charge edge") from None
    return np.array(falls)


def end_point_inl(vin, fall):
    """Distance of each fall from the line through the first and last points, in LSB of the input.

    This is the user's two-point fit at the ends of the span, so the inputs must run from
    SPAN_LOW to SPAN_HIGH.
    """
    vin, fall = np.asarray(vin, float), np.asarray(fall, float)
    if vin.size < 3 or vin.size != fall.size:
        raise MeasureError(f"{vin.size} inputs and {fall.size} falls")
    if np.any(np.diff(vin) <= 0):
        raise MeasureError("the inputs do not rise")
    if abs(vin[0] - SPAN_LOW) > 1e-9 or abs(vin[-1] - SPAN_HIGH) > 1e-9:
        raise MeasureError("the inputs do not start and end at the ends of the span")
    gain = (fall[-1] - fall[0]) / (vin[-1] - vin[0])
    if not gain > 0:
        raise MeasureError("the 1.50 V fall is not later than the 0.30 V fall")
    return (fall - fall[0] - gain * (vin - vin[0])) / gain / LSB
