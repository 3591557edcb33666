# SDF delays in Icarus

## Symptom

The first gate-level run with `$sdf_annotate` passed, but `iso_en` rose at the same time step as clk. None of the delays had been applied.

## Cause

OpenSTA wrote `min::max` triples without a typical value, and Icarus rejects them ("Chosen value not defined"). The top-level block of zero `INTERCONNECT` delays also fails in Icarus, which reports "Could not find intermodpath".

## Fix

`rtl/sdf.tcl` writes the SDF with `-include_typ`, and `rtl/netlist_spice.py sdf` removes the top-level interconnect block and the corner header lines. The testbench measures the delay from the rising edge of clk to `iso_en` and fails when it is zero, so a missing annotation cannot pass.
