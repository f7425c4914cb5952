* ----------------------------------------------------------------------
* harness_pf.sp   system decks in the picofarad mode, M = 8
* ----------------------------------------------------------------------
* Included by a deck that sets cx, d_set, t_start, t_sleep and t_stop. The
* picofarad controller's counts are 9 bits wide, so nf9 and nr9 are held
* low for record.sp.

* ----------------------------------------------------------------------
* Controller
* ----------------------------------------------------------------------

AIN [clk_src rst_n pd start cmp_buf lo lo lo lo lo lo lo d7 d6 d5 d4 d3 d2 d1 d0]
+   [dclk drst dpd dstart dcmp dd14 dd13 dd12 dd11 dd10 dd9 dd8 dd7 dd6 dd5 dd4
+    dd3 dd2 dd1 dd0] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

ACTRL [dclk drst dpd dstart dcmp dd14 dd13 dd12 dd11 dd10 dd9 dd8 dd7 dd6 dd5
+      dd4 dd3 dd2 dd1 dd0]
+     [dpd_n ds1 ds2 ds3 ds4 dstep dstrb drev damp dready dbusy ddone derr
+      dnf8 dnf7 dnf6 dnf5 dnf4 dnf3 dnf2 dnf1 dnf0
+      dnr8 dnr7 dnr6 dnr5 dnr4 dnr3 dnr2 dnr1 dnr0] null controller
.model controller d_cosim simulation="$ROOT/build/cosim_pf/dacite_cosim_pf.so"

AOUT [dpd_n ds1 ds2 ds3 ds4 dstep dstrb drev damp dready dbusy ddone derr
+     dnf8 dnf7 dnf6 dnf5 dnf4 dnf3 dnf2 dnf1 dnf0
+     dnr8 dnr7 dnr6 dnr5 dnr4 dnr3 dnr2 dnr1 dnr0]
+    [pd_n_l s1_l s2_l s3_l s4_l step_l strb_l rev_l amp_l ready busy done err
+     nf8 nf7 nf6 nf5 nf4 nf3 nf2 nf1 nf0
+     nr8 nr7 nr6 nr5 nr4 nr3 nr2 nr1 nr0] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n)

VPFH   pf_l   0 {vdd}
VNF9   nf9    0 0
VNR9   nr9    0 0

.include $ROOT/benches/system.sp
