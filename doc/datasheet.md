# dacite-ratio datasheet

dacite-ratio is a power-gated, ratio-type capacitance-to-digital hard macro on SKY130 (sky130A) for a femtofarad capacitive sensor. It balances charge packets of the sensor C_X against an on-chip 200 fF MIM reference C_O on a 2 pF auto-zeroed integrator, and returns two 15-bit counts from which C_X/C_O follows by the harmonic mean of a forward and a reverse mode. The result is untrimmed.

## 1. Function

Every coupling cycle lasts four periods of the 8 MHz clock (500 ns). The integrator is reset by S3 while S1 or S2 selects the sensor drive XDRV or the reference drive ODRV, and then integrates exactly one edge of the 200 mV pulse VP through the selected capacitor onto C_INT. The comparator samples the integrator output VL and the controller chooses the next capacitor, so that VL is held at the comparator's trip point. After D couplings of C_O and N of C_X the packets balance, D·C_O·V_P = N·C_X·V_P within one C_X packet.

The forward mode integrates C_X on rising edges and C_O on falling edges, and the reverse mode swaps the edges. The comparator's reference moves by half a C_O packet with the mode (V_TF = 59/180 and V_TR = 61/180 of VDD against V_CM = 6/180), which centres VL's dwell on the same level in both modes. Charge that depends on VL, from the OTA's finite gain and the switches' injection, then cancels between the modes, and so does a constant charge per coupling to first order. C_X is given by

C_X = 2·D·C_O / (N_fwd + N_rev).

`python3 -m dacite.cx --n-fwd N_FWD --n-rev N_REV --d-set D --c-o 200f` prints C_X in fF and the ratio. It fails on a count outside 1 to 32767, a missing argument or a capacitance it cannot read. With `--mode pf` it applies K = 100 for the picofarad mode (section 8), where C_X = 2·K·D·C_O/(N_fwd + N_rev).

The harmonic mean leaves −(e/Q_X)² of a charge e common to every coupling, with Q_X = C_X·V_P. With a = N_fwd/D and b = N_rev/D, the forward mode gives N_fwd·(Q_X + e) = D·(Q_O − e) and the reverse mode N_rev·(Q_X − e) = D·(Q_O + e), whose solution

C_X/C_O = (2 + a + b)/(a + b + 2·a·b)

is exact for such a charge. dacite.cx prints it beside the harmonic mean as ratio_two_mode and c_x_two_mode_ff. The harmonic mean stays the figure that the specification's rows judge, and section 7 gives both.

## 2. Pins

The analog macro (cell dacite) has the pins in the following table. Logic inputs come from sky130_fd_sc_hd__buf_2 buffers driven by the controller. PF is driven by the level above, which sets the controller's pf alike.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V |
| PD_N | in | Low powers down the bias, OTA, comparator and all three strings |
| S1, S2 | in | High selects the sensor or the reference drive; low holds that drive at V_LO |
| S3, S4 | in | High closes the integrator's reset switch or its output switch |
| STEP | in | VP at its high level when high, at V_LO when low |
| PF | in | High selects the picofarad mode: the buffer drives VP and the string's step switches stay open |
| AMP | in | High sets VP's high level to V_HI2 = V_LO + V_P/100 instead of V_HI |
| STRB | in | Comparator strobe, rising edge |
| REV | in | Reverse mode: reference V_TR when high, V_TF when low |
| CMP | out | High when VL was above the reference at the last strobe |
| XDRV | analog out | Drive of the sensor's excitation electrode |
| NF | analog | Summing node, to the sensor's sense electrode |
| OUT, OUTS | analog | OTA output and the switch side of S3 and S4, joined at the top level |

The controller (rtl/dacite_ctrl.sv, module dacite_ctrl) has the pins in the following table.

| Pin | Direction | Function |
|---|---|---|
| clk | in | 8 MHz clock |
| rst_n | in | Asynchronous reset, low active |
| pd | in | High powers the macro down at the next rising clock edge |
| start | in | High for one period starts a conversion when ready is high |
| d_set[14:0] | in | D, the C_O couplings of each mode (1 to 32767) |
| pf | in | Picofarad mode, sampled while idle |
| stretch[1:0] | in | M = 1, 2, 4 or 8 clock periods a phase in the picofarad mode, sampled while idle |
| cmp | in | From CMP |
| pd_n, s1 to s4, step, strb, rev, amp | out | To the macro's pins; amp is high through every C_X coupling of the picofarad mode |
| n_fwd[14:0], n_rev[14:0] | out | N of each mode, held until the next start |
| ready | out | The macro is awake and the integrator reset |
| busy | out | A conversion is running |
| done | out | The last conversion ended with both counts valid |
| err | out | The last conversion failed: d_set = 0, a trip search over 256 cycles, or N over 32767 |

