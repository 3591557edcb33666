# Bit-line settling inverts far-apart comparisons

Each bit line starts the development from the common VBL and then settles to its own level with
a time constant of C/(gm + 1/R), where C is about 330 fF (line and clamp source) and gm = I/(n UT)
of the clamp in weak inversion. That is about 1.1 ns at 10 kohm and 2.7 ns at 30 kohm at tt. The
charge that a leg takes from its sense node is therefore

    Q(t) = V t / R - C gm / (gm + 1/R) (VBL - V) (1 - exp(-t/tau))

and the second term differs between two legs by about C n UT ln(R2/R1), whatever VBL is. For a
50 kohm cell against the 8 kohm reference this is about 20 fC, which the current difference only
overtakes after about 3 ns. Before that the H cell reads below 8 kohm. The same holds for an AP
cell against 3 RAP (2.8 ns) and for the 0.5 RP reference against an H cell (1.6 ns).

With a settle phase of 0.5 ns and a development of 1.4 ns the sense bench at tt read a 10 kohm
cell as H. With 0.8 ns of settle (sense nodes held) and 1.75 ns of development at tt, which the
strobe stretches to 1.16 and 2.4 ns at slow, the bench states (1.5, 5, 7.2, 8.8, 10 and 50 kohm)
read right at tt and slow with code 7 (bench sense read, schematic). Cells far from every bench
state still read wrong (27 kohm as H at tt, 2.8 kohm as L at slow).

The term grows with C and falls only with a stiffer clamp. A gain-boosted clamp (a local
amplifier per leg) would divide both the time constant and the level difference by its loop gain.
It is not built.
