"""Figures of a bench run from the waveforms it left in $SIGNOFF_DIR (python -m cerslope.post BENCH)."""

import os
import sys
from pathlib import Path

from .measure import (LSB, MeasureError, NO_CROSSING, end_point_inl, falls_after, ramp_fit, read_columns,
                      read_numbers, read_results, slope_change_pct, span_ends, spread)

CLOCK_PERIOD = 50e-9
IREF = 0.9375e-6
READOUT_THRESHOLD = 0.5

# input of each frame of the convert bench, in order
CONVERT_INPUTS = [("150", 1.50), ("030", 0.30), ("045", 0.45), ("090", 0.90), ("135", 1.35)]
RIPPLE_FRAMES = 4

# every input of the transfer bench's groups, each run holding the two ends and four of them
TRANSFER_INPUTS = [0.30, 0.31, 0.32, 0.33, 0.34, 0.35, 0.45, 0.60, 0.75, 0.90, 1.05, 1.20, 1.35, 1.50]
TRANSFER_COPIES = 6


def transfer_label(vin):
    """Name part of a transfer input's figures, 030 for 0.30 V."""
    return f"{round(vin * 100):03d}"


def ramp_figures(folder, name):
    time, volts = read_columns(folder / name, 2)
    fit = ramp_fit(time, volts)
    return fit, {
        "inl_mv": fit["inl"] * 1e3,
        "slope_v_per_us": fit["slope"] * 1e-6,
        "ramp_gain": LSB / (fit["slope"] * CLOCK_PERIOD),
        "c_ramp_pf": IREF / fit["slope"] * 1e12,
    }


def ramp_inl(folder):
    return ramp_figures(folder, "ramp.txt")[1]


def ramp_supply(folder):
    low, _ = ramp_figures(folder, "ramp30.txt")
    high, _ = ramp_figures(folder, "ramp36.txt")
    return {"slope_30_v_per_us": low["slope"] * 1e-6, "slope_36_v_per_us": high["slope"] * 1e-6,
            "slope_change_pct": slope_change_pct(low["slope"], high["slope"])}


def settled_operating_point(folder):
    """Refuse a run whose operating point fell back to a transient one, which can leave a wrong state."""
    log = folder / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log}: no such file")
    if "transient op started" in log.read_text().lower():
        raise MeasureError("the operating point failed and fell back to a transient one")


def results(folder, expected):
    settled_operating_point(folder)
    table = read_columns(folder / "results.txt", 11)
    found = read_results(table[0], table[1], table[2], table[3:], READOUT_THRESHOLD)
    if len(found) != expected:
        raise MeasureError(f"{len(found)} conversions finished, expected {expected}")
    return [value for _, value in found]


def convert(folder):
    figures = {}
    for (label, _), value in zip(CONVERT_INPUTS, results(folder, len(CONVERT_INPUTS))):
        figures[f"code_{label}"] = value
    figures["over_150"] = int(figures["code_150"] >= 256)
    figures["crossed_150"] = int(figures["code_150"] != NO_CROSSING)
    return figures


def ripple(folder):
    codes = results(folder, RIPPLE_FRAMES)
    figures = {f"code_{index}": value for index, value in enumerate(codes)}
    figures["code_move_lsb"] = spread(codes)
    return figures


def span(folder):
    settled_operating_point(folder)
    edges = read_numbers(folder / "span_edges.txt", 2)
    table = read_columns(folder / "span.txt", 4)
    threshold = float(table[1].mean()) / 2
    return span_ends(table[0], table[2], table[3], threshold, *edges)


def transfer(folder):
    settled_operating_point(folder)
    (edge,) = read_numbers(folder / "transfer_edge.txt", 1)
    inputs = read_numbers(folder / "transfer_inputs.txt", TRANSFER_COPIES)
    table = read_columns(folder / "transfer.txt", 2 + TRANSFER_COPIES)
    threshold = float(table[1].mean()) / 2
    falls = falls_after(table[0], table[2:], threshold, edge)
    inl = end_point_inl(inputs, falls)
    figures = {}
    for vin, fall, error in zip(inputs, falls, inl):
        label = transfer_label(vin)
        figures[f"fall_{label}_ns"] = fall * 1e9
        figures[f"inl_{label}_lsb"] = error
    figures["inl_lsb"] = float(abs(inl).max())
    return figures


BENCHES = {"ramp_inl": ramp_inl, "ramp_supply": ramp_supply, "convert": convert, "ripple": ripple,
           "span": span, "transfer": transfer}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"Error: usage: python -m cerslope.post {{{','.join(BENCHES)}}}")
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[arguments[0]](folder)
    except MeasureError as error:
        print(f"Error: {arguments[0]}: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
