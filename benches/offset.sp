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

* trtol=1, because the 3 RAP comparator sees about 0.14 mV per percent at tt and the default
* trtol moved that threshold by about 0.5 percent
.options method=gear reltol=1e-3 trtol=1
.control
set num_threads=1

* bisection settings
* The comparators are read just before the 10 ns sense window would close. Near a threshold
* the StrongARM needs up to 2 ns after the strobe, and an earlier read sees the latch's
* start-up state instead of the decision.
set tread = 11.9e-9
set refs = ( 2500 6500 8000 29700 )
set span = 0.08
set steps = 6

* bisect each threshold inside its bracket
* Every read must finish and give four settled outputs in thermometer order. A threshold
* outside its bracket, or any failed read, leaves that threshold without a figure.
* Bisection state lives in shell variables, because vectors follow the plots that reset makes.
foreach k 0 1 2 3
  let kk = $k + 1
  set ki = "$&kk"
  let lov = $refs[$ki]*(1 - $span)
  let hiv = $refs[$ki]*(1 + $span)
  set lo = "$&lov"
  set hi = "$&hiv"
  set lo_edge = $lo
  set hi_edge = $hi
  set moved_lo = 0
  set moved_hi = 0
  set ok$k = 1
  let last = $steps + 2
  set last = "$&last"
  let edge_hi = $steps + 1
  set edge_hi = "$&edge_hi"
  let step = 0
  while step < $last
    set stepv = "$&step"

    * choose the resistance: bisection first, then any bracket edge that never moved
    set doread = 0
    if step < $steps
      let rv = ($lo + $hi)/2
      set doread = 1
    end
    if step eq $steps
      if $moved_lo eq 0
        let rv = $lo_edge
        set doread = 1
      end
    end
    if step eq $edge_hi
      if $moved_hi eq 0
        let rv = $hi_edge
        set doread = 1
      end
    end

    if $doread eq 1
      set r = "$&rv"
      alterparam rcell = $r
      reset
      save v(c0) v(c1) v(c2) v(c3) v(vdd)
      set good = 0
      set above = 0
      tran 0.2n $tread

      * check the read: finished, settled and in thermometer order
      let n = length(time)
      let tend = time[n-1]
      if tend gt 0.999*$tread
        let vref = v(vdd)[n-1]
        let b0 = v(c0)[n-1] gt 0.5*vref
        let b1 = v(c1)[n-1] gt 0.5*vref
        let b2 = v(c2)[n-1] gt 0.5*vref
        let b3 = v(c3)[n-1] gt 0.5*vref
        let settled = (abs(v(c0)[n-1] - 0.5*vref) gt 0.4*vref) + (abs(v(c1)[n-1] - 0.5*vref) gt 0.4*vref) + (abs(v(c2)[n-1] - 0.5*vref) gt 0.4*vref) + (abs(v(c3)[n-1] - 0.5*vref) gt 0.4*vref)
        let order = (b1 le b0) + (b2 le b1) + (b3 le b2)
        if settled eq 4
          if order eq 3
            set good = 1
          end
        end
        let bk = b$k
        set above = "$&bk"
      end
      destroy all

      if $good eq 0
        echo "threshold $k: read at $r ohm failed or did not settle, no figure"
        set ok$k = 0
        let step = $last
      else
        if $above eq 1
          echo "threshold $k step $stepv: $r ohm reads high"
        else
          echo "threshold $k step $stepv: $r ohm reads low"
        end
        if step < $steps
          if $above eq 1
            set hi = $r
            set moved_hi = 1
          else
            set lo = $r
            set moved_lo = 1
          end
        else
          * an edge read must fall on its own side, or the threshold lies outside the bracket
          if step eq $steps
            if $above eq 1
              echo "threshold $k: below its bracket, no figure"
              set ok$k = 0
            end
          else
            if $above eq 0
              echo "threshold $k: above its bracket, no figure"
              set ok$k = 0
            end
          end
        end
      end
    end
    let step = step + 1
  end
  let thr = ($lo + $hi)/2
  set thr$k = "$&thr"
end

* series resistance of the data path in the settled read of a 6.5 kohm cell
alterparam rcell = 6500
reset
save v(xsense.xlegd.blr) v(bl0) v(mid)
tran 0.2n 10n
meas tran vblr find v(xsense.xlegd.blr) at=9.5n
meas tran vbl find v(bl0) at=9.5n
meas tran vmid find v(mid) at=9.5n
let icell = (vbl - vmid)/6500
let rs = (vblr - vbl + vmid)/icell
echo "rs_ohm = $&rs"

* report thresholds and their errors against the references
if $ok0 eq 1
  let t0 = $thr0
  let e0 = 100*(t0/2500 - 1)
  echo "thr_05rp_ohm = $&t0"
  echo "err_05rp_pct = $&e0"
end
if $ok1 eq 1
  let t1 = $thr1
  let e1 = 100*(t1/6500 - 1)
  echo "thr_13rp_ohm = $&t1"
  echo "err_13rp_pct = $&e1"
end
if $ok2 eq 1
  let t2 = $thr2
  let e2 = 100*(t2/8000 - 1)
  echo "thr_16rp_ohm = $&t2"
  echo "err_16rp_pct = $&e2"
end
if $ok3 eq 1
  let t3 = $thr3
  let e3 = 100*(t3/29700 - 1)
  echo "thr_3rap_ohm = $&t3"
  echo "err_3rap_pct = $&e3"
end
.endc
.end
