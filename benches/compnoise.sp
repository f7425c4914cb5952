compnoise: comparator input-referred noise, estimated from .noise
* ----------------------------------------------------------------------
* compnoise.sp   comparator input-referred noise from .noise
* ----------------------------------------------------------------------
* ngspice has no periodic noise analysis, so vn_uv is an estimate. The
* preamp's differential output noise over the whole band is referred to
* INP through the preamp gain; the latch only narrows that band. The
* latch's own density, referred to INP, is counted over 1/(4*tau), the
* noise bandwidth of a regeneration with time constant tau. The two parts
* are added in power. Every source in the comparator, the bias and the
* reference string is kept.

* ----------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------

VDD    vdd 0 {vdd}

XBIAS  vdd 0 pd_n iota icmp dac_bias

* OTA bias input copy, 4 fingers
XOD1   iota iota vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOD2   iota iota vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOD3   iota iota vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOD4   iota iota vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------
* Logic inputs
* ----------------------------------------------------------------------
* STRB is high at DC for .op and .noise and strobes once in each transient.

VPDS   pd_s   0 {vdd}
VSTS   strb_s 0 DC {vdd} PULSE(0 {vdd} 2n 100p 100p 60n 120n)
VRVS   rev_s  0 0
VSPS   step_s 0 0
XBPD   pd_s   0 0 vdd vdd pd_n sky130_fd_sc_hd__buf_2
XBST   strb_s 0 0 vdd vdd strb sky130_fd_sc_hd__buf_2
XBRV   rev_s  0 0 vdd vdd rev  sky130_fd_sc_hd__buf_2
XBSP   step_s 0 0 vdd vdd step sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------
* Input and references
* ----------------------------------------------------------------------
* VINS is moved onto the V_TF tap before the analyses.

XPULSE vdd 0 pd_n step vp vlo vcm vtf vtr dac_pulse
VINS   inp 0 DC {vdd*59/180} AC 1

* ----------------------------------------------------------------------
* Comparator and its load
* ----------------------------------------------------------------------

XCMP   vdd 0 pd_n icmp inp vtf vtr rev strb cmp dac_cmp
XLOAD  cmp 0 0 vdd vdd cmp_buf sky130_fd_sc_hd__buf_2

* Latch outputs and the evaluation timer clamped to VSS with STRB high,
* as at the start of a decision. The clamps are lifted for the
* transients, where the timer ends each evaluation.
ROA    xcmp.oa 0 1 noisy=0
ROB    xcmp.ob 0 1 noisy=0
RSD    xcmp.sd 0 1 noisy=0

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
let tap_now = v(vtf)
set nominal = "$&tap_now"
set tap = "$&tap_now"
alter vins dc = $tap
op
let lean_now = v(xcmp.pa) - v(xcmp.pb)
set lean = "$&lean_now"
let trial_now = ($tap) + 1e-3
set trial = "$&trial_now"
alter vins dc = $trial
op
let slope_now = (v(xcmp.pa) - v(xcmp.pb) - ($lean))/1e-3
set slope = "$&slope_now"
if abs(slope_now) < 1
  echo "Error: preamp has no gain on the V_TF tap"
  quit 1
end
let tap_now = ($tap) - ($lean)/($slope)
set tap = "$&tap_now"
alter vins dc = $tap
op
let tap_now = ($tap) - (v(xcmp.pa) - v(xcmp.pb))/($slope)
set tap = "$&tap_now"
alter vins dc = $tap
op
let imbalance = abs(v(xcmp.pa) - v(xcmp.pb))
let shift = abs(($tap) - ($nominal))
let half_now = v(vdd)/2
set half = "$&half_now"
if imbalance > 5e-3 or shift > 20e-3
  echo "Error: preamp not balanced within 20 mV of the V_TF tap"
  quit 1
end
let shift_mv = shift*1e3
echo "balance_shift_mv = $&shift_mv"

* preamp output noise
noise v(xcmp.pa, xcmp.pb) vins dec 20 100 10g 1
set total_plot = $curplot
setplot previous
set spectrum_plot = $curplot
setplot const
let pre_total = {$total_plot}.onoise_total
let gain_pre = {$spectrum_plot}.onoise_spectrum[80]/{$spectrum_plot}.inoise_spectrum[80]
let in_pre = {$spectrum_plot}.inoise_spectrum[80]
let res_out = sqrt({$spectrum_plot}.onoise_r.xcmp.xrla.rbody[80]^2 + {$spectrum_plot}.onoise_r.xcmp.xrlb.rbody[80]^2)
let res_share = (res_out/{$spectrum_plot}.onoise_spectrum[80])^2
if res_share < 0.01
  echo "Error: preamp load resistors make no noise"
  quit 1
end

* latch output noise, same operating point
noise v(xcmp.oa, xcmp.ob) vins dec 20 100 10g
setplot previous
set latch_plot = $curplot
setplot const
let in_all = {$latch_plot}.inoise_spectrum[80]
let latch_density = in_all^2 - in_pre^2
if latch_density <= 0
  echo "Error: latch noise density came out negative"
  quit 1
end

* regeneration time constant from decisions at 4 mV and 0.4 mV
save v(strb) v(xcmp.oa) v(xcmp.ob) v(xcmp.en_b)
alter roa = 1e12
alter rob = 1e12
alter rsd = 1e12
let sum_large = 0
let sum_small = 0
let count = 0
let pulse_min = 1
foreach step 4e-3 -4e-3 0.4e-3 -0.4e-3
  setplot const
  let vin = $tap + $step
  alter vins dc = $&vin
  let t_strobe = -1
  let t_split = -1
  let t_reset = -1
  tran 10p 60n 0 20p
  let spread = abs(v(xcmp.oa) - v(xcmp.ob))
  meas tran t_strobe when v(strb)=$half rise=1
  meas tran t_split when spread=$half rise=1
  meas tran t_reset when v(xcmp.en_b)=$half rise=1
  if t_split < 0
    echo "Error: latch made no decision within 60 ns"
    quit 1
  end

  * STRB falls at 62 ns, so a reset within the run is the timer's own
  if t_reset < 0
    echo "Error: evaluation timer did not expire within 60 ns"
    quit 1
  end
  let delay = t_split - t_strobe
  let pulse = t_reset - t_strobe
  set delay = "$&delay"
  set pulse = "$&pulse"
  setplot const
  if $pulse < pulse_min
    let pulse_min = $pulse
  end
  if count < 2
    let sum_large = sum_large + $delay
  else
    let sum_small = sum_small + $delay
  end
  let count = count + 1
end
let tau = (sum_small - sum_large)/(2*ln(10))
if tau <= 0
  echo "Error: regeneration time constant not found"
  quit 1
end
let bandwidth = 1/(4*tau)

* input-referred estimate
let vn_pre = pre_total/gain_pre
let vn_latch = sqrt(latch_density*bandwidth)
let vn = sqrt(vn_pre^2 + vn_latch^2)
let vn_uv = 1e6*vn
let vn_pre_uv = 1e6*vn_pre
let vn_latch_uv = 1e6*vn_latch
let tau_ps = 1e12*tau
let t_dec_ps = 1e12*sum_small/2
let t_pulse_ps = 1e12*pulse_min
print gain_pre res_share tau_ps t_dec_ps t_pulse_ps vn_pre_uv vn_latch_uv vn_uv
.endc

.end
