Sense leg and bias bench

.param st=1 pu=0 tup=100n
.param rh=10k vhold=0.6
.param ldata=30.6u lref=30.6u
.param tc1={2n+pu*1} tc2={22n+pu*1}

* supplies
* The bias, each leg and the control drivers have supplies of their own, so each VDD current is read apart.
vddb VDDB 0 pwl(0 {vdd*(1-pu)} {tup} {vdd})
vddd VDDD 0 pwl(0 {vdd*(1-pu)} {tup} {vdd})
vddr VDDR 0 pwl(0 {vdd*(1-pu)} {tup} {vdd})
vddc VDDC 0 pwl(0 {vdd*(1-pu)} {tup} {vdd})
vddh VDDH 0 pwl(0 {vddh*(1-pu)} {tup} {vddh})

* bench reference current
iref VDDH IREF 10u
rref VDDH IREF 10meg

* VBL from a source behind a real impedance
vvbl vbls 0 0.07
xrvbl vbls vbl 0 rppd w=10u l=2u m=1 b=0

* controls through kit inverters, two read cycles
* With st=1 every input sits at its read-state level for the operating point and the AC analysis.
vsen a_sen 0 pwl(0 {vdd*(1-st)} {tc1} {vdd*(1-st)} {tc1+50p} 0 {tc1+10n} 0 {tc1+10.05n} {vdd}
+ {tc2} {vdd} {tc2+50p} 0 {tc2+10n} 0 {tc2+10.05n} {vdd})
* PRE is the precharge gate at VDDH, as the sense core's driver gives it: high while idle and
* through the settle phase, low from the release to the end of the read
vpre pre 0 pwl(0 {vddh*(1-st)} {tc1+2.4n} {vddh*(1-st)} {tc1+2.7n} 0 {tc1+10n} 0 {tc1+10.3n} {vddh}
+ {tc2+2.4n} {vddh} {tc2+2.7n} 0 {tc2+10n} 0 {tc2+10.3n} {vddh})
vpbl a_pbl 0 pwl(0 {vdd} {tc1} {vdd} {tc1+50p} 0 {tc1+1.6n} 0 {tc1+1.65n} {vdd}
+ {tc2} {vdd} {tc2+50p} 0 {tc2+1.6n} 0 {tc2+1.65n} {vdd})
xisen sen a_sen VDDC 0 sg13g2_inv_1
xbsen iren sen VDDC 0 sg13g2_buf_8
xipbl pbl a_pbl VDDC 0 sg13g2_inv_1
xdiso sen iso isob VDDC VDDH 0 wl_driver

* bias
xbias IREF vbp vbpc vcas vclamp vpre vbn vr VDDB VDDH 0 bias

* data and reference legs
xlegd snd bld vbp vbpc vcas vclamp vpre vbl pre pbl iren iso isob VDDD 0 sense_leg
xlegr snr blr vbp vbpc vcas vclamp vpre vbl pre pbl iren iso isob VDDR 0 sense_leg

* comparator branches, estimated as 4 x 5 fF a node
cbrd snd 0 20f
cbrr snr 0 20f

* bit lines, 250 fF and a resistor for the cell, with an ammeter in each cell
xcbld bld 0 cap_cmim w=12.85u l=12.85u m=1
xcblr blr 0 cap_cmim w=12.85u l=12.85u m=1
vamd bld celld 0
vamr blr cellr 0
xrcd celld 0 0 rppd w=1u l={ldata} m=1 b=0
xrcr cellr 0 0 rppd w=1u l={lref} m=1 b=0

* AC probes and node holds, open outside the AC and margin steps
iacd 0 snd dc 0 ac 1
iacr 0 snr dc 0 ac 0
vhold vh 0 {vhold}
rhd snd vh {rh}
rhr snr vh {rh}

.options method=gear reltol=1e-4
.control
set num_threads=1

* read state: levels, read current and cell resistance
op
let vclamp_v = v(vclamp)
let vcas_v = v(vcas)
let vcas_gap_v = v(vcas) - v(vclamp)
let vpre_v = v(vpre)
let vbp_v = v(vbp)
let vbpc_v = v(vbpc)
let vbpc_gap_v = v(vbp) - v(vbpc)
let vbn_v = v(vbn)

