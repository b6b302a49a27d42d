#!/usr/bin/env python3
"""Generator of the SPICE subcircuit cerslope_ctrl_gates from the Yosys gate netlist."""

import argparse
import os
import re
import sys

SUBCKT = "cerslope_ctrl_gates"
PORTS = ["clk", "rst_n", "comp", "sample", "reset", "charge", "bypass"] + [
    f"code{bit}" for bit in range(8)
] + ["over", "valid"]
SUPPLIES = {"VDD": "vddd", "VSS": "vss"}

# Pins that a cell may leave open, because they are outputs
OPEN_OUTPUTS = {"Q", "Q_N", "X", "Y", "Z", "GCLK", "L_HI", "L_LO"}

TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bBhHdDoO][0-9a-fA-FxXzZ_]+|\d+|\S")


def fail(message):
    sys.exit(f"gates_to_spice: {message}")


def read_subckts(path):
    pins = {}
    with open(path) as spice:
        lines = spice.read().splitlines()
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    return pins


def tokens(path):
    with open(path) as verilog:
        text = verilog.read()
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    return TOKEN.findall(text)


def net_name(token_list):
    """Join a net reference (name, or name [ index ]) into one Verilog name."""
    name = token_list[0]
    if name.startswith("\\"):
        name = name[1:]
    if len(token_list) == 4 and token_list[1] == "[" and token_list[3] == "]":
        name += f"[{token_list[2]}]"
    elif len(token_list) != 1:
        fail(f"unsupported connection {' '.join(token_list)}")
    if re.match(r"\d+'", name):
        fail(f"constant {name} in a connection, tie cells are expected")
    return name


def parse(path):
    """Return the module's port names and its cell instances."""
    words = tokens(path)
    if words.count("module") != 1:
        fail(f"{path} must hold exactly one module")
    position = words.index("module")
    end = words.index(";", position)
    header = [word for word in words[position + 2:end] if word not in "(),"]
    ports = [word[1:] if word.startswith("\\") else word for word in header]

    instances = []
    widths = {}
    position = end + 1
    keywords = {"input", "output", "wire", "inout", "reg"}
    while words[position] != "endmodule":
        word = words[position]
        if word in keywords:
            close = words.index(";", position)
            declaration = words[position + 1:close]
            if declaration[:1] == ["["]:
                high, low = int(declaration[1]), int(declaration[3])
                for signal in declaration[5:]:
                    if signal != ",":
                        widths[signal.lstrip("\\")] = (high, low)
            position = close + 1
            continue
        if word == "assign":
            fail("assign statement in the gate netlist, run insbuf before writing it")
        cell, name = word, words[position + 1]
        if name.startswith("\\"):
            name = name[1:]
        if words[position + 2] != "(":
            fail(f"unexpected text after {cell} {name}")
        position += 3
        pins = {}
        while words[position] != ")":
            if words[position] == ",":
                position += 1
                continue
            if words[position] != ".":
                fail(f"positional connection on {name}")
            pin = words[position + 1]
            if words[position + 2] != "(":
                fail(f"bad pin {pin} on {name}")
            close = words.index(")", position + 3)
            reference = words[position + 3:close]
            if reference:
                pins[pin] = net_name(reference)
            position = close + 1
        if words[position + 1] != ";":
            fail(f"missing ; after {name}")
        position += 2
        instances.append((cell, name, pins))

    # vector ports become one port a bit
    bits = []
    for port in ports:
        if port in widths:
            high, low = widths[port]
            step = -1 if high >= low else 1
            bits += [f"{port}[{index}]" for index in range(high, low + step, step)]
        else:
            bits.append(port)
    return bits, instances


def spice_port(verilog_name):
    return re.sub(r"\[(\d+)\]", r"\1", verilog_name)


def main():
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys gate netlist (write_verilog -noattr)")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--cells", default=kit, help="kit stdcell SPICE library")
    args = parser.parse_args()

    cell_pins = read_subckts(args.cells)
    ports, instances = parse(args.netlist)

    # ports
    nets = {}
    for port in ports:
        name = spice_port(port)
        if name not in PORTS:
            fail(f"port {port} is not a port of {SUBCKT}")
        nets[port] = name
    missing = set(PORTS) - set(nets.values())
    if missing:
        fail(f"ports missing from the netlist: {' '.join(sorted(missing))}")

    # internal nets
    used = set(PORTS) | set(SUPPLIES.values())

    def spice_net(verilog_name):
        if verilog_name not in nets:
            name = "n" + re.sub(r"[^A-Za-z0-9_]", "_", verilog_name).strip("_")
            while name in used:
                name += "_"
            used.add(name)
            nets[verilog_name] = name
        return nets[verilog_name]

    # instances
    lines = []
    for cell, name, pins in instances:
        if cell not in cell_pins:
            fail(f"cell {cell} ({name}) is not in {args.cells}")
        extra = set(pins) - set(cell_pins[cell])
        if extra:
            fail(f"{name} connects {' '.join(sorted(extra))}, unknown on {cell}")
        connections = []
        for pin in cell_pins[cell]:
            if pin in SUPPLIES:
                connections.append(SUPPLIES[pin])
            elif pin in pins:
                connections.append(spice_net(pins[pin]))
            elif pin in OPEN_OUTPUTS:
                connections.append(spice_net(f"open_{name}_{pin}"))
            else:
                fail(f"input {pin} of {name} ({cell}) is not connected")
        instance = "X" + re.sub(r"[^A-Za-z0-9_]", "_", name)
        lines.append(f"{instance} {' '.join(connections)} {cell}")

    with open(args.output, "w") as out:
        out.write(f"* Generated by scripts/gates_to_spice.py from {args.netlist}, do not edit\n")
        out.write(f".subckt {SUBCKT} {' '.join(PORTS)} vddd vss\n")
        out.write("\n".join(lines) + "\n")
        out.write(f".ends {SUBCKT}\n")
    print(f"gates_to_spice: {len(instances)} cells written to {args.output}")


if __name__ == "__main__":
    main()
