slope: charge against VL with the sensor held at NF, picofarad timing
* ----------------------------------------------------------------------
* slope.sp   VL-dependent charge with C_X at NF
* ----------------------------------------------------------------------
* The sensor sits on NF with its drive plate held still by the bench, so
* it carries no packet, and no tap of the pulse string holds 20 pF. After
* a first cycle that the reset's end still disturbs, two sensor cycles at
* V_R, one C_O coupling that moves VL by a C_O packet, and two sensor
* cycles one packet away give the charge per coupling against VL with the
* whole of C_NF in place. Windows follow the controller's timing
* stretched by M = 8 (S3 open for 1.5 us, the VP edge 0.5 us after S3
* opens, STRB 0.5 us before S4 opens). Most gaps are cut to 1 us, in which
* the unity-gain OTA settles 21 pF at NF, to save simulated time.
*
* benches/macro.sp instantiates the kit buffers and the macro in the
* order of system.sp, so a mismatch sample is the same chip as in the
* packet deck.

.param cx = 20p

.include $ROOT/cells/dacite.sp

.options reltol=1e-5 vntol=1e-7

* ----------------------------------------------------------------------
* Supply and logic inputs
* ----------------------------------------------------------------------
* Windows open at 0.5, 3.0, 5.5, 8.0 (C_O), 11.0 and 13.5 us. The
* selection changes 125 ns after S3 closes, and back after VP's falling
* edge, which lands while S3 holds NF.

VDDA  vdda   0 {vdd}
VPDS  pd_s   0 {vdd}

VS1   s1_s 0 pwl(0 {vdd} 7125n {vdd} 7125.3n 0 10125n 0 10125.3n {vdd})
VS2   s2_s 0 pwl(0 0 7125n 0 7125.3n {vdd} 10125n {vdd} 10125.3n 0)

VS3   s3_s 0 pwl(0 {vdd}
+                500n {vdd} 500.3n 0 2000n 0 2000.3n {vdd}
+                3000n {vdd} 3000.3n 0 4500n 0 4500.3n {vdd}
+                5500n {vdd} 5500.3n 0 7000n 0 7000.3n {vdd}
+                8000n {vdd} 8000.3n 0 9500n 0 9500.3n {vdd}
+                11000n {vdd} 11000.3n 0 12500n 0 12500.3n {vdd}
+                13500n {vdd} 13500.3n 0)

VS4   s4_s 0 pwl(0 {vdd} 400n {vdd} 400.3n 0
+                500n 0 500.3n {vdd} 2000n {vdd} 2000.3n 0
+                3000n 0 3000.3n {vdd} 4500n {vdd} 4500.3n 0
+                5500n 0 5500.3n {vdd} 7000n {vdd} 7000.3n 0
+                8000n 0 8000.3n {vdd} 9500n {vdd} 9500.3n 0
+                11000n 0 11000.3n {vdd} 12500n {vdd} 12500.3n 0
+                13500n 0 13500.3n {vdd})

VSTEP step_s 0 pwl(0 0 8500n 0 8500.3n {vdd} 10000n {vdd} 10000.3n 0)

VSTRB strb_s 0 pwl(0 0
+                  1500n 0 1500.3n {vdd} 2000n {vdd} 2000.3n 0
+                  4000n 0 4000.3n {vdd} 4500n {vdd} 4500.3n 0
+                  6500n 0 6500.3n {vdd} 7000n {vdd} 7000.3n 0
+                  9000n 0 9000.3n {vdd} 9500n {vdd} 9500.3n 0
+                  12000n 0 12000.3n {vdd} 12500n {vdd} 12500.3n 0)

VREV  rev_s  0 0

* picofarad mode, C_O couplings at V_P through the buffer
VPF   pf_s   0 {vdd}
VAMP  amp_s  0 0

* ----------------------------------------------------------------------
* Kit buffers, macro and sensor
* ----------------------------------------------------------------------

.include $ROOT/benches/macro.sp

VAM   out outs 0

CX    nf   0  {cx}
CPAR  nf   0  1p

* ----------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------
* C_INT is 20 units of cap_mim_m3_1 at 6.92 um, from the kit's own area
* and edge terms at this corner.

.csparam c_int = {20*sw_cap_mim_ca*(6.92+sw_cap_mim_dw*1e6)*(6.92+sw_cap_mim_dw*1e6)}
.csparam c_x_value = {cx}

.save v(x1.vl) v(nf) v(s1) v(s2) v(s3) v(s4) v(step)

.control
set numdgt=15
set wr_singlescale
set wr_vecnames

tran 1n 13.6u 0 10n
let vl      = v(x1.vl)
let c_int_v = vl*0 + c_int
let c_x     = vl*0 + c_x_value
wrdata slope.dat vl nf s1 s2 s3 s4 step c_int_v c_x
.endc

.end
