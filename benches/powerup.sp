unasense power-up bench

* trim code of this process corner
* Each process corner of the sign-off table has its own pair of supplies, so the pair selects the code.
.include $ROOT/trim/codes.inc
.param trim_code={vdd<1.14 ? (vddh<3.3 ? code_ss : code_sf) : (vdd>1.26 ? (vddh>3.3 ? code_ff : code_fs) : code_tt)}
.param trim_bit0={floor(trim_code/1)-2*floor(trim_code/2)}
.param trim_bit1={floor(trim_code/2)-2*floor(trim_code/4)}
.param trim_bit2={floor(trim_code/4)-2*floor(trim_code/8)}
.param trim_bit3={floor(trim_code/8)-2*floor(trim_code/16)}

* supplies in either order, 1 us ramps, the second 2 us after the first
* order=0 raises VDD first, order=1 raises VDDH first.
.param order=0
.param tvdd={100n+order*2u}
.param tvddh={100n+(1-order)*2u}
vdd VDD 0 pwl(0 0 {tvdd} 0 {tvdd+1u} {vdd})
vddh VDDH 0 pwl(0 0 {tvddh} 0 {tvddh+1u} {vddh})

* bench reference current, 10 Mohm source impedance
* The reference has a supply of its own, so the VDDH current is the column's alone. The 10 uA
* source is ideal and flows from the start, before either supply.
vref VREF 0 pwl(0 0 {tvddh} 0 {tvddh+1u} {vddh})
iref VREF IREF 10u
rref VREF IREF 10meg

* pins from the vector file through two kit inverters each
.model stim d_source(input_file="$ROOT/tests/cases/powerup.vec")
.model dac dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
astim [d_clk d_ra0 d_ra1 d_ra2 d_ra3 d_ca0 d_ca1 d_ca2 d_ca3 d_re d_w0 d_w1 d_ww] stim
adac [d_clk d_ra0 d_ra1 d_ra2 d_ra3 d_ca0 d_ca1 d_ca2 d_ca3 d_re d_w0 d_w1 d_ww] [a_clk a_ra0 a_ra1 a_ra2 a_ra3 a_ca0 a_ca1 a_ca2 a_ca3 a_re a_w0 a_w1 a_ww] dac
xia_clk b_clk a_clk VDD 0 sg13g2_inv_1
xib_clk CLK b_clk VDD 0 sg13g2_inv_1
xia_ra0 b_ra0 a_ra0 VDD 0 sg13g2_inv_1
xib_ra0 RA0 b_ra0 VDD 0 sg13g2_inv_1
xia_ra1 b_ra1 a_ra1 VDD 0 sg13g2_inv_1
xib_ra1 RA1 b_ra1 VDD 0 sg13g2_inv_1
xia_ra2 b_ra2 a_ra2 VDD 0 sg13g2_inv_1
xib_ra2 RA2 b_ra2 VDD 0 sg13g2_inv_1
xia_ra3 b_ra3 a_ra3 VDD 0 sg13g2_inv_1
xib_ra3 RA3 b_ra3 VDD 0 sg13g2_inv_1
xia_ca0 b_ca0 a_ca0 VDD 0 sg13g2_inv_1
xib_ca0 CA0 b_ca0 VDD 0 sg13g2_inv_1
xia_ca1 b_ca1 a_ca1 VDD 0 sg13g2_inv_1
xib_ca1 CA1 b_ca1 VDD 0 sg13g2_inv_1
xia_ca2 b_ca2 a_ca2 VDD 0 sg13g2_inv_1
xib_ca2 CA2 b_ca2 VDD 0 sg13g2_inv_1
xia_ca3 b_ca3 a_ca3 VDD 0 sg13g2_inv_1
xib_ca3 CA3 b_ca3 VDD 0 sg13g2_inv_1
xia_re b_re a_re VDD 0 sg13g2_inv_1
xib_re RE b_re VDD 0 sg13g2_inv_1
xia_w0 b_w0 a_w0 VDD 0 sg13g2_inv_1
xib_w0 W0 b_w0 VDD 0 sg13g2_inv_1
xia_w1 b_w1 a_w1 VDD 0 sg13g2_inv_1
xib_w1 W1 b_w1 VDD 0 sg13g2_inv_1
xia_ww b_ww a_ww VDD 0 sg13g2_inv_1
xib_ww WW b_ww VDD 0 sg13g2_inv_1
vtr0 a_tr0 0 pwl(0 0 {tvdd} 0 {tvdd+1u} {vdd*trim_bit0})
xia_tr0 b_tr0 a_tr0 VDD 0 sg13g2_inv_1
xib_tr0 TRIM0 b_tr0 VDD 0 sg13g2_inv_1
vtr1 a_tr1 0 pwl(0 0 {tvdd} 0 {tvdd+1u} {vdd*trim_bit1})
xia_tr1 b_tr1 a_tr1 VDD 0 sg13g2_inv_1
xib_tr1 TRIM1 b_tr1 VDD 0 sg13g2_inv_1
vtr2 a_tr2 0 pwl(0 0 {tvdd} 0 {tvdd+1u} {vdd*trim_bit2})
xia_tr2 b_tr2 a_tr2 VDD 0 sg13g2_inv_1
xib_tr2 TRIM2 b_tr2 VDD 0 sg13g2_inv_1
vtr3 a_tr3 0 pwl(0 0 {tvdd} 0 {tvdd+1u} {vdd*trim_bit3})
xia_tr3 b_tr3 a_tr3 VDD 0 sg13g2_inv_1
xib_tr3 TRIM3 b_tr3 VDD 0 sg13g2_inv_1

