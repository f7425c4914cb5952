kratio: K, the ratio of the two pulse amplitudes through the buffer
* ----------------------------------------------------------------------
* kratio.sp   K from VP at three operating points
* ----------------------------------------------------------------------
* The macro is held in reset with PF high and S1 closed onto the sensor,
* so the buffer drives VP and the sensor as in a picofarad coupling. VP is
* read at the operating point with STEP low, with STEP high, and with STEP
* and AMP high, by a sweep of the two logic sources. The kit buffers and the macro come from macro.sp, so a
* mismatch sample is the same chip as in every block deck.

.include $ROOT/cells/dacite.sp

* ----------------------------------------------------------------------
* Supply and logic inputs
* ----------------------------------------------------------------------

VDDA  vdda   0 {vdd}
VPDS  pd_s   0 {vdd}
VS1S  s1_s   0 {vdd}
VS2S  s2_s   0 0
VS3S  s3_s   0 {vdd}
VS4S  s4_s   0 0
VSTS  step_s 0 0
VSBS  strb_s 0 0
VRVS  rev_s  0 0
VPFS  pf_s   0 {vdd}
VAMS  amp_s  0 0

* ----------------------------------------------------------------------
* Macro and sensor
* ----------------------------------------------------------------------

.include $ROOT/benches/macro.sp

VAM   out  outs 0

CX    xdrv nf 20p
CXG   xdrv 0  1p
CPAR  nf   0  1p

* ----------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------
* The sweep visits STEP low and high with AMP low, then again with AMP
* high. Each level is printed in millivolts to nine digits. VSEL carries
* no current, so it is the selected tap, and VP - VSEL is the buffer's
* offset at that level. VLO's tap is printed as well, whose movement with
* VP shows the leakage of the open switches.

.dc vsts 0 {vdd} {vdd} vams 0 {vdd} {vdd}

.control
set numdgt=9
run
let vp  = v(x1.vp)
let sel = v(x1.vsel)
let tap = v(x1.vlo)
if length(vp) ne 4
  echo "error: the sweep gave $&length(vp) points, 4 expected"
  quit 1
end

let vp_lo_mv         = 1e3*vp[0]
let vp_step_mv       = 1e3*(vp[1] - vp[0])
let vp2_step_mv      = 1e3*(vp[3] - vp[0])
let tap_step_mv      = 1e3*(sel[1] - sel[0])
let tap2_step_mv     = 1e3*(sel[3] - sel[0])
let offset_lo_uv     = 1e6*(vp[0] - sel[0])
let offset_hi_uv     = 1e6*(vp[1] - sel[1])
let offset_hi2_uv    = 1e6*(vp[3] - sel[3])
let amp_low_shift_uv = 1e6*(vp[2] - vp[0])
let vlo_tap_shift_uv = 1e6*(tap[1] - tap[0])
print vp_lo_mv vp_step_mv vp2_step_mv tap_step_mv tap2_step_mv
print offset_lo_uv offset_hi_uv offset_hi2_uv amp_low_shift_uv vlo_tap_shift_uv
.endc

.end
