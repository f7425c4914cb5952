* ----------------------------------------------------------------------
* swdrv.sp   gate drivers of the integrator switches
* ----------------------------------------------------------------------
* This cell sits beside the drawn core and drives its switch gates.

.subckt dac_swdrv VDD VSS S1 S2 S3 S4 G1 G1D G1H G2 G2D G2H G3 G3D G4 G4D

* ----------------------------------------------------------------------
* Gate drivers
* ----------------------------------------------------------------------
* Every gate rises only after its select has stayed high through a
* two-stage long-channel delay (about 2 ns), and falls within two gate
* delays. This gives break-before-make for S3 against S4 and for each
* switch against its hold switch, while S3 and S4 can still both be closed
* for the integrator reset. Each dummy gate is the inverse of its main
* gate, one stage later, so the dummy turns on once the main channel is cut.
* Logic PMOS use l=0.2 because pfet_01v8 at l=0.15 leaks about 0.2 uA per
* um at ff and 125 C, which alone would exceed the power-down budget.

* inverted selects, minimum size
XMI1N   S1B   S1    VSS   VSS sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMI1P   S1B   S1    VDD   VDD sky130_fd_pr__pfet_01v8      w=0.84 l=0.2  ad=0.24 as=0.24 pd=2.26 ps=2.26
XMI2N   S2B   S2    VSS   VSS sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMI2P   S2B   S2    VDD   VDD sky130_fd_pr__pfet_01v8      w=0.84 l=0.2  ad=0.24 as=0.24 pd=2.26 ps=2.26

* S1 delay, long channel for about 2 ns
XMS1AN  S1DA  S1    VSS   VSS sky130_fd_pr__nfet_01v8      w=0.42 l=2    ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS1AP  S1DA  S1    VDD   VDD sky130_fd_pr__pfet_01v8      w=0.42 l=2    ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS1BN  S1DB  S1DA  VSS   VSS sky130_fd_pr__nfet_01v8      w=0.42 l=2    ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS1BP  S1DB  S1DA  VDD   VDD sky130_fd_pr__pfet_01v8      w=0.42 l=2    ad=0.12 as=0.12 pd=1.42 ps=1.42

* S1 nand and driver, edges of 30 to 80 ps
XMS1NA  S1N   S1    S1M   VSS sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMS1NB  S1M   S1DB  VSS   VSS sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMS1PA  S1N   S1    VDD   VDD sky130_fd_pr__pfet_01v8      w=0.84 l=0.2  ad=0.24 as=0.24 pd=2.26 ps=2.26
XMS1PB  S1N   S1DB  VDD   VDD sky130_fd_pr__pfet_01v8      w=0.84 l=0.2  ad=0.24 as=0.24 pd=2.26 ps=2.26
XMS1GN  G1    S1N   VSS   VSS sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMS1GP  G1    S1N   VDD   VDD sky130_fd_pr__pfet_01v8      w=1.68 l=0.2  ad=0.49 as=0.49 pd=3.94 ps=3.94

* S1 dummy driver, minimum size
XMS1EN  G1D   G1    VSS   VSS sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS1EP  G1D   G1    VDD   VDD sky130_fd_pr__pfet_01v8      w=0.84 l=0.2  ad=0.24 as=0.24 pd=2.26 ps=2.26

* S1H delay, long channel for about 2 ns
XMS1HAN S1HDA S1B   VSS   VSS sky130_fd_pr__nfet_01v8      w=0.42 l=2    ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS1HAP S1HDA S1B   VDD   VDD sky130_fd_pr__pfet_01v8      w=0.42 l=2    ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS1HBN S1HDB S1HDA VSS   VSS sky130_fd_pr__nfet_01v8      w=0.42 l=2    ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS1HBP S1HDB S1HDA VDD   VDD sky130_fd_pr__pfet_01v8      w=0.42 l=2    ad=0.12 as=0.12 pd=1.42 ps=1.42

* S1H nand and driver, edges of 30 to 80 ps
XMS1HNA S1HN  S1B   S1HM  VSS sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMS1HNB S1HM  S1HDB VSS   VSS sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMS1HPA S1HN  S1B   VDD   VDD sky130_fd_pr__pfet_01v8      w=0.84 l=0.2  ad=0.24 as=0.24 pd=2.26 ps=2.26
XMS1HPB S1HN  S1HDB VDD   VDD sky130_fd_pr__pfet_01v8      w=0.84 l=0.2  ad=0.24 as=0.24 pd=2.26 ps=2.26
XMS1HGN G1H   S1HN  VSS   VSS sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMS1HGP G1H   S1HN  VDD   VDD sky130_fd_pr__pfet_01v8      w=1.68 l=0.2  ad=0.49 as=0.49 pd=3.94 ps=3.94

* S2 delay, long channel for about 2 ns
XMS2AN  S2DA  S2    VSS   VSS sky130_fd_pr__nfet_01v8      w=0.42 l=2    ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS2AP  S2DA  S2    VDD   VDD sky130_fd_pr__pfet_01v8      w=0.42 l=2    ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS2BN  S2DB  S2DA  VSS   VSS sky130_fd_pr__nfet_01v8      w=0.42 l=2    ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS2BP  S2DB  S2DA  VDD   VDD sky130_fd_pr__pfet_01v8      w=0.42 l=2    ad=0.12 as=0.12 pd=1.42 ps=1.42

