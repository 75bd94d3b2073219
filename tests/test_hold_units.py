import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import gen_cdac_drv  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")


class HoldUnitsTest(unittest.TestCase):

    def setUp(self):
        with open(os.path.join(ROOT, "spice", "cdac_drv.spice")) as handle:
            self.text = handle.read()

    def test_netlist_holds_the_typed_units(self):
        # a count changed in the script without retyping the netlist would go unsimulated
        self.assertEqual(gen_cdac_drv.netlist(self.text), self.text)

    def test_each_unit_its_own_instance(self):
        units = [line for line in self.text.splitlines() if line.startswith("XCH")]
        self.assertEqual(len(units), gen_cdac_drv.HOLD_UNITS)
        self.assertFalse(any(" m=" in line for line in units))

    def test_retyping_replaces_the_units(self):
        text = gen_cdac_drv.netlist(self.text.replace("XCH0000", "XCH9999"))
        self.assertEqual(text, self.text)

    def test_missing_marker_fails(self):
        with self.assertRaises(ValueError):
            gen_cdac_drv.netlist(self.text.replace(gen_cdac_drv.MARKER, "units"))


if __name__ == "__main__":
    unittest.main()
