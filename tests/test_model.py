import contextlib
import dataclasses
import io
import math
import os
import sys
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
from model import adc_model  # noqa: E402
import model_bench  # noqa: E402

CASES = os.path.join(HERE, "cases")


def case(name):
    return os.path.join(CASES, f"model_{name}.log")


def heavy(plate, units=1):
    conv = adc_model.ideal_converter()
    plates = dict(conv.plates)
    plates[plate] += units * 1e-15
    return dataclasses.replace(conv, plates=plates, c_top=sum(plates.values()))


class Ideal(unittest.TestCase):
    def test_linear(self):
        dnl, inl = adc_model.linearity(adc_model.ideal_converter())
        self.assertEqual(len(dnl), 1022)
        self.assertEqual(len(inl), 1023)
        self.assertLess(np.max(np.abs(dnl)), 1e-9)
        self.assertLess(np.max(np.abs(inl)), 1e-9)

    def test_floor(self):
        conv = adc_model.ideal_converter()
        vin = (np.arange(adc_model.CODES) + 0.5) * conv.lsb
        self.assertTrue(np.array_equal(adc_model.convert(conv, vin), np.arange(adc_model.CODES)))
        self.assertEqual(list(adc_model.dc_codes(conv)), list(adc_model.DC_CODES))

    def test_quantiser_sndr(self):
        # 6.02 N + 1.76 dB less 0.5 dB
        sndr, frequency = adc_model.sine_test(adc_model.ideal_converter())
        self.assertAlmostEqual(sndr, 61.46, delta=0.2)
        self.assertAlmostEqual(frequency, 2039 / 4096 * 200e3, places=6)


class Weights(unittest.TestCase):
    # Main bit-8 plate one unit heavy: total 1025 units, T(511) = 511, T(512) = 512 (copy
    # plates and CD) and T(513) = 514 units of VREF / 1025; the endpoint LSB is 1023 / 1022 units.
    def test_main_heavy_widens_code_512(self):
        dnl, _ = adc_model.linearity(heavy("m8"))
        self.assertAlmostEqual(dnl[512 - 1], 2 * 1022 / 1023 - 1, places=9)
        self.assertAlmostEqual(dnl[511 - 1], 1022 / 1023 - 1, places=9)

    # Copy bit-8 plate heavy moves the MSB level up instead: code 511 widens.
    def test_copy_heavy_widens_code_511(self):
        dnl, _ = adc_model.linearity(heavy("c8"))
        self.assertAlmostEqual(dnl[511 - 1], 2 * 1022 / 1023 - 1, places=9)
        self.assertAlmostEqual(dnl[512 - 1], 1022 / 1023 - 1, places=9)

    def test_transitions_are_the_conversion(self):
        # static terms of every kind, and the converter must flip at each level it reports
        rng = np.random.default_rng(5)
        conv = adc_model.ideal_converter()
        plates = {name: value * (1 + 0.004 * rng.standard_normal())
                  for name, value in conv.plates.items()}
        conv = dataclasses.replace(conv, plates=plates, c_top=1.05 * sum(plates.values()),
                                   offset=0.3e-3, droop=40.0, hold_residue=0.3e-3,
                                   main_residue=0.2e-3, copy_residue=0.1e-3)
        level = adc_model.transitions(conv)
        codes = np.arange(1, adc_model.CODES)
        margin = 1e-9
        self.assertTrue(np.array_equal(adc_model.convert(conv, level[1:] + margin), codes))
        self.assertTrue(np.array_equal(adc_model.convert(conv, level[1:] - margin), codes - 1))

    def test_agrees_with_dacmeas(self):
        import dacmeas
        conv = heavy("m5", 0.3)
        steps = {name: value * 1e15 for name, value in conv.plates.items()}
        dacmeas_level = dacmeas.transitions(steps)
        level = adc_model.transitions(conv) / conv.vref * conv.total * 1e15
        for code in (1, 31, 32, 33, 511, 512, 1023):
            self.assertAlmostEqual(level[code], dacmeas_level[code], places=9)