* control logic co-simulated from its RTL behind kit buffers
* d_cosim takes the ports in declared order (word lines, then the rest), each most significant bit first.
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/column_control_powerup.vvp"]
* The bridges take 20 ps like the gates. Their 1 ns default put a read's word line 1 ns
* behind the strobe's replica word line, which the bit lines then took as a kick.
.model adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20p fall_delay=20p)
.model dacq dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
aadc [ wl_go c3 c2 c1 c0 TRIM3 TRIM2 TRIM1 TRIM0 WW W1 W0 RE CA3 CA2 CA1 CA0 RA3 RA2 RA1 RA0 CLK]
+ [ q_wl_go q_c3 q_c2 q_c1 q_c0 q_TRIM3 q_TRIM2 q_TRIM1 q_TRIM0 q_WW q_W1 q_W0 q_RE q_CA3 q_CA2 q_CA1 q_CA0
+ q_RA3 q_RA2 q_RA1 q_RA0 q_CLK] adc
actl [ q_wl_go q_c3 q_c2 q_c1 q_c0 q_TRIM3 q_TRIM2 q_TRIM1 q_TRIM0 q_WW q_W1 q_W0 q_RE q_CA3 q_CA2 q_CA1
+ q_CA0 q_RA3 q_RA2 q_RA1 q_RA0 q_CLK]
+ [ e_wl_en15 e_wl_en14 e_wl_en13 e_wl_en12 e_wl_en11 e_wl_en10 e_wl_en9 e_wl_en8 e_wl_en7
+ e_wl_en6 e_wl_en5 e_wl_en4 e_wl_en3 e_wl_en2 e_wl_en1 e_wl_en0
+ e_FH e_FU e_FL e_DOUT e_trim_q3 e_trim_q2 e_trim_q1 e_trim_q0 e_wr_dis e_wr_weak e_wr1_on
+ e_wr0_on e_sense_en e_ret_en e_iso_en e_cs_en15 e_cs_en14 e_cs_en13 e_cs_en12 e_cs_en11 e_cs_en10
+ e_cs_en9 e_cs_en8 e_cs_en7 e_cs_en6 e_cs_en5 e_cs_en4 e_cs_en3 e_cs_en2 e_cs_en1 e_cs_en0] control
adacq [ e_wl_en0 e_wl_en1 e_wl_en2 e_wl_en3 e_wl_en4 e_wl_en5 e_wl_en6 e_wl_en7 e_wl_en8 e_wl_en9
+ e_wl_en10 e_wl_en11 e_wl_en12 e_wl_en13 e_wl_en14 e_wl_en15 e_cs_en0 e_cs_en1 e_cs_en2 e_cs_en3
+ e_cs_en4 e_cs_en5 e_cs_en6 e_cs_en7 e_cs_en8 e_cs_en9 e_cs_en10 e_cs_en11 e_cs_en12 e_cs_en13
+ e_cs_en14 e_cs_en15 e_iso_en e_ret_en e_sense_en e_wr0_on e_wr1_on e_wr_weak e_wr_dis e_trim_q0
+ e_trim_q1 e_trim_q2 e_trim_q3 e_DOUT e_FL e_FU e_FH]
+ [ f_wl_en0 f_wl_en1 f_wl_en2 f_wl_en3 f_wl_en4 f_wl_en5 f_wl_en6 f_wl_en7 f_wl_en8 f_wl_en9
+ f_wl_en10 f_wl_en11 f_wl_en12 f_wl_en13 f_wl_en14 f_wl_en15 f_cs_en0 f_cs_en1 f_cs_en2 f_cs_en3
+ f_cs_en4 f_cs_en5 f_cs_en6 f_cs_en7 f_cs_en8 f_cs_en9 f_cs_en10 f_cs_en11 f_cs_en12 f_cs_en13
+ f_cs_en14 f_cs_en15 f_iso_en f_ret_en f_sense_en f_wr0_on f_wr1_on f_wr_weak f_wr_dis f_trim_q0
+ f_trim_q1 f_trim_q2 f_trim_q3 f_DOUT f_FL f_FU f_FH] dacq
xbuf_wl_en0 wl_en0 f_wl_en0 VDD 0 sg13g2_buf_1
xbuf_wl_en1 wl_en1 f_wl_en1 VDD 0 sg13g2_buf_1
xbuf_wl_en2 wl_en2 f_wl_en2 VDD 0 sg13g2_buf_1
xbuf_wl_en3 wl_en3 f_wl_en3 VDD 0 sg13g2_buf_1
xbuf_wl_en4 wl_en4 f_wl_en4 VDD 0 sg13g2_buf_1
xbuf_wl_en5 wl_en5 f_wl_en5 VDD 0 sg13g2_buf_1
xbuf_wl_en6 wl_en6 f_wl_en6 VDD 0 sg13g2_buf_1
xbuf_wl_en7 wl_en7 f_wl_en7 VDD 0 sg13g2_buf_1
xbuf_wl_en8 wl_en8 f_wl_en8 VDD 0 sg13g2_buf_1
xbuf_wl_en9 wl_en9 f_wl_en9 VDD 0 sg13g2_buf_1
xbuf_wl_en10 wl_en10 f_wl_en10 VDD 0 sg13g2_buf_1
xbuf_wl_en11 wl_en11 f_wl_en11 VDD 0 sg13g2_buf_1
xbuf_wl_en12 wl_en12 f_wl_en12 VDD 0 sg13g2_buf_1
xbuf_wl_en13 wl_en13 f_wl_en13 VDD 0 sg13g2_buf_1
xbuf_wl_en14 wl_en14 f_wl_en14 VDD 0 sg13g2_buf_1
xbuf_wl_en15 wl_en15 f_wl_en15 VDD 0 sg13g2_buf_1
xbuf_cs_en0 cs_en0 f_cs_en0 VDD 0 sg13g2_buf_1
xbuf_cs_en1 cs_en1 f_cs_en1 VDD 0 sg13g2_buf_1
xbuf_cs_en2 cs_en2 f_cs_en2 VDD 0 sg13g2_buf_1
xbuf_cs_en3 cs_en3 f_cs_en3 VDD 0 sg13g2_buf_1
xbuf_cs_en4 cs_en4 f_cs_en4 VDD 0 sg13g2_buf_1
xbuf_cs_en5 cs_en5 f_cs_en5 VDD 0 sg13g2_buf_1
xbuf_cs_en6 cs_en6 f_cs_en6 VDD 0 sg13g2_buf_1
xbuf_cs_en7 cs_en7 f_cs_en7 VDD 0 sg13g2_buf_1
xbuf_cs_en8 cs_en8 f_cs_en8 VDD 0 sg13g2_buf_1
xbuf_cs_en9 cs_en9 f_cs_en9 VDD 0 sg13g2_buf_1
xbuf_cs_en10 cs_en10 f_cs_en10 VDD 0 sg13g2_buf_1
xbuf_cs_en11 cs_en11 f_cs_en11 VDD 0 sg13g2_buf_1
xbuf_cs_en12 cs_en12 f_cs_en12 VDD 0 sg13g2_buf_1
xbuf_cs_en13 cs_en13 f_cs_en13 VDD 0 sg13g2_buf_1
xbuf_cs_en14 cs_en14 f_cs_en14 VDD 0 sg13g2_buf_1
xbuf_cs_en15 cs_en15 f_cs_en15 VDD 0 sg13g2_buf_1
xbuf_iso_en iso_en f_iso_en VDD 0 sg13g2_buf_1
xbuf_ret_en ret_en f_ret_en VDD 0 sg13g2_buf_1
xbuf_sense_en sense_en f_sense_en VDD 0 sg13g2_buf_1
xbuf_wr0_on wr0_on f_wr0_on VDD 0 sg13g2_buf_1
xbuf_wr1_on wr1_on f_wr1_on VDD 0 sg13g2_buf_1
xbuf_wr_weak wr_weak f_wr_weak VDD 0 sg13g2_buf_1
xbuf_wr_dis wr_dis f_wr_dis VDD 0 sg13g2_buf_1
xbuf_trim_q0 trim_q0 f_trim_q0 VDD 0 sg13g2_buf_1
xbuf_trim_q1 trim_q1 f_trim_q1 VDD 0 sg13g2_buf_1
xbuf_trim_q2 trim_q2 f_trim_q2 VDD 0 sg13g2_buf_1
xbuf_trim_q3 trim_q3 f_trim_q3 VDD 0 sg13g2_buf_1
xbuf_DOUT DOUT f_DOUT VDD 0 sg13g2_buf_1
xbuf_FL FL f_FL VDD 0 sg13g2_buf_1
xbuf_FU FU f_FU VDD 0 sg13g2_buf_1
xbuf_FH FH f_FH VDD 0 sg13g2_buf_1

