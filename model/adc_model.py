import math
import re
from dataclasses import dataclass

import numpy as np

BITS = 10
CODES = 2 ** BITS
PLATES = ([f"m{k}" for k in range(8, -1, -1)] + ["md"]
          + [f"c{k}" for k in range(8, -1, -1)] + ["cd"])
BOLTZMANN = 1.380649e-23
CLOCK = 1 / 2.6e6

# INPUTS
DC_CODES = (1020, 3, 853, 200, 682, 341, 512, 511)  # converted in this order
SAMPLE_RATE = 200e3
SINE_SAMPLES = 4096
SINE_CYCLES = 2039  # prime, so every sample falls on its own phase
SINE_DBFS = -0.5

# BLOCK DECK CONSTANTS
# tb/dac_step.spice samples 0.6 V before its hold step and gives residues in 1.5 V / 1024 at TOP;
# tb/sampler_tau.spice steps by 5 mV from the levels below.
DAC_STEP_VIN = 0.6
DAC_STEP_LSB = 1.5 / 1024
TAU_LEVELS = (0.0, 0.25, 0.5, 0.75, 1.0, 1.25, 1.495)
TAU_STEP = 0.005
# tb/hold_delay.spice ramps through these levels at the hold, each after its mirror level
DELAY_LEVELS = (0.15, 0.75, 1.35)


class ModelError(Exception):
    pass


@dataclass
class Converter:
    """Every term at TOP, in volts as VH - TOP, unless its name says otherwise."""
    vref: float
    plates: dict               # plate capacitance to TOP, F
    c_top: float               # TOP's total capacitance, F
    offset: float = 0.0        # comparator flip referred to the input, less the array's own, V
    noise: float = 0.0         # comparator input noise, V rms (a .noise estimate)
    sampled: float = 0.0       # kT/C of TOP and VH, V rms
    tau: tuple = (0.0,) * len(TAU_LEVELS)  # sampler lag at TAU_LEVELS, s (printed only)
    delay: tuple = (0.0,) * len(DELAY_LEVELS)  # sampling delay at the hold at DELAY_LEVELS, s
    hold_residue: float = 0.0  # hold step with DAC_STEP_VIN sampled, V
    main_residue: float = 0.0  # bit-8 main plate VSS to VREF, V
    copy_residue: float = 0.0  # bit-8 copy plate VREF to VSS, V
    droop: float = 0.0         # d(VH - TOP)/dt in hold, V/s
    kick: float = 0.0          # VH - TOP at the hold per volt of input step, V/V
    kick_square: float = 0.0   # and per volt squared, V/V^2

    def main(self, k):
        return self.plates[f"m{k}"]

    def copy(self, k):
        return self.plates[f"c{k}"]

    @property
    def total(self):
        return sum(self.plates.values())

    @property
    def copy_total(self):
        return sum(self.copy(k) for k in range(9)) + self.plates["cd"]

    @property
    def attenuation(self):
        return self.total / self.c_top

    @property
    def lsb(self):
        return self.vref / CODES


def ideal_converter(vref=1.5, unit=1e-15):
    plates = {plate: unit * (2 ** int(plate[1]) if plate[1].isdigit() else 1) for plate in PLATES}
    return Converter(vref=vref, plates=plates, c_top=sum(plates.values()))


def kt_over_c(c_top, c_hold, temp_c):
    """Noise of VH - TOP sampled on both nodes; the equaliser opens last, which gives the same sum."""
    kelvin = temp_c + 273.15
    return math.sqrt(BOLTZMANN * kelvin * (1 / c_top + 1 / c_hold))


# SAMPLING

def delay_at(conv, vin):
    return np.interp(vin, np.array(DELAY_LEVELS), np.array(conv.delay))


def sampled_sine(conv, amplitude, centre, frequency, times):
    """Input held on the plates: the constant part of the sampling delay is a pure delay, its
    variation with the level the distortion e = -(delay(VIN) - mean) dVIN/dt. The delay is the
    hold's own, after the mirror level, as a sine near Nyquist gives it: the sampler's lag and
    the equaliser's share of TOP's current (tb/hold_delay.spice)."""
    delay = float(np.mean(conv.delay))
    omega = 2 * math.pi * frequency
    vin = centre + amplitude * np.sin(omega * (times - delay))
    slope = amplitude * omega * np.cos(omega * (times - delay))
    return vin - (delay_at(conv, vin) - delay) * slope


# SPLIT-MSB CONVERSION

