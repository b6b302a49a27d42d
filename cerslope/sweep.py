"""Corner, mismatch and crossing sweeps outside CI, each written up as a table in doc/.

python -m cerslope.sweep corners | crossings
"""

import datetime
import json
import re
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$", re.MULTILINE)
SAMPLE = re.compile(r"^(.*)_sample_(\d+)$")
POINTS = ["032", "060", "090", "120", "148"]

# figures worth a column, by bench
FIGURES = {
    "ramp_inl": ["inl_mv", "ramp_gain", "c_ramp_pf", "reset_settle_ns", "start_step_mv"],
    "ramp_supply": ["slope_change_pct", "ripple_pct", "comp_ripple_pct"],
    "comp_delay": [f"delay_{point}_ns" for point in POINTS] + [f"offset_{point}_mv" for point in POINTS]
    + ["comp_ua_before", "comp_ua_after"],
    "level_shift": ["up_rise_ns", "up_fall_ns", "down_rise_ns", "down_fall_ns", "up_static_na"],
    "convert": ["code_030", "code_045", "code_090", "code_135", "code_150"],
    "ripple": ["code_0", "code_1", "code_2", "code_3", "code_move_lsb"],
    "span": ["bottom_ns", "top_ns"],
}

WORKERS = 8
CORNERS = ["typical", "slow", "fast"]
CROSSINGS = ["slow", "fast_hot_low", "slow_hot", "fast_cold", "slow_mos_fast_passives", "fast_mos_slow_passives"]

# each run is (bench, corner or None for every corner, samples or None for the rows' own)
SWEEPS = {
    "corners": {
        "config": "signoff/cerslope.toml",
        "runs": [(bench, None, None) for bench in ["ramp_inl", "ramp_supply", "level_shift", "convert", "ripple"]]
        + [("comp_delay", corner, 0) for corner in CORNERS]
        + [("comp_delay", corner, 16) for corner in CORNERS]
        + [("span", corner, 16) for corner in CORNERS],
        "title": "Corner and mismatch runs",
        "intro": "",
    },
    "crossings": {
        "config": "crossings/cerslope_crossings.toml",
        "runs": [(bench, corner, 0) for bench in ["ramp_inl", "comp_delay", "level_shift", "span"]
                 for corner in CROSSINGS],
        "title": "Crossings of the specification's ranges",
        "intro": "The comp_delay row carries its own temperatures (-40 and 125 C), which replace the "
                 "temperature of each crossing, so at the crossings that bench adds only the supply and "
                 "passives combinations. The span rows here are judged once without mismatch.",
    },
}


def figures_of(folder, names):
    """The named figures that a run printed in its deck and post logs, the last value of each."""
    found = {}
    for log in ("run.log", "post.log"):
        path = folder / log
        if path.is_file():
            for name, value in FIGURE.findall(path.read_text(errors="replace")):
                found[name] = float(value)
    return {name: found[name] for name in names if name in found}


def run(config, bench, corner, samples, out):
    command = ["signoff", "sim", config, bench, "-j", str(WORKERS), "--out", str(out)]
    if corner:
        command += ["--corner", corner]
    if samples is not None:
        command += ["--samples", str(samples)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    folder = ROOT / out / "spec" / bench
    runs = {}
    if folder.is_dir():
        for where in sorted(path for path in folder.iterdir() if path.is_dir()):
            runs[where.name] = figures_of(where, FIGURES[bench])
    verdicts = [line for line in result.stdout.splitlines() if line.startswith("row ")]
    return {"command": " ".join(command), "exit": result.returncode, "runs": runs, "rows": verdicts,
            "error": result.stderr.strip()[-2000:] if result.returncode else ""}


def format_value(value):
    return "" if value is None else f"{value:.4g}"


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append("   * - " + str(row[0]))
        lines.extend(f"     - {cell}" for cell in row[1:])
    return lines + [""]


def nominal_table(bench, runs):
    wheres = [where for where in runs if not SAMPLE.match(where)]
    rows = [[name] + [format_value(runs[where].get(name)) for where in wheres] for name in FIGURES[bench]]
    return table(["figure"] + [where.replace("_temp_", " at ") for where in wheres], rows) if wheres else []


def sample_table(bench, runs):
    matches = ((SAMPLE.match(where), where) for where in runs)
    samples = sorted((match.group(1), int(match.group(2)), where) for match, where in matches if match)
    if not samples:
        return []
    names = FIGURES[bench]
    rows = [[f"{corner} {number}"] + [format_value(runs[where].get(name)) for name in names]
            for corner, number, where in samples]
    for corner in dict.fromkeys(corner for corner, _, _ in samples):
        for label, statistic in (("mean", statistics.fmean), ("sigma", statistics.stdev)):
            cells = []
            for name in names:
                values = [runs[where][name] for group, _, where in samples if group == corner and name in runs[where]]
                cells.append(format_value(statistic(values)) if len(values) > 1 else "")
            rows.append([f"{corner} {label}"] + cells)
    return table(["sample"] + names, rows)


def write(sweep, results, path):
    spec = SWEEPS[sweep]
    lines = [spec["title"], "=" * len(spec["title"]), "",
             f"Generated by ``make {sweep}`` (``python -m cerslope.sweep {sweep}``) on "
             f"{datetime.date.today().isoformat()}. Every figure comes from a schematic simulation, except that "
             "the ramp block is its extracted layout wherever the configuration gives it a layout key. "
             "Mismatch samples use fixed seeds. signoff's own row lines say \"on the schematic\" for these "
             "runs even where the ramp is its extracted layout.", ""]
    if spec["intro"]:
        lines += [spec["intro"], ""]
    for result in results:
        bench = result["bench"]
        heading = f"{bench}, {result['corner'] or 'every corner'}" + (
            f", {result['samples']} samples" if result["samples"] else "")
        lines += [heading, "-" * len(heading), "", f"``{result['command']}`` exited {result['exit']}.", ""]
        if result["error"]:
            lines += ["It failed with::", "", *("    " + line for line in result["error"].splitlines()[-8:]), ""]
        lines += nominal_table(bench, result["runs"]) if not result["samples"] else sample_table(bench, result["runs"])
        if result["rows"]:
            lines += ["Rows as signoff judged them:", ""] + [f"- {row}" for row in result["rows"]] + [""]
    path.write_text("\n".join(lines))


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in SWEEPS:
        print(f"Error: usage: python -m cerslope.sweep {{{','.join(SWEEPS)}}}")
        return 2
    sweep = arguments[0]
    spec = SWEEPS[sweep]
    results = []
    for bench, corner, samples in spec["runs"]:
        print(f"{sweep}: {bench} {corner or 'every corner'} samples={samples}", flush=True)
        out = Path("build") / sweep / f"{bench}_{corner or 'all'}_{samples}"
        result = run(spec["config"], bench, corner, samples, out)
        result.update(bench=bench, corner=corner, samples=samples)
        results.append(result)
        for row in result["rows"]:
            print("  " + row)
    (ROOT / "build" / sweep / "figures.json").write_text(json.dumps(results, indent=1))
    write(sweep, results, ROOT / "doc" / f"{sweep}.rst")
    failed = [f"{result['bench']} {result['corner']}" for result in results if result["exit"] or not result["runs"]]
    if failed:
        print(f"Error: {sweep}: runs that failed or left no figures: {', '.join(failed)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
