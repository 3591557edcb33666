# Bit-line settling at the start of a read

Two effects kept the data bit line away from its operating point when the sense nodes were released.
The channel charge of the selected column switch and the isolation device lifts the common bit line
by about 0.4 V when their gates rise, and nothing but the cell discharged it. The strobe block now
holds every bit line, real and replica, at ground for about 1.8 ns (BLD), which covers the gate
edges, and then gives the clamps about 1 ns to charge the lines before the nodes are released.

The bit line then still charges through the clamp during development, so the replica bit lines must
carry the same capacitance as the data bit line. The data side measured 463 fF at tt (16 column
switches, the write driver and the array), against 318 fF on the first replica. The replica MIM
capacitor is now 285 fF, which brings the replica to 462 fF.
