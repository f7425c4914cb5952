* ----------------------------------------------------------------------
* cmp.sp   preamp, StrongARM latch and set-reset comparator
* ----------------------------------------------------------------------

.subckt dac_cmp VDD VSS PD_N IBIAS INP VTF VTR REV STRB CMP

* ----------------------------------------------------------------------
* Control logic
* ----------------------------------------------------------------------
* PMOS are l=0.25 here and below because l=0.15 leaks at ff_hot.

* power-down inverse
XMPDN  PDB  PD_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPDP  PDB  PD_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26

* strobe inverse, minimum size
XMSIN  STRB_N STRB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSIP  STRB_N STRB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26

* evaluation timer
* The controller lowers STRB at the clock edge that opens S4, so a latch
* reset on STRB's fall raced S4 and left its kick on VL. The latch now
* evaluates only until SD, charged from STRB's rise, trips XMTN and XMTP:
* 16 ns at tt, 24 ns at ss_cold and 12 ns at ff_hot, against decisions of
* 5 ns, 11 ns and 3 ns. STRB's fall no longer reaches the latch.

* timer charge path, 50 kohm into 0.41 pF (RC near 21 ns at tt)
XMDP   DR   STRB_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRD    DR   SD     VSS     sky130_fd_pr__res_high_po w=0.35 l=50
XCD1   SD   VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCD2   SD   VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* timer clear, empties SD within 2 ns of STRB falling
XMDN   SD   STRB_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* timer output, minimum size, trips near VDD/2
XMTN   DLY_N SD  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMTP   DLY_N SD  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26

* latch enable, low from STRB rising until the timer expires, sized to
* drive XMLS and five reset gates
XMENN1 EN_B STRB  ENX  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMENN2 ENX  PD_N  ENY  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMENN3 ENY  DLY_N VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMENP1 EN_B STRB  VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMENP2 EN_B PD_N  VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMENP3 EN_B DLY_N VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58

* V_TR select, REV and PD_N
XMRSN1 RSEL_B REV  RSX  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRSN2 RSX    PD_N VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRSP1 RSEL_B REV  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRSP2 RSEL_B PD_N VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRIN  RSEL   RSEL_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRIP  RSEL   RSEL_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26

* V_TF select, neither REV nor PDB
XMFSN1 FSEL   REV  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMFSN2 FSEL   PDB  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMFSP1 FSX    REV  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMFSP2 FSEL   PDB  FSX  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMFIN  FSEL_B FSEL VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMFIP  FSEL_B FSEL VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ----------------------------------------------------------------------
* Reference select
* ----------------------------------------------------------------------
* The selected tap drives the preamp's REF gate directly. Every VL step
* kicks REF through the input pair, and REF must recover within the same
* window: while S4 is open VL floats, and any later movement of REF or
* TAIL moves charge onto VL. The threshold string's low Thevenin
* resistance sets that recovery, so REF carries no hold capacitor.

XMTRN  REF RSEL   VTR VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTRP  REF RSEL_B VTR VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTFN  REF FSEL   VTF VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTFP  REF FSEL_B VTF VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMREFD REF PDB    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ----------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------

* input diode, 2 fingers
XMB1   IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2   IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power-down pull-up
XMBPD  IBIAS PD_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42

* latch bias, one finger of the input diode (5 uA) a branch
* The latch's tail kicks its mirror gate at every strobe. On IBIAS that
* kick reached TGATE through XRF, stayed there for hundreds of nanoseconds
* and moved TAIL, and with it VL, after S4 had opened. The latch mirror
* therefore has a diode of its own, fed through an NMOS mirror.
XMLM   LN  IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLN1  LN  LN    VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLN2  LG  LN    VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLG   LG  LG    VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* latch bias power-down clamps, minimum size
XMLNPD LN  PDB   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLGPD LG  PD_N  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42

