# Write bench: no operating point at the slow corner

## Symptom

At the slow corner, ngspice failed gmin stepping, source stepping and the transient operating point, and every node read nan.

## Cause

The bench holds nine level shifters and two cross-coupled interlocks, each a latch, and at -40 C with ss models the Newton iteration did not find a consistent state for all of them at once.

## Fix

The supplies in `benches/write.sp` ramp from 0 V over 20 ns, so the operating point is the trivial all-zero state and every latch powers up as it will on silicon. The first write comes at 220 ns, after IREF has settled, and the idle current is taken at 120 to 200 ns and again 100 ns after the last write.