* S2 nand and driver, edges of 30 to 80 ps
XMS2NA  S2N   S2    S2M   VSS sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMS2NB  S2M   S2DB  VSS   VSS sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMS2PA  S2N   S2    VDD   VDD sky130_fd_pr__pfet_01v8      w=0.84 l=0.2  ad=0.24 as=0.24 pd=2.26 ps=2.26
XMS2PB  S2N   S2DB  VDD   VDD sky130_fd_pr__pfet_01v8      w=0.84 l=0.2  ad=0.24 as=0.24 pd=2.26 ps=2.26
XMS2GN  G2    S2N   VSS   VSS sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMS2GP  G2    S2N   VDD   VDD sky130_fd_pr__pfet_01v8      w=1.68 l=0.2  ad=0.49 as=0.49 pd=3.94 ps=3.94

* S2 dummy driver, minimum size
XMS2EN  G2D   G2    VSS   VSS sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS2EP  G2D   G2    VDD   VDD sky130_fd_pr__pfet_01v8      w=0.84 l=0.2  ad=0.24 as=0.24 pd=2.26 ps=2.26

* S2H delay, long channel for about 2 ns
XMS2HAN S2HDA S2B   VSS   VSS sky130_fd_pr__nfet_01v8      w=0.42 l=2    ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS2HAP S2HDA S2B   VDD   VDD sky130_fd_pr__pfet_01v8      w=0.42 l=2    ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS2HBN S2HDB S2HDA VSS   VSS sky130_fd_pr__nfet_01v8      w=0.42 l=2    ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS2HBP S2HDB S2HDA VDD   VDD sky130_fd_pr__pfet_01v8      w=0.42 l=2    ad=0.12 as=0.12 pd=1.42 ps=1.42

* S2H nand and driver, edges of 30 to 80 ps
XMS2HNA S2HN  S2B   S2HM  VSS sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMS2HNB S2HM  S2HDB VSS   VSS sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMS2HPA S2HN  S2B   VDD   VDD sky130_fd_pr__pfet_01v8      w=0.84 l=0.2  ad=0.24 as=0.24 pd=2.26 ps=2.26
XMS2HPB S2HN  S2HDB VDD   VDD sky130_fd_pr__pfet_01v8      w=0.84 l=0.2  ad=0.24 as=0.24 pd=2.26 ps=2.26
XMS2HGN G2H   S2HN  VSS   VSS sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMS2HGP G2H   S2HN  VDD   VDD sky130_fd_pr__pfet_01v8      w=1.68 l=0.2  ad=0.49 as=0.49 pd=3.94 ps=3.94

* S3 delay, long channel for about 2 ns
XMS3AN  S3DA  S3    VSS   VSS sky130_fd_pr__nfet_01v8      w=0.42 l=2    ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS3AP  S3DA  S3    VDD   VDD sky130_fd_pr__pfet_01v8      w=0.42 l=2    ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS3BN  S3DB  S3DA  VSS   VSS sky130_fd_pr__nfet_01v8      w=0.42 l=2    ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS3BP  S3DB  S3DA  VDD   VDD sky130_fd_pr__pfet_01v8      w=0.42 l=2    ad=0.12 as=0.12 pd=1.42 ps=1.42

* S3 nand and driver, edges of 30 to 80 ps
XMS3NA  S3N   S3    S3M   VSS sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMS3NB  S3M   S3DB  VSS   VSS sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMS3PA  S3N   S3    VDD   VDD sky130_fd_pr__pfet_01v8      w=0.84 l=0.2  ad=0.24 as=0.24 pd=2.26 ps=2.26
XMS3PB  S3N   S3DB  VDD   VDD sky130_fd_pr__pfet_01v8      w=0.84 l=0.2  ad=0.24 as=0.24 pd=2.26 ps=2.26
XMS3GN  G3    S3N   VSS   VSS sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMS3GP  G3    S3N   VDD   VDD sky130_fd_pr__pfet_01v8      w=1.68 l=0.2  ad=0.49 as=0.49 pd=3.94 ps=3.94

* S3 dummy driver, minimum size
XMS3EN  G3D   G3    VSS   VSS sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS3EP  G3D   G3    VDD   VDD sky130_fd_pr__pfet_01v8      w=0.84 l=0.2  ad=0.24 as=0.24 pd=2.26 ps=2.26

* S4 delay, long channel for about 2 ns
XMS4AN  S4DA  S4    VSS   VSS sky130_fd_pr__nfet_01v8      w=0.42 l=2    ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS4AP  S4DA  S4    VDD   VDD sky130_fd_pr__pfet_01v8      w=0.42 l=2    ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS4BN  S4DB  S4DA  VSS   VSS sky130_fd_pr__nfet_01v8      w=0.42 l=2    ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS4BP  S4DB  S4DA  VDD   VDD sky130_fd_pr__pfet_01v8      w=0.42 l=2    ad=0.12 as=0.12 pd=1.42 ps=1.42

* S4 nand and driver, edges of 30 to 80 ps
XMS4NA  S4N   S4    S4M   VSS sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMS4NB  S4M   S4DB  VSS   VSS sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMS4PA  S4N   S4    VDD   VDD sky130_fd_pr__pfet_01v8      w=0.84 l=0.2  ad=0.24 as=0.24 pd=2.26 ps=2.26
XMS4PB  S4N   S4DB  VDD   VDD sky130_fd_pr__pfet_01v8      w=0.84 l=0.2  ad=0.24 as=0.24 pd=2.26 ps=2.26
XMS4GN  G4    S4N   VSS   VSS sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMS4GP  G4    S4N   VDD   VDD sky130_fd_pr__pfet_01v8      w=1.68 l=0.2  ad=0.49 as=0.49 pd=3.94 ps=3.94

* S4 dummy driver, minimum size
XMS4EN  G4D   G4    VSS   VSS sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS4EP  G4D   G4    VDD   VDD sky130_fd_pr__pfet_01v8      w=0.84 l=0.2  ad=0.24 as=0.24 pd=2.26 ps=2.26

.ends dac_swdrv
