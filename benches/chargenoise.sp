chargenoise: integrator noise across a window for the model
* ----------------------------------------------------------------------
* chargenoise.sp   noise of the charge on C_INT while integrating
* ----------------------------------------------------------------------
* Transient runs are noiseless, so the model takes the noise of each
* coupling's charge from this .noise run, an estimate. The macro
* integrates a sensor coupling: S3 open, S4 closed, S1 on the sensor's
* plate with VP low. The output is the voltage across C_INT, whose
* spectrum the fit weights by the window.
*
* NF has no DC path while S3 is open, so RDC (1 Gohm, noiseless, OUTS to
* NF) sets the operating point. With C_INT it adds a pole near 80 Hz,
* far below the 5 MHz that a 187.5 ns window resolves.
*
* An AC run then moves V_CM, which NF follows, and prints nf_ratio, the
* magnitude of v(vl, nf)/v(nf). Times C_INT it is all the capacitance at
* NF, the OTA's input gate included, through which the reset's noise
* moves charge. V_CM is driven by a current source whose AC magnitude is
* set only for that run, because a capacitor from a voltage source would
* short V_CM's own noise in the noise run.
*
* The picofarad runs put the sensor on CXH, whose plate the bench holds
* still, and leave CX at zero. Through S1 and the string's V_LO tap a
* 20 pF plate sits behind about 10 kohm, which cuts the OTA's noise gain
* above 1 MHz and gave a third less charge noise at 20 pF (tt).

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
VS3S   s3_s   0 0
VS4S   s4_s   0 {vdd}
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
RDC    outs nf 1g noisy=0

* drive of V_CM for the AC run
IVCMAC 0 x1.vcm DC 0 AC 0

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
noise v(x1.vl, nf) vnref dec 20 1k 10g
setplot previous
let c_x = onoise_spectrum*0 + c_x_value
wrdata chargenoise.dat onoise_spectrum c_x

alter ivcmac acmag = 1
ac lin 1 100k 100k
let nf_ratio = mag(v(x1.vl, nf) / v(nf))
print nf_ratio
.endc

.end
