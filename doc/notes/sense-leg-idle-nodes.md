# Sense leg nodes while idle

In the first cut of the new leg nothing held the sense node or the clamp source between reads. With
IR off and the isolation device open, the sense node drifted to 1.15 V and the clamp source to 0.46 V
at tt. The first read then pulled every node down to VPRE through its precharge switch, and VPRE rose
to 0.96 V, because its follower could not sink the charge.

The node is now held at VPRE by a small PMOS whose gate is IREN, so it is on only while IREN is low.
The gate of the NMOS cascode is switched to VSS while idle, so the clamp draws no current, and the clamp
source is held at VBL by an NMOS on the inverted IREN. A read therefore starts with the node, the clamp
source and the clamp drain at their read levels, and no line of the leg floats.