## 3. Operating conditions

The macro was simulated over the conditions in the following table.

| Condition | Range |
|---|---|
| Supply VDD | 1.62 V to 1.98 V |
| Temperature | −40 C to 125 C |
| Clock | 8 MHz, 50 % duty |
| Sensor C_X | 2 fF to 20 fF, an ideal capacitor between XDRV and NF |
| Parasitic at NF | 1 pF to VSS, from the sensor |
| Reference C_O | 200 fF cap_mim_m3_1 inside the macro |

## 4. Electrical characteristics

The following table gives the specification's limits and the worst figure at each corner, from the whole `signoff run signoff/dacite.toml` of CI. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, −40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 125 C, resistors and capacitors low). The integrator core is simulated from its extraction (capacitance only); the bias, strings, gate drivers and comparator are schematics with junction areas and estimated wire loads. The sign-off report's own table marks every row of this configuration, which is of kind models, "met on the schematic" even though its notes name the core as simulated from its extraction, so the Source column here, not that label, gives each figure's source.

| Characteristic | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Count error at 20 fF, D = 2, forward | at most 1 count | 0.97 | 0.07 | 0.35 | extracted core |
| Count error at 20 fF, D = 2, reverse | at most 1 count | 0.03 | 0.93 | 0.35 | extracted core |
| Packet ratio error at 10 fF after the harmonic mean | at most 1.0 % (0.5 % at tt) | 0.142 % | 0.114 % | 0.124 % | extracted core |
| The same over 5 mismatch samples at tt | at most 0.5 % | 0.098 % to 0.142 % | | | extracted core |
| Ratio error from 2 fF to 20 fF, full 15-bit counts | at most 0.5 % | 1.098 %, missed | 0.991 %, missed | 1.205 %, missed | model |
| Ratio error at 2 fF, full 15-bit counts (stretch) | at most 0.2 % | 1.098 %, missed | 0.991 %, missed | 1.205 %, missed | model |
| Ratio error at 2 fF, one seed in each of 5 mismatch samples at tt (design target) | at most 0.5 % | 0.021 % to 0.515 %, missed | | | model |
| Model against transistors, 10 fF packet | at most 0.3 % | 0.048 % | 0.016 % | 0.038 % | model and extracted core |
| Residue spread with C_X removed, 10 mismatch samples at tt (design target) | at most 6 aC σ | 8.79 aC, missed | | | extracted core |
| OTA DC gain in the integrator | at least 66 dB | 76.2 dB | 76.0 dB | 74.0 dB | extracted core |
| OTA DC gain at 1.62 V and 1.98 V | at least 66 dB | 74.9 dB | 76.0 dB | 67.6 dB | extracted core |
| Integrator loop phase margin | at least 60° | 69.4° | 61.4° | 69.6° | extracted core |
| Comparator input-referred noise (.noise estimate) | at most 200 µV rms | 107 µV | 85 µV | 150 µV | schematic |
| Bias current after a ramp and after release, lesser | at least 1 µA | 10.2 µA | 6.8 µA | 16.0 µA | schematic |
| PD_N release to ready, bias within 1 % and integrator reset | at most 5 µs | 3.0 µs | 3.0 µs | 3.0 µs | extracted core |
| Active power at 1.8 V, 27 C | at most 1.5 mW | 0.55 mW | | | extracted core |
| Powered-down current at 125 C (stretch) | at most 1 µA | | | 0.034 µA | extracted core |

Each model figure of the ratio error from 2 fF to 20 fF is |mean| + 3σ of the error over 30 conversions with full-scale counts, each with the charge noise of its own seed, at the worst C_X, which is 2 fF at every corner. One conversion at 2 fF scatters by 0.355 % rms at tt, so both 2 fF rows fail on that spread, and of the C_X simulated the ratio error meets 0.5 % in this sense from 5 fF up at tt and ss_cold and from 7 fF up at ff_hot. Section 7 gives the mean and spread at each C_X. The mismatch row holds one noise seed in each sample.

