* ----------------------------------------------------------------------
* harness.sp   macro, controller and sensor for the system decks
* ----------------------------------------------------------------------
* Included by a deck that sets cx, d_set, t_start, t_sleep and t_stop. The
* macro has its own supply (vdda) so that its power is read apart from the
* logic.

* ----------------------------------------------------------------------
* Supplies and bench inputs
* ----------------------------------------------------------------------

VDDA  vdda  0 {vdd}
VDDD  vddd  0 {vdd}
VCLK  clk_src 0 pulse(0 {vdd} 0 0.1n 0.1n 62.4n 125n)
VRST  rst_n 0 pwl(0 0 100n 0 100.1n {vdd})
VPD   pd    0 pwl(0 {vdd} 500n {vdd} 500.1n 0 {t_sleep} 0 {t_sleep+0.1n} {vdd})
VST   start 0 pwl(0 0 {t_start} 0 {t_start+0.1n} {vdd} {t_start+250n} {vdd} {t_start+250.1n} 0)
VZERO lo    0 0

* d_set, one source a bit
VD0  d0  0 {vdd*(floor(d_set/1)-2*floor(d_set/2))}
VD1  d1  0 {vdd*(floor(d_set/2)-2*floor(d_set/4))}
VD2  d2  0 {vdd*(floor(d_set/4)-2*floor(d_set/8))}
VD3  d3  0 {vdd*(floor(d_set/8)-2*floor(d_set/16))}
VD4  d4  0 {vdd*(floor(d_set/16)-2*floor(d_set/32))}
VD5  d5  0 {vdd*(floor(d_set/32)-2*floor(d_set/64))}
VD6  d6  0 {vdd*(floor(d_set/64)-2*floor(d_set/128))}
VD7  d7  0 {vdd*(floor(d_set/128)-2*floor(d_set/256))}

* ----------------------------------------------------------------------
* Controller
* ----------------------------------------------------------------------
* Logic outputs reach the macro through kit buffers on the logic supply,
* and CMP reaches the controller through one. The clock goes straight to
* the bridge: it loads nothing analog, and a buffer on it only added
* solver time at every edge.

XBCMP cmp     0 0 vddd vddd cmp_buf sky130_fd_sc_hd__buf_2

AIN [clk_src rst_n pd start cmp_buf lo lo lo lo lo lo lo d7 d6 d5 d4 d3 d2 d1 d0]
+   [dclk drst dpd dstart dcmp dd14 dd13 dd12 dd11 dd10 dd9 dd8 dd7 dd6 dd5 dd4
+    dd3 dd2 dd1 dd0] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

ACTRL [dclk drst dpd dstart dcmp dd14 dd13 dd12 dd11 dd10 dd9 dd8 dd7 dd6 dd5
+      dd4 dd3 dd2 dd1 dd0]
+     [dpd_n ds1 ds2 ds3 ds4 dstep dstrb drev dready dbusy ddone derr
+      dnf9 dnf8 dnf7 dnf6 dnf5 dnf4 dnf3 dnf2 dnf1 dnf0
+      dnr9 dnr8 dnr7 dnr6 dnr5 dnr4 dnr3 dnr2 dnr1 dnr0] null controller
.model controller d_cosim simulation="$ROOT/build/cosim/dacite_cosim.so"

AOUT [dpd_n ds1 ds2 ds3 ds4 dstep dstrb drev dready dbusy ddone derr
+     dnf9 dnf8 dnf7 dnf6 dnf5 dnf4 dnf3 dnf2 dnf1 dnf0
+     dnr9 dnr8 dnr7 dnr6 dnr5 dnr4 dnr3 dnr2 dnr1 dnr0]
+    [pd_n_l s1_l s2_l s3_l s4_l step_l strb_l rev_l ready busy done err
+     nf9 nf8 nf7 nf6 nf5 nf4 nf3 nf2 nf1 nf0
+     nr9 nr8 nr7 nr6 nr5 nr4 nr3 nr2 nr1 nr0] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n)

XBPD   pd_n_l 0 0 vddd vddd pd_n sky130_fd_sc_hd__buf_2
XBS1   s1_l   0 0 vddd vddd s1   sky130_fd_sc_hd__buf_2
XBS2   s2_l   0 0 vddd vddd s2   sky130_fd_sc_hd__buf_2
XBS3   s3_l   0 0 vddd vddd s3   sky130_fd_sc_hd__buf_2
XBS4   s4_l   0 0 vddd vddd s4   sky130_fd_sc_hd__buf_2
XBSTEP step_l 0 0 vddd vddd step sky130_fd_sc_hd__buf_2
XBSTRB strb_l 0 0 vddd vddd strb sky130_fd_sc_hd__buf_2
XBREV  rev_l  0 0 vddd vddd rev  sky130_fd_sc_hd__buf_2
XBPF   pf_l   0 0 vddd vddd pf   sky130_fd_sc_hd__buf_2
XBAMP  amp_l  0 0 vddd vddd amp  sky130_fd_sc_hd__buf_2

* The femtofarad controller has no pf or amp output, so both are tied low.
VPFL   pf_l   0 0
VAMPL  amp_l  0 0

* ----------------------------------------------------------------------
* Macro and sensor
* ----------------------------------------------------------------------
* The top level joins OUT and OUTS; the 0 V source there reads the charge
* that the OTA returns through S3 on a coupling's held edge.

X1    vdda 0 pd_n s1 s2 s3 s4 step strb rev pf amp cmp xdrv nf out outs dacite
VAM   out outs 0

CX    xdrv nf {cx}
CPAR  nf   0  1p
