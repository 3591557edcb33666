* unasense column core
.subckt column_core
+ wl_en0 wl_en1 wl_en2 wl_en3 wl_en4 wl_en5 wl_en6 wl_en7 wl_en8 wl_en9 wl_en10 wl_en11 wl_en12
+ wl_en13 wl_en14 wl_en15 cs_en0 cs_en1 cs_en2 cs_en3 cs_en4 cs_en5 cs_en6 cs_en7 cs_en8 cs_en9
+ cs_en10 cs_en11 cs_en12 cs_en13 cs_en14 cs_en15 iso_en ret_en sense_en wr0_on wr1_on wr_weak wr_dis
+ trim_q0 trim_q1 trim_q2 trim_q3 c0 c1 c2 c3 wl_go IREF WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11
+ WL12 WL13 WL14 WL15 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 SL0 SL1
+ SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15 VDD VDDH VSS

* word lines
xwl0 wl_en0 WL0 wlb0 VDD VDDH VSS wl_driver
xwl1 wl_en1 WL1 wlb1 VDD VDDH VSS wl_driver
xwl2 wl_en2 WL2 wlb2 VDD VDDH VSS wl_driver
xwl3 wl_en3 WL3 wlb3 VDD VDDH VSS wl_driver
xwl4 wl_en4 WL4 wlb4 VDD VDDH VSS wl_driver
xwl5 wl_en5 WL5 wlb5 VDD VDDH VSS wl_driver
xwl6 wl_en6 WL6 wlb6 VDD VDDH VSS wl_driver
xwl7 wl_en7 WL7 wlb7 VDD VDDH VSS wl_driver
xwl8 wl_en8 WL8 wlb8 VDD VDDH VSS wl_driver
xwl9 wl_en9 WL9 wlb9 VDD VDDH VSS wl_driver
xwl10 wl_en10 WL10 wlb10 VDD VDDH VSS wl_driver
xwl11 wl_en11 WL11 wlb11 VDD VDDH VSS wl_driver
xwl12 wl_en12 WL12 wlb12 VDD VDDH VSS wl_driver
xwl13 wl_en13 WL13 wlb13 VDD VDDH VSS wl_driver
xwl14 wl_en14 WL14 wlb14 VDD VDDH VSS wl_driver
xwl15 wl_en15 WL15 wlb15 VDD VDDH VSS wl_driver

* column switches
xcd0 cs_en0 cs0 csb0 VDD VDDH VSS wl_driver
xcd1 cs_en1 cs1 csb1 VDD VDDH VSS wl_driver
xcd2 cs_en2 cs2 csb2 VDD VDDH VSS wl_driver
xcd3 cs_en3 cs3 csb3 VDD VDDH VSS wl_driver
xcd4 cs_en4 cs4 csb4 VDD VDDH VSS wl_driver
xcd5 cs_en5 cs5 csb5 VDD VDDH VSS wl_driver
xcd6 cs_en6 cs6 csb6 VDD VDDH VSS wl_driver
xcd7 cs_en7 cs7 csb7 VDD VDDH VSS wl_driver
xcd8 cs_en8 cs8 csb8 VDD VDDH VSS wl_driver
xcd9 cs_en9 cs9 csb9 VDD VDDH VSS wl_driver
xcd10 cs_en10 cs10 csb10 VDD VDDH VSS wl_driver
xcd11 cs_en11 cs11 csb11 VDD VDDH VSS wl_driver
xcd12 cs_en12 cs12 csb12 VDD VDDH VSS wl_driver
xcd13 cs_en13 cs13 csb13 VDD VDDH VSS wl_driver
xcd14 cs_en14 cs14 csb14 VDD VDDH VSS wl_driver
xcd15 cs_en15 cs15 csb15 VDD VDDH VSS wl_driver
xcs0 BL0 SL0 blc slc cs0 csb0 VSS col_select
xcs1 BL1 SL1 blc slc cs1 csb1 VSS col_select
xcs2 BL2 SL2 blc slc cs2 csb2 VSS col_select
xcs3 BL3 SL3 blc slc cs3 csb3 VSS col_select
xcs4 BL4 SL4 blc slc cs4 csb4 VSS col_select
xcs5 BL5 SL5 blc slc cs5 csb5 VSS col_select
xcs6 BL6 SL6 blc slc cs6 csb6 VSS col_select
xcs7 BL7 SL7 blc slc cs7 csb7 VSS col_select
xcs8 BL8 SL8 blc slc cs8 csb8 VSS col_select
xcs9 BL9 SL9 blc slc cs9 csb9 VSS col_select
xcs10 BL10 SL10 blc slc cs10 csb10 VSS col_select
xcs11 BL11 SL11 blc slc cs11 csb11 VSS col_select
xcs12 BL12 SL12 blc slc cs12 csb12 VSS col_select
xcs13 BL13 SL13 blc slc cs13 csb13 VSS col_select
xcs14 BL14 SL14 blc slc cs14 csb14 VSS col_select
xcs15 BL15 SL15 blc slc cs15 csb15 VSS col_select

* hold every unselected column's lines at VSS
xck0 BL0 SL0 cs0 VDDH VSS col_keeper
xck1 BL1 SL1 cs1 VDDH VSS col_keeper
xck2 BL2 SL2 cs2 VDDH VSS col_keeper
xck3 BL3 SL3 cs3 VDDH VSS col_keeper
xck4 BL4 SL4 cs4 VDDH VSS col_keeper
xck5 BL5 SL5 cs5 VDDH VSS col_keeper
xck6 BL6 SL6 cs6 VDDH VSS col_keeper
xck7 BL7 SL7 cs7 VDDH VSS col_keeper
xck8 BL8 SL8 cs8 VDDH VSS col_keeper
xck9 BL9 SL9 cs9 VDDH VSS col_keeper
xck10 BL10 SL10 cs10 VDDH VSS col_keeper
xck11 BL11 SL11 cs11 VDDH VSS col_keeper
xck12 BL12 SL12 cs12 VDDH VSS col_keeper
xck13 BL13 SL13 cs13 VDDH VSS col_keeper
xck14 BL14 SL14 cs14 VDDH VSS col_keeper
xck15 BL15 SL15 cs15 VDDH VSS col_keeper

* read return and sense core
xret slc ret rets read_return
xsense blc rets ret sense_en ret_en trim_q0 trim_q1 trim_q2 trim_q3 c0 c1 c2 c3 wl_go keep IREF VDD
+ VDDH VSS sense_core

* write driver
xwd blc slc IREF wr0_on wr1_on wr_weak wr_dis VDD VDDH VSS write_driver

* hold BLC and SLC at VSS unless a read or a write drives them
xkeep sense_en wr0_on wr1_on blc slc VDD VDDH VSS keep line_keeper
.ends
