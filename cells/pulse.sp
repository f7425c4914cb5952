* ----------------------------------------------------------------------
* pulse.sp   pulse driver and reference divider
* ----------------------------------------------------------------------

.subckt dac_pulse VDD VSS PD_N PF STEP AMP VP VLO VCM VTF VTR VSEL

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

* buffer enable, PF and PD_N both high; ENB low opens both step switches
XMENA  ENB  PF   ENM  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMENB  ENM  PD_N VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMENC  ENB  PF   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.2  ad=0.24 as=0.24 pd=2.26 ps=2.26
XMEND  ENB  PD_N VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.2  ad=0.24 as=0.24 pd=2.26 ps=2.26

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
* The string is counted in units of w=5.73 l=5.56 (388 ohm): 55 above VHI,
* the V_P span of 10 between VHI and VLO, and 25 below VLO, which puts VLO
* and VHI at 5/18 and 7/18 of the switched supply. Outside the span five
* units are drawn as one device of five times the length, and each span
* cell is one device of nine units' area. Fewer devices keep the settle
* deck's reltol 1e-7 run within its time; 341 unit devices made it run
* for over half an hour. Their end resistance puts a five-unit device
* below five units, so the span cell is 3 % shorter than 3 units' length,
* which keeps V_LO and V_P within 0.2 % of the all-unit string at every
* corner. The string draws about 51 uA at 1.8 V, and no tap is above
* 8.4 kohm. No decoupling is added, so a tap recovers in nanoseconds.
*
* The V_P span is built from 29 span cells (dac_pulse_unit), each with the
* value of one unit: 9 in series below VHI, one in parallel with 9 more in
* series (0.9 of a cell), and 10 in parallel from VHI2 to VLO (0.1 of a
* cell). VHI2 - VLO is therefore V_P/100 by count. The 29 cells are placed
* as one common-centroid array with dummies at both ends, and their area
* sets K's mismatch.

* above VHI, 55 units as 11 devices of five
XRH1    PTOP RH1  VSS  sky130_fd_pr__res_high_po w=5.73 l=27.8
XRH2    RH1  RH2  VSS  sky130_fd_pr__res_high_po w=5.73 l=27.8
XRH3    RH2  RH3  VSS  sky130_fd_pr__res_high_po w=5.73 l=27.8
XRH4    RH3  RH4  VSS  sky130_fd_pr__res_high_po w=5.73 l=27.8
XRH5    RH4  RH5  VSS  sky130_fd_pr__res_high_po w=5.73 l=27.8
XRH6    RH5  RH6  VSS  sky130_fd_pr__res_high_po w=5.73 l=27.8
XRH7    RH6  RH7  VSS  sky130_fd_pr__res_high_po w=5.73 l=27.8
XRH8    RH7  RH8  VSS  sky130_fd_pr__res_high_po w=5.73 l=27.8
XRH9    RH8  RH9  VSS  sky130_fd_pr__res_high_po w=5.73 l=27.8
XRH10   RH9  RH10 VSS  sky130_fd_pr__res_high_po w=5.73 l=27.8
XRH11   RH10 VHI  VSS  sky130_fd_pr__res_high_po w=5.73 l=27.8

* V_P span, 9 cells in series below VHI
XSA1    VHI  RS1  VSS  dac_pulse_unit
XSA2    RS1  RS2  VSS  dac_pulse_unit
XSA3    RS2  RS3  VSS  dac_pulse_unit
XSA4    RS3  RS4  VSS  dac_pulse_unit
XSA5    RS4  RS5  VSS  dac_pulse_unit
XSA6    RS5  RS6  VSS  dac_pulse_unit
XSA7    RS6  RS7  VSS  dac_pulse_unit
XSA8    RS7  RS8  VSS  dac_pulse_unit
XSA9    RS8  RS9  VSS  dac_pulse_unit

* 0.9 of a cell: one cell across 9 more in series
XSB     RS9  VHI2 VSS  dac_pulse_unit
XSC1    RS9  RT1  VSS  dac_pulse_unit
XSC2    RT1  RT2  VSS  dac_pulse_unit
XSC3    RT2  RT3  VSS  dac_pulse_unit
XSC4    RT3  RT4  VSS  dac_pulse_unit
XSC5    RT4  RT5  VSS  dac_pulse_unit
XSC6    RT5  RT6  VSS  dac_pulse_unit
XSC7    RT6  RT7  VSS  dac_pulse_unit
XSC8    RT7  RT8  VSS  dac_pulse_unit
XSC9    RT8  VHI2 VSS  dac_pulse_unit

* V_P2 span, 10 cells in parallel
XSD1    VHI2 VLO  VSS  dac_pulse_unit
XSD2    VHI2 VLO  VSS  dac_pulse_unit
XSD3    VHI2 VLO  VSS  dac_pulse_unit
XSD4    VHI2 VLO  VSS  dac_pulse_unit
XSD5    VHI2 VLO  VSS  dac_pulse_unit
XSD6    VHI2 VLO  VSS  dac_pulse_unit
XSD7    VHI2 VLO  VSS  dac_pulse_unit
XSD8    VHI2 VLO  VSS  dac_pulse_unit
XSD9    VHI2 VLO  VSS  dac_pulse_unit
XSD10   VHI2 VLO  VSS  dac_pulse_unit

