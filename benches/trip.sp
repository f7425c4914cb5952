trip: comparator trip points of both modes for the model
* ----------------------------------------------------------------------
* trip.sp   comparator trip points against V_CM, REV low and high
* ----------------------------------------------------------------------
* The macro sits in its integrator reset with S4 open, and VSTAIR drives
* the comparator's input on the macro's VL net through 1 kohm. STRB
* strobes every 125 ns as in a conversion, and VL holds one level for
* each strobe, stepping 50 ns after it. Each mode searches from 8 mV
* below V_TF to 8 mV above V_TR, so that a reference which does not move
* with REV is still measured. Four passes of rising levels cut the
* bracket by five each, to 58 uV; every pass opens with a strobe on the
* bracket's low end, so each call follows a low one. The trip point is
* the middle of the last bracket, within trip_step_mv/2.

.param cx = 10f

.include $ROOT/cells/dacite.sp

* ----------------------------------------------------------------------
* Supply and logic inputs
* ----------------------------------------------------------------------

VDDA   vdda   0 {vdd}
VPDS   pd_s   0 {vdd}
VS1S   s1_s   0 0
VS2S   s2_s   0 0
VS3S   s3_s   0 {vdd}
VS4S   s4_s   0 0
VSTS   step_s 0 0
VSBS   strb_s 0 PULSE(0 {vdd} 125n 0.3n 0.3n 62.2n 125n)
VRVS   rev_s  0 0

.include $ROOT/benches/macro.sp

* ----------------------------------------------------------------------
* Input and sensor
* ----------------------------------------------------------------------

VSTAIR stair 0 PWL(0 {vdd/3} 1u {vdd/3})
RSTAIR stair x1.vl 1k
VAM    out outs 0
CX     xdrv nf {cx}
CPAR   nf   0  1p

* ----------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------

.save v(cmp) v(x1.vl) v(vdda) v(x1.vtf) v(x1.vtr) v(x1.vcm)

.control
op
let supply_now = v(vdda)
let half_now = v(vdda)/2
set supply = "$&supply_now"
set half = "$&half_now"

foreach rev 0 1
  if $rev eq 1
    alter vrvs dc = $supply
  else
    alter vrvs dc = 0
  end
  op
  let low_now = v(x1.vtf) - 8e-3
  let high_now = v(x1.vtr) + 8e-3
  let vcm_now = v(x1.vcm)
  set low = "$&low_now"
  set high = "$&high_now"
  set vcm = "$&vcm_now"

  foreach pass 1 2 3 4
    setplot const

    * five levels up to the top of the span on the first pass, then
    * four inside the bracket
    let spacing = (($high) - ($low))/5
    if $pass eq 1
      let count = 5
    else
      let count = 4
    end

    * a first strobe on the bracket's low end, then one level a strobe
    let level = $low
    let t_step = 175e-9
    set wave = "0 $&level $&t_step $&level"
    let j = 1
    while j <= count
      let level = $low + j*spacing
      let t_from = t_step + 0.1e-9
      let t_step = t_step + 125e-9
      set wave = "$wave $&t_from $&level $&t_step $&level"
      let j = j + 1
    end
    alter @vstair[pwl] = [ $wave ]
    let t_stop = t_step
    set t_stop = "$&t_stop"
    tran 2n $t_stop 0 10n

    * the call of each strobe, read just before the level steps
    meas tran call find v(cmp) at=174e-9
    if call > $half
      echo "Error: high call on the bracket's low end, pass $pass"
      quit 1
    end
    set calls = ""
    set found = 0
    set bottom = "$low"
    let j = 1
    while j <= count
      let t_read = 125e-9*(j + 1) + 49e-9
      meas tran call find v(cmp) at=$&t_read
      let level = $low + j*spacing
      if call > $half
        if $found eq 0
          set found = 1
          set top = "$&level"
        end
        set calls = "$calls 1"
      else
        if $found eq 0
          set bottom = "$&level"
        end
        set calls = "$calls 0"
      end
      let j = j + 1
    end
    echo "calls rev $rev pass $pass:$calls"
    if $found eq 1
      set high = "$top"
    else
      if $pass eq 1
        echo "Error: no high call up to 8 mV above V_TR"
        quit 1
      end
    end
    set low = "$bottom"
  end

  let trip_now = ((($low) + ($high))/2 - ($vcm))*1e3
  let step_now = (($high) - ($low))*1e3
  if $rev eq 1
    echo "trip_rev_mv = $&trip_now"
  else
    echo "trip_fwd_mv = $&trip_now"
  end
  echo "trip_step_mv = $&step_now"
end
.endc

.end
