* unasense sense core
.subckt sense_core BLC RETS RET sense_en ret_en trim_q0 trim_q1 trim_q2 trim_q3
+ c0 c1 c2 c3 IREF VDD VDDH VSS

* read gates
* ISO follows the live-gated read so that idle pins keep every leg off the bit line
xdiso sense_en iso VDD VDDH VSS wl_driver
xdret ret_en RET VDD VDDH VSS wl_driver


* bias and strobe
xbias IREF vbp vbpc vclamp vpre VDD VDDH VSS bias
xstb sense_en IREF bld pre preb smp stb VDD VSS strobe

* sense legs, data first
xlegd snd BLC vbp vbpc vclamp vpre pre preb bld iso VDD VSS sense_leg
xleg0 sn0 bx0 vbp vbpc vclamp vpre pre preb bld iso VDD VSS sense_leg
xleg1 sn1 bx1 vbp vbpc vclamp vpre pre preb bld iso VDD VSS sense_leg
xleg2 sn2 bx2 vbp vbpc vclamp vpre pre preb bld iso VDD VSS sense_leg
xleg3 sn3 bx3 vbp vbpc vclamp vpre pre preb bld iso VDD VSS sense_leg
xref bx0 bx1 bx2 bx3 trim_q0 trim_q1 trim_q2 trim_q3 rets VDD VDDH VSS ref_column

* comparators
xcmp0 snd sn0 smp stb c0 VDD VSS strongarm
xcmp1 snd sn1 smp stb c1 VDD VSS strongarm
xcmp2 snd sn2 smp stb c2 VDD VSS strongarm
xcmp3 snd sn3 smp stb c3 VDD VSS strongarm
.ends
