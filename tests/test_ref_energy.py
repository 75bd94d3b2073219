import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import ref_energy  # noqa: E402

UNIT = 1e-15
ALL_CODES = tuple(range(1024))


def per_conversion(charge, conversions):
    """Energy a conversion in units of C_unit VREF^2."""
    return charge * ref_energy.VREF / (conversions * UNIT * ref_energy.VREF ** 2)


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


class IdealArraysTest(unittest.TestCase):
    # Over every code, the conventional binary array takes 682 C VREF^2 a conversion and the
    # split-MSB array 0.625 of it (Ginsburg and Chandrakasan's 852 against 1363 for twice the
    # unit)

    def test_conventional_average(self):
        energy = per_conversion(ref_energy.conventional_charge(UNIT, ALL_CODES), 1024)
        self.assertAlmostEqual(energy, 682, delta=1)

    def test_split_msb_saving(self):
        split = ref_energy.reference_charge(*ref_energy.ideal(UNIT), codes=ALL_CODES)
        conventional = ref_energy.conventional_charge(UNIT, ALL_CODES)
        self.assertAlmostEqual(split / conventional, 0.625, delta=0.002)

    def test_energy_scales_with_the_unit(self):
        one = ref_energy.reference_charge(*ref_energy.ideal(UNIT))
        two = ref_energy.reference_charge(*ref_energy.ideal(2 * UNIT))
        self.assertAlmostEqual(two / one, 2.0, places=9)


class PlateToGroundTest(unittest.TestCase):
    # Capacitance from one plate to VSS: a main plate draws C VREF more on each up decision of
    # its bit, a copy plate C (VREF - VIN) more at each hold and nothing on its way down

    def lone(self, plate, cap):
        between, fixed = ref_energy.ideal(UNIT)
        base = ref_energy.reference_charge(between, fixed)
        fixed = fixed.copy()
        fixed[ref_energy.NODES.index(plate)] = cap
        return ref_energy.reference_charge(between, fixed) - base

    def test_main_plate(self):
        ups = sum(1 for code in ref_energy.CODES if code >= 512)
        self.assertAlmostEqual(self.lone("M8", UNIT) / (UNIT * ref_energy.VREF), ups, places=9)

    def test_copy_plate(self):
        expected = sum(ref_energy.VREF - (code + 0.5) * ref_energy.LSB for code in ref_energy.CODES)
        self.assertAlmostEqual(self.lone("C8", UNIT) / UNIT, expected, places=9)

    def test_main_and_copy_differ(self):
        self.assertNotAlmostEqual(self.lone("M8", UNIT), self.lone("C8", UNIT), places=18)


class NetlistTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def array_text(self, extra=""):
        lines = [".subckt cdac_array TOP " + " ".join(ref_energy.PLATES) + " VSS"]
        for plate in ref_energy.PLATES:
            for unit in range(ref_energy.UNITS[plate]):
                lines.append(f"X{plate}_{unit} TOP {plate} sky130_fd_pr__cap_mim_m3_1 l=1 w=1")
        lines.append(extra)
        lines.append(".ends")
        return "\n".join(lines) + "\n"

    def test_drawn_units_give_the_ideal(self):
        # units of 1 x 1 um are 2 (1.15)^2 fF by the kit's model
        path = write(self.folder, "array.spice", self.array_text())
        between, fixed = ref_energy.network([path])
        unit = 2 * 1.15 ** 2 * 1e-15
        self.assertAlmostEqual(between[0, ref_energy.NODES.index("M8")], 256 * unit, places=20)
        drawn = ref_energy.reference_charge(between, fixed)
        ideal = ref_energy.reference_charge(*ref_energy.ideal(unit))
        self.assertAlmostEqual(drawn / ideal, 1.0, places=9)

    def test_parasitic_adds(self):
        path = write(self.folder, "array.spice", self.array_text("C1 M8 VSS 100f\nC2 C8 M8 30f"))
        plain = write(self.folder, "plain.spice", self.array_text())
        self.assertGreater(ref_energy.reference_charge(*ref_energy.network([path])),
                           ref_energy.reference_charge(*ref_energy.network([plain])))

    def test_garbled_capacitor_fails(self):
        path = write(self.folder, "array.spice", self.array_text("C1 M8 VSS lots"))
        with self.assertRaises(ref_energy.BookError):
            ref_energy.network([path])

    def test_not_an_array_fails(self):
        path = write(self.folder, "other.spice", "C1 A B 1f\n")
        with self.assertRaises(ref_energy.BookError):
            ref_energy.network([path])

    def test_missing_file_fails(self):
        self.assertEqual(ref_energy.main([os.path.join(self.folder, "none.spice")]), 1)


if __name__ == "__main__":
    unittest.main()
