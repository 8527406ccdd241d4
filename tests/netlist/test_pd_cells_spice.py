"""Tests of the power-down kit-cell writer"""

import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import cells_spice  # noqa: E402
import pd_cells_spice  # noqa: E402
from test_cells_spice import KIT  # noqa: E402  the same three kit cells

NETLIST = """module top (in_bits,
    out_bits);
 input [2:0] in_bits;
 output [1:0] out_bits;

 wire \\core.q[3] ;
 wire [0:0] clknet_0;

 sky130_fd_sc_hd__dfrtp_1 \\core.q[3]$_DFF_PP0_  (.CLK(clknet_0[0]),
    .D(in_bits[2]),
    .RESET_B(in_bits[1]),
    .Q(\\core.q[3] ));
 sky130_fd_sc_hd__inv_1 _1_ (.A(in_bits[0]),
    .Y(clknet_0[0]));
 sky130_fd_sc_hd__inv_1 _2_ (.A(\\core.q[3] ),
    .Y(out_bits[1]));
 sky130_fd_sc_hd__inv_1 _3_ (.A(\\core.q[3] ),
    .Y(out_bits[0]));
 sky130_fd_sc_hd__inv_1 load_4 (.A(in_bits[2]));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_0 ();
endmodule
"""

# in_bits = 3'b110 (bit 0 low), the register's output low, the three inverters on low inputs high
DUMP = """$timescale 1ps $end
$scope module tb $end
$var wire 1 ! top_level $end
$scope module dut $end
$var wire 3 " in_bits [2:0] $end
$var wire 2 # out_bits [1:0] $end
$var wire 1 $ \\core.q[3] $end
$var wire 1 % clknet_0 $end
$scope module inner $end
$var wire 1 & hidden $end
$upscope $end
$upscope $end
$upscope $end
$enddefinitions $end
#100000
$dumpvars
b110 "
b11 #
0$
1%
x&
$end
"""


def states(netlist=NETLIST, dump=DUMP):
    _, _, instances = cells_spice.read_netlist(netlist)
    return pd_cells_spice.pin_states(instances, cells_spice.read_kit(KIT), pd_cells_spice.read_vcd(dump))


class Dump(unittest.TestCase):
    def test_bus_bits_from_the_highest(self):
        values = pd_cells_spice.read_vcd(DUMP)
        self.assertEqual([values[f"in_bits[{index}]"] for index in range(3)], ["0", "1", "1"])
        self.assertEqual(values["\\core.q[3]"], "0")
        self.assertEqual(values["clknet_0"], "1")

    def test_ascending_range(self):
        values = pd_cells_spice.read_vcd(DUMP.replace("in_bits [2:0]", "in_bits [0:2]"))
        self.assertEqual([values[f"in_bits[{index}]"] for index in range(3)], ["1", "1", "0"])

    def test_short_value_is_extended(self):
        values = pd_cells_spice.read_vcd(DUMP.replace("b110 \"", "b10 \""))
        self.assertEqual([values[f"in_bits[{index}]"] for index in range(3)], ["0", "1", "0"])

    def test_only_the_first_scope_below_the_bench(self):
        values = pd_cells_spice.read_vcd(DUMP)
        self.assertNotIn("top_level", values)
        self.assertNotIn("hidden", values)

    def test_garbled_value_fails(self):
        with self.assertRaises(ValueError):
            pd_cells_spice.read_vcd(DUMP.replace("0$", "?$"))

    def test_missing_value_fails(self):
        with self.assertRaises(ValueError):
            pd_cells_spice.read_vcd(DUMP.replace("0$\n", ""))

    def test_no_value_section_fails(self):
        with self.assertRaises(ValueError):
            pd_cells_spice.read_vcd(DUMP.replace("$dumpvars", "$comment"))

    def test_empty_dump_fails(self):
        with self.assertRaises(ValueError):
            pd_cells_spice.read_vcd("$enddefinitions $end\n")


class States(unittest.TestCase):
    def test_cells_sharing_a_state_are_counted_once(self):
        found = states()
        self.assertEqual(found[("sky130_fd_sc_hd__inv_1", (("A", "0"), ("Y", "1")))], 3)
        self.assertEqual(found[("sky130_fd_sc_hd__inv_1", (("A", "1"), ("Y", "open")))], 1)
        self.assertEqual(found[("sky130_fd_sc_hd__dfrtp_1",
                                (("CLK", "1"), ("D", "1"), ("RESET_B", "1"), ("Q", "0")))], 1)
        self.assertEqual(sum(found.values()), 5)

    def test_tap_is_left_out(self):
        self.assertFalse(any(cell.endswith("tapvpwrvgnd_1") for cell, _ in states()))

    def test_unknown_level_fails(self):
        with self.assertRaises(ValueError):
            states(dump=DUMP.replace("0$", "x$"))

    def test_open_input_fails(self):
        with self.assertRaises(ValueError):
            states(netlist=NETLIST.replace(".A(in_bits[0]),\n", ""))

    def test_net_missing_from_the_dump_fails(self):
        with self.assertRaises(ValueError):
            states(netlist=NETLIST.replace(".D(in_bits[2])", ".D(stray)"))


class Write(unittest.TestCase):
    def test_inputs_on_their_rails_outputs_left_to_the_cell(self):
        text = pd_cells_spice.write_spice(states(), cells_spice.read_kit(KIT), "top.v")
        lines = text.splitlines()
        self.assertIn("x0 vdd vdd vdd vss vss s0 s0 o0_q sky130_fd_sc_hd__dfrtp_1", lines)
        self.assertIn("x1 vss vss vss s1 s1 o1_y sky130_fd_sc_hd__inv_1", lines)
        self.assertIn("x2 vdd vss vss s2 s2 o2_y sky130_fd_sc_hd__inv_1", lines)

    def test_each_state_weighed_by_its_count(self):
        lines = pd_cells_spice.write_spice(states(), cells_spice.read_kit(KIT), "top.v").splitlines()
        self.assertIn("v1 vdd s1 0", lines)
        self.assertIn("f1 0 sum v1 3", lines)
        self.assertIn("f2 0 sum v2 1", lines)
        self.assertIn("rsum sum 0 1", lines)

    def test_kit_bodies_follow_once(self):
        text = pd_cells_spice.write_spice(states(), cells_spice.read_kit(KIT), "top.v")
        self.assertEqual(text.count(".subckt sky130_fd_sc_hd__inv_1 "), 1)
        self.assertNotIn("tapvpwrvgnd_1", text)


if __name__ == "__main__":
    unittest.main()