let ir_ua = -i(vddd) * 1e6
let ir_ref_ua = -i(vddr) * 1e6
let bl_read_v = v(xlegd.bl)
let rdata_ohm = v(bld) / i(vamd)
set vdd_s = "$&v(vddd)"
set rdata_s = "$&rdata_ohm"
echo "vclamp_v = $&vclamp_v"
echo "vcas_v = $&vcas_v"
echo "vcas_gap_v = $&vcas_gap_v"
echo "vpre_v = $&vpre_v"
echo "vbp_v = $&vbp_v"
echo "vbpc_v = $&vbpc_v"
echo "vbpc_gap_v = $&vbpc_gap_v"
echo "vbn_v = $&vbn_v"
echo "ir_ua = $&ir_ua"
echo "ir_ref_ua = $&ir_ref_ua"
echo "bl_read_v = $&bl_read_v"
echo "rdata_ohm = $&rdata_ohm"

* node capacitance at the read state
* The hold resistor adds only to the real part of the node admittance, so the imaginary part gives C.
ac lin 1 10meg 10meg
let c_data_ff = imag(1/v(snd)) / (2*pi*10e6) * 1e15
set c_data_s = "$&c_data_ff"
alter iacd acmag=0
alter iacr acmag=1
ac lin 1 10meg 10meg
let c_ref_ff = imag(1/v(snr)) / (2*pi*10e6) * 1e15
let c_ratio = $c_data_s / c_ref_ff
echo "c_data_ff = $c_data_s"
echo "c_ref_ff = $&c_ref_ff"
echo "c_ratio = $&c_ratio"

* source margins with both nodes forced to the ends of their range
let node_high = $vdd_s - 0.3
set node_high_s = "$&node_high"
alterparam rh=1
alterparam vhold=0.35
reset
op
let margin_low_v = v(vddd) - v(xlegd.b) - @n.xlegd.xmsrc.nsg13_lv_pmos[vdss]
let margin_ref_low_v = v(vddr) - v(xlegr.b) - @n.xlegr.xmsrc.nsg13_lv_pmos[vdss]
let ir_low_ua = -i(vddd) * 1e6
echo "margin_low_v = $&margin_low_v"
echo "margin_ref_low_v = $&margin_ref_low_v"
echo "ir_low_ua = $&ir_low_ua"
alterparam vhold=$node_high_s
reset
op
let margin_high_v = v(vddd) - v(xlegd.b) - @n.xlegd.xmsrc.nsg13_lv_pmos[vdss]
let margin_ref_high_v = v(vddr) - v(xlegr.b) - @n.xlegr.xmsrc.nsg13_lv_pmos[vdss]
let ir_high_ua = -i(vddd) * 1e6
echo "margin_high_v = $&margin_high_v"
echo "margin_ref_high_v = $&margin_ref_high_v"
echo "ir_high_ua = $&ir_high_ua"

