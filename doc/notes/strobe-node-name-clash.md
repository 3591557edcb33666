# Strobe node named like a port

The strobe's level-down node of the replica word line was named `wlup`, and its port `WLUP`.
xschem keeps the case of both, but ngspice folds names to lower case, so the netlisted strobe
joined the internal node to the port: the word-line-high detector's output was tied to the
replica word line itself, and the bit-line release no longer waited for the replica line to be
up. The trim sweep made with that netlist crossed at codes 6, 7, 8 and 6 at tt, over three codes
(trim bench, schematic). The node is now `wlhigh`. `xschem/schgen.py`, which writes the strobe and
comparator schematics, stops when an internal node equals a port name once both are folded to
lower case.
