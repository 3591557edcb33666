# Preamplifier comparator, tried and set aside

A comparator with a two-stage preamplifier in offset storage ahead of the StrongARM (20 fF
coupling capacitors, rppd loads of 56 kohm, 5 uA tails, input pairs of 2u/0.13u) was drawn and
run on its own bench at the five corners and with 40 mismatch samples at tt (schematic). It
decided 1 mV in 0.62 ns at tt with a rising common mode and 1.26 ns with a falling one, 2.29 ns at
slow, gave the wrong sign in 4 of 8 reads at slow and at sf, and had an offset of 2.76 mV sigma
referred to the sense nodes (mean -0.30 mV). Four comparators and twelve dummy branches drew
about 88 uA from VDD at 50 MHz against the 45 uA of the budget.

The StrongARM's kickback on the 56 kohm preamplifier outputs and a second-stage common mode that
settled over about 2 ns set its decision time. The column uses the plain coupled StrongARM of the
comparator schematic instead, which decides at every corner, and the offset rows stay open.