* tail gate filter, pole near 1 MHz
XRF    IBIAS TGATE VSS sky130_fd_pr__res_high_po w=0.35 l=97
XCF1   VDD TGATE VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=6 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCF2   VDD TGATE VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=6 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCF3   VDD TGATE VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=6 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCF4   VDD TGATE VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=6 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCF5   VDD TGATE VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=6 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCF6   VDD TGATE VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=6 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCF7   VDD TGATE VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=6 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCF8   VDD TGATE VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=6 ad=1.45 as=1.45 pd=10.58 ps=10.58

* preamp tail, 12 fingers (60 uA)
XMT1   TAIL TGATE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2   TAIL TGATE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT3   TAIL TGATE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT4   TAIL TGATE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT5   TAIL TGATE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT6   TAIL TGATE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT7   TAIL TGATE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT8   TAIL TGATE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT9   TAIL TGATE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT10  TAIL TGATE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT11  TAIL TGATE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT12  TAIL TGATE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------
* Preamp
* ----------------------------------------------------------------------
* Body tied to the tail node to keep the pair's headroom at ss_cold.
* PA falls when INP rises.

* input pair, 8 fingers each, near weak inversion
XMIA1  PA INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMIA2  PA INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMIA3  PA INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMIA4  PA INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMIA5  PA INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMIA6  PA INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMIA7  PA INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMIA8  PA INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMIB1  PB REF TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMIB2  PB REF TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMIB3  PB REF TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMIB4  PB REF TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMIB5  PB REF TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMIB6  PB REF TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMIB7  PB REF TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMIB8  PB REF TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* loads, 14 kohm, output near 0.42 V
XRLA   PA VSS VSS sky130_fd_pr__res_high_po w=0.69 l=29
XRLB   PB VSS VSS sky130_fd_pr__res_high_po w=0.69 l=29

* band limit, 600 fF a side
XCLA1  PA VSS sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCLA2  PA VSS sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCLA3  PA VSS sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCLB1  PB VSS sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCLB2  PB VSS sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCLB3  PB VSS sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* ----------------------------------------------------------------------
* StrongARM latch
* ----------------------------------------------------------------------
* PMOS input, reset low. OA rises when PA is the lower input. The tail
* is a 20 uA mirror, slow enough that the latch's own noise stays below
* the preamp's and fast enough to decide within half the timer's pulse.

* tail, 4 fingers (20 uA), and its switch
XMLT1  LT LG    VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLT2  LT LG    VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLT3  LT LG    VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLT4  LT LG    VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLS   LS EN_B LT VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair
XMLA1  XA PA LS VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLA2  XA PA LS VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLB1  XB PB LS VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLB2  XB PB LS VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled pair
XMLPA  OA OB XA VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLPB  OB OA XB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLNA  OA OB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMLNB  OB OA VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* regeneration load, 20 fF a side
XCOA   OA VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XCOB   OB VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

* reset, minimum size
* LS is cleared with the rest, because left floating it drifted for more
* than 100 ns after each reset and pulled PA with it.
XMRXA  XA EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRXB  XB EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMROA  OA EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMROB  OB EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRLS  LS EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* reset kick cancellation, 2.6 fF a side
* EN_B rises as XA, XB and LS fall, so these return most of the reset's
* common-mode kick on PA and PB. The smallest MIM is close to the best
* value in settle runs at ss_cold.
XCKA   PA EN_B sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCKB   PB EN_B sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* ----------------------------------------------------------------------
* Set-reset output
* ----------------------------------------------------------------------
* PD_N on the reset NAND holds CMP low in power-down.

* output inverters
XMSAN  SA_N OA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSAP  SA_N OA VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMSBN  SB_N OB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSBP  SB_N OB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26

* set NAND, CMP = Q
XMQN1  CMP SA_N QX  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMQN2  QX  QB   VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMQP1  CMP SA_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMQP2  CMP QB   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26

* reset NAND with PD_N
XMBN1  QB SB_N QBX VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMBN2  QBX CMP QBY VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMBN3  QBY PD_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMBP1  QB SB_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMBP2  QB CMP  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMBP3  QB PD_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26

.ends dac_cmp
