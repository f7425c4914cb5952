compnoise: comparator input-referred noise and trip points of both modes
* ----------------------------------------------------------------------
* compnoise.sp   comparator noise and trip points
* ----------------------------------------------------------------------
* ngspice has no periodic noise analysis, so vn_uv is an estimate. The
* preamp's differential output noise over the whole band is referred to
* VL through the preamp gain; the latch only narrows that band. The
* latch's own density, referred to VL, is counted over 1/(4*tau), the
* noise bandwidth of a regeneration with time constant tau. The post
* script fits tau to the decisions printed here and adds the two parts
* in power. Every source in the macro is kept.
*
* The comparator is the macro's own, in the integrator reset with S4
* open, and VINS drives its input on the macro's VL net. The deck then
* searches the trip points against V_CM, REV low and high, for the
* model (trip_fwd_mv, trip_rev_mv).

.param cx = 10f

.include $ROOT/cells/dacite.sp

* ----------------------------------------------------------------------
* Supply and logic inputs
* ----------------------------------------------------------------------
* STRB is high at DC for .op and .noise and strobes once in each transient.

VDDA   vdda   0 {vdd}
VPDS   pd_s   0 {vdd}
VS1S   s1_s   0 0
VS2S   s2_s   0 0
VS3S   s3_s   0 {vdd}
VS4S   s4_s   0 0
VSTS   step_s 0 0
VSBS   strb_s 0 DC {vdd} PULSE(0 {vdd} 2n 100p 100p 60n 120n)
VRVS   rev_s  0 0
VPFS   pf_s   0 0
VAMS   amp_s  0 0

.include $ROOT/benches/macro.sp

* ----------------------------------------------------------------------
* Input and sensor
* ----------------------------------------------------------------------
* VINS is moved onto the input that balances the preamp before the
* analyses. RINS is raised to 1 kohm for the trip search only, because
* the latch's kick through that source moves the trip points by up to
* 60 uV at ff_hot, while the noise figures are taken with VL held stiff.

VINS   ins   0 DC {vdd*59/180} AC 1
RINS   ins   x1.vl 1m noisy=0
VAM    out outs 0
CX     xdrv nf {cx}
CPAR   nf   0  1p

* Latch outputs and the evaluation timer clamped to VSS with STRB high,
* as at the start of a decision. The clamps are lifted for the
* transients, where the timer ends each evaluation.
ROA    x1.xcmp.oa 0 1 noisy=0
ROB    x1.xcmp.ob 0 1 noisy=0
RSD    x1.xcmp.sd 0 1 noisy=0

* ----------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------
* ngspice's noise analysis refuses the KLU solver that the configuration
* sets for the transient decks, so this deck returns to the sparse one.

.options sparse

.control
* operating point on the V_TF tap, then two secant steps onto the input
* that balances the preamp, which a mismatch sample moves by its offset;
* values pass between the op plots as strings
op
let tap_now = v(x1.vtf)
set nominal = "$&tap_now"
set tap = "$&tap_now"
alter vins dc = $tap
op
let lean_now = v(x1.xcmp.pa) - v(x1.xcmp.pb)
set lean = "$&lean_now"
let trial_now = ($tap) + 1e-3
set trial = "$&trial_now"
alter vins dc = $trial
op
let slope_now = (v(x1.xcmp.pa) - v(x1.xcmp.pb) - ($lean))/1e-3
set slope = "$&slope_now"
if abs(slope_now) < 1
  echo "Error: preamp has no gain on the V_TF tap"
  quit 1
end
let tap_now = ($tap) - ($lean)/($slope)
set tap = "$&tap_now"
alter vins dc = $tap
op
let tap_now = ($tap) - (v(x1.xcmp.pa) - v(x1.xcmp.pb))/($slope)
set tap = "$&tap_now"
alter vins dc = $tap
op
let imbalance = abs(v(x1.xcmp.pa) - v(x1.xcmp.pb))
let shift = abs(($tap) - ($nominal))
let half_now = v(vdda)/2
let supply_now = v(vdda)
set half = "$&half_now"
set supply = "$&supply_now"
if imbalance > 5e-3 or shift > 20e-3
  echo "Error: preamp not balanced within 20 mV of the V_TF tap"
  quit 1