class Terms(unittest.TestCase):
    def test_offset_shifts_codes_down(self):
        conv = adc_model.ideal_converter()
        late = dataclasses.replace(conv, offset=2 * conv.lsb)
        early = dataclasses.replace(conv, offset=-1.2 * conv.lsb)
        self.assertEqual(list(adc_model.dc_codes(late)), [c - 2 for c in adc_model.DC_CODES])
        self.assertEqual(list(adc_model.dc_codes(early)), [c + 1 for c in adc_model.DC_CODES])

    def test_kick_follows_the_step(self):
        conv = dataclasses.replace(adc_model.ideal_converter(), kick=0.8 * 1.5 / 1024)
        vin = np.array([100.5, 900.5]) * conv.lsb
        rising = adc_model.convert(conv, vin, vin - 1.0)
        falling = adc_model.convert(conv, vin, vin + 1.0)
        self.assertEqual(list(rising), [101, 901])
        self.assertEqual(list(falling), [99, 899])

    def test_droop_late_decisions(self):
        # VH - TOP rising by 0.6 LSB over ten cycles lowers the bit-0 level by 0.6 LSB
        conv = adc_model.ideal_converter()
        rate = 0.6 * conv.lsb / (10 * adc_model.CLOCK)
        level = adc_model.transitions(dataclasses.replace(conv, droop=rate)) / conv.lsb
        self.assertAlmostEqual(level[513], 513 - 0.6, places=9)
        self.assertAlmostEqual(level[512], 512 - 0.06, places=9)

    def test_constant_delay_is_a_delay(self):
        conv = adc_model.ideal_converter()
        lagged = dataclasses.replace(conv, delay=(20e-9,) * len(adc_model.DELAY_LEVELS))
        self.assertAlmostEqual(adc_model.sine_test(lagged)[0], adc_model.sine_test(conv)[0],
                               delta=0.05)

    def test_delay_slope_sign(self):
        # a delay rising with VIN: on a rising edge above mid-scale the plates hold less than VIN
        slope = 2e-9  # s/V
        conv = dataclasses.replace(adc_model.ideal_converter(),
                                   delay=tuple(10e-9 + slope * v for v in adc_model.DELAY_LEVELS))
        delay = float(np.mean(conv.delay))
        frequency, amplitude = 100e3, 0.7
        when = 1 / (12 * frequency) + delay  # 30 degrees into the rise
        held = adc_model.sampled_sine(conv, amplitude, 0.75, frequency, np.array([when]))[0]
        vin = 0.75 + amplitude / 2
        variation = slope * (vin - np.mean(adc_model.DELAY_LEVELS))
        expected = vin - variation * amplitude * 2 * math.pi * frequency * math.cos(math.pi / 6)
        self.assertAlmostEqual(held, expected, places=12)
        self.assertLess(held, vin)

    def test_delay_slope_sndr(self):
        # delay = d0 + g VIN gives e = -g A^2 w sin(2wt) / 2, a second harmonic of 2 LSB here
        conv = adc_model.ideal_converter()
        amplitude = conv.vref / 2 * 10 ** (-0.5 / 20)
        omega = 2 * math.pi * 2039 / 4096 * 200e3
        slope = 2 * 2 * conv.lsb / (amplitude ** 2 * omega)
        conv = dataclasses.replace(conv,
                                   delay=tuple(10e-9 + slope * v for v in adc_model.DELAY_LEVELS))
        signal = (amplitude / conv.lsb) ** 2 / 2
        expected = 10 * math.log10(signal / (1 / 12 + 2 ** 2 / 2))
        self.assertAlmostEqual(adc_model.sine_test(conv)[0], expected, delta=0.3)

    def test_spectrum_full_scale(self):
        # the quantiser's own record: the sine's bin at -0.5 dBFS
        codes, _ = adc_model.sine_codes(adc_model.ideal_converter())
        power = adc_model.spectrum_dbfs(codes)
        self.assertAlmostEqual(power[adc_model.SINE_CYCLES], -0.5, delta=0.01)
        self.assertLess(np.max(np.delete(power, adc_model.SINE_CYCLES)[1:]), -70)

    def test_noise_lowers_sndr_by_its_power(self):
        # 0.3 LSB rms of comparator noise on every decision acts as 0.3 LSB at the input
        conv = adc_model.ideal_converter()
        noisy = dataclasses.replace(conv, noise=0.3 * conv.lsb)
        amplitude = 512 * 10 ** (-0.5 / 20)
        expected = 10 * math.log10(amplitude ** 2 / 2 / (1 / 12 + 0.3 ** 2))
        sndr = adc_model.sine_test(noisy, np.random.default_rng(1))[0]
        self.assertAlmostEqual(sndr, expected, delta=0.4)

    def test_kt_over_c(self):
        # 4 pF on each node at 85 C: sqrt(k 358.15 K 2 / 4 pF) = 49.72 uV
        self.assertAlmostEqual(adc_model.kt_over_c(4e-12, 4e-12, 85) * 1e6, 49.72, places=2)


