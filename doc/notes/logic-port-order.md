# Subcircuit port order

## Symptom

With `read_slang`, the synthesised module listed its ports as `clk, y, z, d, e, q, m` for a source that declared `clk, d, e, q, m, y, z`. `write_spice` writes the subcircuit ports in that order, so the column netlist would have connected the wrong pins.

## Cause

The `read_slang` front end does not keep the declaration order of the ports.

## Fix

`rtl/synth.tcl` reads the RTL with `read_verilog -sv`, which keeps the order. `rtl/netlist_spice.py finish` compares the subcircuit header with the port list in `mk/logic.mk` and fails the `rtl` target on any difference. It also checks every cell call against the pin order of the kit's `sg13g2_stdcell.spice`, so a change of front end or of the kit cannot pass silently.