* analog core and bench array, load columns 1 to 15 lumped on BLL and SLL
xcore wl_en0 wl_en1 wl_en2 wl_en3 wl_en4 wl_en5 wl_en6 wl_en7 wl_en8 wl_en9 wl_en10 wl_en11 wl_en12
+ wl_en13 wl_en14 wl_en15 cs_en0 cs_en1 cs_en2 cs_en3 cs_en4 cs_en5 cs_en6 cs_en7 cs_en8 cs_en9
+ cs_en10 cs_en11 cs_en12 cs_en13 cs_en14 cs_en15 iso_en ret_en sense_en wr0_on wr1_on wr_weak wr_dis
+ trim_q0 trim_q1 trim_q2 trim_q3 c0 c1 c2 c3 wl_go IREF WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11
+ WL12 WL13 WL14 WL15 BL0 BLL BLL BLL BLL BLL BLL BLL BLL BLL BLL BLL BLL BLL BLL BLL SL0 SLL SLL SLL
+ SLL SLL SLL SLL SLL SLL SLL SLL SLL SLL SLL SLL VDD VDDH 0 column_core
xarr WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL0 SL0 BLL SLL 0 bench_array
+ st3=0

* output loads
xload_DOUT DOUT_b DOUT VDD 0 sg13g2_inv_1
xload_FL FL_b FL VDD 0 sg13g2_inv_1
xload_FU FU_b FU VDD 0 sg13g2_inv_1
xload_FH FH_b FH VDD 0 sg13g2_inv_1

