# Time step failure on the reference gate line

The threshold bench stopped with 'timestep too small' on the node IREF at the strobe. IREF is the
gate line of every unit current mirror, fed from a 10 Mohm source, and the drains of the strobe's
starved inverters couple into it when they switch. A 0.9 pF MIM capacitor on IREF in the bias block
holds the line, and the failure is gone.
