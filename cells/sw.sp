* ----------------------------------------------------------------------
* sw.sp   integrator and drive switches with dummies
* ----------------------------------------------------------------------

.subckt dac_sw VSS G1 G1D G1H G2 G2D G2H G3 G3D G4 G4D VP VLO XDRV ODRV NF
+ OUTS VL

* ----------------------------------------------------------------------
* Switches
* ----------------------------------------------------------------------
* All low-threshold: S1 and S2 pass VHI, where a standard nfet_01v8 has
* about 40 mV of overdrive at ss, 1.62 V and -40 C. Each main switch is two
* equal fingers and its dummy is one more, with source and drain shorted on
* the side whose charge counts, so the dummy is exactly half the width.

* S1 and S1H, 2 x 1 um for about 1.4 kohm at ss_cold
XMS1A   XDRV  G1    VP    VSS sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS1B   XDRV  G1    VP    VSS sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS1D   XDRV  G1D   XDRV  VSS sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS1HA  XDRV  G1H   VLO   VSS sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS1HB  XDRV  G1H   VLO   VSS sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* S2 and S2H, as S1
XMS2A   ODRV  G2    VP    VSS sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2B   ODRV  G2    VP    VSS sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2D   ODRV  G2D   ODRV  VSS sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2HA  ODRV  G2H   VLO   VSS sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2HB  ODRV  G2H   VLO   VSS sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* S3, 2 x 0.42 um, near minimum for a small channel charge
XMS3A   NF    G3    OUTS  VSS sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS3B   NF    G3    OUTS  VSS sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS3D   NF    G3D   NF    VSS sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* S4, as S3
XMS4A   VL    G4    OUTS  VSS sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS4B   VL    G4    OUTS  VSS sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS4D   VL    G4D   VL    VSS sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends dac_sw
