# Comparator kickback and input load

With the comparators connected straight to the sense nodes, the data node carried four comparator
inputs and each reference node one, and the kickback at the strobe moved the data node four times as
far as a reference node. Thresholds moved by several percent and some decisions inverted. Each
comparator now samples both inputs through switches that open just before the strobe, and every
reference node carries three dummy sampling branches with the gate load of one input device, so
every sense node sees four equal inputs. Sampling without a capacitor failed, because the kickback
on a bare gate reached 0.6 V and decided the latch. A 3.5 fF MIM capacitor sits on every sampled
gate.

The input devices are 1 um2, smaller than the plan's offset budget assumes, to keep the node load
near 110 fF. This trade is still open against the offset rows.
