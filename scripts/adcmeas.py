#!/usr/bin/env python3
"""Figures of the converter benches from the tables their decks write with wrdata."""

import argparse
import math
import os
import sys

BITS = 10
DATA_NAMES = [f"v(d{bit})" for bit in range(BITS - 1, -1, -1)]
RAIL_MARGIN = 0.1  # share of the supply a latch output may sit from its rail
SLEEP_NOT_GATED = ("v(xadc.vdds)", "v(xadc.cmp)", "v(xadc.cmpb)", "v(xadc.top)", "v(xadc.vh)",
                   "v(xadc.vcm)")


class MeasureError(Exception):
    pass


# TABLE

def load_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such table")
    with open(path) as handle:
        header = handle.readline().split()
        if len(header) < 2:
            raise MeasureError(f"{path}: no column names")
        columns = {name: [] for name in header}
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, {len(header)} names")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number")
            for name, value in zip(header, values):
                columns[name].append(value)
    time = columns.get(header[0])
    if len(time) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    # ngspice may write a breakpoint twice at the same time, so only a step back is an error
    if any(b < a for a, b in zip(time, time[1:])):
        raise MeasureError(f"{path}: time runs backwards")
    if time[-1] <= time[0]:
        raise MeasureError(f"{path}: no time span")
    return header[0], columns


def column(columns, name):
    if name not in columns:
        raise MeasureError(f"column {name} missing")
    return columns[name]


# WAVEFORM HELPERS

