# Strobe delays over the corners

Each delay of the strobe discharges a MIM capacitor with a current from VBN and detects the ramp
with an inverter. With a plain inverter the slow corner came out 1.35 to 1.47 times the tt delay,
because the inverter's threshold fell to 0.43 V at ss, -40 C and 1.08 V. A detector with a weak
PMOS pull-up (0.3u/0.5u) puts the threshold near the NMOS threshold, which rises at the slow
corner, and brought the ratio to 1.16 to 1.23 for single stages. The whole chain, with the
replica word line and the buffers, still runs 1.42 times longer at slow than at tt (word line
to strobe 2.83 ns at tt, 4.00 ns at slow).

The read enable first reached the legs through one kit inverter of the bench, with a 3 ns edge on
its load of five legs, ten comparators and the VBL source. The strobe now buffers it (EN).
