# Write driver: shared net name in the mirror

## Symptom

The write bench found no operating point at tt, and with a shunt resistance on every node it ran but gave 241 uA in write 0, no current in write 1 and 208 uA from VDDH at idle.

## Cause

The drain between the mirror input device and its cascode was labelled `p1`, which is also the decoded pull-down request for SLC. The label joined a VDDH-level analog node to a VDD logic output, so the pull-down request and the mirror fought each other.

## Fix

The mirror drains are now `md1` and `md2`. When you add a node to `write_driver.sch`, check the netlist for a label that is already used by the decode logic, because xschem joins equal labels without a warning.
