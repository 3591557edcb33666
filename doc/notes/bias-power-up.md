# Bias power-up time

The first cut of the bias took 670 to 690 ns to bring every line within 1 percent of its final value
after both supplies were up at tt. The PMOS mirror line of the bias branches carried 310 um2 of gate and
was charged by 2 uA, and the thick-oxide PMOS line of the write reference carried 190 um2 of gate on
another 2 uA, so both came up after 200 ns and held back VCAS, VCLAMP, VBN, IW and VPRE.

The bias branches now use 2u/1.5u mirror devices, where matching does not matter, and the write
reference uses 2u/4u units with a diode of two units. The bias settles in 309 to 391 ns over the five
corners (bench leg, schematic, two legs on VBP). VBP is the last line at tt, fast, sf and fs and VPRE at
slow. VBP carries the 96 um2 source of every leg, so in the column it will take longer than in the
bench, in proportion to the number of unit legs.

## Write reference back on the pin

The write reference branch (IREF mirrored on VDDH into a diode of its own) carried the ratio errors
of two mirrors, so the write bench on the bias cell gave 54.3 uA and 28.2 uA at tt and 58.3 uA and
30.4 uA at fast, past the specification's 57.5 and 28.6 uA. The write driver's gate line is now the
IREF pin's own diode of five hv units, as in the first circuit, and the sense bias takes 2 uA from
one unit of that diode into a master of its own, so the write driver's switching reaches the sense
lines only through that one unit and the master's MIM. The write bench gives 51.2 to 51.5 uA and
26.7 uA again (bench write, tt and fast, 5 kohm, schematic).
