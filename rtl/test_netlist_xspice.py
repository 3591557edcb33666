"""Tests of the XSPICE gate mapping of the synthesised control logic."""

import os
import tempfile
import unittest

import netlist_xspice

VERILOG = """\
module top(clk, a, y, z);
  input clk;
  input [1:0] a;
  output y;
  output [1:0] z;
  wire net_0;
  wire net_1;
  sg13g2_a21oi_1 cell_0 (
    .A1(a[0]),
    .A2(a[1]),
    .B1(clk),
    .Y(net_0)
  );
  sg13g2_tiehi cell_1 (
    .L_HI(net_1)
  );
  sg13g2_dfrbpq_1 cell_2 (
    .CLK(clk),
    .D(net_0),
    .Q(y),
    .RESET_B(net_1)
  );
  sg13g2_dllrq_1 cell_3 (
    .D(net_0),
    .GATE_N(clk),
    .Q(z[1]),
    .RESET_B(net_1)
  );
  sg13g2_nor2b_1 cell_4 (
    .A(a[0]),
    .B_N(a[1]),
    .Y(z[0])
  );
endmodule
"""


def lines(text):
    return [line for line in text.splitlines() if line.startswith("a")]


class Convert(unittest.TestCase):
    def test_known_answer(self):
        text = netlist_xspice.convert(VERILOG, "top", "top_gates")
        self.assertIn(".subckt top_gates clk a_1 a_0 y z_1 z_0\n", text)
        self.assertEqual(lines(text), [
            "acell_0a [a_0 a_1] acell_0_x g_and",
            "acell_0b [acell_0_x clk] net_0 g_nor",
            "acell_1 net_1 g_high",
            "acell_2 net_0 clk null ~net_1 y acell_2_qb g_dff",
            "acell_3 net_0 ~clk null ~net_1 z_1 acell_3_qb g_latch",
            "acell_4 [a_0 ~a_1] z_0 g_nor",
        ])
        self.assertTrue(text.rstrip().endswith(".ends top_gates"))

    def test_pins_follow_header_order(self):
        swapped = VERILOG.replace("module top(clk, a, y, z)", "module top(z, y, a, clk)")
        text = netlist_xspice.convert(swapped, "top", "g")
        self.assertIn(".subckt g z_1 z_0 y a_1 a_0 clk\n", text)

    def assert_fails(self, text, message, top="top"):
        with self.assertRaisesRegex(netlist_xspice.NetlistError, message):
            netlist_xspice.convert(text, top, "g")

    def test_unknown_cell_fails(self):
        self.assert_fails(VERILOG.replace("sg13g2_nor2b_1", "sg13g2_mux2_1"), "no XSPICE mapping")

    def test_missing_pin_fails(self):
        self.assert_fails(VERILOG.replace("    .B1(clk),\n", ""), "B1 is not connected")

    def test_extra_pin_fails(self):
        self.assert_fails(VERILOG.replace(".B_N(a[1]),", ".B_N(a[1]),\n    .C(a[1]),"), "not mapped")

    def test_assign_fails(self):
        self.assert_fails(VERILOG.replace("endmodule", "  assign z[0] = y;\nendmodule"), "assign")

    def test_missing_module_fails(self):
        self.assert_fails(VERILOG, "no module", top="other")

    def test_missing_file_exits_nonzero(self):
        with tempfile.TemporaryDirectory() as folder:
            out = os.path.join(folder, "x.spice")
            self.assertEqual(netlist_xspice.main([os.path.join(folder, "none.v"), "--top", "top",
                                                  "--out", out]), 1)
            self.assertFalse(os.path.exists(out))


if __name__ == "__main__":
    unittest.main()
