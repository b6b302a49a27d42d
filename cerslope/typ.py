"""Print the typical codes of make typ from the output of signoff sim."""

import re
import sys

INPUTS = [("0.45 V", "code_045"), ("0.9 V", "code_090"), ("1.35 V", "code_135")]


def main(arguments):
    text = open(arguments[0]).read()
    figures = dict(re.findall(r"\b(code_\d{3})=([-+0-9.eE]+)", text))
    missing = [name for _, name in INPUTS if name not in figures]
    if missing:
        print(f"Error: the convert run printed no {', '.join(missing)}")
        return 1
    print("input    code (typical, transistors with the RTL)")
    for label, name in INPUTS:
        print(f"{label:8} {float(figures[name]):.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
