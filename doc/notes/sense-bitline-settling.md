# Bit-line settling at the start of a read

Two effects kept the data bit line away from its operating point when the sense nodes were released.
The channel charge of the selected column switch and the isolation device lifts the common bit line
by about 0.4 V when their gates rise, and nothing but the cell discharged it. The strobe block now
holds every bit line, real and replica, at ground for about 1.8 ns (BLD), which covers the gate
edges, and then gives the clamps about 1 ns to charge the lines before the nodes are released.

The bit line then still charges through the clamp during development, so each replica bit line must
carry the same capacitance as the data bit line, with the same voltage dependence. The note
"Reference leg below the resistor" gives the sizes.
