* ----------------------------------------------------------------------
* harness.sp   macro, controller and sensor for the system decks
* ----------------------------------------------------------------------
* Included by a deck that sets cx, d_set, t_start, t_sleep and t_stop.

* ----------------------------------------------------------------------
* Controller
* ----------------------------------------------------------------------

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

* no pf or amp output in the femtofarad mode
VPFL   pf_l   0 0
VAMPL  amp_l  0 0

.include $ROOT/benches/system.sp
