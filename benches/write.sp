Write current bench
.param rload=5000

* one write path as the column has it
* The control pins come through kit buffers. The other fifteen columns hang on BLC and SLC
* through their switches, off, and the fifteen unselected cells of column 0 load BL and SL.
.subckt write_path sel weak w0 w1 dis iref bl drain vdd vddh vddhw
xb1 sel_b sel vdd 0 sg13g2_buf_1
xb2 weak_b weak vdd 0 sg13g2_buf_1
xb3 w0_b w0 vdd 0 sg13g2_buf_1
xb4 w1_b w1 vdd 0 sg13g2_buf_1
xb5 dis_b dis vdd 0 sg13g2_buf_1
xbias iref vbp vbpc vcas vclamp vpre vbn vr vdd vddh 0 bias
xcs sel_b cs csb vdd vddh 0 wl_driver
xwl sel_b wl wlb vdd vddh 0 wl_driver
xrt 0 ret retb vdd vddh 0 wl_driver
xdrv blc slc iref w0_b w1_b weak_b dis_b vdd vddhw 0 write_driver
xkeep 0 w0_b w1_b blc slc vdd vddh 0 keep line_keeper
xret slc ret 0 read_return
xcol bl sl blc slc cs csb 0 col_select
xck bl sl cs vddh 0 col_keeper
xcoff 0 0 blc slc 0 vddh 0 col_select m=15
xacc drain wl sl 0 sg13_hv_nmos w=4u l=0.45u ng=1 m=1

* data leg isolation device and its dummy on BLC, off in a write
xiso 0 0 blc 0 sg13_hv_nmos w=8u l=0.45u ng=2 m=1
xisod blc vddh blc 0 sg13_hv_nmos w=4u l=0.45u ng=1 m=1

* unselected cells of column 0 at RP, and the line wiring
runsel bl cells 333
xunsel cells 0 sl 0 sg13_hv_nmos w=4u l=0.45u ng=1 m=15
cunsel cells 0 7.5f
cwbl bl 0 6f
cwsl sl 0 6f
.ends

* supplies at full value, so the run starts from an operating point
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vddha vddha 0 {vddh}
vddhb vddhb 0 {vddh}

* bench reference current with a 10 Mohm source impedance, as in the column bench
* Path a has no capacitance on its IREF pin and path b has 1 pF.
irefa vddh irefa 10u
rrefa vddh irefa 10meg
irefb vddh irefb 10u
rrefb vddh irefb 10meg
cpinb irefb 0 1p

* column write sequence, 20 ns cycles from 20 ns
* Each write holds the word line, the column switch and WW for two cycles, drives for three
* half cycles and discharges in the last. Four writes from idle, then seven back to back.
vsel sel_in 0 pwl(
+ 0 0 20n 0 20.1n {vdd} 60n {vdd} 60.1n 0 160n 0 160.1n {vdd} 200n {vdd} 200.1n 0 300n 0
+ 300.1n {vdd} 340n {vdd} 340.1n 0 440n 0 440.1n {vdd} 480n {vdd} 480.1n 0 580n 0
+ 580.1n {vdd} 860n {vdd} 860.1n 0)
vweak weak_in 0 pwl(
+ 0 0 300n 0 300.1n {vdd} 340n {vdd} 340.1n 0 440n 0 440.1n {vdd} 480n {vdd} 480.1n 0
+ 660n 0 660.1n {vdd} 740n {vdd} 740.1n 0 820n 0 820.1n {vdd} 860n {vdd} 860.1n 0)
vw0 w0_in 0 pwl(
+ 0 0 20n 0 20.1n {vdd} 50n {vdd} 50.1n 0 300n 0 300.1n {vdd} 330n {vdd} 330.1n 0 580n 0
+ 580.1n {vdd} 610n {vdd} 610.1n 0 660n 0 660.1n {vdd} 690n {vdd} 690.1n 0 780n 0
+ 780.1n {vdd} 810n {vdd} 810.1n 0 820n 0 820.1n {vdd} 850n {vdd} 850.1n 0)
vw1 w1_in 0 pwl(
+ 0 0 160n 0 160.1n {vdd} 190n {vdd} 190.1n 0 440n 0 440.1n {vdd} 470n {vdd} 470.1n 0
+ 620n 0 620.1n {vdd} 650n {vdd} 650.1n 0 700n 0 700.1n {vdd} 730n {vdd} 730.1n 0 740n 0
+ 740.1n {vdd} 770n {vdd} 770.1n 0)
vdis dis_in 0 pwl(
+ 0 0 50n 0 50.1n {vdd} 60n {vdd} 60.1n 0 190n 0 190.1n {vdd} 200n {vdd} 200.1n 0 330n 0
+ 330.1n {vdd} 340n {vdd} 340.1n 0 470n 0 470.1n {vdd} 480n {vdd} 480.1n 0 610n 0
+ 610.1n {vdd} 620n {vdd} 620.1n 0 650n 0 650.1n {vdd} 660n {vdd} 660.1n 0 690n 0
+ 690.1n {vdd} 700n {vdd} 700.1n 0 730n 0 730.1n {vdd} 740n {vdd} 740.1n 0 770n 0
+ 770.1n {vdd} 780n {vdd} 780.1n 0 810n 0 810.1n {vdd} 820n {vdd} 820.1n 0 850n 0
+ 850.1n {vdd} 860n {vdd} 860.1n 0)

