"""The power-down logic's weighted cells against a whole copy, on the kit at tt and 70 C

A slice of the built routed netlist (its first 150 cells with devices) is written twice: once whole,
each cell on its own nets, the nets that no cell of the slice drives tied to their power-down level;
and once as one cell for each cell type and pin state, weighed by its count. Both run in one
ngspice operating point, and their supply currents must agree within 1%.
"""

import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
import cells_spice  # noqa: E402
import pd_cells_spice  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
NETLIST = ROOT / "build/flow/batrel_pins.routed.v"
DUMP = ROOT / "build/logic/pd_state.vcd"
CELLS = 150


def whole_copy(instances, kit, values):
    """The slice cell by cell on supply vdd_whole, undriven nets on their power-down rail."""
    driven = {net for cell, _, pins in instances for pin, net in pins.items()
              if pin in pd_cells_spice.OUTPUTS and net}
    lines = []
    for count, (cell, name, pins) in enumerate(instances):
        nodes = []
        for pin in kit[cell][0]:
            if pin in pd_cells_spice.SUPPLY:
                nodes.append("vdd_whole" if pd_cells_spice.SUPPLY[pin] == "cell" else "0")
            elif not pins.get(pin):
                nodes.append(f"open_{count}")
            elif pins[pin] in driven:
                nodes.append("n_" + cells_spice.node_name(pins[pin]))
            else:
                level = pd_cells_spice.net_level(values, pins[pin])
                nodes.append("vdd_whole" if level == "1" else "0")
        lines.append(f"xw{count} " + " ".join(nodes) + f" {cell}")
    return lines


class WeighedAgainstWhole(unittest.TestCase):
    def test_currents_agree(self):
        for path in (NETLIST, DUMP):
            self.assertTrue(path.exists(), f"{path} is missing; run make first")
        _, _, instances = cells_spice.read_netlist(NETLIST.read_text())
        kit = cells_spice.read_kit((KIT / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice").read_text())
        values = pd_cells_spice.read_vcd(DUMP.read_text())
        with_devices = [inst for inst in instances if pd_cells_spice.has_devices(kit[inst[0]][1])]
        chosen = with_devices[:CELLS]
        states = pd_cells_spice.pin_states(chosen, kit, values)
        weighed = pd_cells_spice.write_spice(states, kit, "slice")
        self.assertLess(len(states), CELLS, "the slice has no two cells in one state")

        deck = "\n".join([
            "* weighed power-down cells against a whole copy",
            f".lib {KIT}/libs.tech/combined/sky130.lib.spice tt",
            ".temp 70",
            ".option klu",
            weighed,
            "vwhole vdd_whole 0 1.8",
            "vweighed vdd_weighed 0 1.8",
            "xweighed vdd_weighed 0 sum batrel_pd_cells",
            *whole_copy(chosen, kit, values),
            ".control",
            "op",
            "let whole_a = -i(vwhole)",
            "let weighed_a = v(sum)",
            'echo "whole_a = $&whole_a"',
            'echo "weighed_a = $&weighed_a"',
            ".endc",
            ".end",
            ""])
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / ".spiceinit").write_text("set ngbehavior=hsa\n")
            (Path(folder) / "slice.sp").write_text(deck)
            done = subprocess.run(["ngspice", "-b", "slice.sp"], cwd=folder, capture_output=True, text=True,
                                  timeout=900)
        found = {name: float(value) for name, value in
                 re.findall(r"(?m)^(whole_a|weighed_a) = (\S+)$", done.stdout)}
        self.assertEqual(set(found), {"whole_a", "weighed_a"}, done.stdout[-2000:] + done.stderr[-2000:])
        print(f"slice of {CELLS} cells in {len(states)} states: whole {found['whole_a']:.4e} A, "
              f"weighed {found['weighed_a']:.4e} A")
        self.assertGreater(found["whole_a"], 0)
        self.assertAlmostEqual(found["weighed_a"] / found["whole_a"], 1.0, delta=0.01)


if __name__ == "__main__":
    unittest.main()
