# dacite-ratio

dacite-ratio is a power-gated, ratio-type capacitance-to-digital hard macro on SKY130 for an automotive capacitive-sensor chip. It measures a femtofarad sensor capacitor C_X against a 200 fF cap_mim_m3_1 reference C_O by charge balancing on a 2 pF auto-zeroed integrator. A 200 mV pulse couples one capacitor's packet into the integrator in every 500 ns cycle, and the comparator chooses which capacitor couples next. After D couplings of C_O against N of C_X the ratio is C_X/C_O = D/N. In the picofarad mode (PF high, 0.2 pF to 20 pF) each C_X coupling steps by V_P/100 through a buffer and C_X/C_O = 100·D/N. A forward mode integrates C_X on rising edges and C_O on falling edges, a reverse mode swaps the edges, and the result is the harmonic mean of the two, C_X/C_O = 2·D/(N_fwd + N_rev). The comparator's threshold moves by half a C_O packet with the mode, which centres the integrator's dwell on the same level in both modes, so the charge that depends on the integrator output cancels between them.

The macro is hand-written SPICE on the sky130A PDK, with a SystemVerilog controller that runs in ngspice through d_cosim and Verilator. doc/datasheet.md describes it as a user sees it.

## 1. Block diagram

The analog macro holds five blocks and a capacitor array, and the controller drives it through kit buffers. The integrator core is drawn and extracted.

```
 V_CM string        VDD - R - V_CM - R - VSS                         (filtered, OTA gate only)
 threshold string   VDD - R - V_TR - r - r - V_TF - R - VSS          (comparator only)
 pulse string       VDD - R - V_HI - R - V_HI2 - R - V_LO - R - VSS  (V_HI2 - V_LO = V_P/100)

 VP = STEP ? (AMP ? V_HI2 : V_HI) : V_LO     PF low: from the string's switches
                                             PF high: through the buffer dac_xbuf

 VP ----S1---+-- XDRV ===== C_X (sensor) =====+
 V_LO --S1H--+                                |
 VP ----S2---+-- ODRV ----- C_O (200 fF) -----+-- NF ---- 1 pF (sensor)
 V_LO --S2H--+                                |
                                +----S3-------+
 V_CM --(+) OTA (-)-- NF        |             +-- C_INT (2 pF) --+-- VL --(+) comparator -- CMP
            OUT ---- OUTS ------+------S4------------------------+        (-) REV ? V_TR : V_TF

 dacite_ctrl (8 MHz)  -->  PD_N S1 S2 S3 S4 STEP STRB REV AMP   <--  CMP
```

The blocks and their files are listed in the following table.

| Block | File | Cell |
|---|---|---|
| Constant-gm bias with start-up | cells/bias.sp | dac_bias |
| Folded-cascode OTA, PMOS input | cells/ota.sp | dac_ota |
| Switches S1 to S4 with dummies, S1H, S2H | cells/sw.sp | dac_sw |
| Switch gate drivers with break-before-make | cells/swdrv.sp | dac_swdrv |
| C_INT and C_O unit array | cells/caps.sp | dac_caps |
| Preamp, self-timed StrongARM latch, set-reset output | cells/cmp.sp | dac_cmp |
| V_CM, threshold and pulse strings, VP step, V_P/100 span | cells/pulse.sp | dac_pulse |
| Picofarad buffer from the selected tap to VP | cells/xbuf.sp | dac_xbuf |
| Integrator core: OTA, switches, array (drawn) | cells/core.sp, layout/core.py | dac_core |
| Analog macro | cells/dacite.sp | dacite |
| Controller | rtl/dacite_ctrl.sv | dacite_ctrl |

## 2. Layout

layout/core.py draws dac_core with klayout.db (182.6 µm by 103.5 µm, 18 888 µm²): the 7 by 7 array of 100 fF units with its dummy ring on the left, the S3 and S4 row below its right edge, the S1 and S2 rows at its left edge, and the OTA with its common-centroid pair and mirrors on the right. `make layout` writes build/gds/dac_core.gds and `make picture` draws doc/dac_core_layout.png.

![dac_core](doc/dac_core_layout.png)

The controller is synthesized, placed and routed by the stock OpenROAD flow on sky130hd (flow/config.mk, flow/dacite_ctrl.sdc). The block is 127.45 µm by 127.45 µm and holds 711 cells apart from taps and fill, 114 of them flip-flops. `make flow` runs the flow into build/flow and `make flow-picture` draws its routing metals into doc/dacite_ctrl_layout.png.

