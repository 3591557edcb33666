# Write current at the end of a 30 ns drive

## Symptom

In the column's own two-cycle write (bench write, schematic) the mean current over the last 5 ns
of the 30 ns drive read up to 60.5 uA for a normal write and 23.4 to 28.7 uA for a weak write,
against 42.5 to 57.5 and 23.4 to 28.6 uA. A write from idle read higher than the same write back
to back, and the current was still moving when the drive ended. The earlier bench held each enable
for 400 ns and averaged late in it, so it read 51.0 to 51.5 and 26.5 to 26.8 uA.

## Cause

Three things set the turn-on, in order of size:

- The 25 unit sinks (then 2u/4u) sit in triode with their drains at VSS while the driver is idle.
  When the cascodes turn on, the units enter saturation and shed part of their channel charge onto
  their gate line, which is the IREF pin. IREF rose by about 60 mV and relaxed with the pin's own
  time constant, about 10 ns, so every unit carried up to a fifth more current early in the drive.
- The mirror release (MUP1) and the cascode bias sink (MBS) took en_h, which rises through the
  level shifter's 0.3u/4u PMOS in about 10 ns at tt. The PMOS mirror gate was held at VDDH for
  that long, and the cascode bias started late.
- The PMOS mirror (24u/2u) and the NMOS cascodes (13u/1u, 12u/1u) put about 0.5 pF and 0.15 pF on
  nodes that the unit current and the 10 uA cascode bias had to slew and settle.

## Fix

- The unit sinks, the bias units and the cascode bias diodes are 1u/2u, and so are the IREF pin
  diode and the sense bias tap in the bias cell, so every mirror on IREF keeps one unit geometry.
  The charge that lands on IREF at turn-on is a quarter of what it was.
- MUP1 and MBS take en_hf, an hv inverter of en_l, which falls through the shifter's 9u NMOS within
  a nanosecond.
- The PMOS mirror is 12u/1u, its cascodes 8u/0.5u, and the NMOS cascodes and their bias diode are
  cut to L = 0.5u at the same W/L.
- MPO holds the mirror output po at VSS while idle, where it floated before.

With these changes the normal current reads 51.3 to 53.9 uA and the weak current 26.2 to 27.6 uA at
the end of every write of the bench, from idle and back to back, into 5 and 10 kohm, with and
without 1 pF on IREF, at the five corners and at 105 C with VDD 1.08 V and VDDH 3.0 V on tt, ss and
ff transistors (bench write, schematic).

The smaller units cost matching. Sixteen mismatch samples of the first normal and weak writes at
tt, in a scratch copy of the bench with the same unit and mirror sizes, outside CI, gave a sigma of
1.9 percent of the mean for both currents, against 3.7 percent with 0.5u/1u units, which did
settle faster. The 2u/4u units were not sampled. The sense bias tap at 1u/2u has four times the
mismatch variance of the 2u/4u tap in the sense master's 2 uA, which the offset bench sees only
through its samples.

The 1u/2u tap also lowers the sense master current at slow from 2.008 to 1.971 uA (DC run of the
bias cell's schematic), and the read bench at slow leaves 7 of its 8 reads undecided inside the window, one
more than before, with access at 7.029 ns against 6.993 ns (CI runs).
