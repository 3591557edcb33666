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

At slow the flags were latched only about 0.2 ns before the clock's falling edge closed the read,
and a comparator that needed 1.3 ns or more to decide was cut off (two-read sense bench at slow,
code 4: LD 9.8 ns after the clock edge, none inside the window at 7.2 and 40 kohm). The stages after
the word line are now shorter: the bit-line hold after the word line's edge on a 1.6 um MIM (was
2.2 um), the settle on 1.7 um (was 2.2 um) and the development on 3.0 um (was 3.6 um). EN's buffer
is doubled (4u/2u, then 24u/12u), since it drives about 0.3 pF, most of it the legs' charge-return
MIMs, and the AND of the four decisions has 2 um NMOS in its four-high stack and a 4u/2u output for
the twenty latch gates.

In the two-read sense bench (codes 4 at slow, 6 at tt, 8 at fast) word line to LD is now 5.50 ns at
7.2 kohm and 5.93 ns at 50 kohm at slow, 3.65 and 3.79 ns at tt, and 2.97 to 3.03 ns at fast, and
every read decodes right. The 50 kohm read is the slowest because its 3 RAP comparator sees about
12 mV at the strobe, with both of its nodes higher than those of the other pairs, so its PMOS
inputs have less drive. In the read bench at slow, word line to the last output is 5.955 ns against
6 ns (bench read at slow, schematic, logic on transistors); with the development on 3.2 um and the
settle on 1.8 um it was 6.145 ns. The margin is 45 ps on the schematic, and the extracted core is
not drawn.