def hold_step(conv, vin):
    """TOP's move at the hold: copy plates VIN to VREF, main plates VIN to VSS."""
    return (conv.vref * conv.copy_total - conv.total * vin) / conv.c_top


def convert(conv, vin, previous=None, rng=None):
    """Codes for held inputs vin. previous: the input held by the conversion before each one
    (its plates' charge moves VCM into the sampling phase). rng: draws kT/C and comparator noise."""
    vin = np.atleast_1d(np.asarray(vin, dtype=float))
    step = np.zeros_like(vin) if previous is None else vin - np.asarray(previous, dtype=float)
    at_vref = np.full(vin.shape, conv.copy_total)
    held = conv.kick * step + conv.kick_square * step ** 2 - conv.attenuation * conv.offset
    if rng is not None:
        held = held + rng.normal(0.0, conv.sampled, vin.shape)
    residue = conv.hold_residue * hold_step(conv, vin) / hold_step(conv, DAC_STEP_VIN)
    code = np.zeros(vin.shape, dtype=int)
    for decision, bit in enumerate(range(BITS - 1, -1, -1)):
        error = held + residue + conv.droop * (decision + 1) * CLOCK
        if rng is not None:
            error = error + rng.normal(0.0, conv.noise, vin.shape)
        difference = (conv.total * vin - conv.vref * at_vref) / conv.c_top + error
        up = difference > 0
        code += up.astype(int) << bit
        if bit == 0:
            break

        # up: main plate VSS to VREF, down: copy plate VREF to VSS
        main, copy = conv.main(bit - 1), conv.copy(bit - 1)
        at_vref = np.where(up, at_vref + main, at_vref - copy)
        residue = np.where(up, conv.main_residue * main / conv.main(8),
                           -conv.copy_residue * copy / conv.copy(8))
    return code


# STATIC TRANSFER

def transitions(conv):
    """Input level of every code transition T(1)..T(1023), V, noise-free and with no input step.

    The decision that makes code c from c - 1 is that of c's lowest set bit, with the bits above
    as in c: the copy plates below it are still at VREF, so the capacitance at VREF is CD, those
    copy plates and every decided pair above. Its error is that decision's static terms.
    """
    hold_share = conv.hold_residue / hold_step(conv, DAC_STEP_VIN)
    level = np.full(CODES, np.nan)
    for code in range(1, CODES):
        low = (code & -code).bit_length() - 1
        at_vref = conv.plates["cd"] + sum(conv.copy(k) for k in range(low))
        at_vref += sum(conv.main(bit - 1) + conv.copy(bit - 1)
                       for bit in range(low + 1, BITS) if code >> bit & 1)
        decision = BITS - 1 - low
        error = -conv.attenuation * conv.offset + conv.droop * (decision + 1) * CLOCK
        if low == BITS - 1:
            # the hold step's residue scales with the hold step, which is zero at this level less
            # the error itself
            level[code] = (conv.vref * at_vref - conv.c_top * error / (1 - hold_share)) / conv.total
            continue
        if code >> (low + 1) & 1:
            error += conv.main_residue * conv.main(low) / conv.main(8)
        else:
            error -= conv.copy_residue * conv.copy(low) / conv.copy(8)
        level[code] = (conv.vref * at_vref - conv.c_top * error) / conv.total
    return level


def linearity(conv):
    """DNL of codes 1..1022 and INL of transitions 1..1023 against the endpoint LSB."""
    level = transitions(conv)
    top = CODES - 1
    lsb = (level[top] - level[1]) / (top - 1)
    dnl = np.diff(level[1:]) / lsb - 1
    inl = (level[1:] - level[1]) / lsb - np.arange(top)
    return dnl, inl


# SPECTRUM

def sndr_db(codes, cycles):
    """SNDR of a coherent record: the signal bin against every other bin but DC."""
    spectrum = np.abs(np.fft.rfft(codes - np.mean(codes))) ** 2
    spectrum[1:-1] *= 2
    signal = spectrum[cycles]
    return 10 * math.log10(signal / (spectrum[1:].sum() - signal))


def spectrum_dbfs(codes):
    """Power of each bin of a coherent record against a full-scale sine, DC removed."""
    spectrum = np.abs(np.fft.rfft(codes - np.mean(codes))) ** 2
    spectrum[1:-1] *= 2
    full_scale = (CODES / 2) ** 2 * len(codes) ** 2 / 2
    return 10 * np.log10(np.maximum(spectrum, 1e-30) / full_scale)


