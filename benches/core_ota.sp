core_ota: OTA DC gain of the drawn core alone, in reset
* ----------------------------------------------------------------------
* core_ota.sp   OTA gain of the extracted core with its loads
* ----------------------------------------------------------------------
* The drawn core is simulated alone from its extraction. Its inputs come
* from kit devices sized as in the blocks that feed it in the macro: a
* 10 uA NMOS sink as in dac_bias, a res_high_po divider for V_CM and the
* pulse taps, and kit buffers on the logic lines. S3 is closed and S4
* open, as in the integrator reset. A 0 V source with an AC term between
* OUT and OUTS closes the loop at DC, so the gain v(out)/(v(vcm) - v(nf))
* at 1 Hz is the amplifier's own.

* ----------------------------------------------------------------------
* Supply and gate levels
* ----------------------------------------------------------------------
* Each gate line is held by a kit buffer at the level that dac_swdrv
* gives it in reset: S3 closed, S4, S1 and S2 open, each dummy the inverse
* of its switch, and both hold switches closed.

VDDA  vdda 0 {vdd}
VHI   hi_s 0 {vdd}
VLOW  lo_s 0 0

XBPD  hi_s 0 0 vdda vdda pd_n sky130_fd_sc_hd__buf_2
XBG1  lo_s 0 0 vdda vdda g1   sky130_fd_sc_hd__buf_2
XBG1D hi_s 0 0 vdda vdda g1d  sky130_fd_sc_hd__buf_2
XBG1H hi_s 0 0 vdda vdda g1h  sky130_fd_sc_hd__buf_2
XBG2  lo_s 0 0 vdda vdda g2   sky130_fd_sc_hd__buf_2
XBG2D hi_s 0 0 vdda vdda g2d  sky130_fd_sc_hd__buf_2
XBG2H hi_s 0 0 vdda vdda g2h  sky130_fd_sc_hd__buf_2
XBG3  hi_s 0 0 vdda vdda g3   sky130_fd_sc_hd__buf_2
XBG3D lo_s 0 0 vdda vdda g3d  sky130_fd_sc_hd__buf_2
XBG4  lo_s 0 0 vdda vdda g4   sky130_fd_sc_hd__buf_2
XBG4D hi_s 0 0 vdda vdda g4d  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------
* Bias sink and taps
* ----------------------------------------------------------------------

* reference, about 10 uA into a diode of the bias's 2/2 units
XRREF vdda nref 0 sky130_fd_pr__res_high_po w=0.69 l=120
XMREF nref nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMREFB nref nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSNK1 iota nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSNK2 iota nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* taps at 7/18, 6/18 and 5/18 of VDD
XRT1  vdda t1  0 sky130_fd_pr__res_high_po w=0.69 l=33
XRT2  t1   vhi 0 sky130_fd_pr__res_high_po w=0.69 l=33
XRT3  vhi  vcm 0 sky130_fd_pr__res_high_po w=0.69 l=6
XRT4  vcm  vlo 0 sky130_fd_pr__res_high_po w=0.69 l=6
XRT5  vlo  0   0 sky130_fd_pr__res_high_po w=0.69 l=30
XCCM  vcm  0   sky130_fd_pr__cap_mim_m3_1 w=18.56 l=18.56

* ----------------------------------------------------------------------
* Core and its loads
* ----------------------------------------------------------------------
* VL floats in reset; a 200 fF MIM stands for the comparator's input.

XCORE vdda 0 pd_n iota vcm vhi vlo g1 g1d g1h g2 g2d g2h g3 g3d g4 g4d xdrv nf
+     out outs vl odrv dac_core
XCVL  vl 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

VINJ  out outs DC 0 AC 1
CX    xdrv nf 20f
CPAR  nf   0  1p

* ----------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------

.control
op
let vout_dc = v(out)
let vcm_dc  = v(vcm)
echo "vout_dc = $&vout_dc"
echo "vcm_dc = $&vcm_dc"

ac lin 1 1 1
let gain    = mag(v(out)/(v(vcm) - v(nf)))
let gain_db = db(gain)
echo "gain_db = $&gain_db"
.endc

.end
