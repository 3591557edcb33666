# Offset bench run time

The offset bench reads a resistor in place of the MTJ through the sense path of column 0 and
brackets each of the four thresholds (0.5 RP, 1.3 RP, 1.6 RP and 3 RAP) within plus or minus
8 percent of its reference. Every read is a transient of 11.9 ns from its own operating point,
and all four comparators decide in each read. Reads lie on a grid of 64 cells of 0.25 percent
across the bracket. The first read of a threshold is at its reference and the second at the
bracket edge beyond the threshold, so a threshold outside its bracket is known after two reads
and gets no figure. Later reads are placed by interpolating between the two ends of the bracket
with the decision time of the comparator under test, which is the time from the strobe until
its latch nodes are half a supply apart. A latch decides about 0.15 ns later for every factor e
that its input comes closer to the threshold. While interpolated reads keep landing on one side,
the weight of the other end is halved each time (the Illinois rule). The search stops when one
cell is left, and the figure is the middle of that cell, which is the cell that the former
six-step bisection found wherever the reads are monotonic in the resistance. Rs comes from the
first read of the 1.3 RP threshold, at 6.5 kohm.

## Where the time went

A read of the former deck at tt, sample 0, cost about 19 CPU seconds.

| Part of a read | CPU s | Detail |
|---|---|---|
| Netlist parsed again after `alterparam` and `reset` | 2.2 | every read |
| Operating point | 3.6 | 461 Newton iterations, 100 of them in a plain Newton attempt that never converges |
| Transient to 11.9 ns | 13.5 | 341 accepted and 142 rejected time points, 1,686 iterations |

An iteration costs about 7 ms, and about 85 percent of that is device evaluation. The idle
write driver accounts for about 40 percent of it (the bench without it has 2,384 instead of
3,390 equations). Nearly two thirds of the time points lie between 1 and 3 ns, where the word line,
the column select, the sense enable and the isolation gate switch to VDDH and the bit line
charges. The development from 3 to 8.5 ns takes about 60 points and the strobe and decision
about 50. A sample took 24 to 28 reads and a separate 10 ns transient for Rs, which is 490 to
595 CPU seconds. A threshold outside its bracket cost 7 reads.

## What was changed

| Change | Saving | Effect on the result |
|---|---|---|
| `alter rcell` in place of `alterparam` and `reset` | 2.2 s a read | none, the same read gives the same sampled comparator inputs to every printed digit |
| `noopiter` | 100 iterations a read | the sense path starts from the same operating point (to six digits at all five corners, with and without mismatch), and only floating nodes inside the idle write driver settle elsewhere, by up to 14 mV |
| Search on the grid with decision-time interpolation | 3 to 6 reads for a threshold inside its bracket, 2 outside (6 to 8 and 7 before) | the same cell where the reads are monotonic |
| Rs from the first 6.5 kohm read | one transient | the same value, taken at 9.5 ns as before |

The accuracy settings (Gear, reltol=1e-3, trtol=1) are unchanged.

## Settings tried and not kept

- trtol=3 cuts the time points of a read from 341 to 229. With the same search, the thresholds
  of sample 0 stayed within 0.16 percent, but those of mismatch samples moved by up to
  0.8 percent (sample 2 at 1.6 RP from -5.26 to -6.08 percent), and the 1.3 RP threshold of
  sample 2 came inside its bracket. That fails the check at 0.25 percent, although it lies
  within the noise described below.
- trtol=7 moves the strobe 60 ps earlier, and the sampled input difference of the 3 RAP
  comparator by 70 uV, which is 0.5 percent.
- A 1 ns maximum step at trtol=3 gives 221 instead of 229 time points.
- Ending a read once all four latches have split would save about 5 percent of the time points.
- KLU saves 2 percent, and a different gmin stepping factor moves the operating point between
  0.4 and 1.6 times its iterations, depending on corner and sample.

## Check against the former deck

Both decks were run at tt on the same netlist of the sense path (the ref_column schematic as
it was at the first run). Sample 0 has no mismatch, and samples 1 and 2 are the first two
mismatch draws of `signoff sim --samples 2`. The figures are the threshold errors in percent.

| Sample | Deck | 0.5 RP | 1.3 RP | 1.6 RP | 3 RAP | Rs (ohm) | Reads | CPU s |
|---|---|---|---|---|---|---|---|---|
| 0 | former | -0.1248 | 0.6249 | 0.625 | 3.3748 | 362.583 | 24 + 1 | 492 |
| 0 | new | -0.1248 | 0.6249 | 0.625 | 3.3748 | 362.583 | 18 | 322 |
| 1 | former | -5.1248 | below | -0.125 | below | 362.442 | 26 + 1 | 565 |
| 1 | new | -5.1248 | below | -0.125 | below | 362.442 | 11 | 198 |
| 2 | former | -7.8752 | above | -4.875 | below | 361.388 | 27 + 1 | 556 |
| 2 | new | -7.8752 | above | -4.875 | below | 361.388 | 14 | 250 |

"below" and "above" mean that the threshold lies outside its bracket and has no figure. The
former runs went through `signoff sim` one at a time, and their CPU time is their run time at
full load of one core. The new deck ran by hand on the same netlist, two runs at a time.

On the netlist with the later ref_column schematic, both decks ran through `signoff sim` at the
same time.

| Sample | Deck | 0.5 RP | 1.3 RP | 1.6 RP | 3 RAP | Rs (ohm) | Reads | CPU s |
|---|---|---|---|---|---|---|---|---|
| 0 | former | -0.1248 | 0.3751 | 0.375 | 1.8751 | 362.585 | 24 + 1 | 567 |
| 0 | new | -0.1248 | 0.3751 | 0.375 | 1.8751 | 362.585 | 17 | 277 |
| 1 | former | below | below | above | below | 363.6 | 28 + 1 | 514 |
| 1 | new | below | below | above | below | 363.6 | 8 | 126 |
| 2 | former | above | below | below | below | 361.847 | 28 + 1 | 593 |
| 2 | new | above | below | below | below | 361.847 | 8 | 142 |

## Numerical noise of a threshold

With reltol=1e-3 the input difference that a latch samples carries about 0.2 mV of noise from
one read to the next, so near the threshold of a mismatch sample the decisions are not monotonic
in the resistance. Sample 2 at 0.5 RP reads high at 2306.25 ohm, low at 2309 ohm and high at
2312.5 ohm, with sampled differences of -7.44, -7.66 and -7.39 mV where the cell alone moves it
by about 0.1 mV a step. With reltol=1e-4 the same reads are monotonic (-7.36, -7.27 and
-7.15 mV) and a read costs about twice the CPU time. The noise is worth about 0.3 percent at
0.5 RP and up to 1.5 percent at 3 RAP, where the comparator sees 0.14 mV per percent. A search
that reads other resistances than the former bisection can therefore end in another cell of a
mismatch sample. Because every read lies on the grid of the bisection, the search often reads
the same resistances near a threshold (sample 2 in the first table), but note that any check of
a setting on mismatch samples at 0.25 percent lies below this noise. If you need the offset
figures to that resolution, tighten reltol first.

## Remaining time

A read still costs 16 to 18 CPU seconds, and a threshold inside its bracket needs at least two
reads. Sample 0 takes about 300 CPU seconds and a mismatch sample 130 to 250, depending on how
many of its thresholds lie outside their brackets. The unasense column architecture
(Simulation) sets 1.5 CPU minutes a sample, which this bench does not reach. A cheaper read
needs a lighter bench circuit (the idle write driver is about 40 percent of every iteration)
or fewer time points in the select and enable edges, and neither is a setting of this deck.
