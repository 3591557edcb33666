MTJ model check

.model mtj_bench mtj

* measure resistance and TMR at small bias
Vrp rp 0 1m
Nrp rp 0 mtj_bench state=0
Vrap rap 0 1m
Nrap rap 0 mtj_bench state=1

* measure roll-off at 0.5 V
Vrp5 rp5 0 0.5
Nrp5 rp5 0 mtj_bench state=0
Vrap5 rap5 0 0.5
Nrap5 rap5 0 mtj_bench state=1

* hold the stated state against 100 uA at the operating point
Vhold0 hold0 0 -0.5
Nhold0 hold0 0 mtj_bench state=0
Vhold1 hold1 0 0.5
Nhold1 hold1 0 mtj_bench state=1

* switch with 20 ns pulses after a 1 uA read
* Sources from node to ground pull current from n to p, toward AP.
Igpa gpa 0 pwl(0 1u 1n 1u 1.1n 40u 21n 40u 21.1n 1u)
Ngpa gpa 0 mtj_bench state=0
Igap 0 gap pwl(0 1u 1n 1u 1.1n 40u 21n 40u 21.1n 1u)
Ngap gap 0 mtj_bench state=1
Iwpa wpa 0 pwl(0 1u 1n 1u 1.1n 22u 21n 22u 21.1n 1u)
Nwpa wpa 0 mtj_bench mode=1 state=0
Iwap 0 wap pwl(0 1u 1n 1u 1.1n 22u 21n 22u 21.1n 1u)
Nwap wap 0 mtj_bench mode=1 state=1

* hold through 100 ns pulses below the threshold
Igna gna 0 pwl(0 1u 1n 1u 1.1n 30u 101n 30u 101.1n 1u)
Ngna gna 0 mtj_bench state=0
Ignp 0 gnp pwl(0 1u 1n 1u 1.1n 30u 101n 30u 101.1n 1u)
Ngnp gnp 0 mtj_bench state=1
Iwna wna 0 pwl(0 1u 1n 1u 1.1n 16u 101n 16u 101.1n 1u)
Nwna wna 0 mtj_bench mode=1 state=0
Iwnp 0 wnp pwl(0 1u 1n 1u 1.1n 16u 101n 16u 101.1n 1u)
Nwnp wnp 0 mtj_bench mode=1 state=1

* give the meter known answers
Vkr kr 0 1m
Nkr kr 0 mtj_bench mode=2 rfixed=7.2k
Ikt kt 0 1u
Nkt kt 0 mtj_bench mode=2 rfixed=7.2k
Vkrise krise 0 pwl(0 0 11n 0 13n 1)
Vkfall kfall 0 pwl(0 1 11n 1 13n 0)

.control
pre_osdi build/models/mtj.osdi
set num_threads=1
option noinit