* two read cycles, matched cells
alterparam st=0
alterparam rh=1e12
reset
save v(snd) v(snr) v(pre) v(vpre) v(vclamp) v(vcas) v(vbp) v(vbpc) v(xlegd.bl) v(xlegr.bl) i(vddb) i(vddd) i(vddr)
tran 5p 42n
meas tran t_rel1 when v(pre)=$vdd_s/2 fall=1
meas tran t_rel2 when v(pre)=$vdd_s/2 fall=2
let t_dev1 = t_rel1 + 2.5n
let t_dev2 = t_rel2 + 2.5n
let dsn = v(snd) - v(snr)
meas tran diff0 find dsn at=$&t_dev1
meas tran sn_rel find v(snd) at=$&t_rel1
meas tran sn_dev find v(snd) at=$&t_dev1
meas tran sn_rel2 find v(snd) at=$&t_rel2
meas tran sn_dev2 find v(snd) at=$&t_dev2
meas tran bl_rel find v(xlegd.bl) at=$&t_rel1
meas tran blr_rel find v(xlegr.bl) at=$&t_rel1
meas tran vpre_c1 find v(vpre) at=1.9n
meas tran vpre_c2 find v(vpre) at=21.9n
meas tran vpre_min min v(vpre) from=2n to=12n
meas tran vpre_max max v(vpre) from=2n to=12n
meas tran vclamp_c1 find v(vclamp) at=1.9n
meas tran vclamp_c2 find v(vclamp) at=21.9n
meas tran vclamp_rel find v(vclamp) at=$&t_rel1
meas tran vbp_c1 find v(vbp) at=1.9n
meas tran vbp_c2 find v(vbp) at=21.9n
meas tran vbp_rel find v(vbp) at=$&t_rel1
meas tran vbp_dev find v(vbp) at=$&t_dev1
meas tran vbpc_c1 find v(vbpc) at=1.9n
meas tran vbpc_c2 find v(vbpc) at=21.9n
meas tran vcas_c1 find v(vcas) at=1.9n
meas tran vcas_c2 find v(vcas) at=21.9n
meas tran idd_bias avg i(vddb) from=22n to=42n
meas tran idd_data avg i(vddd) from=22n to=42n
meas tran idd_ref avg i(vddr) from=22n to=42n
set diff0_s = "$&diff0"
let bl_release_v = bl_rel
let bl_residual_mv = (bl_rel - blr_rel) * 1e3
let sn_release_v = sn_rel
let sn_development_v = sn_dev
let sn_release2_v = sn_rel2
let sn_development2_v = sn_dev2
let vpre_droop_mv = (vpre_c1 - vpre_min) * 1e3
let vpre_rise_mv = (vpre_max - vpre_c1) * 1e3
let vpre_step_mv = (vpre_c2 - vpre_c1) * 1e3
let vclamp_release_mv = (vclamp_rel - vclamp_c1) * 1e3
let vclamp_step_mv = (vclamp_c2 - vclamp_c1) * 1e3
let vbp_release_mv = (vbp_rel - vbp_c1) * 1e3
let vbp_development_mv = (vbp_dev - vbp_c1) * 1e3
let vbp_step_mv = (vbp_c2 - vbp_c1) * 1e3
let vbpc_step_mv = (vbpc_c2 - vbpc_c1) * 1e3
let vcas_step_mv = (vcas_c2 - vcas_c1) * 1e3
let idd_bias_ua = -idd_bias * 1e6
let idd_legs_ua = -(idd_data + idd_ref) * 1e6
echo "bl_release_v = $&bl_release_v"
echo "bl_residual_mv = $&bl_residual_mv"
echo "sn_release_v = $&sn_release_v"
echo "sn_development_v = $&sn_development_v"
echo "sn_release2_v = $&sn_release2_v"
echo "sn_development2_v = $&sn_development2_v"
echo "vpre_droop_mv = $&vpre_droop_mv"
echo "vpre_rise_mv = $&vpre_rise_mv"
echo "vpre_step_mv = $&vpre_step_mv"
echo "vclamp_release_mv = $&vclamp_release_mv"
echo "vclamp_step_mv = $&vclamp_step_mv"
echo "vbp_release_mv = $&vbp_release_mv"
echo "vbp_development_mv = $&vbp_development_mv"
echo "vbp_step_mv = $&vbp_step_mv"
echo "vbpc_step_mv = $&vbpc_step_mv"
echo "vcas_step_mv = $&vcas_step_mv"
echo "idd_bias_ua = $&idd_bias_ua"
echo "idd_legs_ua = $&idd_legs_ua"

* data cell 1 percent above the reference
alterparam ldata=30.906u
reset
op
let step_pct = (v(bld) / i(vamd) / $rdata_s - 1) * 100
set step_s = "$&step_pct"
echo "step_pct = $&step_pct"
reset
tran 5p 42n
meas tran t_rel1 when v(pre)=$vdd_s/2 fall=1
let t_dev1 = t_rel1 + 2.5n
let dsn = v(snd) - v(snr)
meas tran diff1 find dsn at=$&t_dev1
let gain_mv_pct = (diff1 - $diff0_s) * 1e3 / $step_s
echo "gain_mv_pct = $&gain_mv_pct"

* power-up with both supplies ramped from zero, every control idle
alterparam ldata=30.6u
alterparam pu=1
reset
save v(vbp) v(vbpc) v(vcas) v(vclamp) v(vpre) v(vbn) v(vr) v(iref)
tran 1n 3u uic
let settle_max = 0
foreach line vbp vbpc vcas vclamp vpre vbn vr iref
  meas tran final find v($line) at=3u
  let error = abs(v($line) - final) / final
  meas tran t_settle when error=0.01 cross=last
  let t_line = (t_settle - 100n) * 1e9
  echo "settle_$line = $&t_line"
  if t_line > settle_max
    let settle_max = t_line
  end
end
let powerup_ns = settle_max
echo "powerup_ns = $&powerup_ns"
.endc
.end
