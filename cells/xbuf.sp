* ----------------------------------------------------------------------
* xbuf.sp   picofarad-mode buffer from the selected tap to VP
* ----------------------------------------------------------------------

.subckt dac_xbuf VDD VSS PD_N PF IBIAS IN OUT

* ----------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------
* The buffer runs only with PF and PD_N both high. Off, it draws nothing:
* its bias side is cut from the sink in dac_bias, every gate is parked,
* and the output switch is open, so VP sees only the switch's junctions.

* nand of PF and PD_N, then inverter, minimum size
XMENA   ENB   PF    ENM   VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMENB   ENM   PD_N  VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMENC   ENB   PF    VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.25  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMEND   ENB   PD_N  VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.25  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMENN   EN    ENB   VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMENP   EN    ENB   VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.25  ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* sink cut-off, 10 uA at a drop of tens of millivolts
XMCUT   IB    EN    IBIAS VSS  sky130_fd_pr__nfet_01v8     w=2     l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------
* As in dac_ota: every PMOS source copies one 2.5 uA input-diode finger and
* every NMOS sink copies the 5 uA unit in XMBN2.

* input diode, 4 fingers (10 uA)
XMDA    IB    IB    VDD   VDD  sky130_fd_pr__pfet_01v8     w=2     l=1     ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDB    IB    IB    VDD   VDD  sky130_fd_pr__pfet_01v8     w=2     l=1     ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDC    IB    IB    VDD   VDD  sky130_fd_pr__pfet_01v8     w=2     l=1     ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDD    IB    IB    VDD   VDD  sky130_fd_pr__pfet_01v8     w=2     l=1     ad=0.58 as=0.58 pd=4.58 ps=4.58

* sink unit, 2 fingers
XMBN1A  VBN   IB    VDD   VDD  sky130_fd_pr__pfet_01v8     w=2     l=1     ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN1B  VBN   IB    VDD   VDD  sky130_fd_pr__pfet_01v8     w=2     l=1     ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN2   VBN   VBN   VSS   VSS  sky130_fd_pr__nfet_01v8     w=16    l=6     ad=4.64 as=4.64 pd=32.58 ps=32.58

* NMOS cascode gate, 2 fingers into a diode
* Wider than the integrator's: the output must stay linear down to VLO at
* ss_cold (0.45 V), which needs more room under the cascode.
XMBC1A  VCN   IB    VDD   VDD  sky130_fd_pr__pfet_01v8     w=2     l=1     ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBC1B  VCN   IB    VDD   VDD  sky130_fd_pr__pfet_01v8     w=2     l=1     ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBC2   VCN   VCN   VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.84  l=1.2   ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* PMOS cascode gate, as in dac_ota
XMBP1   VCP   VBN   VSS   VSS  sky130_fd_pr__nfet_01v8     w=16    l=6     ad=4.64 as=4.64 pd=32.58 ps=32.58
XMBP2   VCP   VCP   SCP   VDD  sky130_fd_pr__pfet_01v8_lvt w=8     l=2     ad=2.32 as=2.32 pd=16.58 ps=16.58
XRCP    VDD   SCP   VSS   sky130_fd_pr__res_high_po  w=0.35 l=64

* ----------------------------------------------------------------------
* Input pair and tail
* ----------------------------------------------------------------------
* Two stages with Miller compensation. The integrator draws its charge
* through C_X for as long as it settles, and a single stage, whose output
* resistance as a follower is near 1/gm, would let VP sag with that
* current. The second stage divides the output resistance by its gain. IN
* drives the side of the output branch, which makes the first stage
* inverting, and the second stage restores the sign.

* tail, 8 fingers (20 uA)
XMT1    TAIL  IB    VDD   VDD  sky130_fd_pr__pfet_01v8     w=2     l=1     ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2    TAIL  IB    VDD   VDD  sky130_fd_pr__pfet_01v8     w=2     l=1     ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT3    TAIL  IB    VDD   VDD  sky130_fd_pr__pfet_01v8     w=2     l=1     ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT4    TAIL  IB    VDD   VDD  sky130_fd_pr__pfet_01v8     w=2     l=1     ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT5    TAIL  IB    VDD   VDD  sky130_fd_pr__pfet_01v8     w=2     l=1     ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT6    TAIL  IB    VDD   VDD  sky130_fd_pr__pfet_01v8     w=2     l=1     ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT7    TAIL  IB    VDD   VDD  sky130_fd_pr__pfet_01v8     w=2     l=1     ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT8    TAIL  IB    VDD   VDD  sky130_fd_pr__pfet_01v8     w=2     l=1     ad=0.58 as=0.58 pd=4.58 ps=4.58

