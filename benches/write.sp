Write path current bench
.param rload=5000

* supplies from zero, so the operating point is trivial
vdd vdd 0 pwl(0 0 20n {vdd})
vddh vddh 0 pwl(0 0 20n {vddh})
vddhw vddhw 0 pwl(0 0 20n {vddh})

* bench reference current into the IREF pin of the bias cell, whose diode is the write driver's gate line
iref vddh vbn dc 10u
rref vddh vbn 10meg
xbias vbn vbp vbpc vcas vclamp vpre vbs vr vdd vddh 0 bias

* control sources, each inverted by a kit inverter
vw0 w0_n 0 pwl(0 {vdd} 200n {vdd} 200.1n 0 600n 0 600.1n {vdd} 1200n {vdd} 1200.1n 0 1600n 0 1600.1n {vdd})
vw1 w1_n 0 pwl(0 {vdd} 700n {vdd} 700.1n 0 1100n 0 1100.1n {vdd} 1700n {vdd} 1700.1n 0 2100n 0 2100.1n {vdd})
vwk weak_n 0 pwl(0 {vdd} 1150n {vdd} 1150.1n 0 2150n 0 2150.1n {vdd})
vds dis_n 0 pwl(0 {vdd} 620n {vdd} 620.1n 0 680n 0 680.1n {vdd} 1620n {vdd} 1620.1n 0 1680n 0 1680.1n {vdd})
vsel sel_n 0 pwl(0 {vdd} 180n {vdd} 180.1n 0)
vret ret_n 0 dc {vdd}
xi1 w0on w0_n vdd 0 sg13g2_inv_1
xi2 w1on w1_n vdd 0 sg13g2_inv_1
xi3 weak weak_n vdd 0 sg13g2_inv_1
xi4 dis dis_n vdd 0 sg13g2_inv_1
xi5 sel sel_n vdd 0 sg13g2_inv_1
xi6 retin ret_n vdd 0 sg13g2_inv_1

* word-line and gate drivers
xcs sel cs csb vdd vddh 0 wl_driver
xwl sel wl wlb vdd vddh 0 wl_driver
xrt retin ret retb vdd vddh 0 wl_driver

* write driver, selected column and one cell with rload for the MTJ
xdrv blc slc vbn w0on w1on weak dis vdd vddhw 0 write_driver
xcol bl sl blc slc cs csb 0 col_select
rmtj bl mid {rload}
vmeas mid drain 0
xacc drain wl sl 0 sg13_hv_nmos w=4u l=0.45u ng=1 m=1
xret slc ret 0 read_return

.options method=gear reltol=1e-4
.tran 0.1n 2200n 0 2n
.control
set num_threads=1
save i(vmeas) i(vddhw)
run

* sentinels catch a failed measure
let idle = 1e99
let n0 = 1e99
let n1 = 1e99
let k0 = 1e99
let k1 = 1e99
meas tran idle avg i(vddhw) from=100n to=170n
meas tran n0 avg i(vmeas) from=520n to=590n
meas tran n1 avg i(vmeas) from=1020n to=1090n
meas tran k0 avg i(vmeas) from=1520n to=1590n
meas tran k1 avg i(vmeas) from=2020n to=2090n
let bad = (abs(idle) gt 1e98) + (abs(n0) gt 1e98) + (abs(n1) gt 1e98) + (abs(k0) gt 1e98) + (abs(k1) gt 1e98)
if bad gt 0
  echo "write bench: a measure failed"
  quit 1
end
let idle_ua = abs(idle) * 1e6
let normal_w0_ua = n0 * 1e6
let normal_w1_ua = -n1 * 1e6
let weak_w0_ua = k0 * 1e6
let weak_w1_ua = -k1 * 1e6
echo "normal_w0_ua = $&normal_w0_ua"
echo "normal_w1_ua = $&normal_w1_ua"
echo "weak_w0_ua = $&weak_w0_ua"
echo "weak_w1_ua = $&weak_w1_ua"
echo "idle_ua = $&idle_ua"
.endc
.end
