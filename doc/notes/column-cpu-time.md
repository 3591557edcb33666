# CPU time of the column bench

The synthesised column_control has 269 kit cells (3,338 transistors) and costs about 66 CPU seconds
per 20 ns cycle in ngspice, so the 97-cycle column bench would take close to two hours with the
logic on transistors. The column bench therefore runs column_control from its RTL through d_cosim
(Icarus), behind kit buffers on every output, while the read bench keeps the transistor logic for
the supply-current row.

Two settings set the remaining time. A transient step of 50 ps also capped the largest internal step
at 50 ps, and a relative tolerance of 1e-4 doubled the number of time points. The column bench uses
a 0.5 ns print step and reltol=1e-3 with Gear integration.
