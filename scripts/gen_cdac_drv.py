#!/usr/bin/env python3
"""Types out the C_H units of spice/cdac_drv.spice, after the line that names the script."""

import argparse

HOLD_UNITS = 1131  # C_H in DAC units, sized for equal reset and hold injection on TOP and VH
MARKER = "typed out by scripts/gen_cdac_drv.py"


def units():
    return [f"XCH{index:04d} VH VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1" for index in range(HOLD_UNITS)]


def netlist(text):
    lines = [line for line in text.splitlines() if not line.startswith("XCH")]
    marks = [index for index, line in enumerate(lines) if MARKER in line]
    if len(marks) != 1:
        raise ValueError(f"expected one line naming the script, found {len(marks)}")
    return "\n".join(lines[:marks[0] + 1] + units() + lines[marks[0] + 1:]) + "\n"


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("path", nargs="?", default="spice/cdac_drv.spice")
    arguments = parser.parse_args()
    with open(arguments.path) as handle:
        text = netlist(handle.read())
    with open(arguments.path, "w") as handle:
        handle.write(text)
