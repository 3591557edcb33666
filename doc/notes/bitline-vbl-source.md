# VBL source

The VBL source is a flipped follower (MF, M2) with a plain follower (MH) beside it, both gated by
VCLAMP. MF sets VBL near the source of a clamp at mid current, M2 sinks the gate charge that lifts
the lines, and MH charges the five lines from VSS and carries the legs' current while PBL is on.
Every branch is cut while EN is low, and VBL and the sense node x are then held at VSS.

## What was seen

A flipped follower alone could not bring the lines up. It sources only its bias current, while
the five lines need about 90 fC from VSS and the legs draw about 60 uA through the precharge
switches once the word line is up (28 uA in the t0 leg alone). x also started from VSS, so M2 was
still off when the first gate edges arrived, and VBL overshot to 150 to 180 mV on its own 5 fF.

## Fix

MH (40 um by 0.5 um) takes the sourcing. A 7 fF MIM from EN to x lifts x towards M2's threshold as
EN rises. The precharge switches in the bench are 8 um, because the t0 leg's current through a
2 um switch and the isolation device kept its line 12 mV below VBL.

## Open

VCLAMP moves by about 20 mV when MH and MF start, since their 30 um2 of gate sits on it. A
buffered copy of VCLAMP for the source's gates is the next step. After PBL opens, VBL rises
unloaded until EN falls, which no line sees.