* low-threshold pair, 2 narrow fingers a side for a low gm and so a small
* Miller capacitor; headroom up to VHI at ss_cold
XMIP1   FL    OUTB  TAIL  VDD  sky130_fd_pr__pfet_01v8_lvt w=4     l=1.5   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIP2   FL    OUTB  TAIL  VDD  sky130_fd_pr__pfet_01v8_lvt w=4     l=1.5   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIN1   FR    IN    TAIL  VDD  sky130_fd_pr__pfet_01v8_lvt w=4     l=1.5   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIN2   FR    IN    TAIL  VDD  sky130_fd_pr__pfet_01v8_lvt w=4     l=1.5   ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------
* Folded cascode
* ----------------------------------------------------------------------

* sinks, 4 units a side (20 uA), long for output resistance
XMSL1   FL    VBN   VSS   VSS  sky130_fd_pr__nfet_01v8     w=16    l=6     ad=4.64 as=4.64 pd=32.58 ps=32.58
XMSL2   FL    VBN   VSS   VSS  sky130_fd_pr__nfet_01v8     w=16    l=6     ad=4.64 as=4.64 pd=32.58 ps=32.58
XMSL3   FL    VBN   VSS   VSS  sky130_fd_pr__nfet_01v8     w=16    l=6     ad=4.64 as=4.64 pd=32.58 ps=32.58
XMSL4   FL    VBN   VSS   VSS  sky130_fd_pr__nfet_01v8     w=16    l=6     ad=4.64 as=4.64 pd=32.58 ps=32.58
XMSR1   FR    VBN   VSS   VSS  sky130_fd_pr__nfet_01v8     w=16    l=6     ad=4.64 as=4.64 pd=32.58 ps=32.58
XMSR2   FR    VBN   VSS   VSS  sky130_fd_pr__nfet_01v8     w=16    l=6     ad=4.64 as=4.64 pd=32.58 ps=32.58
XMSR3   FR    VBN   VSS   VSS  sky130_fd_pr__nfet_01v8     w=16    l=6     ad=4.64 as=4.64 pd=32.58 ps=32.58
XMSR4   FR    VBN   VSS   VSS  sky130_fd_pr__nfet_01v8     w=16    l=6     ad=4.64 as=4.64 pd=32.58 ps=32.58

* NMOS cascodes
XMCNL   MIR   VCN   FL    VSS  sky130_fd_pr__nfet_01v8     w=24    l=1     ad=6.96 as=6.96 pd=48.58 ps=48.58
XMCNR   GO    VCN   FR    VSS  sky130_fd_pr__nfet_01v8     w=24    l=1     ad=6.96 as=6.96 pd=48.58 ps=48.58

* PMOS cascodes, long for gain at ff_hot
XMCPL   MIR   VCP   PL    VDD  sky130_fd_pr__pfet_01v8_lvt w=16    l=2     ad=4.64 as=4.64 pd=32.58 ps=32.58
XMCPR   GO    VCP   PR    VDD  sky130_fd_pr__pfet_01v8_lvt w=16    l=2     ad=4.64 as=4.64 pd=32.58 ps=32.58

