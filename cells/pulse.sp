* ----------------------------------------------------------------------
* pulse.sp   pulse driver and reference divider
* ----------------------------------------------------------------------

.subckt dac_pulse VDD VSS PD_N STEP VP VLO VCM VTF VTR

* ----------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------
* Each string has its own series PMOS at the top. With PD_N low every
* string discharges to VSS through its own resistors, so every tap rests
* at VSS. PMOS lengths are 0.2 um or more because pfet_01v8 at l=0.15
* leaks about 0.2 uA per um at ff and 125 C.

* inverter, minimum size
XMPDN  PDB  PD_N VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPDP  PDB  PD_N VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.2  ad=0.24 as=0.24 pd=2.26 ps=2.26

* V_CM top switch, 16 x 2 um for a 5 mV drop at 30 uA
XMCT1  CTOP PDB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCT2  CTOP PDB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCT3  CTOP PDB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCT4  CTOP PDB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCT5  CTOP PDB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCT6  CTOP PDB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCT7  CTOP PDB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCT8  CTOP PDB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCT9  CTOP PDB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCT10 CTOP PDB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCT11 CTOP PDB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCT12 CTOP PDB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCT13 CTOP PDB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCT14 CTOP PDB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCT15 CTOP PDB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCT16 CTOP PDB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* threshold top switch, 16 x 2 um for a 5 mV drop at 27 uA
XMRT1  RTOP PDB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRT2  RTOP PDB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRT3  RTOP PDB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRT4  RTOP PDB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRT5  RTOP PDB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRT6  RTOP PDB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRT7  RTOP PDB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRT8  RTOP PDB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRT9  RTOP PDB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRT10 RTOP PDB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRT11 RTOP PDB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRT12 RTOP PDB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRT13 RTOP PDB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRT14 RTOP PDB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRT15 RTOP PDB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRT16 RTOP PDB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pulse top switch, 10 x 2 um for a 14 mV drop
XMPT1  PTOP PDB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPT2  PTOP PDB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPT3  PTOP PDB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPT4  PTOP PDB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPT5  PTOP PDB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPT6  PTOP PDB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPT7  PTOP PDB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPT8  PTOP PDB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPT9  PTOP PDB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPT10 PTOP PDB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------
* V_CM string
* ----------------------------------------------------------------------
* Three equal units put V_CM at one third of VDD, less a third of the
* switch drop, which matches the threshold string's own. V_CM feeds only
* the OTA's input gate. Each integrated edge kicks it through the input
* pair, and the string must return it within a few microvolts before the
* next window opens: 30 uA give 13 kohm at the tap, and with 1 pF of
* filter and the pair's gate the kick decays with about 25 ns.

XRC1   CTOP RC1  VSS  sky130_fd_pr__res_high_po w=0.69 l=41
XRC2   RC1  VCM  VSS  sky130_fd_pr__res_high_po w=0.69 l=41
XRC3   VCM  VSS  VSS  sky130_fd_pr__res_high_po w=0.69 l=41

* filter, 2 x 500 fF
XCCM1  VCM  VSS  sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCCM2  VCM  VSS  sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* ----------------------------------------------------------------------
* Threshold string
* ----------------------------------------------------------------------
* V_TF and V_TR come from this string alone, so the comparator never
* loads V_CM. The taps are 59/180 and 61/180 of VDD. The long units B
* only need to match each other, and the short units r set the spacing of
* VDD/180 each, which needs B near 29.5 r (l=94.8 against l=2 at the same
* width). The taps carry no filter: the preamp's REF gate sits on the
* selected tap, and each VL step kicks it through the input pair. At
* 15 kohm and about 0.8 pF the kick decays with 12 ns, well inside the
* window, so REF is still when VL floats. The string draws about 26 uA.

XRB1   RTOP RB1  VSS  sky130_fd_pr__res_high_po w=2.76 l=94.8
XRB2   RB1  RB2  VSS  sky130_fd_pr__res_high_po w=2.76 l=94.8
XRB3   RB2  RB3  VSS  sky130_fd_pr__res_high_po w=2.76 l=94.8
XRB4   RB3  RB4  VSS  sky130_fd_pr__res_high_po w=2.76 l=94.8
XRR1   RB4  VTR  VSS  sky130_fd_pr__res_high_po w=2.76 l=2
XRR2   VTR  RMID VSS  sky130_fd_pr__res_high_po w=2.76 l=2
XRR3   RMID VTF  VSS  sky130_fd_pr__res_high_po w=2.76 l=2
XRB5   VTF  RB5  VSS  sky130_fd_pr__res_high_po w=2.76 l=94.8
XRB6   RB5  VSS  VSS  sky130_fd_pr__res_high_po w=2.76 l=94.8


