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
