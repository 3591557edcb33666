Bit-line read start bench
.param rcell=10k
.param code=7
.param vline=0.07
.param twl=1.1n
* read state for the operating point and AC runs (1), or the timed read (0)
.param rd=0
.param rsmode=0
.param rline={1m + 1e12 * (1 - rd) + 1e12 * rsmode}
.param rleg={1m + 1e12 * (1 - rd) + 1e12 * (1 - rsmode)}
.param rrep={1m + 1e12 * (1 - rd)}
.param tclk=2n
.param tedge=50p

* supplies and bench reference current
vdd VDD 0 {vdd}
vddv VDDV 0 {vdd}
vddh VDDH 0 {vddh}
iref VDDH IREF 10u
rref VDDH IREF 10meg

* controls through kit inverters, read from tclk
vsen a_sen 0 pwl(0 {vdd * (1 - rd)} {tclk} {vdd * (1 - rd)} {tclk + tedge} 0 {tclk + 10n} 0 {tclk + 10n + tedge} {vdd})
vpbl a_pbl 0 pwl(0 {vdd} {tclk} {vdd} {tclk + tedge} {vdd * rd} {tclk + 1.6n} {vdd * rd} {tclk + 1.6n + tedge} {vdd})
ven a_en 0 pwl(0 {vdd} {tclk} {vdd} {tclk + tedge} {vdd * rd} {tclk + 5n} {vdd * rd} {tclk + 5n + tedge} {vdd})
vwl a_wl 0 pwl(0 {vdd * (1 - rd)} {tclk + twl} {vdd * (1 - rd)} {tclk + twl + tedge} 0 {tclk + 10n} 0 {tclk + 10n + tedge} {vdd})
xisen sen a_sen VDD 0 sg13g2_inv_1
xisec senc a_sen VDD 0 sg13g2_inv_1
xisei seni a_sen VDD 0 sg13g2_inv_1
xiser senr a_sen VDD 0 sg13g2_inv_1
xipbl pbl a_pbl VDD 0 sg13g2_inv_1
xien en a_en VDD 0 sg13g2_inv_1
xiwl wl_in a_wl VDD 0 sg13g2_inv_1
vtr0 a_tr0 0 {vdd * (1 - (code - 2 * floor(code / 2)))}
vtr1 a_tr1 0 {vdd * (1 - (floor(code / 2) - 2 * floor(code / 4)))}
vtr2 a_tr2 0 {vdd * (1 - (floor(code / 4) - 2 * floor(code / 8)))}
vtr3 a_tr3 0 {vdd * (1 - floor(code / 8))}
xitr0 tr0 a_tr0 VDD 0 sg13g2_inv_1
xitr1 tr1 a_tr1 VDD 0 sg13g2_inv_1
xitr2 tr2 a_tr2 VDD 0 sg13g2_inv_1
xitr3 tr3 a_tr3 VDD 0 sg13g2_inv_1
vwr a_wr 0 {vdd}
xiwr wr_off a_wr VDD 0 sg13g2_inv_1

* bias and the VBL source
xbias IREF vbp vbpc vcas vclamp vpre vbn vr VDD VDDH 0 bias
xvbl vbl en vclamp vbn VDDV 0 vbl_source

* drivers
xwl wl_in wl9 wl9b VDD VDDH 0 wl_driver
xcd senc cs0 csb0 VDD VDDH 0 wl_driver
xdiso seni iso isob VDD VDDH 0 wl_driver
xdret senr ret retb VDD VDDH 0 wl_driver

* data path: column 0 selected, fifteen load columns off, write driver idle
xcs0 bl0 sl0 blc slc cs0 csb0 0 col_select
xcsl bll sll blc slc 0 VDDH 0 col_select m=15
xck0 bl0 sl0 cs0 VDDH 0 col_keeper
xckl bll sll 0 VDDH 0 col_keeper m=15
xret slc ret rets read_return
xwd blc slc IREF wr_off wr_off wr_off wr_off VDD VDDH 0 write_driver
xkeep sen wr_off wr_off blc slc VDD VDDH 0 keep line_keeper
xarr 0 0 0 0 0 0 0 0 0 wl9 0 0 0 0 0 0 bl0 sl0 bll sll 0 bench_array rh={rcell}

