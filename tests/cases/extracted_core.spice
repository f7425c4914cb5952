* extracted netlist of a made-up core, with capacitances that give known couplings
.subckt dac_core VDD VSS PD_N IBOTA VCM VP VLO G1 G1D G1H G2 G2D G2H G3 G3D
+ G4 G4D XDRV NF OUT OUTS VL ODRV
X0 NF VL sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
X1 NF ODRV sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
X2 XDRV G1 VP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
C0 NF VSS 12.5f
C1 XDRV NF 0.6a
C2 NF XDRV 0.4a
C3 VL XDRV 2e-18
C4 ODRV NF 0.25a
C5 VL ODRV 0.08f
C6 VP NF 0.001f
C7 VL VP 3a
C8 G3 NF 0.09a
C9 NF G1 0.02a
C10 VL G1 0.3a
C11 G4 VL 0.05a
.ends
* another cell with the same port names, which must not be counted
.subckt dac_other NF XDRV
C0 NF XDRV 1f
.ends
