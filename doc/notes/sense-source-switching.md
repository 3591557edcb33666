# Read current source switched at its supply end

The first sense leg turned the read current source on and off with a PMOS switch between VDD and the
18 um by 5.6 um source device. At each turn-on the long channel had to form again, its charge came out
of the cascode node, which went below ground, and the source needed several nanoseconds to deliver
its current. The source now stays on with a constant gate-source voltage, and its current is steered
at the cascode drain: into the sense node after release, and to ground while the node is precharged.
The steering switch is a transmission gate, because an NMOS switch alone cut the current above 0.6 V
on the node.