* reference column
* replica word line from the word line's own input, loaded like a word line of sixteen access devices
xrwl wl_in rwl rwlb VDD VDDH 0 wl_driver
xrwa 0 rwl 0 0 sg13_hv_nmos w=4u l=0.45u ng=1 m=16
xref bx0 bx1 bx2 bx3 tr0 tr1 tr2 tr3 rets rwl keep VDD VDDH 0 ref_column

* stand-in sense legs: precharge switch, isolation device and its half-size dummies, gate resistors
xrgi iso isog 0 rppd w=0.5u l=12u m=1 b=0
xrgd isob isogb 0 rppd w=0.5u l=24u m=1 b=0
xpd blrd pbl vbl 0 sg13_lv_nmos w=8u l=0.13u ng=2 m=1
xid blrd isog blc 0 sg13_hv_nmos w=8u l=0.45u ng=2 m=1
xud blrd isogb blrd 0 sg13_hv_nmos w=4u l=0.45u ng=1 m=1
xld blc isogb blc 0 sg13_hv_nmos w=4u l=0.45u ng=1 m=1
cwd blrd 0 2f
xp0 blr0 pbl vbl 0 sg13_lv_nmos w=8u l=0.13u ng=2 m=1
xi0 blr0 isog bx0 0 sg13_hv_nmos w=8u l=0.45u ng=2 m=1
xu0 blr0 isogb blr0 0 sg13_hv_nmos w=4u l=0.45u ng=1 m=1
xl0 bx0 isogb bx0 0 sg13_hv_nmos w=4u l=0.45u ng=1 m=1
cw0 blr0 0 2f
xp1 blr1 pbl vbl 0 sg13_lv_nmos w=8u l=0.13u ng=2 m=1
xi1 blr1 isog bx1 0 sg13_hv_nmos w=8u l=0.45u ng=2 m=1
xu1 blr1 isogb blr1 0 sg13_hv_nmos w=4u l=0.45u ng=1 m=1
xl1 bx1 isogb bx1 0 sg13_hv_nmos w=4u l=0.45u ng=1 m=1
cw1 blr1 0 2f
xp2 blr2 pbl vbl 0 sg13_lv_nmos w=8u l=0.13u ng=2 m=1
xi2 blr2 isog bx2 0 sg13_hv_nmos w=8u l=0.45u ng=2 m=1
xu2 blr2 isogb blr2 0 sg13_hv_nmos w=4u l=0.45u ng=1 m=1
xl2 bx2 isogb bx2 0 sg13_hv_nmos w=4u l=0.45u ng=1 m=1
cw2 blr2 0 2f
xp3 blr3 pbl vbl 0 sg13_lv_nmos w=8u l=0.13u ng=2 m=1
xi3 blr3 isog bx3 0 sg13_hv_nmos w=8u l=0.45u ng=2 m=1
xu3 blr3 isogb blr3 0 sg13_hv_nmos w=4u l=0.45u ng=1 m=1
xl3 bx3 isogb bx3 0 sg13_hv_nmos w=4u l=0.45u ng=1 m=1
cw3 blr3 0 2f

* line probes for the read state, open in the timed read
vpd pd 0 dc {vline} ac 1
rpd pd blc {rline}
vp0 p0 0 dc {vline} ac 1
rp0 p0 bx0 {rrep}
vp1 p1 0 dc {vline} ac 1
rp1 p1 bx1 {rrep}
vp2 p2 0 dc {vline} ac 1
rp2 p2 bx2 {rrep}
vp3 p3 0 dc {vline} ac 1
rp3 p3 bx3 {rrep}
vpr pr 0 dc {vline}
rpr pr blrd {rleg}

