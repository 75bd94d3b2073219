#!/usr/bin/env python3
"""Charge bookkeeping of the reference's energy, from the extracted capacitances.

The codes bench's seven conversions in its power window (3, 853, 200, 682, 341, 512 and 511,
each sampled after the one before, the first after 1020) are stepped through the split-MSB
switching of the array: sampling with TOP on VCM and every plate on VIN, the hold, the nine
plate steps, and the reset. VREF delivers the change of charge of every node that it holds.
The script prints the power that this takes at 200 kS/s for the ideal arrays and for the drawn
one, term by term as the extracted capacitances are added.
"""

import argparse
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model import adc_model  # noqa: E402

VREF = 1.5
VCM = 0.8
LSB = VREF / 1024
PERIOD = 13 / 2.6e6
MIM_FF_PER_UM2 = 2.0
MIM_DW = 0.15
# the codes bench's inputs, in its order: the first is converted before the power window opens
PREVIOUS, *_WINDOW = adc_model.DC_CODES
CODES = tuple(_WINDOW)
MAIN = ["M8", "M7", "M6", "M5", "M4", "M3", "M2", "M1", "M0", "MD"]
COPY = ["C8", "C7", "C6", "C5", "C4", "C3", "C2", "C1", "C0", "CD"]
PLATES = MAIN + COPY
NODES = ["TOP"] + PLATES + ["VREF"]
UNITS = dict(zip(MAIN, [256, 128, 64, 32, 16, 8, 4, 2, 1, 1]))
UNITS.update(zip(COPY, [256, 128, 64, 32, 16, 8, 4, 2, 1, 1]))


class BookError(Exception):
    pass


# CAPACITANCES