![dacite_ctrl](doc/dacite_ctrl_layout.png)

## 3. Results

The table gives the specification's rows as the whole `signoff run signoff/dacite.toml` printed them on the final netlist. The integrator core is simulated from its extraction (capacitance only) in every macro bench; the bias, strings, gate drivers and comparator are schematics with junction areas and estimated wire loads. `signoff run signoff/dac_core.toml` ends SIGNOFF PASS, with DRC, LVS, extraction and the core's own OTA gain (70.6 dB worst, at ff_hot). The figures are the worst over tt, ss_cold and ff_hot unless the row names one corner. Sign-off's own table marks every row of this configuration, which is of kind models, "met on the schematic" even though the notes of the same run name dac_core as simulated from its extraction, so the Source column below, not that label, gives each figure's source.

| Row | Specification's limit | Worst | Corner | Source |
|---|---|---|---|---|
| convert_tt, count error at 20 fF, D = 2 | at most 1 count | 0.97 count | tt | extracted core |
| counts_20f_fwd, forward count error | at most 1 count | 0.97 count | tt | extracted core |
| counts_20f_rev, reverse count error | at most 1 count | 0.93 count | ss_cold | extracted core |
| ratio_err_10f, packet ratio error at 10 fF | at most 1.0 % | 0.142 % | tt | extracted core |
| ratio_err_10f_tt, the same over 5 mismatch samples | at most 0.5 % | 0.142 % | tt sample 4 | extracted core |
| ota_gain, OTA DC gain in the integrator | at least 66 dB | 74.0 dB | ff_hot | extracted core |
| loop_pm, integrator loop phase margin | at least 60° | 61.4° | ss_cold | extracted core |
| comp_noise, comparator input-referred noise (.noise estimate) | at most 200 µV | 150 µV | ff_hot | schematic |
| bias_startup, bias current after ramp and release | at least 1 µA | 6.8 µA | ss_cold | schematic |
| wake_time, PD_N release to ready | at most 5 µs | 3.0 µs | every corner | extracted core |
| active_power at 1.8 V, 27 C | at most 1.5 mW | 0.55 mW | tt | extracted core |
| pd_current at ff, 125 C (stretch) | at most 1 µA | 0.034 µA | ff_hot | extracted core |
| ratio_err_model, model ratio error from 2 fF to 20 fF, full-scale counts, first noise seed | at most 0.5 % | 0.129 % | tt | model fitted on the extracted core |
| ratio_err_2f_model, the same at 2 fF (stretch) | at most 0.2 % | 0.129 % | tt | model fitted on the extracted core |
| model_agreement, model against transistors on the 10 fF packet | at most 0.3 % | 0.048 % | tt | model and extracted core, one run |
| logic_bench, failed checks of the controller around the model | 0 | 0 | no corner | logic simulation |
| logic_reset, controller outputs unknown after reset | 0 | 0 | no corner | logic simulation (Icarus) |
| flow_setup_slack, worst setup slack, 5 % derate | at least 0 ns | 32.34 ns | slow Liberty | routed controller |
| flow_hold_slack, worst hold slack, 5 % derate | at least 0 ns | 0.184 ns | fast Liberty | routed controller |
| flow_violations, routing violations and unrouted nets | 0 | 0 | final layout | routed controller |

