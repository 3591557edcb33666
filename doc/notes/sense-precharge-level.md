# Precharge level of the sense nodes

Precharging the sense nodes to VDD left the read current source in triode at the start of every read.
Its output resistance then set the node voltages, and the difference between a 7.2 kohm cell and the
6.5 and 8.0 kohm references came to about 2 mV. The nodes are now precharged to VPRE, a follower
output from the bias block at about 0.55 V, where the source and the clamp are both saturated. The
follower carries 16 uA and a 2 pF MIM capacitor, so it can supply the clamp currents during the
bit-line discharge without the level falling into the clamp's triode region.