.options method=gear reltol=1e-4
.control
set num_threads=1
let pi2 = 2 * 3.14159265358979
let tclk = 2e-9

* capacitance of each line at the read state, data cell at each reference
alterparam rd=1
alterparam rsmode=0
let refs = vector(4)
let refs[0] = 2500
let refs[1] = 6500
let refs[2] = 8000
let refs[3] = 29700
let cdata = vector(4)
let crep = vector(4)
let errs = vector(4)
let k = 0
while k < 4
  let rv = refs[k]
  alterparam rcell = $&rv
  reset
  echo "bitline: read-state AC with the data cell at $&rv ohm"
  ac lin 1 1meg 1meg
  let cd = -imag(i(vpd)) / (pi2 * 1e6)
  let c0 = -imag(i(vp0)) / (pi2 * 1e6)
  let c1 = -imag(i(vp1)) / (pi2 * 1e6)
  let c2 = -imag(i(vp2)) / (pi2 * 1e6)
  let c3 = -imag(i(vp3)) / (pi2 * 1e6)
  let cr = vector(4)
  let cr[0] = c0
  let cr[1] = c1
  let cr[2] = c2
  let cr[3] = c3
  let cdata[k] = cd
  let crep[k] = cr[k]
  let errs[k] = 100 * (cr[k] / cd - 1)
  destroy
  let k = k + 1
end
let cdata_t0_ff = cdata[0] * 1e15
let cdata_t1_ff = cdata[1] * 1e15
let cdata_t2_ff = cdata[2] * 1e15
let cdata_t3_ff = cdata[3] * 1e15
let crep_t0_ff = crep[0] * 1e15
let crep_t1_ff = crep[1] * 1e15
let crep_t2_ff = crep[2] * 1e15
let crep_t3_ff = crep[3] * 1e15
let err_t0_pct = errs[0]
let err_t1_pct = errs[1]
let err_t2_pct = errs[2]
let err_t3_pct = errs[3]
let ratio_err_pct = vecmax(abs(errs))
echo "cdata_t0_ff = $&cdata_t0_ff"
echo "cdata_t1_ff = $&cdata_t1_ff"
echo "cdata_t2_ff = $&cdata_t2_ff"
echo "cdata_t3_ff = $&cdata_t3_ff"
echo "crep_t0_ff = $&crep_t0_ff"
echo "crep_t1_ff = $&crep_t1_ff"
echo "crep_t2_ff = $&crep_t2_ff"
echo "crep_t3_ff = $&crep_t3_ff"
echo "err_t0_pct = $&err_t0_pct"
echo "err_t1_pct = $&err_t1_pct"
echo "err_t2_pct = $&err_t2_pct"
echo "err_t3_pct = $&err_t3_pct"
echo "ratio_err_pct = $&ratio_err_pct"

* series resistance of the data path from above the isolation device, and each reference leg
alterparam rsmode=1
alterparam rcell=10k
reset
echo "bitline: read-state operating point for Rs"
op
let idata = -i(vpr)
let vmtj = v(bl0) - v(xarr.xcell9.bottom)
let rs_ohm = (v(pr) - vmtj) / idata
let rmtj_ohm = vmtj / idata
let rleg_t0_ohm = v(p0) / -i(vp0)
let rleg_t1_ohm = v(p1) / -i(vp1)
let rleg_t2_ohm = v(p2) / -i(vp2)
let rleg_t3_ohm = v(p3) / -i(vp3)
echo "rs_ohm = $&rs_ohm"
echo "rmtj_ohm = $&rmtj_ohm"
echo "rleg_t0_ohm = $&rleg_t0_ohm"
echo "rleg_t1_ohm = $&rleg_t1_ohm"
echo "rleg_t2_ohm = $&rleg_t2_ohm"
echo "rleg_t3_ohm = $&rleg_t3_ohm"
destroy

