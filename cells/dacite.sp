* ----------------------------------------------------------------------
* dacite.sp   dacite-ratio analog macro
* ----------------------------------------------------------------------

.subckt dacite VDD VSS PD_N S1 S2 S3 S4 STEP STRB REV PF AMP CMP XDRV NF OUT
+ OUTS

XBIAS  VDD VSS PD_N IOTA ICMP IXB dac_bias
XPULSE VDD VSS PD_N PF STEP AMP VP VLO VCM VTF VTR VSEL dac_pulse
XSWDRV VDD VSS S1 S2 S3 S4 G1 G1D G1H G2 G2D G2H G3 G3D G4 G4D dac_swdrv
XCORE  VDD VSS PD_N IOTA VCM VP VLO G1 G1D G1H G2 G2D G2H G3 G3D G4 G4D XDRV
+ NF OUT OUTS VL ODRV dac_core
XCMP   VDD VSS PD_N ICMP VL VTF VTR REV STRB CMP dac_cmp
XBUF   VDD VSS PD_N PF IXB VSEL VP dac_xbuf

* ----------------------------------------------------------------------
* Wiring
* ----------------------------------------------------------------------
* Estimated wire capacitance to ground between the blocks.

CWVP   VP   VSS 15f
CWVL   VL   VSS 5f

* buffer input and bias lines, about 30 um each
CWVSEL VSEL VSS 5f
CWIXB  IXB  VSS 5f

* gate lines from the drivers to the core's edge, about 20 um each
CWG1   G1   VSS 3f
CWG1D  G1D  VSS 3f
CWG1H  G1H  VSS 3f
CWG2   G2   VSS 3f
CWG2D  G2D  VSS 3f
CWG2H  G2H  VSS 3f
CWG3   G3   VSS 3f
CWG3D  G3D  VSS 3f
CWG4   G4   VSS 3f
CWG4D  G4D  VSS 3f

.ends dacite