* solve at -40, 105 and 27 C
option temp=-40
op
option temp=105
op
option temp=27
op
let rp_m40 = 1m / -op1.vrp#branch
let rp_105 = 1m / -op2.vrp#branch
let tmr_105 = 100 * (op2.vrp#branch / op2.vrap#branch - 1)
let rp_27 = 1m / -i(vrp)
let tmr_27 = 100 * (1m / -i(vrap) / rp_27 - 1)
let tmr_27_05 = 100 * (i(vrp5) / i(vrap5) - 1)
let rolloff_05 = tmr_27_05 / tmr_27
let hold0_ohm = 0.5 / i(vhold0)
let hold1_ohm = 0.5 / -i(vhold1)
let hold0_apfrac = @nhold0[apfrac]
let hold1_apfrac = @nhold1[apfrac]

let meter_op_ohm = 1m / -i(vkr)
echo "meter_op_ohm = $&meter_op_ohm ohm"
if abs(meter_op_ohm / 7200 - 1) lt 0.001
  echo "fact 0a meter_op: PASS"
else
  echo "fact 0a meter_op: FAIL"
end

echo "rp_m40 = $&rp_m40 ohm"
echo "rp_105 = $&rp_105 ohm"
if abs(rp_m40 / 5000 - 1) lt 0.002 and abs(rp_105 / 5000 - 1) lt 0.002
  echo "fact 1 rp_flat: PASS"
else
  echo "fact 1 rp_flat: FAIL"
end

echo "tmr_27 = $&tmr_27 %"
if abs(tmr_27 - 100) lt 0.5
  echo "fact 2 tmr_27: PASS"
else
  echo "fact 2 tmr_27: FAIL"
end

echo "tmr_105 = $&tmr_105 %"
if abs(tmr_105 - 80) lt 0.5
  echo "fact 3 tmr_105: PASS"
else
  echo "fact 3 tmr_105: FAIL"
end

echo "rolloff_05 = $&rolloff_05"
if abs(rolloff_05 - 0.5) lt 0.005
  echo "fact 4 rolloff_05: PASS"
else
  echo "fact 4 rolloff_05: FAIL"
end

echo "hold0_ohm = $&hold0_ohm ohm"
echo "hold1_ohm = $&hold1_ohm ohm"
echo "hold0_apfrac = $&hold0_apfrac"
echo "hold1_apfrac = $&hold1_apfrac"
if abs(hold0_ohm / 5000 - 1) lt 0.002 and abs(hold1_ohm / 7500 - 1) lt 0.002 and hold0_apfrac lt 0.001 and hold1_apfrac gt 0.999
  echo "fact 9 init_op: PASS"
else
  echo "fact 9 init_op: FAIL"
end

* switch and hold
save v(gpa) v(gap) v(wpa) v(wap) v(gna) v(gnp) v(wna) v(wnp) v(kt) v(krise) v(kfall)
save @ngpa[apfrac] @ngap[apfrac] @nwpa[apfrac] @nwap[apfrac]
save @ngna[apfrac] @ngnp[apfrac] @nwna[apfrac] @nwnp[apfrac]
tran 20p 111n

* preset every figure so that a failed measure fails its fact
let t_krise = 1
let t_kfall = 1
let v_kt = 0
let t_good_p2ap = 1
let t_good_ap2p = 1
let t_weak_p2ap = 1
let t_weak_ap2p = 1
let peak_good_p2ap = 1
let peak_good_ap2p = 1
let peak_weak_p2ap = 1
let peak_weak_ap2p = 1
let v_gpa_end = 0
let v_gap_end = 0
let v_wpa_end = 0
let v_wap_end = 0
let v_gna_end = 0
let v_gnp_end = 0
let v_wna_end = 0
let v_wnp_end = 0
let v_gpa_start = 0
let v_gap_start = 0

* measure figures
meas tran t_krise when v(krise)=0.9 rise=1
meas tran t_kfall when v(kfall)=0.1 fall=1
meas tran v_kt find v(kt) at=50n
meas tran t_good_p2ap when @ngpa[apfrac]=0.9 rise=1
meas tran t_good_ap2p when @ngap[apfrac]=0.1 fall=1
meas tran t_weak_p2ap when @nwpa[apfrac]=0.9 rise=1
meas tran t_weak_ap2p when @nwap[apfrac]=0.1 fall=1
meas tran peak_good_p2ap max @ngna[apfrac] from=1n to=101n
meas tran peak_good_ap2p min @ngnp[apfrac] from=1n to=101n
meas tran peak_weak_p2ap max @nwna[apfrac] from=1n to=101n
meas tran peak_weak_ap2p min @nwnp[apfrac] from=1n to=101n
meas tran v_gpa_start find v(gpa) at=0.5n
meas tran v_gap_start find v(gap) at=0.5n
meas tran v_gpa_end find v(gpa) at=25n
meas tran v_gap_end find v(gap) at=25n
meas tran v_wpa_end find v(wpa) at=25n
meas tran v_wap_end find v(wap) at=25n
meas tran v_gna_end find v(gna) at=110n
meas tran v_gnp_end find v(gnp) at=110n
meas tran v_wna_end find v(wna) at=110n
meas tran v_wnp_end find v(wnp) at=110n

* convert, reading at 1 uA with pulses from 1 ns
let meter_tran_ohm = -v_kt / 1u
let meter_rise_ns = t_krise * 1e9
let meter_fall_ns = t_kfall * 1e9
let t_good_p2ap_ns = (t_good_p2ap - 1n) * 1e9
let t_good_ap2p_ns = (t_good_ap2p - 1n) * 1e9
let t_weak_p2ap_ns = (t_weak_p2ap - 1n) * 1e9
let t_weak_ap2p_ns = (t_weak_ap2p - 1n) * 1e9
let r_good_p2ap = -v_gpa_end / 1u
let r_good_ap2p = v_gap_end / 1u
let r_weak_p2ap = -v_wpa_end / 1u
let r_weak_ap2p = v_wap_end / 1u
let r_good_hold_p = -v_gna_end / 1u
let r_good_hold_ap = v_gnp_end / 1u
let r_weak_hold_p = -v_wna_end / 1u
let r_weak_hold_ap = v_wnp_end / 1u
let r_tran_start_p = -v_gpa_start / 1u
let r_tran_start_ap = v_gap_start / 1u

echo "meter_tran_ohm = $&meter_tran_ohm ohm"
echo "meter_rise_ns = $&meter_rise_ns ns"
echo "meter_fall_ns = $&meter_fall_ns ns"
if abs(meter_tran_ohm / 7200 - 1) lt 0.001 and abs(meter_rise_ns - 12.8) lt 0.01 and abs(meter_fall_ns - 12.8) lt 0.01
  echo "fact 0b meter_tran: PASS"
else
  echo "fact 0b meter_tran: FAIL"
end

echo "t_good_p2ap_40u = $&t_good_p2ap_ns ns"
echo "t_good_ap2p_40u = $&t_good_ap2p_ns ns"
echo "r_good_p2ap_after = $&r_good_p2ap ohm"
echo "r_good_ap2p_after = $&r_good_ap2p ohm"
if t_good_p2ap_ns lt 20 and t_good_ap2p_ns lt 20 and t_good_p2ap_ns gt 0 and t_good_ap2p_ns gt 0 and abs(r_good_p2ap / 10000 - 1) lt 0.01 and abs(r_good_ap2p / 5000 - 1) lt 0.01
  echo "fact 5 good_switch_40u: PASS"
else
  echo "fact 5 good_switch_40u: FAIL"
end

echo "peak_good_p2ap_30u = $&peak_good_p2ap"
echo "peak_good_ap2p_30u = $&peak_good_ap2p"
echo "r_good_hold_p_after = $&r_good_hold_p ohm"
echo "r_good_hold_ap_after = $&r_good_hold_ap ohm"
if peak_good_p2ap lt 0.5 and peak_good_ap2p gt 0.5 and abs(r_good_hold_p / 5000 - 1) lt 0.01 and abs(r_good_hold_ap / 10000 - 1) lt 0.01
  echo "fact 6 good_hold_30u: PASS"
else
  echo "fact 6 good_hold_30u: FAIL"
end

echo "t_weak_p2ap_22u = $&t_weak_p2ap_ns ns"
echo "t_weak_ap2p_22u = $&t_weak_ap2p_ns ns"
echo "r_weak_p2ap_after = $&r_weak_p2ap ohm"
echo "r_weak_ap2p_after = $&r_weak_ap2p ohm"
if t_weak_p2ap_ns lt 20 and t_weak_ap2p_ns lt 20 and t_weak_p2ap_ns gt 0 and t_weak_ap2p_ns gt 0 and abs(r_weak_p2ap / 10000 - 1) lt 0.01 and abs(r_weak_ap2p / 5000 - 1) lt 0.01
  echo "fact 7 weak_switch_22u: PASS"
else
  echo "fact 7 weak_switch_22u: FAIL"
end

echo "peak_weak_p2ap_16u = $&peak_weak_p2ap"
echo "peak_weak_ap2p_16u = $&peak_weak_ap2p"
echo "r_weak_hold_p_after = $&r_weak_hold_p ohm"
echo "r_weak_hold_ap_after = $&r_weak_hold_ap ohm"
if peak_weak_p2ap lt 0.5 and peak_weak_ap2p gt 0.5 and abs(r_weak_hold_p / 5000 - 1) lt 0.01 and abs(r_weak_hold_ap / 10000 - 1) lt 0.01
  echo "fact 8 weak_hold_16u: PASS"
else
  echo "fact 8 weak_hold_16u: FAIL"
end

echo "r_tran_start_p = $&r_tran_start_p ohm"
echo "r_tran_start_ap = $&r_tran_start_ap ohm"
if abs(r_tran_start_p / 5000 - 1) lt 0.01 and abs(r_tran_start_ap / 10000 - 1) lt 0.01
  echo "fact 10 init_tran: PASS"
else
  echo "fact 10 init_tran: FAIL"
end

* start again with uic
tran 20p 2n uic
let v_gpa_uic = 0
let v_gap_uic = 0
meas tran v_gpa_uic find v(gpa) at=0.5n
meas tran v_gap_uic find v(gap) at=0.5n
let r_uic_start_p = -v_gpa_uic / 1u
let r_uic_start_ap = v_gap_uic / 1u
echo "r_uic_start_p = $&r_uic_start_p ohm"
echo "r_uic_start_ap = $&r_uic_start_ap ohm"
if abs(r_uic_start_p / 5000 - 1) lt 0.01 and abs(r_uic_start_ap / 10000 - 1) lt 0.01
  echo "fact 11 init_uic: PASS"
else
  echo "fact 11 init_uic: FAIL"
end
.endc
.end
