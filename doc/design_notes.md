# dacite-ratio design notes

These notes keep each design failure met while the first cut was built, with its cause and its fix. Figures are from the schematic unless a note says otherwise, and each names the run that made it. A run named `signoff sim BENCH CORNER` is `signoff sim signoff/dacite.toml BENCH --corner CORNER` on the commit that holds the note.

## 1. Controller and co-simulation

### 1.1 Outputs above bit 31 never reach ngspice

The first wrapper put all 42 controller outputs in one vector. Every output from bit 32 up stayed at its initial value in ngspice, because the d_cosim shim builds each output's bit mask as `1 << i` on a 32-bit integer. The wrapper now has exactly 32 outputs: the twelve control and status lines and the two counts as 10-bit values that saturate at 1023. The full 15-bit counts stay on the controller's own ports, and the transistor benches never count past 60.

### 1.2 The trip search acted on a stale decision

The first search cycle chose its capacitor from CMP before any strobe of the new mode, and CMP still held the previous mode's last decision. With VL reset 4 mV below the forward trip point the search ended one C_O packet away from it, and the controller test counted n_fwd = 17 where 20 is right. The search now opens with a probe cycle, which strobes with both plates held at V_LO, so that every decision the search acts on is fresh. The controller test covers VL reset 4 mV and 25 mV either side of both trip points, and the planted logic fault search_stale_decision restores the old search and must fail it.

### 1.3 Integrator reset seen at every switch hand-over

The packet script first took every sample where S3 and S4 were both high as an integrator reset, and then found no usable coupling in either mode. The two pins are driven from the same clock edge and overlap for a few picoseconds at every hand-over, and the break-before-make is made inside dac_sw. A reset is now an overlap that lasts longer than 20 ns.

### 1.4 The record was padded with zeros

The conversion decks stop at done, but `linearize` filled the grid up to t_stop with zeros, so the script saw no done. The decks now write the simulator's own time points. The first stop threshold of 0.7 V also caught done and the count bits half-way up their 0.3 ns edge; the stop is now at 1.4 V.

### 1.5 Controller through the OpenROAD flow

