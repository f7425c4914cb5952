* ----------------------------------------------------------------------
* core.sp   integrator core: OTA, switches and capacitors
* ----------------------------------------------------------------------
* layout/core.py draws this cell, and the macro's benches simulate its
* extraction. OUT and OUTS stay apart here so that the loop can be broken
* between them. The switch gates are driven from dac_swdrv beside the core.

.subckt dac_core VDD VSS PD_N IBOTA VCM VP VLO G1 G1D G1H G2 G2D G2H G3 G3D
+ G4 G4D XDRV NF OUT OUTS VL ODRV

XOTA  VDD VSS PD_N IBOTA VCM NF OUT dac_ota
XSW   VSS G1 G1D G1H G2 G2D G2H G3 G3D G4 G4D VP VLO XDRV ODRV NF OUTS VL
+ dac_sw
XCAPS NF VL ODRV VSS dac_caps

.ends dac_core
