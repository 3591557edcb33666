# VCLAMP kicked by the read start

In the first read of the integrated sense core at tt, VCLAMP rose from 0.287 V at the operating
point to 0.358 V within 1 ns of the read start and recovered only over the next 5 ns. Every
clamp then carried several microamperes more than its cell, so all five sense nodes fell together
at about 240 mV/ns and a 10 kohm data cell read above the 29.7 kohm reference.

The charge came from two places. The VBL source's followers have their gates on VCLAMP and their
drains swing by up to VDD at each enable, and every leg's clamp source swung from VSS to VBL as
the precharge started, because VBL was held at VSS while idle. The fix has two parts. The VBL
source takes its gate level from VCLAMP through an rppd and a 1.5 pF MIM of its own, and a 2 uA
keeper holds VBL near its read level while idle, so no clamp source moves at the read start. With
both, VCLAMP moves by 15 to 24 mV at the read start. The run was bench sense read at tt with an
8 kohm and a 10 kohm cell (schematic).

An ideal 90 mV source in place of the VBL source moved VCLAMP by 17 mV in the same read, which
is the share of the clamps' own drains as the NMOS cascodes turn on.
