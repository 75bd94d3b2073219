import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import vcm_loop_bench  # noqa: E402
from model_bench import BenchError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class LoopCoreTest(unittest.TestCase):

    def test_shunt_alone_moves_to_the_gate_port(self):
        core = vcm_loop_bench.loop_core(case("vcm_gen_flat.spice"))
        lines = core.splitlines()
        self.assertEqual(lines[0], ".subckt vcm_gen_core EN VCM x XG VDD VSS")
        self.assertEqual(lines[-1], ".ends vcm_gen_core")
        # the shunt's gate, joined from its continuation line, and nothing else
        self.assertIn("X0 xc_s1 XG VCM VSS sky130_fd_pr__nfet_01v8", core)
        self.assertEqual(core.count("XG"), 2)
        # the follower and the source keep their drains on X, the wiring stays on X
        self.assertIn("X1 VCM xc_gh x VSS", core)
        self.assertIn("X2 xc_xs xc_pb x VDD", core)
        self.assertIn("C0 x VSS 2.5e-15", core)

    def test_schematic_core_is_used_as_it_is(self):
        text = ".subckt vcm_gen_core EN VCM X XG VDD VSS\n.ends\n.subckt vcm_gen EN VCM VDD VSS\n.ends\n"
        self.assertEqual(vcm_loop_bench.loop_core(text), "")

    def test_no_shunt_fails(self):
        with self.assertRaises(BenchError):
            vcm_loop_bench.loop_core(case("vcm_gen_flat_no_shunt.spice"))

    def test_missing_or_garbled_netlist_fails(self):
        with self.assertRaises(BenchError):
            vcm_loop_bench.loop_core(".subckt sampler A B\n.ends\n")
        with self.assertRaises(BenchError):
            vcm_loop_bench.loop_core(".subckt vcm_gen EN VCM VSS VDD\n.ends\n")
        with self.assertRaises(BenchError):
            vcm_loop_bench.loop_core(".subckt vcm_gen EN VCM VDD VSS\nX0 a x VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n")


class FiguresTest(unittest.TestCase):

    def test_margin_read_from_the_log(self):
        states, value = vcm_loop_bench.figures(os.path.join(CASES, "vcm_loop_ok.log"))
        self.assertEqual(len(states), 6)
        self.assertAlmostEqual(value, 67.8663)

    def test_state_without_crossing_fails(self):
        with self.assertRaises(BenchError):
            vcm_loop_bench.figures(os.path.join(CASES, "vcm_loop_no_crossing.log"))

    def test_missing_log_fails(self):
        with self.assertRaises(BenchError):
            vcm_loop_bench.figures(os.path.join(CASES, "no_such.log"))


if __name__ == "__main__":
    unittest.main()
