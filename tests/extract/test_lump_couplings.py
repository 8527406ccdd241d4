"""Tests of the coupling lumping"""

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
import lump_couplings  # noqa: E402

NETLIST = """* array, extracted
.subckt cell a b bus vss
X0 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 a b 4e-17
C1 a b 3e-16
C2 b vss 1e-15
C3 bus a 2e-17
C4 a vss 5e-17
.ends
"""


def capacitors(lines):
    found = {}
    for line in lines:
        words = line.split()
        if words and words[0][0] in "Cc":
            found[words[0]] = (words[1], words[2], float(words[3]))
    return found


class Lump(unittest.TestCase):
    def test_small_coupling_goes_to_both_grounds(self):
        out, moved = lump_couplings.lump(NETLIST.splitlines(keepends=True), 1e-16, {"bus"})
        found = capacitors(out)
        self.assertEqual(moved, 1)
        self.assertNotIn("C0", found)
        self.assertEqual(found["C1"], ("a", "b", 3e-16))
        lumped = {net: value for name, (net, ground, value) in found.items() if name.startswith("Clumped")}
        self.assertAlmostEqual(lumped["a"], 4e-17, delta=1e-22)
        self.assertAlmostEqual(lumped["b"], 4e-17, delta=1e-22)

    def test_total_capacitance_is_kept(self):
        out, _ = lump_couplings.lump(NETLIST.splitlines(keepends=True), 1e-16, {"bus"})
        before = sum(value for _, _, value in capacitors(NETLIST.splitlines()).values())
        after_coupled = sum(value for _, ground, value in capacitors(out).values() if ground != "vss")
        after_grounded = sum(value for _, ground, value in capacitors(out).values() if ground == "vss")
        # a coupling counts once between two nets, and once on each net once grounded
        self.assertAlmostEqual(after_coupled + after_grounded, before + 4e-17, delta=1e-22)

    def test_kept_net_and_larger_couplings_stay(self):
        out, _ = lump_couplings.lump(NETLIST.splitlines(keepends=True), 1e-15, {"bus"})
        found = capacitors(out)
        self.assertIn("C3", found)
        self.assertNotIn("C1", found)
        self.assertIn("C4", found)

    def test_threshold_below_every_value_changes_nothing(self):
        out, moved = lump_couplings.lump(NETLIST.splitlines(keepends=True), 1e-18, set())
        self.assertEqual(moved, 0)
        self.assertEqual("".join(out), NETLIST)

    def test_garbled_value_fails(self):
        with self.assertRaises(ValueError):
            lump_couplings.lump(NETLIST.replace("4e-17", "4e-17x").splitlines(keepends=True), 1e-16, set())

    def test_unit_suffix_fails(self):
        with self.assertRaises(ValueError):
            lump_couplings.lump(NETLIST.replace("4e-17", "0.04f").splitlines(keepends=True), 1e-16, set())

    def test_cut_netlist_fails(self):
        with self.assertRaises(ValueError):
            lump_couplings.lump(NETLIST.replace(".ends\n", "").splitlines(keepends=True), 1e-16, set())

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            done = subprocess.run([sys.executable, str(Path(lump_couplings.__file__)),
                                   str(Path(folder) / "none.spice"), str(Path(folder) / "out.spice"), "1e-16"],
                                  capture_output=True, text=True)
            self.assertNotEqual(done.returncode, 0)
            self.assertFalse((Path(folder) / "out.spice").exists())


if __name__ == "__main__":
    unittest.main()
