# Write driver: steering and pull-down overlapped

## Symptom

With W0ON swapped to W1ON in one edge, the BLC pull-down gate passed 0.3 V up to 0.2 ns before the BLC steering gate had fallen below 0.3 V (fast corner), so the source and the pull-down were on together.

## Cause

Each steering or pull-down gate is a NOR of its request and the delayed other gate. The NOR pull-downs were 0.5 um wide and the two feedback inverters were minimum length, so the feedback switched the other gate on while the first was still falling through the NMOS threshold.

## Fix

The NOR pull-downs are 2 um wide (fast off), the series PMOS are 1 um wide (slow on), and the feedback inverters are w=0.3u l=2u. The margin is now 1.0 ns at sf to 2.1 ns at fs, measured at 0.3 V on both gates by `/work/runs/write/benches/bbm.sp`.
