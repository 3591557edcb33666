# VPRE cannot sink the read currents

VPRE must sit near 0.65 V at slow, where an NMOS follower needs its gate above VDD and a gate branch
from VDD has no headroom. The follower gate is therefore fed from VDDH through a thick-oxide PMOS mirror,
and a copy of the follower at its current density sets the gate one threshold above the target level.

The first VPRE was that NMOS follower with a 4 uA tail. Every leg pushes IR into VPRE while its node is
held, and the follower could only sink its tail current, so VPRE rose by more than 100 mV in each read
and recovered over tens of nanoseconds. A PMOS follower (MPF) now drives VPRE from below with its gate on
the same diode node as the target branch, so the two followers form a push-pull stage that carries about
6 uA at rest and sinks or sources tens of microamperes with little error. The target level is VDD less
the overdrive difference of two PMOS devices, which puts VPRE between 0.64 and 0.71 V at every corner.
