# Bit cell parameters on the .subckt line

The bit cell passes `mode`, `state` and `rfixed` to its MTJ instance, so the cell's `.subckt` line must declare them with defaults. xschem 3.4.7 cannot write them when `bitcell.sch` is netlisted on its own with `top_is_subckt`. The top-level `.subckt` line then carries the ports only, in the order of `bitcell.sym`, and the symbol's `template` is ignored.

When a parent schematic places `bitcell.sym`, xschem does write the parameters, taking them from the symbol's `template` (`.subckt bitcell BL SL WL VSS mode=0 state=0 rfixed=5k`).

For the standalone netlist, the `bitcell-netlist` rule in `mk/mtj.mk` appends the same defaults to the `.subckt` line with `sed` and fails if the line does not come out exactly as expected. If you change the defaults in `bitcell.sym`, change `BITCELL_PARAMS` in `mk/mtj.mk` with them.

xschem looks up `mtj.sym` from the working directory, so the rule runs xschem inside `xschem/`. It exits with 0 even when a symbol is missing, so the rule also fails on `IS MISSING` in the netlist.
