#!/usr/bin/env python3
"""VCM generator's loop gain, broken at the shunt's gate, through signoff's header and netlist.

tb/vcm_loop.spice opens the loop between X and the shunt's gate XG of vcm_gen_core. The
schematic defines that core; a drawn generator arrives as one flat vcm_gen with X and XG one
net, so the core is rebuilt from it: every MOS gated by X is the shunt, and takes XG instead.
"""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from model_bench import BenchError, run_deck  # noqa: E402

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)\s*(.*)$", re.I)
ENDS = re.compile(r"^\s*\.ends\b", re.I)
MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+", re.I)
FIGURE = re.compile(r"^(pm_deg) = (\S+)\s*$", re.M)


def joined_lines(text):
    """The netlist's lines with continuations ("+") joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def loop_core(netlist):
    """vcm_gen_core for the loop deck: none when the netlist holds it, else built from vcm_gen."""
    lines = joined_lines(netlist)
    names = [found.group(1).lower() for found in map(SUBCKT.match, lines) if found]
    if "vcm_gen_core" in names:
        return ""
    if "vcm_gen" not in names:
        raise BenchError("netlist: no vcm_gen subcircuit")

    start = next(k for k, line in enumerate(lines)
                 if SUBCKT.match(line) and SUBCKT.match(line).group(1).lower() == "vcm_gen")
    ports = SUBCKT.match(lines[start]).group(2).split()
    if [port.upper() for port in ports] != ["EN", "VCM", "VDD", "VSS"]:
        raise BenchError(f"vcm_gen: ports {' '.join(ports)}, not EN VCM VDD VSS")
    end = next((k for k in range(start + 1, len(lines)) if ENDS.match(lines[k])), None)
    if end is None:
        raise BenchError("vcm_gen: no .ends")

    body = []
    shunts = 0
    drains = 0
    for line in lines[start + 1:end]:
        fields = line.split()
        if fields and fields[0][0] in "xX" and MOS.search(line) and len(fields) > 5:
            drain, gate, source = fields[1], fields[2], fields[3]
            if gate.lower() == "x":
                if "vcm" not in (drain.lower(), source.lower()):
                    raise BenchError(f"vcm_gen: {fields[0]} is gated by X but not on VCM")
                fields[2] = "XG"
                shunts += 1
                line = " ".join(fields)
            elif "x" in (drain.lower(), source.lower()):
                drains += 1
        body.append(line)
    if shunts == 0:
        raise BenchError("vcm_gen: no MOS gated by X, so no shunt to open the loop at")
    if drains == 0:
        raise BenchError("vcm_gen: no MOS drains into X")
    order = {port.upper(): port for port in ports}
    head = (f".subckt vcm_gen_core {order['EN']} {order['VCM']} x XG "
            f"{order['VDD']} {order['VSS']}")
    return "\n".join([head] + body + [".ends vcm_gen_core"]) + "\n"


def figures(log):
    """The per-state lines and pm_deg from the loop deck's log; no pm_deg is a failure."""
    try:
        with open(log, errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise BenchError(f"{log}: {error.strerror}")
    states = [line for line in text.splitlines() if line.startswith("sampling ")]
    found = FIGURE.findall(text)
    if len(found) != 1:
        raise BenchError(f"{log}: {len(found)} pm_deg lines, not one")
    value = float(found[0][1])
    if len(states) != 6:
        raise BenchError(f"{log}: {len(states)} loop states, not 6")
    return states, value


def main():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    try:
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise BenchError(f"not set: {', '.join(missing)}")
        folder = os.environ["SIGNOFF_DIR"]
        with open(os.environ["SIGNOFF_NETLIST"]) as handle:
            netlist = handle.read()
        cells = os.path.join(folder, "cells_loop.spice")
        with open(cells, "w") as handle:
            handle.write(netlist + "\n" + loop_core(netlist))
        log, seconds = run_deck("vcm_loop", folder, os.environ["SIGNOFF_HEADER"], cells, "")
        states, value = figures(log)
    except (BenchError, OSError) as error:
        print(f"vcm_loop_bench: {error}", file=sys.stderr)
        return 1
    for line in states:
        print(line)
    print(f"loop deck: {seconds:.1f} s")
    print(f"pm_deg = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
