#!/usr/bin/env python3
"""Datasheet plots from the folders of a sign-off run: wake-up, linearity and spectrum."""

import argparse
import csv
import glob
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import adcmeas  # noqa: E402

SIZE = (6.4, 3.6)
DPI = 100


class PlotError(Exception):
    pass


def pyplot():
    """matplotlib, loaded only to draw, so that the readers below run without it."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


# WAKE-UP

def wake_plot(folder, png, label):
    """EN, VDDS, VCM and DRDY of the first wake in a wake run's table."""
    plt = pyplot()
    table = os.path.join(folder, "wake.dat")
    try:
        time_name, columns = adcmeas.load_table(table)
        time = columns[time_name]
        en = adcmeas.column(columns, "v(en)")
        vdds = adcmeas.column(columns, "v(xadc.vdds)")
        vcm = adcmeas.column(columns, "v(xadc.vcm)")
        drdy = adcmeas.column(columns, "v(drdy)")
    except adcmeas.MeasureError as error:
        raise PlotError(str(error))
    vdd = max(en)
    rises = adcmeas.crossings(time, en, vdd / 2, "rise")
    ready = adcmeas.crossings(time, drdy, vdd / 2, "rise")
    if not rises or not ready:
        raise PlotError(f"{table}: no EN rise or no DRDY")
    start = rises[0] - 0.5e-6
    stop = ready[0] + 1.0e-6
    time = np.array(time)
    window = (time >= start) & (time <= stop)
    micro = (time[window] - rises[0]) * 1e6

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.3), sharex=True)
    upper.plot(micro, np.array(en)[window], label="EN")
    upper.plot(micro, np.array(drdy)[window], label="DRDY")
    upper.set_title(f"Wake-up to the first code ({label})", fontsize=10)
    lower.plot(micro, np.array(vdds)[window], label="VDDS", color="C2")
    lower.plot(micro, np.array(vcm)[window], label="VCM", color="C3")
    lower.set_xlabel("time from EN (us)")
    for axis in (upper, lower):
        axis.axvline((ready[0] - rises[0]) * 1e6, color="grey", linestyle=":", linewidth=0.8)
        axis.set_ylabel("V")
        axis.legend(loc="center right", fontsize=8)
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=DPI)
    plt.close(figure)
    return (ready[0] - rises[0]) * 1e6


# LINEARITY AND SPECTRUM

def read_columns(path, names):
    """Named numeric columns of a CSV file the model bench writes."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise PlotError(f"{path}: empty")
    try:
        return [np.array([float(row[name]) for row in rows]) for name in names]
    except (KeyError, ValueError) as error:
        raise PlotError(f"{path}: bad column {error}")


def figure_of(folder, name):
    """A 'name = number' line of the model bench's command log."""
    path = os.path.join(folder, "command.log")
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such log")
    with open(path) as handle:
        for line in handle:
            parts = line.split("=")
            if len(parts) == 2 and parts[0].strip() == name:
                try:
                    return float(parts[1])
                except ValueError:
                    break
    raise PlotError(f"{path}: no figure {name}")


def median_draw(folders):
    """The draw whose SNDR is the median of the run's draws."""
    ranked = sorted(folders, key=lambda folder: figure_of(folder, "sndr_db"))
    return ranked[(len(ranked) - 1) // 2]


def linearity_plot(folder, png, label):
    plt = pyplot()
    code, dnl, inl = read_columns(os.path.join(folder, "linearity.csv"), ("code", "dnl_lsb", "inl_lsb"))
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.3), sharex=True)
    upper.plot(code, dnl, linewidth=0.6)
    upper.set_ylabel("DNL (LSB)")
    upper.set_title(f"Linearity of the median draw ({label})", fontsize=10)
    lower.plot(code, inl, linewidth=0.6, color="C1")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    for axis in (upper, lower):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=DPI)
    plt.close(figure)
    return float(np.max(np.abs(dnl))), float(np.max(np.abs(inl)))


def spectrum_plot(folder, png, label):
    plt = pyplot()
    frequency, power = read_columns(os.path.join(folder, "spectrum.csv"), ("frequency_hz", "power_dbfs"))
    sndr = figure_of(folder, "sndr_db")
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(frequency / 1e3, power, linewidth=0.6)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("dBFS")
    axis.set_ylim(max(-140.0, math.floor(float(np.min(power)) / 10) * 10), 5)
    axis.set_title(f"Spectrum, -0.5 dBFS, SNDR {sndr:.1f} dB ({label})", fontsize=10)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=DPI)
    plt.close(figure)
    return sndr


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/orgel_split", help="a signoff run's output folder")
    parser.add_argument("--label", required=True, help="the run's name for the titles")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    spec = os.path.join(args.run, "spec")
    try:
        wake = wake_plot(os.path.join(spec, "wake", "tt"), os.path.join(args.out, "wake.png"),
                         f"transistors, extracted array, tt, {args.label}")
        print(f"wake.png: first DRDY {wake:.2f} us after EN")
        draws = sorted(glob.glob(os.path.join(spec, "model", "ss_hot_sample_*")))
        if not draws:
            raise PlotError(f"{spec}/model: no draws at ss_hot")
        median = median_draw(draws)
        name = os.path.basename(median)
        title = f"model, ss_hot, draw {name.rsplit('_', 1)[-1]}, {args.label}"
        dnl, inl = linearity_plot(median, os.path.join(args.out, "linearity.png"), title)
        print(f"linearity.png: {name}, |DNL| {dnl:.3f} LSB, |INL| {inl:.3f} LSB")
        sndr = spectrum_plot(median, os.path.join(args.out, "spectrum.png"), title)
        print(f"spectrum.png: {name}, SNDR {sndr:.2f} dB")
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
