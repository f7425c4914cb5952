resetnoise: OTA noise at NF frozen when S3 opens, for the model
* ----------------------------------------------------------------------
* resetnoise.sp   noise at NF with the OTA in unity gain
* ----------------------------------------------------------------------
* The macro sits in its reset configuration: S3 closed, S4 open, S1 on
* the sensor's plate with VP low. Whatever NF carries when S3 opens is
* held into the next window, so the fit weights the spectrum of v(nf) by
* the window as for the integrator's noise. S3's own noise is part of
* this run, so the model keeps no separate kT/C term for it.
*
* VL has no DC path while S4 is open, so RVL (1 Gohm, noiseless, OUTS to
* VL) sets its operating point.
*
* The picofarad runs put the sensor on CXH and leave CX at zero, as in
* chargenoise.sp.

.param cx  = 2f
.param cxh = 0

.include $ROOT/cells/dacite.sp

* ----------------------------------------------------------------------
* Supply and logic inputs
* ----------------------------------------------------------------------

VDDA   vdda   0 {vdd}
VPDS   pd_s   0 {vdd}
VS1S   s1_s   0 {vdd}
VS2S   s2_s   0 0
VS3S   s3_s   0 {vdd}
VS4S   s4_s   0 0
VSTS   step_s 0 0
VSBS   strb_s 0 0
VRVS   rev_s  0 0
VPFS   pf_s   0 0
VAMS   amp_s  0 0

.include $ROOT/benches/macro.sp

* ----------------------------------------------------------------------
* Sensor and operating point
* ----------------------------------------------------------------------

VAM    out outs 0
CX     xdrv nf {cx}
CXH    nf   0  {cxh}
CPAR   nf   0  1p
RVL    outs x1.vl 1g noisy=0

* input that the noise analysis asks for; nothing is referred to it
VNREF  nref 0 DC 0 AC 1
RNREF  nref 0 1k noisy=0

* ----------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------
* ngspice's noise analysis refuses the KLU solver, so this deck returns
* to the sparse one.

.options sparse

.csparam c_x_value = {cx + cxh}

.control
set wr_singlescale
set wr_vecnames
set numdgt=12

op
noise v(nf) vnref dec 20 1k 10g
setplot previous
let c_x = onoise_spectrum*0 + c_x_value
wrdata resetnoise.dat onoise_spectrum c_x
.endc

.end
