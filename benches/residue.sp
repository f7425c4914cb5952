residue: charge per coupling of the macro with C_X removed
* ----------------------------------------------------------------------
* residue.sp   charge per coupling with C_X removed
* ----------------------------------------------------------------------
* The macro starts from an operating point with the integrator reset and
* is driven without the controller: three sensor couplings on the rising
* edge (REV low), an integrator reset, then three on the falling edge (REV
* high). The first window of each edge is left out of the figures.
*
* REV changes inside the reset, because its kick on a floating VL would
* hold VL 1.6 mV away from V_R, and the residue moves with VL.
*
* benches/macro.sp instantiates the kit buffers and the macro in the
* order of system.sp, so a mismatch sample is the same chip as in the
* packet deck.

.param cx = 0

.include $ROOT/cells/dacite.sp

.options reltol=1e-5 vntol=1e-7

* ----------------------------------------------------------------------
* Supply and logic inputs
* ----------------------------------------------------------------------
* Cycles of 500 ns from 0.5 us, with the controller's timing. A rising
* coupling opens S3 at 62.5 ns and S4 at 250 ns, a falling one at 250 ns
* and 437.5 ns, and VP is high from 125 ns to 312.5 ns. The reset runs
* from 2 us to 2.5 us.

VDDA  vdda   0 {vdd}
VPDS  pd_s   0 {vdd}
VS2   s2_s   0 0

VS1   s1_s   0 pwl(0 0 500n 0 500.3n {vdd})

VS3   s3_s   0 pwl(0 {vdd}
+                  562.5n {vdd} 562.8n 0 750n 0 750.3n {vdd}
+                  1062.5n {vdd} 1062.8n 0 1250n 0 1250.3n {vdd}
+                  1562.5n {vdd} 1562.8n 0 1750n 0 1750.3n {vdd}
+                  2750n {vdd} 2750.3n 0 2937.5n 0 2937.8n {vdd}
+                  3250n {vdd} 3250.3n 0 3437.5n 0 3437.8n {vdd}
+                  3750n {vdd} 3750.3n 0 3937.5n 0 3937.8n {vdd})

VS4   s4_s   0 pwl(0 {vdd}
+                  500n {vdd} 500.3n 0
+                  562.5n 0 562.8n {vdd} 750n {vdd} 750.3n 0
+                  1062.5n 0 1062.8n {vdd} 1250n {vdd} 1250.3n 0
+                  1562.5n 0 1562.8n {vdd} 1750n {vdd} 1750.3n 0
+                  2000n 0 2000.3n {vdd} 2500n {vdd} 2500.3n 0
+                  2750n 0 2750.3n {vdd} 2937.5n {vdd} 2937.8n 0
+                  3250n 0 3250.3n {vdd} 3437.5n {vdd} 3437.8n 0
+                  3750n 0 3750.3n {vdd} 3937.5n {vdd} 3937.8n 0)

VSTEP step_s 0 pwl(0 0
+                  625n 0 625.3n {vdd} 812.5n {vdd} 812.8n 0
+                  1125n 0 1125.3n {vdd} 1312.5n {vdd} 1312.8n 0
+                  1625n 0 1625.3n {vdd} 1812.5n {vdd} 1812.8n 0
+                  2625n 0 2625.3n {vdd} 2812.5n {vdd} 2812.8n 0
+                  3125n 0 3125.3n {vdd} 3312.5n {vdd} 3312.8n 0
+                  3625n 0 3625.3n {vdd} 3812.5n {vdd} 3812.8n 0)

VSTRB strb_s 0 pwl(0 0
+                  687.5n 0 687.8n {vdd} 750n {vdd} 750.3n 0
+                  1187.5n 0 1187.8n {vdd} 1250n {vdd} 1250.3n 0
+                  1687.5n 0 1687.8n {vdd} 1750n {vdd} 1750.3n 0
+                  2875n 0 2875.3n {vdd} 2937.5n {vdd} 2937.8n 0
+                  3375n 0 3375.3n {vdd} 3437.5n {vdd} 3437.8n 0
+                  3875n 0 3875.3n {vdd} 3937.5n {vdd} 3937.8n 0)

VREV  rev_s  0 pwl(0 0 2062.5n 0 2062.8n {vdd})

* femtofarad mode
VPFS  pf_s   0 0
VAMS  amp_s  0 0

* ----------------------------------------------------------------------
* Kit buffers, macro and sensor
* ----------------------------------------------------------------------

.include $ROOT/benches/macro.sp
VAM   out outs 0

CX    xdrv nf {cx}
CPAR  nf   0  1p

* ----------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------
* C_INT is 20 units of cap_mim_m3_1 at 6.92 um, from the kit's own area
* and edge terms at this corner.

.csparam c_int = {20*sw_cap_mim_ca*(6.92+sw_cap_mim_dw*1e6)*(6.92+sw_cap_mim_dw*1e6)}
.csparam c_x_value = {cx}

.save v(x1.vl) v(nf) v(x1.vcm) v(s1) v(s2) v(s3) v(s4) v(step) v(rev)

.control
set numdgt=15
set wr_singlescale
set wr_vecnames

tran 0.1n 3.96u 0 1n
let vl = v(x1.vl)
let vcm = v(x1.vcm)
let c_int_v = vl*0 + c_int
let c_x = vl*0 + c_x_value
wrdata residue.dat vl nf vcm s1 s2 s3 s4 step rev c_int_v c_x
.endc

.end
