# Review table

Each finding of the plan's design review (R1 to R14, in "fratail — design review of the
plan") and each case of the second review (issue 4), with the test or run that answers it and
its status today. Figures come from the final sign-off run of issue 2 (commit 90c3d14, the design
that CI runs) unless a row names another run; "open" means not yet answered
by a run that passes.

## First review (R1 to R14)

| R | Finding | Test or run | Status |
|---|---|---|---|
| R1 | The planned tail hardly shapes | `shaping` bench (gain_db, row shaping_gain); `pnoise` prints i2f_pct, the tail current's 2f0 content (budget ≥ 30%); `benches/blocks/core_shape.sp` | answered at tt: shaping gain_db 4.80 dB (shaped -115.85, plain -111.05 dBc/Hz), tail 2f0 content 33.5% (pnoise i2f_pct); ff_hot 29.2% (below the 30% budget); other corners not measured |
| R2 | Frozen operating points lose capacitor-held states | `pnoise` forces TP TN CS G1 G2 V1 V2 (and the bias and buffer nets) at each of 16 phases and fails unless every MOSFET's conduction current is within 2% of the transient; prints worst_mismatch_pct | answered at tt and ff_hot: all 16 phases within 2% (worst 0.12% and 0.26%, with per-device offsets so each MOSFET's internal voltages match the transient); not measured at ss_cold, ss_hot, ff_cold (open, pnoise_phases) |
| R3 | White-noise formula misweights baseband noise | tcltest case isf-e (a baseband source with zero-mean effective ISF adds nothing to the 1/f³ term); `pnoise` prints white and flicker terms apart | answered: tcltest case isf-e passes (19 passed, 0 failed) |
| R4 | FM of slow bias nodes unseen | `pnoise` prints fm_NODE_dbc per node (K_n from ±10 mV runs); wake_frequency at every corner | partly: FM terms printed per node; at tt V1 -122.27, G1 -152.14, VBN -143.37 dBc/Hz (budget -122); at ff_hot V1 -120.86 (over budget); wake_frequency open |
| R5 | Stress limit equals the top supply | `wake` prints stress_v with the device, terminal pair and time (scripts/stress_probes.tcl over the simulated netlist); rows device_stress at ff_cold and ff_hot, codes 0 and 15 | open: device_stress missed (2.43 V at ff_cold, set by a bias node at power-on; 2.25 V at tt); the running oscillator's own devices stay below 1.93 V at tt (wake reference 1.80 V, a rail-gated switch) |
| R6 | Under d_cosim the awake run is not awake | The reference (`benches/wake_ref.sp`) has no sequencer: EN high and FC low from sources, started from the awake operating point; the woken run fails if FC sits between 10% and 90% of VDD for over 1 ns (fc_mid_ns); the wrapper `rtl/fratail_seq_sim.sv` sets the flops at power-on; out_undef = VDD/2 | answered for the bench: fc_mid_ns 0.24 ns at every point (under 1 ns); the reference runs awake without the sequencer; the power-on wrapper sets the flops. Open: the d_cosim start leaves all four outputs low at the operating point, which sets device_stress (see R5) |
| R7 | Going to sleep leaves the Mc gates on | `pd` prints idd_100ns_ua (100 ns after PD rises) and idd_ua at the end with the previous window; `wake` prints idd_entry_ua | partly: idd_100ns_ua 8.42 uA (code 0) and 6.06 uA (code 15) at ff_hot against the < 1 uA budget (capacitors discharging through the inductor); settled sleep 0.138 uA; the bypass across Rdc is not in the core (signoff/pending, rdc-bypass) |
| R8 | Fast-charge targets not derived | `wake` prints each node's residual at FC release (res_NODE_before_mv, res_NODE_after_mv and _pct) against the reference's running averages; `benches/blocks/bias_wake.sp` | partly: residuals printed at every wake point; bias block bench: VBN -0.017 to -0.137%, VDC within 0.2%, VVB 2.06 mV at ss_hot and -2.04 mV at ff_cold (over the 2 mV budget) |
| R9 | NMOS bypasses cannot pass VDC or VVB at ss_cold | Bypasses are transmission gates (lvt in the bias); rows wake_amplitude and wake_frequency at ss_cold | answered by design (transmission gates, lvt in the bias); wake_amplitude met at ss_cold (7.51% at code 0) but wake_frequency missed there (22.7 MHz) |
| R10 | IBIAS has nowhere to go in sleep | The bias diverts IBIAS to VSS (MDIV); `wake` and `pd` print ibias_sleep_v; the reference's .op must converge (ref_op_converged) | answered: IBIAS diverted to VSS; ibias_sleep_v 0.017-0.033 V (bias_dc, wake); the reference's operating point converged at every point measured (ref_op_converged = 1) |
| R11 | Sleep current counted static leakage only | REFCLK is stopped by a plain AND at the pin (`rtl/fratail_seq.sv`); the pd row with the gate-level sequencer is open (signoff/pending) | open: REFCLK stopped by a plain AND at the pin in the RTL; the gate-level sequencer in the pd bench is not built (signoff/pending, seq-sleep-current) |
| R12 | Tuning plan had no slack | `tune` at every corner (row tune_cover) | answered: tune_cover met at every corner, least margin 27.93 MHz at ss_cold (budget 5 MHz) |
| R13 | Simulation-time budget too small | `signoff run` timed in CI's log; per-bench CPU times in README | answered with an excess: the whole sign-off took 44 min on 8 cores (target 40); per-bench times in README; on 2 cores it would take about 2 hours |
| R14 | Trapezoidal integration reads frequency low | `tune` at 2 ps; both wake runs at one 5 ps step so the error cancels in df; tune at tt at 2 ps against 1 ps (a copy of benches/tune.sp with the step halved, `signoff sim` at tt on the netlists of 05:15) | answered: f_lo 2382.8 against 2383.0 MHz, f_hi 2514.6 against 2514.8 MHz, margin 17.17 against 17.03 MHz: 2 ps reads 0.2 MHz low, as (wh)²/12 says |