* ----------------------------------------------------------------------
* Pulse string
* ----------------------------------------------------------------------
* Eighteen equal units (w=0.69 l=3): 11 above VHI, 2 between VHI and VLO,
* 5 below VLO. No decoupling is added, so a tap recovers in nanoseconds.

XRP1   PTOP RP1  VSS  sky130_fd_pr__res_high_po w=0.69 l=3
XRP2   RP1  RP2  VSS  sky130_fd_pr__res_high_po w=0.69 l=3
XRP3   RP2  RP3  VSS  sky130_fd_pr__res_high_po w=0.69 l=3
XRP4   RP3  RP4  VSS  sky130_fd_pr__res_high_po w=0.69 l=3
XRP5   RP4  RP5  VSS  sky130_fd_pr__res_high_po w=0.69 l=3
XRP6   RP5  RP6  VSS  sky130_fd_pr__res_high_po w=0.69 l=3
XRP7   RP6  RP7  VSS  sky130_fd_pr__res_high_po w=0.69 l=3
XRP8   RP7  RP8  VSS  sky130_fd_pr__res_high_po w=0.69 l=3
XRP9   RP8  RP9  VSS  sky130_fd_pr__res_high_po w=0.69 l=3
XRP10  RP9  RP10 VSS  sky130_fd_pr__res_high_po w=0.69 l=3
XRP11  RP10 VHI  VSS  sky130_fd_pr__res_high_po w=0.69 l=3
XRP12  VHI  RP12 VSS  sky130_fd_pr__res_high_po w=0.69 l=3
XRP13  RP12 VLO  VSS  sky130_fd_pr__res_high_po w=0.69 l=3
XRP14  VLO  RP14 VSS  sky130_fd_pr__res_high_po w=0.69 l=3
XRP15  RP14 RP15 VSS  sky130_fd_pr__res_high_po w=0.69 l=3
XRP16  RP15 RP16 VSS  sky130_fd_pr__res_high_po w=0.69 l=3
XRP17  RP16 RP17 VSS  sky130_fd_pr__res_high_po w=0.69 l=3
XRP18  RP17 VSS  VSS  sky130_fd_pr__res_high_po w=0.69 l=3

* ----------------------------------------------------------------------
* Step drivers
* ----------------------------------------------------------------------
* Each gate rises only after its input has stayed high through a two-stage
* long-channel delay, and falls at once, so the high and low switches are
* never on together.

* step inverter, minimum size
XMSTN  STEPB STEP VSS VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSTP  STEPB STEP VDD VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.2  ad=0.24 as=0.24 pd=2.26 ps=2.26

* high gate delay, long channel for about 2 ns
XMHD1N HD1  STEP VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.12 as=0.12 pd=1.42 ps=1.42
XMHD1P HD1  STEP VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.12 as=0.12 pd=1.42 ps=1.42
XMHD2N HD2  HD1  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.12 as=0.12 pd=1.42 ps=1.42
XMHD2P HD2  HD1  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.12 as=0.12 pd=1.42 ps=1.42

* high gate nand and driver, fast edges
XMHNA  HN   STEP HNM  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMHNB  HNM  HD2  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMHPA  HN   STEP VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.2  ad=0.24 as=0.24 pd=2.26 ps=2.26
XMHPB  HN   HD2  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.2  ad=0.24 as=0.24 pd=2.26 ps=2.26
XMHGN  GHI  HN   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMHGP  GHI  HN   VDD  VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.2  ad=0.49 as=0.49 pd=3.94 ps=3.94

* low gate delay, as high
XMLD1N LD1  STEPB VSS VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLD1P LD1  STEPB VDD VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLD2N LD2  LD1  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLD2P LD2  LD1  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.12 as=0.12 pd=1.42 ps=1.42

* low gate nand and driver, as high
XMLNA  LN   STEPB LNM VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMLNB  LNM  LD2  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMLPA  LN   STEPB VDD VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.2  ad=0.24 as=0.24 pd=2.26 ps=2.26
XMLPB  LN   LD2  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.2  ad=0.24 as=0.24 pd=2.26 ps=2.26
XMLGN  GLO  LN   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMLGP  GLO  LN   VDD  VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.2  ad=0.49 as=0.49 pd=3.94 ps=3.94

* ----------------------------------------------------------------------
* Step switches
* ----------------------------------------------------------------------
* Low-threshold devices because a standard nfet_01v8 passing VHI keeps
* only about 40 mV of overdrive at ss, 1.62 V and -40 C. Two 1 um fingers
* each give about 1.4 kohm at ss_cold, small beside the tap's 9 kohm.

XMSH1  VP   GHI  VHI  VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSH2  VP   GHI  VHI  VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSL1  VP   GLO  VLO  VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSL2  VP   GLO  VLO  VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends dac_pulse
