# Latch data gating became an asynchronous reset

## Symptom

The first synthesis of column_control mapped the sixteen row latches and the sixteen column latches to `sg13g2_dllrq_1` with `RESET_B` driven by `clk OR read_next`. The latch data input was the bare decoder output.

## Cause

The latches were written as `row_l <= read_next ? row_decode : '0` inside the same module as the decoder. Yosys recognised the constant zero under `!read_next` and turned it into an asynchronous reset that is active while clk is low. The reset is then released by the rising edge of clk, the same edge that closes the latch, so the captured value depends on the race between reset recovery and the gate edge.

## Fix

The latches are placed in their own module, `column_latch`, with the `keep_hierarchy` attribute. Synthesis maps that module on its own, where the data input is a port and cannot be folded into a reset, and `rtl/synth.tcl` flattens the design only after mapping. The netlist now ties every `RESET_B` to the single `sg13g2_tiehi` cell. You can check this in `build/rtl/column_control.v`: no `RESET_B` pin is connected to anything else.
