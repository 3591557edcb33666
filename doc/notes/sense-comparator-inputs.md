# Comparator inputs on coupling capacitors

The comparator couples each sense node into its StrongARM through a 10 fF MIM, and both input gates
are reset to one VR node from the bias while AZ is high. The sense nodes fall by up to 0.6 V during
the development, so the PMOS inputs must sit low after reset (about 0.3 V) to keep their drive at
the slow corner.

Two failures were met. With AZ low while idle, both input gates floated at DC, and the operating
point of the sense bench failed at tt ('timestep too small'). AZ is now high while idle and low
only from the release of the sense nodes to the end of the read. When the StrongARM's tail turns
on, its source rises to VDD and lifts both floating gates by about 0.17 V through the input
devices. This common-mode step is harmless for falling nodes but left a node that did not fall
with 0.45 V of gate, where the comparator needed more than 2 ns at tt. In the column every node
falls, because each bit line takes charge after release.

All four comparators fire from one tap, and six dummy comparators connect the reference nodes in
pairs, so every sense node carries four equal inputs and takes the same kickback when the tap
fires.