The counts at 20 fF are 21 and 20 at tt, 23 and 22 at ss_cold, and 17 and 17 at ff_hot, against 20.03, 22.93 and 17.35, where C_O is 200.3 fF, 229.3 fF and 173.5 fF as the same runs measure it. With D = 2 quantization alone leaves up to one count. The model's error at each C_X is plotted in section 7. The residue's spread under mismatch is 8.79 aC against the 6 aC aimed at (section 7, doc/design_notes.md 7). The controller's bench around the model reports no failed check, the reset test in Icarus no unknown output, and the routed controller 32.34 ns of setup slack (slow Liberty) and 0.184 ns of hold slack (fast Liberty) with a 5 % derate and no routing violation.

## 5. Timing

A coupling cycle follows the controller's clock as in the following table, in ns from the start of its first period (P1).

| Event | Rising-edge coupling | Falling-edge coupling |
|---|---|---|
| S1 or S2 selects, S3 closed, VP at V_LO | 0 | 0 |
| S3 opens, then S4 closes | 62.5 | 250 |
| Integrated VP edge | 125 | 312.5 |
| STRB | 187.5 | 375 |
| S4 opens, then S3 closes | 250 | 437.5 |

In the picofarad mode each period lasts M clock periods, and the selection moves one clock period after the later of S3 closing and VP falling. The following table gives the cycle at M = 8 in ns from the start of P1 (logic bench).

| Event | Rising-edge coupling | Falling-edge coupling |
|---|---|---|
| S3 opens, then S4 closes | 500 | 2000 |
| Integrated VP edge | 1000 | 2500 |
| STRB | 1500 | 3000 |
| S4 opens, then S3 closes | 2000 | 3500 |
| Next selection | 2625 | 3625 |

A conversion runs, for each mode, two cycles of integrator reset, a trip search of a probe cycle and the couplings up to the first call for C_O after a C_X coupling (at most 256 cycles), and then N + D counted cycles. Its length is therefore (N_fwd + N_rev + 2·D + 4)·500 ns plus the two searches, each of which walks VL from the reset level to the trip point (about 10 mV) in C_X packets, a handful of cycles at 20 fF and about 50 at 2 fF. With full-scale counts (N near 32000) a conversion takes 32 ms to 35 ms, and with D = 2 at 20 fF 31 µs at tt, 34 µs at ss_cold and 27 µs at ff_hot from start to done (convert bench, extracted core). The picofarad mode at M = 8 takes eight times as long.

## 6. Wake-up and power-down

After pd falls the controller raises PD_N, keeps S3 and S4 closed so that C_INT is shorted, and raises ready 24 clock periods (3 µs) later. The bias reaches 1 % of its final current, V_CM settles within 0.1 mV and VL within 0.1 mV before ready at every corner. The table gives the times from the release of PD_N (extracted core).

| Event | tt | ss_cold | ff_hot |
|---|---|---|---|
| Bias within 1 % | 0.08 µs | 0.14 µs | 0.08 µs |
| V_CM within 0.1 mV | 1.03 µs | 1.43 µs | 0.74 µs |
| VL within 0.1 mV | 1.06 µs | 1.46 µs | 0.76 µs |
| ready | 3.00 µs | 3.00 µs | 3.00 µs |

ready therefore sets the wake time. A start before ready is ignored.

With pd high every path from VDD to VSS in the macro is cut, the strings included. The macro then draws 0.028 µA at ff_hot (1.98 V, 125 C), read over the last microsecond of a power-down that follows a conversion. A pd during a conversion ends it at the next rising clock edge with busy low and no done, and the counts must not be used.

The plot shows V_CM and ready at the first release of PD_N in the wake bench's record at each corner.

![Wake-up at each corner](wake.png)

## 7. Range of C_X and the choice of d_set

N counts C_X couplings, so the count resolution is 1/N of C_X/C_O and D sets it. A mismatch residue can move one mode by several per cent at 2 fF, so d_set is best found from a short conversion at the smallest C_X of the sensor (C_min): with a trial D near 8000·C_min/C_O, a quarter of full scale, the larger count N_max gives d_set = floor(0.97·32767·D/(N_max + 1)). The 3 % covers the charge noise, which leaves the larger count of the full conversion at 2 fF 1.0 % rms from its mean of 96.6 % of 32767, and at most 99.1 % in 200 seeds (model fitted at tt, a scratch run). Every C_X above C_min then stays below 32767. The model's sweep makes exactly this choice at each C_X. A d_set that lets N pass 32767 ends the conversion with err.