class Reader(unittest.TestCase):
    def test_reads_figures(self):
        found = adc_model.read_figures(case("sampler_tau"), ["tau_0", "tau_6"])
        self.assertEqual(found, {"tau_0": 10.1559, "tau_6": 10.7234})

    def test_rejects_bad_logs(self):
        for name in ("comparator_noise_missing", "comparator_noise_garbled",
                     "comparator_noise_twice", "empty", "no_such_run"):
            with self.assertRaises(adc_model.ModelError, msg=name):
                adc_model.read_figures(case(name), ["noise_uv"])

    def logs(self, **changes):
        names = ("array_weights", "comparator_noise", "sampler_tau", "hold_cap", "hold_kick",
                 "hold_delay", "comparator_offset", "dac_step", "hold_droop")
        logs = {name: case(name) for name in names}
        logs.update(changes)
        return logs

    def test_converter_from_runs(self):
        conv = adc_model.converter_from_runs(self.logs(), 1.5, 85)
        self.assertAlmostEqual(conv.c_top, 4000e-15, places=20)
        self.assertAlmostEqual(conv.attenuation, 1024 * 3.6 / 4000, places=9)
        self.assertAlmostEqual(conv.sampled * 1e6, 49.72, places=2)
        self.assertAlmostEqual(conv.noise, 110e-6, places=12)
        self.assertAlmostEqual(conv.tau[4], 11.4386e-9, places=15)
        self.assertAlmostEqual(conv.delay[0], -0.865727e-9, places=15)
        self.assertAlmostEqual(conv.delay[2], 0.955986e-9, places=15)
        self.assertAlmostEqual(conv.offset, 0.048828e-3, places=12)  # ideal MSB level
        self.assertAlmostEqual(conv.hold_residue, 0.0004096 * 1.5 / 1024, places=15)
        # up -70.936 uV, down +29.476 uV at steps of +-0.75 V
        self.assertAlmostEqual(conv.kick * 1e6, -66.9414, places=3)
        self.assertAlmostEqual(conv.kick_square * 1e6, -36.855, places=2)
        self.assertAlmostEqual(conv.droop, -5.20246, places=6)

    def test_kick_left_out(self):
        # a draw runs no hold_kick deck: its terms are zero and the rest is read alike
        logs = self.logs()
        del logs["hold_kick"]
        conv = adc_model.converter_from_runs(logs, 1.5, 85)
        self.assertEqual((conv.kick, conv.kick_square), (0.0, 0.0))
        self.assertAlmostEqual(conv.delay[2], 0.955986e-9, places=15)

    def test_a_broken_run_fails(self):
        for deck in ("array_weights", "comparator_noise", "hold_cap", "hold_kick", "hold_delay",
                     "hold_droop", "sampler_tau"):
            with self.assertRaises(adc_model.ModelError, msg=deck):
                adc_model.converter_from_runs(self.logs(**{deck: case("empty")}), 1.5, 85)
        with self.assertRaises(adc_model.ModelError):
            adc_model.converter_from_runs(
                self.logs(comparator_noise=case("comparator_noise_garbled")), 1.5, 85)
        with self.assertRaises(KeyError):
            logs = self.logs()
            del logs["hold_delay"]
            adc_model.converter_from_runs(logs, 1.5, 85)


class Decks(unittest.TestCase):
    def test_failed_runs(self):
        for name in ("cosim_missing", "op_failed", "no_such_run"):
            with self.assertRaises(model_bench.BenchError, msg=name):
                model_bench.check_log(case(name))
        model_bench.check_log(case("sampler_tau"))

    def test_cells_come_from_the_netlist(self):
        text = model_bench.deck_text("dac_step", "/run/header.spice", "/run/cells.spice", "/kit.spice")
        lines = text.splitlines()
        self.assertEqual(lines[1:3], [".include /run/header.spice", ".include /run/cells.spice"])
        self.assertNotIn("$ROOT", text)
        self.assertNotIn("/kit.spice", text)
        self.assertFalse([line for line in lines if "spice/sampler.spice" in line])

    def test_kit_cells_for_the_converter(self):
        text = model_bench.deck_text("codes", "/run/header.spice", "/run/cells.spice", "/kit.spice")
        self.assertEqual(text.splitlines()[3], ".include /kit.spice")
        self.assertIn(".subckt adc_top ", text)
        self.assertIn(f'simulation="{model_bench.ROOT}/build/cosim/sar_cosim.so"', text)

    def test_without_its_environment_the_bench_fails(self):
        saved = {name: os.environ.pop(name) for name in list(os.environ)
                 if name.startswith("SIGNOFF_")}
        try:
            with contextlib.redirect_stderr(io.StringIO()):
                self.assertEqual(model_bench.main([]), 1)
                self.assertEqual(model_bench.main(["--no-codes"]), 1)
                with self.assertRaises(SystemExit):
                    model_bench.main(["--no-such-option"])
        finally:
            os.environ.update(saved)


if __name__ == "__main__":
    unittest.main()
