# dacite-ratio

dacite-ratio is a power-gated, ratio-type capacitance-to-digital hard macro on SKY130 for an automotive capacitive-sensor chip. It measures a femtofarad sensor capacitor C_X against a 200 fF cap_mim_m3_1 reference C_O by charge balancing on a 2 pF auto-zeroed integrator. A 200 mV pulse couples one capacitor's packet into the integrator in every 500 ns cycle, and the comparator chooses which capacitor couples next. After D couplings of C_O against N of C_X the ratio is C_X/C_O = D/N. A forward mode integrates C_X on rising edges and C_O on falling edges, a reverse mode swaps the edges, and the result is the harmonic mean of the two, C_X/C_O = 2·D/(N_fwd + N_rev). The comparator's threshold moves by half a C_O packet with the mode, which centres the integrator's dwell on the same level in both modes, so the charge that depends on the integrator output cancels between them.

The macro is hand-written SPICE on the sky130A PDK, with a SystemVerilog controller that runs in ngspice through d_cosim and Verilator.

## 1. Block diagram

The analog macro holds five blocks and a capacitor array, and the controller drives it through kit buffers.

```
 V_CM string        VDD - R - V_CM - R - VSS                         (filtered, OTA gate only)
 threshold string   VDD - R - V_TR - r - r - V_TF - R - VSS          (comparator only)
 pulse string       VDD - R - V_HI - R - V_LO - R - VSS              (no added decoupling)

 VP = STEP ? V_HI : V_LO

 VP ----S1---+-- XDRV ===== C_X (sensor) =====+
 V_LO --S1H--+                                |
 VP ----S2---+-- ODRV ----- C_O (200 fF) -----+-- NF ---- 1 pF (sensor)
 V_LO --S2H--+                                |
                                +----S3-------+
 V_CM --(+) OTA (-)-- NF        |             +-- C_INT (2 pF) --+-- VL --(+) comparator -- CMP
            OUT ---- OUTS ------+------S4------------------------+        (-) REV ? V_TR : V_TF

 dacite_ctrl (8 MHz)  -->  PD_N S1 S2 S3 S4 STEP STRB REV   <--  CMP
```

| Block | File | Cell |
|---|---|---|
| Constant-gm bias with start-up | cells/bias.sp | dac_bias |
| Folded-cascode OTA, PMOS input | cells/ota.sp | dac_ota |
| Switches S1 to S4 with dummies, S1H, S2H | cells/sw.sp | dac_sw |
| C_INT and C_O unit array | cells/caps.sp | dac_caps |
| Preamp, StrongARM latch, set-reset output | cells/cmp.sp | dac_cmp |
| Reference and pulse strings, VP step | cells/pulse.sp | dac_pulse |
| Integrator core (drawn part) | cells/core.sp | dac_core |
| Analog macro | cells/dacite.sp | dacite |
| Controller | rtl/dacite_ctrl.sv | dacite_ctrl |

## 2. Results

The table gives the specification's rows as the whole `signoff run signoff/dacite.toml` of .ci/run printed them. Every transistor figure is from the schematic with estimated wire loads; nothing is extracted yet, and the rows that the specification states on the extracted core are held to the schematic until the core is drawn. Rows not yet met, and parts not yet built, are listed in signoff/pending.

The figures below are the worst over the three corners (tt, ss_cold, ff_hot) unless the row names one corner, with the corner that gave it.

| Row | Specification's limit | Worst | Corner | Source |
|---|---|---|---|---|
| convert_tt, count error at 20 fF, D = 2 | at most 1 count | 0.004 count | tt | schematic |
| counts_20f_fwd, forward count error | at most 1 count | 0.34 count | ff_hot | schematic |
| counts_20f_rev, reverse count error | at most 1 count | 0.34 count | ff_hot | schematic |
| ratio_err_10f, packet ratio error at 10 fF | at most 1.0 % | 0.40 % | ss_cold | schematic (extracted core not drawn yet) |
| ratio_err_10f_tt, the same over 5 mismatch samples | at most 0.5 % | 0.20 % | tt sample 5 | schematic |
| ota_gain, OTA DC gain in the integrator | at least 66 dB | 74.0 dB | ff_hot | schematic (extracted core not drawn yet) |
| loop_pm, integrator loop phase margin | at least 60° | 64.6° | ss_cold | schematic |
| comp_noise, comparator input-referred noise (.noise estimate) | at most 200 µV | 147 µV | ff_hot | schematic |
| bias_startup, bias current after ramp and release | at least 1 µA | 6.8 µA | ss_cold | schematic |
| wake_time, PD_N release to ready | at most 5 µs | 4.42 µs | ss_cold | schematic |
| active_power at 1.8 V, 27 C | at most 1.5 mW | 0.42 mW | tt | schematic |
| pd_current at ff, 125 C (stretch) | at most 1 µA | 0.026 µA | ff_hot | schematic |
| ratio_err_model, ratio_err_2f_model, model_agreement | 0.5 %, 0.2 %, 0.3 % | not measured | | model not written yet |
| logic_bench, logic_reset | 0 | not measured | | not written yet |
| flow_setup_slack, flow_hold_slack, flow_violations | 0 ns, 0 ns, 0 | not measured | | flow not run yet |

At 20 fF the counts are n_fwd = n_rev = 20 at tt, 23 at ss_cold and 17 at ff_hot, where C_O is 200.0 fF, 228.9 fF and 173.4 fF as measured in the same run. That run ends SIGNOFF OPEN, because the rows of the model, the controller's bench and the flow have no bench yet and are listed in signoff/pending.

## 3. Use

`make convert` converts 20 fF at the typical corner and prints n_fwd, n_rev and C_X/C_O (cx_over_co), with the counts' errors against D·C_O/C_X and the active power. `make convert CX=12f` converts another capacitor.

`make test` is what CI runs before sign-off: the controller's lint and self-checking test, and the pytest tests of the measurement package in dacite/.

## 4. Tools

The project needs ngspice 45 with d_cosim, Verilator, Python 3 with NumPy and pytest, the sky130A PDK under $PDK_ROOT, and `signoff`, the sign-off command. `signoff run signoff/dacite.toml` judges every row of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. CI (.ci/run) builds the co-simulation library from source, runs `make test` and `signoff run` on each configuration in signoff/, and prints signoff/pending.

## 5. Documents

| Document | Contents |
|---|---|
| doc/design_review.rst | Review findings, their fixes and the runs that cover them |
| doc/design_notes.md | Design failures met so far, with cause and fix, and bench run times |
| doc/later_stages.md | Rules for the parts not built yet |