* timed read from idle
alterparam rd=0
alterparam rsmode=0
alterparam rcell=10k
reset
* skip the direct Newton step, because the sf operating point of the timed read fails on it
option noopiter
echo "bitline: read from idle"
save v(bl0) v(blc) v(vbl) v(wl9) v(bx0) v(bx1) v(bx2) v(bx3) v(xcs0.g) v(isog) i(vddv)
save v(xarr.xcell0.bottom) v(xarr.xcell1.bottom) v(xarr.xcell2.bottom) v(xarr.xcell3.bottom)
save v(xarr.xcell4.bottom) v(xarr.xcell5.bottom) v(xarr.xcell6.bottom) v(xarr.xcell7.bottom)
save v(xarr.xcell8.bottom) v(xarr.xcell9.bottom) v(xarr.xcell10.bottom) v(xarr.xcell11.bottom)
save v(xarr.xcell12.bottom) v(xarr.xcell13.bottom) v(xarr.xcell14.bottom) v(xarr.xcell15.bottom)
tran 5p 24n 0 10p

* sentinels catch a failed measure
let t_wl = 1e99
let t_cs10 = 1e99
let t_cs90 = 1e99
let t_iso10 = 1e99
let t_iso90 = 1e99
let t_wl90 = 1e99
meas tran t_wl when v(wl9)=0.33 rise=1
meas tran t_wl90 when v(wl9)=2.97 rise=1
meas tran t_cs10 when v(xcs0.g)=0.33 rise=1
meas tran t_cs90 when v(xcs0.g)=2.97 rise=1
meas tran t_iso10 when v(isog)=0.33 rise=1
meas tran t_iso90 when v(isog)=2.97 rise=1
let bad = (t_wl gt 1e98) + (t_cs90 gt 1e98) + (t_iso90 gt 1e98) + (t_wl90 gt 1e98)
if bad gt 0
  echo "bitline: an edge measure failed"
  quit 1
end
let cs_edge_ns = (t_cs90 - t_cs10) * 1e9
let iso_edge_ns = (t_iso90 - t_iso10) * 1e9
let wl_edge_ns = (t_wl90 - t_wl) * 1e9
let wl_rise_ns = (t_wl - tclk) * 1e9
echo "cs_edge_ns = $&cs_edge_ns"
echo "iso_edge_ns = $&iso_edge_ns"
echo "wl_edge_ns = $&wl_edge_ns"
echo "wl_rise_ns = $&wl_rise_ns"

* line distance from VBL at the word line's rise
let vbl_at = 1e99
let dbl0 = 1e99
let dblc = 1e99
let dbx0 = 1e99
let dbx1 = 1e99
let dbx2 = 1e99
let dbx3 = 1e99
meas tran vbl_at find v(vbl) at=$&t_wl
meas tran dbl0 find v(bl0) at=$&t_wl
meas tran dblc find v(blc) at=$&t_wl
meas tran dbx0 find v(bx0) at=$&t_wl
meas tran dbx1 find v(bx1) at=$&t_wl
meas tran dbx2 find v(bx2) at=$&t_wl
meas tran dbx3 find v(bx3) at=$&t_wl
let found = vector(7)
let found[0] = vbl_at
let found[1] = dbl0
let found[2] = dblc
let found[3] = dbx0
let found[4] = dbx1
let found[5] = dbx2
let found[6] = dbx3
if vecmax(abs(found)) gt 1e98
  echo "bitline: a line measure failed"
  quit 1
end
let vbl_mv = vbl_at * 1e3
let dd = vector(2)
let dd[0] = abs(dbl0 - vbl_at)
let dd[1] = abs(dblc - vbl_at)
let bl_vbl_mv = vecmax(dd) * 1e3
let dref = vector(4)
let dref[0] = abs(dbx0 - vbl_at)
let dref[1] = abs(dbx1 - vbl_at)
let dref[2] = abs(dbx2 - vbl_at)
let dref[3] = abs(dbx3 - vbl_at)
let bx_vbl_mv = vecmax(dref) * 1e3
echo "vbl_mv = $&vbl_mv"
echo "bl_vbl_mv = $&bl_vbl_mv"
echo "bx_vbl_mv = $&bx_vbl_mv"

