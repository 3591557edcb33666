unasense threshold bisection
* A resistor in place of the MTJ is read once per step, and each of the four thresholds
* is bisected. One mismatch sample per run.

* trim code of this process corner
* Each process corner of the sign-off table has its own pair of supplies, so the pair selects the code.
.include $ROOT/trim/codes.inc
.param trim_code={vdd<1.14 ? (vddh<3.3 ? code_ss : code_sf) : (vdd>1.26 ? (vddh>3.3 ? code_ff : code_fs) : code_tt)}
.param trim_bit0={floor(trim_code/1)-2*floor(trim_code/2)}
.param trim_bit1={floor(trim_code/2)-2*floor(trim_code/4)}
.param trim_bit2={floor(trim_code/4)-2*floor(trim_code/8)}
.param trim_bit3={floor(trim_code/8)-2*floor(trim_code/16)}
.param rcell=5000

* supplies and bench reference current
vdd VDD 0 {vdd}
vddh VDDH 0 {vddh}
iref VDDH IREF 10u
rref VDDH IREF 10meg

* one read: select, then sense enable through kit inverters
vsel a_sel 0 pwl(0 {vdd} 4n {vdd} 4.1n 0)
vsen a_sen 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
xisel sel a_sel VDD 0 sg13g2_inv_1
xisen sen a_sen VDD 0 sg13g2_inv_1
vtr0 a_tr0 0 {vdd*(1-trim_bit0)}
vtr1 a_tr1 0 {vdd*(1-trim_bit1)}
vtr2 a_tr2 0 {vdd*(1-trim_bit2)}
vtr3 a_tr3 0 {vdd*(1-trim_bit3)}
xitr0 tr0 a_tr0 VDD 0 sg13g2_inv_1
xitr1 tr1 a_tr1 VDD 0 sg13g2_inv_1
xitr2 tr2 a_tr2 VDD 0 sg13g2_inv_1
xitr3 tr3 a_tr3 VDD 0 sg13g2_inv_1

* write driver idle
vwr a_wr 0 {vdd}
xiwr wr_off a_wr VDD 0 sg13g2_inv_1

* data path: column 0 selected, fifteen load columns off
xwl sel wl VDD VDDH 0 wl_driver
xcd sel cs0 VDD VDDH 0 wl_driver
xcs0 bl0 sl0 blc slc cs0 0 col_select
xcsl bll sll blc slc 0 0 col_select m=15
xret slc ret rets read_return
xwd blc slc IREF wr_off wr_off wr_off wr_off VDD VDDH 0 write_driver
xsense blc rets ret sen sen tr0 tr1 tr2 tr3 c0 c1 c2 c3 IREF VDD VDDH 0 sense_core

* array with every word line off, and the resistor cell on column 0
xarr 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bl0 sl0 bll sll 0 bench_array
rcell bl0 mid {rcell}
xacc mid wl sl0 0 sg13_hv_nmos w=12u l=0.45u ng=2 m=1

* comparator loads
xl0 c0b c0 VDD 0 sg13g2_inv_1
xl1 c1b c1 VDD 0 sg13g2_inv_1
xl2 c2b c2 VDD 0 sg13g2_inv_1
xl3 c3b c3 VDD 0 sg13g2_inv_1

.options method=gear reltol=1e-3
.control
set num_threads=1
save v(c0) v(c1) v(c2) v(c3)

* bisect each threshold from 6 percent either side of its reference
* Bisection state lives in shell variables, because vectors follow the plots that reset makes.
set refs = ( 2500 6500 8000 29700 )
foreach k 0 1 2 3
  let kk = $k + 1
  set ki = "$&kk"
  let lov = $refs[$ki]*0.94
  let hiv = $refs[$ki]*1.06
  set lo = "$&lov"
  set hi = "$&hiv"
  let step = 0
  while step < 6
    let midv = ($lo+$hi)/2
    set mid = "$&midv"
    alterparam rcell = $mid
    reset
    tran 0.2n 14n
    meas tran cbit find v(c$k) at=13n
    let above = cbit gt 0.5*vdd
    if above
      set hi = $mid
    else
      set lo = $mid
    end
    destroy all
    let step = step + 1
  end
  let thr = ($lo+$hi)/2
  set thr$k = "$&thr"
end

* report thresholds and their errors against the references
let t0 = $thr0
let t1 = $thr1
let t2 = $thr2
let t3 = $thr3
let e0 = 100*(t0/2500-1)
let e1 = 100*(t1/6500-1)
let e2 = 100*(t2/8000-1)
let e3 = 100*(t3/29700-1)
echo "thr_05rp_ohm = $&t0"
echo "thr_13rp_ohm = $&t1"
echo "thr_16rp_ohm = $&t2"
echo "thr_3rap_ohm = $&t3"
echo "err_05rp_pct = $&e0"
echo "err_13rp_pct = $&e1"
echo "err_16rp_pct = $&e2"
echo "err_3rap_pct = $&e3"
.endc
.end
