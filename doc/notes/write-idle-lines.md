# Idle bit and source lines

## Symptom

The power-up bench forces the enable flops to a write of 1 at row 3, column 0, with every pin idle. In the first run the cell saw up to 52 mV (VDD first) and 90 mV (VDDH first) for a few nanoseconds, about 10 and 18 uA. Nothing held BLC, SLC, BL0 or SL0, so the lines floated at different levels by coupling and shared their charge through the cell once the forced word line and column switch turned on. After power-up all four lines sat at 0.36 to 0.46 V with nothing but leakage on them, and the column benches saw BLC at -0.41 V while idle.

## Cause

Every device on the common lines (column switches, read return, write driver) is off while the column is idle, and so is every device on an unselected column's lines.

## Fix

Two keepers were added. The line keeper holds BLC and SLC at VSS unless the sense enable or a write enable is high. Its gate comes from a level shifter whose idle output is the one that powers up high, so the lines are held before VDD is up. The column keeper holds the bit and source lines of every unselected column at VSS from the complement of its column select, which follows VDDH up while the select is low.

With both keepers the lines sit at VSS while idle and the cell's current after power-up is below 1 nA in either supply order (bench powerup, tt, schematic). A transient remains while the forced word line and column switch rise together (1.3 uA peak with VDD first, 20 uA for about 3 ns with VDDH first). It is the channel charge of the access device and the column switch, the same edge that every read sees, and the cell stays in P.