* below VLO, 25 units as 5 devices of five
XRL1    VLO  RL1  VSS  sky130_fd_pr__res_high_po w=5.73 l=27.8
XRL2    RL1  RL2  VSS  sky130_fd_pr__res_high_po w=5.73 l=27.8
XRL3    RL2  RL3  VSS  sky130_fd_pr__res_high_po w=5.73 l=27.8
XRL4    RL3  RL4  VSS  sky130_fd_pr__res_high_po w=5.73 l=27.8
XRL5    RL4  VSS  VSS  sky130_fd_pr__res_high_po w=5.73 l=27.8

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
* The third input ENB holds the gate low while the buffer drives VP; its
* series device is wide so that the edge of the femtofarad mode keeps its
* timing.
XMHNA  HN   STEP HNM  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMHNB  HNM  HD2  HNE  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMHNC  HNE  ENB  VSS  VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHPA  HN   STEP VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.2  ad=0.24 as=0.24 pd=2.26 ps=2.26
XMHPB  HN   HD2  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.2  ad=0.24 as=0.24 pd=2.26 ps=2.26
XMHPC  HN   ENB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.2  ad=0.24 as=0.24 pd=2.26 ps=2.26
XMHGN  GHI  HN   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMHGP  GHI  HN   VDD  VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.2  ad=0.49 as=0.49 pd=3.94 ps=3.94

* low gate delay, as high
XMLD1N LD1  STEPB VSS VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLD1P LD1  STEPB VDD VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLD2N LD2  LD1  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLD2P LD2  LD1  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.12 as=0.12 pd=1.42 ps=1.42

* low gate nand and driver, as high
XMLNA  LN   STEPB LNM VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMLNB  LNM  LD2  LNE  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMLNC  LNE  ENB  VSS  VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLPA  LN   STEPB VDD VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.2  ad=0.24 as=0.24 pd=2.26 ps=2.26
XMLPB  LN   LD2  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.2  ad=0.24 as=0.24 pd=2.26 ps=2.26
XMLPC  LN   ENB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.2  ad=0.24 as=0.24 pd=2.26 ps=2.26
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

* ----------------------------------------------------------------------
* Buffer input select
* ----------------------------------------------------------------------
* With the buffer enabled VSEL takes VLO while STEP is low, and VHI or,
* with AMP high, VHI2 while STEP is high. Otherwise every select is open
* and VSEL rests at VSS. Standard-threshold switches leak about a hundred
* times less than low-threshold ones at ff and 125 C, and a leak from one
* tap into another moves the plates held at VLO. VSEL only loads the
* buffer's input gates, so a few kilohms at ss_cold are enough.

* AMP inverter, minimum size
XMAMN  AMPB AMP  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMAMP  AMPB AMP  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.2  ad=0.24 as=0.24 pd=2.26 ps=2.26

* low select, nor of STEP and ENB
XMSLN1 SLO  STEP  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSLN2 SLO  ENB   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSLP1 SLOM STEP  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2  ad=0.24 as=0.24 pd=2.26 ps=2.26
XMSLP2 SLO  ENB   SLOM VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2  ad=0.24 as=0.24 pd=2.26 ps=2.26

* high select, nor of STEPB, AMP and ENB
XMSHN1 SHI  STEPB VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSHN2 SHI  AMP   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSHN3 SHI  ENB   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSHP1 SHM1 STEPB VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2  ad=0.24 as=0.24 pd=2.26 ps=2.26
XMSHP2 SHM2 AMP   SHM1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2  ad=0.24 as=0.24 pd=2.26 ps=2.26
XMSHP3 SHI  ENB   SHM2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2  ad=0.24 as=0.24 pd=2.26 ps=2.26

* second high select, nor of STEPB, AMPB and ENB
XMS2N1 SH2  STEPB VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS2N2 SH2  AMPB  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS2N3 SH2  ENB   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS2P1 S2M1 STEPB VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2  ad=0.24 as=0.24 pd=2.26 ps=2.26
XMS2P2 S2M2 AMPB  S2M1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2  ad=0.24 as=0.24 pd=2.26 ps=2.26
XMS2P3 SH2  ENB   S2M2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2  ad=0.24 as=0.24 pd=2.26 ps=2.26

* select switches, one 1 um finger each
XMXLO  VSEL SLO  VLO  VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMXHI  VSEL SHI  VHI  VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMXH2  VSEL SH2  VHI2 VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VSEL to VSS while the buffer is off, minimum size
XMXOFF VSEL ENB  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends dac_pulse

* ----------------------------------------------------------------------
* Span cell
* ----------------------------------------------------------------------
* Three series rows of three units, the value of one unit on nine times
* its area.

.subckt dac_pulse_unit A B VSS

* nine units' area in one device, for matching
XR1    A    B    VSS  sky130_fd_pr__res_high_po w=17.19 l=16.19

.ends dac_pulse_unit