* output mirror, 4 short fingers a side, as in dac_ota
XMML1   PL    MIR   VDD   VDD  sky130_fd_pr__pfet_01v8     w=2     l=0.5   ad=0.58 as=0.58 pd=4.58 ps=4.58
XMML2   PL    MIR   VDD   VDD  sky130_fd_pr__pfet_01v8     w=2     l=0.5   ad=0.58 as=0.58 pd=4.58 ps=4.58
XMML3   PL    MIR   VDD   VDD  sky130_fd_pr__pfet_01v8     w=2     l=0.5   ad=0.58 as=0.58 pd=4.58 ps=4.58
XMML4   PL    MIR   VDD   VDD  sky130_fd_pr__pfet_01v8     w=2     l=0.5   ad=0.58 as=0.58 pd=4.58 ps=4.58
XMMR1   PR    MIR   VDD   VDD  sky130_fd_pr__pfet_01v8     w=2     l=0.5   ad=0.58 as=0.58 pd=4.58 ps=4.58
XMMR2   PR    MIR   VDD   VDD  sky130_fd_pr__pfet_01v8     w=2     l=0.5   ad=0.58 as=0.58 pd=4.58 ps=4.58
XMMR3   PR    MIR   VDD   VDD  sky130_fd_pr__pfet_01v8     w=2     l=0.5   ad=0.58 as=0.58 pd=4.58 ps=4.58
XMMR4   PR    MIR   VDD   VDD  sky130_fd_pr__pfet_01v8     w=2     l=0.5   ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------
* Feedback is taken before the output switch, so the switch adds no gate
* load to VP while the buffer is off. The switch carries no DC current
* and only adds its resistance to that of S1 in front of the sensor.

* source, 7 fingers of 10 uA (70 uA), which keeps the buffer within
* 200 uA at ff_hot
XMOP1   OUTB  IB    VDD   VDD  sky130_fd_pr__pfet_01v8     w=8     l=1     ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOP2   OUTB  IB    VDD   VDD  sky130_fd_pr__pfet_01v8     w=8     l=1     ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOP3   OUTB  IB    VDD   VDD  sky130_fd_pr__pfet_01v8     w=8     l=1     ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOP4   OUTB  IB    VDD   VDD  sky130_fd_pr__pfet_01v8     w=8     l=1     ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOP5   OUTB  IB    VDD   VDD  sky130_fd_pr__pfet_01v8     w=8     l=1     ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOP6   OUTB  IB    VDD   VDD  sky130_fd_pr__pfet_01v8     w=8     l=1     ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOP7   OUTB  IB    VDD   VDD  sky130_fd_pr__pfet_01v8     w=8     l=1     ad=2.32 as=2.32 pd=16.58 ps=16.58

* common-source stage, 4 wide fingers for about 1.5 mS
XMON1   OUTB  GO    VSS   VSS  sky130_fd_pr__nfet_01v8     w=10    l=0.5   ad=2.9 as=2.9 pd=20.58 ps=20.58
XMON2   OUTB  GO    VSS   VSS  sky130_fd_pr__nfet_01v8     w=10    l=0.5   ad=2.9 as=2.9 pd=20.58 ps=20.58
XMON3   OUTB  GO    VSS   VSS  sky130_fd_pr__nfet_01v8     w=10    l=0.5   ad=2.9 as=2.9 pd=20.58 ps=20.58
XMON4   OUTB  GO    VSS   VSS  sky130_fd_pr__nfet_01v8     w=10    l=0.5   ad=2.9 as=2.9 pd=20.58 ps=20.58

* Miller capacitor, 8 x 500 fF, and its zero resistor
* near 1/gm of the output stage
XCC1    GZ    OUTB  sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCC2    GZ    OUTB  sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCC3    GZ    OUTB  sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCC4    GZ    OUTB  sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCC5    GZ    OUTB  sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCC6    GZ    OUTB  sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCC7    GZ    OUTB  sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCC8    GZ    OUTB  sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XRZ     GO    GZ    VSS   sky130_fd_pr__res_high_po  w=0.69 l=1.1

* output switch, standard threshold for low leakage into VP at ff_hot,
* 4 x 1 um for under 1 kohm at ss_cold
XMSW1   OUT   EN    OUTB  VSS  sky130_fd_pr__nfet_01v8     w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSW2   OUT   EN    OUTB  VSS  sky130_fd_pr__nfet_01v8     w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSW3   OUT   EN    OUTB  VSS  sky130_fd_pr__nfet_01v8     w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSW4   OUT   EN    OUTB  VSS  sky130_fd_pr__nfet_01v8     w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------
* PMOS gates go to VDD and NMOS gates to VSS, and OUTB is pulled low.

XMPU1   IB    EN    VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.25  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPU2   VCP   EN    VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.25  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPU3   MIR   EN    VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.25  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPD1   VBN   ENB   VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPD2   VCN   ENB   VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPD3   OUTB  ENB   VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPD4   GO    ENB   VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends dac_xbuf
