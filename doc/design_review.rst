======================================================================================
fratail design review table
======================================================================================

Each finding of "fratail — design review of the plan" (R1 to R14), each case of the second
review of the plan (cases 1 to 4) and each finding of its second review (S1 to S10): the failing
case, its severity, the fix or the reason for none, the test or run that covers it, and its
status. Figures come from the CI run of b3357dc (`.ci/run` on a clean clone, named in the README) unless a row names
another run; "extracted" means the drawn core's capacitance extraction, "schematic" the xschem
netlists. Severity: *serious* (a binding row fails without the fix), *bench* (a figure is wrong
without it), *budget* (a plan budget or CI time).

First review (R1 to R14)
========================

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 25 22 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
   * - R1
     - shaping_gain at tt about 0 dB: Csh carries most of Mc's 2f0 current past the pair, and Mc conducts all cycle
     - serious
     - Mc thick oxide near threshold at VDC about 1 V; Csh sized so the 2f0 current reaches the pair
     - ``shaping`` bench (row shaping_gain, stretch); pnoise prints i2f_pct (budget 30%); block bench core_osc at the crossings
     - partly: tail 2f0 content (pnoise i2f_pct) 28.1% at tt, 39.7% ss_cold, 20.2% ss_hot, 42.1% ff_cold, 22.1% ff_hot against the 30% budget; shaping_gain (stretch) 6.43 dB at tt
   * - R2
     - pnoise and shaping with only TP, TN forced: the Mc gates and CS fall back to DC in .op
     - bench
     - pnoise forces TP TN CS G1 G2 V1 V2 and the bias and buffer nets at each of 16 phases, with per-device offsets, and fails unless every MOSFET's conduction current is within 2% of the transient
     - ``pnoise`` (project row pnoise_phases)
     - answered: every phase within 2% at all five corners (worst 0.40% at ff_cold, row pnoise_phases met)
   * - R3
     - pnoise_1m when flicker or Rdc's noise matters: Gamma_rms weighting overstates by 10 dB
     - bench
     - white term per phase above the flicker corner with Gamma_eff, the 1/f excess with the DC part of the ISF
     - tcltest case isf-e; pnoise prints white and flicker terms
     - answered: tcltest case isf-e passes (42 passed, 0 failed)
   * - R4
     - FM of the slow nodes (Rvb on V1 V2) unseen by charge on TP
     - serious
     - K_n for every slow node of the plan's section 6 from +-10 mV runs, FM terms summed
     - ``pnoise`` fm_NODE_dbc terms; wake_frequency at every corner
     - answered for the bench, partly for the budget: FM of V1 V2 G1 G2 VBN VDC VVB VTUNE printed per node; worst single node -121.6 dBc/Hz (G2, ff_cold) against the -122 budget; pnoise_1m met at every corner (worst -111.66 at ff_hot)
   * - R5
     - device_stress at ff: a device gated from a rail sits at exactly 1.98 V
     - serious
     - stress printed with device, terminal pair and time; rail-gated devices kept off tank ripple; thick oxide where a pin can dip below a rail (Mpl)
     - ``wake`` (device_stress, device_stress_mc), ``sequences`` (sleep_entry_stress)
     - answered: device_stress met at every point (worst 1.9586 V at ff_hot), device_stress_mc 1.753 V, sleep_entry_stress 1.9587 V, gl_edge_stress 1.9586 V; the FC-gated charge dummies replaced by a MIM; Mpl, Mof and the bias's rail switches thick oxide; the bank's gates at VSS in sleep (issue 14)
   * - R6
     - under d_cosim the awake run is not awake and the sequencer may never reset
     - bench
     - the wake reference has no sequencer; a power-on wrapper sets the flops; the sleep state is the operating point (ENB and FC restored by XSPICE inverters); fc_mid_ns checks FC's edge
     - ``wake`` (fc_mid_ns, ref_op_converged), ``sequences`` (seq_op_converged), ``seq`` reset test (row seq_reset, case cosim_wrapper: PD high from t = 0 with no edge)
     - answered: fc_mid_ns under 1 ns and both operating points converged at every wake point; every bench starts in the sleep state
   * - R7
     - pd_current at ff_hot: the Mc gates and the MIMs discharge through Rdc for microseconds
     - serious
     - the bias pulls VDC to VSS in sleep; Rdc 20 kohm with no bypass (the plan's second revision accepts it)
     - ``pd`` (idd_100ns_ua, idd_prev_ua, pd_current)
     - answered with a residue: pd_current 0.835 uA at ff_hot for the macro (limit 2), idd_100ns_ua 30.1 uA (the Mc gates and MIMs still discharging 100 ns after PD rises; budget 1 uA); Rdc without bypass accepted by the plan's second revision
   * - R8
     - wake rows at ss: fast-charge residuals not derived from the rows
     - serious
     - residual budgets from the rows (VBN VDC G1/G2 0.5%, VVB V1/V2 2 mV, shortest window 344 ns); printed at FC release
     - ``wake`` res_NODE_before/after at every corner; block bench bias_wake
     - partly: VBN within 0.21% at every wake point; V1 within 1.9 mV at every point (budget 2 mV); VDC up to 0.74% at ff_cold (budget 0.5%); VVB after release -10.0 mV at ss_cold and +11.1 mV at ff_hot (budget 2 mV); see S1
   * - R9
     - NMOS bypasses pass no VDC or VVB at ss_cold
     - serious
     - transmission gates and low-Vt PMOS switches (the core's Mfvp at VVB)
     - wake_amplitude and wake_frequency at ss_cold; block bench core_fc
     - answered by design; wake_amplitude met at ss_cold (0.76%), wake_frequency met there (0.61 MHz)
   * - R10
     - IBIAS has nowhere to go in sleep: the operating point fails silently
     - serious
     - IBIAS diverted to VSS in sleep; the benches print whether .op converged
     - ``wake``, ``pd`` (ibias_sleep_v, ref_op_converged, woken_op_converged)
     - answered: ibias_sleep_v 0.05 V in the pd bench; every operating point converged
   * - R11
     - pd_current counted static leakage only; the RTL view draws no current
     - serious
     - REFCLK stopped by a plain gate at the pin
     - ``pd``: the flow's gate-level sequencer on the kit's transistors, asleep with REFCLK
       running (benches/pd_seq.sp), added to the macro's sleep current (idd_seq_ua, idd_ua)
     - answered: the sequencer draws 0.295 uA at ff_hot (clock gate's switching and leakage);
       idd_ua 1.078 uA (signoff sim at ff_hot, codes 0 and 15, issue 7; not yet a CI run)
   * - R12
     - tune_cover at ss: no slack
     - serious
     - LSB about 20 MHz, span about 300 MHz
     - ``tune`` (tune_cover at every corner, band_typical at tt)
     - answered: tune_cover met at every corner on the extracted core, least margin 25.72 MHz at ss_cold (band_typical 44.53 MHz at tt); at the crossings 12.32 MHz at x_ss_cold_rclow (issue 13)
   * - R13
     - the simulation-time budget about five times too small
     - budget
     - short wake runs, 10 ps steps checked at 5 ps, short sequences bench, extraction merged to one instance a device group
     - CI's log; README's per-bench CPU
     - answered with an excess: CI's wall time and the CPU per bench in the README; CI 2718 s on 8 cores (target 30 min; this machine takes about 1.5 times the CPU of earlier hosts); wake 315-349 CPU-s a point (budget 270), pnoise 476-686 (360), shaping 1124 (600)
   * - R14
     - the trapezoidal rule reads frequency low
     - bench
     - tune at 2 ps; both wake runs at one step so the error cancels in df
     - tune at 2 ps against 1 ps (first cut); wake at 10 ps against 5 ps and sequences likewise (issue 6, doc/benches.md)
     - answered: tune at 2 ps against 1 ps reads 0.2 MHz low (first cut); wake at 10 ps agrees with 5 ps within 0.02 MHz, sequences stress within 0.5 mV, pnoise at 2 ps within 0.02 dB of 1 ps (doc/benches.md)

Second review of the plan (cases 1 to 4)
========================================

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 25 22 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
   * - 1
     - the wake reference repeats the fast-charge error
     - bench
     - the reference holds FC low and starts its slow nodes at their running averages (Aitken's limit of three pass-1 averages)
     - project row wake_ref_steady
     - fixed: wake_ref_steady met at every point (worst 0.043 MHz at ff_cold)
   * - 2
     - the phase-noise estimate may drop phases
     - bench
     - a phase that misses the 2% check fails the run
     - project row pnoise_phases
     - fixed: met at every corner (worst 0.40%)
   * - 3
     - no bench checks stress when a running oscillator goes to sleep
     - serious
     - the ``sequences`` bench: PD glitch asleep, sleep entry from running, entries 20 and 300 ns into the window
     - project row sleep_entry_stress at ff_cold and ff_hot
     - fixed: sleep_entry_stress met at ff_cold and ff_hot (1.9513 and 1.9587 V)
   * - 4
     - the pd bench raised PD inside the FC window
     - bench
     - PD rises at 500 ns, after FC falls; the run checks FC's order
     - project row pd_fc_order
     - fixed: pd_fc_order met at ff_hot, codes 0 and 15

Second review (S1 to S10)
=========================

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 25 22 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
   * - S1
     - varactor nodes' fast charge at ss_cold: 22.7 MHz high
     - serious
     - low-Vt PMOS switch Mfvp 16/0.35 on VVB's side, Rfv, Cnf AC ground and charge dummies; the bias's VVB branch
     - ``wake`` at every corner (res_v1, df); block bench core_fc
     - fixed: wake_frequency met at every point, 0.61 MHz at worst (ss_cold code 0; 22.7 in the first cut, 2.42 before issue 13's VVB diode), wake_frequency_mc 0.440 MHz; V1 within 1.9 mV of its running average at release
   * - S2
     - sleep entry inside the window overstresses the bias
     - serious
     - the ``sequences`` bench and its row; every bench starts in the sequencer's sleep state; the bias's entries mended
     - project row sleep_entry_stress; device_stress
     - fixed: sleep_entry_stress and device_stress met (1.9587 V and 1.9586 V at worst); the sequences bench also makes a 10 ns PD glitch while awake (issue 7): 1.651 V at ff_hot
   * - S3
     - the VBN buffer has no stability check
     - serious
     - the ``stability`` bench: loop broken at the amplifier's output, FC high and low, real load
     - row loop_stability at every corner
     - fixed: loop_stability met at all five corners on the extracted core, least 91.56 deg at ff_hot, 98.99 at ff_cold (signoff sim stability, issue 6; the CI run's figures in the README)
   * - S4
     - READY missing
     - serious
     - fratail_seq's ready: high on the 31st gated REFCLK edge after PD falls, cleared at once by PD (doc/sequencer.md)
     - ``seq`` bench (row seq_bench: READY's timing, REFCLK absent or late, glitches), fault seq_ready_with_fc
     - fixed: the logic and its bench (failures = 0); the macro's READY pin, 10 fF in every bench that holds the macro; the wake bench's ready_ns 938.8 ns at every point (project row ready_time, limit 1000 ns) and the amplitude 10 ns before READY within 0.86% of steady (project row ready_amplitude, limit 10%)
   * - S5
     - the sign-off does not fit a 2-core CI
     - budget
     - shorter wake runs, 10 ps where a half-step run agrees, sequences bench, merged extraction, tune search that jumps; KLU in every transient, 1 ns noise samples, pd at 50 ps, tune's pass 1 at 10 ps
     - CI's log; README's per-bench CPU
     - partly: CI took 2718 s on b3357dc on this machine, over the 30 minutes, with the gate-level edges bench and the crossings added (1453 s on 19d2a26 on an earlier host, where the same decks took about two thirds of the CPU); the gate-level bench in a configuration of its own, started with the macro's; per-bench CPU in the README; over their budget a run (signoff/pending, bench-cpu)
   * - S6
     - ideal sources on the pins
     - bench
     - every bench drives the pins as the plan's section 2 says (1 kohm CMOS, VTUNE 10 kohm and 5 pF)
     - every bench
     - fixed: every bench but the stability bench's ideal control and bank levels (an AC bench at a fixed operating point)
   * - S7
     - the window is shorter than budgeted; a runt clock edge
     - serious
     - latch clock gate, N_FC = 10; wake at its shortest window (PD 1.06 ns before a REFCLK edge)
     - ``wake`` fc_window_ns
     - fixed: fc_window_ns 345.0 ns at every wake point
   * - S8
     - FM from slow nodes outside the bias unseen; pnoise stops at three corners
     - serious
     - K_n for G1 G2 V1 V2 VBN VDC VVB VTUNE; the code search and settling rebuilt
     - ``pnoise`` at all five corners
     - fixed: pnoise measured at all five corners, -111.66 to -117.42 dBc/Hz
   * - S9
     - a linear tuning law cannot meet 0.5%
     - serious
     - the model's tuning law: an LC law whose varactor C-V is a tanh in VTUNE, fitted at each corner to the band edges, the mid-range frequency and Kvco (model/fratail_vco.va, scripts/model.tcl)
     - ``model`` bench, row model_agreement at every corner
     - fixed: model_agreement met, worst 0.228% at ff_cold (limit 0.5%); a straight line through the band edges would miss by 1.09 to 2.18%
   * - S10
     - the VBN buffer's offset eats the release budget
     - serious
     - mirror sides at equal Vsd
     - block bench bias_offset; wake res_vbn at every corner; mismatch rows
     - fixed: 3-sigma offset 0.82 to 0.88 mV (bias_offset block bench, 30 samples at each corner, runs of issue 6 on the schematic), mirror Vsd within 25 mV; VBN residual under 0.21% at every wake point of the final run

Faults found after the reviews (issues 13 and 14)
=================================================

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 25 22 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
   * - 13
     - no code reaches 2400 MHz at ss, cold, low supply, passives low
     - serious
     - VVB a diode's Vgs, not current through resistors
     - row tune_cover_crossings (fratail_cross.toml)
     - fixed: 12.32 MHz at x_ss_cold_rclow
   * - 14
     - 2.0145 V with the sequencer's own cells switching EN
     - serious
     - Mof thick; bank code gated to VSS in sleep
     - row gl_edge_stress (fratail_gl.toml)
     - fixed: 1.9586 V at ff_hot
