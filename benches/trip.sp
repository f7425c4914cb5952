trip: comparator trip points of both modes for the model
* ----------------------------------------------------------------------
* trip.sp   comparator trip points against V_CM, REV low and high
* ----------------------------------------------------------------------
* Bias, strings and comparator under a slow ramp on VL, strobed at
* 8 MHz as in a conversion. The ramp rises 4 mV a microsecond through
* 10 kohm from 8 mV below V_TF to 8 mV above V_TR, first with REV low and
* then with REV high, so that a reference which does not move with REV
* is still measured. The trip point is taken half a strobe's ramp below the input at
* CMP's rise, between the last low and the first high decision.

.include $ROOT/cells/dacite.sp

.param rate = 4e3
.param half_step = {rate*125n/2}

* ----------------------------------------------------------------------
* Supply and logic inputs
* ----------------------------------------------------------------------

VDDA  vdda   0 {vdd}
VPDS  pd_s   0 {vdd}
VSTEP step_s 0 0
VSTRB strb_s 0 PULSE(0 {vdd} 0.25u 0.3n 0.3n 62.2n 125n)
VREV  rev_s  0 PWL(0 0 10.1u 0 10.1003u {vdd})

XBPD  pd_s   0 0 vdda vdda pd_n sky130_fd_sc_hd__buf_2
XBST  step_s 0 0 vdda vdda step sky130_fd_sc_hd__buf_2
XBSB  strb_s 0 0 vdda vdda strb sky130_fd_sc_hd__buf_2
XBRV  rev_s  0 0 vdda vdda rev  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------
* Bias, strings and comparator
* ----------------------------------------------------------------------

XBIAS  vdda 0 pd_n iota icmp dac_bias
XPULSE vdda 0 pd_n step vp vlo vcm vtf vtr dac_pulse
XCMP   vdda 0 pd_n icmp inp vtf vtr rev strb cmp dac_cmp
XLOAD  cmp 0 0 vdda vdda cmp_buf sky130_fd_sc_hd__buf_2

* OTA bias input, 4 fingers as in the OTA
XOD1  iota iota vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOD2  iota iota vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOD3  iota iota vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOD4  iota iota vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ramps from 8 mV below the nominal V_TF to 8 mV above the nominal V_TR,
* at most 9.5 us long at 1.98 V, so the second starts at a fixed time
.param low  = {vdd*59/180 - 0.008}
.param high = {vdd*61/180 + 0.008}
.param span = {(high - low)/rate}
VRAMP ramp 0 PWL(0 {low} 0.5u {low} {0.5u + span} {high} 10.1u {high}
+                10.1003u {low} 10.6u {low} {10.6u + span} {high})
RSRC  ramp inp 10k
CINP  inp  0  5f

* ----------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------

.save v(inp) v(vcm) v(vtf) v(vtr) v(cmp) v(rev)
.tran 2n {10.6u + span} 0 10n

.measure tran inp_fwd find v(inp) when v(cmp)='vdd/2' rise=1 td=0.5u
.measure tran vcm_fwd find v(vcm) when v(cmp)='vdd/2' rise=1 td=0.5u
.measure tran inp_rev find v(inp) when v(cmp)='vdd/2' rise=1 td=10.6u
.measure tran vcm_rev find v(vcm) when v(cmp)='vdd/2' rise=1 td=10.6u
.measure tran trip_fwd_mv param='(inp_fwd - half_step - vcm_fwd)*1e3'
.measure tran trip_rev_mv param='(inp_rev - half_step - vcm_rev)*1e3'

.end