.options method=gear reltol=1e-3
.control
set num_threads=1
save i(vddh) v(vdd) v(bl0) v(sl0) v(xarr.xcell3.bottom) v(wl3) v(xcore.cs0) v(xcore.blc) v(xcore.slc)
+ @n.xcore.xwd.xms0.nsg13_hv_nmos[ids] @n.xcore.xwd.xms1.nsg13_hv_nmos[ids] @n.xarr.xcell3.n1[apfrac]
tran 5n 4u
rusage all

* name the driver and cell currents
let driver = abs(@n.xcore.xwd.xms0.nsg13_hv_nmos[ids]) + abs(@n.xcore.xwd.xms1.nsg13_hv_nmos[ids])
let junction = abs(v(bl0) - v(xarr.xcell3.bottom))
let column_vddh = -i(vddh)
let apfrac = @n.xarr.xcell3.n1[apfrac]

* preset every measure so that a failed one shows
let driver_max = 1e99
let driver_settled = 1e99
let junction_max = 1e99
let junction_settled = 1e99
let vddh_max = 1e99
let wl3_end = 1e99
let cs0_end = 1e99
let apfrac_end = 1e99
meas tran driver_max max driver
meas tran driver_settled max driver from=3.2u to=4u
meas tran junction_max max junction
meas tran junction_settled max junction from=3.2u to=4u
meas tran vddh_max max column_vddh from=3.2u to=4u
meas tran wl3_end find v(wl3) at=4u
meas tran cs0_end find v(xcore.cs0) at=4u
meas tran apfrac_end find apfrac at=4u
let bad = (driver_max gt 1e98) + (driver_settled gt 1e98) + (junction_max gt 1e98) + (junction_settled gt 1e98) + (vddh_max gt 1e98)
let bad = bad + (wl3_end gt 1e98) + (cs0_end gt 1e98) + (apfrac_end gt 1e98)
if bad gt 0
  echo "powerup bench: a measure failed"
  quit 1
end

* print the figures
* The cell current is the junction voltage over RP, which bounds it from above in either state.
let driver_ua = driver_max * 1e6
let driver_settled_ua = driver_settled * 1e6
let cell_ua = junction_max / 5e3 * 1e6
let cell_settled_ua = junction_settled / 5e3 * 1e6
let vddh_ua = vddh_max * 1e6
let cell_state = apfrac_end gt 0.5
echo "driver_ua = $&driver_ua"
echo "driver_settled_ua = $&driver_settled_ua"
echo "cell_ua = $&cell_ua"
echo "cell_settled_ua = $&cell_settled_ua"
echo "vddh_ua = $&vddh_ua"
echo "cell_apfrac = $&apfrac_end"
echo "cell_state = $&cell_state"
echo "wl3_v = $&wl3_end"
echo "cs0_v = $&cs0_end"

* keep the waveforms for review
set wr_singlescale
set wr_vecnames
wrdata powerup.trace v(vdd) v(wl3) v(xcore.cs0) v(bl0) v(sl0) v(xcore.blc) v(xcore.slc) driver junction column_vddh apfrac
.endc
.end