A constant residue e per coupling leaves −(e/Q_X)² after the harmonic mean, where Q_X = C_X·V_P, so the error grows as 1/C_X² below 2 fF. The counts also give the two-mode solution C_X/C_O = (2 + a + b)/(a + b + 2·a·b), with a = N_fwd/D and b = N_rev/D, which removes a residue common to every coupling. `python3 -m dacite.cx` prints it beside the harmonic mean, which stays the specification's figure. Above 20 fF the C_O packet is less than ten C_X packets, and the specification does not cover that range.

Under mismatch the residue spreads 8.79 aC σ at tt (residue bench, ten samples, extracted core), against 0.4 aC to 1.2 aC in the nominal corners. The following table gives the model's error at 2 fF with full-scale counts in each of the five mismatch samples of CI's run at tt, each fitted to the block runs of its own chip in the packet bench (model, fitted on the extracted core).

| Sample | Harmonic mean | Two-mode solution |
|---|---|---|
| 1 | −0.021 % | −0.019 % |
| 2 | −0.515 % | −0.511 % |
| 3 | +0.318 % | +0.318 % |
| 4 | +0.050 % | +0.083 % |
| 5 | −0.402 % | −0.270 % |

These figures come from `signoff sim signoff/dacite.toml packet --corner tt` with five samples, one noise seed in each. What remains in each sample is mostly the charge noise of its seed. Before the picofarad blocks were added, the same seeds drew other chips, with residues up to 31 aC: the harmonic means then spread from −0.511 % to +0.202 % and the two-mode solutions from −0.361 % to +0.216 %, the two-mode solution taking away the residue's square where it dominated (doc/design_notes.md 6.14).

The charge noise a coupling is 400 aC rms at 2 fF and tt (325 aC at ss_cold and 493 aC at ff_hot), from .noise runs of the OTA's noise at NF when S3 opens and over the window, and S4's kT/C (doc/design_notes.md 6.11). A first-order charge balance does not shape it, so it adds over the N + D couplings of each mode and sets the spread of one conversion. The following table gives the model's error with full-scale counts over 30 noise seeds (`signoff sim signoff/dacite.toml model --corner CORNER`, model fitted on the extracted core).

| C_X | tt, mean | tt, σ | tt, \|mean\| + 3σ | ss_cold, \|mean\| + 3σ | ff_hot, \|mean\| + 3σ |
|---|---|---|---|---|---|
| 2 fF | +0.032 % | 0.355 % | 1.098 % | 0.991 % | 1.205 % |
| 3 fF | +0.024 % | 0.239 % | 0.740 % | 0.670 % | 0.826 % |
| 5 fF | +0.009 % | 0.146 % | 0.446 % | 0.407 % | 0.505 % |
| 7 fF | −0.003 % | 0.110 % | 0.332 % | 0.306 % | 0.381 % |
| 10 fF | −0.007 % | 0.077 % | 0.238 % | 0.224 % | 0.256 % |
| 14 fF | −0.012 % | 0.055 % | 0.178 % | 0.163 % | 0.192 % |
| 20 fF | −0.021 % | 0.037 % | 0.131 % | 0.126 % | 0.150 % |

The specification's 0.5 % from 2 fF to 20 fF is therefore failing below 5 fF at every corner and at 5 fF at ff_hot. Cutting the charge noise needs an OTA with several times its present load capacitance and current, which three trial changes did not reach without losing phase margin, gain or settling (doc/design_notes.md 6.22).

The model's mean error with full 15-bit counts, with the band of three standard deviations over the 30 seeds, is plotted below for each corner, from the same model runs. At 2 fF the transistor packet with D = 2 (`make packet-2f`, tt, extracted core) gave −0.944 % forward, −0.160 % reverse and −0.553 % after the harmonic mean, where the model fitted in the same run gave −0.500 %, −0.123 % and −0.312 %. Such a short conversion holds only two C_O couplings a mode, over which VL's dwell does not average out, and it is not how the macro is meant to be used at 2 fF. With D = 8 (`make packet-2f-d8`, about 800 C_X couplings a mode, tt, nominal, extracted core, 102 minutes on one thread and outside CI) the transistors give −0.685 % forward, +0.127 % reverse, −0.281 % after the harmonic mean and −0.279 % by the two-mode solution, and −0.174 % after the harmonic mean of the counted couplings alone. The model fitted at tt, without its charge noise, gives −0.214 % and −0.107 % on the same sequence. The harmonic means agree within 0.07 %, but each mode still differs by 0.3 % to 0.45 % of opposite sign, about 1.7 aC a C_X coupling that comes only with the sensor present and has not been traced (doc/design_notes.md 6.17).

