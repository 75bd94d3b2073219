#!/usr/bin/env python3
"""The model's codes for the holds of the near-Nyquist transistor run, against the transistors'."""

import argparse
import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import adcmeas  # noqa: E402
import model_bench  # noqa: E402
from model import adc_model  # noqa: E402

# the block runs of a nominal model run, less the transistor codes
MODEL_DECKS = tuple(name for name in model_bench.NOMINAL_DECKS if name != "codes")


def model_codes(conv, vin, slope):
    """Noise-free codes of the inputs at the holds, each moved by its delay after the fall of TPR,
    which is where both the transistor run and the hold_delay deck take the hold."""
    held = vin - adc_model.delay_at(conv, vin) * slope
    previous = np.concatenate(([0.0], held[:-1]))  # the first conversion follows a wake
    return adc_model.convert(conv, held, previous)


def spread(codes, vin, slope, lsb):
    """rms of code + 0.5 - VIN/LSB about a fitted offset and delay, as the nyquist bench takes it."""
    error = codes + 0.5 - vin / lsb
    design = np.array([np.ones_like(error), slope / lsb]).T
    fit, _, _, _ = np.linalg.lstsq(design, error, rcond=None)
    return float(np.sqrt(np.mean((error - design @ fit) ** 2)))


def compare(samples, conv):
    if len(samples) < 4:
        raise adcmeas.MeasureError(f"{len(samples)} codes: too few to compare")
    transistor = np.array([code for _, code, _, _ in samples])
    vin = np.array([value for _, _, value, _ in samples])
    slope = np.array([value for _, _, _, value in samples])
    model = model_codes(conv, vin, slope)
    quantiser = np.floor(vin / conv.lsb)
    figures = {
        "codes": len(samples),
        "agree_max_lsb": int(np.max(np.abs(model - transistor))),
        "agree_count": int(np.sum(model == transistor)),
        "transistor_spread_lsb": spread(transistor, vin, slope, conv.lsb),
        "model_spread_lsb": spread(model, vin, slope, conv.lsb),
        "quantiser_spread_lsb": spread(quantiser, vin, slope, conv.lsb),
    }
    return model, transistor, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--transistors", required=True, help="run folder of the nyquist bench")
    parser.add_argument("--model", required=True, help="run folder of a nominal model run")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--vref", type=float, required=True)
    parser.add_argument("--temp", type=float, required=True)
    parser.add_argument("--clock", type=float, default=1 / 2.6e6)
    args = parser.parse_args(argv)
    try:
        samples = adcmeas.nyquist_samples(os.path.join(args.transistors, "nyquist.dat"), args.vdd,
                                          os.path.join(args.transistors, "run.log"), args.clock)
        logs = {name: os.path.join(args.model, f"{name}.log") for name in MODEL_DECKS}
        conv = adc_model.converter_from_runs(logs, args.vref, args.temp)
        model, transistor, figures = compare(samples, conv)
    except (adcmeas.MeasureError, adc_model.ModelError) as error:
        print(f"nyquist_model: {error}", file=sys.stderr)
        return 1
    for (hold, _, vin, _), mine, theirs in zip(samples, model, transistor):
        print(f"hold at {hold * 1e6:8.3f} us, {vin:.4f} V: model {mine:4d}  transistors {theirs:4d}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
