ota: integrator amplifier DC gain with the core in reset
* ----------------------------------------------------------------------
* ota.sp   OTA DC gain inside the integrator in reset
* ----------------------------------------------------------------------
* A 0 V source with an AC term sits between OUT and OUTS, so the loop is
* closed at DC and the gain v(out)/(v(inp) - v(inn)) at 1 Hz is the
* amplifier's own, with every real load and bias in place.

.include $ROOT/cells/dacite.sp

* ----------------------------------------------------------------------
* Supply and logic inputs
* ----------------------------------------------------------------------

VDDA  vdda 0 {vdd}

VPDS  pd_s   0 {vdd}
VS1S  s1_s   0 0
VS2S  s2_s   0 0
VS3S  s3_s   0 {vdd}
VS4S  s4_s   0 0
VSTS  step_s 0 0
VSBS  strb_s 0 0
VRVS  rev_s  0 0
VPFS  pf_s   0 0
VAMS  amp_s  0 0

* ----------------------------------------------------------------------
* Macro and sensor
* ----------------------------------------------------------------------

.include $ROOT/benches/macro.sp

VINJ  out outs DC 0 AC 1

CX    xdrv nf 20f
CPAR  nf   0  1p

* ----------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------

.control
op
let vout_dc  = v(out)
let vcm_dc   = v(x1.vcm)
let i_macro_ua = -1e6*i(vdda)
echo "vout_dc = $&vout_dc"
echo "vcm_dc = $&vcm_dc"
echo "i_macro_ua = $&i_macro_ua"

ac lin 1 1 1
let gain = mag(v(out)/(v(x1.vcm) - v(nf)))
let gain_db = db(gain)
echo "gain_db = $&gain_db"
.endc

.end
