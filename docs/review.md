# Review table

Each finding of the plan's design review (R1 to R14, in "fratail — design review of the
plan") and each case of the second review (issue 4), with the test or run that answers it and
its status today. A status names the run that made its figure; "open" means not yet answered
by a run that passes.

## First review (R1 to R14)

| R | Finding | Test or run | Status |
|---|---|---|---|
| R1 | The planned tail hardly shapes | `shaping` bench (gain_db, row shaping_gain); `pnoise` prints i2f_pct, the tail current's 2f0 content (budget ≥ 30%); `benches/blocks/core_shape.sp` | STATUS_R1 |
| R2 | Frozen operating points lose capacitor-held states | `pnoise` forces TP TN CS G1 G2 V1 V2 (and the bias and buffer nets) at each of 16 phases and fails unless every MOSFET's conduction current is within 2% of the transient; prints worst_mismatch_pct | STATUS_R2 |
| R3 | White-noise formula misweights baseband noise | tcltest case isf-e (a baseband source with zero-mean effective ISF adds nothing to the 1/f³ term); `pnoise` prints white and flicker terms apart | STATUS_R3 |
| R4 | FM of slow bias nodes unseen | `pnoise` prints fm_NODE_dbc per node (K_n from ±10 mV runs); wake_frequency at every corner | STATUS_R4 |
| R5 | Stress limit equals the top supply | `wake` prints stress_v with the device, terminal pair and time (scripts/stress_probes.tcl over the simulated netlist); rows device_stress at ff_cold and ff_hot, codes 0 and 15 | STATUS_R5 |
| R6 | Under d_cosim the awake run is not awake | The reference (`benches/wake_ref.sp`) has no sequencer: EN high and FC low from sources, started from the awake operating point; the woken run fails if FC sits between 10% and 90% of VDD for over 1 ns (fc_mid_ns); the wrapper `rtl/fratail_seq_sim.sv` sets the flops at power-on; out_undef = VDD/2 | STATUS_R6 |
| R7 | Going to sleep leaves the Mc gates on | `pd` prints idd_100ns_ua (100 ns after PD rises) and idd_ua at the end with the previous window; `wake` prints idd_entry_ua | STATUS_R7 |
| R8 | Fast-charge targets not derived | `wake` prints each node's residual at FC release (res_NODE_before_mv, res_NODE_after_mv and _pct) against the reference's running averages; `benches/blocks/bias_wake.sp` | STATUS_R8 |
| R9 | NMOS bypasses cannot pass VDC or VVB at ss_cold | Bypasses are transmission gates (lvt in the bias); rows wake_amplitude and wake_frequency at ss_cold | STATUS_R9 |
| R10 | IBIAS has nowhere to go in sleep | The bias diverts IBIAS to VSS (MDIV); `wake` and `pd` print ibias_sleep_v; the reference's .op must converge (ref_op_converged) | STATUS_R10 |
| R11 | Sleep current counted static leakage only | REFCLK is stopped by a plain AND at the pin (`rtl/fratail_seq.sv`); the pd row with the gate-level sequencer is open (signoff/pending) | STATUS_R11 |
| R12 | Tuning plan had no slack | `tune` at every corner (row tune_cover) | STATUS_R12 |
| R13 | Simulation-time budget too small | `signoff run` timed in CI's log; per-bench CPU times in README | STATUS_R13 |
| R14 | Trapezoidal integration reads frequency low | `tune` at 2 ps; both wake runs at one 5 ps step so the error cancels in df; tune at tt at 2 ps against 1 ps (a copy of benches/tune.sp with the step halved, `signoff sim` at tt on the netlists of 05:15) | answered: f_lo 2382.8 against 2383.0 MHz, f_hi 2514.6 against 2514.8 MHz, margin 17.17 against 17.03 MHz: 2 ps reads 0.2 MHz low, as (wh)²/12 says |

## Second review (issue 4)

| Case | What it found | Answer | Status |
|---|---|---|---|
| 1 | The wake reference repeats the fast-charge error, so it cancels out of both rows | The reference holds FC low throughout; its slow nodes start at their running averages (two passes) and the bench prints how far they and the frequency drift (ref_drift_mhz, ref_*_drift_mv); project row `wake_ref_steady` | STATUS_C1 |
| 2 | The phase-noise estimate may drop the phases that add most noise | `pnoise` fails, printing no l1m_dbc, if any of the 16 phases misses the 2% check on conduction current; it never integrates over fewer phases; project row `pnoise_phases` | STATUS_C2 |
| 3 | No bench checks stress when a running oscillator is put to sleep | The woken run raises PD at 2.15 us from the running oscillator with FC low and runs to 2.35 us; stress_v covers it, and entry_stress_v gives the sleep entry alone; project row `sleep_entry_stress` | STATUS_C3 |
| 4 | The pd bench raises PD while the FC window is still open | PD rises at 600 ns, after FC has fallen (about 320 ns) and the oscillator has settled; the run fails unless FC is low 2 ns before PD rises and high 2 ns after; project row `pd_fc_order` | STATUS_C4 |