def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise BookError(f"not a capacitance: {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def mim(line):
    """A cap_mim_m3_1 instance's capacitance from its w and l, by the kit's model."""
    size = dict(re.findall(r"\b([wl])=([0-9.]+)", line))
    if "w" not in size or "l" not in size:
        raise BookError(f"MIM without w and l: {line}")
    return MIM_FF_PER_UM2 * 1e-15 * (float(size["w"]) + MIM_DW) * (float(size["l"]) + MIM_DW)


def network(paths):
    """Capacitances among TOP, the plates and VREF, and from each of them to every other net,
    which holds its voltage through the conversion."""
    index = {name: k for k, name in enumerate(NODES)}
    between = np.zeros((len(NODES), len(NODES)))
    fixed = np.zeros(len(NODES))
    for path in paths:
        with open(path) as handle:
            for number, line in enumerate(handle, start=1):
                fields = line.split()
                if not fields or fields[0].startswith("*") or fields[0].startswith("."):
                    continue
                name = fields[0].upper()
                if name.startswith("C"):
                    if len(fields) < 4:
                        raise BookError(f"{path}:{number}: a capacitor needs two nets and a value")
                    a, b, cap = fields[1].upper(), fields[2].upper(), value(fields[3])
                elif name.startswith("X") and "cap_mim_m3_1" in line:
                    a, b, cap = fields[1].upper(), fields[2].upper(), mim(line)
                else:
                    continue
                if a == b:
                    continue
                if a in index and b in index:
                    between[index[a], index[b]] += cap
                    between[index[b], index[a]] += cap
                elif a in index:
                    fixed[index[a]] += cap
                elif b in index:
                    fixed[index[b]] += cap
    if between[0, 1:1 + len(PLATES)].min() <= 0:
        raise BookError("a plate without capacitance to TOP: not the array's netlist")
    return between, fixed


def ideal(unit, top_to_vss=0.0):
    between = np.zeros((len(NODES), len(NODES)))
    fixed = np.zeros(len(NODES))
    for k, plate in enumerate(PLATES, start=1):
        between[0, k] = between[k, 0] = UNITS[plate] * unit
    fixed[0] = top_to_vss
    return between, fixed


# SWITCHING

def charges(between, fixed, voltages):
    return (between.sum(axis=1) + fixed) * voltages - between @ voltages


def end_state(code):
    """Plate levels at the end of a conversion: main and copy plate k at VREF for a set bit
    k + 1, the dummies at VSS and VREF."""
    levels = {"MD": 0.0, "CD": VREF}
    for k in range(9):
        bit = (code >> (k + 1)) & 1
        levels[f"M{k}"] = levels[f"C{k}"] = VREF * bit
    return levels


def split_msb_steps(code):
    """Plate levels from the hold on: copies at VREF and mains at VSS, then for each of bits 9
    to 1 the next main plate up or the next copy plate down."""
    levels = {plate: (VREF if plate in COPY else 0.0) for plate in PLATES}
    steps = [dict(levels)]
    for k in range(8, -1, -1):
        if (code >> (k + 1)) & 1:
            levels[f"M{k}"] = VREF
        else:
            levels[f"C{k}"] = 0.0
        steps.append(dict(levels))
    return steps


def reference_charge(between, fixed, codes=CODES, previous=PREVIOUS):
    """Charge that VREF delivers over the conversions of the given codes."""
    top, vref = 0, len(NODES) - 1
    plates = list(range(1, 1 + len(PLATES)))
    held = [k for k in range(len(NODES)) if k not in plates]
    matrix = np.diag(between.sum(axis=1) + fixed) - between
    voltages = np.zeros(len(NODES))
    voltages[vref] = VREF
    voltages[top] = VCM
    for k, plate in enumerate(PLATES, start=1):
        voltages[k] = end_state(previous)[plate]
    charge = charges(between, fixed, voltages)
    total = 0.0

    def move(new, on_reference):
        nonlocal voltages, charge, total
        new_charge = charges(between, fixed, new)
        total += new_charge[vref] - charge[vref]
        total += sum(new_charge[k] - charge[k] for k in on_reference)
        voltages, charge = new, new_charge

    for code in codes:
        vin = (code + 0.5) * LSB
        sampled = voltages.copy()
        sampled[plates] = vin
        sampled[top] = VCM
        move(sampled, [])
        held_top = charge[top]
        for levels in split_msb_steps(code):
            new = voltages.copy()
            for k, plate in enumerate(PLATES, start=1):
                new[k] = levels[plate]
            others = between[top].copy()
            new[top] = (held_top + others @ new - others[top] * new[top]) / matrix[top, top]
            move(new, [k for k, plate in enumerate(PLATES, start=1) if levels[plate] == VREF])
        # reset: TOP back to VCM with the drivers off, the plates floating on their charge
        new = voltages.copy()
        new[top] = VCM
        rest = matrix[np.ix_(plates, held)] @ new[held]
        new[plates] = np.linalg.solve(matrix[np.ix_(plates, plates)], charge[plates] - rest)
        move(new, [])
    return total


def conventional_charge(unit, codes=CODES):
    """The same codes on an ideal binary array of 512 .. 1 units and a dummy: the MSB plate to
    VREF at the hold, and on each down decision the plate under test back to VSS."""
    weights = np.array([512, 256, 128, 64, 32, 16, 8, 4, 2, 1, 1]) * unit
    total = 0.0
    for code in codes:
        vin = (code + 0.5) * LSB
        plates = np.full(len(weights), vin)
        top = VCM
        held_top = -(weights * (plates - top)).sum()
        levels = np.zeros(len(weights))
        levels[0] = VREF
        steps = [levels.copy()]
        for bit in range(10):
            if not (code >> (9 - bit)) & 1:
                levels[bit] = 0.0
            if bit < 9:
                levels[bit + 1] = VREF
            steps.append(levels.copy())
        for new in steps:
            new_top = (held_top + (weights * new).sum()) / weights.sum()
            delivered = weights * ((new - new_top) - (plates - top))
            total += delivered[new == VREF].sum()
            plates, top = new, new_top
    return total


def power_uw(charge, conversions=len(CODES)):
    return charge * VREF / (conversions * PERIOD) * 1e6


# TERMS

def terms(array, wiring, unit):
    """Reference power in uW as each part of the drawn capacitance joins the ideal array."""
    full, fixed = network([array])
    plates = list(range(1, 1 + len(PLATES)))
    top_parasitic = full[0].sum() + fixed[0] - full[0, plates].sum()
    rows = [("ideal conventional array", power_uw(conventional_charge(unit))),
            ("ideal split-MSB array", power_uw(reference_charge(*ideal(unit))))]
    rows.append(("with TOP's parasitic capacitance",
                 power_uw(reference_charge(*ideal(unit, top_parasitic)))))
    drawn_between = full.copy()
    drawn_fixed = fixed.copy()
    for i in plates:
        for j in plates:
            drawn_between[i, j] = 0.0
    drawn_between[:, -1] = drawn_between[-1, :] = 0.0
    rows.append(("with the array's plates to VSS", power_uw(reference_charge(drawn_between, drawn_fixed))))
    rows.append(("with the array's plates to each other", power_uw(reference_charge(full, fixed))))
    if wiring:
        both, both_fixed = network([array] + wiring)
        rows.append(("with the drivers' and sampler's wiring", power_uw(reference_charge(both, both_fixed))))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("array", help="the array's extracted netlist")
    parser.add_argument("wiring", nargs="*", help="extracted netlists of the blocks on the plates")
    parser.add_argument("--unit-ff", type=float, default=2.846,
                        help="the ideal arrays' unit capacitance, fF (the extracted unit's)")
    args = parser.parse_args(argv)
    try:
        rows = terms(args.array, args.wiring, args.unit_ff * 1e-15)
    except (BookError, OSError, np.linalg.LinAlgError) as error:
        print(f"ref_energy: {error}", file=sys.stderr)
        return 1
    print(f"codes {', '.join(map(str, CODES))} after {PREVIOUS}, 200 kS/s, VREF {VREF} V")
    for name, power in rows:
        print(f"{name:42s} {power:7.3f} uW")
    return 0


if __name__ == "__main__":
    sys.exit(main())
