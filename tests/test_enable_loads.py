"""The power switch's bench loads ENI and ENB with a copy of every gate that the other blocks put
on them; these tests hold those copies to the netlists, so a resized or added enable gate cannot
leave the bench timing the switch into stale loads."""

import collections
import os
import re
import unittest

ROOT = os.path.join(os.path.dirname(__file__), "..")
MOS = re.compile(r"^(X\S+)\s+\S+\s+(\S+)\s+\S+\s+\S+\s+sky130_fd_pr__([np]fet_\w+)\s+w=([0-9.]+)\s+l=([0-9.]+)")


def subcircuits(path):
    """name -> (ports, body lines) of every .subckt in a netlist."""
    found, name = {}, None
    with open(os.path.join(ROOT, path)) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                name = words[1]
                found[name] = ([word for word in words[2:] if "=" not in word], [])
            elif words[0].lower() == ".ends":
                name = None
            elif name is not None:
                found[name][1].append(line.rstrip())
    return found


def gates(cells, top, nets):
    """Counter of (model, width, length, net) over every MOS of subcircuit top, flattened through
    the subcircuits in cells, whose gate is one of the given port nets."""
    found = collections.Counter()
    _, body = cells[top]
    for line in body:
        match = MOS.match(line)
        if match:
            _, gate, model, width, length = match.groups()
            if gate in nets:
                found[(model, float(width), float(length), nets[gate])] += 1
            continue
        words = line.split()
        if words and words[0].upper().startswith("X") and words[-1] in cells:
            child = words[-1]
            child_nets = {port: nets[net] for port, net in zip(cells[child][0], words[1:]) if net in nets}
            found.update(gates(cells, child, child_nets))
    return found


# block file, its top subcircuit, the bench's load subcircuit; the block's port names for ENI
# and ENB (the VCM generator's enable is ENI at the top level)
LOADS = (
    ("spice/cdac_drv.spice", "cdac_drv", "drv_enable_load", {"ENI": "ENI", "ENB": "ENB"}),
    ("spice/sampler.spice", "sampler", "sampler_enable_load", {"ENI": "ENI"}),
    ("spice/comparator.spice", "comparator", "comparator_enable_load", {"ENI": "ENI"}),
    ("spice/vcm_gen.spice", "vcm_gen", "vcm_enable_load", {"EN": "ENI"}),
)


class EnableLoads(unittest.TestCase):

    def setUp(self):
        self.bench = subcircuits("tb/pwr_wake.spice")

    def test_every_block_loaded(self):
        for path, top, load, nets in LOADS:
            with self.subTest(block=top):
                block = gates(subcircuits(path), top, nets)
                copy = gates(self.bench, load, {net: net for net in set(nets.values())})
                self.assertTrue(block, f"no enable gate found in {path}")
                self.assertEqual(block, copy)

    def test_drivers_carry_twenty_plates(self):
        block = gates(subcircuits("spice/cdac_drv.spice"), "cdac_drv", {"ENI": "ENI", "ENB": "ENB"})
        self.assertEqual(block[("nfet_01v8", 0.42, 0.5, "ENI")], 20 + 3)
        self.assertEqual(block[("pfet_01v8_hvt", 1.0, 0.5, "ENB")], 1)

    def test_a_missing_gate_is_seen(self):
        cells = subcircuits("tb/pwr_wake.spice")
        ports, body = cells["comparator_enable_load"]
        cells["comparator_enable_load"] = (ports, body[:-1])
        block = gates(subcircuits("spice/comparator.spice"), "comparator", {"ENI": "ENI"})
        self.assertNotEqual(block, gates(cells, "comparator_enable_load", {"ENI": "ENI"}))

    def test_a_resized_gate_is_seen(self):
        cells = subcircuits("tb/pwr_wake.spice")
        ports, body = cells["sampler_enable_load"]
        cells["sampler_enable_load"] = (ports, [line.replace("w=0.42", "w=0.84") for line in body])
        block = gates(subcircuits("spice/sampler.spice"), "sampler", {"ENI": "ENI"})
        self.assertNotEqual(block, gates(cells, "sampler_enable_load", {"ENI": "ENI"}))


if __name__ == "__main__":
    unittest.main()