dacite/flow.py runs the stock flow of OpenROAD-flow-scripts on sky130hd to its final stage in build/flow (or in the signoff run's folder), then times the final database in two openroad sessions, one with each Liberty file alone, with the flow's own SPEF and a 5 % derate (early 0.95, late 1.05). Routing violations are the detailed router's final DRC report, which must agree with the last count in its log, plus every signal net of two or more pins that has no wire. The settings and their reasons are given in the following table.

| Setting | Value | Reason |
|---|---|---|
| Clock | 125 ns on clk | 8 MHz |
| Input delay | 25 ns latest, 0 ns earliest | Inputs come from the chip's registers on the rising edge. Hold gets no credit for their clock-to-output delay |
| Output delay | 25 ns before the rising edge, 0 ns hold | Outputs that move on the falling edge keep 37.5 ns |
| Output load | 2 fF | A pin of sky130_fd_sc_hd__buf_2, 1.86 fF at the fast Liberty |
| CORNERS | slow fast | The flow repairs both corners in one session |
| SLOW_LIB_FILES | ss_n40C_1v60 | At 1.60 V the cold library is the slower (inv_1 rise 38 ps against 31 ps at 100 C), nearest ss_cold |
| FAST_LIB_FILES | ff_100C_1v95 | At 1.95 V the hot library is the faster, nearest ff_hot |
| HOLD_SLACK_MARGIN | 0.1 ns | Covers the difference between the flow's two-corner session and the single-corner timing |
| Derate | 0.95 and 1.05, in the SDC | The flow repairs against the same derate that is timed |
| CORE_UTILIZATION | 40 % | 50 % after buffering, routed without violations at the third iteration |
| NUM_CORES | 2 | The flow's threads; the timing sessions use one |

The figures of `signoff sim signoff/dacite.toml flow` (routed layout, the flow's extracted parasitics) are given in the following table.

| Figure | Slow Liberty | Fast Liberty | Worst path |
|---|---|---|---|
| Setup slack | 34.94 ns | 36.70 ns | fall_q to s2, half a period less the output delay |
| Hold slack | 0.250 ns | 0.137 ns | start to state[5] at fast, rst_n removal at slow |
| Routing violations | 0 | | 648 signal nets routed |

The flow's own two-corner figures at the final stage were 34.94 ns and 0.130 ns. The block is 120.1 µm by 120.1 µm with 631 cells apart from 176 taps and the fill: 105 flip-flops, 407 gates, 16 inverters, 88 port and repair buffers and 15 cells of the clock tree. The whole bench took 1.4 minutes alone (`signoff sim`, 1.8 CPU-minutes), of which routing took 44 s.

### 1.6 ABC without a delay target

The flow reads the clock period for ABC from the SDC's first `set clk_period` or `-period` value. The SDC's `-period $period` gave it the text `$period`, which the shell expanded to nothing, so ABC mapped with no delay target and no warning. The flow would also have taken a period in ns as picoseconds. flow/config.mk now sets ABC_CLOCK_PERIOD_IN_PS = 125000. On this small design the netlist came out the same.

### 1.7 Hold on the inputs before repair

After the clock tree was built, 105 endpoints missed hold by up to 1.115 ns in the flow's two-corner session, the worst being the removal check of rise_q[2] from rst_n. Every input arrives at 0 ns at the earliest, against a clock tree of 0.69 ns and a removal time of 0.85 ns at the slow Liberty (0.26 ns and 0.22 ns at the fast). The flow's hold repair, with both corners and HOLD_SLACK_MARGIN = 0.1 ns, put delay gates (dlygate4sd3_1) on rst_n and pd and a buffer on the reset net behind its input buffer, and every hold and removal check is then met at both corners (1.5).

### 1.8 Icarus could not read the controller

Icarus rejected the search step with "This assignment requires an explicit cast", because an enum was assigned from a ternary of enum constants. The step now uses if and else, and a Yosys equivalence check (equiv_make, equiv_induct) proved the new controller equal to the old one on all 214 cells. The planted fault search_stale_decision restores the ternary, so its patched copy builds in Verilator (make test-ctrl, its check) but not in Icarus.

### 1.9 The logic bench's binary never exited

The Verilated controller, held in a global pointer, outlived its local VerilatedContext, and the binary hung after `quit`. The model is now released before main returns, and dacite/logic.py kills a binary that runs past 300 s, so that a hang ends in an error.

### 1.10 Unknown outputs listed without names

Icarus 13 returned empty strings from `return cond ? $sformatf(...) : $sformatf(...)`, so the reset test listed unknown outputs without their names. The reader rejects such lines as garbled, and the testbench now uses two separate returns.

### 1.11 The reset testbench hung

The reset testbench stopped the clock before waiting for its rising edge and then waited for an edge that never came. It now stops the clock on that edge. In a scratch copy with rise_q and n_fwd left out of the reset, s1 to strb stayed unknown through 40 clock periods and a wake, because each switch output is the exclusive-or of a rising-edge and a falling-edge register, which never recovers from an unknown value; both registers keep their asynchronous reset.

## 2. Blocks

### 2.1 Off PMOS leak at ff_hot

With PD_N low, pfet_01v8 at L = 0.15 µm leaks about 0.2 µA per µm of width at ff, 125 C, so the power-down switches at the tops of the strings would take most of the 1 µA allowed. Every PMOS that must stay off is 0.2 µm long or more.

### 2.2 Comparator kickback onto the reference string

The latch's common-mode kick of 3 mV to 6 mV on the preamp outputs reached the reference gate through the input pair, and moved V_TF and V_TR by 28 µV to 52 µV at the decision and by 11 µV (tt) to 17 µV (ff_hot) at S4 opening. A 120 kΩ res_high_po and a 2 pF hold now sit between the selected tap and the preamp's reference gate, and the string moves by 4.2 µV or less (plain ngspice transient of dac_cmp with dac_pulse at tt, ss_cold and ff_hot).

### 2.3 Comparator trials that were dropped

A PMOS cascode with its gate at VSS left the input pair 56 mV of drain-source voltage. A smaller input pair (W = 8 µm, L = 0.5 µm) pulled less on V_CM but lowered the preamp gain, and the noise rose to 183 µV at ff_hot. An 18 kΩ load put the pair in triode at ff_hot (preamp gain 1.5). The first cut's preamp was kept.

### 2.4 Power-down current of the comparator

The comparator's power-down current was 0.59 µA at ff_hot, from PMOS at L = 0.15 µm. They are now 0.25 µm long, and it is 3 nA.

### 2.5 V_CM follows the integrator

V_CM moves with every integrated packet, about 3.5 % of the VL step 125 ns after it in the first cut at 20 fF (V_CM moved 0.73 mV across a C_O window, `signoff sim convert tt`). Two paths were found. VL drives the comparator's input pair, whose shared tail pulls the reference gate and, through the common string, V_CM. The NF glitch at each integrated edge (about 31 mV for C_O) pulls V_CM the same way through the OTA's input pair, and V_CM recovers with a time constant of about 0.45 µs (read from the wake run at tt), well above the 0.12 µs of the string and its own filter, so the OTA's input capacitance is the likely load. The comparator's isolation cut the first path to 1.7 % of the step. The movement is proportional to each packet and has the same timing for C_X and C_O, so most of it cancels in the ratio, but it is still about 100 µV against the 1.5 µV of the error budget (`signoff sim packet tt`) and is listed in signoff/pending.

### 2.6 OTA cascode in triode at ff_hot

The left PMOS cascode of the first OTA had 0.08 V across it at ff_hot, because a low-threshold mirror left too little source-gate voltage for both the mirror and its cascode. The mirror is now regular-threshold, and the cascode gate comes from a matched diode with a 64 µm res_high_po below it, which sets the mirror's drain-source voltage near 0.3 V.

### 2.7 OTA mirror pole

Mirror fingers of w = 12 µm, l = 1.5 µm put a pole near 30 MHz and cost about 20° of phase margin. The mirror now has four short fingers a side (w = 2 µm, l = 0.5 µm). The P side then lost output resistance and the gain at ff_hot fell, which a longer PMOS cascode (w = 16 µm, l = 2 µm) restored to 74.0 dB (`signoff sim ota ff_hot`).

### 2.8 Reset phase margin at ss_cold

After the comparator's input changed, the reset loop's phase margin at ss_cold fell to 59.9°, below the specification's 60°. A 50 µA tail with sink mirrors of seven units a side gives 64.6° (`signoff sim loop ss_cold`). Wider sinks, a lower cascode gate bias and ten sink units each cost gain or phase margin. The loop's margin at ss_cold depends on the comparator's input load, so loop must be run again after any change to dac_cmp.

### 2.9 OTA unity-gain frequency

The loop's unity-gain frequency is 22 MHz to 28 MHz over the corners (`signoff sim loop`), below the 30 MHz design target. A 60 µA tail reached 27 MHz to 31 MHz, but the reset phase margin at ss_cold fell to 59.9°, so the 50 µA tail stays. The 0.01 % settling of a 20 mV step within 100 ns has not been simulated on its own; the packet runs include it.

### 2.10 Bias start-up fault at ff_hot

With the start-up device disconnected (the planted fault bias_no_startup), the bias still starts at ff_hot within about 0.4 µs from leakage alone, because the beta multiplier's loop gain near zero current is about 4 (the 1:4 pair). The row then fails at tt and ss_cold only. A regular-threshold mirror would stop this, but it also stopped the real start-up at ss_cold (0.034 µA), so it was reverted. A bleed path at VNG would cost reference accuracy and was not tried.

### 2.11 OTA gain at the fast, hot, low-supply crossing

At ff, 125 C and 1.62 V the OTA's gain is 67.8 dB (a scratch run of the ota deck outside CI), which meets the specification's 66 dB but not the 72 dB design target. The NMOS cascode there keeps only 0.20 V between OUT (0.54 V) and its fold node.

### 2.12 V_CM on a string of its own

In the first cut one string fed V_CM, V_TF and V_TR, and the comparator's hold bled each VL step back into V_CM (about 305 µV across a C_O window). V_CM now has a string of its own, three equal res_high_po units of 20 kΩ (30 µA, 13 kΩ at the tap) with 1 pF of filter, which feeds only the OTA's input gate. V_TF and V_TR come from a separate threshold string. The settle bench puts V_CM within 0.13 µV (tt), 0.10 µV (ss_cold) and 0.65 µV (ff_hot, reltol 1e-7 run) of its steady value when the window after a C_O coupling opens (schematic, `signoff sim settle CORNER`). After a wake V_CM is within 0.1 mV after 0.98 µs (tt), 1.36 µs (ss_cold) and 0.71 µs (ff_hot), against 4.42 µs at ss_cold before (schematic, `signoff sim wake CORNER`). The three strings draw about 107 µA at tt, against the 100 µA planned for the pulse driver, and the macro's supply current in reset rose from 235 µA to 285 µA (`signoff sim ota tt`).

### 2.13 Charge moved onto VL by the comparator's reference

With V_CM on its own string, a scratch run of the settle sequence at tt still lost 137 aC (0.35 % of the C_O packet) while S3 was closed after a C_O coupling, most of it in the first two gaps, and the first C_X step after it grew by about 4 % as VL read it. Each VL step kicked the preamp's REF gate through the input pair by 1.2 mV, and the 2 pF hold behind 120 kΩ let REF recover over about 0.5 µs. While S4 is open VL floats, and the preamp's TAIL, which follows REF, moved charge onto VL through the input pair's gate capacitance. The hold and its resistor are removed. REF now sits on the selected tap of the threshold string, which draws 26 µA (15 kΩ at a tap) and has no tap filter, so the kick decays within about 12 ns. The share lost while S3 is closed fell to 0.001 % to 0.004 % at tt and ss_cold, and the comparator's noise estimate is 109 µV (tt), 87 µV (ss_cold) and 152 µV (ff_hot) (schematic, `signoff sim compnoise CORNER`). A 700 fF filter on each threshold tap left 5 aC in the first gap, so the taps carry none.

### 2.14 Memory and residue at ff_hot

At ff_hot, in the reltol 1e-7 run of the settle bench, 0.024 % of a falling-edge C_O packet lands in the next window and the residue with C_X removed is 5.7 aC, over the 0.01 % and 5 aC targets. The held-open window drifts by 32 pA at ff_hot against 2 pA at tt, which points at leakage through S3 with VL away from NF. The comparator's strobe also falls at the same clock edge at which S4 opens, so the latch's reset kick on VL races S4. Those runs were on the schematic core. On the extracted core the strobe race was confirmed and removed (2.15 to 2.17), and the settle rows are met at every corner.

### 2.15 Latch reset raced S4 opening

With the drawn core the settle bench gave a residue of 5.34 aC at tt and 7.67 aC at ff_hot with C_X removed, over the 5 aC target (extracted core, `signoff sim settle CORNER` with the first cut's comparator). The latch reset when STRB fell, and the controller lowers STRB at the clock edge that opens S4. The reset kicks PA and PB by 4 mV (ss_cold) to 10 mV (ff_hot) in common mode, and the preamp's input pair carries that kick onto VL. Whichever of the two events came first set how much of the kick stayed on C_INT. The latch now evaluates for a self-timed pulse after STRB rises: EN_B = NAND(STRB, PD_N, not SD), where SD charges from STRB's rise through a 50 kΩ res_high_po into 0.41 pF of MIM and is cleared while STRB is low. STRB's fall no longer reaches the latch. The table gives the pulse and the latch's decision time on a 0.4 mV input (schematic, `signoff sim compnoise CORNER`).

| Corner | Pulse | Decision at 0.4 mV | Regeneration time constant |
|---|---|---|---|
| tt | 15.5 ns | 5.4 ns | 0.68 ns |
| ss_cold | 24.3 ns | 11.2 ns | 1.70 ns |
| ff_hot | 11.9 ns | 3.0 ns | 0.28 ns |

The reset therefore lands at least 38 ns before S4 opens. At ss_cold the pulse leaves 13 ns, about 7.6 time constants, after a 0.4 mV decision, so inputs down to about 0.2 µV resolve, far below the 85 µV noise. A first timer of 80 µm (pulse 23 ns at tt, 34 ns at ss_cold) brought the residue to 3.98 aC (tt), 3.12 aC (ss_cold) and 2.99 aC (ff_hot), but raised it at ss_cold from 1.98 aC, where the old race had happened to leave the kick after S4 opened.

### 2.16 Latch tail kick held by the preamp's tail filter

A scratch transient of dac_cmp with dac_bias and dac_pulse, with INP held on the V_TF tap by a voltage source whose current was integrated, showed that about 2.5 aC still flowed into INP after S4's opening at tt, over some 400 ns. The latch's tail mirror had its gate on IBIAS. When EN_B fell, LT dropped by 0.24 V and the mirror left triode, which kicked IBIAS by 28 mV at ss_cold. XRF carried that kick onto TGATE, whose 1 MHz filter held an error of about 10 µV for hundreds of nanoseconds, and the preamp's TAIL, and through the input pair VL, followed it. The latch mirror now has a diode of its own (LG), fed from IBIAS through a PMOS and an NMOS mirror of 5 µA each. The same scratch transient then showed no slow part, and the settle bench gave 2.03 aC (tt), 1.16 aC (ss_cold) and 0.82 aC (ff_hot) with a 60 µm timer (extracted core, `signoff sim settle CORNER`).

### 2.17 Comparator kicks inside the window at ss_cold

With the reset moved ahead of S4's opening, settle_error at ss_cold rose from 0.0092 % to 0.0102 %. A scratch copy of the settle deck at ss_cold with the comparator never strobed gave 0.0092 %, so the OTA's own settling takes nearly all of the 0.01 % there, and every comparator kick in the last 60 ns before S4 opens counts against about 0.3 aC. The integrator's settling at ss_cold has a tail near 20 ns, so an earlier reset helped little on its own. Three changes together bring the comparator's share down.

1. LS is reset with XA, XB, OA and OB. Left floating it drifted for more than 100 ns after each reset and pulled PA with it. The reset costs about 1 ns of decision time at ss_cold.
2. A 2.6 fF MIM from EN_B to each of PA and PB returns most of the reset's common-mode kick. In the scratch settle copy at ss_cold, 0 fF, 2.6 fF and 3.6 fF gave 0.0100 %, 0.0097 % and 0.0100 % on the worse edge, so the smallest MIM is kept.
3. The latch tail is 20 µA (four fingers on LG) instead of 10 µA. Decisions take about 0.6 times as long, so the pulse could be cut from 29 ns to 24 ns at ss_cold with a larger margin. The noise estimate did not rise (107 µV tt, 85 µV ss_cold, 150 µV ff_hot).

The ideal-source scratch transient gives 0.07 aC (tt), 0.01 aC (ss_cold) and 0.08 aC (ff_hot) flowing into INP after S4's opening, against 2.0 aC to 2.7 aC with the first cut's comparator. The table gives the settle bench with the final comparator (extracted core, `signoff sim settle CORNER`, figures of the reltol 1e-6 run).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| settle_error | 0.0045 % | 0.0097 % | 0.0029 % |
| settle_memory | 0.0010 % | 0.0005 % | 0.0013 % |
| settle_vcm | 0.17 µV | 0.07 µV | 0.18 µV |
| settle_residue | 2.09 aC | 0.44 aC | 1.02 aC |
| settle_tolerance | 0.010 µV | 0.017 µV | 0.013 µV |

The loop's phase margin is unchanged at 70.2° (tt), 62.7° (ss_cold) and 70.1° (ff_hot) (`signoff sim loop CORNER`, extracted core). The powered-down current at ff_hot is 0.028 µA, as before (`signoff sim wake ff_hot`). At tt, convert gives n_fwd = 21 and n_rev = 20 against 20.03 (count_err 0.97 count) and 0.534 mW, where the first cut's comparator on the same core gave 20 and 20 and 0.513 mW (`signoff sim convert tt`). The forward mode's last decision fell 23 µV above VL's trip point in the first cut's run. The smaller residue lowered VL's path by 23 µV, and the forward trip point moved down by at least as much, so that decision now calls for one more C_X coupling. The whole signoff run with this comparator then gave 0.93 count at ss_cold and 0.35 count at ff_hot (extracted core). The extra 21 µW is mostly the latch bias.

## 3. Simulation

### 3.1 Run time of the conversion decks

The conversion decks spend most of their time on logic edges: at tt about 1700 time points are taken per microsecond during conversion, with a median step of 18 ps. XSPICE lowers trtol from 7 to 1 as soon as a circuit holds an A device, which the controller is. `set xtrtol=7` ran a 12 µs stretch of convert in 46 s instead of 67 s, but moved each 2 mV C_X step by 1.5 µV to 2.9 µV (0.07 % to 0.14 %), more than the 0.03 % that the error budget gives the simulator. A whole packet run at tt with `set xtrtol=7` took 4.2 minutes, within its 5-minute target, but gave ratio_err_pct = 0.33 % where reltol 1e-4 and 1e-5 with trtol at 1 give 0.03 % and 0.09 %, and measured C_O 0.19 % lower. The decks keep trtol at 1.

### 3.2 Plain decks stop at ss_cold

A plain ngspice deck of dac_cmp with dac_bias, outside signoff, stopped at ss_cold with a fatal Pclm error on the bias's start-up device XMS3. It runs with `set ngbehavior=hsa`, which signoff's own .spiceinit sets, so every scratch deck of a block must set it too.

### 3.3 Simulator tolerance

The packet deck was run at tt with reltol 1e-4 (the project's setting) and 1e-5, on the same netlist and without mismatch. The table gives both runs (schematic, `signoff sim packet tt --samples 0` with the [spice] options of each).

| Figure | reltol 1e-4 | reltol 1e-5 |
|---|---|---|
| ratio_fwd | 0.049702 | 0.049744 |
| ratio_rev | 0.050278 | 0.050358 |
| err_fwd_pct | -0.604 | -0.516 |
| err_rev_pct | 0.549 | 0.711 |
| ratio_err_pct | 0.031 | 0.094 |
| CPU time | 8.0 min | 17.0 min |

The harmonic mean moves by 0.063 % between the two, against the 0.03 % that the error budget allows the simulator, so the ratio rows carry that much uncertainty. This is listed in signoff/pending.

### 3.4 Bench run times

Each bench's run time on one thread is given in the following table, from the whole `signoff run signoff/dacite.toml` on the extracted core (eight runs sharing eight cores, so each is somewhat slower than alone). The first cut's times, on the schematic and before the changes of 3.5, are given beside them.

| Bench | Target | Each run, extracted core | First cut, whole run |
|---|---|---|---|
| convert | 4 min | 1.6 min to 2.1 min | 5.1 min |
| packet | 5 min | 2.9 min to 3.9 min | 9.9 min |
| settle | 2 min | 4.5 min to 4.8 min | not built |
| ota | 20 s | 1 s | 2 s |
| loop | 30 s | 2 s | 3 s |
| compnoise | 20 s | 10 s | 10 s |
| startup | 30 s | 1 s | 1 s |
| wake | 1 min | 21 s | 21 s |
| coupling | | under 1 s | not built |

The whole `signoff run signoff/dacite.toml` took 8.7 minutes on eight cores and 48.7 CPU-minutes, with three corners of every bench, six supply points of ota, five mismatch samples of packet and both planted faults. `signoff run signoff/dac_core.toml`, with DRC, LVS, extraction, core_ota and the layout fault, took under 10 s. The whole .ci/run, in a clean clone with an empty HOME and the Python packages installed afresh, took 9.1 minutes on eight cores and 49.5 CPU-minutes, so a machine with fewer cores stays well inside CI's limit. The settle deck is over its target, because it runs the whole sequence twice, the second time at reltol 1e-7, and is listed in signoff/pending. The first extracted packet run at tt took 2.7 minutes alone, no longer than on the schematic.

### 3.5 Cheaper conversion decks

The conversion decks took about 18 to 21 minutes each while eight shared the machine (DR-19). The clock is the one bench signal that loads nothing analog, yet it passed through a kit buffer, whose transistors the solver had to follow at every one of the 16 edges a microsecond. It now reaches the controller's bridge straight from its pulse source. The logic outputs still reach the macro through kit buffers, and CMP still reaches the controller through one, so nothing that the macro sees has changed. The configuration also selects the KLU solver for every deck; compnoise returns to the sparse solver, because ngspice's noise analysis refuses KLU.

The table gives one convert run at tt (schematic, 20 fF, D = 2, 34.5 µs of simulated time) in each form. Each ran as a plain ngspice deck made from the same `signoff sim` deck, four at a time on a machine shared with other runs, so the times carry a few percent of scatter.

| Form | Time points | Run time |
|---|---|---|
| Clock through a buffer, sparse solver (first cut) | 61119 | 131 s |
| Clock through a buffer, KLU | 61119 | 118 s |
| Clock straight to the bridge, sparse solver | 50818 | 101 s |
| Clock straight to the bridge, KLU | 50818 | 91 s |

Both forms end with n_fwd = n_rev = 20, and VL differs between the two solvers by 3 nV or less. A digital oscillator (d_osc) in place of the pulse source ran in 93 s with KLU, but ngspice printed 'XSPICE time is behind vtime' 141 times: the analog solver stepped back after the controller had already run to a clock edge, which d_cosim cannot undo. That form was dropped, and the conversion and wake post scripts now fail when the simulator log holds that message.

A run without the twenty count bridges took 106 s, so the count bits cost nothing that shows. At tt on the schematic `signoff sim convert` now takes 1.6 to 1.7 minutes and `signoff sim packet` 3.0 minutes, against 4 and 8 minutes in the first cut.

### 3.6 The error common to both modes is the simulator's

With the new strings and comparator, packet at tt and reltol 1e-4 gave err_fwd_pct = −0.133 and err_rev_pct = −0.098, an error of −0.116 % common to both modes. The same netlist at reltol 1e-5 gave −0.091 and +0.051, and a ratio error of 0.020 % (schematic, `signoff sim packet tt --samples 0` with the [spice] options of each). The settle sequence at reltol 1e-6 agrees with the second run: a residue of 1.6 aC to 1.8 aC per coupling, which gives about ∓0.08 % in the two modes, and no C_O packet differs from the C_O measured on held edges by more than 0.01 %. The common error is therefore the conversion deck's numerical error at reltol 1e-4, which VL read against ground carries into every step. The conversion decks stay at reltol 1e-4 for their run time, which is listed in signoff/pending. The same tolerance moved the first cut's packet figure by 0.063 % (3.3).

### 3.7 Settle bench tolerances

The settle deck sets `.options reltol=1e-6 vntol=1e-8`, which comes after the `.option reltol=1e-4` that signoff writes from [spice], and runs everything again with `option reltol=1e-7 vntol=1e-9`. The later line is the one that counts: in a small test deck with both lines the transient took 1898 time points, as with reltol 1e-6 alone, against 393 with reltol 1e-4 alone, and the option listing after the settle deck's first transient showed reltol = 1e-06. Note that ngspice's `$reltol` variable still shows the first value, 1e-4, so it cannot serve as the check. The figures of the two tolerances differ by 0.14 µV at tt and 0.04 µV at ss_cold, but by 3.2 µV at ff_hot, where the reltol 1e-6 run is not converged. trtol=1, abstol=1e-15 and gear integration did not bring the ff_hot runs together in scratch runs. The first sensor window after a reset is left out of the residue, because at ff_hot it differs from the later ones by about 10 aC. The deck takes 280 s (tt), 255 s (ss_cold) and 335 s (ff_hot) with three runs sharing the machine.

### 3.8 Noise bench with the self-timed latch

With STRB high at DC the timer would already have expired, and the latch would sit in reset during .op and .noise. compnoise therefore clamps SD to VSS with OA and OB and lifts all three clamps for the transients, which run to 60 ns so that the timer's own reset, before STRB falls at 62 ns, is seen. The deck prints the shortest pulse as t_pulse_ps and fails when a decision or the timer's reset is missing. A scratch copy with a 1 µm timer resistor failed on the missing decision, and one without XMTN failed on the missing reset.

### 3.9 Packet tolerance study on the extracted core

The packet deck was run again at tt on the final netlist, with the extracted core, at the project's reltol 1e-4 (the whole signoff run) and at 1e-5 (a scratch copy of the deck with `.options reltol=1e-5` after its includes, `signoff sim` on a configuration that includes signoff/dacite.toml).

| Figure | reltol 1e-4 | reltol 1e-5 |
|---|---|---|
| err_fwd_pct | -0.230 | -0.101 |
| err_rev_pct | -0.065 | -0.129 |
| ratio_err_pct | 0.147 | 0.115 |
| vcm_move_uv | 1.28 | 1.14 |
| c_o_ff | 200.28 | 200.29 |

The harmonic mean moves by 0.033 % between the two, against the 0.03 % that the error budget gives the simulator, and each mode moves by up to 0.13 %, so the per-mode figures carry that much scatter at reltol 1e-4. An error of about 0.11 % common to both modes remains at reltol 1e-5. The settle deck, at reltol 1e-6 and 1e-7 on the same core, finds settling error and memory below 0.01 % and a residue of at most 1.1 aC, which moves the two modes in opposite directions, so none of them accounts for an error common to both modes, and its cause has not been found. It is inside the specification's 0.5 % at tt and is listed in signoff/pending with the tolerance target.

## 4. Layout

### 4.1 Implant gaps between units

Transistors placed 0.4 µm apart each drew their own nsdm or psdm 0.125 µm around the diffusion, which left 0.15 µm gaps against the 0.38 µm of nsdm.1 and psdm.1. One implant box is now drawn over each run of units between taps. Two n-wells 0.15 µm apart broke nwell.2a (1.27 µm) in the same way, so neighbouring wells and implants are drawn as one shape or kept the rule apart.

### 4.2 Metal notches and pads

The met3 pad of a via2 is 0.73 µm tall for the met3 area rule, and on the outermost OTA tracks it came within 0.3 µm of the met3 rails (m3.2); the rails now sit 1.0 µm beyond everything else. On a 0.30 µm met2 track a via1 pad and a via2 pad stood out of the track and left a 0.125 µm notch (m2.2); tracks are now 0.38 µm wide. The VL bus landed on a strap between via pads with the same notch, and the straps are filled out to the pads. A 4 µm grounded met3 plane merged into the array's outer shield made a notch beside wide metal (m3.3c), so that strip is 2.9 µm.

### 4.3 Port labels

The LVS of signoff refuses ports whose labels lie only in a child cell. Every port of dac_core is labelled in the top cell.

### 4.4 A short through a tap's via pad

LVS first reported VSS and VCM shorted: the VCM line crossed the met2 pad of a tap's via. The OTA moved 3 µm further from the array (13 µm in all).

### 4.5 Phase margin lost to the drawn OTA

The first drawn OTA cut the reset loop's phase margin at ss_cold from 64.6° to 59.8°. Removing the extracted capacitance of one node at a time located the loss: the fold nodes FL and FR were worth 3.1° and the mirror nodes 1.7°. A single w = 16 µm, l = 6 µm sink unit extracted 1.3 fF from its drain column to the substrate and 1.4 fF to its gate, half of it from the met1 over the 16 µm column. The met1 of the pair's, the sinks' and the cascode drains' columns now reaches only 0.6 µm into the column, and li1 carries their few microamperes, while the cascode sources keep full met1 to avoid degeneration. The FL and FR tracks are kept apart by TAIL or VSS tracks, which cut their mutual coupling from 11 fF to 1.1 fF. The OTA alone then gave 61.2° with the core's estimated loads. With the whole core extracted, the loop gives 62.5° at ss_cold, 69.4° at tt and 69.0° at ff_hot (`signoff sim loop`, extracted core, schematic strings and comparator).

### 4.6 Top plates seen through capm

Magic counts met4 over capm as coupling to the bottom plate, although capm screens it. Full met4 top plates gave 4.4 fF per unit between NF and ODRV. Each top plate is now reached through a two-via pad at its edge, which left 0.67 fF per unit.

### 4.7 ODRV into VL through the row lines

ODRV into VL was first 0.20 fF, over its 0.1 fF budget: each net's bottom plates fringed onto the other net's met2 row line, since Magic looks 8 µm to the side. Grounded met2 lines on both sides of the ODRV row line bring it to 0.

### 4.8 Gate lines into NF and VL

The first switch layout coupled G3 into NF by 59.7 aF and G4 into VL by 55.9 aF: the gate contact sat at the middle column, which was the drain, 0.255 µm from the diffusion. OUTS moved to the middle column, the gate contact was set back 1.5 µm, and grounded met1 now runs between the diffusion and the contacts and between the gate lines, under a grounded met2 cover to the cell's edge. The extraction then gives 14.1 aF from G3 and 14.8 aF from G3D into NF, and 14.4 aF from G4 and 16.2 aF from G4D into VL. An extraction with the gate lines cut at their contact pads gave the same coupling into NF and VL while G3's capacitance to VSS fell from 5.09 fF to 0.61 fF, so the wiring's share is below Magic's 0.01 aF step and the rest is the transistor's own gate-to-contact fringe. Each switch's dummy swings the other way and carries nearly the same fringe: the pairs differ by 0.67 aF (S3) and 1.83 aF (S4).

### 4.9 Tool traps

KLayout's DRC deck resolves a relative report path against the input layout's folder, so no report was written; scratch runs use an absolute path. A first Magic check of the unflattened cell reported no errors while there were some; it must flatten the cell and grow the check area, as signoff does.

### 4.10 ODRV into NF inside the C_O units

The coupling bench reads 352 aF between ODRV and NF against a 1 aF budget (`signoff sim coupling`, extracted core). With the C_O top-plate pads and straps removed from a scratch layout, the ODRV to NF coupling elsewhere was 0. The 352 aF is 2 × 119 aF that Magic adds between each C_O unit's capm edge and its own bottom-plate rim, and 2 × 57 aF from each unit's top-plate pad and strap crossing that rim. It is a fixed capacitance in parallel with C_O, and the packet bench measures C_O with it, in the same run, from the charge that an ODRV step moves into NF. The bench cannot tell a unit's own fringe from wiring, so the row stays missed and is listed in signoff/pending.

### 4.11 Switch gates that coupled unequally into NF and VL

With the layout of 4.8 the coupling bench gave 14.13 aF from G3 and 14.80 aF from G3D into NF, and 14.37 aF from G4 and 16.20 aF from G4D into VL (`signoff sim signoff/dacite.toml coupling --corner tt`, extracted core). The settle bench then read a residue of 5.34 aC at tt against the 5 aC target, and 1.98 aC at ss_cold (`signoff sim signoff/dacite.toml settle`, extracted core, the other blocks from their schematics).

The cause is the reach of Magic's fringe model. The sky130A extraction spreads the fringe of every edge over 8 µm (sidehalo), and a layer shields only the layers that lie between the edge and its target, never a target behind another target on the same layer. Each gate therefore saw NF or VL well beyond its own contact columns, and a main switch with two gates saw it differently from a dummy with one. Scratch extractions of the core and of the switch row alone, some with the gate fingers cut from their bars and all with the coupling bench's Magic commands, separated four parts:

- The NF and VL straps lay over both gates of each main switch but over the single gate of its dummy, and the OUTS strap below them hid only some of these gates.
- Each dummy's gate contact lay under its own NF or VL columns and coupled to them through the grounded met1 bar (2.2 aF in the row alone), while a main switch's contact lies under OUTS.
- The poly bar of a main switch ended flush with its outer gates, while the dummy's bar, widened for its contact, reached 0.06 µm under the NF or VL columns.
- The NF jog ran within 8 µm above the gates of S3 but not above S3D.

Grounded li1 now lies under the met1 bar, between the gate contacts and the diffusion. A grounded li1 plate covers the row from 0.175 µm above the contact columns to past the OUTS strap, and a grounded met2 strap takes the lowest strap level, with NF and VL above it and OUTS on top. The bar of every switch overhangs its outer gates by 0.06 µm (the overhang keyword of mosfet()), and the NF jog runs 8.5 µm above the straps. In scratch extractions of the core without the li1 under the bar, the li1 plate, the grounded met2 strap or the overhang, the pairs stayed 0.15 aF to 1.8 aF apart, and with the jog back at 2 µm above the straps S3 stayed 1.1 aF above S3D. NF and VL now land in the gap between each switch and its dummy, which the balance does not need but which keeps OUTS into VL 11 aF lower. The coupling bench now gives 12.65 aF from each of G3, G3D, G4 and G4D, so each pair matches to within Magic's 0.01 aF step. The residue became 3.62 aC at tt and 0.44 aC at ss_cold (same benches, extracted core). It is still above the 1.8 aC of the schematic at tt, and that difference has not been traced to a part of the layout. OUTS now couples 519 aF into VL and 738 aF into NF, against 387 aF and 698 aF before (extracted core).

## 5. Studies outside CI

### 5.1 Crossings

`make crossings` ran each block's shortest bench once at four crossings of the specification's ranges: ss at −40 C and 1.98 V (ss_cold_hv), ff at 125 C and 1.62 V (ff_hot_lv), and each process corner with the passives' corner opposite (ss, −40 C, 1.62 V with res and cap low; ff, 125 C, 1.98 V with res and cap high). The core is extracted, the other blocks are schematics, and the corners are those of benches/crossings.toml. The table gives each figure, with the row's limit or target.

| Figure (limit) | ss_cold_hv | ff_hot_lv | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| startup.ibias_min_ua (at least 1) | 7.57 | 14.75 | 10.58 | 10.19 |
| ota.gain_db (at least 66) | 77.6 | 67.6 | 76.3 | 75.0 |
| loop.pm_deg (at least 60) | 64.7 | 68.6 | 64.3 | 70.3 |
| loop unity-gain frequency, MHz | 22.8 to 25.1 | 22.8 to 23.3 | 27.6 to 31.3 | 18.2 to 18.7 |
| compnoise.vn_uv (at most 200) | 87.7 | 157.2 | 93.3 | 134.0 |
| settle.settle_err_pct (at most 0.01) | 0.0073 | 0.0033 | 0.0006 | 0.0266, missed |
| settle.memory_pct (at most 0.01) | 0.0006 | 0.0019 | 0.0007 | 0.0017 |
| settle.vcm_next_uv (at most 1.5) | 0.08 | 0.16 | 0.04 | 0.42 |
| settle.residue_ac (at most 5) | 0.21 | 3.75 | 1.48 | 1.51 |
| wake.t_ready_us (at most 5) | 3.0 | 3.0 | 3.0 | 3.0 |
| wake.t_vcm_us | 1.33 | 0.77 | 0.98 | 1.06 |
| wake.i_pd_ua (at most 1) | 0.0011 | 0.024 | 0.0010 | 0.028 |

Every row of the specification holds at every crossing. The OTA's gain at ff, 125 C and 1.62 V keeps only 1.6 dB of margin, so the project's row ota_gain_supply holds both supply ends at every corner in CI. The wake, which the first cut put near 4.8 µs at ff and 125 C with res and cap high, now takes 3.0 µs, set by the ready flag, with V_CM settled after 1.06 µs. The settling target is missed at ff, 125 C, 1.98 V with res and cap high: the high resistors lower the constant-gm bias current (the macro draws 286 µA in reset there against 378 µA at ff_hot_lv) while the high capacitance loads the loop, the loop's unity-gain frequency drops to 18 MHz, and 0.027 % of a C_O step is still unsettled when S4 opens. That case is listed in signoff/pending; a faster OTA was not tried.

### 5.2 Count margin

`make count-sweep` converted C_X from 19.8 fF to 20.2 fF in steps of 0.1 fF at ss_cold and ff_hot (extracted core, D = 2). The table gives each count and the worse count error against D·C_O/C_X.

| C_X | ss_cold n_fwd, n_rev | ss_cold error | ff_hot n_fwd, n_rev | ff_hot error |
|---|---|---|---|---|
| 19.8 fF | 23, 23 | 0.17 | 17, 17 | 0.53 |
| 19.9 fF | 23, 23 | 0.05 | 17, 17 | 0.44 |
| 20.0 fF | 23, 22 | 0.93 | 17, 17 | 0.35 |
| 20.1 fF | 23, 23 | 0.18 | 17, 17 | 0.27 |
| 20.2 fF | 23, 23 | 0.29 | 17, 17 | 0.18 |

Every count lies within one count of ideal. At ss_cold and 20.0 fF the reverse mode counts 22 against 22.93, while the counts either side are 23. With D = 2 quantization alone leaves an error of up to one count, and which of 22 and 23 a mode reaches depends on where its last decision falls against the trip point, so the 0.93 at one C_X is quantization and the sweep shows no drift of either mode.

### 5.3 Mismatch

`make mismatch` ran at tt on seeds 10001 to 10030, which CI does not use (CI's packet samples are 1 to 5), with the extracted core and the other blocks from their schematics. The offset bench (benches/offset.sp, 30 samples) reads the OTA's offset in the integrator reset and the comparator's trip point against V_TF from a slow ramp, to 0.25 mV. The following table gives them, with the distance of the reset level from each mode's trip point, which the trip search must cross.

| Figure | Least | Greatest | Mean | Sigma |
|---|---|---|---|---|
| OTA offset | −4.36 mV | 4.20 mV | −0.86 mV | 2.09 mV |
| Comparator offset | −4.12 mV | 3.42 mV | 0.09 mV | 1.65 mV |
| Reset level above the forward trip point | 5.0 mV | 14.7 mV | 9.4 mV | 2.5 mV |
| Reset level below the reverse trip point | 5.7 mV | 19.2 mV | 11.3 mV | 3.6 mV |

Every sample lies inside the 25 mV either side of the trip points that the controller test covers, and outside its 4 mV cases, so the search always starts on the expected side.

packet with 10 samples gave ratio_err_pct from 0.045 % to 0.191 %, against the specification's 0.5 %. Each mode alone moved far more: err_fwd_pct from −1.31 % to +1.47 % and err_rev_pct from −1.69 % to +1.05 %, with residue_pct, their half-difference, from −1.58 % to +1.18 % (sigma 0.90 %). A constant charge per coupling moves the modes apart, and at 10 fF 1.6 % of the 2 fC packet is about 32 aC, against the 0.4 aC to 1.1 aC of the nominal netlist. Section 7 traces it to the threshold mismatch of the S3 and S4 fingers and their dummies. The harmonic mean cancels it to first order, but its second-order remainder, −(e/Q_X)², reaches about 0.6 % at 2 fF, so the model must carry the residue's spread.

convert with 10 samples gave n_fwd = 20 in every sample and n_rev from 19 to 21 against an ideal 20.01 to 20.04. Sample 10010 counted n_rev = 19 against 20.008, a count error of 1.008, over the specification's one count. The counts_20f rows are judged on the nominal netlist, where they hold; this sample shows that the residue's spread under mismatch, about 0.1 count sigma a mode at 20 fF, can use up the margin that quantization leaves with D = 2. It is listed in signoff/pending.

#### Rerun with the model on the same chip

`make mismatch` was run again on the circuit of section 7.6, which is that of the runs above, with the block runs of 6.10 and the figures of 6.20 and 6.21 (`signoff sim signoff/dacite.toml BENCH --corner tt --samples N --seed 1`, extracted core, four samples at a time). The offset bench's 30 samples gave the table above again. The first packet run stopped in four of its ten samples (10002, 10008, 10009 and 10010) because benches/trip.sp was removed from the checkout (6.15) while they ran, and the whole packet run was made again. The following table gives that run.

| Sample | Forward | Reverse | Harmonic mean | Two-mode | Counted, harmonic mean | Model | agree_fwd_pct | agree_rev_pct | agree_pct |
|---|---|---|---|---|---|---|---|---|---|
| nominal | −0.230 % | −0.065 % | −0.147 % | −0.147 % | −0.081 % | −0.113 % | 0.108 % | 0.041 % | 0.034 % |
| 10001 | +1.156 % | −1.503 % | −0.191 % | −0.175 % | −0.120 % | −0.161 % | 0.069 % | 0.006 % | 0.031 % |
| 10002 | −0.271 % | −0.002 % | −0.137 % | −0.137 % | −0.072 % | −0.133 % | 0.135 % | 0.129 % | 0.004 % |
| 10003 | +0.343 % | −0.484 % | −0.072 % | −0.070 % | +0.000 % | −0.053 % | 0.090 % | 0.051 % | 0.019 % |
| 10004 | +1.469 % | −1.688 % | −0.135 % | −0.111 % | −0.072 % | −0.140 % | 0.030 % | 0.039 % | 0.006 % |
| 10005 | −1.313 % | +1.055 % | −0.143 % | −0.130 % | −0.068 % | −0.123 % | 0.127 % | 0.091 % | 0.020 % |
| 10006 | +0.093 % | −0.344 % | −0.126 % | −0.125 % | −0.055 % | −0.098 % | 0.085 % | 0.029 % | 0.027 % |
| 10007 | −0.898 % | +0.823 % | −0.045 % | −0.038 % | −0.012 % | −0.054 % | 0.056 % | 0.076 % | 0.009 % |
| 10008 | −0.166 % | −0.009 % | −0.087 % | −0.087 % | −0.017 % | −0.118 % | 0.065 % | 0.127 % | 0.031 % |
| 10009 | +0.149 % | −0.307 % | −0.080 % | −0.079 % | −0.007 % | −0.092 % | 0.071 % | 0.096 % | 0.013 % |
| 10010 | −0.976 % | +0.696 % | −0.147 % | −0.140 % | −0.069 % | −0.114 % | 0.096 % | 0.033 % | 0.033 % |

Each mode's spread at 10 fF is unchanged: forward −1.31 % to +1.47 % (sigma 0.90 %), reverse −1.69 % to +1.05 % (sigma 0.91 %), residue_pct −1.58 % to +1.18 % (sigma 0.90 %). The harmonic mean stays within −0.045 % to −0.191 % and the two-mode solution within −0.038 % to −0.175 %; the two differ by at most 0.024 % (sample 10004), as the −(e/Q_X)² of a 10 fF packet predicts. The model now follows each mode of the same chip within 0.135 % and the harmonic mean within 0.033 %, where its modes once spread over other samples (6.7). In every sample the reset levels of the packet and history runs differ by under 1 nV, against the 5 µV tolerance, over OTA offsets of −3.64 mV to +2.00 mV.

The conversions gave the same counts as before: n_fwd = 20 in every sample, n_rev = 21 in sample 10004 (count error 0.970), 19 in sample 10010 (count error 1.008, missed) and 20 elsewhere. The count margin at 20 fF is therefore still 1.008 count against one, in signoff/pending. The packet run took 29 minutes on four parallel jobs with the conversion run beside it (6398 s of user time for eleven runs), and the conversion run 12.6 minutes (2723 s).

## 6. Model

### 6.1 The C_O window held 0.5 % less than the held edge

The first fit of the model gave every C_O coupling an offset of about 200 aC against its 39.7 fC packet, +202 aC on the falling edge and −204 aC on the rising one, and a model ratio error of 0.47 % at every C_X from 2 fF to 20 fF (`signoff sim model tt`, extracted core). A packet is read in the history run as C_INT·(VL − NF) with C_INT from the kit's model, while C_O comes from the charge the OTA returns through S3 for a held edge. While S4 is closed OUTS is VL, so the extracted capacitance from NF to VL (9.2 fF) and to OUTS (0.74 fF) lies beside C_INT and takes its share of every packet, 0.5 % of it. The fit now adds both to C_INT and scales the record's charges by the sum, which leaves the C_O offsets at −8 aC to +13 aC over the corners. The same share of a C_X packet is lost the same way, so the transistors' ratio never showed it.

### 6.2 A change of selection read as residue at ff_hot

The next fit gave the sensor couplings an offset of +10.1 aC (rising) and −8.4 aC (falling) at ff_hot, where the settle bench reads about 1 aC, and a model ratio error of 2.09 % at 2 fF (`signoff sim model ff_hot`, extracted core). The fit had read the residue from the sensor cycle just before the C_O coupling, and a cycle runs from one window's opening to the next, so that cycle held the change of selection from S1 to S2, whose charge is about 10 aC at ff_hot. The sensor residue is now read one cycle earlier, where the selection stays put, the far residue for the slope one cycle before the held-open window, and both changes of selection are counted in the C_O coupling's offset. The residue is then 0.9 aC at ff_hot and the model's error 0.0003 % at 2 fF.

### 6.3 Block runs at two tolerances

The history run at reltol 1e-6 took 131 s at tt, which with the packet and model benches at every corner and sample, and the model's fault, put CI near its 100-minute sum. The following table compares the fitted values at tt (`signoff sim model tt`, extracted core, the same deck at each tolerance).

| Figure | reltol 1e-6 | reltol 1e-5 |
|---|---|---|
| Run time of the history run | 131 s | 58 s |
| Slope against VL, rising and falling sensor | 1259 aF/V, 1264 aF/V | 1242 aF/V, 1263 aF/V |
| Sensor offset, rising and falling | −0.23 aC, −0.83 aC | 0.06 aC, −0.82 aC |
| C_O offset, falling and rising | 5.5 aC, −7.7 aC | 5.4 aC, −7.7 aC |
| Model ratio error at 2 fF, full-scale counts | −0.022 % | 0.012 % |

The history run stays at reltol 1e-5, and the model's error moves by under 0.04 % between the two. Both fits had the residue of 6.2 still in them.

### 6.4 The trip points of a fault went unmeasured

The first trip deck ramped VL 8 mV either side of each nominal tap. With the planted fault reference_shift_removed the reverse mode's trip point lay at V_TF, 20 mV below the reverse ramp, so the measure failed and the model bench stopped with an error instead of a missed figure. Both ramps now run from 8 mV below V_TF to 8 mV above V_TR, and under the fault the model reads −10.10 mV and −10.53 mV and a ratio error of 3.64 % at 2 fF (`signoff sim model tt` on a patched copy, extracted core), against the estimate of 3.6 % from the slope of 1.45 fF/V.

### 6.5 The error common to both modes at 10 fF

Section 3.9 left an error of about 0.1 % common to both modes of the packet bench without a cause. The history run shows a charge that depends on VL of about 1.25 fF/V at every corner, six times what finite gain gives (C_NF/A0 = 0.19 aF/mV at tt). Most of it is the step of OUTS onto NF through their 0.74 fF when S4 closes onto a VL away from V_R, and S4's own channel charge. The mode-centred threshold cancels it once VL has dwelt evenly over a whole C_O step, but the packet bench converts with D = 2, so each mode holds only two C_O couplings after its trip search. The model run on that same short sequence gives the terms in the following table (parameters of `signoff sim model tt`, extracted core).

| Model terms at tt, 10 fF, D = 2 | Harmonic mean | Forward | Reverse |
|---|---|---|---|
| All | −0.077 % | −0.126 % | −0.029 % |
| Without the history shares | −0.078 % | −0.128 % | −0.028 % |
| Without the VL slope | +0.013 % | −0.005 % | +0.031 % |
| With A0 taken as infinite | −0.063 % | −0.107 % | −0.019 % |
| Without the comparator's noise | −0.077 % | −0.126 % | −0.029 % |

Without the slope the common error is gone, so the slope on the short record accounts for about 0.09 % of it at tt, and for 0.10 % at ss_cold and ff_hot. The transistors' packet at tt gave −0.230 % and −0.065 %. With full-scale counts the dwell averages out and the model's error stays under 0.05 % at every corner.

### 6.6 The noise run stopped in mismatch samples

In the first whole run with the model, packet failed in three of its five mismatch samples at tt, because the compnoise run among its block runs stopped with "preamp not balanced on the V_TF tap" (`signoff run signoff/dacite.toml`, extracted core). The noise deck held its input on the V_TF tap and required the preamp's outputs within 5 mV of each other there, which a comparator offset of 1 mV to 2 mV times the preamp's gain of 5.4 breaks. The deck now takes two secant steps from the tap onto the input that balances the preamp, prints how far that lies from the tap (balance_shift_mv), and still fails when the outputs are more than 5 mV apart or the input more than 20 mV from the tap. The nominal figure is unchanged at 107.37 µV (tt), and over five mismatch samples the input moved 0.7 mV to 1.4 mV (`signoff sim compnoise tt --samples 5`, schematic).

### 6.7 Mismatch samples of the model

Each block run of a mismatch sample draws its own devices, because its deck instantiates them in another order than the transistor packet's deck, so the block runs of a sample do not hold that sample's switch and comparator mismatch. Over CI's five samples at tt the transistors' modes spread −1.61 % to +1.27 % (forward) and −1.54 % to +1.33 % (reverse), and the model's −0.31 % to +0.74 % and −0.92 % to +0.10 %, in other samples. The harmonic means still agree within 0.002 % to 0.054 % (agree_pct), at ratio errors of 0.105 % to 0.160 % (`signoff sim packet tt --samples 5`, extracted core). The model's figure of a mismatch sample is therefore a sample of the spread, not the same chip as the transistors' run.

The model bench over five samples first stopped in one of them with N over 32767, because d_set came from the ideal ratio with 2 % to spare while that sample's residue moved a mode further at a small C_X. The model now chooses d_set as a user would, from a short conversion at a sixteenth of the ideal D that gives the larger mode's N per D, and leaves 1 % to spare.

### 6.8 Packet at 2 fF

`make packet-2f` ran the transistor packet at 2 fF and tt with D = 2 (about 200 C_X couplings a mode) beside the model fitted from the same run's block runs (`signoff sim benches/packet_2f.toml packet_2f tt`, extracted core). The table gives both.

| Figure | Transistors | Model |
|---|---|---|
| Forward mode | −0.944 % | −0.500 % |
| Reverse mode | −0.160 % | −0.123 % |
| Harmonic mean | −0.553 % | −0.312 % |

The two differ by 0.24 %, against the 0.3 % that the specification allows at 10 fF. Both are far from the model's 0.046 % with full-scale counts at the same corner (CI's run), because with D = 2 each mode sees only two C_O couplings and VL's dwell never averages over a whole C_O step (6.5), and the error scales as 1/C_X. The transistors' 0.553 % is a figure of this short sequence and is judged by no row; the specification's 2 fF row is the model's with full 15-bit counts. The difference between the two is larger in the forward mode, which has not been traced.

### 6.9 CI time with the model, logic and flow

The whole .ci/run, in a clean clone of commit 114999d with the shared folder beside it and an empty HOME, took 16.4 minutes on eight cores and 79.4 CPU-minutes (user time of every process, the flow's second thread included), and ended SIGNOFF PASS for dac_core and SIGNOFF OPEN for dacite with only the three coupling rows of signoff/pending missed. The sum of the runs, each alone, is therefore within the 100 minutes that keep CI under its limit on a machine with fewer cores. Each packet run now holds its transistor run of about 3.5 minutes and block runs of about 1.8 minutes (ota 1 s, history 58 s, trip 36 s, compnoise 12 s), and each model run the block runs alone. The flow bench took about 1.5 minutes on two threads and the logic bench about 10 s.

### 6.10 The block runs hold the packet run's chip

The block runs of a mismatch sample were other chips than the packet run of that sample (6.7). Every block deck now instantiates the whole macro in the order of benches/harness.sp, first the CMP buffer, then the buffers of PD_N, S1 to S4, STEP, STRB and REV, then X1, and every bench-only device after them. benches/macro.sp holds that part, and ota.sp, settle_drive.sp (history and settle), trip.sp, compnoise.sp and chargenoise.sp include it. The trip and noise decks no longer build a comparator from its own bias and strings. The macro sits in its integrator reset with S4 open, and a source drives the comparator's input on the net x1.vl. ngspice accepts a top-level element on a net of the expanded hierarchy. In the expanded listing of a scratch deck with a source on x1.vl (tt, extracted core), that source shares its net with the bottom plates of C_INT, S4 and its dummy, the preamp's input gates XMIA1 to XMIA8 and CWVL, and PA − PB followed the source in the operating point.

Both the packet deck and the history deck reach the integrator reset before their first coupling, where VL − V_CM is the OTA's offset, which mismatch moves. The packet bench prints it from both runs (vl_reset_mv and block_vl_reset_mv) with their distance, and fails when they differ by more than 5 µV. The two decks run at reltol 1e-4 and 1e-5, yet in nominal runs they differ by 0.06 nV (tt), 0.21 nV (ss_cold) and 0.38 nV (ff_hot), because both read a settled reset (`signoff sim packet CORNER --samples 0`, extracted core). The tolerance leaves four orders of magnitude for the simulators and lies far below the offsets that tell chips apart. The following table gives the two mismatch samples at tt (`signoff sim signoff/dacite.toml packet --corner tt --samples 2`, extracted core), and the history deck of commit b9f13f4, in its old order, run in a scratch copy under the same seeds.

| Sample | Packet run | History run | Distance | Old-order history run |
|---|---|---|---|---|
| 1 | −0.6392 mV | −0.6392 mV | 0.7 nV | +0.0512 mV |
| 2 | −0.0935 mV | −0.0935 mV | 0.1 nV | +2.1416 mV |

The old order would have failed both samples by 0.69 mV and 2.24 mV. On the same chip the model now follows each mode. In sample 1 the transistors' modes are −1.611 % and +1.334 % and the model's −1.515 % and +1.278 %, and in sample 2 −0.894 % and +0.697 % against −0.787 % and +0.582 %. Each mode agrees within 0.12 % (agree_fwd_pct 0.096 % and 0.107 %, agree_rev_pct 0.056 % and 0.115 %) and the harmonic means within 0.022 % and 0.002 % (agree_pct). Before, the model's modes spread over −0.92 % to +0.74 % in samples whose transistors spread over −1.61 % to +1.33 % (6.7). The nominal run agrees within 0.042 % (0.124 % and 0.040 % a mode).

The macro's own comparator trips elsewhere than the separate comparator of the old trip deck. The following table gives the trip points against V_CM (nominal, extracted core, `signoff sim model CORNER` on commit b9f13f4 and now).

| Corner | Forward, before | Forward, after | Reverse, before | Reverse, after |
|---|---|---|---|---|
| tt | −10.105 mV | −9.775 mV | 9.378 mV | 10.184 mV |
| ss_cold | −8.771 mV | −8.778 mV | 9.130 mV | 9.248 mV |
| ff_hot | −10.251 mV | −10.642 mV | 11.226 mV | 11.092 mV |

At tt the taps lie at −9.741 mV and +10.208 mV from V_CM. The new deck puts the trip points 0.03 mV and 0.02 mV below them, as a nominal comparator should, where the old one found 0.36 mV and 0.83 mV. A search with 5 µV steps gave −9.7815 mV and 10.1715 mV, and a 10 kΩ source in place of 1 kΩ changed nothing. The old deck's offset was not traced further. The new trip points alone move the model's 2 fF error (without charge noise) by −0.091 % at tt, −0.025 % at ss_cold and −0.046 % at ff_hot.

### 6.11 Charge noise per coupling

Transient runs are noiseless, so the model adds a random charge to every coupling from a generator of its own, seeded from SIGNOFF_SEED like the comparator's. Its rms is the sum in power of three parts, each frozen when a switch opens. The first is the noise at NF when S3 opens, with the OTA in unity gain: benches/resetnoise.sp holds the macro in that configuration (S3 closed, S4 open, S1 on the sensor's plate with VP low, a noiseless 1 GΩ from OUTS to VL for the operating point) and writes the spectrum of v(nf), which holds S3's own noise as well. The second is the integrator's noise over the window: benches/chargenoise.sp holds the macro integrating a 2 fF sensor coupling (S3 open, S4 closed, a noiseless 1 GΩ from OUTS to NF) and writes the spectrum of the voltage across C_INT. The third is S4's kT/C. The fit weights both spectra by 1 − cos(2πfT), with T = 187.5 ns from S3 opening to S4 opening, because the reset at the window's start takes away what moves more slowly. A voltage held at NF moves charge through every capacitance there, the OTA's input gate included, so chargenoise.sp also drives V_CM from an AC current source, which NF follows, and prints nf_ratio = |v(vl, nf)/v(nf)|, whose product with C_INT is that capacitance (c_nf_eff, 1.452 pF at tt with C_X removed, against the 1.255 pF of C_PAR, C_O and the extracted stray). S4's part takes c_nf_eff in series with C_INT and leaves out VL's own capacitance to ground, which would lower it.

The following table gives the rms charge a coupling at 2 fF (`signoff sim signoff/dacite.toml model --corner CORNER`, model fitted on the extracted core).

| Corner | Held when S3 opens | Window | S4 | Total |
|---|---|---|---|---|
| tt | 287 aC | 272 aC | 59 aC | 400 aC |
| ss_cold | 233 aC | 220 aC | 54 aC | 325 aC |
| ff_hot | 353 aC | 337 aC | 65 aC | 493 aC |

The OTA sets both large parts. Of the reset spectrum at tt, weighted as the fit weights it, the OTA's NMOS sinks give 51 % of the noise power, its input pair 13 %, its NMOS cascodes 8 %, its output mirror and PMOS cascodes 9 %, the V_CM string 8 %, the bias 6 % and the comparator 2 % (extracted core, scratch copy of the deck with ngspice's noise summary); the window's spectrum splits alike. What this noise does to a conversion, and the row that judges it, are in 6.22.

The noise moved two more things. A short trial conversion at a sixteenth of the ideal D misses the full conversion's N per D by more than 1 % rms at 2 fF, so d_set once ran N past 32767. The trial runs at a quarter of D and leaves 3 % to spare. The packet bench compares the model with a noiseless transient, so it leaves the model's charge noise out of agree_pct.

### 6.12 The noise run stopped in sample 42420003

The packet bench, tried at tt with four samples and seed 4242, stopped in sample 42420003 with "regeneration time constant not found". `signoff sim signoff/dacite.toml compnoise --corner tt --samples 3 --seed 4242` on commit b9f13f4 reproduced it (schematic comparator). The deck took tau from the mean delay of decisions 0.4 mV either side of the preamp's balance less that of decisions 4 mV either side. Its delays were 4.606 ns (+4 mV), 3.337 ns (−4 mV), 3.976 ns (+0.4 mV) and 3.805 ns (−0.4 mV), so tau came out negative. The latch has an offset of its own, which put its balance near +3 mV of the preamp's, with both small inputs on one side. The deck now prints each decision's input, delay and call, six of them at ±4 mV, ±1.3 mV and ±0.4 mV, and dacite/compnoise.py, the bench's post script, fits delay = a − tau·ln|input − balance| with the balance between the last low call and the first high one. It fails when the calls change sign twice, when fewer than four decisions are left, or when the delays miss the law by more than a tenth of tau. The kept case (tests/cases/compnoise_old_order_42420003.log, without calls) fits tau = 647 ps with the latch balanced at +3.01 mV and a misfit of 0.6 ps.

With the macro in the packet deck's order sample 42420003 is another chip. `signoff sim signoff/dacite.toml compnoise --corner tt --samples 3 --seed 4242` now measures in all three samples: tau is 670 ps, 654 ps and 619 ps, the latch balances at +1.67 mV, +0.12 mV and −0.09 mV, and vn_uv is 119.5 µV, 108.2 µV and 108.5 µV. In sample 42420001 only the 4 mV decision called high. The nominal figure is 107.45 µV at tt, 85.46 µV at ss_cold and 150.28 µV at ff_hot, against 107.37 µV, 85.42 µV and 149.82 µV before (schematic comparator, extracted core).

### 6.13 Block-run times

The following table gives each block run's time alone at tt, nominal, on the same header and netlist, one run at a time while the machine carried other work (user seconds of ngspice). CI's figures before this stage are in 6.9.

| Block run | Before | After |
|---|---|---|
| ota | 1.5 s | 1.5 s |
| history | 95.9 s | 77.3 s |
| trip | 53.0 s | 31.6 s |
| compnoise | 17.7 s | 14.2 s |
| chargenoise | | 1.9 s |
| Sum | 168.1 s | 126.5 s |

The sum falls by 25 %. Scaled by the ratio of CI's times to these, a model run's block runs take about 80 s where they took 107 s, against the minute aimed at. The 14 sets of block runs that CI made before (packet at three corners and five samples, model at three corners, the model's fault at three) save about 6.3 CPU-minutes together, against about 6.7 minutes for the model bench's five new samples, so those samples are about paid for and a further mismatch run of the residue is not.

The trip deck replaces the 4 mV/µs ramp with levels held through each strobe, so the half-step correction needs no estimate of where the ramp stood at the decision. Four passes of rising levels cut the bracket by five each, to 58 µV, and every pass opens with a strobe on the bracket's low end, so each call follows a low one. With reltol 1e-3 the same search was twice as fast, but its calls changed sign several times inside one bracket, so the deck stays at the configuration's 1e-4. The noise deck's transients run to 40 ns with a 100 ps step, where 60 ns and 20 ps moved no delay by more than 6 ps.

The history run stops once the reverse mode's last sensor window after C_O has closed, 10.95 µs instead of 11.2 µs, which changes no figure, and takes a 2 ns time step in place of 1 ns. The step matters more than its cost suggests. The following table gives the model's error without charge noise at 2 fF and 10 fF, from the same block runs with the history run at three settings (`signoff sim model CORNER`, extracted core, histories rerun in scratch copies).

| Corner | reltol 1e-6, 1 ns | reltol 1e-5, 1 ns | reltol 1e-5, 2 ns |
|---|---|---|---|
| tt | −0.092 %, −0.028 % | −0.052 %, −0.021 % | −0.104 %, −0.029 % |
| ss_cold | −0.105 %, −0.031 % | −0.106 %, −0.031 % | −0.125 %, −0.035 % |
| ff_hot | −0.035 %, −0.011 % | −0.051 %, −0.015 % | −0.036 %, −0.011 % |

The 2 ns step moves the 2 fF figure by 0.052 % at tt against the 1 ns step, more than the 0.02 % aimed at, but it stays within 0.020 % of the reltol 1e-6 run at every corner and 0.004 % at 10 fF, where the 1 ns step missed it by 0.040 % at tt. At tt a 3 ns step missed that run by 0.032 %, a 5 ns step by 0.016 % in 8 % less time than 2 ns (not tried at the other corners), and a 10 ns step by 0.195 %, and reltol 2e-5 with a 1 ns step moved the figure by 0.164 %. The model's 2 fF figure therefore carries about 0.02 % of numerical scatter from the history run alone. Against the reltol 1e-6 run the slopes differ by under 13 aF/V and the offsets by under 0.8 aC. Against the block runs of the previous stage the model's 2 fF error without charge noise moved from +0.048 % to −0.104 % at tt, from −0.041 % to −0.125 % at ss_cold and from +0.001 % to −0.036 % at ff_hot, most of it through the trip points of 6.10 (both with the d_set rule of 6.11).

### 6.14 The model over mismatch at 2 fF

The row model_mismatch_2f holds the model's 2 fF error with full-scale counts in each of five mismatch samples at tt, each fitted to its own chip. The following table gives `signoff sim signoff/dacite.toml model --corner tt --samples 5` (extracted core), the same fits without charge noise, and the spread of ten noise seeds on each fit.

| Sample | Sensor residue, rising and falling | Row's run | Without charge noise | Ten seeds, mean and standard deviation |
|---|---|---|---|---|
| 1 | −25.0 aC, −25.0 aC | −0.496 % | −0.624 % | −0.532 %, 0.170 % |
| 2 | −19.6 aC, −19.6 aC | −0.400 % | −0.198 % | −0.159 %, 0.161 % |
| 3 | +3.5 aC, +3.5 aC | +0.200 % | −0.109 % | −0.092 %, 0.184 % |
| 4 | +31.2 aC, +31.4 aC | −0.485 % | −0.595 % | −0.545 %, 0.164 % |
| 5 | −2.6 aC, −2.6 aC | −0.365 % | −0.133 % | −0.105 %, 0.188 % |

The row is met at 0.496 % in sample 1, but only by the draw of the noise. Without it samples 1 and 4 lie at −0.62 % and −0.60 %, the −(e/Q_X)² of residues of 25 aC and 31 aC, as section 12 of the architecture foresaw, and their mean over ten seeds stays beyond 0.5 %. The row therefore waits on the cut of the residue's spread at its source, and the charge noise of 6.11 takes a further 0.16 % to 0.26 % rms on top.

### 6.15 Trip points from the noise run

The trip deck and the noise deck each built the same macro in its integrator reset, so the trip search now runs at the end of benches/compnoise.sp, and benches/trip.sp is gone. The search starts from the bracket that the noise run's six decisions leave, and the reverse mode from the forward trip point moved with REF, 0.29 mV either side. A starting bracket that fails gives way to the old span from 8 mV below V_TF to 8 mV above V_TR. Each pass takes no more levels than the 40 µV target needs, and the source on VL is raised to 1 kΩ for the search only, as in the old deck, while the noise figures keep it stiff. The following table gives the trip points against V_CM and the run times (nominal, extracted core, `signoff sim signoff/dacite.toml compnoise --corner CORNER`, three runs side by side on a machine with other runs), against the trip deck of 6.10.

| Corner | Forward, trip deck | Forward, noise run | Reverse, trip deck | Reverse, noise run | Noise run, user time |
|---|---|---|---|---|---|
| tt | −9.775 mV | −9.801 mV | 10.184 mV | 10.148 mV | 36.9 s |
| ss_cold | −8.778 mV | −8.789 mV | 9.248 mV | 9.250 mV | 32.6 s |
| ff_hot | −10.642 mV | −10.673 mV | 11.092 mV | 11.059 mV | 35.8 s |

The two decks agree within 36 µV, inside the old deck's 58 µV bracket, and the new brackets are 32 µV to 40 µV wide. vn_uv is unchanged at every corner (107.45 µV, 85.46 µV, 150.28 µV). The two runs took 45.8 s together at tt (6.13), so each set of block runs saves about 9 s, while the compnoise bench of the comp_noise row now pays the search at each corner.

A cut of the settle deck to a 10 ns time step between marked edges, stopping at 12.05 µs, saved only 2 % to 10 % of its time (595 s, 581 s and 614 s of user time against 662 s, 596 s and 636 s at tt, ss_cold and ff_hot, side by side) and moved the reltol 1e-6 run's settle_o_fall_pct at ff_hot from 0.00064 % to 0.00012 % while the 1e-7 run stayed at 0.0006 %. It was not kept.

### 6.16 CI time of this stage

The whole .ci/run, in a clean clone of commit 0ca5bc4 with the shared folder beside it, an empty HOME and eight cores, took 30.4 minutes and 169 CPU-minutes (user time of every process). dac_core ended SIGNOFF PASS. dacite ended SIGNOFF FAIL, because model_mismatch_2f missed its 0.5 % in sample 1 (0.511 %) and was not yet in signoff/pending. Nothing else ran on the machine until the fault runs of the last five minutes, which shared it with other simulations. The following table gives each bench's time from the same run. Every ngspice run is single-threaded and the machine held at most eight at once, so a run's time from its first file to its last log line stands for its time alone, within the load's few per cent (a residue run alone took 38 s against 40 s to 50 s in CI).

| Bench | Runs | Each run | Sum |
|---|---|---|---|
| packet (transistor run and block runs) | 3 corners, 5 samples | 534 s to 693 s | 80.5 min |
| settle | 3 corners | 591 s to 648 s | 31.3 min |
| model (block runs and sweep) | 3 corners, 5 samples | 144 s to 161 s | 20.3 min |
| convert | 3 corners | 238 s to 272 s | 12.8 min |
| residue | 10 samples | 40 s to 50 s | 7.4 min |
| flow (two threads) | 1 | 213 s | 3.5 min |
| wake | 3 corners | 61 s to 69 s | 3.2 min |
| compnoise | 3 corners | 39 s to 50 s | 2.2 min |
| logic, ota, loop, startup, coupling | 17 | 0 s to 22 s | 0.8 min |
| faults (model at 3 corners for reference_shift_removed, startup, controller test) | 5 | 1 s to 170 s | 8.0 min |

In each packet run the transistor packet took 431 s to 528 s, the history block run 85 s to 122 s and the noise run with its trip search 36 s to 49 s. These are about twice the times of the machine of 6.9 (3.5 minutes and 58 s), so the sum of the runs is about 170 minutes here against the 100 minutes that keep CI within its limit on a machine with fewer cores.

The model bench's five mismatch samples repeated block runs that the packet bench already makes in the same five samples of ratio_err_10f_tt, on the same chips. The packet bench now converts 2 fF with full-scale counts and charge noise on its own fit, with the model bench's seed (full_2f_pct, with the signed and two-mode figures beside it), and model_mismatch_2f takes that figure, so the model bench runs at the three corners alone. This saves 12.6 CPU-minutes. The other cuts tried so far saved 2 % to 10 % of a run each (6.13, 6.15). What remains is over the budget, and ci_budget in signoff/pending holds it with the final run's figure.

### 6.17 Packet at 2 fF with D = 8

With D = 2 each mode holds only two C_O couplings, over which VL's dwell does not average (6.8). `make packet-2f-d8` runs the transistor packet at 2 fF with D = 8 (about 800 C_X couplings a mode) at tt, nominal. It took 102 minutes and 2.1 GB on one thread, on a machine shared with other runs (6104 s of CPU), so it stays outside CI. The transistor record was taken on the first-cut drivers of 7 and read again with the counted and two-mode figures of 6.20 and 6.21. The model column is fitted from the block runs of `signoff sim signoff/dacite.toml model --corner tt` on the decks of 6.10, without its charge noise as in the packet bench, and converts the same sequence 20 times (dacite.model.packet_ratio, D = 8). The following table gives both (extracted core).

| Figure at 2 fF, D = 8, tt | Transistors | Model |
|---|---|---|
| Forward mode, every coupling | −0.685 % | −0.245 % |
| Reverse mode, every coupling | +0.127 % | −0.183 % |
| Harmonic mean, every coupling | −0.281 % | −0.214 % |
| Two-mode solution | −0.279 % | −0.214 % |
| Forward mode, counted couplings | −0.581 % | −0.139 % |
| Reverse mode, counted couplings | +0.236 % | −0.076 % |
| Harmonic mean, counted couplings | −0.174 % | −0.107 % |

The harmonic means agree within 0.07 %, where D = 2 left 0.24 % (6.8), but each mode still differs by 0.3 % to 0.45 %, which is about 1.7 aC a C_X coupling, of opposite sign in the two modes. A residue that the model reads with C_X removed cannot show a charge that comes only with the sensor present, and that difference has not been traced. The model with its charge noise gives −0.295 % on the same sequence, since 1600 couplings carry about 0.1 % of noise.

### 6.20 A charge common to both modes after the harmonic mean

A charge e common to every coupling moves the two modes by about −e/Q_X and +e/Q_X, and the harmonic mean cancels it only to first order, leaving −(e/Q_X)², or −0.64 % at 2 fF for 32 aC. Mismatch samples at 10 fF carry residues of this size (section 5.3). The counts are now also solved for e. With a = N_f/D and b = N_r/D the two modes give C_X/C_O = (2 + a + b)/(a + b + 2·a·b), which `python3 -m dacite.cx`, the packet bench and the model bench print beside the harmonic mean. The harmonic mean stays the specification's figure. The following table gives the model with ideal blocks and full-scale counts at 2 fF (tests/test_model.py).

| Charge per coupling | Harmonic mean | Two-mode solution |
|---|---|---|
| 32 aC on every coupling | −0.64 % | under 0.01 % |
| 32 aC on C_X couplings, −16 aC on C_O couplings | −0.637 % | −0.009 % |

The solution reads the counts' quantization as a common charge too, so it is meant for full-scale counts. With D = 2 the counts 19 and 21 give 0.23 % more than the harmonic mean. With nominal devices the two agree within 0.0004 % from 2 fF to 20 fF, 0.0457 % and 0.0461 % at 2 fF (`signoff sim model tt`, model fitted on the extracted core), because the nominal modes differ by little and what is left is not a common charge. On the 10 fF packet at tt the two-mode error is −0.147 % on the transistors and −0.077 % in the model, the same as the harmonic mean's (`signoff sim packet tt --samples 0`, extracted core). No mismatch sample was run with the two-mode figure.

### 6.21 The packet ratio held the trip search's couplings

The packet ratio averages every coupling of a mode, but the counts see only the couplings from the first C_O coupling after a C_X coupling onward, which is where the trip search ends. During the search VL walks from the reset level to the trip point, about 5 mV off centre, and the VL slope of about 1.25 fF/V changes each of those packets. With D = 2 the search is a large share of a mode, most of all at 2 fF. The model with ideal blocks and that slope alone gives the figures in the following table (dacite.model.packet_ratio, 20 conversions, as in tests/test_model.py).

| Ideal blocks, 1.25 fF/V, D = 2 | Every coupling | Counted couplings |
|---|---|---|
| 10 fF | −0.125 % | −0.064 % |
| 2 fF | −0.354 % | −0.042 % |

The packet bench and the model therefore also print the ratio of the counted couplings alone, for each mode and after the harmonic mean (counted_err_fwd_pct, counted_err_rev_pct, counted_ratio_err_pct). ratio_err_pct and agree_pct still come from every coupling. The following table gives the 10 fF packet at tt with nominal devices (`signoff sim packet tt --samples 0`, extracted core and the model fitted from the same run's block runs).

| Figure at tt, 10 fF, D = 2 | Transistors, every coupling | Transistors, counted | Model, every coupling | Model, counted |
|---|---|---|---|---|
| Forward mode | −0.230 % | −0.171 % | −0.126 % | −0.056 % |
| Reverse mode | −0.065 % | +0.009 % | −0.029 % | +0.044 % |
| Harmonic mean | −0.147 % | −0.081 % | −0.077 % | −0.006 % |

Leaving out the search moves both harmonic means by about 0.07 %, and the distance between transistors and model stays near 0.07 %. The counted figures were not run at ss_cold, ff_hot or under mismatch.

### 6.22 Charge noise held at both switch openings

The model first took the sample that S3's opening holds on NF as S3's kT/C alone, 72 aC at tt, and so left out the OTA's own noise at NF in the reset configuration, 287 aC. With it the charge noise a coupling at 2 fF rose from 287 aC to 400 aC at tt (6.11). A first-order charge balance does not shape this noise. It adds as a random walk over the N + D couplings of a mode, so one conversion with full-scale counts (N near 31 600) scatters by about q/(Q_X·√(2N)) after the harmonic mean, which is 0.36 % rms at 2 fF and tt. The model bench judged the 2 fF to 20 fF rows on one noise seed, and each such figure passed or failed by the draw.

The model bench now converts every C_X from 2 fF to 20 fF with 30 noise seeds, SIGNOFF_SEED to SIGNOFF_SEED + 29, and prints the mean, the standard deviation and |mean| + 3σ of the error at each C_X (dacite/spread.py). The row ratio_err_noise of signoff/dacite.toml holds the worst of them to the specification's 0.5 %. The locked rows ratio_err_model and ratio_err_2f_model still read the first seed alone. The following table gives the figures (`signoff sim signoff/dacite.toml model --corner CORNER`, model fitted on the extracted core, 30 seeds).

| C_X | tt, mean and σ | tt, \|mean\| + 3σ | ss_cold, \|mean\| + 3σ | ff_hot, \|mean\| + 3σ |
|---|---|---|---|---|
| 2 fF | +0.032 %, 0.355 % | 1.098 % | 0.991 % | 1.205 % |
| 3 fF | +0.024 %, 0.239 % | 0.740 % | 0.670 % | 0.826 % |
| 5 fF | +0.009 %, 0.146 % | 0.446 % | 0.407 % | 0.505 % |
| 10 fF | −0.007 %, 0.077 % | 0.238 % | 0.224 % | 0.256 % |
| 20 fF | −0.021 %, 0.037 % | 0.131 % | 0.126 % | 0.150 % |

The row is missed at every corner from 2 fF to 3 fF, and at ff_hot up to 5 fF. On their first seed ratio_err_model reads 0.129 %, 0.059 % and 0.121 %, so the locked rows still pass, and model_mismatch_2f, one seed in each of five mismatch samples, reads 0.515 % in sample 2 (`signoff sim signoff/dacite.toml packet --corner tt`, five samples). Both misses are in signoff/pending. The charge noise of the picofarad mode gained the same reset part, 304 aC at 0.2 pF and 1091 aC at 20 pF at tt, and pf_ratio_err_model moved from 0.208 %, 0.188 % and 0.762 % to 0.227 %, 0.193 % and 0.727 %.

Three changes of the circuit were tried to cut the charge noise at its source. Each was run in scratch copies of the two noise decks, the AC run of c_nf_eff, the loop deck and the ota deck at tt, ss_cold and ff_hot, and compared with the design in the same decks, where the extracted core gives 390 aC, 324 aC and 491 aC and the schematic core 431 aC, 331 aC and 672 aC at 2 fF.

1. Sinks at a higher overdrive. Each sink finger went from 16 µm to 4 µm wide at L = 6 µm, and the NMOS cascode's diode from L = 1.2 µm to 2 µm, which lifts FL from 0.26 V to 0.36 V at tt (schematic core). The sinks' transconductance halved, but the noise they leave at NF fell by only about 20 %, so their noise per unit of transconductance rose. The charge noise fell by 9 %, 12 % and 10 %. The OTA's gain at ff_hot fell to 52.1 dB, and to 42.9 dB at 1.62 V, against 66 dB, because the sinks and cascodes no longer fit below OUT with V_CM at a third of VDD.
2. Quieter references. The V_CM filter went from 1 pF to 3 pF, and 2 pF of MIM was placed from the OTA's bias line to VDD (extracted core). The charge noise fell by 3 %, 5 % and 7 %. settle_error rose to 0.039 % at ss_cold and 0.040 % at ff_hot against 0.01 %, because the integrator's settling tail at ss_cold is V_CM's recovery from the input pair's kick, which the larger filter slows (scratch settle deck at reltol 1e-6 alone).
3. More load and current at the OTA's output. Every OTA finger was repeated, the bias current to the OTA doubled, and 2 pF of MIM placed on OUTS, which put the loop's crossing at 15.8 MHz in integrate and 21.8 MHz in reset at tt, against 26.2 MHz and 25.1 MHz (schematic core). The charge noise fell by 32 %, 28 % and 42 %, to 293 aC, 239 aC and 393 aC, although the larger input pair raised c_nf_eff by 0.17 pF. The reset loop, which drives NF through S3, lost its margin: 58.9°, 51.1° and 54.0° against 60°, while the integrate loop kept 65° or more. The gain at ff_hot and 1.62 V fell to 62.1 dB with the PMOS cascode's bias resistor left as it was. The settle deck was not run. With 1 pF on OUTS the noise fell by 19 %, 14 % and 32 %, and the reset margin at ss_cold was 45.6°.

None was kept, so ratio_err_noise stays in signoff/pending with the design's figures above. Scaled by its charge noise, the third change would leave about 0.75 % at 2 fF. The row at 2 fF needs about 176 aC a coupling at tt, 159 aC at ss_cold and 196 aC at ff_hot, less than half of today's. The input pair alone gives about 105 aC and 101 aC of the two held parts at tt, so an OTA whose other devices made no noise would reach about 157 aC with S4's kT/C at today's load and loop bandwidth, just inside, and the settling target leaves no room to narrow that bandwidth. Meeting the row needs several times the OTA's load capacitance, with its current and a new compensation that keeps the reset loop stable with S3's resistance inside it, and the sinks' headroom below V_CM. The specification allows the power (about 0.5 mW more for four times the OTA's current, against 0.55 mW used of 1.5 mW), but it is an amplifier of its own, with a new drawn core.

## 7. Residue under mismatch

With nominal devices the charge per coupling apart from the packet is at most 1.1 aC at every corner, but under mismatch it spreads by about 15 aC sigma, which moves each mode at 10 fF by about 0.9 % (5.3). The residue bench (benches/residue.sp, dacite/residue.py) reads it. It drives the macro without the controller, with C_X removed, through three rising sensor couplings (REV low), an integrator reset in which REV rises, and three falling ones. Each edge's figure is the fall of C_INT·(VL − NF) between the openings of its second and third windows, read 2 ns before S3 opens, and residue_ac is the mean of the two edges, signed as charge into NF. The row residue_sigma holds the spread of residue_ac over seeds 1 to 10 at tt to 6 aC. The kit buffers and the macro are instantiated in the order of benches/harness.sp, so a seed draws the same chip as in the packet deck. A scratch deck of the packet harness, run to the end of the wake reset, gave the same OTA offset (−639.2 µV and −93.4 µV) and the same thresholds of the S3 and S4 fingers as the residue bench for seeds 1 and 2.

### 7.1 Source of the spread

The residue bench runs at reltol 1e-5, as the history run does. The following table compares it with the settle bench's residue at reltol 1e-6, as charge into NF (extracted core, `signoff sim settle CORNER` and `signoff sim residue CORNER --samples 0`).

| Corner | Settle, rising | Residue bench, rising | Settle, falling | Residue bench, falling |
|---|---|---|---|---|
| tt | −0.36 aC | −0.05 aC | −0.38 aC | −0.52 aC |
| ss_cold | 1.12 aC | 0.74 aC | 1.08 aC | 0.68 aC |
| ff_hot | 0.99 aC | 0.85 aC | 0.83 aC | 0.85 aC |

The two differ by at most 0.40 aC. At reltol 1e-6 the residue bench gives −0.363 aC and −0.376 aC at tt, the settle bench's figures. A first sequence without the reset between the two edges let REV rise while VL floated, and its kick held VL 1.6 mV from V_R, which moved the falling residue by 2.4 aC through the residue's slope against VL. The bench takes 31 s at tt alone, including the signoff set-up, so the row's ten samples add about 5 CPU-minutes to CI's sum.

Over seeds 1 to 10 at tt the residue spreads from −24.8 aC to +31.1 aC, sigma 15.5 aC, and over seeds 10001 to 10010, the packet samples of 5.3, from −25.8 aC to +25.5 aC, sigma 16.9 aC (extracted core, `signoff sim residue tt --samples 10`, with `--seed 1` for the second set). The rising and falling figures of each sample differ by under 0.2 aC, so the spread is common to every coupling.

The schematic core is a different chip under the same seed. Magic's flattened netlist instantiates the core's devices in another order, and seeds 1 to 10 give −20.0 aC to +10.3 aC on the schematic against −24.8 aC to +31.1 aC extracted, with no sample alike. Blocks were therefore removed on the schematic's own samples, with `.param MC_MM_SWITCH=0` in a scratch copy of one subcircuit, which keeps the draws of every other device. The OTA offset and the comparator's preamp outputs in reset were unchanged in every sample when dac_sw lost its mismatch. The following table gives the spread (schematic, seeds 1 to 10, `signoff sim residue tt --samples 10 --schematic` on a scratch configuration). S3 and S4 were each put into a subcircuit of their own for the last two rows, which draws the same values.

| Mismatch | Residue sigma | Sample 1 | Sample 6 |
|---|---|---|---|
| Every device | 11.5 aC | −20.0 aC | −17.6 aC |
| None in dac_sw | 0.98 aC | −0.2 aC | 1.4 aC |
| dac_sw without S3, S3D (S4, S4D left) | 8.4 aC | −16.8 aC | −7.6 aC |
| dac_sw without S4, S4D (S3, S3D left) | 5.4 aC | −3.4 aC | −8.8 aC |

Each finger's share was then measured on the extracted core by raising its threshold by 20 mV with `alter @m...[delvto]` on the nominal netlist. The table gives the change of residue_ac (extracted core, tt).

| Finger | Residue per mV of threshold |
|---|---|
| S3, each main finger | +0.20 aC |
| S3D | −0.34 aC |
| S4, each main finger | −0.17 aC |
| S4D | +0.30 aC |

With the kit's threshold sigma of 21.7 mV for a 0.42 µm by 0.15 µm nfet_01v8_lvt, these give 12.9 aC sigma, and a fit of the 20 extracted samples against their six thresholds leaves 0.46 aC. The dummy carries the most, because it turns on after its switch has cut off and draws its whole channel from the floating node, while each main finger leaves about 40 % of its channel there.

### 7.2 Gate ramps studied with ideal current sinks

A scratch copy of dac_swdrv pulled each main gate down through an ideal current sink, held the dummies off, and closed each switch only after the other's gate had fallen below about 0.45 V. The following table gives the shares of 7.1 at tt for each pull-down (extracted core, scratch runs). A sink of 0.7 µA ramps the gate line by about 0.04 V/ns.

| S3 pull-down | S4 pull-down | S3, each finger | S4, each finger | Nominal residue |
|---|---|---|---|---|
| fast | fast | +0.21 aC/mV | −0.18 aC/mV | −75.5 aC |
| 0.7 µA | fast | −0.01 aC/mV | −0.18 aC/mV | −120.4 aC |
| 0.7 µA | 0.7 µA | −0.005 aC/mV | −0.030 aC/mV | −69.6 aC |
| 0.7 µA | 1.05 µA | not run | −0.15 aC/mV | +3.8 aC |
| 0.7 µA | 1.4 µA | +0.003 aC/mV | −0.24 aC/mV | +32.8 aC |
| 0.7 µA | 2.8 µA | −0.005 aC/mV | −0.34 aC/mV | +34.5 aC |

A ramp cuts a finger's share only when it lasts at least about 13 ns between the gate's full level and the cut-off. One of about 10 ns left nearly as much as a fast edge and one of about 8 ns left more, and a fast drop to 1.15 V or 1.3 V followed by the 0.7 µA ramp left −0.24 aC/mV to −0.51 aC/mV on S4. Even a slow ramp leaves a few hundred aC on the floating node, the charge that the loop has not returned at cut-off, about C_NF times the injected current over the OTA's transconductance, with the overlap charge after cut-off. For S3 at tt this was −646 aC, and it follows the OTA's bias current and the ramp's own current.

### 7.3 Slow falls on S3 and S4

The first attempt pulled G3 and G4 down through an nfet_01v8 of 0.42 µm by 5 µm with its gate at VDD, loaded each gate line with a 10 µm by 10 µm MIM (about 0.047 V/ns at tt), held both dummies off, and let each gate rise only after the other gate had fallen below about 0.45 V or while the other pin was high (reset). The residue bench gave 5.1 aC sigma over seeds 1 to 10 at tt, against 15.5 aC (extracted core, scratch configuration). The fingers' shares fell below 0.03 aC/mV, and the rest of the spread came from other devices. On the schematic it was 4.4 aC, and 2.4 aC with dac_swdrv's mismatch removed. The nominal residue was −63.3 aC (tt), −49.3 aC (ss_cold) and −65.8 aC (ff_hot), against 5 aC.

The hand-over broke the timing rules. S4 now cuts off 13 ns (tt), 11 ns (ss_cold) and 16 ns (ff_hot) after its pin falls, and S3 closes 29 ns, 43 ns and 26 ns after it, so after a falling coupling S3 has been closed for only 33.5 ns, 19.2 ns and 36.3 ns when the selection changes, against 50 ns. The break-before-make was 10 ns to 33 ns, and the loop's phase margin at ss_cold stayed at 62.7° (`signoff sim loop ss_cold`, scratch configuration). S4 closed 29 ns (tt) to 43 ns (ss_cold) after S3's pin, and at ss_cold the settle bench gave 0.00999 % settling error, 0.0040 % memory and 1.28 µV of V_CM movement, against 0.0097 %, 0.0005 % and 0.07 µV with the first cut's drivers (`signoff sim settle ss_cold`, scratch configuration). The design was not kept.

### 7.4 Slow fall on S3 alone

The second attempt kept the slow fall of 7.3 on S3 only, where the 62.5 ns before the VP edge leave room for it, and left G4 fast with both dummies held off. S3 then closed 3.9 ns (tt), 6.5 ns (ss_cold) and 2.9 ns (ff_hot) after S4's pin. The spread grew to 24.1 aC over seeds 1 to 10 at tt, although the fingers' shares predict 5.5 aC (S3 −0.03 aC/mV, S4 −0.18 aC/mV). On the schematic the spread fell from 21.8 aC to 6.2 aC with dac_bias's mismatch removed. S3's unreturned charge follows the OTA's bias current, and without a slow S4 nothing cancels it. The nominal residue was −88.5 aC (tt), −113.3 aC (ss_cold) and +9.4 aC (ff_hot). The design was not kept.

### 7.5 Delayed selection and a compensation plate

The third attempt kept the slow falls and the hand-over of 7.3 and added two parts to dac_swdrv, whose new ports VLO and NF were wired in cells/dacite.sp with 3 fF of estimated wire each. S1 and S2 reached their drivers through a res_high_po of 0.35 µm by 100 µm into a 14 µm by 14 µm MIM and two inverters, which delayed both edges of the selection by about 28 ns (tt), 38 ns (ss_cold) and 24 ns (ff_hot). A plate under NF stepped from VSS to V_LO (5/18 of VDD) once G3 had fallen below about 0.45 V, after S3's cut-off, and back when G3 rose again, after S4's cut-off. Its capacitance was the gate overlap of two pfet_01v8 fingers of 0.42 µm and 0.44 µm by 0.15 µm, with the gate on NF, source and drain on the plate and the well on VDD, so the channel never inverts. V_HI is not a port of dac_pulse, whose port list the block decks share, so the plate stepped from VSS rather than from V_LO to V_HI. In a scratch deck the overlap took 70.6 aC (tt), 61.7 aC (ss_cold) and 81.9 aC (ff_hot) per µm of width for the step, 0.4 % less with the gate 50 mV higher, and the pair's 60.6 aC at tt spread by 0.013 aC over seeds 1 to 10.

Over seeds 1 to 10 at tt the residue spread by 5.68 aC sigma, from −14.0 aC to +4.1 aC (extracted core, `signoff sim signoff/dacite.toml residue --corner tt --samples 10`). These are other chips than those of 7.1, because dac_swdrv is instantiated before the core and its added devices move the core's draws. The following table gives the nominal residue (extracted core, `signoff sim residue CORNER --samples 0` on a scratch configuration whose copy of the deck also writes the gate lines).

| Corner | Rising | Falling | residue_ac |
|---|---|---|---|
| tt | −4.75 aC | −2.41 aC | −3.58 aC |
| ss_cold | +1.67 aC | +4.16 aC | +2.91 aC |
| ff_hot | +4.79 aC | +2.75 aC | +3.77 aC |

The rising and falling couplings differ by 2.0 aC to 2.5 aC, as in 7.3, so no single plate size brings both edges of every corner closer than about 4.7 aC to zero.

Timing was read from the gate lines of the residue and settle records, with a switch taken as cut off where its gate passes 1.19 V (tt), 1.27 V (ss_cold) or 1.07 V (ff_hot) and the selection as changed where its first gate passes half the supply. The following table gives it (extracted core, scratch copies of the two decks). The settle bench was not run at tt, and the residue bench has no selection change after a falling coupling, so the tt figure of the last row comes from the rows above it.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| S3 and S4 cut off after their select falls | 12.6 ns | 10.3 ns | 15.6 ns |
| S4 closes after S3's cut-off | 16.9 ns | 34.1 ns | 10.7 ns |
| S3 closes after S4's select falls | 28.0 ns to 28.6 ns | 42.0 ns to 42.9 ns | 25.5 ns to 25.9 ns |
| S3 closes after S4's cut-off | 15.4 ns to 16.0 ns | 31.7 ns to 32.6 ns | 9.9 ns to 10.3 ns |
| First selection gate after the select pin | 27.7 ns | 37.9 ns to 38.0 ns | 23.9 ns to 24.0 ns |
| Last selection gate after the select pin | 29.7 ns (rising select) | 40.6 ns to 49.7 ns | 25.8 ns to 26.6 ns |
| S3 closed before the selection changes, after a falling coupling | 61.6 ns | 57.5 ns | 60.5 ns |

The plate stepped up 15.4 ns (tt), 30.9 ns (ss_cold) and 10.0 ns (ff_hot) after S3's cut-off and down 15.8 ns, 31.8 ns and 10.3 ns after S4's. Where the settle drive closes S3 and changes the selection at the same edge, at the start of the integrator reset after the held-open window, the selection changed 40.4 ns (ss_cold) and 21.9 ns (ff_hot) after S3 closed.

The settle bench then gave the following figures (extracted core, `signoff sim settle CORNER` on the scratch configuration).

| Row | Target | ss_cold | ff_hot |
|---|---|---|---|
| settle_error | at most 0.01 % | 0.0101 %, missed | 0.0029 % |
| settle_residue, worse edge | at most 5 aC | 4.17 aC | 4.74 aC |
| settle_vcm | at most 1.5 µV | 12.6 µV, missed | 0.24 µV |
| settle_memory | at most 0.01 % | 0.0087 % | 0.00074 % |
| settle_tolerance | at most 0.3 µV | 0.14 µV | 0.055 µV |

Both misses are at ss_cold. V_CM misses after the falling C_O coupling, where the next window is a rising one. There the selection's last gate moved 49.7 ns after the select pin and S3 opened 72.8 ns after it, which leaves V_CM 23 ns to recover from the selection change with a string time constant of about 25 ns. In 7.3 it had about 70 ns and moved 1.28 µV. The first memory window after that coupling moved to −0.0086 %, against +0.0038 % in 7.3, which fits the same cause. The settling error is the rising C_O coupling's, 0.0101 % against 0.00999 % in 7.3, and its cause has not been traced. The loop's phase margin at ss_cold stayed at 62.7° (`signoff sim signoff/dacite.toml loop --corner ss_cold`, extracted core), and convert at tt gave n_fwd = 21 and n_rev = 20 (count_err 0.95 count) and 0.536 mW (`signoff sim signoff/dacite.toml convert --corner tt`, extracted core). The design was not kept.

### 7.6 Design kept

The first cut's drivers are kept, with 15.5 aC sigma against the 6 aC target, and residue_sigma is listed in signoff/pending. With them convert at tt gives n_fwd = 21 and n_rev = 20 (count_err 0.97 count) and 0.534 mW (`signoff sim convert tt`, extracted core). A fast opening leaves each main finger's share on the floating node, 0.17 aC/mV to 0.20 aC/mV, or 5.3 aC to 6.2 aC sigma from S3's or S4's pair alone, so the target needs both switches to open slowly, and a slow S3 alone does not cut the spread (7.4). Slow openings of both switches cut it to 5.1 aC (7.3) and 5.7 aC (7.5), and a plate stepped by a fixed fraction of VDD brings their nominal residue within 5 aC at every corner (7.5). The timing is what remains. At ss_cold S3 closes 42 ns to 43 ns after S4's select, and opens 10 ns after its own select for the next window, so about 92 ns pass between S3's closing and its next opening when a rising coupling follows a falling one. The selection must change at least 50 ns after S3's closing and, for V_CM, about 70 ns before its opening, which that interval cannot hold. A hand-over that closes S3 sooner at ss_cold, or more time in the controller between S4's opening and a selection change after a falling coupling, would be needed.

## 8. Picofarad mode

### 8.1 Selection after a rising-edge coupling

The first plan moved the selection one clock period after S3 closes in every picofarad cycle (DR-23). After a rising-edge coupling VP is still high at that point, for 62.5·M ns more, so the plates would be switched with VP high and AMP could not follow S1 without moving while STEP is high. In the reverse mode it would also step the 20 pF plate by V_P while S3 holds NF. A scratch copy of the controller built that way failed the logic bench with "S1 or S2 changed with VP high" and "AMP changed with VP high" in every picofarad case, 3996 times at 20 pF (`python3 -m dacite.logic` on the copy). The selection now moves one clock period after the later of S3 closing and VP falling, which is 2625 ns and 3625 ns into a rising and a falling cycle at M = 8. After a falling coupling this is exactly the rule of DR-23, and it leaves 875 ns before S3 next opens. With M = 1 the selection stays at the start of P1, because one clock period after a falling coupling's S3 closing is S3's next opening. In the picofarad mode cmp is read at the selection point, and the cycle's end acts on that same decision.

The following table gives the events of a picofarad cycle at M = 8 in ns from the start of P1 (logic bench, `signoff sim signoff/dacite.toml logic`).

| Event | Rising-edge coupling | Falling-edge coupling |
|---|---|---|
| S3 opens, then S4 closes | 500 | 2000 |
| Integrated VP edge | 1000 | 2500 |
| STRB | 1500 | 3000 |
| S4 opens, then S3 closes | 2000 | 3500 |
| Next selection | 2625 | 3625 |

With pf low the controller's outputs were compared with those of the previous controller over all six femtofarad case groups of the logic bench, with stretch at 3: the 1,467,909 lines of output changes were identical apart from the amp column, which stays low. The routed controller gives 32.34 ns of setup slack (slow Liberty) and 0.184 ns of hold slack (fast Liberty), no routing violation, 711 cells apart from taps and fill and 114 flip-flops (`make flow`, then the flow bench). The logic bench now takes about 28 s and the flow bench 4.4 CPU-minutes, on a machine shared with other runs.

### 8.2 Charge at NF with the sensor in place

The model's finite-gain term left C_X out of the probe cycles, and the window noise was a voltage at NF scaled by C_NF + C_X, which would have given 4.6 fC rms a coupling at 20 pF (tt). The finite-gain term now takes C_X in every cycle, and the picofarad window noise comes from .noise runs of benches/chargenoise.sp at 0.2 pF, 2 pF and 20 pF, over the stretched window of 1.5 µs. benches/slope.sp runs the macro at M = 8 with the sensor's capacitance on NF and its plate held by the bench, three sensor cycles, one C_O coupling and two sensor cycles, and gives the slope and residue with the sensor in place. The following table gives the figures at 20 pF (model bench, `signoff sim signoff/dacite.toml model --corner CORNER --samples 0`, extracted core, on the branch before the circuit's merge).

| Figure at 20 pF | tt | ss_cold | ff_hot |
|---|---|---|---|
| Charge noise a coupling, total (S3, S4, window) | 1054 aC (297, 87, 1007) | 896 aC (262, 82, 853) | 1261 aC (342, 94, 1210) |
| Slope, rising and falling | 4.594 fF/V, 4.610 fF/V | 4.697 fF/V, 4.716 fF/V | 5.675 fF/V, 5.709 fF/V |
| Finite-gain part of the slope | 3.295 fF/V | 3.358 fF/V | 4.229 fF/V |
| k·(1 + Q_X/Q_O)/(2·C_INT) (DR-22) | 0.229 % | 0.192 % | 0.352 % |
| Residue per stretched cycle | −1.9 aC | −0.57 aC | −41.1 aC |

The first slope deck held the sensor's plate on the string's V_LO tap through S1 and S1H. The C_O coupling's VP step through the string's own switches moved V_LO, and 20 pF turned that into 1.4 % of the C_O packet arriving one and two windows late, which read as −843 aF/V at tt. The first window after the reset also carried −110 aC to −157 aC, because S4 opened only 100 ns before S3. The plate is now held by the bench and the first cycle is discarded. With the plate on the string the noise was a third lower (657 aC against 1008 aC at 20 pF, tt), because about 10 kΩ behind the plate cuts the OTA's noise gain above 1 MHz. The noise runs keep the bench-held plate, which gives the larger figure. A slope run at reltol 1e-6 moved the slope by 0.16 % and the residue by 0.03 aC at tt.

The DR-22 term misses its 0.15 % at every corner. Finite gain is 72 % to 74 % of the slope, so the term needs about 81 dB of OTA gain or a smaller remaining part. At ff_hot C_O is 173.5 fF, so a 20 pF packet at V_P/100 is 1.15 times a C_O packet, against architecture section 13's "never more than a C_O packet", and D is capped at 32767 with N of 28464 to 28576.

### 8.3 Picofarad sweep at 0.2 pF and ff_hot

The model's picofarad sweep with full-scale counts gives a worst error of 0.209 % at tt, 0.189 % at ss_cold and 0.744 % at ff_hot, the last at 0.2 pF (model bench as in 8.2). At 2 pF it gives −0.059 %, −0.044 % and −0.075 %, and at 20 pF −0.209 %, −0.189 % and −0.326 %. Over 20 noise seeds the 0.2 pF error at ff_hot has a mean of −0.83 % and σ of 0.29 %. Each stretched cycle at ff_hot carries about −41 aC, nearly the same at 0.2 pF (−42.4 aC) and at 20 pF (−40.7 aC), which matches the 32 pA of leakage that the settle deck finds at NF, integrated over the 1.5 µs window. Against Q_X = 0.44 fC at 0.2 pF the harmonic mean leaves −(e/Q_X)². Copies of slope.sp with the timing scaled down gave −23.1 aC at M = 4 and −13.3 aC at M = 2 (0.2 pF, ff_hot), which would leave about 0.28 % and 0.09 %. A sensor of 0.2 pF puts only 1.2 pF at NF and does not need M = 8, so the stretch chosen by C_X is the likely fix, but the model's block runs are at M = 8 alone and that has not been run. The two-mode solution gives 0.183 % at 0.2 pF, ff_hot. The row pf_ratio_err_model is listed in signoff/pending.

Over 20 seeds the 0.2 pF error spreads by σ = 0.25 % at tt (largest 0.56 %) and 0.23 % at ss_cold (largest 0.49 %), so at those corners the 0.2 pF point meets 0.5 % on the bench's seed and not by margin. At 20 pF the spread is 0.010 % to 0.013 %.

### 8.4 Second amplitude and buffer

The first buffer was a single stage. VP was 0.198 % of its step from its final value when S4 opened at tt, because a follower's output resistance is near 1/gm (about 2.5 kΩ) and the integrator keeps drawing charge through C_X while it settles (τ about 175 ns). dac_xbuf is now a folded-cascode first stage with a common-source second stage and Miller compensation. A 6 pF Miller capacitor left 0.031 % at ss_cold, and 4 pF leaves 0.0011 %. An output stage of 80 µA made the buffer draw 201.8 µA at ff_hot, and seven fingers (70 µA) bring it to 189.6 µA. Reading VP where S4 crosses half its swing caught the S3 and S4 edges kicking XDRV through C_X and gave 0.21 % for a VP settled to 0.003 %, so the buffer deck reads VP 2 ns before the S4 pin moves. A K deck that moved between three operating points with alter lost the earlier points' vectors, and it now uses one .dc sweep of STEP and AMP.

A span of wide resistors inside the narrow string of the femtofarad mode moved V_P by +1.19 % at ss_cold and −1.20 % at ff_hot against the narrow string, because the kit's width shift at those corners moves narrow and wide resistors differently. Every resistor of the string was then made the same wide unit (w=5.73 l=5.56), with the span cells as 3 by 3 arrays of it, which kept V_LO and V_P within 0.05 mV of the narrow string. That string held 341 resistors, and the settle deck at tt no longer finished within sign-off's 30 minutes (1801 s of user time; a run with the buffer removed had used 12.5 minutes of CPU without finishing when it was stopped, against about 10.7 minutes for the whole deck before), and the femtofarad packet's transistor run took 21 % longer. Outside the span five units are now one device of five times the length, and each span cell one device of nine units' area, 45 resistors in all. The span cell is drawn 3 % short, which brings V_P within 0.2 % of the all-unit string at every corner (198.58 mV at tt against 198.45 mV, `signoff sim signoff/dacite.toml kratio --corner CORNER`).

With PF low the femtofarad figures at tt moved within the packet deck's known tolerance (ratio_err_pct 0.1402 % against 0.1474 %, residue −0.46 aC against −0.28 aC), on the all-unit string. Over ten mismatch samples at tt the buffer's offset spreads by 6.4 mV σ (−4.8 mV to +18.1 mV). It cancels in K and in each window, but it is the step that DR-23's selection delay must let settle, and it is larger than that review assumed. A 200 mV step on ODRV alone with PF high leaves 0.0099 % at ss_cold (scratch deck), which leaves no margin there.

### 8.5 Picofarad packets and runs

benches/harness_pf.sp runs the macro with the picofarad controller (rtl/dacite_cosim_pf.v, pf high, M = 8), PF held high and AMP from the controller, and includes the same benches/system.sp as the femtofarad harness, so a mismatch sample is the same chip in both. The packet bench reads the picofarad packets with K, and pf_packet_20p and pf_packet_2p fit the model beside them from the block runs of the same chip, the picofarad ones included. The following table gives the first runs at tt (extracted core, `signoff sim signoff/dacite.toml BENCH --corner tt`, on the string of 341 resistors of 8.4).

| Figure at tt, D = 2, M = 8 | 2 pF | 20 pF |
|---|---|---|
| Forward mode | −0.012 % | +0.814 % |
| Reverse mode | −0.170 % | +0.347 % |
| Harmonic mean | −0.091 % | +0.580 % |
| Two-mode solution | −0.091 % | +0.580 % |
| Model beside it, harmonic mean | −0.090 % | −0.207 % |
| Bench time, block runs included | 1110 s | 600 s |

At 2 pF the model follows the transistors within 0.001 %. At 20 pF both modes read high, which a residue common to every coupling would not do, and the model does not show it. The record shows the cause. The unselected sensor plate hangs on the unbuffered V_LO tap through S1H, and XDRV moves by +16.25 µV across each forward C_O window and by −5.04 µV across each reverse one (20 pF record at tt). With 20 pF that is 325 aC and −101 aC against a C_O packet of 39.7 fC, or 0.82 % and 0.25 %, which is the forward mode's +0.81 % and most of the reverse mode's +0.35 %. The tap is kicked when the buffer's input moves between taps at the integrated edge, and with 20 pF behind its 7 kΩ it recovers with about 150 ns, so some 6 time constants later, when S4 opens, part of the kick is still on the plate. The femtofarad mode has the same kicks, but its 10 fF sensor turns them into a few attocoulombs.

A 100 kΩ resistor between the V_LO tap and the hold line of S1H and S2H was tried in a scratch copy, to filter the kick. The plate then settled with 2 µs each time the selection handed it from the buffer to the hold line, and it moved by −66 µV across each C_O window: the modes read −3.53 % and +2.56 %, 0.57 % after the harmonic mean, and the packet bench's same-chip check failed by 10 nV in the reset. It was not kept. A stiffer string, a hold line of its own or a buffer input that does not load the tap are the fixes left to try. The held C_O edges of the 20 pF record read 147 fF, 187 fF, 197 fF and 199 fF at 110 ns, 400 ns, 700 ns and 900 ns after the edge, against 200.3 fF from the history block run, because the OTA and S3 settle 21 pF at NF slowly. The selection moves 125 ns after VP's held fall, so no held edge can settle in this record, and the picofarad packet takes C_O from the block run. The first run, with C_O read from the record at 900 ns, gave +0.12 %.

A conversion at 7.2 pF (convert_pf, tt) gives n_fwd = 5 and n_rev = 6 against K·D·C_O/C_X = 5.56, a count error of 0.56, and 0.741 mW with the buffer on. The held edge there reads C_O as 200.26 fF. wake_pf, with PF high until PD_N falls in the middle of a conversion at 7.2 pF, gives 0.034 µA at ff_hot. The loop with 20 pF at NF and PF high (loop_pf) keeps 100.3°, 97.7° and 98.9° of phase margin at tt, ss_cold and ff_hot, crossing at 11 MHz to 17 MHz. A margin above 90° points to a zero from the 21 pF behind the switches' resistance, which was not traced further. The loop decks now sweep from 1 Hz, because with 20 pF at NF the reset state's first pole falls below 1 kHz and the start-phase check failed there. The femtofarad loop still gives 69.30° at tt.

### 8.6 CI time with the picofarad mode

The whole .ci/run, in a clean clone of commit dde77ad with an empty HOME, took 45.9 minutes and 265 CPU-minutes on eight cores. Two other simulations shared the machine for its first quarter hour. dac_core ended SIGNOFF PASS and dacite SIGNOFF FAIL, only because model_mismatch_2f, listed in signoff/pending, no longer failed: the picofarad blocks sit before and inside the macro, so every mismatch sample now draws other devices, and on the new chips the row's worst sample is 0.389 % and residue_sigma is 8.79 aC (15.5 aC before). The row was taken out of signoff/pending. The following table gives each bench's time from the same run, read from its run folder as in 6.16.

| Bench | Runs | Each run | Sum |
|---|---|---|---|
| packet | 3 corners, 5 samples | 777 s to 1012 s | 119.0 min |
| settle | 3 corners | 848 s to 893 s | 43.4 min |
| pf_packet_20p | 3 corners | 433 s to 477 s | 23.1 min |
| convert | 3 corners | 351 s to 460 s | 20.7 min |
| model | 3 corners | 280 s to 299 s | 14.6 min |
| pf_packet_2p | tt | 770 s | 12.8 min |
| residue | 10 samples | 47 s to 67 s | 9.6 min |
| convert_pf | tt | 228 s | 3.8 min |
| compnoise, wake, flow, xbuf, kratio, wake_pf, logic, ota, loop_pf, loop, startup, coupling | 44 | 0 s to 162 s | 13.5 min |
| faults, four | 8 | 2 s to 478 s | 8.3 min |

The next run, of commit cc9a745 with that row removed and nothing else on the machine, took 42.7 minutes and 247 CPU-minutes and ended SIGNOFF OPEN for dacite, with only the rows of signoff/pending missed, and SIGNOFF PASS for dac_core. The packet and conversion decks took 45 % and 60 % longer than in 6.16, part of it from the load and part from the new blocks: the packet's transistor run took 21 % longer on the all-unit string in a side-by-side run (8.4). The picofarad benches add about 42 CPU-minutes. The settle rows hold at every corner, settle_error at ss_cold at 0.0099 % against 0.01 %, and settle_tolerance at ss_cold rose from 0.016 µV to 0.19 µV against 0.3 µV. The loop's phase margin at ss_cold fell from 62.7° to 61.4°. Neither was traced. CI is over its budget, and ci_budget in signoff/pending holds it.

Each picofarad deck has a run-time target, set from its first runs at tt with some margin. The following table gives them against the times of the same run.

| Deck | Runs in CI | Target a run | Time a run |
|---|---|---|---|
| pf_packet_20p, block runs included | 3 | 8 min | 7.2 min to 7.9 min |
| pf_packet_2p, block runs included | 1 | 15 min | 12.8 min |
| convert_pf | 1 | 5 min | 3.8 min |
| xbuf | 3 | 1 min | 27 s to 40 s |
| wake_pf | 1 | 1 min | 38 s |
| kratio | 13 | 10 s | 3 s to 8 s |
| loop_pf | 3 | 10 s | 5 s to 6 s |

Every target is met, and the picofarad runs take about 42 CPU-minutes in all, with the model bench's picofarad block runs. The packet at 2 pF and the conversion at 7.2 pF run at tt alone for that reason.
