unasense threshold search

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

.options method=gear reltol=1e-4
.control
set num_threads=1

* fall back to a transient operating point
* At sf the Newton operating point and its gmin and source stepping all fail; a 2 us
* transient with the supplies ramped over 100 ns finds it. reset drops the setting, and the
* fallback it then takes leaves the strobe unable to fire, so every reset sets it again.
optran 0 1 1 1n 2u 100n

* search settings
* The comparators are read once the read window has closed. The latches hold their state after
* the window, so a read also checks that LD, the AND of the four decisions, rose inside it.
* Every read lies on a grid of 16 cells across the bracket, so a threshold ends in the
* 1 percent cell that a plain bisection would find, as long as the reads are monotonic.
* The grid is coarse because each read takes about 15 CPU s and the rows run 40 samples.
set tread = 12.9e-9
set twin = 12e-9
set refs = ( 2500 6500 8000 29700 )
set latch_a = ( xsense.xcmp0.oa xsense.xcmp1.oa xsense.xcmp2.oa xsense.xcmp3.oa )
set latch_b = ( xsense.xcmp0.ob xsense.xcmp1.ob xsense.xcmp2.ob xsense.xcmp3.ob )
set span = 0.08
set cells = 16
set maxreads = 7

* A latch splits about 0.15 ns later for every factor e that its input comes closer to the
* threshold, so the decision times at the two ends of a bracket say where to read next.
set tau = 0.15e-9

* bracket each threshold
* The first read is at the reference and the second at the bracket edge beyond the threshold.
* Later reads interpolate between the two ends by their decision times. While interpolated
* reads keep landing on one side, the weight of the other end is halved each time (the
* Illinois rule), so that the search does not creep along one side. Every read must finish
* and give four settled outputs in thermometer order. A threshold outside its bracket, or any
* failed read, leaves that threshold without a figure.
* Search state lives in shell variables, because vectors follow the plots that destroy removes.
set have_rs = 0
foreach k 0 1 2 3
  let kk = $k + 1
  set ki = "$&kk"
  let refv = $refs[$ki]
  let lov = refv*(1 - $span)
  let hiv = refv*(1 + $span)
  let cellv = 2*refv*$span/$cells
  set lo_edge = "$&lov"
  set cell = "$&cellv"
  set lo = $lo_edge
  set hi = "$&hiv"
  set oa = $latch_a[$ki]
  set ob = $latch_b[$ki]
  let half = $cells/2
  set i = "$&half"
  set i_lo = 0
  set i_hi = $cells
  set have_lo = 0
  set have_hi = 0
  set tried_lo = 0
  set tried_hi = 0
  set td_lo = 0
  set td_hi = 0
  set interp = 0
  set streak = 0
  set side_last = -1
  set ok$k = 1
  set busy = 1
  let nread = 0
  while $busy eq 1
    set stepv = "$&nread"
    let rv = $lo_edge + $i*$cell
    set r = "$&rv"

    * read the cell
    alterparam rcell = $r
    reset
    optran 0 1 1 1n 2u 100n
    save v(c0) v(c1) v(c2) v(c3) v(vdd) v(xsense.stb) v(xsense.ld) v($oa) v($ob) v(xsense.xlegd.bl) v(bl0) v(xarr.xcell9.bottom)
    set good = 0
    set above = 0
    set tdec = $tread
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
      let decided = vecmax(v(xsense.ld)*(time lt $twin)) gt 0.5*vref
      if decided eq 0
        let settled = 0
      end
      if settled eq 4
        if order eq 3
          set good = 1
        end
      end
      let bk = b$k
      set above = "$&bk"

      * time the decision of comparator k from the strobe
      let strobed = v(xsense.stb) gt 0.5*vref
      let split = abs(v($oa) - v($ob)) gt 0.5*vref
      let tdv = vecmin(time + 1 - split) - vecmin(time + 1 - strobed)
      if tdv lt $tread
        set tdec = "$&tdv"
      end

      * measure the series resistance of the data path in the first read at 6.5 kohm
      if $k eq 1
        if $stepv eq 0
          meas tran vblr find v(xsense.xlegd.bl) at=11.5n
          meas tran vbl find v(bl0) at=11.5n
          meas tran vmid find v(xarr.xcell9.bottom) at=11.5n
          let icell = (vbl - vmid)/$r
          let rsv = (vblr - vbl + vmid)/icell
          set rs = "$&rsv"
          set have_rs = 1
        end
      end
    end
    destroy all
    let nread = nread + 1

    if $good eq 0
      echo "threshold $k: read at $r ohm failed or did not settle, no figure"
      set ok$k = 0
      set busy = 0
    else
      let again = $interp*($above eq $side_last)*($streak + 1)
      set streak = "$&again"
      let side = $interp*($above + 1) - 1
      set side_last = "$&side"
      if $above eq 1
        echo "threshold $k read $stepv: $r ohm reads high, decided $tdec s after the strobe"
        set i_hi = $i
        set hi = $r
        set td_hi = $tdec
        set have_hi = 1
      else
        echo "threshold $k read $stepv: $r ohm reads low, decided $tdec s after the strobe"
        set i_lo = $i
        set lo = $r
        set td_lo = $tdec
        set have_lo = 1
      end
    end

    * choose the next read: the far bracket edge until both sides are seen
    if $busy eq 1
      if $have_lo eq 0
        if $tried_lo eq 1
          echo "threshold $k: below its bracket, no figure"
          set ok$k = 0
          set busy = 0
        else
          set i = 0
          set tried_lo = 1
        end
      else
        if $have_hi eq 0
          if $tried_hi eq 1
            echo "threshold $k: above its bracket, no figure"
            set ok$k = 0
            set busy = 0
          else
            set i = $cells
            set tried_hi = 1
          end
        else

          * interpolate or bisect until one cell is left
          let gap = $i_hi - $i_lo
          if gap le 1
            set busy = 0
          else
            if gap le 2
              let iv = $i_lo + 1
              set interp = 0
            else
              let z = ($td_lo - $td_hi)/$tau + $streak*ln(2)*(2*$side_last - 1)
              let z = z*(abs(z) le 40) + 40*(z gt 40) - 40*(z lt -40)
              let iv = $i_lo + floor(gap/(1 + exp(z)) + 0.5)
              let iv = iv + ($i_lo + 1 - iv)*(iv le $i_lo) - (iv - $i_hi + 1)*(iv ge $i_hi)
              set interp = 1
            end
            set i = "$&iv"
          end
        end
      end
    end

    * stop a search that runs away
    if $busy eq 1
      if nread ge $maxreads
        echo "threshold $k: no bracket within $maxreads reads, no figure"
        set ok$k = 0
        set busy = 0
      end
    end
  end
  let thr = ($lo + $hi)/2
  set thr$k = "$&thr"
end

* report the series resistance, the thresholds and their errors against the references
if $have_rs eq 1
  echo "rs_ohm = $rs"
end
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
