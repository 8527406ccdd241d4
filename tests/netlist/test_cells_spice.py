"""Tests of the kit-cell SPICE writer"""

import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
import cells_spice  # noqa: E402

KIT = """* cells
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
X0 VGND D Q VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
.subckt sky130_fd_sc_hd__tapvpwrvgnd_1 VGND VPWR
.ends
"""

NETLIST = """/* Generated */
module top(in_0, out_0);
  input in_0;
  wire in_0;
  output out_0;
  wire out_0;
  wire \\core.q_3 ;
  sky130_fd_sc_hd__dfrtp_1 _1_ (
    .CLK(in_0),
    .D(out_0),
    .Q(\\core.q_3 ),
    .RESET_B(in_0)
  );
  sky130_fd_sc_hd__inv_1 _2_ (
    .A(\\core.q_3 ),
    .Y(out_0)
  );
endmodule
"""


class Write(unittest.TestCase):
    def convert(self, netlist=NETLIST, kit=KIT):
        top, ports, instances = cells_spice.read_netlist(netlist)
        return cells_spice.write_spice(top, ports, instances, cells_spice.read_kit(kit))

    def test_ports_and_pins_in_the_kit_order(self):
        lines = self.convert().splitlines()
        self.assertEqual(lines[0], ".subckt top vdd vss in_0 out_0")
        self.assertEqual(lines[1], "x0 in_0 out_0 in_0 vss vss vdd vdd core_q_3 sky130_fd_sc_hd__dfrtp_1")
        self.assertEqual(lines[2], "x1 core_q_3 vss vss vdd vdd out_0 sky130_fd_sc_hd__inv_1")
        self.assertEqual(lines[3], ".ends top")

    def test_cell_bodies_follow(self):
        text = self.convert()
        self.assertEqual(text.count(".subckt sky130_fd_sc_hd__inv_1 "), 1)
        self.assertEqual(text.count(".subckt sky130_fd_sc_hd__dfrtp_1 "), 1)

    def test_unknown_cell_fails(self):
        with self.assertRaises(ValueError):
            self.convert(netlist=NETLIST.replace("inv_1", "inv_9"))

    def test_unknown_pin_fails(self):
        with self.assertRaises(ValueError):
            self.convert(netlist=NETLIST.replace(".A(", ".B("))

    def test_garbled_statement_fails(self):
        with self.assertRaises(ValueError):
            self.convert(netlist=NETLIST.replace("_2_ (", "_2_ "))

    def test_assign_fails(self):
        with self.assertRaises(ValueError):
            self.convert(netlist=NETLIST.replace("endmodule", "assign out_0 = in_0;\nendmodule"))

    def test_empty_kit_fails(self):
        with self.assertRaises(ValueError):
            cells_spice.read_kit("* nothing here\n")


ROUTED = """module top (in_bits,
    out_bits);
 input [2:0] in_bits;
 output [1:0] out_bits;

 wire \\core.q[3] ;

 sky130_fd_sc_hd__dfrtp_1 \\core.q[3]$_DFF_PP0_  (.CLK(in_bits[0]),
    .D(in_bits[2]),
    .RESET_B(in_bits[1]),
    .Q(\\core.q[3] ));
 sky130_fd_sc_hd__inv_1 _2_ (.A(\\core.q[3] ),
    .Y(out_bits[1]));
 sky130_fd_sc_hd__inv_1 _3_ (.A(in_bits[2]),
    .Y(out_bits[0]));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_0 ();
endmodule
"""


class Routed(unittest.TestCase):
    def convert(self, netlist=ROUTED):
        top, ports, instances = cells_spice.read_netlist(netlist)
        return cells_spice.write_spice(top, ports, instances, cells_spice.read_kit(KIT))

    def test_bus_ports_from_the_lowest_bit(self):
        lines = self.convert().splitlines()
        self.assertEqual(lines[0], ".subckt top vdd vss in_bits_0 in_bits_1 in_bits_2 out_bits_0 out_bits_1")

    def test_bit_selects_reach_their_port(self):
        lines = self.convert().splitlines()
        self.assertEqual(lines[1], "x0 in_bits_0 in_bits_2 in_bits_1 vss vss vdd vdd core_q_3 sky130_fd_sc_hd__dfrtp_1")
        self.assertEqual(lines[2], "x1 core_q_3 vss vss vdd vdd out_bits_1 sky130_fd_sc_hd__inv_1")
        self.assertEqual(lines[3], "x2 in_bits_2 vss vss vdd vdd out_bits_0 sky130_fd_sc_hd__inv_1")

    def test_tap_gets_its_supplies(self):
        lines = self.convert().splitlines()
        self.assertEqual(lines[4], "x3 vss vdd sky130_fd_sc_hd__tapvpwrvgnd_1")

    def test_logic_cell_without_pins_fails(self):
        with self.assertRaises(ValueError):
            self.convert(ROUTED.replace("_3_ (.A(in_bits[2]),\n    .Y(out_bits[0]));", "_3_ ();"))

    def test_port_without_direction_fails(self):
        with self.assertRaises(ValueError):
            self.convert(ROUTED.replace(" output [1:0] out_bits;\n", ""))


if __name__ == "__main__":
    unittest.main()
