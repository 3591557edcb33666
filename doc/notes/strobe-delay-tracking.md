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

At slow the flags are latched only about 0.2 ns before the clock's falling edge closes the read,
and a comparator that needs 1.3 ns or more to decide is cut off (two-read sense bench at slow, code
4: LD 9.8 ns after the clock edge, none inside the window at 40 and 50 kohm). EN's buffer is now
doubled (4u/2u, then 24u/12u), since it drives about 0.3 pF, most of it the legs' charge-return
MIMs, and the AND of the four decisions has 2 um NMOS in its four-high stack and a 4u/2u output for
the twenty latch gates. That alone does not bring the H reads inside the window at slow.

Shorter stages were tried and set aside. With the bit-line hold on a 1.6 um MIM (2.2 um), the settle
on 1.7 um (2.2 um) and the development on 3.0 um (3.6 um), word line to the last output of the read
bench at slow came to 5.955 ns against 6 ns, and the column bench at slow and the orders bench
read every cell right at slow (0 of 32, 0 of 17; the orders bench also 0 of 17 at tt). But the column bench then
misclassified 17 of 32 reads at fast and 14 at fs, and the orders bench missed 9 of 17 at fast:
at 105 C the bit line is still charging by about 22 mV/ns through the development, which the
replica lines copy only in part, and with a development of about 1 ns the U cell came within 1 to
5 mV of the 1.3 RP threshold and the H cell within 2 mV of the 3 RAP threshold (two-row sense deck at
fast, reads of row 0 then the U cell and of the U cell then the H cell). With the development on
3.2 um and the settle on 1.8 um the access at slow was 6.145 ns and the fast reads were as
marginal. The delays of the strobe track IR over C, so a development long enough at fast is too
long at slow; the stages stay at 2.2, 2.2 and 3.6 um. In the CI run that followed, the column bench
(logic on XSPICE gates) misclassified 0 of 32 at every corner, slow included, but the read bench at
slow (logic on transistors) left 6 of its 8 reads with comparators undecided inside the window, so
the slow corner's read window stays open (row access in the pending list).
