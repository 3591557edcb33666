# Bit-line bench behind the reference column's ports

## Symptom

In the configuration run every bitline bench run stopped at parse time: "Too few parameters for
subcircuit type ref_column", so rows bitline_ratio and bitline_start had no value at any corner.

## Cause

The reference column gained its replica word line port (RWL) when the replica access devices
moved onto a replica word line, and the sense core's instance was updated, but the bit-line
bench places the reference column on its own and kept the old port list.

## Fix

The bench now drives a replica word line from the word line's own input through a word-line
driver loaded with sixteen access devices, as the sense core does, and passes the keeper gate
(KEEP) that the reference column took since. At five corners the ratio row is met (0.07 to 0.40
percent) and the start row is not (12.0 mV at tt, 24.7 mV at slow).