At 20 fF the counts are n_fwd = 21 and n_rev = 20 at tt, 23 and 22 at ss_cold, and 17 and 17 at ff_hot, where C_O is 200.3 fF, 229.3 fF and 173.5 fF as measured in the same run. The ideal counts are 20.03, 22.93 and 17.35, so each count is inside the ±1 that quantization leaves with D = 2. The model bench fits dacite/model.py at each corner from five short block runs of its own (the OTA's gain, the macro with C_X removed, the comparator's noise and trip points, and the integrator's noise at NF in reset and while it integrates) and converts 2 fF to 20 fF with full 15-bit counts and a random charge on every coupling, once for each of 30 noise seeds. The locked model rows read the first seed. The project's row ratio_err_noise reads |mean| + 3σ over all 30 and is missed at every corner, at 2 fF (below). Each block run instantiates the whole macro in the packet deck's order, so a mismatch sample of the model is the same chip as the transistor run of that sample. The packet bench makes the same block runs beside its transistor run and prints agree_pct. The flow rows time the routed controller with the slow (ss, −40 C, 1.60 V) and fast (ff, 100 C, 1.95 V) Liberty one at a time. The run ends SIGNOFF OPEN, with only the three coupling rows, residue_sigma, ratio_err_noise, model_mismatch_2f and two rows of the picofarad mode below missed, as listed in signoff/pending.

The project's own rows hold the design targets of the integrator on the same run. The following table gives them.

| Row | Target | Worst | Corner |
|---|---|---|---|
| ota_gain_supply, OTA gain at 1.62 V and 1.98 V | at least 66 dB | 67.6 dB | ff_hot, 1.62 V |
| settle_error, settling when S4 opens | at most 0.01 % | 0.0099 % | ss_cold |
| settle_memory, share of a C_O packet in the next four windows | at most 0.01 % | 0.0025 % | ss_cold |
| settle_vcm, V_CM from steady when the next window opens | at most 1.5 µV | 0.11 µV | ff_hot |
| settle_residue, charge per coupling with C_X removed | at most 5 aC | 1.2 aC | ss_cold |
| settle_tolerance, settle figures between reltol 1e-6 and 1e-7 | at most 0.3 µV | 0.19 µV | ss_cold |
| residue_sigma, spread of the charge per coupling with C_X removed, 10 samples | at most 6 aC σ | 8.79 aC, missed | tt |
| ratio_err_noise, model ratio error from 2 fF to 20 fF, full-scale counts, \|mean\| + 3σ over 30 noise seeds | at most 0.5 % | 1.205 %, missed | ff_hot, 2 fF |
| model_mismatch_2f, model ratio error at 2 fF, full-scale counts, one noise seed in each of 5 samples | at most 0.5 % | 0.515 %, missed | tt sample 2 |
| pf_ratio_err_model, picofarad model error from 0.2 pF to 20 pF, full-scale counts | at most 0.5 % | 0.727 %, missed | ff_hot |
| pf_packet_20p_err, picofarad packet at 20 pF, D = 2, M = 8 | at most 0.5 % | 1.021 %, missed | ss_cold |
| pf_packet_2p_err, picofarad packet at 2 pF, D = 2, M = 8 | at most 0.5 % | 0.091 % | tt |
| pf_counts_7p2, picofarad conversion at 7.2 pF, count error | at most 1 count | 0.56 count | tt |
| pf_active_power, 7.2 pF with the buffer on | at most 1.5 mW | 0.76 mW | tt |
| pf_pd_current, PF high before power-down | at most 1 µA | 0.034 µA | ff_hot |
| pf_loop_pm, loop phase margin with 20 pF at NF | at least 60° | 100.9° | ss_cold |
| pf_k_error, K against 100 | at most 0.1 % | 0.008 % | ss_cold |
| pf_k_sigma, K over 10 mismatch samples | at most 0.1 % σ | 0.059 % | tt |
| pf_vp_settle, VP when S4 opens, 21 pF on XDRV, M = 8 | at most 0.01 % | 0.0010 % | ss_cold |
| pf_xbuf_current, buffer supply current | at most 200 µA | 190 µA | ff_hot |
| coupling from XDRV and VP into NF and VL | at most 1 aF | 0 aF | extraction |
| coupling from ODRV into VL | at most 0.1 fF | 0 aF | extraction |
| coupling from ODRV into NF, apart from C_O | at most 1 aF | 352 aF, missed | extraction |
| coupling from each switch gate's wiring into NF and VL | at most 0.1 aF | 12.65 aF, missed | extraction |

The ODRV figure is the fringe of the two C_O units onto their own bottom plates, in parallel with C_O and measured with it. Each gate figure is the transistor's own gate-to-contact fringe, equal within 0.01 aF between each switch and its dummy; the wiring's share extracts below 0.01 aF (doc/design_notes.md 4.8, 4.10, 4.11).

A mismatch residue e common to every coupling moves the two modes apart and leaves −(e/Q_X)² after the harmonic mean. The residue bench reads it with C_X removed, and its spread over seeds 1 to 10 at tt (residue_sigma) is 8.79 aC against 6 aC, after three attempts at its source (doc/design_notes.md 7). The same seeds gave 15.5 aC before the picofarad blocks were added, since every sample then drew other devices. The model's 2 fF error over the packet bench's five samples (model_mismatch_2f), one noise seed in each, reaches 0.515 % in sample 2, against 0.5 %. The charge noise a coupling, 400 aC rms at 2 fF and tt and mostly the OTA's at NF when S3 opens and over the window, spreads one conversion at 2 fF by 0.355 % rms, so ratio_err_noise misses 0.5 % from 2 fF to 3 fF at every corner and at 5 fF at ff_hot; three changes of the OTA and its references did not cut it enough without losing phase margin, gain or settling (doc/design_notes.md 6.11, 6.22). The picofarad rows are described in doc/datasheet.md section 8. CI's own time, 42.7 minutes and 247 CPU-minutes on eight cores, is over its budget and listed in signoff/pending (doc/design_notes.md 6.16, 8.6).

## 4. Use

`make` installs the Python packages of requirements.txt into build/venv, builds the co-simulation library build/cosim/dacite_cosim.so and draws the core. `make test` is what CI runs before sign-off: the controller's lint and self-checking test, and the pytest tests of the measurement code in dacite/ and of the layout scripts.

`make logic` runs the controller's bench around the model and its reset test, as the logic bench of sign-off does, and prints each failed check.

`make flow` puts the controller through the OpenROAD flow in build/flow and prints setup_slack_ns, hold_slack_ns and route_violations, which is also the flow bench of signoff/dacite.toml. It takes about 1.5 minutes with the flow on two threads.

`make convert` converts 20 fF at the typical corner and prints n_fwd, n_rev and C_X/C_O (cx_over_co), with the counts' errors against D·C_O/C_X and the active power. `make convert CX=12f` converts another capacitor.

Four studies run outside CI and are recorded in doc/design_notes.md section 5 and the datasheet, failures too: `make crossings` (each block's shortest bench at the crossings of the specification's ranges), `make mismatch` (the OTA's and comparator's offsets over 30 samples, and packet and convert over 10, on other seeds than CI's), `make count-sweep` (convert from 19.8 fF to 20.2 fF at ss_cold and ff_hot) and `make packet-2f` (the transistor packet at 2 fF at tt beside the model). `make plots` draws the datasheet's plots from the last whole sign-off run.

`python3 -m dacite.cx --n-fwd 19 --n-rev 21 --d-set 2 --c-o 200f` turns a conversion's counts into C_X. It prints the figures in the following table, the specification's harmonic mean first, with a = N_f/D and b = N_r/D.

| Output | Solution | Example |
|---|---|---|
| c_x_ff, ratio | harmonic mean, C_X/C_O = 2·D/(N_f + N_r) | 20 fF, 0.1 |
| c_x_two_mode_ff, ratio_two_mode | two-mode solution for a charge common to every coupling, C_X/C_O = (2 + a + b)/(a + b + 2·a·b) | 20.0456 fF, 0.10022779 |

A charge e common to every coupling leaves −(e/Q_X)² in the harmonic mean and nothing in the two-mode solution. The two-mode solution also reads the counts' quantization as such a charge, so it is meant for full-scale counts. In the example (D = 2) it takes the spread of 19 and 21 for a common charge and gives 0.23 % more than the harmonic mean.

## 5. Tools

The project needs ngspice 45 with d_cosim, Verilator, Icarus Verilog (iverilog and vvp), Python 3.11 with venv (NumPy, pytest, the klayout module and Matplotlib for the plots come from requirements.txt), the sky130A PDK under $PDK_ROOT, KLayout, Magic and Netgen for the drawn core's checks, OpenROAD-flow-scripts under $FLOW_HOME with its Yosys and OpenROAD for the controller, and `signoff`, the sign-off command. `signoff run signoff/dacite.toml` judges every row of the specification, and `signoff run signoff/dac_core.toml` the drawn core. The last line of each is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. CI (.ci/run) runs `make venv`, `make` and `make test`, then `signoff run` on each configuration in signoff/, and prints signoff/pending.

## 6. Documents

The project's documents are these.

| Document | Contents |
|---|---|
| doc/design_review.rst | Review findings, their fixes and the runs that cover them |
| doc/design_notes.md | Design failures met, with cause and fix, run times and the studies outside CI |
| doc/datasheet.md | The macro as a user sees it: pins, conditions, characteristics, timing, range, power, layout and the limits of what was simulated |
