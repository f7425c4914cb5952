offset: OTA and comparator input offsets for the mismatch study
* ----------------------------------------------------------------------
* offset.sp   OTA and comparator offsets against the trip-search range
* ----------------------------------------------------------------------
* Run with mismatch samples by `make mismatch`; no row reads it. The
* macro sits in its integrator reset, where NF follows V_CM through the
* OTA, so v(nf) - v(vcm) is the OTA's offset. A second bias, string and
* comparator see a slow ramp on the comparator's input, strobed every
* 125 ns, and the first strobe that calls VL high gives the comparator's
* trip point against V_TF to 0.25 mV. The reset level then lies
* reset_to_trip_fwd_mv above the forward trip point and
* reset_to_trip_rev_mv below the reverse one; the controller test covers
* 4 mV and 25 mV either side.

.include $ROOT/cells/dacite.sp

* ----------------------------------------------------------------------
* Supply and logic inputs
* ----------------------------------------------------------------------

VDDA  vdda 0 {vdd}
VHI   hi_s 0 {vdd}
VLOW  lo_s 0 0
VSTS  strb_s 0 PULSE(0 {vdd} 1u 100p 100p 62.4n 125n)

XBPD  hi_s   0 0 vdda vdda pd_n sky130_fd_sc_hd__buf_2
XBS1  lo_s   0 0 vdda vdda s1   sky130_fd_sc_hd__buf_2
XBS2  lo_s   0 0 vdda vdda s2   sky130_fd_sc_hd__buf_2
XBS3  hi_s   0 0 vdda vdda s3   sky130_fd_sc_hd__buf_2
XBS4  lo_s   0 0 vdda vdda s4   sky130_fd_sc_hd__buf_2
XBST  lo_s   0 0 vdda vdda step sky130_fd_sc_hd__buf_2
XBSB  strb_s 0 0 vdda vdda strb sky130_fd_sc_hd__buf_2
XBRV  lo_s   0 0 vdda vdda rev  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------
* Macro in reset, and its sensor
* ----------------------------------------------------------------------

X1    vdda 0 pd_n s1 s2 s3 s4 step lo_s rev 0 0 cmp xdrv nf out out dacite
XLOAD cmp 0 0 vdda vdda cmp_buf sky130_fd_sc_hd__buf_2
CX    xdrv nf 10f
CPAR  nf   0  1p

* ----------------------------------------------------------------------
* Comparator under a ramp
* ----------------------------------------------------------------------
* The ramp starts 20 mV below the nominal V_TF tap and rises 2 mV a
* microsecond, through 10 kohm as a driven VL would.

XB2   vdda 0 pd_n iota2 icmp2 ixb2 dac_bias
XP2   vdda 0 pd_n 0 step 0 vp2 vlo2 vcm2 vtf2 vtr2 vsel2 dac_pulse
XC2   vdda 0 pd_n icmp2 inp2 vtf2 vtr2 rev strb cmp2 dac_cmp
XL2   cmp2 0 0 vdda vdda cmp2_buf sky130_fd_sc_hd__buf_2
VRAMP ramp 0 PWL(0 {vdd*59/180 - 0.02} 1u {vdd*59/180 - 0.02} 21u {vdd*59/180 + 0.02})
RSRC  ramp inp2 10k

* OTA bias input copy for the second bias, 4 fingers
XOD1  iota2 iota2 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOD2  iota2 iota2 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOD3  iota2 iota2 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOD4  iota2 iota2 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------

.save v(nf) v(x1.vcm) v(inp2) v(vtf2) v(vtr2) v(vcm2) v(cmp2)
.tran 5n 21u 0 20n

.measure tran ota_nf    find v(nf)     at=0.9u
.measure tran ota_vcm   find v(x1.vcm) at=0.9u
.measure tran trip_in   find v(inp2) when v(cmp2)='vdd/2' rise=1 td=1.1u
.measure tran trip_tf   find v(vtf2) when v(cmp2)='vdd/2' rise=1 td=1.1u
.measure tran trip_cm   find v(vcm2) when v(cmp2)='vdd/2' rise=1 td=1.1u
.measure tran ota_offset_mv        param='(ota_nf - ota_vcm)*1e3'
.measure tran cmp_offset_mv        param='(trip_in - trip_tf)*1e3'
.measure tran spacing_mv           param='(trip_cm - trip_tf)*1e3'
.measure tran reset_to_trip_fwd_mv param='spacing_mv + ota_offset_mv - cmp_offset_mv'
.measure tran reset_to_trip_rev_mv param='spacing_mv - ota_offset_mv + cmp_offset_mv'

.end
