* unasense sense core
.subckt sense_core BLC RETS RET sense_en ret_en trim_q0 trim_q1 trim_q2 trim_q3 c0 c1 c2 c3 wl_go keep
+ IREF VDD VDDH VSS

* read gates
* ISO follows the live-gated read so that idle pins keep every leg off the bit line
xdiso sense_en iso isob VDD VDDH VSS wl_driver
xdret ret_en RET retb VDD VDDH VSS wl_driver

* bias, precharge level and strobe
xbias IREF vbp vbpc vcas vclamp vpre vbn vr VDD VDDH VSS bias
xvbl vbl en vclamp vbn VDD VSS vbl_source
xstb sense_en vbn rwl done0 done1 done2 done3 wl_go en pbl pre az stb ld VDD VSS strobe
* precharge gate driver: PRE raised to VDDH, so that thick-oxide pass devices hold the nodes at
* VPRE at slow. The nodes must be released right after AZ falls, or the development is cut short,
* so the pull-down takes PRE's own inverter and does not wait for the level shifter to flip (about
* 1 ns at slow through its 0.6u PMOS); the release comes about 0.3 ns after AZ at slow.
xmpi pinb pre VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xmni pinb pre VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmpn1 pob pre VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1
xmpn2 pnb pinb VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1
xmpp1 pob pnb VDDH VDDH sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
xmpp2 pnb pob VDDH VDDH sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
* weak pull-up: it rises at the end of a read, with 10 ns of idle to finish, and loses to the
* pull-down while the level shifter flips
xmpp3 preh pob VDDH VDDH sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1
* 8u at 1.08 V gate drive sinks about 240 uA at slow, about three times the pull-up
xmpn3 preh pinb VSS VSS sg13_hv_nmos w=8u l=0.45u ng=1 m=1

* replica word line, loaded like a word line of sixteen access devices
xrwl wl_go rwl rwlb VDD VDDH VSS wl_driver
xrwa VSS rwl VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=16

* sense legs, data first
xlegd snd BLC vbp vbpc vcas vclamp vpre vbl preh pbl en iso isob VDD VSS sense_leg
xleg0 sn0 bx0 vbp vbpc vcas vclamp vpre vbl preh pbl en iso isob VDD VSS sense_leg
xleg1 sn1 bx1 vbp vbpc vcas vclamp vpre vbl preh pbl en iso isob VDD VSS sense_leg
xleg2 sn2 bx2 vbp vbpc vcas vclamp vpre vbl preh pbl en iso isob VDD VSS sense_leg
xleg3 sn3 bx3 vbp vbpc vcas vclamp vpre vbl preh pbl en iso isob VDD VSS sense_leg
* the replica bit lines take the data line's idle keeper gate, so every line starts a read from VSS
xref bx0 bx1 bx2 bx3 trim_q0 trim_q1 trim_q2 trim_q3 RETS rwl keep VDD VDDH VSS ref_column

* comparators, all fired by one tap
xcmp0 snd sn0 az stb ld vr c0 done0 VDD VSS comparator
xcmp1 snd sn1 az stb ld vr c1 done1 VDD VSS comparator
xcmp2 snd sn2 az stb ld vr c2 done2 VDD VSS comparator
xcmp3 snd sn3 az stb ld vr c3 done3 VDD VSS comparator

* dummy comparators between reference nodes, so every node carries four inputs and takes the
* same kickback when the tap fires
xdum01 sn0 sn1 az stb ld vr dq01 dd01 VDD VSS comparator
xdum02 sn0 sn2 az stb ld vr dq02 dd02 VDD VSS comparator
xdum03 sn0 sn3 az stb ld vr dq03 dd03 VDD VSS comparator
xdum12 sn1 sn2 az stb ld vr dq12 dd12 VDD VSS comparator
xdum13 sn1 sn3 az stb ld vr dq13 dd13 VDD VSS comparator
xdum23 sn2 sn3 az stb ld vr dq23 dd23 VDD VSS comparator
.ends
