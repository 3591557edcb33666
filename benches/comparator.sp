unasense comparator bench
* One comparator on two sense nodes of 50 fF, held at 0.7 V while AZ is high, then falling
* together at the development's common-mode rate with a small difference, fired 2.5 ns after AZ.
.param dv=1m
.param slope=-0.2
.param vhold=0.7

* supplies and the reset level through the bias line's source impedance
vdd VDD 0 {vdd}
vr vr0 0 0.3
rvr vr0 VR 3k
xcvr VR 0 cap_cmim w=26u l=26u m=1

* sense nodes: 50 fF MIM each, driven through 5 kohm
vp p0 0 pwl(0 {vhold} 2n {vhold} 5n {vhold+slope*3+dv})
vn n0 0 pwl(0 {vhold} 2n {vhold} 5n {vhold+slope*3})
rp p0 INP 5k
rn n0 INN 5k
xcp INP 0 cap_cmim w=5.8u l=5.8u m=1
xcn INN 0 cap_cmim w=5.8u l=5.8u m=1

* controls through kit inverters: AZ until 2 ns, STB at 4.5 ns, LD at 5.5 ns
vaz aaz 0 pwl(0 0 2n 0 2.05n {vdd})
vstb astb 0 pwl(0 {vdd} 4.5n {vdd} 4.55n 0)
vld ald 0 pwl(0 {vdd} 5.5n {vdd} 5.55n 0)
xiaz AZ aaz VDD 0 sg13g2_inv_1
xistb STB astb VDD 0 sg13g2_inv_1
xild LD ald VDD 0 sg13g2_inv_1

xcmp INP INN AZ STB LD VR Q DONE VDD 0 comparator
xlq qb Q VDD 0 sg13g2_inv_1
xld db DONE VDD 0 sg13g2_inv_1

.options method=gear reltol=1e-4
.control
set num_threads=1

* read each case: both signs of 1 mV, then 0.2 mV, at the falling and a flat common mode
* A case whose comparator never decides gives no decision time and counts as wrong.
set cases = ( 1m -1m 0.2m -0.2m )
set slopes = ( -0.2 0 )
let worst1 = 0
let worst02 = 0
let wrong = 0
let ncase = 0
foreach s $slopes
  foreach d $cases
    alterparam dv = $d
    alterparam slope = $s
    reset
    save v(STB) v(DONE) v(Q) v(vdd)
    tran 5p 7n
    let h = 0.5*v(vdd)[0]
    let tdec = -1
    let tdone = 0
    meas tran tstb when v(STB)=0.6 rise=1
    meas tran tdone when v(DONE)=0.6 rise=1
    meas tran qend find v(Q) at=6.9n
    let want = $d gt 0
    let got = qend gt h
    let ok = (got eq want)
    if tdone gt 0
      let tdec = (tdone - tstb)*1e9
    end
    if tdec lt 0
      let ok = 0
    end
    echo "case slope $s V/ns dv $d V: decided $&tdec ns after STB, Q $&got, expected $&want"
    let wrong = wrong + (ok eq 0)
    if abs($d) gt 0.5m
      let worst1 = max(worst1, tdec)
    else
      let worst02 = max(worst02, tdec)
    end
    if tdec lt 0
      let worst1 = 1e3
    end
    let ncase = ncase + 1
    destroy all
  end
end
echo "decision_1mv_ns = $&worst1"
echo "decision_02mv_ns = $&worst02"
echo "wrong_signs = $&wrong"
echo "cases = $&ncase"
.endc
.end
