# Netlists without a subcircuit

## Symptom

`col_select.spice` came out with `**.subckt` commented out, so the cell could not be instantiated.

## Cause

xschem was given two `--tcl` options, and only the last one (`set undo_type memory`) took effect, so `top_is_subckt` was never set.

## Fix

`mk/write.mk` passes both settings in one `--tcl` string and fails when the netlist has no `.subckt` line for the cell.