![Model ratio error at each corner](model_error.png)

One conversion at 20 fF with D = 2 and tt is shown below. VL is read against V_CM, and the dashed line marks the change to the reverse mode, after which VL dwells below the raised trip point.

![VL during one conversion](conversion_vl.png)

## 8. Picofarad mode

With PF high the macro measures sensors of 0.2 pF to 20 pF, such as capacitive pressure sensors. Every C_X coupling then steps VP by V_P2 = V_P/K, with K = 100, while every C_O coupling keeps V_P, so a C_X packet is never much more than a C_O packet and the counts give C_X/C_O = K·D/N (harmonic mean of the two modes as in section 1). `python3 -m dacite.cx --mode pf` applies K. The sensor's parasitic at NF is taken as 1 pF, as in the femtofarad mode.

V_P2 comes from a span of the pulse string, V_HI2 = V_LO + V_P/100. The V_P span is 29 equal cells, 9 in series, one across 9 more in series and 10 in parallel from V_HI2 to V_LO, so K is a ratio of counts, and the cells sit in one common-centroid array. With PF high a two-stage buffer (dac_xbuf) drives VP from the tap that STEP and AMP select, and the string's own step switches stay open. With PF or PD_N low the buffer is powered down and cut off from VP. The controller stretches each clock period of a coupling to M periods (stretch[1:0], M = 1, 2, 4 or 8), raises amp through every C_X coupling, and moves the selection one clock period after S3 closes, or after VP falls where that is later, so that the step of the buffer's offset on the newly selected plate settles before S3 opens (DR-23). The benches use M = 8, which makes a coupling 4 µs long. pf and stretch are read only while the controller is idle.

The following table gives the picofarad mode's characteristics from the whole `signoff run signoff/dacite.toml` of CI (extracted core, the other blocks from their schematics).

| Characteristic | Target | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| K against 100 (kratio) | within 0.1 % | −0.0001 % | +0.008 % | −0.001 % | schematic |
| K over 10 mismatch samples (kratio) | at most 0.1 % σ | 0.059 % | | | schematic |
| VP from its final value when S4 opens, 21 pF on XDRV, M = 8 (xbuf) | at most 0.01 % | 0.0001 % | 0.0010 % | 0.0009 % | schematic |
| Buffer supply current (xbuf) | at most 200 µA | 117 µA | 75 µA | 190 µA | schematic |
| Loop phase margin with 20 pF at NF, reset and integrate (loop_pf) | at least 60° | 104.0° | 100.9° | 102.6° | extracted core |
| Packet at 20 pF, D = 2, M = 8, harmonic mean (pf_packet_20p) | at most 0.5 % | 0.333 % | 1.021 %, missed | 0.172 % | extracted core |
| Packet at 2 pF, D = 2, M = 8, harmonic mean (pf_packet_2p) | at most 0.5 % | 0.091 % | | | extracted core |
| Conversion at 7.2 pF, D = 2, count error (convert_pf) | at most 1 count | 0.56 | | | extracted core |
| Active power at 1.8 V, 27 C, 7.2 pF, buffer on (convert_pf) | at most 1.5 mW | 0.757 mW | | | extracted core |
| Powered-down current with PF high before power-down (wake_pf) | at most 1 µA | | | 0.034 µA | extracted core |
| Model ratio error from 0.2 pF to 20 pF, full-scale counts (model) | at most 0.5 % | 0.227 % | 0.193 % | 0.727 %, missed | model |

The model's error at ff_hot is set at 0.2 pF by about 41 aC of leakage at NF over each 1.5 µs window, which leaves −(e/Q_X)² against a packet of 0.44 fC. A sensor of 0.2 pF does not need M = 8, and a shorter stretch would cut that charge in proportion, but the model's block runs are made at M = 8 alone (doc/design_notes.md 8.3). The charge noise per coupling is 423 aC rms at 0.2 pF and 1487 aC rms at 20 pF at tt (model, from .noise), most of it the OTA's noise at NF held when S3 opens and over the window.

