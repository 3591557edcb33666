unasense read bench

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

* pins from the vector file through two kit inverters each
.model stim d_source(input_file="$ROOT/tests/cases/read.vec")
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

* whole column on transistors, control logic from the kit cells
xcol RA0 RA1 RA2 RA3 CA0 CA1 CA2 CA3 RE W0 W1 WW TRIM0 TRIM1 TRIM2 TRIM3 CLK IREF DOUT FL FU FH WL0
+ WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL0 BLL BLL BLL BLL BLL BLL BLL
+ BLL BLL BLL BLL BLL BLL BLL BLL SL0 SLL SLL SLL SLL SLL SLL SLL SLL SLL SLL SLL SLL SLL SLL SLL VDD
+ VDDH 0 unasense_column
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

* restore trtol to 7, which the pin source would force to 1
* Against trtol 1 the reads decode the same and the run takes half the CPU time, but access
* comes out about 0.3 ns short (note on the read bench run time).
set xtrtol=7

save v(dout) v(xcol.xcore.xsense.ld) v(fl) v(fu) v(fh) v(vdd) v(vddh) v(wl0) v(wl1) v(wl5) v(wl6) v(wl9) i(vdd)
+ v(bl0) v(xarr.xcell0.bottom) v(xarr.xcell1.bottom)
tran 1n 1370n uic
rusage all

* access: word line at half VDDH to the last change of an output at half VDD
* U and H differ in DOUT as well as in FU and FH, so DOUT is timed in those reads too.
let fhh = v(fh) - v(vdd)/2
let fuh = v(fu) - v(vdd)/2
let flh = v(fl) - v(vdd)/2
let douth = v(dout) - v(vdd)/2
let wl9h = v(wl9) - v(vddh)/2
let wl6h = v(wl6) - v(vddh)/2
let wl5h = v(wl5) - v(vddh)/2
let wl1h = v(wl1) - v(vddh)/2
let wl0h = v(wl0) - v(vddh)/2

* measure U then H
meas tran wl_a when wl9h=0 rise=1 from=1220n to=1240n
meas tran fh_a when fhh=0 cross=last from=1220n to=1240n
meas tran fu_a when fuh=0 cross=last from=1220n to=1240n
meas tran do_a when douth=0 cross=last from=1220n to=1240n
let acc_a = max(max(fh_a, fu_a), do_a) - wl_a

* measure H then U
meas tran wl_b when wl6h=0 rise=1 from=1240n to=1260n
meas tran fh_b when fhh=0 cross=last from=1240n to=1260n
meas tran fu_b when fuh=0 cross=last from=1240n to=1260n
meas tran do_b when douth=0 cross=last from=1240n to=1260n
let acc_b = max(max(fh_b, fu_b), do_b) - wl_b

* measure U then L
meas tran wl_c when wl5h=0 rise=1 from=1260n to=1280n
meas tran fl_c when flh=0 cross=last from=1260n to=1280n
meas tran fu_c when fuh=0 cross=last from=1260n to=1280n
let acc_c = max(fl_c, fu_c) - wl_c

* measure L then U
meas tran wl_d when wl6h=0 rise=1 from=1280n to=1300n
meas tran fl_d when flh=0 cross=last from=1280n to=1300n
meas tran fu_d when fuh=0 cross=last from=1280n to=1300n
let acc_d = max(fl_d, fu_d) - wl_d

* measure U then H again
meas tran wl_e when wl9h=0 rise=1 from=1300n to=1320n
meas tran fh_e when fhh=0 cross=last from=1300n to=1320n
meas tran fu_e when fuh=0 cross=last from=1300n to=1320n
meas tran do_e when douth=0 cross=last from=1300n to=1320n
let acc_e = max(max(fh_e, fu_e), do_e) - wl_e

* measure H then 0
meas tran wl_f when wl0h=0 rise=1 from=1320n to=1340n
meas tran fh_f when fhh=0 cross=last from=1320n to=1340n
meas tran do_f when douth=0 cross=last from=1320n to=1340n
let acc_f = max(fh_f, do_f) - wl_f

* measure 0 then 1
meas tran wl_g when wl1h=0 rise=1 from=1340n to=1360n
meas tran do_g when douth=0 cross=last from=1340n to=1360n
let acc_g = do_g - wl_g

let access = max(max(max(acc_a, acc_b), max(acc_c, acc_d)), max(max(acc_e, acc_f), acc_g))*1e9
echo "access_ns = $&access"

* highest voltage across a good cell during its read
let vc0 = v(bl0) - v(xarr.xcell0.bottom)
let vc1 = v(bl0) - v(xarr.xcell1.bottom)
meas tran vm0 max vc0 from=1320n to=1340n
meas tran vm1 max vc1 from=1340n to=1360n
let vmtj = max(vm0, vm1)
echo "vmtj_v = $&vmtj"

* mean supply current over the eight back-to-back reads
meas tran ivdd avg i(vdd) from=1200n to=1360n
let idd = -ivdd*1e6
echo "idd_ua = $&idd"

set wr_singlescale
set wr_vecnames
wrdata read.trace v(dout) v(fl) v(fu) v(fh) v(vdd)

* keep the decision of every read, so that a stale latch never counts
wrdata decided.trace v(xcol.xcore.xsense.ld)
.endc
.end
