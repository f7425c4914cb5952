compnoise: comparator input-referred noise, estimated from .noise
* ----------------------------------------------------------------------
* compnoise.sp   comparator input-referred noise from .noise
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
* open, and VINS drives its input on the macro's VL net.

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

.include $ROOT/benches/macro.sp

* ----------------------------------------------------------------------
* Input and sensor
* ----------------------------------------------------------------------
* VINS is moved onto the input that balances the preamp before the
* analyses.

VINS   x1.vl 0 DC {vdd*59/180} AC 1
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
set half = "$&half_now"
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
alter roa = 1e12
alter rob = 1e12
alter rsd = 1e12
let pulse_min = 1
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
  setplot const
  if $pulse < pulse_min
    let pulse_min = $pulse
  end
end

* figures for the post script
let vn_pre_uv = 1e6*pre_total/gain_pre
let latch_nv_rthz = 1e9*sqrt(latch_density)
let t_pulse_ps = 1e12*pulse_min
print gain_pre res_share t_pulse_ps vn_pre_uv latch_nv_rthz
.endc

.end