end
let shift_mv = shift*1e3
echo "balance_shift_mv = $&shift_mv"

* preamp output noise
noise v(x1.xcmp.pa, x1.xcmp.pb) vins dec 20 100 10g 1
set total_plot = $curplot
setplot previous
set spectrum_plot = $curplot
setplot const
let pre_total = {$total_plot}.onoise_total
let gain_pre = {$spectrum_plot}.onoise_spectrum[80]/{$spectrum_plot}.inoise_spectrum[80]
let in_pre = {$spectrum_plot}.inoise_spectrum[80]
let res_out = sqrt({$spectrum_plot}.onoise_r.x1.xcmp.xrla.rbody[80]^2 + {$spectrum_plot}.onoise_r.x1.xcmp.xrlb.rbody[80]^2)
let res_share = (res_out/{$spectrum_plot}.onoise_spectrum[80])^2
if res_share < 0.01
  echo "Error: preamp load resistors make no noise"
  quit 1
end

* latch output noise, same operating point
noise v(x1.xcmp.oa, x1.xcmp.ob) vins dec 20 100 10g
setplot previous
set latch_plot = $curplot
setplot const
let in_all = {$latch_plot}.inoise_spectrum[80]
let latch_density = in_all^2 - in_pre^2
if latch_density <= 0
  echo "Error: latch noise density came out negative"
  quit 1
end

* decisions around the preamp's balance, each from its own operating
* point; a latch offset moves the latch's balance away from the
* preamp's, so each decision is printed with its input and its call
* (input against the balance in V, delay from STRB in s, CMP high)
save v(strb) v(cmp) v(x1.xcmp.oa) v(x1.xcmp.ob) v(x1.xcmp.en_b)
+    v(x1.xcmp.ref) v(x1.vtf) v(x1.vtr) v(x1.vcm)
alter roa = 1e12
alter rob = 1e12
alter rsd = 1e12
let pulse_min = 1
let hint_low = -1
let hint_high = 1
foreach step 4e-3 -4e-3 1.3e-3 -1.3e-3 0.4e-3 -0.4e-3
  setplot const
  let vin = $tap + $step
  alter vins dc = $&vin
  let t_strobe = -1
  let t_split = -1
  let t_reset = -1
  tran 10p 40n 0 100p
  let spread = abs(v(x1.xcmp.oa) - v(x1.xcmp.ob))
  meas tran t_strobe when v(strb)=$half rise=1
  meas tran t_split when spread=$half rise=1
  meas tran t_reset when v(x1.xcmp.en_b)=$half rise=1
  if t_split < 0
    echo "Error: latch made no decision within 60 ns at $step V from the balance"
    quit 1
  end

  * STRB falls at 62 ns, so a reset within the run is the timer's own
  if t_reset < 0
    echo "Error: evaluation timer did not expire within 60 ns"
    quit 1
  end
  let delay = t_split - t_strobe
  let pulse = t_reset - t_strobe
  let high = v(cmp)[length(v(cmp)) - 1] gt $half
  echo "decision $step $&delay $&high"
  set pulse = "$&pulse"
  set call = "$&high"
  setplot const
  if $pulse < pulse_min
    let pulse_min = $pulse
  end
  if $call > 0.5 and $step < hint_high
    let hint_high = $step
  end
  if $call < 0.5 and $step > hint_low
    let hint_low = $step
  end
end

* figures for the post script
let vn_pre_uv = 1e6*pre_total/gain_pre
let latch_nv_rthz = 1e9*sqrt(latch_density)
let t_pulse_ps = 1e12*pulse_min
print gain_pre res_share t_pulse_ps vn_pre_uv latch_nv_rthz

* ----------------------------------------------------------------------
* Trip points of both modes
* ----------------------------------------------------------------------
* VINS holds one level through each strobe, STRB strobes every 125 ns as
* in a conversion, and the level steps 50 ns after each strobe. Every
* pass opens with a strobe on the bracket's low end, so each call that
* moves the bracket follows a low one, and the first pass of a bracket
* strobes its top as well. Passes go on until the bracket is 40 uV wide
* or less, and the trip point is its middle.
*
* The forward search starts from the bracket that the decisions above
* leave, and the reverse one from the forward trip point moved with REF,
* 0.29 mV either side, which covers the spread between the modes under
* mismatch. A starting bracket that fails gives way to the whole span
* from 8 mV below V_TF to 8 mV above V_TR, and a search that fails there
* stops the run.

