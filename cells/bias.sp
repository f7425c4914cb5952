* ----------------------------------------------------------------------
* bias.sp   constant-gm bias with start-up
* ----------------------------------------------------------------------

.subckt dac_bias VDD VSS PD_N IOTA ICMP IXB

* ----------------------------------------------------------------------
* Beta multiplier
* ----------------------------------------------------------------------
* The reference branch carries about 5 uA at tt. The node name NS is
* probed by the wake bench.

* PMOS mirror, long for matching
XMP1  VPG  VPG  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2  VNG  VPG  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58

* NMOS pair, 1:4
XMN1  VNG  VNG  VSS VSS sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2A VPG  VNG  NS  VSS sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2B VPG  VNG  NS  VSS sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2C VPG  VNG  NS  VSS sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2D VPG  VNG  NS  VSS sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58

* degeneration, about 18 kohm
XR1   NS   VSS  VSS sky130_fd_pr__res_high_po w=0.35 l=17

* ----------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------

* 10 uA sinks, 2 fingers each
XMO1A IOTA VNG  VSS VSS sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO1B IOTA VNG  VSS VSS sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO2A ICMP VNG  VSS VSS sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO2B ICMP VNG  VSS VSS sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58

* 10 uA sink of the picofarad buffer, which cuts its own side off when idle
XMO3A IXB  VNG  VSS VSS sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO3B IXB  VNG  VSS VSS sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------
* While VNG is low the weak pull-up XMS3 holds KICK high, and XMS1 draws
* current from VPG into VNG. Once the loop conducts XMS2 pulls KICK to VSS,
* which leaves only the sub-microamp current of XMS3.

XMS1  VPG  KICK VNG VSS sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS2  KICK VNG  VSS VSS sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3  KICK VNG  SE  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=20   ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS4  SE   PDB  VDD VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42

* ----------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------
* PD_N low holds VPG at VDD and VNG and KICK at VSS, the zero-current
* state. PMOS that must stay off at ff_hot use l=0.25 to limit leakage.

XMI1  PDB  PD_N VDD VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMI2  PDB  PD_N VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD1  VPG  PD_N VDD VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD2  VNG  PDB  VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD3  KICK PDB  VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends dac_bias