* two write paths, each with rload for the MTJ
xpa sel_in weak_in w0_in w1_in dis_in irefa bla draina vdd vddh vddha write_path
rmtja bla mida {rload}
vmeasa mida draina 0
xpb sel_in weak_in w0_in w1_in dis_in irefb blb drainb vdd vddh vddhb write_path
rmtjb blb midb {rload}
vmeasb midb drainb 0

.options method=gear reltol=1e-4 rshunt=1e12
.tran 0.1n 900n 0 0.5n
.control
set num_threads=1
save i(vmeasa) i(vmeasb) i(vddha) i(vddhb)
run

* W0 drives BL to SL, so i(vmeas) is positive in W0 and negative in W1
compose start values 20n 160n 300n 440n 580n 620n 660n 700n 740n 780n 820n
compose w1 values 0 1 0 1 0 1 0 1 1 0 0
let sign = 1 - 2 * w1
set names = ( normal_w0 normal_w1 weak_w0 weak_w1 normal_w0 normal_w1 weak_w0 weak_w1 normal_w1 normal_w0 weak_w0 )
set figures = ( normal_w0_ua normal_w1_ua weak_w0_ua weak_w1_ua normal_w0_ua normal_w1_ua weak_w0_ua weak_w1_ua normal_w1_ua normal_w0_ua weak_w0_ua )
set lows = ( normal_w0_min_ua normal_w1_min_ua weak_w0_min_ua weak_w1_min_ua normal_w0_min_ua normal_w1_min_ua weak_w0_min_ua weak_w1_min_ua normal_w1_min_ua normal_w0_min_ua weak_w0_min_ua )
set highs = ( normal_w0_max_ua normal_w1_max_ua weak_w0_max_ua weak_w1_max_ua normal_w0_max_ua normal_w1_max_ua weak_w0_max_ua weak_w1_max_ua normal_w1_max_ua normal_w0_max_ua weak_w0_max_ua )
let bad = 0

* mean over the last 5 ns of the 30 ns drive, extremes over its last 20 ns
foreach path a b
  let k = 0
  while k lt 11
    set i = "$&k"
    let t0 = start[k]
    let tm = t0 + 25n
    let te = t0 + 30n
    let ts = t0 + 10n
    let mean = 1e99
    let imin = 1e99
    let imax = 1e99
    meas tran mean avg i(vmeas$path) from=$&tm to=$&te
    meas tran imin min i(vmeas$path) from=$&ts to=$&te
    meas tran imax max i(vmeas$path) from=$&ts to=$&te
    if (abs(mean) gt 1e98) or (abs(imin) gt 1e98) or (abs(imax) gt 1e98)
      echo "write bench: a measure failed in path $path, write $i"
      let bad = bad + 1
    end
    let figure = sign[k] * mean * 1e6
    let lo = sign[k] * imin * 1e6
    let hi = sign[k] * imax * 1e6
    let low = 0.5 * (lo + hi) - 0.5 * abs(lo - hi)
    let high = 0.5 * (lo + hi) + 0.5 * abs(lo - hi)
    let k = k + 1
    set i = "$&k"
    echo "path $path, write $i of 11, $names[$i] from $&t0 s"
    echo "$figures[$i] = $&figure"
    echo "$lows[$i] = $&low"
    echo "$highs[$i] = $&high"
  end
end

* driver current from VDDH with every control input low, before and after the writes
foreach path a b
  let first = 1e99
  let last = 1e99
  meas tran first avg i(vddh$path) from=2n to=18n
  meas tran last avg i(vddh$path) from=880n to=900n
  if (abs(first) gt 1e98) or (abs(last) gt 1e98)
    echo "write bench: an idle measure failed in path $path"
    let bad = bad + 1
  end
  let idle_first = abs(first) * 1e6
  let idle_last = abs(last) * 1e6
  echo "idle_ua = $&idle_first"
  echo "idle_ua = $&idle_last"
end

if bad gt 0
  quit 1
end
.endc
.end
