startup: bias after a supply ramp and after power-down release
* ----------------------------------------------------------------------
* startup.sp   bias start-up after a supply ramp and a wake
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Supply and power-down
* ----------------------------------------------------------------------
* VDD ramps over 10 us with PD_N high. PD_N then falls at 14 us and is
* released at 20 us. Each current is read 1 us after its event, the bias
* share of the wake time.

VSUP  vdd  0 pwl(0 0 10u {vdd})
VIB   vdd  vddb 0
VPDS  pd_s 0 pwl(0 0 10u {vdd} 14u {vdd} 14.1u 0 20u 0 20.1u {vdd})
XBPD  pd_s 0 0 vdd vdd pd_n sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------
* Bias and its loads
* ----------------------------------------------------------------------

XB    vddb 0 pd_n iota icmp ixb dac_bias

* OTA input diode, 4 fingers
VMO   ldo  iota 0
XLO1  ldo  ldo  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLO2  ldo  ldo  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLO3  ldo  ldo  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLO4  ldo  ldo  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* comparator input diode, 2 fingers
VMC   ldc  icmp 0
XLC1  ldc  ldc  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLC2  ldc  ldc  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* picofarad buffer input diode, 4 fingers
XLX1  ixb  ixb  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLX2  ixb  ixb  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLX3  ixb  ixb  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLX4  ixb  ixb  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------

.tran 10n 21.2u

.control
run
meas tran iota_ramp avg i(vmo) from=11u to=11.2u
meas tran icmp_ramp avg i(vmc) from=11u to=11.2u
meas tran iota_wake avg i(vmo) from=21u to=21.2u
meas tran icmp_wake avg i(vmc) from=21u to=21.2u
meas tran i_bias avg i(vib) from=11u to=11.2u
meas tran i_off avg i(vib) from=18u to=20u
let ibias_ramp_ua = 1e6*min(iota_ramp, icmp_ramp)
let ibias_wake_ua = 1e6*min(iota_wake, icmp_wake)
let ibias_min_ua = min(ibias_ramp_ua, ibias_wake_ua)
let i_bias_ua = 1e6*(i_bias + iota_ramp + icmp_ramp)
let i_off_ua = 1e6*abs(i_off)
echo "ibias_ramp_ua = $&ibias_ramp_ua"
echo "ibias_wake_ua = $&ibias_wake_ua"
echo "i_bias_ua = $&i_bias_ua"
echo "i_off_ua = $&i_off_ua"
echo "ibias_min_ua = $&ibias_min_ua"
.endc

.end