def crossings(time, values, level, edge):
    """Times where values cross level, edge 'rise' or 'fall', linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise ValueError(edge)
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if edge == "rise" and before < level <= after or edge == "fall" and before > level >= after:
            share = (level - before) / (after - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def value_at(time, values, when):
    """Linear interpolation of values at time when."""
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"time {when:g} outside the run")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = (when - time[low]) / span if span > 0 else 0.0
    return values[low] + share * (values[high] - values[low])


def average(time, values, start, stop):
    """Time average of values between start and stop (trapezoids, interpolated ends)."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g}..{stop:g} outside the run")
    points = [(start, value_at(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < stop]
    points.append((stop, value_at(time, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


# CODES

def read_codes(time, columns, vdd):
    """Codes on D9..D0, read at each falling edge of DRDY, when they have been stable a cycle."""
    level = vdd / 2
    drdy = column(columns, "v(drdy)")
    bits = [column(columns, name) for name in DATA_NAMES]
    codes = []
    for when in crossings(time, drdy, level, "fall"):
        code = 0
        for values in bits:
            voltage = value_at(time, values, when)
            if RAIL_MARGIN * vdd < voltage < (1 - RAIL_MARGIN) * vdd:
                raise MeasureError(f"data bit at {voltage:.3f} V at {when:g} s")
            code = 2 * code + (1 if voltage > level else 0)
        codes.append((when, code))
    return codes


def worst_error(codes, expected):
    """Largest |code - expected| with the codes taken in order; every conversion counts."""
    if len(codes) != len(expected):
        raise MeasureError(f"{len(codes)} codes for {len(expected)} inputs")
    return max(abs(code - ideal) for (_, code), ideal in zip(codes, expected))


def parse_expect(text, optional_allowed):
    """(code, optional) for each comma-separated entry; "N?" is a conversion that a runt may
    abort, so that it presents no code."""
    entries = []
    for item in text.split(","):
        item = item.strip()
        optional = item.endswith("?")
        if optional and not optional_allowed:
            raise MeasureError(f"'{item}': no conversion may be left out here")
        number = item[:-1] if optional else item
        if not number.isdigit():
            raise MeasureError(f"'{item}' is not a code")
        entries.append((int(number), optional))
    if not entries or all(optional for _, optional in entries):
        raise MeasureError("no code that must be presented")
    return entries


def expected_codes(codes, entries):
    """The ideal codes in order for the codes presented: every entry, or the required ones alone
    when every conversion that may be aborted was."""
    everything = [code for code, _ in entries]
    required = [code for code, optional in entries if not optional]
    if len(codes) == len(everything):
        return everything
    if len(codes) == len(required):
        return required
    raise MeasureError(f"{len(codes)} codes for {len(required)} to {len(everything)} conversions")


# LATCH AND OPERATING POINT CHECKS

def check_latch(time, columns, vdd, strobe_times):
    """The comparator's latch sits on its rails, one output high and one low, at each read."""
    out = column(columns, "v(xadc.cmp)")
    outb = column(columns, "v(xadc.cmpb)")
    for when in strobe_times:
        high = value_at(time, out, when)
        low = value_at(time, outb, when)
        for voltage in (high, low):
            if RAIL_MARGIN * vdd < voltage < (1 - RAIL_MARGIN) * vdd:
                raise MeasureError(f"latch output at {voltage:.3f} V at {when:g} s")
        if (high > vdd / 2) == (low > vdd / 2):
            raise MeasureError(f"latch outputs equal at {when:g} s")


def check_log(path):
    """A failed operating point becomes a transient one in ngspice: that fails the bench."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no simulation log")
    with open(path, errors="replace") as handle:
        text = handle.read()
    for mark in ("Transient op started", "Operating point failed", "simulation(s) aborted",
                 "timestep too small"):
        if mark in text:
            raise MeasureError(f"simulation log: {mark}")


# DRIVER TIMING AND TOP PLATE

def driver_margins(time, columns, vdd, vref):
    """Time from the sampler turning off to the first plate driver conducting, at each start.

    The sampler is off once its NMOS gate line (smp_gn) is below RAIL_MARGIN of the supply and
    its PMOS gate line (smp_gp) above VREF, so no input in range passes either half. A driver
    conducts from its NMOS gate (ng_*) above RAIL_MARGIN of the supply or its PMOS gate (pg_*)
    below VREF less that margin. A driver that conducts while the sampler is still on gives a
    negative margin.
    """
    margin = RAIL_MARGIN * vdd
    signals = [("smp_gn", "sampler", margin, True), ("smp_gp", "sampler", vref, False)]
    nmos = sorted(name for name in columns if name.startswith("ng_"))
    pmos = sorted(name for name in columns if name.startswith("pg_"))
    if not nmos or not pmos:
        raise MeasureError("no driver gates saved")
    signals += [(name, "driver", margin, True) for name in nmos]
    signals += [(name, "driver", vref - margin, False) for name in pmos]

    # every crossing of a conducting level, in time order
    conducting, members, events = {}, {"sampler": [], "driver": []}, []
    for name, group, level, high_conducts in signals:
        values = column(columns, name)
        conducting[name] = values[0] > level if high_conducts else values[0] < level
        members[group].append(name)
        for when in crossings(time, values, level, "rise"):
            events.append((when, name, group, high_conducts))
        for when in crossings(time, values, level, "fall"):
            events.append((when, name, group, not high_conducts))
    events.sort(key=lambda event: event[0])

    def group_on(group):
        return any(conducting[name] for name in members[group])

    sampler_on, driver_on = group_on("sampler"), group_on("driver")
    sampler_off_at, tracked, waiting, margins = None, False, None, []
    for when, name, group, now in events:
        conducting[name] = now
        if group == "sampler":
            on = group_on("sampler")
            if sampler_on and not on:
                sampler_off_at = when
                if waiting is not None:
                    margins.append(waiting - when)
                    waiting = None
            elif on and not sampler_on:
                tracked = True
            sampler_on = on
        else:
            on = group_on("driver")
            if on and not driver_on and tracked:
                tracked = False
                if sampler_on:
                    waiting = when
                else:
                    margins.append(when - sampler_off_at)
            driver_on = on
    if waiting is not None:
        raise MeasureError(f"a driver conducts from {waiting:g} s with the sampler on to the end")
    if not margins:
        raise MeasureError("no conversion start: the sampler never turned off before a driver")
    return margins


def top_lowest(columns):
    """Lowest top-plate voltage over the run."""
    return min(column(columns, "v(xadc.top)"))


# BENCHES

def presented(table, vdd, log):
    """A converter run's table: its time, columns, codes in order, and the rising edges of CLK
    and DRDY."""
    check_log(log)
    _, columns = load_table(table)
    time = column(columns, next(iter(columns)))
    codes = read_codes(time, columns, vdd)
    reads = crossings(time, column(columns, "v(clk)"), vdd / 2, "rise")
    readies = crossings(time, column(columns, "v(drdy)"), vdd / 2, "rise")
    return time, columns, codes, reads, readies


def converted(table, expected, vdd, log):
    """As presented, with the worst error against the expected codes."""
    time, columns, codes, reads, readies = presented(table, vdd, log)
    return time, columns, codes, worst_error(codes, expected), reads, readies


def codes_bench(table, expected, vdd, vref, log, clock_period):
    time, columns, codes, error, reads, readies = converted(table, expected, vdd, log)
    if not readies:
        raise MeasureError("no DRDY")
    # the latch is read at every rising edge from the first conversion's decisions on
    first_decision = readies[0] - 12 * clock_period
    check_latch(time, columns, vdd, [t - 1e-9 for t in reads if t > first_decision])
    power = column(columns, "ptot")
    reference = column(columns, "pref")
    start, stop = readies[0], readies[-1]
    if stop <= start:
        raise MeasureError("one conversion only: no window for power")
    top = column(columns, "v(xadc.top)")
    figures = {
        "err_max_lsb": error,
        "p_total_uw": average(time, power, start, stop) * 1e6,
        "p_ref_uw": average(time, reference, start, stop) * 1e6,
        "top_min_v": top_lowest(columns),
        "top_max_v": max(top),
        "drv_margin_ns": min(driver_margins(time, columns, vdd, vref)) * 1e9,
    }
    return codes, figures


def runt_bench(table, entries, vdd, log, clock_period):
    """Every code presented with DRDY around EN-low pulses, against its ideal code in order; a
    conversion that presents no code must be one that the entries mark as optional."""
    time, columns, codes, reads, readies = presented(table, vdd, log)
    expected = expected_codes(codes, entries)
    error = worst_error(codes, expected)
    strobes = [t - 1e-9 for ready in readies for t in reads if ready - 10 * clock_period < t < ready]
    check_latch(time, columns, vdd, strobes)
    return codes, expected, {"err_max_lsb": error, "top_min_v": top_lowest(columns)}


def nyquist_samples(table, vdd, log, clock_period):
    """(hold, code, source voltage, source slope) of each conversion of the near-Nyquist deck.

    The hold of a conversion, the fall of TPR, is 11.5 cycles before the fall of its DRDY, also
    after a wake, whose extra cycles come before it.
    """
    check_log(log)
    _, columns = load_table(table)
    time = column(columns, next(iter(columns)))
    codes = read_codes(time, columns, vdd)
    holds = crossings(time, column(columns, "v(xadc.tprk)"), vdd / 2, "fall")
    source = column(columns, "v(vin_src)")
    step = 2 * clock_period / 100
    samples = []
    for when, code in codes:
        aim = when - 11.5 * clock_period
        hold = min(holds, key=lambda instant: abs(instant - aim), default=None)
        if hold is None or abs(hold - aim) > clock_period / 2:
            raise MeasureError(f"no TPR fall near {aim:g} s for the code read at {when:g} s")
        slope = (value_at(time, source, hold + step) - value_at(time, source, hold - step)) / (2 * step)
        samples.append((hold, code, value_at(time, source, hold), slope))
    return samples


def nyquist_bench(table, vdd, vref, log, clock_period):
    """Each code against the source voltage at its sampling instant.

    The plates lag the source by the sampler's time constant, so each error is fitted as an
    offset plus a common delay times the source's slope at the hold; what is left is
    quantisation and the sampling error that moves with the input.
    """
    samples = nyquist_samples(table, vdd, log, clock_period)
    if len(samples) < 4:
        raise MeasureError(f"{len(samples)} codes: too few to fit an offset and a delay")
    lsb = vref / 1024
    codes = [(hold, code) for hold, code, _, _ in samples]
    errors = [code + 0.5 - vin / lsb for _, code, vin, _ in samples]
    slopes = [slope / lsb for _, _, _, slope in samples]

    # error = offset - delay * slope, by least squares
    count = len(errors)
    mean_error = sum(errors) / count
    mean_slope = sum(slopes) / count
    spread = sum((slope - mean_slope) ** 2 for slope in slopes)
    if spread <= 0:
        raise MeasureError("the source has the same slope at every hold: no delay to fit")
    delay = -sum((slope - mean_slope) * (error - mean_error)
                 for slope, error in zip(slopes, errors)) / spread
    offset = mean_error + delay * mean_slope
    residual = [error - offset + delay * slope for error, slope in zip(errors, slopes)]
    figures = {
        "codes": count,
        "delay_ns": delay * 1e9,
        "err_mean_lsb": offset,
        "err_rms_lsb": math.sqrt(sum(value * value for value in residual) / count),
        "err_max_lsb": max(abs(value) for value in residual),
    }
    return list(zip(codes, residual)), figures


def wake_bench(table, vdd, log, clock_period):
    """Per wake: the first code against the next (settled) one, enable to first DRDY, and the
    supply plus reference energy over that time."""
    check_log(log)
    _, columns = load_table(table)
    time = column(columns, next(iter(columns)))
    enables = crossings(time, column(columns, "v(en)"), vdd / 2, "rise")
    if not enables:
        raise MeasureError("no enable")
    codes = read_codes(time, columns, vdd)
    readies = crossings(time, column(columns, "v(drdy)"), vdd / 2, "rise")
    power = column(columns, "ptot")
    bounds = enables[1:] + [time[-1]]
    first_errors, periods, energies, rows = [], [], [], []
    for enable, bound in zip(enables, bounds):
        wake_codes = [code for when, code in codes if enable < when < bound]
        wake_readies = [when for when in readies if enable < when < bound]
        if len(wake_codes) < 2 or not wake_readies:
            raise MeasureError(f"fewer than two codes after the enable at {enable:g} s")
        first_errors.append(abs(wake_codes[0] - wake_codes[1]))
        periods.append((wake_readies[0] - enable) / (13 * clock_period))
        energies.append(average(time, power, enable, wake_readies[0]) * (wake_readies[0] - enable))
        rows.append((enable, wake_codes[0], wake_codes[1], periods[-1], energies[-1]))
    reads = crossings(time, column(columns, "v(clk)"), vdd / 2, "rise")
    strobes = []
    for enable, ready in zip(enables, [min(r for r in readies if r > e) for e in enables]):
        strobes += [t - 1e-9 for t in reads if ready - 10 * clock_period < t < ready]
    check_latch(time, columns, vdd, strobes)
    return rows, {"first_err_lsb": max(first_errors), "first_code_periods": max(periods),
                  "wake_energy_nj": max(energies) * 1e9, "top_min_v": top_lowest(columns)}


def sleep_bench(table, vdd, log, clock_period, cycles, decisions=None):
    """Power-down entered from a conversion: the lowest and highest TOP and VH from EN's fall on,
    and supply plus reference current and the input's current averaged over whole clock cycles at
    the end of the run."""
    check_log(log)
    _, columns = load_table(table)
    time = column(columns, next(iter(columns)))
    falls = crossings(time, column(columns, "v(en)"), vdd / 2, "fall")
    if len(falls) != 1:
        raise MeasureError(f"{len(falls)} falling edges of EN, one expected")
    entry = falls[0]
    if decisions is not None:
        rises = [t for t in crossings(time, column(columns, "v(en)"), vdd / 2, "rise") if t < entry]
        if not rises:
            raise MeasureError("no enable before the power-down")
        strobes = [t for t in crossings(time, column(columns, "v(xadc.cclk)"), vdd / 2, "rise")
                   if rises[-1] < t < entry]
        if len(strobes) != decisions:
            raise MeasureError(f"{len(strobes)} decisions before the power-down, {decisions} expected")
    stop = time[-1]
    start = stop - cycles * clock_period
    if start <= entry:
        raise MeasureError("averaging window starts before the power-down")
    current = average(time, column(columns, "itot"), start, stop)
    # the input's current may flow either way: its size is the figure
    input_current = average(time, column(columns, "ivin"), start, stop)
    window = [index for index, t in enumerate(time) if t >= start]
    after = [index for index, t in enumerate(time) if t >= entry]
    gated = [name for name in columns if name.startswith("v(xadc.") and name not in SLEEP_NOT_GATED]
    if not gated:
        raise MeasureError("no gated control saved")
    check_latch(time, columns, vdd, [start, (start + stop) / 2, stop])
    if value_at(time, column(columns, "v(xadc.cmp)"), stop) > vdd / 2:
        raise MeasureError("comparator output high in power-down")
    top = column(columns, "v(xadc.top)")
    hold = column(columns, "v(xadc.vh)")
    vdds = column(columns, "v(xadc.vdds)")
    return {
        "i_sleep_na": current * 1e9,
        "i_vin_na": abs(input_current) * 1e9,
        "vdds_v": max(vdds[index] for index in window),
        "gated_max_v": max(columns[name][index] for name in gated for index in window),
        "entry_top_min_v": min(top[index] for index in after),
        "entry_vh_min_v": min(hold[index] for index in after),
        "entry_below_vdd_v": vdd - max(max(top[index], hold[index]) for index in after),
    }


def deck_seconds(deck, table):
    """Wall time of a run: from the deck signoff wrote to the table the deck wrote last."""
    for path in (deck, table):
        if not os.path.isfile(path):
            raise MeasureError(f"{path}: missing, no run time")
    seconds = os.path.getmtime(table) - os.path.getmtime(deck)
    if seconds < 0:
        raise MeasureError("table older than its deck")
    return seconds


def in_run_folder(path):
    """Relative paths name files in the run folder that signoff gives in SIGNOFF_DIR."""
    return path if os.path.isabs(path) else os.path.join(os.environ.get("SIGNOFF_DIR", "."), path)


def supply_voltage(given):
    vdd = given if given is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vdd) or vdd <= 0:
        raise MeasureError("no supply voltage (SIGNOFF_VDD or --vdd)")
    return vdd


def reference_voltage(given):
    vref = given if given is not None else float(os.environ.get("SIGNOFF_VREF", "nan"))
    if not math.isfinite(vref) or vref <= 0:
        raise MeasureError("no reference voltage (SIGNOFF_VREF or --vref)")
    return vref


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["codes", "runt", "wake", "sleep", "nyquist"])
    parser.add_argument("--table", required=True)
    parser.add_argument("--log", required=True)
    parser.add_argument("--expect", help="codes, runt: ideal codes in order, comma separated; "
                        "runt: N? for a conversion that may present no code")
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--vref", type=float, default=None, help="codes: reference voltage")
    parser.add_argument("--clock", type=float, default=1 / 2.6e6, help="clock period in s")
    parser.add_argument("--cycles", type=int, default=13, help="sleep: cycles averaged")
    parser.add_argument("--decisions", type=int, default=None,
                        help="sleep: decisions strobed between EN's rise and its fall")
    args = parser.parse_args(argv)
    args.table = in_run_folder(args.table)
    args.log = in_run_folder(args.log)
    try:
        vdd = supply_voltage(args.vdd)
        if args.bench in ("codes", "runt"):
            if not args.expect:
                raise MeasureError(f"{args.bench} needs --expect")
            entries = parse_expect(args.expect, optional_allowed=args.bench == "runt")
            if args.bench == "codes":
                expected = [code for code, _ in entries]
                vref = reference_voltage(args.vref)
                codes, figures = codes_bench(args.table, expected, vdd, vref, args.log, args.clock)
            else:
                codes, expected, figures = runt_bench(args.table, entries, vdd, args.log, args.clock)
            for (when, code), ideal in zip(codes, expected):
                print(f"code at {when * 1e6:8.3f} us: {code:4d}  ideal {ideal:4d}  "
                      f"error {code - ideal:+d}")
        elif args.bench == "wake":
            rows, figures = wake_bench(args.table, vdd, args.log, args.clock)
            for enable, first, settled, periods, energy in rows:
                print(f"enable at {enable * 1e6:8.3f} us: first {first:4d}  settled {settled:4d}  "
                      f"after {periods:.3f} periods, {energy * 1e9:.4f} nJ")
        elif args.bench == "nyquist":
            rows, figures = nyquist_bench(args.table, vdd, reference_voltage(args.vref), args.log,
                                          args.clock)
            for (when, code), error in rows:
                print(f"hold at {when * 1e6:8.3f} us: code {code:4d}  error {error:+.3f} LSB")
        else:
            figures = sleep_bench(args.table, vdd, args.log, args.clock, args.cycles, args.decisions)
    except (MeasureError, ValueError) as error:
        print(f"adcmeas: {error}", file=sys.stderr)
        return 1
    # the run's wall time goes to the log beside the figures, for the CI record of bench times
    try:
        seconds = deck_seconds(in_run_folder("run.sp"), args.table)
    except MeasureError as error:
        print(f"adcmeas: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"deck_wall_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
