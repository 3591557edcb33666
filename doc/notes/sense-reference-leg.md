# Reference leg below the resistor

The 3 RAP threshold sat 31 percent above its reference at tt (39.1 kohm at code 7, no mismatch),
and its error nearly doubled from code 7 to code 8, far more than one trim step. Two parts of the
reference legs caused most of it.

The replica access device switched with RWL, which in the benches rises 1.1 ns after the data word
line, and the trim chain sat below the replica access, column-switch and return devices. Those
devices hold about 250 fF above up to 3.5 kohm of trim resistance. The RWL edge lifted that node to
0.25 V, and it decayed with a time constant of 0.75 to 1 ns, so when the sense nodes were released
it still fed about 1 uA back through the 27 kohm resistor into the 3 RAP bit line. The data leg has
only the 0.3 kohm of its series devices below the cell, so its bit line saw nothing comparable. The
access replica now has its gate at VDDH, so a reference leg never floats between reads, and the trim
chain sits directly below the reference resistor, with the replica series devices below it to
ground. The trim switches' sources stay within a few millivolts of ground.

The replica bit lines were a 285 fF MIM capacitor on one column-switch replica. Measured with a
10 mV/ns ramp, the data bit line is 392 fF at 40 mV at tt, half of it in the drains of the fifteen
unselected column switches, and it falls by 5 fF from 20 to 100 mV. The replicas were flat and lay
between -1.3 and +1.3 percent of the data line. Because every bit line recharges from ground through
a weak-inversion clamp during the read, 1 percent of bit-line capacitance moved t1 and t2 by about
3 percent and t3 by far more. Each replica now carries the drains of fifteen unselected column
switches (sg13_hv_nmos 24 um, ng=4, m=15, held off) and a MIM capacitor sized per leg, so that it
matches the data bit line within 0.5 fF at 40 mV with code 8 and follows its junctions over voltage.
