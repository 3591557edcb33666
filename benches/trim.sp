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

.options method=gear reltol=1e-3
.control
set num_threads=1
save v(c0) v(c1) v(c2) v(c3)

* find each threshold's crossing code
set refs = ( 2500 6500 8000 29700 )
foreach k 0 1 2 3
  let kk = $k + 1
  set ki = "$&kk"
  alterparam rcell = $refs[$ki]
  set cross = 16
  let code = 0
  while code < 16
    set cv = "$&code"
    alterparam trim_code = $cv
    reset
    tran 0.2n 10.5n
    meas tran cbit find v(c$k) at=10n
    let above = cbit gt 0.5*vdd
    if above eq 0
      if $cross eq 16
        set cross = $cv
      end
    end
    destroy all
    let code = code + 1
  end
  set cross$k = $cross
  echo "crossing_t$k = $cross"
end

.endc
.end
