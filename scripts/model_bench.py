#!/usr/bin/env python3
"""Converter model at one corner and sample: block runs, the model, and at nominal the transistor codes.

With --no-codes a nominal run leaves out the transistor codes and the agreement figure: the
model's own figures alone, for a row that a planted fault reruns.
"""

import argparse
import dataclasses
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import numpy as np  # noqa: E402

import adcmeas  # noqa: E402
from model import adc_model  # noqa: E402

CELLS = ("sampler", "cdac_array", "cdac_drv", "comparator", "vcm_gen", "pwr_switch")
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# A draw runs only the decks whose terms the seed moves and the figures use. The offset shifts
# every code alike, and the settling residues, the droop and the sampling kick (about 15 uV for
# each volt of input step) are run at nominal only, which prints the figures without them beside
# the full ones (the *_draw_terms figures) to show what they move.
# The sampler's own lag (sampler_tau) is printed at nominal beside the hold's delay, which holds it.
DRAW_DECKS = ("array_weights", "comparator_noise", "hold_cap", "hold_delay")
NOMINAL_DECKS = DRAW_DECKS + ("hold_kick", "sampler_tau", "comparator_offset", "dac_step",
                              "hold_droop", "codes")
KIT_DECKS = ("comparator_offset", "codes")

# ngspice's own failures; a failed operating point is adcmeas's check
FAILURES = re.compile(r"^\s*(Error|ERROR)\b|simulation\(s\) aborted|Transient op started|"
                      r"Operating point failed|timestep too small|Cannot open|failed to load",
                      re.M)


class BenchError(Exception):
    pass


# DECKS

def deck_text(name, header, netlist, kit):
    """A project deck through signoff's header and netlist: the listed cells' includes go, the
    header and netlist come first, and $ROOT names the project. Other project files are written
    in, since ngspice leaves $ROOT unread inside an included file (the d_cosim library path)."""
    with open(os.path.join(ROOT, "tb", f"{name}.spice")) as handle:
        lines = handle.read().splitlines()
    include = re.compile(r"^\s*\.include\s+\$ROOT/(\S+)\s*$", re.I)
    listed = {f"spice/{cell}.spice" for cell in CELLS}
    head = [lines[0], f".include {header}", f".include {netlist}"]
    if name in KIT_DECKS:
        head.append(f".include {kit}")
    body = []
    for line in lines[1:]:
        found = include.match(line)
        if found and found.group(1) in listed:
            continue
        if found:
            with open(os.path.join(ROOT, found.group(1))) as handle:
                body += [f"* {found.group(1)}"] + handle.read().splitlines()
            continue
        body.append(line)
    text = "\n".join(head + body) + "\n"
    if ".control" not in text:
        raise BenchError(f"tb/{name}.spice: no control block")
    if "set num_threads=1" not in text:
        text = text.replace(".control", ".control\nset num_threads=1", 1)
    return text.replace("$ROOT", ROOT)


def run_deck(name, folder, header, netlist, kit):
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(deck_text(name, header, netlist, kit))
    start = time.monotonic()
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exit {result.returncode}, see {log}")
    check_log(log)
    return log, seconds


