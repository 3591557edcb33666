"""Tests of the gate netlist SPICE check."""

import os
import tempfile
import unittest

import netlist_spice

KIT = """\
.subckt sg13g2_and2_1 X A B VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
.subckt sg13g2_tiehi L_HI VDD VSS
.ends
"""

VERILOG = """\
module top(clk, a, y);
  input clk;
  input [1:0] a;
  output y;
  wire net_0;
  wire net_1;
  sg13g2_and2_1 cell_0 (
    .A(a[0]),
    .B(a[1]),
    .X(net_0)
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
endmodule
"""

RAW = """\
* yosys
.SUBCKT top clk a.0 a.1 y
X0 net_0 a.0 a.1 sg13g2_and2_1
X1 net_1 sg13g2_tiehi
X2 y clk net_0 net_1 sg13g2_dfrbpq_1
.ENDS top
"""


class FinishTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def write(self, name, text):
        path = os.path.join(self.folder.name, name)
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def run_finish(self, raw=RAW, verilog=VERILOG, ports="clk a[1:0] y"):
        out = os.path.join(self.folder.name, "out.spice")
        cells = os.path.join(self.folder.name, "cells.txt")
        used = netlist_spice.finish(self.write("raw.spice", raw), self.write("net.v", verilog),
                                    self.write("kit.spice", KIT), "top", ports, out, cells)
        return used, netlist_spice.read_text(out), netlist_spice.read_text(cells)

    def test_known_netlist(self):
        used, spice, cells = self.run_finish()
        self.assertEqual(used, {"sg13g2_and2_1": 1, "sg13g2_tiehi": 1, "sg13g2_dfrbpq_1": 1})
        self.assertIn(".subckt top clk a_0 a_1 y VDD VSS\n", spice)
        self.assertIn("X2 y clk net_0 net_1 VDD VSS sg13g2_dfrbpq_1\n", spice)
        self.assertEqual(cells, "sg13g2_and2_1\nsg13g2_dfrbpq_1\nsg13g2_tiehi\n")

    def test_swapped_pins_fail(self):
        raw = RAW.replace("X2 y clk net_0 net_1", "X2 y net_0 clk net_1")
        with self.assertRaisesRegex(netlist_spice.NetlistError, "kit order"):
            self.run_finish(raw=raw)

    def test_swapped_ports_fail(self):
        with self.assertRaisesRegex(netlist_spice.NetlistError, "subcircuit ports"):
            self.run_finish(ports="clk a[1:0]")
        raw = RAW.replace("clk a.0 a.1 y", "clk a.1 a.0 y")
        with self.assertRaisesRegex(netlist_spice.NetlistError, "subcircuit ports"):
            self.run_finish(raw=raw)

    def test_constant_supply_fails(self):
        raw = RAW.replace("X2 y clk net_0 net_1", "X2 y clk net_0 VDD")
        verilog = VERILOG.replace(".RESET_B(net_1)", ".RESET_B(VDD)")
        with self.assertRaisesRegex(netlist_spice.NetlistError, "supply"):
            self.run_finish(raw=raw, verilog=verilog)

    def test_garbled_input_fails(self):
        with self.assertRaisesRegex(netlist_spice.NetlistError, "unparsed"):
            self.run_finish(raw=RAW.replace("X1 net_1", "R1 net_1"))
        with self.assertRaisesRegex(netlist_spice.NetlistError, "no subcircuit"):
            self.run_finish(raw="* empty\n")
        with self.assertRaisesRegex(netlist_spice.NetlistError, "SPICE calls"):
            self.run_finish(raw=RAW.replace("X1 net_1 sg13g2_tiehi\n", ""))
        with self.assertRaisesRegex(netlist_spice.NetlistError, "assign"):
            self.run_finish(verilog=VERILOG.replace("endmodule", "  assign y = clk;\nendmodule"))

    def test_name_collision_fails(self):
        verilog = VERILOG.replace("wire net_1;", "wire net_1;\n  wire a_0;").replace(".L_HI(net_1)", ".L_HI(a_0)")
        verilog = verilog.replace(".RESET_B(net_1)", ".RESET_B(a_0)")
        raw = RAW.replace("net_1", "a_0")
        with self.assertRaisesRegex(netlist_spice.NetlistError, "share a SPICE name"):
            self.run_finish(raw=raw, verilog=verilog)

    def test_unknown_cell_fails(self):
        raw = RAW.replace("sg13g2_tiehi", "sg13g2_tiex")
        verilog = VERILOG.replace("sg13g2_tiehi", "sg13g2_tiex")
        with self.assertRaisesRegex(netlist_spice.NetlistError, "not a kit cell"):
            self.run_finish(raw=raw, verilog=verilog)


class PortTest(unittest.TestCase):

    def test_expand_lsb_first(self):
        self.assertEqual(netlist_spice.expand_ports("clk ra[2:0] y"), ["clk", "ra_0", "ra_1", "ra_2", "y"])

    def test_bad_port_fails(self):
        with self.assertRaises(netlist_spice.NetlistError):
            netlist_spice.expand_ports("ra[3-0]")


class SdfTest(unittest.TestCase):

    def test_top_block_removed(self):
        text = ('(DELAYFILE\n (VOLTAGE 1.2::1.2)\n (CELL\n  (CELLTYPE "column_control")\n'
                '  (INSTANCE)\n  (DELAY (ABSOLUTE (INTERCONNECT a b/A (0::0)))))\n'
                ' (CELL\n  (CELLTYPE "sg13g2_inv_1")\n  (INSTANCE cell_0)\n'
                '  (DELAY (ABSOLUTE (IOPATH A Y (1:1:1) (1:1:1)))))\n)\n')
        with tempfile.TemporaryDirectory() as folder:
            source = os.path.join(folder, "in.sdf")
            out = os.path.join(folder, "out.sdf")
            with open(source, "w") as handle:
                handle.write(text)
            netlist_spice.trim_sdf(source, out)
            result = netlist_spice.read_text(out)
            self.assertNotIn("INTERCONNECT", result)
            self.assertNotIn("VOLTAGE", result)
            self.assertIn("(IOPATH A Y", result)
            with open(source, "w") as handle:
                handle.write("(DELAYFILE\n)\n")
            with self.assertRaises(netlist_spice.NetlistError):
                netlist_spice.trim_sdf(source, out)


if __name__ == "__main__":
    unittest.main()