def sine_codes(conv, rng=None):
    """Codes of the coherent -0.5 dBFS sine near Nyquist, and its frequency."""
    times = np.arange(SINE_SAMPLES) / SAMPLE_RATE
    frequency = SINE_CYCLES * SAMPLE_RATE / SINE_SAMPLES
    amplitude = conv.vref / 2 * 10 ** (SINE_DBFS / 20)
    vin = sampled_sine(conv, amplitude, conv.vref / 2, frequency, times)
    return convert(conv, vin, np.roll(vin, 1), rng), frequency


def sine_test(conv, rng=None):
    codes, frequency = sine_codes(conv, rng)
    return sndr_db(codes, SINE_CYCLES), frequency


def dc_codes(conv):
    """The eight DC inputs at (k + 0.5) LSB in the bench's order, from plates parked at VSS."""
    vin = (np.array(DC_CODES) + 0.5) * conv.lsb
    return convert(conv, vin, np.concatenate(([0.0], vin[:-1])))


# BLOCK RUN OUTPUTS

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


def read_figures(path, names):
    """Lines 'name = number' of a block run's log; each name once, every one present."""
    try:
        with open(path, errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}")
    if not text.strip():
        raise ModelError(f"{path}: empty log")
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise ModelError(f"{path}: {name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise ModelError(f"{path}: {name} is not a number: {value}")
        if not math.isfinite(number):
            raise ModelError(f"{path}: {name} is {value}")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"{path}: no {', '.join(missing)}")
    return found


def converter_from_runs(logs, vref, temp_c):
    """The model's parameters from the block runs of one corner and sample.

    logs maps a deck's name to its log. array_weights, comparator_noise, hold_cap and hold_delay
    are needed; hold_kick, sampler_tau, comparator_offset, dac_step and hold_droop are taken where
    given, and their terms are zero otherwise.
    """
    weights = read_figures(logs["array_weights"], ["c_top_ff"] + [f"c_ff_{p}" for p in PLATES])
    plates = {plate: weights[f"c_ff_{plate}"] * 1e-15 for plate in PLATES}
    conv = Converter(vref=vref, plates=plates, c_top=weights["c_top_ff"] * 1e-15)
    if any(value <= 0 for value in plates.values()) or conv.total >= conv.c_top:
        raise ModelError(f"{logs['array_weights']}: plate capacitances do not fit TOP's")

    conv.noise = read_figures(logs["comparator_noise"], ["noise_uv"])["noise_uv"] * 1e-6
    hold = read_figures(logs["hold_cap"], ["c_hold_ff"])["c_hold_ff"] * 1e-15
    conv.sampled = kt_over_c(conv.c_top, hold, temp_c)
    delay = read_figures(logs["hold_delay"], [f"delay_{k}_ns" for k in range(len(DELAY_LEVELS))])
    conv.delay = tuple(delay[f"delay_{k}_ns"] * 1e-9 for k in range(len(DELAY_LEVELS)))

    if "hold_kick" in logs:
        # input steps of +VREF/2, -VREF/2 and none
        held = read_figures(logs["hold_kick"], ["d_up_uv", "d_down_uv", "d_still_uv"])
        up = (held["d_up_uv"] - held["d_still_uv"]) * 1e-6
        down = (held["d_down_uv"] - held["d_still_uv"]) * 1e-6
        step = vref / 2
        conv.kick = (up - down) / (2 * step)
        conv.kick_square = (up + down) / (2 * step ** 2)
    if "sampler_tau" in logs:
        tau = read_figures(logs["sampler_tau"], [f"tau_{k}" for k in range(len(TAU_LEVELS))])
        conv.tau = tuple(tau[f"tau_{k}"] * 1e-9 for k in range(len(TAU_LEVELS)))
    if "comparator_offset" in logs:
        # the search flips the MSB, whose threshold the array's weights already move
        flip = read_figures(logs["comparator_offset"], ["vin_offset_mv"])["vin_offset_mv"] * 1e-3
        msb = vref * conv.copy_total / conv.total - vref / 2
        conv.offset = flip - msb
    if "dac_step" in logs:
        residues = read_figures(logs["dac_step"], ["hold_err_lsb", "m8_err_lsb", "c8_err_lsb"])
        conv.hold_residue = residues["hold_err_lsb"] * DAC_STEP_LSB
        conv.main_residue = residues["m8_err_lsb"] * DAC_STEP_LSB
        conv.copy_residue = residues["c8_err_lsb"] * DAC_STEP_LSB
    if "hold_droop" in logs:
        conv.droop = read_figures(logs["hold_droop"], ["droop_v_per_s"])["droop_v_per_s"]
    return conv
