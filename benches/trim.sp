unasense trim sweep
* Each of the sixteen codes is read once with the resistor at each reference. The code at which
* a comparator stops calling the reference resistance high is that threshold's crossing code.
.param trim_code=8
.param trim_bit0={floor(trim_code/1)-2*floor(trim_code/2)}
.param trim_bit1={floor(trim_code/2)-2*floor(trim_code/4)}
.param trim_bit2={floor(trim_code/4)-2*floor(trim_code/8)}
.param trim_bit3={floor(trim_code/8)-2*floor(trim_code/16)}
.param rcell=5000

* sense path with the resistor cell
.include $ROOT/benches/sense_bench.inc

* trtol=1 for the small 3 RAP signal, as in the offset bench
.options method=gear reltol=1e-3 trtol=1
.control
set num_threads=1

* read the comparators just before the 10 ns sense window would close, as in the offset bench
set tread = 11.9e-9

* find each threshold's crossing code
* A read that fails or leaves an output unsettled gives that threshold no crossing at all.
set refs = ( 2500 6500 8000 29700 )
foreach k 0 1 2 3
  let kk = $k + 1
  set ki = "$&kk"
  alterparam rcell = $refs[$ki]
  set cross = 16
  set failed = 0
  let code = 0
  while code < 16
    set cv = "$&code"
    alterparam trim_code = $cv
    reset
    save v(c0) v(c1) v(c2) v(c3) v(vdd)
    set good = 0
    set above = 0
    tran 0.2n $tread

    * check the read
    let n = length(time)
    let tend = time[n-1]
    if tend gt 0.999*$tread
      let vref = v(vdd)[n-1]
      let ck = v(c$k)[n-1]
      if abs(ck - 0.5*vref) gt 0.4*vref
        set good = 1
        let bk = ck gt 0.5*vref
        set above = "$&bk"
      end
    end
    destroy all

    if $good eq 0
      echo "threshold $k: read at code $cv failed or did not settle"
      set failed = 1
    else
      if $above eq 0
        if $cross eq 16
          set cross = $cv
        end
      end
    end
    let code = code + 1
  end
  if $failed eq 0
    echo "crossing_t$k = $cross"
  end
end

.endc
.end
