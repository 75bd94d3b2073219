"""The array's weight bench loads each plate by hand with its driver's and sampler's output
devices; these tests hold those loads to the netlists, so a resized driver or switch cannot leave
the bench judging the array with stale loads."""

import os
import re
import unittest

ROOT = os.path.join(os.path.dirname(__file__), "..")
PLATES = ([f"M{bit}" for bit in range(8, -1, -1)] + ["MD"]
          + [f"C{bit}" for bit in range(8, -1, -1)] + ["CD"])
DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__(\w+)\s+w=([0-9.]+)\s+l=([0-9.]+)")


def read(path):
    with open(os.path.join(ROOT, path)) as handle:
        return handle.read().splitlines()


def devices(path):
    """name -> (drain, model, width, length) of every MOS line in a netlist."""
    found = {}
    for line in read(path):
        match = DEVICE.match(line)
        if match:
            name, drain, model, width, length = match.groups()
            found[name] = (drain, model, float(width), float(length))
    return found


def driven_plates():
    """Output nets of the cdac_drv_plate instances in cdac_drv."""
    return [line.split()[1] for line in read("spice/cdac_drv.spice")
            if line.startswith("X") and line.split()[-1] == "cdac_drv_plate"]


def bench_loads():
    """plate -> {wdn, wdp, wsn, wsp}, and the four load devices' models and lengths."""
    lines = read("tb/array_weights.spice")
    defaults, models, loads = {}, {}, {}
    for line in lines:
        if line.startswith(".subckt plate_load"):
            defaults = {key: float(value) for key, value in re.findall(r"(\w+)=([0-9.]+)", line)}
        match = re.match(r"^(XD[NP]|XS[NP]) .*sky130_fd_pr__(\w+) w=\{\w+\} l=([0-9.]+)", line)
        if match:
            models[match.group(1)] = (match.group(2), float(match.group(3)))
        match = re.match(r"^XL(\w+) (\w+) .* plate_load(.*)$", line)
        if match:
            sizes = dict(defaults)
            sizes.update({key: float(value) for key, value in re.findall(r"(\w+)=([0-9.]+)", match.group(3))})
            loads[match.group(2).upper()] = sizes
    return loads, models


# TOP's loads: reset switches, equaliser and clamp of cdac_drv, the comparator's INN device
TOP_LOADS = ("XMRT", "XMRTP", "XMEQ", "XMEQP", "XMCT", "XM2")


def top_loads():
    """name -> (model, width, length) of the bench's devices on TOP."""
    found = {}
    for line in read("tb/array_weights.spice"):
        match = DEVICE.match(line)
        if match and match.group(1) in TOP_LOADS:
            name, _, model, width, length = match.groups()
            found[name] = (model, float(width), float(length))
    return found


class ArrayLoads(unittest.TestCase):

    def setUp(self):
        self.loads, self.models = bench_loads()
        self.driver = devices("spice/cdac_drv.spice")
        self.sampler = devices("spice/sampler.spice")
        self.comparator = devices("spice/comparator.spice")

    def test_every_plate_loaded(self):
        self.assertEqual(sorted(self.loads), sorted(PLATES))

    def test_every_plate_driven(self):
        self.assertEqual(sorted(driven_plates()), sorted(PLATES))

    def test_driver_outputs(self):
        # one driver subcircuit, so one output size for every plate
        _, model_p, width_p, length_p = self.driver["XMOP"]
        _, model_n, width_n, length_n = self.driver["XMON"]
        for plate in PLATES:
            self.assertEqual(self.loads[plate]["wdp"], width_p, plate)
            self.assertEqual(self.loads[plate]["wdn"], width_n, plate)
            self.assertEqual(self.models["XDP"], (model_p, length_p), plate)
            self.assertEqual(self.models["XDN"], (model_n, length_n), plate)

    def test_sampler_switches(self):
        for plate in PLATES:
            _, model_n, width_n, length_n = self.sampler[f"XMN{plate}"]
            _, model_p, width_p, length_p = self.sampler[f"XMP{plate}"]
            self.assertEqual(self.loads[plate]["wsn"], width_n, plate)
            self.assertEqual(self.loads[plate]["wsp"], width_p, plate)
            self.assertEqual(self.models["XSN"], (model_n, length_n), plate)
            self.assertEqual(self.models["XSP"], (model_p, length_p), plate)

    def test_top_loads(self):
        # each TOP load of the bench is the netlist's device of the same name: model, width, length
        netlists = {"XM2": self.comparator}
        loads = top_loads()
        self.assertEqual(sorted(loads), sorted(TOP_LOADS))
        for name, size in loads.items():
            source = netlists.get(name, self.driver)
            self.assertIn(name, source, name)
            self.assertEqual(size, source[name][1:], name)

    def test_a_stale_top_load_is_seen(self):
        loads = top_loads()
        loads["XM2"] = ("nfet_01v8_lvt", 8.0, 0.35)
        self.assertNotEqual(loads["XM2"], self.comparator["XM2"][1:])

    def test_a_stale_size_is_seen(self):
        # the check itself: a bench load one size off must not pass
        self.loads["M3"]["wdp"] = 1.9
        with self.assertRaises(AssertionError):
            self.test_driver_outputs()


if __name__ == "__main__":
    unittest.main()