alter rins = 1k
alter vsbs dc = 0
alter @vsbs[pulse] = [ 0 $supply 125n 0.3n 0.3n 62.2n 125n ]
let trip_target = 40e-6
let reverse_margin = 0.29e-3
foreach rev 0 1
  setplot const
  if $rev eq 1
    alter vrvs dc = $supply
  else
    alter vrvs dc = 0
  end
  op
  let ref_now = v(x1.xcmp.ref)
  let span_low_now = v(x1.vtf) - 8e-3
  let span_high_now = v(x1.vtr) + 8e-3
  let vcm_now = v(x1.vcm)
  set ref = "$&ref_now"
  set span_low = "$&span_low_now"
  set span_high = "$&span_high_now"
  set vcm = "$&vcm_now"
  setplot const

  * starting bracket
  set guided = 1
  if $rev eq 0
    set ref_fwd = "$ref"
    let start_low = $tap + hint_low
    let start_high = $tap + hint_high
    if hint_low < -0.5 or hint_high > 0.5 or hint_low >= hint_high
      set guided = 0
    end
  else
    let start_low = trip_fwd_abs + ($ref) - ($ref_fwd) - reverse_margin
    let start_high = start_low + 2*reverse_margin
  end
  if $guided eq 1
    set low = "$&start_low"
    set high = "$&start_high"
  else
    set low = "$span_low"
    set high = "$span_high"
  end

  set searching = 1
  set first = 1
  foreach pass 1 2 3 4 5 6 7 8
    if $searching eq 1
      setplot const

      * five levels up to the top on a bracket's first pass, then the
      * fewest that reach the target, at most four
      let width = ($high) - ($low)
      if $first eq 1
        let count = 5
      else
        let count = ceil(width/trip_target) - 1
        if count > 4
          let count = 4
        end
        if count < 1
          let count = 1
        end
      end
      let spacing = width/(count + 1 - $first)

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
      alter @vins[pwl] = [ $wave ]
      alter vins dc = $low
      let from_mv = (($low) - ($vcm))*1e3
      set from_mv = "$&from_mv"
      set t_stop = "$&t_step"
      set count = "$&count"
      set spacing = "$&spacing"
      tran 2n $t_stop 0 10n

      * the call of each strobe, read just before the level steps
      meas tran call find v(cmp) at=174e-9
      set calls = ""
      set found = 0
      set bottom = "$low"
      if call > $half
        set calls = " 1"
        set found = -1
      else
        let j = 1
        while j <= $count
          let t_read = 125e-9*(j + 1) + 49e-9
          meas tran call find v(cmp) at=$&t_read
          let level = $low + j*$spacing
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
      end
      echo "calls rev $rev pass $pass from $from_mv mV:$calls"

      if $found eq -1 or ($found eq 0 and $first eq 1)
        if $guided eq 1
          set guided = 0
          set low = "$span_low"
          set high = "$span_high"
        else
          if $found eq -1
            echo "Error: high call on the bracket's low end, REV $rev, pass $pass"
          else
            echo "Error: no high call up to 8 mV above V_TR, REV $rev"
          end
          quit 1
        end
      else
        if $found eq 1
          set high = "$top"
        end
        set low = "$bottom"
        set first = 0
        set guided = 0
        setplot const
        let width = ($high) - ($low)
        if width <= trip_target
          set searching = 0
        end
      end
    end
  end
  if $searching eq 1
    echo "Error: trip point of REV $rev not bracketed within eight passes"
    quit 1
  end

  setplot const
  let trip_abs = (($low) + ($high))/2
  let trip_now = (trip_abs - ($vcm))*1e3
  let step_now = (($high) - ($low))*1e3
  if $rev eq 1
    echo "trip_rev_mv = $&trip_now"
    echo "trip_rev_step_mv = $&step_now"
  else
    let trip_fwd_abs = trip_abs
    echo "trip_fwd_mv = $&trip_now"
    echo "trip_fwd_step_mv = $&step_now"
  end
end
.endc

.end
