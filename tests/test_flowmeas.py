import contextlib
import io
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import flowmeas  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def empty_file():
    handle = tempfile.NamedTemporaryFile("w", suffix=".rpt", delete=False)
    handle.close()
    return handle.name


class Slacks(unittest.TestCase):
    def test_known_corner(self):
        self.assertEqual(flowmeas.read_slacks(case("flow_sta_slow.log")), (8.9285, 0.4970))

    def test_worst_setup_and_hold_from_different_corners(self):
        corners = {"slow": (8.9285, 0.4970), "fast": (10.7930, 0.1237)}
        self.assertEqual(flowmeas.worst_slacks(corners), (8.9285, 0.1237))

    def test_worst_in_both_orders(self):
        forward = {"slow": (2.0, -0.04), "fast": (-1.5, 0.3)}
        backward = {"fast": (-1.5, 0.3), "slow": (2.0, -0.04)}
        self.assertEqual(flowmeas.worst_slacks(forward), (-1.5, -0.04))
        self.assertEqual(flowmeas.worst_slacks(backward), (-1.5, -0.04))

    def test_no_corner_fails(self):
        with self.assertRaises(flowmeas.MeasureError):
            flowmeas.worst_slacks({})

    def test_missing_hold_fails(self):
        with self.assertRaises(flowmeas.MeasureError):
            flowmeas.read_slacks(case("flow_sta_no_hold.log"))

    def test_garbled_slack_fails(self):
        with self.assertRaises(flowmeas.MeasureError):
            flowmeas.read_slacks(case("flow_sta_garbled.log"))

    def test_missing_log_fails(self):
        with self.assertRaises(flowmeas.MeasureError):
            flowmeas.read_slacks(case("no_such_sta.log"))

    def test_unconstrained_slack_fails(self):
        path = empty_file()
        with open(path, "w") as handle:
            handle.write("worst slack max 1e+30\nworst slack min 1e+30\n")
        with self.assertRaises(flowmeas.MeasureError):
            flowmeas.read_slacks(path)


class Violations(unittest.TestCase):
    def test_empty_report_is_clean(self):
        self.assertEqual(flowmeas.count_violations(empty_file()), 0)

    def test_two_violations(self):
        self.assertEqual(flowmeas.count_violations(case("flow_route_drc_two.rpt")), 2)

    def test_cut_report_fails(self):
        with self.assertRaises(flowmeas.MeasureError):
            flowmeas.count_violations(case("flow_route_drc_cut.rpt"))

    def test_other_text_fails(self):
        with self.assertRaises(flowmeas.MeasureError):
            flowmeas.count_violations(case("flow_sta_slow.log"))

    def test_missing_report_fails(self):
        with self.assertRaises(flowmeas.MeasureError):
            flowmeas.count_violations(case("no_such_drc.rpt"))


class Power(unittest.TestCase):
    def test_known_total(self):
        total, _, share = flowmeas.read_power(case("flow_power.log"))
        self.assertAlmostEqual(total, 11.70613, places=4)
        self.assertAlmostEqual(share, 100.0)

    def test_known_split(self):
        _, split, _ = flowmeas.read_power(case("flow_power.log"))
        self.assertAlmostEqual(split["flops"], 5.992004, places=5)
        self.assertAlmostEqual(split["clock"], 3.176292, places=5)
        self.assertAlmostEqual(split["logic"], 2.537831, places=5)

    def test_missing_group_fails(self):
        with self.assertRaises(flowmeas.MeasureError):
            flowmeas.read_power(case("flow_power_no_clock.log"))

    def test_groups_off_the_total_fail(self):
        with self.assertRaises(flowmeas.MeasureError):
            flowmeas.read_power(case("flow_power_wrong_sum.log"))

    def test_unannotated_fails(self):
        with self.assertRaises(flowmeas.MeasureError):
            flowmeas.read_power(case("flow_power_unannotated.log"))

    def test_timing_log_has_no_power(self):
        with self.assertRaises(flowmeas.MeasureError):
            flowmeas.read_power(case("flow_sta_slow.log"))


class Figures(unittest.TestCase):
    def run_main(self, argv):
        out = io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(io.StringIO()):
            status = flowmeas.main(argv)
        return status, out.getvalue()

    def test_figures_of_a_clean_run(self):
        status, out = self.run_main([
            "--corner", f"slow={case('flow_sta_slow.log')}",
            "--corner", f"fast={case('flow_sta_fast.log')}",
            "--drc", empty_file(), "--power", case("flow_power.log")])
        self.assertEqual(status, 0)
        self.assertIn("setup_slack_ns = 8.9285\n", out)
        self.assertIn("hold_slack_ns = 0.1237\n", out)
        self.assertIn("drc_violations = 0\n", out)
        self.assertIn("power_uw = 11.706\n", out)
        self.assertIn("power_flops_uw = 5.992\n", out)
        self.assertIn("power_clock_uw = 3.176\n", out)
        self.assertIn("power_logic_uw = 2.538\n", out)

    def test_a_missing_corner_log_fails(self):
        status, out = self.run_main([
            "--corner", f"slow={case('flow_sta_slow.log')}",
            "--corner", f"fast={case('no_such_sta.log')}",
            "--drc", empty_file(), "--power", case("flow_power.log")])
        self.assertEqual(status, 1)
        self.assertNotIn("slack", out)


if __name__ == "__main__":
    unittest.main()
