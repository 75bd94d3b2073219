#!/usr/bin/env python3
"""Types out tb/device_leak.spice: every MOS size of the leaf blocks, held off at the full supply."""

import glob
import os
import re
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
DEVICE = re.compile(r"^X\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__([np]fet_\w+)\s+(.*)$",
                    re.IGNORECASE)
SIZE = re.compile(r"\bw=([0-9.]+)\s+l=([0-9.]+)", re.IGNORECASE)


def sizes_in(paths):
    """(model, width, length) of every MOS instance in the given netlists."""
    found = set()
    for path in paths:
        with open(path) as handle:
            for number, line in enumerate(handle, start=1):
                match = DEVICE.match(line.strip())
                if not match:
                    continue
                size = SIZE.search(match.group(2))
                if not size:
                    raise ValueError(f"{path}:{number}: MOS without w= l=")
                found.add((match.group(1).lower(), float(size.group(1)), float(size.group(2))))
    return sorted(found)


def leaf_netlists():
    return sorted(path for path in glob.glob(os.path.join(ROOT, "spice", "*.spice"))
                  if os.path.basename(path) != "adc_top.spice")


def deck(sizes):
    lines = ["orgel-split device_leak: every MOS size of the leaf blocks held off at the full supply",
             "",
             "* NMOS: gate, source and bulk at VSS, drain at VDD",
             "* PMOS: gate, source and bulk at VDD, drain at VSS",
             "* Each drain current is read through its own 0 V source.",
             "Vdd vdd 0 {vdd}",
             ""]
    names = []
    for index, (model, width, length) in enumerate(sizes):
        name = f"{index:03d}"
        area = round(width * 0.29, 4)
        perimeter = round(2 * (width + 0.29), 4)
        geometry = (f"w={width:g} l={length:g} ad={area:g} as={area:g} "
                    f"pd={perimeter:g} ps={perimeter:g}")
        lines.append(f"* {model} {width:g}/{length:g}")
        if model.startswith("n"):
            lines.append(f"Vsense{name} vdd d{name} 0")
            lines.append(f"XM{name} d{name} 0 0 0 sky130_fd_pr__{model} {geometry}")
        else:
            lines.append(f"Vsense{name} d{name} 0 0")
            lines.append(f"XM{name} d{name} vdd vdd vdd sky130_fd_pr__{model} {geometry}")
        names.append((name, model, width, length))
    lines += ["",
              "* The worst size is judged per um of width and in absolute terms, LVT apart: at",
              "* Vgs = 0 they conduct orders of magnitude more by design. Each size's own current",
              "* goes to the log without an equals sign.",
              ".control",
              "op"]
    for prefix in ("ioff", "ioff_lvt"):
        lines += [f"let {prefix}_max_na = 0", f"let {prefix}_max_na_per_um = 0"]
    for name, model, width, length in names:
        prefix = "ioff_lvt" if model.endswith("_lvt") else "ioff"
        lines += [f"let current = abs(i(vsense{name})) * 1e9",
                  f"let density = current / {width:g}",
                  f"echo \"off {model} {width:g}/{length:g}: $&current nA, $&density nA/um\"",
                  f"if current > {prefix}_max_na",
                  f"  let {prefix}_max_na = current",
                  "end",
                  f"if density > {prefix}_max_na_per_um",
                  f"  let {prefix}_max_na_per_um = density",
                  "end"]
    for prefix in ("ioff", "ioff_lvt"):
        lines += [f"echo \"{prefix}_max_na = $&{prefix}_max_na\"",
                  f"echo \"{prefix}_max_na_per_um = $&{prefix}_max_na_per_um\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "tb", "device_leak.spice")
    with open(path, "w") as handle:
        handle.write(deck(sizes_in(leaf_netlists())))
