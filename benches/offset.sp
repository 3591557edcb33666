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

* sense path with the resistor cell
.include $ROOT/benches/sense_bench.inc

.options method=gear reltol=1e-3
.control
set num_threads=1
save v(c0) v(c1) v(c2) v(c3)

* bisect each threshold from 8 percent either side of its reference, to 0.5 percent
* Bisection state lives in shell variables, because vectors follow the plots that reset makes.
set refs = ( 2500 6500 8000 29700 )
let at_limit = 0
foreach k 0 1 2 3
  let kk = $k + 1
  set ki = "$&kk"
  let lov = $refs[$ki]*0.92
  let hiv = $refs[$ki]*1.08
  set lo = "$&lov"
  set hi = "$&hiv"
  let step = 0
  while step < 4
    let midv = ($lo+$hi)/2
    set mid = "$&midv"
    alterparam rcell = $mid
    reset
    tran 0.2n 10.5n
    meas tran cbit find v(c$k) at=10n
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

  * count a threshold that never left the bracket, whose error is then at least the bracket
  let pinned = (abs($lo - lov) lt 1e-4*lov) + (abs($hi - hiv) lt 1e-4*hiv)
  let at_limit = at_limit + pinned
end
echo "at_limit = $&at_limit"

* series resistance of the data path in the settled read of a 6.5 kohm cell
alterparam rcell = 6500
reset
tran 0.2n 10.5n
meas tran vblr find v(xsense.xlegd.blr) at=9.5n
meas tran vbl find v(bl0) at=9.5n
meas tran vmid find v(mid) at=9.5n
let icell = (vbl - vmid)/6500
let rs = (vblr - vbl + vmid)/icell
echo "rs_ohm = $&rs"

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
