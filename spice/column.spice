* unasense column
.subckt unasense_column
+ RA0 RA1 RA2 RA3 CA0 CA1 CA2 CA3 RE W0 W1 WW TRIM0 TRIM1 TRIM2 TRIM3 CLK IREF DOUT FL FU FH WL0 WL1
+ WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8
+ BL9 BL10 BL11 BL12 BL13 BL14 BL15 SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14
+ SL15 VDD VDDH VSS

* control logic
xctl CLK RA0 RA1 RA2 RA3 CA0 CA1 CA2 CA3 RE W0 W1 WW TRIM0 TRIM1 TRIM2 TRIM3 c0 c1 c2 c3 wl_go wl_en0
+ wl_en1 wl_en2 wl_en3 wl_en4 wl_en5 wl_en6 wl_en7 wl_en8 wl_en9 wl_en10 wl_en11 wl_en12 wl_en13
+ wl_en14 wl_en15 cs_en0 cs_en1 cs_en2 cs_en3 cs_en4 cs_en5 cs_en6 cs_en7 cs_en8 cs_en9 cs_en10
+ cs_en11 cs_en12 cs_en13 cs_en14 cs_en15 iso_en ret_en sense_en wr0_on wr1_on wr_weak wr_dis trim_q0
+ trim_q1 trim_q2 trim_q3 DOUT FL FU FH VDD VSS column_control

* analog core
xcore wl_en0 wl_en1 wl_en2 wl_en3 wl_en4 wl_en5 wl_en6 wl_en7 wl_en8 wl_en9 wl_en10 wl_en11 wl_en12
+ wl_en13 wl_en14 wl_en15 cs_en0 cs_en1 cs_en2 cs_en3 cs_en4 cs_en5 cs_en6 cs_en7 cs_en8 cs_en9
+ cs_en10 cs_en11 cs_en12 cs_en13 cs_en14 cs_en15 iso_en ret_en sense_en wr0_on wr1_on wr_weak wr_dis
+ trim_q0 trim_q1 trim_q2 trim_q3 c0 c1 c2 c3 wl_go IREF WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11
+ WL12 WL13 WL14 WL15 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 SL0 SL1
+ SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15 VDD VDDH VSS column_core
.ends
