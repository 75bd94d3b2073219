import os
import re
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import adcmeas  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")

VDD = 1.8
VREF = 1.5
STEP = 0.05e-9
EDGE = 1e-9  # every synthetic gate moves rail to rail in 1 ns


def ramp(time, start, low, high):
    if time <= start:
        return low
    if time >= start + EDGE:
        return high
    return low + (high - low) * (time - start) / EDGE


def pulse(time, rise, fall, low, high):
    """low, then high from rise, then low again from fall (each over EDGE)."""
    if time < fall:
        return ramp(time, rise, low, high)
    return ramp(time, fall, high, low)


def gate_columns(starts, stop, driver_delays=(5e-9,), pmos_delays=(8e-9,)):
    """Sampler tracks for 100 ns before each start, then the drivers conduct until 200 ns later.

    At a start the sampler's gates move; driver k's NMOS gate rises driver_delays[k] later
    (one delay per start, or one for every start), its PMOS gate falls pmos_delays[k] later."""
    def per_start(delays):
        return list(delays) * len(starts) if len(delays) == 1 else list(delays)

    nmos, pmos = per_start(driver_delays), per_start(pmos_delays)
    columns = {name: [] for name in ("time", "smp_gn", "smp_gp", "ng_m8", "pg_c8")}
    for index in range(int(stop / STEP) + 1):
        time = index * STEP
        columns["time"].append(time)
        gn, gp = 0.0, VDD
        ng, pg = 0.0, VDD
        for start, delay_n, delay_p in zip(starts, nmos, pmos):
            gn = max(gn, pulse(time, start - 100e-9, start, 0.0, VDD))
            gp = min(gp, VDD - pulse(time, start - 100e-9, start, 0.0, VDD))
            ng = max(ng, pulse(time, start + delay_n, start + 200e-9, 0.0, VDD))
            pg = min(pg, VDD - pulse(time, start + delay_p, start + 200e-9, 0.0, VDD))
        columns["smp_gn"].append(gn)
        columns["smp_gp"].append(gp)
        columns["ng_m8"].append(ng)
        columns["pg_c8"].append(pg)
    return columns


# Sampler off: GN below 0.18 V 0.9 ns into its fall, GP above 1.5 V 0.833 ns into its rise.
# Driver on: NMOS gate above 0.18 V 0.1 ns into its rise, PMOS gate below 1.32 V 0.267 ns in.
OFF = 0.9e-9
NMOS_ON = 0.1e-9
PMOS_ON = (VDD - (VREF - 0.1 * VDD)) / VDD * EDGE


class DriverMarginTest(unittest.TestCase):

    def margins(self, columns):
        return adcmeas.driver_margins(columns["time"], columns, VDD, VREF)

    def test_known_answer(self):
        columns = gate_columns([300e-9], 700e-9, (5e-9,), (8e-9,))
        margins = self.margins(columns)
        self.assertEqual(len(margins), 1)
        self.assertAlmostEqual(margins[0], 5e-9 + NMOS_ON - OFF, delta=0.02e-9)

    def test_first_driver_either_kind(self):
        for nmos, pmos, first in ((5e-9, 8e-9, 5e-9 + NMOS_ON), (8e-9, 3e-9, 3e-9 + PMOS_ON)):
            columns = gate_columns([300e-9], 700e-9, (nmos,), (pmos,))
            self.assertAlmostEqual(self.margins(columns)[0], first - OFF, delta=0.02e-9)

    def test_pmos_gate_judged_against_reference(self):
        # GP held at 1.4 V after the start: below VREF, so a PMOS switch still passes 1.5 V
        columns = gate_columns([300e-9], 700e-9)
        columns["smp_gp"] = [min(value, 1.4) if time > 250e-9 else value
                             for time, value in zip(columns["time"], columns["smp_gp"])]
        with self.assertRaises(adcmeas.MeasureError):
            self.margins(columns)

    def test_worst_start_both_orders(self):
        for delays in ((9e-9, 3e-9), (3e-9, 9e-9)):
            columns = gate_columns([300e-9, 900e-9], 1300e-9, delays, (20e-9,))
            margins = self.margins(columns)
            self.assertEqual(len(margins), 2)
            self.assertAlmostEqual(min(margins), 3e-9 + NMOS_ON - OFF, delta=0.02e-9)

    def test_overlap_is_negative(self):
        columns = gate_columns([300e-9], 700e-9, (-4e-9,), (20e-9,))
        margins = self.margins(columns)
        self.assertAlmostEqual(margins[0], -4e-9 + NMOS_ON - OFF, delta=0.02e-9)
        self.assertLess(margins[0], 0)

    def test_missing_gates_fail(self):
        columns = gate_columns([300e-9], 700e-9)
        del columns["pg_c8"]
        with self.assertRaises(adcmeas.MeasureError):
            self.margins(columns)
        columns = gate_columns([300e-9], 700e-9)
        del columns["smp_gp"]
        with self.assertRaises(adcmeas.MeasureError):
            self.margins(columns)

    def test_no_start_fails(self):
        columns = gate_columns([300e-9], 250e-9)
        with self.assertRaises(adcmeas.MeasureError):
            self.margins(columns)


def block_nets(path, block):
    """Every node named on a line of the block's own subcircuit, lower case."""
    nets, inside = set(), False
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words[:2] == [".subckt", block]:
                inside = True
            elif words[:2] == [".ends", block]:
                inside = False
            elif inside and words and words[0][0] in "XxCcRr":
                nets.update(word.lower() for word in words[1:] if "=" not in word)
    return nets


class ProbedGatesTest(unittest.TestCase):

    def test_codes_probes_exist(self):
        # a driver gate renamed in cdac_drv would leave the codes bench without its margin
        with open(os.path.join(ROOT, "tb", "codes.spice")) as handle:
            probes = set(re.findall(r"xadc\.xdrv\.(\w+)", handle.read()))
        self.assertIn("m8ng", probes)
        nets = block_nets(os.path.join(ROOT, "spice", "cdac_drv.spice"), "cdac_drv")
        self.assertEqual(sorted(probes - nets), [])


class TopLowestTest(unittest.TestCase):

    def test_lowest_both_orders(self):
        for dips in ((-0.03, -0.2), (-0.2, -0.03)):
            values = [0.8] * 10
            values[2], values[7] = dips
            self.assertAlmostEqual(adcmeas.top_lowest({"v(xadc.top)": values}), -0.2)

    def test_missing_top_fails(self):
        with self.assertRaises(adcmeas.MeasureError):
            adcmeas.top_lowest({"v(xadc.cmp)": [0.0, 1.8]})


if __name__ == "__main__":
    unittest.main()