## Second review (issue 4)

| Case | What it found | Answer | Status |
|---|---|---|---|
| 1 | The wake reference repeats the fast-charge error, so it cancels out of both rows | The reference holds FC low throughout; its slow nodes start at their running averages (two passes) and the bench prints how far they and the frequency drift (ref_drift_mhz, ref_*_drift_mv); project row `wake_ref_steady` | fixed (bench): the reference now holds FC low; wake_ref_steady met at tt, ss_hot, ff_hot (0.009-0.073 MHz), missed at ss_cold code 0 (0.46 MHz) and ff_cold code 0 (0.15 MHz); open |
| 2 | The phase-noise estimate may drop the phases that add most noise | `pnoise` fails, printing no l1m_dbc, if any of the 16 phases misses the 2% check on conduction current; it never integrates over fewer phases; project row `pnoise_phases` | fixed (bench): a phase that misses fails the run; pnoise_phases met where measured (tt 0.12%, ff_hot 0.26%), not measured at three corners; open |
| 3 | No bench checks stress when a running oscillator is put to sleep | The woken run raises PD at 2.15 us from the running oscillator with FC low and runs to 2.35 us; stress_v covers it, and entry_stress_v gives the sleep entry alone; project row `sleep_entry_stress` | fixed (bench): entry_stress_v measured at every point; sleep_entry_stress missed at ff_hot (2.0010 V, a bias node above VDD at sleep entry) and ff_cold (1.9988 V); open |
| 4 | The pd bench raises PD while the FC window is still open | PD rises at 600 ns, after FC has fallen (about 320 ns) and the oscillator has settled; the run fails unless FC is low 2 ns before PD rises and high 2 ns after; project row `pd_fc_order` | fixed (bench): pd_fc_order met at ff_hot, codes 0 and 15 |

The second review's cases were written down here, in the project's review table, rather than in
a separate file: the project keeps one review table (docs/review.md).