* peak cell voltages from the clock edge to the end of the sense-node precharge
let tstart = tclk
let tstop = tclk + 2.4e-9
let vpeak = vector(16)
let vc0 = v(bl0) - v(xarr.xcell0.bottom)
let hi0 = 1e99
let lo0 = 1e99
meas tran hi0 max vc0 from=$&tstart to=$&tstop
meas tran lo0 min vc0 from=$&tstart to=$&tstop
let vpeak[0] = abs(hi0)
if abs(lo0) gt vpeak[0]
  let vpeak[0] = abs(lo0)
end
let vc1 = v(bl0) - v(xarr.xcell1.bottom)
let hi1 = 1e99
let lo1 = 1e99
meas tran hi1 max vc1 from=$&tstart to=$&tstop
meas tran lo1 min vc1 from=$&tstart to=$&tstop
let vpeak[1] = abs(hi1)
if abs(lo1) gt vpeak[1]
  let vpeak[1] = abs(lo1)
end
let vc2 = v(bl0) - v(xarr.xcell2.bottom)
let hi2 = 1e99
let lo2 = 1e99
meas tran hi2 max vc2 from=$&tstart to=$&tstop
meas tran lo2 min vc2 from=$&tstart to=$&tstop
let vpeak[2] = abs(hi2)
if abs(lo2) gt vpeak[2]
  let vpeak[2] = abs(lo2)
end
let vc3 = v(bl0) - v(xarr.xcell3.bottom)
let hi3 = 1e99
let lo3 = 1e99
meas tran hi3 max vc3 from=$&tstart to=$&tstop
meas tran lo3 min vc3 from=$&tstart to=$&tstop
let vpeak[3] = abs(hi3)
if abs(lo3) gt vpeak[3]
  let vpeak[3] = abs(lo3)
end
let vc4 = v(bl0) - v(xarr.xcell4.bottom)
let hi4 = 1e99
let lo4 = 1e99
meas tran hi4 max vc4 from=$&tstart to=$&tstop
meas tran lo4 min vc4 from=$&tstart to=$&tstop
let vpeak[4] = abs(hi4)
if abs(lo4) gt vpeak[4]
  let vpeak[4] = abs(lo4)
end
let vc5 = v(bl0) - v(xarr.xcell5.bottom)
let hi5 = 1e99
let lo5 = 1e99
meas tran hi5 max vc5 from=$&tstart to=$&tstop
meas tran lo5 min vc5 from=$&tstart to=$&tstop
let vpeak[5] = abs(hi5)
if abs(lo5) gt vpeak[5]
  let vpeak[5] = abs(lo5)
end
let vc6 = v(bl0) - v(xarr.xcell6.bottom)
let hi6 = 1e99
let lo6 = 1e99
meas tran hi6 max vc6 from=$&tstart to=$&tstop
meas tran lo6 min vc6 from=$&tstart to=$&tstop
let vpeak[6] = abs(hi6)
if abs(lo6) gt vpeak[6]
  let vpeak[6] = abs(lo6)
end
let vc7 = v(bl0) - v(xarr.xcell7.bottom)
let hi7 = 1e99
let lo7 = 1e99
meas tran hi7 max vc7 from=$&tstart to=$&tstop
meas tran lo7 min vc7 from=$&tstart to=$&tstop
let vpeak[7] = abs(hi7)
if abs(lo7) gt vpeak[7]
  let vpeak[7] = abs(lo7)
end
let vc8 = v(bl0) - v(xarr.xcell8.bottom)
let hi8 = 1e99
let lo8 = 1e99
meas tran hi8 max vc8 from=$&tstart to=$&tstop
meas tran lo8 min vc8 from=$&tstart to=$&tstop
let vpeak[8] = abs(hi8)
if abs(lo8) gt vpeak[8]
  let vpeak[8] = abs(lo8)
