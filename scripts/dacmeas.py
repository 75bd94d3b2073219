#!/usr/bin/env python3
"""Static linearity of the split-MSB array from the plate steps that tb/dac_mismatch.spice prints."""

import argparse
import os
import re
import sys

BITS = 10
PLATES = ([f"m{bit}" for bit in range(8, -1, -1)] + ["md"]
          + [f"c{bit}" for bit in range(8, -1, -1)] + ["cd"])
QUARTER_CODES = (255, 511, 767)  # code widths at the quarter and mid transitions


class MeasureError(Exception):
    pass


# INPUT

def read_steps(path):
    """TOP's step in nV for each plate, from lines 'step_PLATE = value'."""
    pattern = re.compile(r"^\s*step_(\w+)\s*=\s*(\S+)\s*$")
    steps = {}
    try:
        handle = open(path)
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}")
    with handle:
        for line in handle:
            found = pattern.match(line)
            if not found:
                continue
            plate, text = found.group(1).lower(), found.group(2)
            if plate not in PLATES:
                raise MeasureError(f"{path}: unknown plate {plate}")
            if plate in steps:
                raise MeasureError(f"{path}: plate {plate} printed twice")
            try:
                steps[plate] = float(text)
            except ValueError:
                raise MeasureError(f"{path}: step of {plate} is not a number: {text}")
    missing = [plate for plate in PLATES if plate not in steps]
    if missing:
        raise MeasureError(f"{path}: no step for {', '.join(missing)}")
    if any(steps[plate] <= 0 for plate in PLATES):
        raise MeasureError(f"{path}: a plate step is not positive")
    return steps


# SPLIT-MSB TRANSFER

def transitions(steps):
    """Input level of every code transition T(1)..T(1023), in units of TOP's step.

    Deciding bit j (9..1) with the bits above set as in code D, the lower main plates sit at VSS
    and the lower copy plates at VREF, so the trial level is the sum of the decided pairs above
    plus the copy plates 0..j-1 and CD. Bit 0 is decided at the level of all decided pairs plus CD.
    """
    pair = [steps[f"m{k}"] + steps[f"c{k}"] for k in range(9)]  # weight of bit k+1
    copy = [steps[f"c{k}"] for k in range(9)]
    level = {}
    for code in range(1, 2 ** BITS):
        low = (code & -code).bit_length() - 1  # lowest set bit: the decision that makes the step
        above = sum(pair[bit - 1] for bit in range(low + 1, BITS) if code >> bit & 1)
        level[code] = above + sum(copy[:low]) + steps["cd"]
    return level


def linearity(steps):
    """Code widths against the endpoint LSB: DNL of codes 1..1022 and INL of transitions 1..1023."""
    level = transitions(steps)
    top = 2 ** BITS - 1
    lsb = (level[top] - level[1]) / (top - 1)
    dnl = {code: (level[code + 1] - level[code]) / lsb - 1 for code in range(1, top)}
    inl = {code: (level[code] - level[1]) / lsb - (code - 1) for code in range(1, top + 1)}
    return dnl, inl


def figures(steps):
    dnl, inl = linearity(steps)
    result = {
        "dnl_q1_lsb": dnl[QUARTER_CODES[0]],
        "dnl_mid_lsb": dnl[QUARTER_CODES[1]],
        "dnl_q3_lsb": dnl[QUARTER_CODES[2]],
        "dnl_max_lsb": max(abs(value) for value in dnl.values()),
        "inl_max_lsb": max(abs(value) for value in inl.values()),
    }
    result["dnl_quarter_max_lsb"] = max(abs(result[name]) for name in
                                        ("dnl_q1_lsb", "dnl_mid_lsb", "dnl_q3_lsb"))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--log", default="run.log")
    args = parser.parse_args(argv)
    # a relative path names a file in the run folder that signoff gives in SIGNOFF_DIR
    path = args.log if os.path.isabs(args.log) else os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.log)
    try:
        result = figures(read_steps(path))
    except MeasureError as error:
        print(f"dacmeas: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
