# Write driver: PMOS cascode bias too low

## Symptom

The normal write current read 51.4 uA at tt, and the mirror drains sat 2.1 V and 1.2 V below VDDH instead of matching.

## Cause

The diode that sets the PMOS cascode gate (`MPC`, then w=0.5u l=4u) carried the 10 uA of the five bias units and needed more than the available gate voltage, so `vbcp` fell to 0.26 V. Both cascodes then worked as closed switches and the input and output devices of the mirror saw different drain voltages.

## Fix

`MPC` and its copy `MPD` are w=1u l=2u. The mirror devices now have 0.8 V across them at tt, and the input and output drains agree within 3 mV. The remaining 2.4 % above 50 uA comes from the 10 Mohm that the bench places across the reference source, which adds about 0.24 uA to the 10 uA reference.