end
let vc9 = v(bl0) - v(xarr.xcell9.bottom)
let hi9 = 1e99
let lo9 = 1e99
meas tran hi9 max vc9 from=$&tstart to=$&tstop
meas tran lo9 min vc9 from=$&tstart to=$&tstop
let vpeak[9] = abs(hi9)
if abs(lo9) gt vpeak[9]
  let vpeak[9] = abs(lo9)
end
let vc10 = v(bl0) - v(xarr.xcell10.bottom)
let hi10 = 1e99
let lo10 = 1e99
meas tran hi10 max vc10 from=$&tstart to=$&tstop
meas tran lo10 min vc10 from=$&tstart to=$&tstop
let vpeak[10] = abs(hi10)
if abs(lo10) gt vpeak[10]
  let vpeak[10] = abs(lo10)
end
let vc11 = v(bl0) - v(xarr.xcell11.bottom)
let hi11 = 1e99
let lo11 = 1e99
meas tran hi11 max vc11 from=$&tstart to=$&tstop
meas tran lo11 min vc11 from=$&tstart to=$&tstop
let vpeak[11] = abs(hi11)
if abs(lo11) gt vpeak[11]
  let vpeak[11] = abs(lo11)
end
let vc12 = v(bl0) - v(xarr.xcell12.bottom)
let hi12 = 1e99
let lo12 = 1e99
meas tran hi12 max vc12 from=$&tstart to=$&tstop
meas tran lo12 min vc12 from=$&tstart to=$&tstop
let vpeak[12] = abs(hi12)
if abs(lo12) gt vpeak[12]
  let vpeak[12] = abs(lo12)
end
let vc13 = v(bl0) - v(xarr.xcell13.bottom)
let hi13 = 1e99
let lo13 = 1e99
meas tran hi13 max vc13 from=$&tstart to=$&tstop
meas tran lo13 min vc13 from=$&tstart to=$&tstop
let vpeak[13] = abs(hi13)
if abs(lo13) gt vpeak[13]
  let vpeak[13] = abs(lo13)
end
let vc14 = v(bl0) - v(xarr.xcell14.bottom)
let hi14 = 1e99
let lo14 = 1e99
meas tran hi14 max vc14 from=$&tstart to=$&tstop
meas tran lo14 min vc14 from=$&tstart to=$&tstop
let vpeak[14] = abs(hi14)
if abs(lo14) gt vpeak[14]
  let vpeak[14] = abs(lo14)
end
let vc15 = v(bl0) - v(xarr.xcell15.bottom)
let hi15 = 1e99
let lo15 = 1e99
meas tran hi15 max vc15 from=$&tstart to=$&tstop
meas tran lo15 min vc15 from=$&tstart to=$&tstop
let vpeak[15] = abs(hi15)
if abs(lo15) gt vpeak[15]
  let vpeak[15] = abs(lo15)
end
if vecmax(vpeak) gt 1e98
  echo "bitline: a cell voltage measure failed"
  quit 1
end

let vcell_addr_mv = vpeak[9] * 1e3
let vpeak[9] = 0
let vcell_other_mv = vecmax(vpeak) * 1e3
echo "vcell_addr_mv = $&vcell_addr_mv"
echo "vcell_other_mv = $&vcell_other_mv"

* VBL source current from VDD over one cycle
let iv = 1e99
let ion = 1e99
let tcyc = tclk + 20e-9
let ten = tclk + 5e-9
meas tran iv avg i(vddv) from=$&tclk to=$&tcyc
meas tran ion avg i(vddv) from=$&tclk to=$&ten
if (abs(iv) gt 1e98) + (abs(ion) gt 1e98)
  echo "bitline: a supply measure failed"
  quit 1
end
let vbl_idd_ua = -iv * 1e6
let vbl_idd_on_ua = -ion * 1e6
echo "vbl_idd_ua = $&vbl_idd_ua"
echo "vbl_idd_on_ua = $&vbl_idd_on_ua"
.endc
.end
