# Sense node capacitance above 55 fF

The first cut of the leg measured 60.8 fF at the read state at tt with 28 fF of MIM and the four
5 fF comparator branches. The PMOS cascode of the read current source contributed 4.5 fF instead of the
expected 2.7 fF, because VBPC sat 0.5 V below VBP and put the cascode at the edge of triode with the node
near 0.6 V.

VBPC is now set by a wider diode, about 0.29 to 0.41 V below VBP, the cascode is 2 um wide, and the MIM
is 3.6 um square (about 20 fF). The node measures 49.7 to 53.0 fF over the five corners. The MIM is
below the 30 fF of the plan, because the comparator branches and about 9 fF of devices and wire leave no
more room under 55 fF at the wcs capacitor corner.
