unasense trim sweep
* Each of the sixteen codes is read once with the resistor at each reference. The code at which
* a comparator stops calling the reference resistance high is that threshold's crossing code.
.param trim_code=7
.param trim_bit0={floor(trim_code/1)-2*floor(trim_code/2)}
.param trim_bit1={floor(trim_code/2)-2*floor(trim_code/4)}
.param trim_bit2={floor(trim_code/4)-2*floor(trim_code/8)}
.param trim_bit3={floor(trim_code/8)-2*floor(trim_code/16)}
.param rcell=5000

* sense path with the resistor cell
.include $ROOT/benches/sense_bench.inc

.options method=gear reltol=1e-4
.control
set num_threads=1

* fall back to a transient operating point
* At sf the Newton operating point and its gmin and source stepping all fail; a 2 us
* transient with the supplies ramped over 100 ns finds it. reset drops the setting, and the
* fallback it then takes leaves the strobe unable to fire, so every reset sets it again.
optran 0 1 1 1n 2u 100n

* read the comparators once the read window has closed
* The latches hold their last state after the window, so the read also checks that every
* comparator decided inside it (LD, the AND of the four decisions, rose).
set tread = 12.9e-9
set twin = 12e-9

* find each threshold's crossing code
* A read that fails or whose comparators did not all decide gives that threshold no crossing.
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
    optran 0 1 1 1n 2u 100n
    save v(c0) v(c1) v(c2) v(c3) v(vdd) v(xsense.ld)
    set good = 0
    set above = 0
    tran 0.2n $tread

    * check the read
    let n = length(time)
    let tend = time[n-1]
    if tend gt 0.999*$tread
      let vref = v(vdd)[n-1]
      let decided = vecmax(v(xsense.ld)*(time lt $twin)) gt 0.5*vref
      let ck = v(c$k)[n-1]
      if decided
        if abs(ck - 0.5*vref) gt 0.4*vref
          set good = 1
          let bk = ck gt 0.5*vref
          set above = "$&bk"
        end
      end
    end
    destroy all

    if $good eq 0
      echo "threshold $k: read at code $cv failed or did not decide"
      set failed = 1
    else
      echo "threshold $k: code $cv reads $above"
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
