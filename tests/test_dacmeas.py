import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import dacmeas  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
UNIT_NV = 943000.0  # TOP's step for one unit and a 1 V plate step


def ideal_steps():
    steps = {}
    for plate in dacmeas.PLATES:
        units = 1 if plate in ("md", "cd") else 2 ** int(plate[1:])
        steps[plate] = units * UNIT_NV
    return steps


def write_log(steps, extra=""):
    handle = tempfile.NamedTemporaryFile("w", suffix=".log", delete=False)
    handle.write("dac_mismatch run\n")
    for plate, value in steps.items():
        handle.write(f"step_{plate} = {value}\n")
    handle.write(extra)
    handle.close()
    return handle.name


class Transfer(unittest.TestCase):
    def test_ideal_levels(self):
        level = dacmeas.transitions(ideal_steps())
        for code in (1, 2, 3, 255, 256, 511, 512, 513, 767, 768, 1023):
            self.assertAlmostEqual(level[code] / UNIT_NV, code, places=9)

    def test_ideal_is_linear(self):
        result = dacmeas.figures(ideal_steps())
        for name, value in result.items():
            self.assertAlmostEqual(value, 0.0, places=9, msg=name)

    def test_copy_msb_large_widens_mid_code(self):
        steps = ideal_steps()
        steps["c8"] += 0.5 * UNIT_NV
        result = dacmeas.figures(steps)
        self.assertAlmostEqual(result["dnl_mid_lsb"], 0.5, delta=0.002)
        self.assertAlmostEqual(result["dnl_q1_lsb"], 0.0, delta=0.002)

    def test_main_bits_large_narrow_mid_code(self):
        steps = ideal_steps()
        steps["m0"] += 0.25 * UNIT_NV
        steps["m7"] += 0.25 * UNIT_NV
        result = dacmeas.figures(steps)
        self.assertAlmostEqual(result["dnl_mid_lsb"], -0.5, delta=0.002)

    def test_quarter_code_sees_copy_bit_7(self):
        steps = ideal_steps()
        steps["c7"] -= 0.3 * UNIT_NV
        result = dacmeas.figures(steps)
        self.assertAlmostEqual(result["dnl_q1_lsb"], -0.3, delta=0.002)
        self.assertAlmostEqual(result["dnl_q3_lsb"], -0.3, delta=0.002)

    def test_worst_quarter_either_order(self):
        first = ideal_steps()
        first["c8"] += 0.4 * UNIT_NV
        first["c7"] += 0.1 * UNIT_NV
        second = ideal_steps()
        second["c8"] += 0.1 * UNIT_NV
        second["c7"] += 0.4 * UNIT_NV
        for steps, worst in ((first, "dnl_mid_lsb"), (second, "dnl_q1_lsb")):
            result = dacmeas.figures(steps)
            self.assertAlmostEqual(result["dnl_quarter_max_lsb"], abs(result[worst]), places=9)
            self.assertGreater(result["dnl_quarter_max_lsb"], 0.3)

    def test_gain_alone_is_linear(self):
        steps = {plate: 0.96 * value for plate, value in ideal_steps().items()}
        self.assertAlmostEqual(dacmeas.figures(steps)["dnl_max_lsb"], 0.0, places=9)


class Input(unittest.TestCase):
    def assert_rejected(self, steps, extra=""):
        """A log with these steps fails to read, and the command exits 1 on it."""
        path = write_log(steps, extra)
        try:
            with self.assertRaises(dacmeas.MeasureError):
                dacmeas.read_steps(path)
            self.assertEqual(dacmeas.main(["--log", path]), 1)
        finally:
            os.unlink(path)

    def test_reads_log(self):
        path = write_log(ideal_steps(), "weight_err = 3\n")
        try:
            self.assertEqual(dacmeas.main(["--log", path]), 0)
            self.assertEqual(dacmeas.read_steps(path)["c8"], 256 * UNIT_NV)
        finally:
            os.unlink(path)

    def test_missing_plate_fails(self):
        steps = ideal_steps()
        del steps["cd"]
        self.assert_rejected(steps)

    def test_garbled_value_fails(self):
        with self.assertRaises(dacmeas.MeasureError):
            dacmeas.read_steps(os.path.join(CASES, "dac_steps_garbled.log"))

    def test_repeated_plate_fails(self):
        self.assert_rejected(ideal_steps(), "step_m3 = 2723.4\n")

    def test_non_positive_step_fails(self):
        steps = ideal_steps()
        steps["m2"] = 0.0
        self.assert_rejected(steps)

    def test_missing_file_fails(self):
        self.assertEqual(dacmeas.main(["--log", os.path.join(CASES, "no_such.log")]), 1)

if __name__ == "__main__":
    unittest.main()
