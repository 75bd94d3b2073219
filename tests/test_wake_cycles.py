import os
import re
import unittest

ROOT = os.path.join(os.path.dirname(__file__), "..")
DECKS = ("codes", "wake", "sleep", "runt", "vcm_first_hold")


def read(path):
    with open(os.path.join(ROOT, path)) as handle:
        return handle.read()


def rtl_wake_cycles(text):
    found = re.search(r"parameter\s+int\s+WAKE_CYCLES\s*=\s*(\d+)", text)
    if not found:
        raise ValueError("sar_ctrl declares no WAKE_CYCLES")
    return int(found.group(1))


def deck_wake(text):
    found = re.findall(r"^\.param\s+wake\s*=\s*(\d+)\s*$", text, re.M)
    if len(found) != 1:
        raise ValueError(f"{len(found)} .param wake lines, one expected")
    return int(found[0])


class WakeCyclesTest(unittest.TestCase):
    # the converter decks time their EN edges from the logic's wake cycles, which d_cosim
    # compiles in: a deck out of step would cut power-down or runts into the wrong cycles

    def test_decks_follow_the_logic(self):
        cycles = rtl_wake_cycles(read("rtl/sar_ctrl.sv"))
        for deck in DECKS:
            with self.subTest(deck=deck):
                self.assertEqual(deck_wake(read(f"tb/{deck}.spice")), cycles)

    def test_the_wrapper_takes_the_default(self):
        self.assertNotIn("WAKE_CYCLES", read("rtl/sar_cosim.sv"))

    def test_readers(self):
        self.assertEqual(rtl_wake_cycles("parameter int WAKE_CYCLES = 5  // x"), 5)
        self.assertEqual(deck_wake("t\n.param wake = 4\n"), 4)
        with self.assertRaises(ValueError):
            deck_wake("t\n.param wake = 4\n.param wake = 3\n")
        with self.assertRaises(ValueError):
            deck_wake("t\n")
        with self.assertRaises(ValueError):
            rtl_wake_cycles("module m; endmodule")


if __name__ == "__main__":
    unittest.main()
