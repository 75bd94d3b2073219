import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import gen_device_leak  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")


class DeviceLeakDeckTest(unittest.TestCase):

    def test_deck_holds_every_size(self):
        # a size added to a leaf block, or a finger size of a drawn one, without retyping the
        # deck would go unjudged
        folder = tempfile.mkdtemp()
        subprocess.run(["signoff", "extract", "signoff/orgel_split.toml", "--to", folder],
                       cwd=ROOT, check=True, capture_output=True)
        paths = gen_device_leak.leaf_netlists() + gen_device_leak.drawn_netlists(folder)
        expected = gen_device_leak.deck(gen_device_leak.sizes_in(paths))
        with open(os.path.join(ROOT, "tb", "device_leak.spice")) as handle:
            self.assertEqual(handle.read(), expected)

    def test_sizes_read_from_a_netlist(self):
        folder = tempfile.mkdtemp()
        path = os.path.join(folder, "block.spice")
        with open(path, "w") as handle:
            handle.write(".subckt block A B VDD VSS\n"
                         "* XMA A B VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=9\n"
                         "XMA A B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1 as=0.1\n"
                         "XMB A B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1 as=0.1\n"
                         "XMC A B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35\n"
                         "XC A VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1\n"
                         ".ends block\n")
        self.assertEqual(gen_device_leak.sizes_in([path]),
                         [("nfet_01v8", 0.42, 0.5), ("pfet_01v8_hvt", 0.42, 0.35)])

    def test_no_drawn_netlist_fails(self):
        with self.assertRaises(ValueError):
            gen_device_leak.drawn_netlists(tempfile.mkdtemp())

    def test_device_without_size_fails(self):
        folder = tempfile.mkdtemp()
        path = os.path.join(folder, "block.spice")
        with open(path, "w") as handle:
            handle.write("XMA A B VSS VSS sky130_fd_pr__nfet_01v8 l=0.5\n")
        with self.assertRaises(ValueError):
            gen_device_leak.sizes_in([path])

    def test_pmos_and_nmos_biased_off(self):
        text = gen_device_leak.deck([("nfet_01v8", 1.0, 0.15), ("pfet_01v8_lvt", 2.0, 0.35)])
        self.assertIn("XM000 d000 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15", text)
        self.assertIn("Vsense000 vdd d000 0", text)
        self.assertIn("XM001 d001 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35", text)
        self.assertIn("Vsense001 d001 0 0", text)
        # the LVT size is judged apart, and per um of its own width
        self.assertIn("let density = current / 2", text)
        self.assertIn("if density > ioff_lvt_max_na_per_um", text)


if __name__ == "__main__":
    unittest.main()