def check_log(log):
    try:
        with open(log, errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise BenchError(f"{log}: {error.strerror}")
    failure = FAILURES.search(text)
    if failure:
        raise BenchError(f"'{failure.group(0).strip()}' in {log}")


# TRANSISTOR CODES

def transistor_codes(folder, log, vdd, vref):
    """The codes deck decoded as the codes bench decodes it."""
    table = os.path.join(folder, "codes.dat")
    expected = list(adc_model.DC_CODES)
    try:
        codes, _ = adcmeas.codes_bench(table, expected, vdd, vref, log, 1 / 2.6e6)
    except adcmeas.MeasureError as error:
        raise BenchError(f"codes: {error}")
    if len(codes) != len(expected):
        raise BenchError(f"codes: {len(codes)} codes for {len(expected)} inputs")
    return np.array([code for _, code in codes])


# FIGURES

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VREF",
             "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    seed = os.environ.get("SIGNOFF_SEED", "")
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_CELLS)
    if not os.path.isfile(kit):
        raise BenchError(f"{kit}: no standard cells")
    return {
        "folder": os.environ["SIGNOFF_DIR"],
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "vref": float(os.environ["SIGNOFF_VREF"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "seed": int(seed) if seed else None,
        "kit": kit,
    }


def write_tables(folder, dnl, inl, codes):
    """DNL and INL by code and the sine's spectrum, for the datasheet's plots."""
    with open(os.path.join(folder, "linearity.csv"), "w") as handle:
        handle.write("code,dnl_lsb,inl_lsb\n")
        for code in range(1, adc_model.CODES - 1):
            handle.write(f"{code},{dnl[code - 1]:.6f},{inl[code - 1]:.6f}\n")
    power = adc_model.spectrum_dbfs(codes)
    step = adc_model.SAMPLE_RATE / adc_model.SINE_SAMPLES
    with open(os.path.join(folder, "spectrum.csv"), "w") as handle:
        handle.write("frequency_hz,power_dbfs\n")
        for index in range(1, len(power)):
            handle.write(f"{index * step:.3f},{power[index]:.3f}\n")


def print_figure(name, value):
    print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--no-codes", action="store_true",
                        help="at nominal, leave out the transistor codes and agree_lsb")
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        env = environment()
        decks = DRAW_DECKS if env["seed"] is not None else NOMINAL_DECKS
        if args.no_codes:
            decks = tuple(name for name in decks if name != "codes")
        with_codes = env["seed"] is None and not args.no_codes
        logs = {}
        for name in decks:
            logs[name], seconds = run_deck(name, env["folder"], env["header"], env["netlist"],
                                           env["kit"])
            print(f"block run {name}: {seconds:.1f} s")
        model_logs = {name: log for name, log in logs.items() if name != "codes"}
        conv = adc_model.converter_from_runs(model_logs, env["vref"], env["temp"])
        if with_codes:
            measured = transistor_codes(env["folder"], logs["codes"], env["vdd"], env["vref"])
    except (BenchError, adc_model.ModelError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    # MODEL
    rng = np.random.default_rng(env["seed"] if env["seed"] is not None else 0)
    dnl, inl = adc_model.linearity(conv)
    codes, frequency = adc_model.sine_codes(conv, rng)
    sndr = adc_model.sndr_db(codes, adc_model.SINE_CYCLES)
    write_tables(env["folder"], dnl, inl, codes)
    dnl_max = float(np.max(np.abs(dnl)))
    inl_max = float(np.max(np.abs(inl)))
    lsb_top = conv.lsb * conv.attenuation

    # PARAMETERS
    print(f"model parameters, {'draw ' + str(env['seed']) if env['seed'] else 'nominal devices'}"
          f", from the block runs above")
    mirror = adc_model.DELAY_LEVELS[0] + adc_model.DELAY_LEVELS[-1]
    for level, delay in zip(adc_model.DELAY_LEVELS, conv.delay):
        print(f"sampling delay at {level:.2f} V after {mirror - level:.2f} V: {delay * 1e9:.4f} ns")
    print_figure("delay_var_ns", (max(conv.delay) - min(conv.delay)) * 1e9)
    if env["seed"] is None:
        for level, tau in zip(adc_model.TAU_LEVELS, conv.tau):
            print(f"sampler tau at {level + adc_model.TAU_STEP / 2:.4f} V: {tau * 1e9:.4f} ns")
        print_figure("tau_mean_ns", float(np.mean(conv.tau)) * 1e9)
        print_figure("tau_var_ns", (max(conv.tau) - min(conv.tau)) * 1e9)
    print("comparator noise is a .noise estimate: ngspice has no periodic noise analysis")
    print_figure("noise_uv", conv.noise * 1e6)
    print_figure("ktc_uv", conv.sampled * 1e6)
    print_figure("c_top_ff", conv.c_top * 1e15)
    print_figure("attenuation", conv.attenuation)
    if env["seed"] is None:
        print_figure("offset_in_mv", conv.offset * 1e3)
        print_figure("hold_residue_uv", conv.hold_residue * 1e6)
        print_figure("main_residue_uv", conv.main_residue * 1e6)
        print_figure("copy_residue_uv", conv.copy_residue * 1e6)
        print_figure("kick_uv_per_v", conv.kick * 1e6)
        print_figure("kick_square_uv_per_v2", conv.kick_square * 1e6)
        print_figure("droop_v_per_s", conv.droop)
        print_figure("droop_lsb", conv.droop * 10 * adc_model.CLOCK / lsb_top)

    # RANDOM TERMS AT THE INPUT, LSB RMS
    print_figure("noise_lsb", conv.noise / lsb_top)
    print_figure("ktc_lsb", conv.sampled / lsb_top)

    # FIGURES
    print(f"sine: {adc_model.SINE_DBFS} dBFS at {frequency / 1e3:.3f} kHz, "
          f"{adc_model.SINE_SAMPLES} samples, noise seed {env['seed'] or 0}")
    print_figure("dnl_max_lsb", dnl_max)
    print_figure("inl_max_lsb", inl_max)
    print_figure("sndr_db", sndr)
    if env["seed"] is not None:
        print_figure("lin_ok", int(dnl_max <= 0.5 and inl_max <= 1))
        print_figure("sndr58_ok", int(sndr >= 58))
        print_figure("sndr60_ok", int(sndr >= 60))
    else:
        draw_terms = dataclasses.replace(conv, offset=0.0, hold_residue=0.0, main_residue=0.0,
                                         copy_residue=0.0, droop=0.0, kick=0.0, kick_square=0.0)
        dnl_draw, inl_draw = adc_model.linearity(draw_terms)
        sndr_draw, _ = adc_model.sine_test(draw_terms, np.random.default_rng(0))
        print_figure("dnl_max_draw_terms_lsb", float(np.max(np.abs(dnl_draw))))
        print_figure("inl_max_draw_terms_lsb", float(np.max(np.abs(inl_draw))))
        print_figure("sndr_draw_terms_db", sndr_draw)
    if with_codes:
        model_codes = adc_model.dc_codes(conv)
        for ideal, model_code, transistor_code in zip(adc_model.DC_CODES, model_codes, measured):
            print(f"input {ideal}.5 LSB: model {model_code:4d}  transistors {transistor_code:4d}")
        print_figure("agree_lsb", int(np.max(np.abs(model_codes - measured))))
    print_figure("model_wall_s", time.monotonic() - start)
    return 0


if __name__ == "__main__":
    sys.exit(main())
