.. ----------------------------------------------------------------------
.. design_review.rst   findings against the plan and their cover
.. ----------------------------------------------------------------------

=============
Design review
=============

1. Findings
===========

The plan was reviewed twice before circuit work. The first review (DR-1 to
DR-10) worked each case by hand calculation or a charge-level model, and its
fixes were in the architecture before the first circuit was written. The
second review (DR-11 to DR-14) read the plan and the specification, and each
of its cases was then run where a short simulation could show it. The third
review (DR-15 to DR-20) read the first cut's netlists and waveforms. The
fourth (DR-21 to DR-25) read the plan for the residue under mismatch, the
picofarad mode and the drawn macro; the first two of those three stages are
built, so the finding that belongs to the drawn macro is listed as not built
yet. The table gives each failing case, its severity, the fix, and the test or run
that covers it, or the stage that will. Figures marked extracted come from
the whole ``signoff run signoff/dacite.toml`` with the drawn core extracted
and the other blocks from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - V_CM on the loaded pulse divider: a 10 fF edge leaves V_CM 0.1 to
       0.3 mV low when S4 opens, and NF follows it into C_INT (1 % to 13 %
       at 10 fF).
     - Breaks ratio, count and agreement rows
     - Quiet reference strings that feed only gates (V_CM on one, V_TF and
       V_TR on another, DR-15); separate pulse string with no added
       decoupling.
     - packet prints vcm_move_uv (V_CM across each integration window):
       1.28 uV (tt), 2.55 uV (ss_cold) and 0.31 uV (ff_hot), extracted, at
       reltol 1e-4, against 1.5 uV (signoff/pending); settle reads V_CM
       0.07 uV to 0.18 uV from steady when the next window opens.
   * - DR-2
     - Charge that depends on VL (finite gain, S4 injection) acts in the
       C_X direction in both modes: 0.82 % at 2 fF and 72 dB.
     - Breaks the model's 2 fF row, risks the 10 fF typical row
     - Comparator reference moves with REV (V_TF = 59/180, V_TR = 61/180 of
       VDD) inside dac_cmp.
     - packet prints err_fwd_pct and err_rev_pct (extracted, signoff run:
       -0.23 % and -0.07 % at tt, -0.07 % and -0.16 % at ss_cold, -0.17 %
       and -0.08 % at ff_hot). model.ratio_err_2f_pct at every corner: at
       most 0.046 % (model on the extracted core). The planted fault
       reference_shift_removed wires both reference gates to V_TF and must
       fail ratio_err_model: 3.64 % at 2 fF at tt.
   * - DR-3
     - Pulse-tap droop is a gain error of C_O against C_X (0.13 % to 0.44 %).
     - Risks the 10 fF rows
     - Pulse string without decoupling, at most 10 kohm at each tap.
     - Tap error 125 ns after a step into 220 fF: 0.1 uV or less at tt,
       ss_cold and ff_hot (schematic, block run of dac_pulse).
   * - DR-4
     - Selection raced S4 opening after a falling-edge coupling.
     - Risks the 10 fF rows
     - VP falls in P3, a falling-edge coupling strobes in P4 and opens S4 at
       its falling edge; selection comes 62.5 ns after S3 closes.
     - Controller test: S1 and S2 change only after S3 has been closed for
       50 ns.
   * - DR-5
     - A wake figure taken from ready alone reads 3.0 us at every corner.
     - Risks wake_time
     - wake prints the latest of the bias within 1 %, V_CM within 0.1 mV,
       VL within 0.1 mV, and ready.
     - wake at every corner: t_ready_us 3.0 us at every corner, set by the
       ready flag, with V_CM settled after 0.74 us to 1.43 us (extracted,
       signoff run); the planted fault bias_no_startup.
   * - DR-6
     - A 20 aC residue gives -0.25 % at 2 fF; a 1 um S3 leaves 72 aC.
     - Breaks the model's 2 fF row
     - S3 and S4 near minimum size with dummies, fast gate edges; net
       residue target 10 aC.
     - settle reads the residue with C_X removed at every corner: 0.38 aC
       to 1.12 aC (extracted, signoff run), against the later 5 aC target of
       DR-18. Under mismatch the residue spreads far more: the
       residue_sigma row reads 15.5 aC sigma over seeds 1 to 10 at tt
       against 6 aC, from the S3 and S4 fingers and their dummies; three
       driver attempts are recorded and the row stays in signoff/pending
       (doc/design_notes.md 7).
   * - DR-7
     - The count rows have 0.1 count to spare at ss_cold (ideal count 22.9).
     - Risks counts_20f rows
     - Each mode's error at 20 fF at most 0.35 % at every corner.
     - convert prints count_err_fwd and count_err_rev at every corner (0.97
       count at tt, 0.93 at ss_cold and 0.35 at ff_hot, extracted, signoff
       run); make count-sweep converts 19.8 fF to 20.2 fF at ss_cold and
       ff_hot (doc/design_notes.md 5.3).
   * - DR-8
     - Constant-gm current rises 1.5 to 1.8 times at ff_hot and the OTA's
       gain falls 5 to 9 dB.
     - Risks ota_gain
     - OTA sized at ff_hot for 72 dB at every corner.
     - ota at every corner: 74.0 dB at ff_hot, 76.2 dB at tt (extracted,
       signoff run); ota_gain_supply holds both supply ends of every corner,
       67.6 dB at ff_hot and 1.62 V.
   * - DR-9
     - About 23 long transients put CI near 40 minutes.
     - Risks the 30-minute aim
     - Planted circuit faults aim at short decks; long decks timed.
     - Run times in doc/design_notes.md 3.4; see DR-19.
   * - DR-10
     - d_set = 0 ended with done and C_X = 0/0.
     - Minor
     - err rises when d_set is 0; the counts-to-ratio code fails on a zero
       count.
     - Controller test case; test_ratio_from_counts.
   * - DR-11
     - Pulsed nets couple into VL while it floats: 20 aF from XDRV gives
       0.2 % at 10 fF and 1 % at 2 fF; 1 fF from ODRV gives 0.5 % at every
       C_X. The plan shielded only NF.
     - Breaks the extracted 10 fF rows
     - VL is shielded as NF is, with grounded metal between the bottom
       plates of C_O and C_INT; coupling budget of architecture section 10.
     - The coupling bench on the extracted core (rows coupling_* of
       signoff/dacite.toml): 0 aF from XDRV and VP into NF and VL, and 0 aF
       from ODRV into VL. ODRV into NF reads 352 aF, all inside the two C_O
       units, and each S3 or S4 gate 12.65 aF, the transistor's own fringe
       (signoff/pending, doc/design_notes.md 4.8, 4.10, 4.11).
   * - DR-12
     - The trip search could act on the previous mode's last decision, end
       one C_O packet from the trip point, and give N = 17 for 20.
     - Breaks counts_20f rows under offset
     - The search opens with a probe cycle (strobe only, both plates held at
       V_LO), so every decision it acts on is fresh.
     - Controller test, VL reset 4 and 25 mV either side of both trip
       points; the planted logic fault search_stale_decision.
   * - DR-13
     - The model has no term for charge that follows the VP edge, which the
       harmonic mean does not cancel (25 aF XDRV to NF is 1.25 % at 2 fF).
     - Lets the model's 2 fF rows pass falsely
     - The model takes the charge of each rising and falling coupling with
       C_X removed, from the core's run at each corner.
     - settle measures the charge of each rising and falling coupling with
       C_X removed at every corner on the extracted core (residue_x_rise_ac,
       residue_x_fall_ac). The model bench and the packet bench fit each
       capacitor's and edge's charge from a history run of their own, with
       both changes of selection counted in the C_O coupling
       (doc/design_notes.md 6.2).
   * - DR-14
     - No configuration checks the drawn core, so rows marked extracted
       could pass on the schematic.
     - Lets a layout fault ship
     - signoff/dac_core.toml, of kind analog, with DRC, LVS, extraction and
       the core_ota row on the core alone; in signoff/dacite.toml dac_core
       has its layout key, so every macro bench simulates its extraction.
     - signoff run signoff/dac_core.toml ends SIGNOFF PASS; the planted
       layout fault core_row_column_swap fails its LVS.
   * - DR-15
     - The comparator's 2 pF reference hold on the V_CM string gave the
       integrator a memory: the first C_X steps after a C_O coupling 15.6 %
       and 29.6 % large, each mode off by about +-0.6 %.
     - Breaks the per-mode rule, risks ratio_err_10f at ss_cold
     - V_CM on a string of its own (30 uA, 1 pF); V_TF and V_TR on a
       threshold string of 26 uA with no filter; REF on the selected tap
       with no hold; a self-timed latch evaluation so that its reset lands
       before S4 opens.
     - settle at every corner, extracted: memory 0.0005 % to 0.0012 %,
       V_CM 0.07 uV to 0.18 uV at the next window; packet: each mode within
       -0.23 % and -0.07 % at 10 fF; wake: V_CM within 0.1 mV after 0.74 us
       to 1.43 us.
   * - DR-16
     - Settling and memory targets lie below the simulator's scatter at
       reltol 1e-4, and VL against ground carries V_CM's own motion.
     - A false pass or an unclosable item
     - The settle deck, with its own reltol 1e-6 and vntol 1e-8, reads
       charge on C_INT, runs twice a decade apart and fails when they differ
       by more than 0.3 uV.
     - settle_tolerance row, extracted: 0.009 uV to 0.018 uV; the packet
       reltol study in doc/design_notes.md 3.6 and 3.9.
   * - DR-17
     - The model has no term for charge carried into later windows.
     - Breaks model_agreement at ss_cold
     - A history term for each capacitor and edge, fitted from the settle
       deck, which prints the share of each C_O edge's packet in each of the
       next four windows and the share lost while S3 is closed.
     - The history run (the settle drive at reltol 1e-5) gives the shares of
       each C_O edge, which the model applies to both capacitors on that
       edge: at most 0.0011 % in later windows and 0.027 % moved while S3 is
       closed (ff_hot). packet.agree_pct at every corner: 0.031 % to
       0.070 % (model and extracted core).
   * - DR-18
     - Residue and coupling budgets did not add up at ss_cold and 2 fF; the
       first cut's residue was 12 aC to 20 aC.
     - Risks counts_20f at ss_cold and ratio_err_model
     - Residue at most 5 aC per coupling with the gate wiring, from the core
       with C_X removed; each coupling line as capacitance times swing; STEP
       outside the core; each switch balanced against its dummy in layout.
     - settle_residue row, extracted: 0.38 aC to 1.12 aC; the coupling rows
       (DR-11).
   * - DR-19
     - CI took 34 minutes on 8 cores with packet runs of 18 to 21 minutes.
     - Breaks the 30-minute aim and the 120-minute limit on fewer cores
     - The clock reaches the controller's bridge without a kit buffer, and
       every transient deck uses KLU.
     - Run times in doc/design_notes.md 3.4, 3.5 and 6.9: with the model,
       logic and flow benches the whole .ci/run took 16.4 minutes on 8 cores
       and 79.4 CPU-minutes. The agreement is read inside packet's own run,
       the model's fault aims at the short model bench, and the history run
       stays at reltol 1e-5.
   * - DR-20
     - Powered-down current was read 0.3 us after an operating point taken
       in power-down.
     - Minor, the stretch row
     - wake powers the macro down in the middle of a conversion and reads
       the current over the last 1 us of a record that runs 12 us longer.
     - pd_current at ff_hot: 0.028 uA, extracted core.
   * - DR-21
     - The model held no charge noise per coupling. S3's kT/C alone is near
       0.1 fC rms a coupling at 2 fF, about 0.1 % a mode at full-scale
       counts, and a calibration conversion with C_O in both roles would
       carry about 1 fC rms a coupling with 20 pF at NF.
     - Lets the model's 2 fF rows pass falsely; breaks the planned
       picofarad calibration
     - The model adds a seeded random charge to every coupling: the noise
       at NF held when S3 opens (resetnoise block run), kT/C of S4, and the
       integrator's noise over the window (chargenoise block run). The
       calibration conversion is dropped from the picofarad plan.
     - ratio_err_noise, 30 seeds: 400 aC a coupling at 2 fF and tt, mostly
       the OTA's, leaves 1.098 % against 0.5 %; unmet after three circuit
       attempts (doc/design_notes.md 6.22, signoff/pending). The K deck
       (kratio) holds K's spread over ten mismatch samples at tt
       (pf_k_sigma) and K at every corner (pf_k_error).
   * - DR-22
     - The VL slope and the residue were taken with 1.3 pF at NF; with
       20 pF of sensor the slope is about 5 fF/V and leaves 0.26 % at 74 dB.
     - Breaks the picofarad rows
     - The model takes every term that depends on the charge at NF with C_X
       included; the OTA's gain or the slope's other part brings the term
       within 0.15 % at 20 pF.
     - The model's finite-gain and noise terms take C_NF with C_X, and the
       slope and window noise come from block runs with the sensor at NF
       (doc/design_notes.md 8.2). pf_packet_20p at every corner and
       pf_packet_2p at tt, with the model beside them, and the model's
       picofarad sweep (pf_ratio_err_model). The term itself misses 0.15 %
       (signoff/pending, pf_slope_term).
   * - DR-23
     - With the picofarad buffer driving VP, each selection change steps
       20 pF by the buffer's offset, and 0.2 % to 0.3 % of that step is
       still on NF when S3 opens.
     - Breaks the picofarad rows under mismatch
     - The selection changes one clock period after S3 closes in the
       picofarad mode, or after VP falls where that is later
       (doc/design_notes.md 8.1).
     - logic bench (selection against s3 and step on every edge of the
       picofarad cases). The picofarad packet over mismatch samples has
       not been run (signoff/pending, pf_packet_mismatch).
   * - DR-24
     - Picofarad transistor runs at M = 8 and a calibration on transistors
       would pass CI's 100-minute sum.
     - Breaks the CI budget
     - No calibration on transistors; every picofarad deck gets a run-time
       target, and longer runs are make targets.
     - Each picofarad deck's time against its target is in
       doc/design_notes.md 8.6, and CI's times in 6.16 and 8.6: 169
       CPU-minutes before the picofarad runs and 247 with them, over the
       budget (signoff/pending, ci_budget).
   * - DR-25
     - A flat extraction of the whole macro joins OUT and OUTS, so the loop
       bench could no longer break the loop, and the ota, loop and settle
       benches would fall back to a schematic without wire loads.
     - Breaks loop_pm on the drawn macro
     - OUT and OUTS stay separate pins of the drawn macro, and those
       benches run on an extracted netlist.
     - Not built yet (the whole macro is not drawn). Today OUT and OUTS are
       separate pins of dac_core and of dacite, joined in the benches.
