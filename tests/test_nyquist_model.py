import dataclasses
import os
import sys
import tempfile
import unittest


HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import adcmeas  # noqa: E402
import nyquist_model  # noqa: E402
from model import adc_model  # noqa: E402

LEVELS = (3, 700, 41, 1000, 512, 256, 90, 600)


def samples(conv, codes, slope=0.0):
    """Holds 5 us apart with the input at (n + 0.5) LSB."""
    return [(index * 5e-6, code, (level + 0.5) * conv.lsb, slope)
            for index, (level, code) in enumerate(zip(LEVELS, codes))]


class Compare(unittest.TestCase):
    def test_ideal_agrees(self):
        conv = adc_model.ideal_converter()
        _, _, figures = nyquist_model.compare(samples(conv, LEVELS), conv)
        self.assertEqual(figures["agree_max_lsb"], 0)
        self.assertEqual(figures["agree_count"], len(LEVELS))
        self.assertAlmostEqual(figures["quantiser_spread_lsb"], 0.0, places=9)

    def test_delay_holds_an_earlier_input(self):
        # 10 ns on a rise of 1 LSB per 10 ns: the plates hold the input 1 LSB lower
        conv = dataclasses.replace(adc_model.ideal_converter(),
                                   delay=(10e-9,) * len(adc_model.DELAY_LEVELS))
        slope = conv.lsb / 10e-9
        model, _, _ = nyquist_model.compare(samples(conv, LEVELS, slope), conv)
        self.assertEqual(list(model), [level - 1 for level in LEVELS])

    def test_worst_difference_both_ways(self):
        conv = adc_model.ideal_converter()
        for change in (+2, -2):
            codes = list(LEVELS)
            codes[3] += change
            codes[6] += change // 2
            _, _, figures = nyquist_model.compare(samples(conv, codes), conv)
            self.assertEqual(figures["agree_max_lsb"], 2, msg=change)
            self.assertEqual(figures["agree_count"], len(LEVELS) - 2, msg=change)

    def test_too_few_codes_fail(self):
        conv = adc_model.ideal_converter()
        with self.assertRaises(adcmeas.MeasureError):
            nyquist_model.compare(samples(conv, LEVELS)[:3], conv)

    def test_missing_runs_fail(self):
        empty = tempfile.mkdtemp()
        self.assertEqual(nyquist_model.main(["--transistors", empty, "--model", empty, "--vdd", "1.71",
                                             "--vref", "1.5", "--temp", "85"]), 1)


if __name__ == "__main__":
    unittest.main()
