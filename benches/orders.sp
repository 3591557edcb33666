unasense read orders bench

* trim code of this process corner
* Each process corner of the sign-off table has its own pair of supplies, so the pair selects the code.
.include $ROOT/trim/codes.inc
.param trim_code={vdd<1.14 ? (vddh<3.3 ? code_ss : code_sf) : (vdd>1.26 ? (vddh>3.3 ? code_ff : code_fs) : code_tt)}
.param trim_bit0={floor(trim_code/1)-2*floor(trim_code/2)}
.param trim_bit1={floor(trim_code/2)-2*floor(trim_code/4)}
.param trim_bit2={floor(trim_code/4)-2*floor(trim_code/8)}
.param trim_bit3={floor(trim_code/8)-2*floor(trim_code/16)}

* supplies at full value from the start
* The transient starts from every node at VSS (uic), so the column powers up under full
* supplies; a ramp from zero crawled through the low-supply region at -40 C. The bias lines
* settle within about 1 us at slow, before the first read.
vdd VDD 0 {vdd}
vddh VDDH 0 {vddh}

* bench reference current, 10 Mohm source impedance
iref VDDH IREF 10u
rref VDDH IREF 10meg

* pins from the vector file, trim pins through two kit inverters each
.model stim d_source(input_file="$ROOT/tests/cases/orders.vec")
astim [d_clk d_ra0 d_ra1 d_ra2 d_ra3 d_ca0 d_ca1 d_ca2 d_ca3 d_re d_w0 d_w1 d_ww] stim
vtr0 a_tr0 0 {vdd*trim_bit0}
xia_tr0 b_tr0 a_tr0 VDD 0 sg13g2_inv_1
xib_tr0 TRIM0 b_tr0 VDD 0 sg13g2_inv_1
vtr1 a_tr1 0 {vdd*trim_bit1}
xia_tr1 b_tr1 a_tr1 VDD 0 sg13g2_inv_1
xib_tr1 TRIM1 b_tr1 VDD 0 sg13g2_inv_1
vtr2 a_tr2 0 {vdd*trim_bit2}
xia_tr2 b_tr2 a_tr2 VDD 0 sg13g2_inv_1
xib_tr2 TRIM2 b_tr2 VDD 0 sg13g2_inv_1
vtr3 a_tr3 0 {vdd*trim_bit3}
xia_tr3 b_tr3 a_tr3 VDD 0 sg13g2_inv_1
xib_tr3 TRIM3 b_tr3 VDD 0 sg13g2_inv_1

* control logic on XSPICE digital gates, behind kit buffers
* The pins come straight from the vector source, and the comparator outputs and trim pins
* return through adc_bridges at half the supply. d_cosim drops output events, so it is not used.
.include $ROOT/build/rtl/column_control.xspice
* The bridges take 20 ps like the gates. Their 1 ns default put a read's word line 1 ns
* behind the strobe's replica word line, which the bit lines then took as a kick.
.model adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20p fall_delay=20p)
.model dacq dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
aadc [ c3 c2 c1 c0 wl_go TRIM3 TRIM2 TRIM1 TRIM0 ] [ q_c3 q_c2 q_c1 q_c0 q_wl_go q_TRIM3 q_TRIM2 q_TRIM1 q_TRIM0 ] adc
xctl d_clk d_ra3 d_ra2 d_ra1 d_ra0 d_ca3 d_ca2 d_ca1 d_ca0 d_re d_w0 d_w1 d_ww
+ q_TRIM3 q_TRIM2 q_TRIM1 q_TRIM0 q_c3 q_c2 q_c1 q_c0 q_wl_go
+ e_wl_en15 e_wl_en14 e_wl_en13 e_wl_en12 e_wl_en11 e_wl_en10 e_wl_en9 e_wl_en8
+ e_wl_en7 e_wl_en6 e_wl_en5 e_wl_en4 e_wl_en3 e_wl_en2 e_wl_en1 e_wl_en0
+ e_cs_en15 e_cs_en14 e_cs_en13 e_cs_en12 e_cs_en11 e_cs_en10 e_cs_en9 e_cs_en8
+ e_cs_en7 e_cs_en6 e_cs_en5 e_cs_en4 e_cs_en3 e_cs_en2 e_cs_en1 e_cs_en0
+ e_iso_en e_ret_en e_sense_en e_wr0_on e_wr1_on e_wr_weak e_wr_dis
+ e_trim_q3 e_trim_q2 e_trim_q1 e_trim_q0 e_DOUT e_FL e_FU e_FH column_control_gates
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
+ st1=1

* output loads
xload_DOUT DOUT_b DOUT VDD 0 sg13g2_inv_1
xload_FL FL_b FL VDD 0 sg13g2_inv_1
xload_FU FU_b FU VDD 0 sg13g2_inv_1
xload_FH FH_b FH VDD 0 sg13g2_inv_1

.options method=gear reltol=1e-3
.control
set num_threads=1
save v(dout) v(xcore.xsense.ld) v(fl) v(fu) v(fh) v(vdd) v(c0) v(c1) v(c2) v(c3)
+ @n.xarr.xcell0.n1[apfrac] @n.xarr.xcell1.n1[apfrac] @n.xarr.xcell10.n1[apfrac] @n.xarr.xcell12.n1[apfrac]
tran 1n 1630n uic
rusage all
set wr_singlescale
set wr_vecnames
wrdata orders.trace v(dout) v(fl) v(fu) v(fh) v(vdd)

* keep the decision of every read, so that a stale latch never counts
wrdata decided.trace v(xcore.xsense.ld)

* keep the comparator outputs and the states of the cells that must not change
wrdata compare.trace v(c0) v(c1) v(c2) v(c3)
wrdata cells.trace @n.xarr.xcell0.n1[apfrac] @n.xarr.xcell1.n1[apfrac] @n.xarr.xcell10.n1[apfrac]
+ @n.xarr.xcell12.n1[apfrac]
.endc
.end
