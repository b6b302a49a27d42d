"""Datasheet of cerslope from the runs that make datasheet has just made."""

import argparse
import csv
import json
import math
import sys
from pathlib import Path

import matplotlib

from .measure import SPAN_HIGH, SPAN_LOW
from .post import TRANSFER_INPUTS, transfer_label
from .sweep import figures_of

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("typical", "slow", "fast")
COLOURS = {"typical": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
CORNER_TEXT = {
    "typical": "typical (tt, 3.3 V, 27 C)",
    "slow": "slow (ss, 3.0 V, -40 C, wcs passives)",
    "fast": "fast (ff, 3.6 V, 125 C, bcs passives)",
}
CONVERT_CODES = ("code_030", "code_045", "code_090", "code_135", "code_150")
CONVERT_INPUTS = {"code_030": 0.30, "code_045": 0.45, "code_090": 0.90, "code_135": 1.35, "code_150": 1.50}
PINS = [
    ["vin", "3.3 V", "input, 0.3 to 1.5 V, from up to 1 kOhm"],
    ["iref", "3.3 V", "reference current, 0.9375 uA drawn from the pin to ground; the pin is held near 0.7 V"],
    ["vstart", "3.3 V", "ramp start level, 0.3 V from up to 1 kOhm"],
    ["vdda, vss", "3.3 V", "analog supply, 3.0 to 3.6 V, and ground"],
    ["vddd", "1.2 V", "control supply, 1.08 to 1.32 V"],
    ["clk", "1.2 V", "conversion clock, 20 MHz"],
    ["rst_n", "1.2 V", "asynchronous reset, active low"],
    ["code[7:0], over", "1.2 V", "nine-bit result, 0 to 281, or 511 with no crossing"],
    ["valid", "1.2 V", "one-cycle pulse when the result updates"],
]
IREF_PIN_FIGURES = ("pin_30_v", "pin_33_v", "pin_36_v", "ripple_1p_pct", "shift_1p_pct", "sink_slope_change_pct")
SINK_ROWS = [
    ("ramp current ripple, 1 pF on the pin (%)", "ripple_1p_pct", 3),
    ("mean current shift, 1 pF on the pin (%)", "shift_1p_pct", 4),
    ("slope change from 3.0 to 3.6 V with a plain 2/4 NMOS mirror sink (%)", "sink_slope_change_pct", 3),
]
# 3 sigma top lead and the iref error that it leaves room for, (lead - 10 ns) / 140.4 ns a percent, rounded
# down (9.80, 0.90 and 18.65 %); typical and fast from the clean-clone CI run at revision 3c6becb, and the
# runs behind slow are named in the text under the table
IREF_ROWS = [
    ["typical", "1386", "16 samples of CI's span row", "9"],
    ["slow", "136", "lead without mismatch less 3 sigmas of 61 samples", "0.8"],
    ["fast", "2629", "16 samples of CI's span row", "18"],
]
STARTUP_FIGURES = ("startup_error_pct", "first_frame_error_pct", "first_valid_frame", "pin_ramped_v")
TRANSFER_LABELS = [transfer_label(vin) for vin in TRANSFER_INPUTS]
TRANSFER_FIGURES = tuple(f"inl_{label}_lsb" for label in TRANSFER_LABELS) + ("inl_lsb",)
KICK_FIGURES = ("kick_030_mv", "kick_090_mv", "kick_150_mv")
MODEL_FIGURES = ("transistor_inl_mv", "inl_mv", "inl_agreement_lsb", "dnl_lsb", "noise_lsb_rms", "c_ramp_pf",
                 "transfer_inl_lsb", *KICK_FIGURES)
DPI = 110


class DatasheetError(Exception):
    pass


def run_folder(root, bench, corner):
    folder = root / f"{bench}_{corner}" / "spec" / bench / corner
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no run folder; run make datasheet")
    return folder


def load_model(root, corner):
    path = run_folder(root, "model", corner) / "model.json"
    if not path.is_file():
        raise DatasheetError(f"{path}: the model bench wrote no model.json")
    data = json.loads(path.read_text())
    for key in ("ramp", "inl", "comparator", "transfer", "transfer_inl", "dnl", "noise", "figures"):
        if key not in data:
            raise DatasheetError(f"{path}: no '{key}' section")
    missing = [name for name in MODEL_FIGURES if not finite(data["figures"].get(name))]
    if missing:
        raise DatasheetError(f"{path}: no finite figure {', '.join(missing)}")
    data["transfer_inl"] = model_transfer_inl(path, data["transfer_inl"])
    return data


def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def model_transfer_inl(path, points):
    """The model's INL after the end-point fit, which must sit at the transfer bench's inputs."""
    try:
        vin = [float(value) for value in points["vin"]]
        inl = [float(value) for value in points["inl_lsb"]]
    except (KeyError, TypeError, ValueError) as error:
        raise DatasheetError(f"{path}: unreadable transfer_inl ({error})") from error
    if len(vin) != len(TRANSFER_INPUTS) or any(abs(a - b) > 1e-6 for a, b in zip(vin, TRANSFER_INPUTS)):
        raise DatasheetError(f"{path}: transfer_inl is not at the inputs of the transfer bench")
    if len(inl) != len(vin) or not all(map(math.isfinite, inl)):
        raise DatasheetError(f"{path}: transfer_inl needs a finite inl_lsb for each input")
    return {"vin": vin, "inl_lsb": inl}


def load_figures(root, bench, corner, names):
    figures = figures_of(run_folder(root, bench, corner), names)
    missing = [name for name in names if name not in figures]
    if missing:
        raise DatasheetError(f"{bench} at {corner} printed no {', '.join(missing)}")
    unusable = [name for name in names if not math.isfinite(figures[name])]
    if unusable:
        raise DatasheetError(f"{bench} at {corner} printed {', '.join(unusable)} out of range")
    return figures


def load_convert(root, corner):
    return load_figures(root, "convert", corner, CONVERT_CODES)


def load_startup(root, corner):
    return load_figures(root, "startup", corner, STARTUP_FIGURES)


def transfer_folders(root, corner):
    """The transfer runs at a corner, one folder or one for each group of inputs (typical_group_1)."""
    parent = root / f"transfer_{corner}" / "spec" / "transfer"
    folders = sorted(path for path in parent.glob(f"{corner}*")
                     if path.is_dir() and (path.name == corner or path.name.startswith(f"{corner}_")))
    if not folders:
        raise DatasheetError(f"{parent / corner}: no run folder; run make datasheet")
    return folders


def load_transfer(root, corner):
    points, largest = {}, 0.0
    for folder in transfer_folders(root, corner):
        figures = figures_of(folder, TRANSFER_FIGURES)
        own = {name: value for name, value in figures.items() if name != "inl_lsb"}
        if "inl_lsb" not in figures or not own:
            raise DatasheetError(f"transfer at {folder.name} printed no inl_lsb or no point")
        unusable = [name for name, value in figures.items() if not math.isfinite(value)]
        if unusable:
            raise DatasheetError(f"transfer at {folder.name} printed {', '.join(unusable)} out of range")
        reach = max(abs(value) for value in own.values())
        # post prints six digits
        if abs(reach - figures["inl_lsb"]) > 1e-5 * (1 + reach):
            raise DatasheetError(f"transfer at {folder.name}: inl_lsb = {figures['inl_lsb']:g}, "
                                 f"but its points reach {reach:g}")
        # The ends of the fit are in every group, at nought.
        for name, value in own.items():
            if abs(value) >= abs(points.get(name, 0.0)):
                points[name] = value
        largest = max(largest, figures["inl_lsb"])
    missing = [name for name in TRANSFER_FIGURES if name != "inl_lsb" and name not in points]
    if missing:
        raise DatasheetError(f"transfer at {corner} printed no {', '.join(missing)}")
    return {"vin": list(TRANSFER_INPUTS), "inl_lsb": [points[f"inl_{label}_lsb"] for label in TRANSFER_LABELS],
            "largest": largest}


def load_iref_pin(root, corner):
    return load_figures(root, "iref_pin", corner, IREF_PIN_FIGURES)


def load_full(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: no full code sweep; run make inl-full")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise DatasheetError(f"{path}: empty")
    try:
        return {key: [float(row[key]) for row in rows] for key in ("code", "hits", "dnl_lsb", "inl_lsb")}
    except (KeyError, ValueError) as error:
        raise DatasheetError(f"{path}: unreadable column ({error})") from error


# plots
def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def plot_inl(models, path):
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for corner, data in models.items():
        inl = data["inl"]
        axes.plot(inl["v"], inl["transistor_mv"], color=COLOURS[corner], label=f"{corner}, extracted core")
        axes.plot(inl["v"], inl["model_mv"], color=COLOURS[corner], linestyle="--", label=f"{corner}, model")
    axes.axhline(2.3, color="grey", linewidth=0.8)
    axes.axhline(-2.3, color="grey", linewidth=0.8)
    axes.set_xlabel("vramp (V)")
    axes.set_ylabel("INL against least-squares line (mV)")
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    save(figure, path)


def plot_transfer(models, converts, path):
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for corner, data in models.items():
        transfer = data["transfer"]
        axes.step(transfer["vin"], transfer["code"], where="post", color=COLOURS[corner],
                  linewidth=0.9, label=f"{corner}, model")
        codes = converts[corner]
        axes.plot([CONVERT_INPUTS[name] for name in CONVERT_CODES], [codes[name] for name in CONVERT_CODES],
                  "o", color=COLOURS[corner], markersize=4, label=f"{corner}, transistors with logic")
    axes.set_xlabel("input (V)")
    axes.set_ylabel("code {over, code}")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    save(figure, path)


def full_inputs(codes):
    """Inputs of the full sweep's codes on the line from the code below its first at 0.3 V to the
    code above its last at 1.5 V, so that its INL can share an axis with the transfer bench."""
    low, high = codes[0] - 1, codes[-1] + 1
    return [SPAN_LOW + (code - low) / (high - low) * (SPAN_HIGH - SPAN_LOW) for code in codes]


def plot_transfer_inl(transfers, models, full, path):
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    # A fall later than the line moves a code edge to a lower input, so the sweep's sign is turned.
    axes.plot(full_inputs(full["code"]), [-value for value in full["inl_lsb"]], color="grey", linewidth=0.8,
              label="typical, model, full code sweep")
    for corner in CORNERS:
        transfer = transfers[corner]
        axes.plot(transfer["vin"], transfer["inl_lsb"], "o-", color=COLOURS[corner], markersize=3,
                  linewidth=0.9, label=f"{corner}, transistors")
        points = models[corner]["transfer_inl"]
        axes.plot(points["vin"], points["inl_lsb"], "x", color=COLOURS[corner], markersize=5,
                  label=f"{corner}, model")
    axes.set_xlabel("input (V)")
    axes.set_ylabel("INL after end-point fit (LSB)")
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    save(figure, path)


def plot_comparator(models, path):
    figure, (delay_axes, offset_axes) = plt.subplots(1, 2, figsize=(6.4, 3.0))
    for corner, data in models.items():
        comparator = data["comparator"]
        delay_axes.plot(comparator["vcm"], comparator["delay_ns"], "o-", color=COLOURS[corner], label=corner)
        offset_axes.plot(comparator["vcm"], comparator["offset_mv"], "o-", color=COLOURS[corner], label=corner)
    delay_axes.set_xlabel("common mode (V)")
    delay_axes.set_ylabel("delay past trip (ns)")
    offset_axes.set_xlabel("common mode (V)")
    offset_axes.set_ylabel("trip above input (mV)")
    for axes in (delay_axes, offset_axes):
        axes.grid(alpha=0.3)
        axes.legend(fontsize=7)
    save(figure, path)


def plot_histogram(full, path):
    figure, (hits_axes, dnl_axes) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    hits_axes.bar(full["code"], full["hits"], width=1.0, color="tab:blue")
    hits_axes.set_ylabel("hits")
    dnl_axes.plot(full["code"], full["dnl_lsb"], color="tab:blue", linewidth=0.8, label="DNL")
    dnl_axes.plot(full["code"], full["inl_lsb"], color="tab:red", linewidth=0.8, label="INL, end-point line")
    dnl_axes.set_xlabel("code")
    dnl_axes.set_ylabel("LSB")
    dnl_axes.legend(fontsize=7)
    for axes in (hits_axes, dnl_axes):
        axes.grid(alpha=0.3)
    save(figure, path)


# document
def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    return "\n".join(lines)


def figure_of(data, name, digits=2):
    value = data["figures"].get(name)
    if value is None:
        raise DatasheetError(f"model at {data.get('corner', '?')} has no figure {name}")
    return f"{value:.{digits}f}"


def load_made(root):
    """Date and revision of the datasheet runs, as make datasheet wrote them."""
    path = root / "made"
    words = path.read_text().split() if path.is_file() else []
    if len(words) != 2:
        raise DatasheetError(f"{path}: no date and revision of the runs; run make datasheet")
    return words[0], words[1]


def full_summary(path):
    text = path.read_text().strip() if path.is_file() else ""
    if not text:
        raise DatasheetError(f"{path}: no summary of the full code sweep")
    return text


def write_document(out, made, models, converts, startups, transfers, pins, full_text, plots):
    today, run_revision = made
    model_rows = []
    for corner in CORNERS:
        data = models[corner]
        model_rows.append([
            corner,
            figure_of(data, "transistor_inl_mv"),
            figure_of(data, "inl_mv"),
            figure_of(data, "inl_agreement_lsb", 3),
            figure_of(data, "dnl_lsb", 3),
            figure_of(data, "noise_lsb_rms", 3),
            figure_of(data, "c_ramp_pf", 3),
        ])
    code_rows = []
    for corner in CORNERS:
        model_codes = models[corner]["figures"]
        code_rows.append([corner] + [f"{converts[corner][name]:.0f} ({model_codes.get(name, float('nan')):.0f})"
                                     for name in CONVERT_CODES])
    startup_rows = [[corner, f"{startups[corner]['pin_ramped_v']:.3f}",
                     f"{startups[corner]['first_frame_error_pct']:.3f}",
                     f"{startups[corner]['startup_error_pct']:.3f}",
                     f"{startups[corner]['first_valid_frame']:.0f}"] for corner in CORNERS]
    pin_rows = [[corner] + [f"{pins[corner][name]:.3f}" for name in ("pin_30_v", "pin_33_v", "pin_36_v")]
                for corner in CORNERS]
    sink_rows = [[text] + [f"{pins[corner][name]:.{digits}f}" for corner in CORNERS]
                 for text, name, digits in SINK_ROWS]
    inl_rows = [[corner, f"{transfers[corner]['largest']:.3f}", figure_of(models[corner], "transfer_inl_lsb", 3)]
                for corner in CORNERS]
    kick_rows = [[corner] + [figure_of(models[corner], name) for name in KICK_FIGURES] for corner in CORNERS]
    delay_rows = []
    for corner in CORNERS:
        comparator = models[corner]["comparator"]
        delay_rows.append([corner, f"{max(comparator['delay_ns']):.1f}",
                           f"{min(comparator['offset_mv']):.2f} to {max(comparator['offset_mv']):.2f}"])

    text = f"""\
cerslope datasheet
==================

.. Generated by cerslope/datasheet.py (make datasheet). Do not edit by hand.

cerslope is an 8-bit single-slope ADC for IHP SG13G2. It converts at
69.4 kS/s from a 20 MHz clock, 288 cycles a conversion, over a 0.3 to 1.5 V
input span (1 LSB is 4.6875 mV). A 2 pF track-and-hold samples the input,
a 9.8 pF ramp array is reset to the 0.3 V start level and charged by
0.9375 uA from a wide-swing cascode PMOS mirror, and an open-loop
comparator stops the count when the ramp crosses the held input. The
analog blocks are sg13_hv MOS on 3.0 to 3.6 V, and the control is
sg13g2_stdcell logic on 1.08 to 1.32 V, for -40 to 125 C.

The figures on this page come from the runs that ``make datasheet`` made
on {today} at revision {run_revision}: the command bench ``model`` at
each corner (which runs the block decks of the model and the transistor
ramp bench ramp_inl), the benches ``convert``, ``startup``, ``transfer``
and ``iref_pin`` at each corner, and ``make inl-full`` at typical. The
table of iref accuracy is the exception, and says where it comes from.
The ramp block is the capacitance extraction of the drawn core in every
run, and the other blocks are schematics with estimated wire loads. The
rows that CI judges, with their figures from the clean-clone CI run, are
in the README's results table.

Pins
----

{table(["pin", "domain", "meaning"], PINS)}

Surroundings
------------

**Power-up.** Hold rst_n low for at least 10 us after vdda reaches its
value. The control then closes a bypass across the ramp's 25 us gate-line
filter through the first frame, whose result it drops, so the first valid
pulse comes at the end of the second frame, 579 clocks (28.95 us) after
the release. The ``startup`` bench ramps vdda from 0 V in 10 us with every
node at 0 V and a plain 2/4 NMOS mirror sink on iref, and compares the
ramp with that of a converter started from its operating point.

{table(["corner", "iref pin (V)", "slope error, first frame (%)", "slope error, first valid frame (%)",
        "frame of the first valid"], startup_rows)}

**iref.** A common-gate input holds the pin, so the user's sink sees no
supply. The two tables below come from the ``iref_pin`` bench, which
holds the extracted ramp core with the bench loads of ramp_supply. A DC
sweep of vdda gives the pin voltage, and the sink needs its compliance
down to 0.55 V (the lowest pin less a hand estimate of 3 sigma of
mismatch).

{table(["corner", "pin at 3.0 V (V)", "pin at 3.3 V (V)", "pin at 3.6 V (V)"], pin_rows)}

The ripple figures are for 50 mVpp at 1 MHz on vdda with the ramp
charging into 0.9 V. The ripple is peak to peak from an AC run, as in
ramp_supply, and the mean shift compares the average ramp current of a
copy with the ripple against a quiet twin from 40 to 60 us, once the
gate-line filter has settled. With a real sink the slope moves a little
more over the supply than with the bench's 50 MOhm (0.086, 0.079 and
0.113 % in CI's ramp_supply row). The last row takes two ramps on 3.0 and
3.6 V, each with its own plain 2/4 NMOS mirror fed by the ideal
0.9375 uA, and compares the time each takes from 0.4 to 1.4 V.

{table(["figure", "typical", "slow", "fast"], sink_rows)}

Keep the capacitance on the pin small. The rows are judged with 1 pF on
it. The benches of CI return 50 MOhm to the pin's own operating point,
and the startup bench powers the converter up with a plain 2/4 NMOS
mirror sink. No larger capacitance has been run from power-up. 100 pF on
the pin fails: after power-up the input bias relaxes instead of starting,
and the ramp current never settles. The common-gate input's gate follows
the mirror current, so more mirror current pushes more current into the
pin, and that loop starts only while the sink can pull the pin along with
it.

Without calibration the top of the span needs iref within the accuracy
below. The 1.50 V comparator must fall at least 10 ns before charge edge
281, which comes 14.05 us after the charge edge. A low iref stretches the
ramp's time by its own share, so iref may be low by the 3 sigma top lead
less those 10 ns, over 140.4 ns a percent. A high iref only moves the
bottom of the span by its own share, so the low side binds. The leads
come from the span bench (schematic, extracted ramp core).

{table(["corner", "3 sigma top lead (ns)", "from", "iref may be low by at most (%)"], IREF_ROWS)}

At slow, where the lead is short, two runs of the span bench at revision
345fc1d give it: 251.1 ns without mismatch, and a sigma of 38.4 ns over 61
fixed-seed samples. The other 3 of those 64 runs stopped, because their
operating point fell back to a transient one. The mirror ratio's sigma of
0.25 %, from the kit's mismatch library, alone gives 34.5 ns of that
sigma. The figures give 0.90 %, and the table gives 0.8 %, which still
holds with a sigma 12 % higher, since 61 samples know the sigma only to
about 9 %. At typical and fast the lead is long, the 3 sigma lead is that
of the 16 samples of CI's span row, and rounding down to a whole percent
leaves at least 91 ns of lead, room for a sigma 30 ns above the samples'
own.

**vstart.** Drive it with 0.3 V from at most 1 kOhm. At each reset the
array returns its charge to the pin, up to 9.8 pF times the ramp's top
less 0.3 V, about 13 pC a frame, and the steering pair sends the ramp
current of 0.94 uA into it for the seven cycles outside charging, so the
source must sink about 0.94 uA on average. The 0.94 mV that this current
drops across 1 kOhm is part of the bottom-of-span budget
(``doc/bottom_budget.rst``).

**vin.** Drive it from at most 1 kOhm. Sampling lasts four cycles
(200 ns). At the specification's corners a full-span step settles within
0.01 mV, but at ss, 3.0 V, 125 C a held 1.5 V after a 0.3 V conversion is
0.8 mV (0.17 LSB) short, from a one-off run of the hold bench's frame at
that crossing (schematic, not kept). The track-and-hold is a T-switch:
from the charge edge to the next sample its middle node sits on vstart,
and vin may then range from -0.3 V to vdda + 0.3 V with the hold moving by
at most 0.003 LSB in the hold bench. In cycles 1 to 3, between the hold
instant and the charge edge, vin must stay between 0 V and vdda. -0.3 V and
vdda + 0.3 V are the absolute limits.

Corners
-------

{table(["corner", "process, supplies, temperature, passives"], [[c, CORNER_TEXT[c]] for c in CORNERS])}

Ramp linearity
--------------

The ramp's INL is taken against a least-squares line over 0.3 to 1.5 V.
The transistor curve is the ramp_inl deck on the extracted core, and the
model curve integrates the ramp from the current and capacitance on vramp
that the model's block decks measured at the same corner.

.. image:: {plots['inl'].name}

{table(["corner", "ramp INL, extracted (mV)", "model INL (mV)", "agreement (LSB)", "model DNL (LSB)",
        "model noise (LSB rms)", "C on vramp at 0.9 V (pF)"], model_rows)}

The specification holds the ramp INL to 2.3 mV and the model's agreement
to 0.25 LSB. The comparator's ramp-side input drives the diode side of its
load, so it stays saturated over the whole ramp and its gate capacitance
on vramp is flat.

Transfer
--------

The codes are the whole converter on transistors with the control's RTL
in d_cosim (points), and the model's transfer (lines). In parentheses in
the table is the model's code for the same input. The comparator kicks
the floating hold as the ramp nears it, which lifts a held input by a few
mV (see below), mostly as a gain error. The model adds that kick to the
hold's pedestal.

.. image:: {plots['transfer'].name}

{table(["corner", "0.30 V", "0.45 V", "0.90 V", "1.35 V", "1.50 V"], code_rows)}

Gain and offset are removed by the user's two-point end-point fit at
0.3 V and 1.5 V. All figures are before that fit and before trim.

INL after the end-point fit
---------------------------

What the user's fit leaves is the INL below, in LSB of the input. The
transistor figures come from the ``transfer`` bench, where copies of the
analog top (schematic blocks with the extracted ramp core, no logic) hold
0.30 to 0.35 V in 10 mV steps and 0.45 to 1.5 V in 0.15 V steps through one
frame. Each comparator's fall after the charge edge is taken against the
line through the falls for 0.30 V and 1.50 V. The model figures are the
model bench's INL at the same inputs after the same fit (crosses). The
grey curve is the model's full code sweep at typical, with its codes
placed on the input axis along the line from the code for 0.3 V to the
code for 1.5 V, and its sign turned: a fall later than the line moves a
code edge to a lower input.

.. image:: {plots['transfer_inl'].name}

{table(["corner", "transistors, largest INL (LSB)", "model, largest INL (LSB)"], inl_rows)}

The kick is the rise of a held input on the 2 pF hold from the hold
instant to its comparator's decision. The comparator's pair carries no
current while sampling, so every input forms the hold device's channel
after the hold instant, and what still differs between inputs is close to
linear in the input, which the fit removes. The model bench measures the
kick at each corner on the schematic track-and-hold with a comparator as
its load, driven from an ideal ramp at the nominal slope.

{table(["corner", "kick at 0.3 V (mV)", "kick at 0.9 V (mV)", "kick at 1.5 V (mV)"], kick_rows)}

Comparator
----------

Delay is the time from the nominal ramp crossing the comparator's own
static trip point to its output, and the offset is the trip point above
the held input, with the built-in pedestal. Both are schematic figures
from the comp_delay deck that the model bench runs at each corner's own
temperature. The comp_delay row of CI also runs every corner at -40 and
125 C.

.. image:: {plots['comparator'].name}

{table(["corner", "worst delay (ns)", "trip above input (mV)"], delay_rows)}

Code histogram
--------------

The full code sweep runs on the model at typical, with the model's own
noise estimate added as seeded Gaussian draws.

.. image:: {plots['histogram'].name}

::

{chr(10).join('   ' + line for line in full_text.splitlines())}

Layout
------

The ramp core (current-source and cascode units, bias branch, gate-line
filter and steering pair) is drawn in Magic from the kit's device
generators. In CI it passes the kit's DRC, netgen LVS against its
schematic and the project's LU.b and wide-metal check.

.. image:: ramp_core.png

The control is placed and routed by the kit's stock OpenROAD flow at the
slow and fast corners with a 5 % derate.

.. image:: ctrl_layout.png

Not covered
-----------

- The design has no feedback amplifier. The comparator is open loop, and
  the iref input's bias, which has a start-up device, is covered by the
  startup bench above.
- Noise is an estimate from stationary .noise at fixed operating points,
  because ngspice has no periodic noise analysis and its devices are
  silent in transient.
- All figures are before trim, and the 10-bit range with a trimmed ramp
  current is not built.
- The control's layout has no LVS run, because the flow's LVS step fails
  as installed.
- Mismatch appears here only where the README says so. The model and the
  curves above carry no mismatch.
"""
    (out / "datasheet.rst").write_text(text)


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=Path, default=Path("build/datasheet"))
    parser.add_argument("--full", type=Path, default=Path("build/model/inl_full.csv"))
    parser.add_argument("--summary", type=Path, default=Path("build/model/inl_full.txt"))
    parser.add_argument("--out", type=Path, default=Path("doc"))
    options = parser.parse_args(arguments)

    made = load_made(options.runs)
    models = {corner: load_model(options.runs, corner) for corner in CORNERS}
    converts = {corner: load_convert(options.runs, corner) for corner in CORNERS}
    startups = {corner: load_startup(options.runs, corner) for corner in CORNERS}
    transfers = {corner: load_transfer(options.runs, corner) for corner in CORNERS}
    pins = {corner: load_iref_pin(options.runs, corner) for corner in CORNERS}
    full = load_full(options.full)
    full_text = full_summary(options.summary)

    plots = {name: options.out / f"datasheet_{name}.png"
             for name in ("inl", "transfer", "transfer_inl", "comparator", "histogram")}
    plot_inl(models, plots["inl"])
    plot_transfer(models, converts, plots["transfer"])
    plot_transfer_inl(transfers, models, full, plots["transfer_inl"])
    plot_comparator(models, plots["comparator"])
    plot_histogram(full, plots["histogram"])
    write_document(options.out, made, models, converts, startups, transfers, pins, full_text, plots)
    print(f"datasheet: wrote {options.out / 'datasheet.rst'} and {len(plots)} plots")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (DatasheetError, OSError, json.JSONDecodeError) as error:
        print(f"Error: datasheet: {error}")
        sys.exit(1)