At 2 pF the transistor packet reads −0.012 % forward and −0.170 % reverse, and the model fitted beside it agrees within 0.005 %. At 20 pF both modes read high at tt and ss_cold (+0.49 % and +0.18 % at tt, +1.26 % and +0.78 % at ss_cold), where the model gives −0.21 % and −0.12 %. The unselected sensor plate hangs on the unbuffered V_LO tap through S1H, and the tap is kicked when the buffer's input changes taps at the integrated edge. With 20 pF behind the tap's 7 kΩ the plate has not settled when S4 opens, and in the first 20 pF record it moved by 16 µV across each forward C_O window, 0.8 % of a C_O packet (doc/design_notes.md 8.5). This is not fixed. C_O for the picofarad packets is taken from the history block run of the same chip, because a held C_O edge with 20 pF at NF is still settling when the selection moves. A conversion at 7.2 pF with D = 2 gives n_fwd = 5 and n_rev = 6 against K·D·C_O/C_X = 5.56.

## 9. Power

The analog macro draws 0.55 mW during a conversion at 1.8 V and 27 C (tt, extracted core), and 0.76 mW in the picofarad mode, where the buffer draws 117 µA. The powered-down current at ff_hot is 0.034 µA in both modes. The targets of the design were 1.0 mW active and 0.3 µA powered down at ff_hot, and the specification allows 1.5 mW and 1 µA. The controller's power was not simulated.

## 10. Layout

The integrator core (OTA, switches with their dummies, and the 7 by 7 array of 100 fF units with C_INT, C_O and a ring of dummies) is drawn by layout/core.py: 182.6 µm by 103.5 µm (18 888 µm²), passed through DRC and LVS, and extracted with capacitance for every macro bench. The bias, strings, gate drivers and comparator are not drawn. The controller, through the stock OpenROAD flow on sky130_fd_sc_hd, is 120.1 µm by 120.1 µm with 631 cells, routed without violations.

![Integrator core](dac_core_layout.png)

![Controller, routed](dacite_ctrl_layout.png)

## 11. Limits of what was simulated

What was simulated, and what was not, is listed below.

- The integrator core is drawn and extracted with capacitance only. The bias, strings, gate drivers and comparator are schematics with estimated wire loads, and their layout is not drawn.
- Three extracted coupling figures exceed the project's own budget: ODRV into NF (352 aF, the fringe inside the C_O units, in parallel with C_O and measured with it) and each S3 and S4 gate into NF and VL (12.65 aF, the switch's own fringe, equal within 0.01 aF between each switch and its dummy).
- Comparator noise, and the integrator's charge noise that the model adds to every coupling, are estimates from .noise, since ngspice has no periodic noise analysis and its devices are silent in transient. Every transistor conversion is noiseless.
- The transistor conversions in CI use D = 2 at 10 fF and 20 fF. One transistor packet at 2 fF with D = 8 was run outside CI, at tt only (section 7). Full 15-bit conversions, and every C_X from 2 fF to 20 fF, are simulated only by the model, fitted at each corner.
- Mismatch is simulated at tt only: five samples of the packet and the model, and ten of the residue bench and of K, in CI, and ten packet and conversion samples on other seeds outside it (doc/design_notes.md 5.3). In a mismatch sample the model's block runs instantiate the macro as the packet deck does, so they hold the same chip. The residue's spread over mismatch, 15.5 aC sigma against the 6 aC aimed at, is not cut (doc/design_notes.md 7, signoff/pending).
- The crossings of the supply, temperature and process ranges were run outside CI. The settling target is missed at ff, 125 C, 1.98 V with resistors and capacitors high (0.027 % against 0.01 %), and no row of the specification is missed there.
- The conversion decks run at reltol 1e-4, where the packet figure moves by 0.033 % against 1e-5.
- The controller is simulated at the logic level in the conversions. Its gate-level netlist and the routed block are timed by OpenSTA only, and the controller's power is not simulated.
- The picofarad mode is simulated on transistors in one packet at 20 pF at every corner, one at 2 pF at tt and one conversion at 7.2 pF at tt, all with D = 2 and M = 8 and without mismatch. The integrator's own settling with 20 pF at NF has no deck, and the buffer's noise through C_X is in no noise run. Full-scale conversions from 0.2 pF to 20 pF are simulated only by the model, whose block runs are made at M = 8.
