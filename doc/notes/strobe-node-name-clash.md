# Strobe node named like a port

The strobe's level-down node of the replica word line was named `wlup`, and its port `WLUP`.
xschem keeps the case of both, but ngspice folds names to lower case, so the netlisted strobe
joined the internal node to the port: the word-line-high detector's output was tied to the
replica word line itself, and the bit-line release no longer waited for the replica line to be
up. The trim sweep made with that netlist crossed at codes 6, 7, 8 and 6 at tt, over three codes
(trim bench, schematic). The node is now `wlhigh`. `xschem/schgen.py`, which writes the strobe and
comparator schematics, stops when an internal node equals a port name once both are folded to
lower case.

With the node renamed, the trim sweep at 27 C and 1.2 V (trim bench, schematic, five process
corners) crossed at 8, 7, 7, 4 at tt, 4, 4, 4, 3 at ss, 11, 9, 8, 5 at ff and 8, 7, 7, 4 at sf and
fs, all inside codes 2 to 13 but over up to six codes at one corner. The 0.5 RP threshold now sits
low and the 3 RAP threshold high at the chosen code, the pattern of a series resistance and a
fixed current on the data path that the reference legs do not copy. That spread is open.
