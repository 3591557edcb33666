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

* supplies from zero, so the operating point is trivial
* IREF is within 0.1 percent of its final level 80 ns after the ramp, so the first write comes at
* 220 ns.
vdd vdd 0 pwl(0 0 20n {vdd})
vddh vddh 0 pwl(0 0 20n {vddh})
vddha vddha 0 pwl(0 0 20n {vddh})
vddhb vddhb 0 pwl(0 0 20n {vddh})

* bench reference current with a 10 Mohm source impedance, as in the column bench
* Path a has no capacitance on its IREF pin and path b has 1 pF.
irefa vddh irefa 10u
rrefa vddh irefa 10meg
irefb vddh irefb 10u
rrefb vddh irefb 10meg
cpinb irefb 0 1p

* column write sequence, 20 ns cycles
* Each write holds the word line, the column switch and WW for two cycles, drives for three
* half cycles and discharges in the last. Four writes from idle, then seven back to back.
vsel sel_in 0 pwl(
+ 0 0 220n 0 220.1n {vdd} 260n {vdd} 260.1n 0 360n 0 360.1n {vdd} 400n {vdd} 400.1n 0
+ 500n 0 500.1n {vdd} 540n {vdd} 540.1n 0 640n 0 640.1n {vdd} 680n {vdd} 680.1n 0 780n 0
+ 780.1n {vdd} 1060n {vdd} 1060.1n 0)
vweak weak_in 0 pwl(
+ 0 0 500n 0 500.1n {vdd} 540n {vdd} 540.1n 0 640n 0 640.1n {vdd} 680n {vdd} 680.1n 0
+ 860n 0 860.1n {vdd} 940n {vdd} 940.1n 0 1020n 0 1020.1n {vdd} 1060n {vdd} 1060.1n 0)
vw0 w0_in 0 pwl(
+ 0 0 220n 0 220.1n {vdd} 250n {vdd} 250.1n 0 500n 0 500.1n {vdd} 530n {vdd} 530.1n 0
+ 780n 0 780.1n {vdd} 810n {vdd} 810.1n 0 860n 0 860.1n {vdd} 890n {vdd} 890.1n 0 980n 0
+ 980.1n {vdd} 1010n {vdd} 1010.1n 0 1020n 0 1020.1n {vdd} 1050n {vdd} 1050.1n 0)
vw1 w1_in 0 pwl(
+ 0 0 360n 0 360.1n {vdd} 390n {vdd} 390.1n 0 640n 0 640.1n {vdd} 670n {vdd} 670.1n 0
+ 820n 0 820.1n {vdd} 850n {vdd} 850.1n 0 900n 0 900.1n {vdd} 930n {vdd} 930.1n 0 940n 0
+ 940.1n {vdd} 970n {vdd} 970.1n 0)
vdis dis_in 0 pwl(
+ 0 0 250n 0 250.1n {vdd} 260n {vdd} 260.1n 0 390n 0 390.1n {vdd} 400n {vdd} 400.1n 0
+ 530n 0 530.1n {vdd} 540n {vdd} 540.1n 0 670n 0 670.1n {vdd} 680n {vdd} 680.1n 0 810n 0
+ 810.1n {vdd} 820n {vdd} 820.1n 0 850n 0 850.1n {vdd} 860n {vdd} 860.1n 0 890n 0
+ 890.1n {vdd} 900n {vdd} 900.1n 0 930n 0 930.1n {vdd} 940n {vdd} 940.1n 0 970n 0
+ 970.1n {vdd} 980n {vdd} 980.1n 0 1010n 0 1010.1n {vdd} 1020n {vdd} 1020.1n 0 1050n 0
+ 1050.1n {vdd} 1060n {vdd} 1060.1n 0)

* two write paths, each with rload for the MTJ
xpa sel_in weak_in w0_in w1_in dis_in irefa bla draina vdd vddh vddha write_path
rmtja bla mida {rload}
vmeasa mida draina 0
xpb sel_in weak_in w0_in w1_in dis_in irefb blb drainb vdd vddh vddhb write_path
rmtjb blb midb {rload}
vmeasb midb drainb 0

.options method=gear reltol=1e-4
.tran 0.1n 1200n 0 0.5n
.control
set num_threads=1
save i(vmeasa) i(vmeasb) i(vddha) i(vddhb)
run

* W0 drives BL to SL, so i(vmeas) is positive in W0 and negative in W1
compose start values 220n 360n 500n 640n 780n 820n 860n 900n 940n 980n 1020n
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
      echo "write bench: a measure failed in path $path, write from $&t0 s"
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

* driver current from VDDH with every control input low, before the writes and 100 ns after
* The driver's current takes about 30 ns to fall below 0.1 uA after the last discharge.
foreach path a b
  let first = 1e99
  let last = 1e99
  meas tran first avg i(vddh$path) from=120n to=200n
  meas tran last avg i(vddh$path) from=1160n to=1200n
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
