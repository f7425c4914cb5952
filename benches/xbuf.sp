xbuf: VP settling through the picofarad buffer with 21 pF on XDRV
* ----------------------------------------------------------------------
* xbuf.sp   VP settling at a stretch of eight, buffer current
* ----------------------------------------------------------------------
* The macro runs from an operating point with PF and AMP high and S1
* closed onto a 20 pF sensor with 1 pF more on XDRV, and is driven without
* the controller. Every phase of the controller's coupling is stretched
* from 125 ns to 1 us. A rising-edge window (REV low) integrates VP's rise
* and a falling-edge window (REV high) its fall, and each S4 opening comes
* 1 us after its VP edge. VP then holds for 1.5 us before anything else
* moves, so that its final value is read long after the window. PF falls
* at 7 us, and the supply current with the buffer on and off is read from
* the quiet end of each state.
*
*   event                     rising window   falling window
*   S3 opens, S4 closes       1.0 us          4.0 us
*   VP edge                   1.5 us          4.5 us
*   STRB                      2.0 us          5.0 us
*   S4 opens, S3 closes       2.5 us          5.5 us

.include $ROOT/cells/dacite.sp

* VP is read to a small part of a 2 mV step, far below the default
* tolerances; these options come after and override sign-off's.
.options reltol=1e-6 vntol=1e-10

* ----------------------------------------------------------------------
* Supply and logic inputs
* ----------------------------------------------------------------------

VDDA  vdda   0 {vdd}
VPDS  pd_s   0 {vdd}
VS1S  s1_s   0 {vdd}
VS2S  s2_s   0 0
VS3S  s3_s   0 pwl(0 {vdd} 1u {vdd} 1.0003u 0 2.5u 0 2.5003u {vdd}
+                  4u {vdd} 4.0003u 0 5.5u 0 5.5003u {vdd})
VS4S  s4_s   0 pwl(0 {vdd} 0.5u {vdd} 0.5003u 0 1u 0 1.0003u {vdd} 2.5u {vdd} 2.5003u 0
+                  4u 0 4.0003u {vdd} 5.5u {vdd} 5.5003u 0)
VSTS  step_s 0 pwl(0 0 1.5u 0 1.5003u {vdd} 4.5u {vdd} 4.5003u 0)
VSBS  strb_s 0 pwl(0 0 2u 0 2.0003u {vdd} 2.5u {vdd} 2.5003u 0
+                  5u 0 5.0003u {vdd} 5.5u {vdd} 5.5003u 0)
VRVS  rev_s  0 pwl(0 0 3u 0 3.0003u {vdd})
VPFS  pf_s   0 pwl(0 {vdd} 7u {vdd} 7.0003u 0)
VAMS  amp_s  0 {vdd}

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

.save v(x1.vp) v(xdrv) v(step) v(s4) v(pf) v(vdda) i(vdda)

.control
tran 0.5n 8.2u 0 5n
let vp     = v(x1.vp)
let xdrv_v = v(xdrv)
let step_v = v(step)
let s4_v   = v(s4)
let pf_v   = v(pf)
let vdd_v  = v(vdda)
let i_vdda = i(vdda)
set numdgt=12
set wr_singlescale
set wr_vecnames
wrdata xbuf.dat vp xdrv_v step_v s4_v pf_v vdd_v i_vdda
.endc

.end
