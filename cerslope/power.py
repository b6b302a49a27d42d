"""Power of a conversion at 0.9 V: the converter frame and the control's gates, run side by side."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


class PowerError(Exception):
    pass


def expand(path, defined):
    """Deck text with the project's includes inlined, minus blocks that the netlist defines."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        target = Path(match.group(1).replace("$ROOT", str(ROOT)))
        text = target.read_text()
        if set(SUBCKT.findall(text)) & defined:
            continue
        lines.extend(expand(target, defined).splitlines()[1:])
    return "\n".join(lines) + "\n"


def write_deck(folder, name, body, includes):
    deck = folder / f"{name}.sp"
    head = body.splitlines()[0]
    rest = "\n".join(body.splitlines()[1:])
    lines = [head] + [f".include {path}" for path in includes] + [rest.replace("$ROOT", str(ROOT))]
    deck.write_text("\n".join(lines) + "\n")
    return deck


def figure(log, name):
    match = re.search(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE)
    if not match:
        raise PowerError(f"the run printed no {name}")
    return float(match.group(1))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    gates = ROOT / "build/ctrl/cerslope_ctrl_gates.sp"
    for path in (header, netlist, gates, pdk / STDCELL):
        if not Path(path).is_file():
            raise PowerError(f"{path}: no such file")

    init = ["set num_threads=1", "set ng_nomodcheck"]
    init += [f"osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/{name}" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")

    defined = set(SUBCKT.findall(Path(netlist).read_text()))
    frame = write_deck(folder, "power_frame", expand(ROOT / "benches/power_frame.sp", defined),
                       [header, netlist, pdk / STDCELL])
    logic = write_deck(folder, "power_logic", expand(ROOT / "benches/power_logic.sp", defined),
                       [header, pdk / STDCELL, gates])

    # both decks at once, one thread each
    runs = {deck.stem: subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True)
            for deck in (frame, logic)}
    logs = {}
    for name, run in runs.items():
        logs[name] = run.communicate()[0]
        (folder / f"{name}.log").write_text(logs[name])
        if run.returncode != 0:
            raise PowerError(f"ngspice failed on {name} (exit {run.returncode}), see {name}.log")

    analog = figure(logs["power_frame"], "analog_uw")
    vdda = figure(logs["power_frame"], "vdda_uw")
    digital = figure(logs["power_logic"], "digital_uw")
    print(f"vdda_uw = {vdda:.6g}")
    print(f"analog_uw = {analog:.6g}")
    print(f"digital_uw = {digital:.6g}")
    print(f"total_uw = {analog + digital:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (PowerError, KeyError, OSError) as error:
        print(f"Error: power: {error}")
        sys.exit(1)
