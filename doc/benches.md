# fratail — the benches and their methods

Each sign-off bench of `signoff/fratail.toml`, how it drives the macro and what it measures. The
decks and scripts themselves carry only a banner and the figures they print; the method is here.

## Pins and start-up, in every bench

- Pins are driven as the plan's section 2 says (second review, S6): PD, REFCLK and B[3:0] by a
  CMOS driver, 1 kohm with 100 ps edges; VTUNE through the loop filter's last section, 10 kohm in
  series with 5 pF at the pin; IBIAS 50 uA from the bench's own 1.8 V supply (not VDD, so that
  supply and sleep currents exclude it); OUTP and OUTN load 50 fF each.
- Benches that hold the macro awake (tune, the wake reference, pnoise, shaping) drive the
  sequencer's four controls from sources through 1 kohm, as the sequencer's view drives them.
- The sequencer's RTL runs through ngspice's d_cosim (Icarus) inside a simulation-only wrapper
  (`rtl/fratail_seq_sim.sv`). d_cosim holds its outputs at 0 through the operating point, so the
  wrapper hands out ENB and FC inverted and two XSPICE inverters restore them
  (`spice/fratail_seq_cosim.spice`): every bench with the sequencer starts in its own sleep state,
  EN 0, ENB 1, FC 1, FCB 0 (S2), never with all four controls low.
- Start-up: the tank's own thermal noise, 4kT/R with R = 250 ohm differential, as a seeded
  gaussian current across TP-TN; never a larger kick, except in the phase-noise benches, which
  judge no wake time (plan section 6). trrandom holds each sample for its whole interval (a
  staircase, density 2 sigma^2 T sinc^2(pi f T)), and ngspice cuts its time step at every
  sample. Every bench samples every 1 ns with 1.42 uA rms, which gives 4kT/R at 2.45 GHz (sinc^2
  0.0165 there; 0.0115 to 0.0165 over 2.3 to 2.65 GHz) and lets the step stay at its maximum:
  100 ps samples with 0.58 uA rms (4kT/R up to 5 GHz) made about a quarter more steps (the wake
  reference's first pass at tt: 52 005 time points against 41 205). Below about 1 GHz the 1 ns
  staircase is denser than 4kT/R, but a differential current there flows through the
  inductor's near short (12.6 ohm at 1 GHz): the tank's swing grows from the density near f0,
  which is 4kT/R's.
- PD edges sit 50 ps off the noise source's sample grid (a PD edge on a 100 ps grid stopped a
  run with "timestep too small").

## Time steps (R14)

The trapezoidal rule reads an oscillator's frequency low by (wh)²/12, 1.2 MHz at 5 ps and 4.8 MHz
at 10 ps at 2.44 GHz. The plan allows a longer step where a recorded run at half the step shows
the figure unchanged within a tenth of its limit. Checked on the netlists of 09:58 (one copy of
the project, two copies of each deck differing only in the step, `signoff sim` at the corner
named):

| Bench | Point | Half step | Step | Figures |
|---|---|---|---|---|
| wake | tt, code 0 | 5 ps: df 0.64 MHz, amp_err 0.828%, stress 1.8238 V, 426 CPU-s | 10 ps: df 0.64 MHz, amp_err 0.846%, stress 1.8238 V, 264 CPU-s | df and stress unchanged; amp_err within 0.02% (limit 10%) |
| sequences | ff_hot, code 0 | 5 ps: stress 2.0197 V, 157 CPU-s | 10 ps: stress 2.0192 V, 97 CPU-s | within 0.5 mV (limit 1.98 V) |
| pd | ff_hot, code 0 | 10 ps: idd 0.39712 uA | 20 ps: idd 0.39716 uA | within 0.01% |
| pd | ff_hot, code 0 (issue 6's CI netlists, KLU, 1 ns noise samples) | 20 ps: idd 0.782931 uA, swing 728.16 mV, 49.8 CPU-s | 50 ps: idd 0.782979 uA, swing 728.31 mV, 38.2 CPU-s | within 0.01%; 100 ps gave no shorter run (40.0 CPU-s) |
| tune | tt, pass 1 and the noise samples (issue 6, KLU, one deck in two copies) | pass 1 at 4 ps, 100 ps noise samples: code 9, 2356.36 and 2527.11 MHz, margin 43.64 MHz, 148.3 CPU-s | pass 1 at 10 ps, 1 ns samples: code 9, 2356.34 and 2527.09 MHz, margin 43.66 MHz, 110.2 CPU-s | every point within 0.03 MHz and 0.8 mVpp |
| tune | tt and ss_cold, pass 2 (issue 7: `signoff sim` on a copy, against the CI run of 2e4cd13, the same netlists) | 2 ps, uncorrected: tt code 9 2356.34 and 2527.09 MHz, margin 43.66; ss_cold code 6 2355.31 and 2505.55, margin 25.55; 178 s wall at tt with 8 runs at once | 5 ps, corrected: tt code 9 2356.48 and 2527.31, margin 43.52; ss_cold code 6 2355.44 and 2505.74, margin 25.74; 78 s wall at tt with about 10 at once | the same codes; all 16 points 0.13-0.22 MHz higher, the 2 ps run's own uncorrected error (0.19 MHz at 2.44 GHz); buffer within 1.8 mVpp (limit 400) |
| model | tt, code 9, every transistor run (`MODEL_STEP=2.5e-12`, `signoff sim`) | 2.5 ps: 2356.046, 2375.034, 2443.605, 2506.791, 2527.781 MHz; freq_err 0.09157%, 146 CPU-s | 5 ps: 2356.017, 2375.000, 2443.565, 2506.826, 2527.767 MHz; freq_err 0.09119%, 92 CPU-s | every point within 0.04 MHz (0.0017%); freq_err within 0.0004% (limit 0.5%) |

Both wake runs take the same 10 ps step, so the frequency error cancels in df. The tune bench
reads absolute frequency: its measuring pass ran at 2 ps (checked against 1 ps in the first
cut, f_lo 2382.8 against 2383.0 MHz) until issue 7, and now runs at 5 ps with the (wh)²/12
correction (the table's last tune row).

Tried and rejected (issue 7): the wake bench at 20 ps, both runs (one copy of the project,
`signoff sim` at tt code 0): df 8.01 MHz against 0.85 at 10 ps, the reference reading 18.6 MHz
lower and the woken run 11.5 MHz lower, since at 20 ps the error control shortened the two runs'
steps unequally and the trapezoidal error no longer cancelled; its CPU time fell by a fifth
only (148 against about 180 s). The wake bench keeps 10 ps.

## Solver

Every transient deck sets `.option klu`: KLU, the faster of ngspice's two sparse solvers, for
the same solution (the kit notes: it breaks .noise, so pnoise's and shaping's .noise decks and
the stability bench's AC keep the default). Compared at tt with one deck in two copies
differing only in that line: the wake bench's woken run, code 0, f_woken 2648.35 MHz either
way, 163.9 against 183.5 CPU-s; the pd bench, code 0, idd 0.891291 against 0.891298 uA; and
through `signoff sim` at tt the wake bench (code 0: all 53 printed figures the same),
tune (margin 43.64 MHz, code 9) and shaping (gain 4.6424 dB, 767 CPU-s) as in the CI run
before KLU (2543 s, the run that the README named at commit d1a831d).

## tune (`benches/tune.sp`, deck)

fratail_vco held awake at one code and one VTUNE end, run twice for each point: pass 1 (50 ns at
a 10 ps step, averages over its last 15 ns) finds how far the slow capacitor-held nodes' averages
(Mc gates G1 G2, varactor nodes V1 V2) move once the tank swings; pass 2 (60 ns at 5 ps) starts G1
G2 at that average (they have a DC path) and V1 V2 as far the other way about their DC level
(charge conservation), so they run at their running averages, and measures frequency over 20
cycles after 45 ns and the buffer swing (differential peak to peak into 50 fF a side). Maximum
step 5 ps in pass 2, the frequency corrected for the trapezoidal rule's (wh)²/12 (1.2 MHz there;
R14, the check in the table above). The code search judges
the margin min(2400 - f_lo, f_hi - 2480) of each code it runs: code 8, then the code that a step
of about 20 MHz a code predicts from code 8's band centre, then the code that the two centres'
slope predicts, then the neighbours of the best code so far until the best has both neighbours
measured and no better (or lies at the bank's end). At most 8 codes: a search that ends there
without that proof prints no margin and the run fails. (The first cut stepped one code at a
time from code 8 and stopped after 6, short of the best code once the drawn core moved the band
by 7 codes.)

## wake (`scripts/wake.tcl` running `benches/wake_ref.sp` and `benches/wake_woken.sp`)

Two decks, because Icarus's VVP runs once in an ngspice session. Both use one maximum step, so
the trapezoidal rule's frequency error cancels in df (R14).

- The reference holds fratail_vco awake (EN high, FC low throughout) and starts its slow nodes at
  their running averages (second review, case 1). Pass 1 (400 ns from the awake operating point)
  averages each slow node over 100 whole cycles from 160, 250 and 340 ns. The nodes with a DC
  path that settles within the run (G1 G2 behind Rdc and the clamps; the bias's filtered outputs
  VDC, VVB and VBN; VDC settles with a time constant of about 120 ns once the clamps load it)
  start pass 2 at the limit of their three averages (Aitken's extrapolation of a decaying
  exponential; the last average where the steps do not shrink). V1 V2, behind the long Rvb,
  start as far the other way about their DC level as the swing moved them. VTUNE, behind the
  loop filter's 10 kohm and 5 pF, is displaced by the tank's common mode through the varactors'
  wells when the swing starts and settles in about 100 ns. Pass 2 (500 ns) prints frequency,
  current and power over 150 whole cycles from 400 ns, the slow nodes' averages over the same
  cycles (avg_*), the amplitude over 480-500 ns, and the drift: ref_drift_mhz compares the
  frequency over 150 cycles from 300 ns with that from 400 ns (project row wake_ref_steady).
- The woken run starts asleep (PD high, REFCLK running, the sequencer's sleep state at the
  operating point) and PD falls at 37.2 ns, 1.06 ns before a REFCLK rising edge: the clock gate
  passes that edge, so the fast-charge window is the shortest the sequencer makes (FC falls on
  the 12th gated edge, 344 ns). Amplitude over the 10 ns that end 1 us after PD falls; frequency
  over 150 cycles from 2 us after it; the stress over the whole run (asleep, waking, running).
  It prints the time FC sits between 10% and 90% of VDD (R6; the bench fails over 1 ns), the
  FC window, the averages of VBN VDC VVB G1 G2 V1 V2 over 10 whole cycles from 6 ns before FC
  falls and 20 whole cycles from 4 ns after it (R8), the IBIAS pin and the supply current asleep
  (R10).
- The script combines them: amp_err_pct = |A_woken(1 us) / A_ref - 1| x 100, df_mhz =
  |f_woken(2 us) - f_ref|, stress_v = the larger of the two runs' worst |vgs|, |vgd|, |vds| over
  every 1.8 V device (with the device, terminal pair and time), the residuals at FC release
  against the reference's running averages (res_NODE_before_mv, res_NODE_after_mv, _pct).

## sequences (`scripts/sequences.tcl` running `benches/sequences.sp`)

The sequences of the plan's section 5 that the wake bench does not make, on the macro with the
sequencer's RTL at code 0 (the largest swing), judged at ff_cold and ff_hot (project row
sleep_entry_stress): a 10 ns PD glitch low while asleep (REFCLK high, so no gated edge); a wake at
the shortest window; sleep entry from the running oscillator with FC low at 520 ns; a wake and a
sleep entry 20 ns later, inside the window; a wake and a sleep entry 300 ns later, still inside
the window; a wake and, once FC is low and the tank runs, a 10 ns PD glitch high (shorter than a
REFCLK cycle; issue 7). It prints the stress of each part and of the whole run with the device
and terminal pair that set it, and fails unless FC was low before the entry from running and high
through both entries inside the window, low before the awake glitch and high after it (the
sequencer opens a new window), and the tank swings before and after the glitch.

The awake glitch stops the oscillator: EN falls for 10 ns, the tank's swing decays within them
(its time constant is 1.3 ns) and grows again from noise about 60 ns after PD falls, overshooting
once before it settles. With the run taken on to 1960 ns and the envelope printed every 10 ns
(ff_cold, one copy, issue 7): 0.88 V before the glitch, 0 from 1470 to 1510 ns, 1.15 V at 1540 ns,
0.89 V by 1570 ns and 0.87 V until the new window closes near 1815 ns; the stress of that part,
1.922 V at 1547 ns, is the overshoot's, so the bench stops at 1560 ns.

## gl_edges (`scripts/gl_edges.tcl` running `benches/gl_edges.sp`)

The macro with the sequencer's gate-level netlist on the kit's transistor cells
(`spice/fratail_seq_gl.spice`) in place of its RTL, so that the sequencer's own output cells drive
EN, ENB, FC and FCB with their real skews and strengths: ENB's buf_2 switches about 0.34 ns before
EN's clkdlybuf4s15_1, and its edges pull EN tens of mV below VSS; every other bench drives the
four controls from the RTL through bridges whose edges come together (issue 14). Code 15 (every
bank pin high), VTUNE 0.75 V, judged at ff_cold and ff_hot (project row gl_edge_stress, the
specification's 1.98 V): PD falls at 37.25 ns, 1.06 ns before a REFCLK edge (the wake bench's
shortest window, FC falls near 382 ns), and rises at 457.25 ns with the oscillator running and FC
low. The bench prints the stress of the wake (from the start to PD's rise) and of the sleep entry
(from PD's rise to 510 ns) with the device, terminal pair and time, EN's lowest level and B3's
highest above VDD, and fails unless the cells start and end in the sleep state, FC is high through
the window and low at the entry, and the tank swings at the entry. The stress probes cover the
analog blocks, as in every bench; the sequencer's own cells are not probed.

The operating point: from the wake bench's few starting levels ngspice fell back to gmin stepping,
and at ff_cold one of its trials overflowed cosh() in the kit's varactor model (an ngspice error,
which fails a run). Newton now starts at every node's level in the sleep state, read from the
operating points of the two parts alone, run first in the same folder: `benches/gl_edges_vco.sp`
(fratail_vco with EN, ENB, FC and FCB held at their sleep levels through 1 kohm) and
`benches/gl_edges_seq.sp` (the gate-level sequencer with PD high and REFCLK low). From those
levels (about 390) plain Newton converges at once; they matched the full deck's own operating
point within 0.1 mV. A run took 909 and 970 CPU-s in the CI run of e8cf6e1 (the gate-level cells,
about 1500 transistors, cost most of it); the plan's section 7 has no budget for this bench, which
has a configuration of its own (`signoff/fratail_gl.toml`) so that make check starts it with the
macro's sign-off.

## pd (`scripts/pd.tcl` running `benches/pd.sp` and `benches/pd_seq.sp`)

Two plain decks at the sign-off's corner, code and sample, written and run as the wake bench's
are (`scripts/decks.tcl`); idd_ua is the sum of their sleep currents, and the bench fails,
printing no idd_ua, if either run fails.

- `benches/pd.sp`: the macro with the sequencer's RTL at ff_hot, asleep at power-on; PD falls at
  37.2 ns and rises at 500 ns, from the running oscillator with FC low (second review, case 4):
  the run fails unless FC is low 2 ns before PD rises and high 2 ns after, and unless the tank
  swings at least 200 mV peak to peak before. I(VDD) is averaged over 600-800 ns after PD rises
  (idd_macro_ua), and the bench prints the previous 200 ns too (idd_prev_ua): a current that
  still falls makes the figure an upper bound, one that rises by more than 10% fails the run. It
  also prints the current 100 ns after PD rises (R7) and the IBIAS pin in sleep (R10). The RTL
  view draws no current. The deck saves only the vectors its measures read (81 MB against 327 MB
  for every node, the same figures and CPU time).
- `benches/pd_seq.sp`: the sequencer's gate-level netlist on the kit's transistors
  (`spice/fratail_seq_gl.spice`, doc/sequencer.md) alone, PD high from the start through 1 kohm,
  REFCLK running as in pd.sp (1 kohm, 100 ps edges), its outputs loaded with the analog blocks'
  gate capacitances (flow/constraint.sdc's loads) and READY with 10 fF. Its operating point must
  be the sleep state (EN 0, ENB 1, FC 1, FCB 0, READY 0, each within 10% of its rail) and stay
  so through the run (`seq_sleep_ok`); I(VDD) is averaged over two whole REFCLK periods from
  30.25 ns (idd_seq_ua): its leakage and the charge that REFCLK moves in the clock gate each
  cycle (review R11). Maximum step 1 ns: the error control sets short steps at each REFCLK
  edge. At ff_hot, code 0: 0.29361 uA at 1 ns over four periods (4.9 CPU-s), 0.29283 at 200 ps
  (9.1 CPU-s), 0.29723 at 50 ps (30.7 CPU-s); 0.29455 over two periods at 1 ns (3.5 CPU-s);
  all within 0.005 uA, a fortieth of a tenth of the 2 uA limit (R14).

Why two decks: the sequencer is 862 transistors (80 cells) and about 4,600 of the circuit's
5,300 equations, so in one deck with the macro every time point of the oscillating tank paid for
it: 284 CPU-s a run against the deck's 37 and the plan's 30 (doc/failures.md). The sequencer's
sleep state does not depend on what came before it (PD sets or clears every flop and closes the
clock gate), so its sleep current alone, added to the macro's, is the macro's. What the sum leaves
out is the DC current that the analog blocks' gates and resistors draw from the sequencer's high
outputs (ENB and FC) in sleep, which the RTL view's ideal drivers supply from outside VDD. The one
deck with both, averaged over six whole REFCLK periods (1100-1287.5 ns), gave 1.08011 uA at ff_hot
code 0, against the two decks' 1.0776: the sum misses by 0.0025 uA, cross term and step control
together. (Over pd.sp's own window, 1100-1300 ns, 6.4 periods, the one deck gave 1.0628 uA: with
the sequencer's switching in the supply a window must hold whole REFCLK periods, which pd_seq.sp's
does and pd.sp's, with the RTL view drawing nothing, need not.)

Figures (`signoff sim signoff/fratail.toml pd --corner ff_hot --samples 0`, 25 December 2026):

| Code | idd_macro_ua | idd_seq_ua | idd_ua | CPU-s (both decks) |
|---|---|---|---|---|
| 0 | 0.78298 | 0.29462 | 1.0776 | 40.0 |
| 15 | 0.78253 | 0.29462 | 1.0772 | 35.1 |

Over mismatch (`signoff sim signoff/fratail.toml pd --corner ff_hot -j 2`, 15 samples at each
code): idd_ua 1.0688 to 1.0997 uA (row pd_current_mc, limit 2; code 0 sample 11 the worst),
idd_seq_ua 0.2893 to 0.3118 uA; 28.3 to 39.6 CPU-s a run (code 15 28-32, code 0 34-40), 32 runs in
9.4 minutes at two at once. Before the sequencer's share, idd_ua was 0.78298 and 0.78253 uA
(0.7789 to 0.7925 over the samples) and the deck alone took 37 CPU-s (34.9 user and 2.1
system, ff_hot code 0, on the same loaded machine); pd_seq.sp adds 3.5 to 5 CPU-s.

## stability (`benches/stability.sp`, deck)

Each feedback amplifier of the macro (today the bias's VBN fast-charge buffer) with its loop
broken at a high-impedance node and its real load, in .ac; pm_deg is the least phase margin.
The deck's header says how the loop is broken.

## pnoise and shaping (`scripts/pnoise.tcl`, `scripts/isf.tcl`, `scripts/shaping.tcl`)

Hajimiri's impulse-sensitivity estimate on fratail_vco held awake (EN high, FC low), at VTUNE
0.75 V. `scripts/isf.tcl` holds the arithmetic (waveform reading, the injection runs, the sums)
that the tcltest cases check; `scripts/pnoise.tcl` builds and runs the decks. Any failed
simulation, unread value or failed check ends the bench non-zero with no l1m_dbc.

- Code: 40 ns runs at VTUNE 0.75 V (5 ps maximum step, the frequency corrected for the
  trapezoidal rule's (wh)²/12) from the awake operating point and a 0.5 pC kick find the bank
  code whose frequency is nearest 2440 MHz; that code alone is settled.
  Newton starts at the awake levels (tank at VDD, V1 V2 at 1 V, each bank bit's nets at 0.31 V
  on, VDD/2 off), as in the tune and wake benches.
- The running state: a run's state at its last time point (every net's voltage but those an
  ideal source drives, the inductors' inner nets and the devices' own inner nodes; every
  inductor's current) is carried into the next run whole, by .ic of every net and, since the
  inductors are shorts in the transient's operating point, a source across each that carries
  the difference for that point alone and falls to zero in 0.1 ps. A run so started continues
  the one it comes from (checked at ff_cold: TN within 2.4 mV of the uninterrupted run over
  10 ns, VDC within 17 uV). Every run after the first settling pass, the ISF runs and the K_n
  runs take one fixed step (2 ps, `option trtol=1e6`, so no run's step depends on its charge).
- Settling (pn::settle): pass 0 (150 ns at 5 ps from the operating point and the kick) holds
  each filtered output of the bias (VDC, VVB, VBN) and the VTUNE pin at the far end of its
  filter resistor (10 mS, a behavioural source that is zero at the operating point) while the
  swing builds and the core's gates settle. Each later pass (80 ns, from the last one's state)
  averages the slow nets over 20-40, 40-60 and 60-80 ns (whole periods). The amplitude's change
  over the last two windows, carried over the ISF runs' length (338 periods), ends the search
  under 0.25%; else the next pass starts from this state with: VDC VVB VBN and VTUNE, after
  their hold, at their feed's average (with the gates settled no other DC current should enter
  them), and later at the limit of their own three averages (a decaying exponential's; none if
  the steps do not shrink: at ss_cold VDC settles 0.35 mV above its feed); G1 G2 moved with VDC
  by as much (the clamps tie their peaks to VDC within nanoseconds, so VDC moved alone springs
  back); the bank's nets at the limit of their own averages; V1 V2, which float behind Rvb
  (microseconds), with NF1 NF2 that a resistor alone ties to them, at VVB's average,
  where Rvb leaves them. Pairs (G1 G2, V1 V2, NF1 NF2, NAk NBk) are extrapolated on their mean
  (a slow differential swap of the halves cancels there) and move to one level. At most six
  passes; the sixth is accepted up to 0.5%, else the bench fails. Each pass prints its
  amplitudes and the largest moves.
- ISF: three runs from the settled state (no kick), 16 charges on TP then 16 on CS, each slot 10
  periods, the first after 18 periods: a reference run with the same sources at zero charge, a
  run at full charge (0.5% of q_max for a 2 pF node at 0.25 V, checked under 1% of the measured
  q_max), and a run at half charge on TP (lin_pct; over 10% fails). The full and half runs must
  take the reference run's time points (the half run up to its last slot), else the bench fails.
  The amplitude of TP before the first slot and after the last must agree within 0.5%
  (amp_drift_pct); the slow nets' averages over the 16 periods before the first slot and the
  last 16 are printed (slow_drift_mv). Gamma = dphi q_max / dq, q_max = C_TP A_TP, C_TP from the
  first charge's voltage step.
- Densities: at each of the 16 TP phases an operating point frozen from the reference run's own
  time point at the slot: TP TN CS, G1 G2 V1 V2 VBN and every net of the bias and the buffer forced
  by ideal sources; the core's other capacitor-held nets fed through 1 kH (held for the
  operating point, free for .noise). Each MOSFET's drain, gate and body reach their nets through
  noiseless offsets set so that its internal Vgs, Vds, Vbs equal the transient's (the kit's
  diffusion resistance and body network carry charge currents in the transient), corrected up
  to five times while any current is over 0.2% off. A phase passes
  only if every MOSFET's conduction current matches the transient's within 2% (floor 10 uA);
  one miss fails the run (worst_mismatch_pct, project row pnoise_phases). .noise with sqrnoise;
  any negative or non-number density fails. The output is G_TP I_TP + G_TN I_TN + G_CS I_CS
  (CCVS), so a device on two ISF nodes keeps its correlation; G_TN(phi) = G_TP(phi + pi).
- L = white + flicker + FM at 1 MHz: white from the weighted density at f0, (1/2pi) int S dphi /
  (2 q_max^2 dw^2); flicker from each MOSFET's excess at 1 MHz over f0, [mean sgn(h) sqrt(E)]^2 /
  (2 q_max^2 dw^2) (R3); FM = S_F(1 MHz) / (2 df^2), S_F the density of F = sum K_n v(n) over G1
  G2 V1 V2 VBN VDC VVB and the VTUNE pin (S8), at the DC point with TP TN CS forced to their
  cycle averages. K_n: a 16 ns run from the settled state with the node (and the nets that float
  with it) 10 mV up and the DC current that holds it there at the DC point, against the settled
  state itself, frequency over 4-16 ns, per unit of that current times the node's DC resistance.
  The loop filter's resistor is noiseless (its noise belongs to the synthesiser);
  k_vtune_mhz_per_v is printed for the datasheet. Each K run prints how far every slow node
  moved (VDC's run moves G1 G2 through Rdc, VTUNE's moves V1 V2 through the varactors: those
  shares are also in the followers' own terms, so the sum can overstate).

Time steps (R14): the fixed 2 ps of the ISF runs, the K_n runs and the frozen phases' probes
was checked against 1 ps (`PNOISE_STEP=1e-12`, the settling passes at 2 ps in both,
`PNOISE_SETTLE_STEP=2e-12`; one copy of the project and its netlists of 11:37, ff_cold, the
corner nearest its limit):

| Step | l1m_dbc | worst_mismatch_pct | white | flicker | FM | gamma_rms_tp | CPU-s |
|---|---|---|---|---|---|---|---|
| 1 ps | -107.63 | 0.255 | -123.72 | -122.33 | -107.89 | 0.1653 | 353 |
| 2 ps | -107.65 | 0.195 | -123.62 | -122.90 | -107.89 | 0.1685 | 249 |

l1m_dbc moves by 0.02 dB (0.5% of the noise power; a tenth of the limit read as 10% of the
power is 0.41 dB) and worst_mismatch_pct by 0.06 (a tenth of its 2% is 0.2). The flicker term
moves by 0.6 dB: it rests on the small mean of each device's effective ISF. The settling passes
at 1 ps themselves (tried) settle more slowly than at 2 ps.

The shaping bench makes the same estimate on a copy whose Mc gates sit on VDC (a plain tail) at
equal tail current. within 0.5%: a DC current into VBN raises the plain tail, each raise judged after a
full settle. The first raise assumes the gain that the settled plain tail showed at tt (2.88 mA
per uA into VBN), and a secant corrects it if it misses: at tt the first raise (0.0448 uA) gave
2.978 mA against the shaped 2.989 mA, two settles where a 50 mV first step took three (gain
4.5928 dB against 4.6424, 714 against 767 CPU-s; `signoff sim` at tt, issue 6).

The bench runs in two processes, two ngspice runs at a time (one thread each): once the code
is found, the plain tail with no raise settles beside the shaped settling start; once the shaped
tail current is known, the shaped estimate runs from its settled start beside the plain tail's
search and estimate. Each part writes its result to a file in the run's folder and its printed
lines are copied into the bench's output; a part that fails fails the bench. The figures are
those of the one-process bench (issue 7, `signoff sim` at tt with the machine about half
loaded: gain 4.5928 dB, every printed figure as in the CI run of 2e4cd13; 714 CPU-s in 459 s
of wall time, where that run's one process took 700 s). The sign-off dispatches this bench
last, so its wall time, not its CPU time, sets the sign-off's.

## model (`scripts/model.tcl`, the model `model/fratail_vco.va`)

The Verilog-A model of fratail_vco and the check of the row model_agreement: its tuning law is
fitted to the transistors at the corner that signoff gives, inside the same command, and run
through its compiled osdi against the transistors at five VTUNE points. Any failed simulation,
unread value or failed check ends the bench non-zero with no freq_err_pct; so does a missing
compiled model, before any transistor run.

- The model: C(V, B) = c_fix + B0 c_b0 + B1 c_b1 + B2 c_b2 + B3 c_b3 + c_var (1 - tanh((V -
  v_c)/v_w))/2, f = 1/(2 pi sqrt(l_tank C)); l_tank is the design's 2 nH (only l_tank C sets f, so
  the capacitances are fitted with it). The phase is the integral of 2 pi f on an internal node
  (`idt`, zero at the operating point); the envelope a, on another, grows as exp(t/tau) from
  a_seed and limits at amp (da/dt = [a (1 - (a/amp)^2) + a_seed]/tau awake, -a/tau asleep); OUTP,
  OUTN = vcm +- (a/2) sin(phase). B3..B0 and PD are read as logic levels at VDD/2 (tanh, 50 mV
  wide). Continuous time only (OpenVAF): no cross, timer, transition, idtmod or absdelay.
- Code: the code search of the phase-noise bench (pn::search: 40 ns runs at VTUNE 0.75 V from the
  awake operating point and the kick, nearest 2440 MHz).
- The kick: the frequency runs (code, points) start the tank with the phase-noise bench's 0.5 pC,
  near its running swing, since they read steady frequency and judge no wake time; this is a
  departure from the plan, which allows the kick in the phase-noise bench alone (signoff/pending,
  model-kick). Started at the tank's kT/C instead (94 aC, or its 4kT/R noise running throughout;
  issue 7, `signoff sim` at all five corners, pass 2 measured over 30-60 or 40-80 ns), two to four
  corners of five failed the bench's own settling check each time: the frequency over the
  window's halves differed by 0.0101 to 0.0145% (limit 0.01%), the slow nodes disturbed by the
  tank's growth from small swing (doc/failures.md). The growth run alone starts at kT/C (below).
- Transistor points: at the code, VTUNE 0.3, 0.525, 0.75, 0.975, 1.2 V (the row's) and 0.7, 0.8 V
  (Kvco); at 0.75 V, codes 0, 1, 2, 4 and 8 (the bank's branches). Each point is two runs on
  pn::circuit (VTUNE through 10 kohm and 5 pF). Pass 1 (40 ns at 10 ps from the awake operating
  point and the kick) holds VBN, VDC, VVB and the VTUNE pin at their feeds' levels by 10 mS (as
  pn::settle's pass 0) and averages G1 G2 V1 V2 VDC over 30-40 ns. Pass 2 (pn::frequency: 60 ns at
  5 ps, f from the crossings over 30-60 ns with the (wh)^2/12 correction) starts G1 G2 and VDC at
  those averages and V1 V2 as far the other way about their operating point as the swing moved
  them (they float behind Rvb for microseconds: charge conservation, as the tune bench does); the
  holds fall to zero over 19-20 ns. A point is settled when its amplitude over 30-45 and 45-60 ns
  agrees within 3% (pn::frequency) and its frequency over the two halves within 0.01%
  (settle_df_pct; at most 0.002% at the five corners).
- Why so (tt, code 9, VTUNE 0.75 V): one 200 ns run from the awake operating point drifted from
  2445.78 to 2445.25 MHz between 80 and 180 ns, with V1 V2 7 mV below VVB (K_V1 -205 and K_V2 -170
  MHz/V in the phase-noise bench) and VDC still falling; the two passes give 2443.565 MHz from 30
  ns, steady within 0.003 MHz to 90 ns, and 0.14 MHz (0.006%) from the phase-noise bench's fully
  settled f0 at that point (2443.22 MHz at 2 ps, 2443.42 corrected). Held to the end, the bias's
  outputs gave an amplitude 1.6% lower (VDC at 100 ohm) and f 0.04 MHz higher: so the holds are
  released.
- Kvco at mid-range: the central difference over 0.7-0.8 V (kvco_mhz_per_v), matched in the fit by
  the law's own difference over the same points, so the step's curvature does not enter.
- The fit (md::fit): the law is linear in c0 (c_fix and the code's branches) and c_var once v_c
  and v_w are set, so the band edges' capacitances (C = 1/(l_tank w^2)) give those two, and v_c,
  v_w solve the two equations left, the capacitance at 0.75 V and its difference over 0.7-0.8 V (a
  coarse grid, then Newton's method; a residual over 1e-9 of the band's span, a law whose varactor
  swing does not fall with VTUNE, or c_fix <= 0 fails). So the model meets the transistors at 0.3,
  0.75 and 1.2 V by construction, and 0.525 and 0.975 V test the law's shape.
- The bank (md::bank): each branch c_bK = C(2^K) - C(0) at 0.75 V, and c_fix = c0 less the code's
  branches, so the model meets the code exactly and codes 0, 1, 2, 4, 8 where the branches add up;
  bank_err_pct is its worst error at those five (the branches do not add exactly at large swing,
  and the other codes take the code's C-V). (A single step c_u from the search's codes missed code
  0 by 0.6% at tt: doc/failures.md.)
- amp and vcm: OUTP - OUTN's peak over 45-60 ns and the outputs' mean over 30-60 ns at 0.75 V.
- tau: a 25 ns run at 10 ps from the awake operating point with 94 aC across the tank, 44 uV on
  its 2.13 pF differential, its kT/C noise and no more (pn::circuit with start ktc): the peaks of |TP - TN| between its
  crossings, those from 2% to 20% of the running tank amplitude, fitted as exp(t/tau) on their
  log. It is the growth with the bias on; the wake bench's bias start-up and fast-charge window,
  and the slow settling of the swing through Rdc and Cdc (the tank overshoots to 0.80 V and
  settles to 0.54 V over hundreds of ns at tt), are not modelled.
- The model's runs (md::model_run): one deck with an instance of the compiled model (`N...
  fratail_vco`, the fitted values as its instance parameters) at each point, pins driven ideally;
  the deck loads the osdi itself (`pre_osdi`, which fails on a missing or foreign file), and
  signoff's start-up file loads it in every run (`[spice] osdi`). 20 ns at 5 ps; f from the
  crossings of OUTP - OUTN over 5-20 ns, as the transistors'. The phase is integrated exactly for
  a constant f, so the step's error is only the crossings' interpolation: the measured f must meet
  the law's own value within 0.001% (law_dev_pct, 3e-5% at every corner), or the bench fails.
- freq_err_pct: the worst |f_model - f_transistors| / f_transistors over the five points. The
  bench also prints each point's two frequencies and error, the fitted parameters, and
  lin_err_pct, the worst error of a straight line through the band edges (about 1%, S9).
- Every code's curve: the model at codes 0-15 and VTUNE 0.3 to 1.2 V in 0.1 V steps, one deck of
  160 instances, written to `model_curves.txt` in the run's folder (code, vtune_v, f_mhz), for the
  datasheet; checked against the transistors over VTUNE at the chosen code, and at 0.75 V at codes
  0, 1, 2, 4, 8 (bank_err_pct).

Results (`make model CORNER=...` or `signoff sim signoff/fratail.toml model --corner C`, the
extracted core with the bias and buffer schematics; bank: c_b0..c_b3; bank_err: the model at
codes 0, 1, 2, 4, 8):

| Corner | Code | freq_err_pct (at) | f_lo, f_mid, f_hi (MHz) | Kvco (MHz/V) | v_c, v_w (V) | c_var (fF) | bank (fF) | tau (ns) | linear law | bank_err | CPU-s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 9 | 0.091 (0.525 V) | 2356.02, 2443.56, 2527.77 | 362.6 | 0.731, 0.246 | 315.5 | 36.8, 74.6, 148.1, 284.6 | 1.10 | 1.01% | 0.012% | 143 |
| ss_cold | 6 | 0.082 (0.525 V) | 2355.12, 2456.97, 2505.62 | 258.3 | 0.627, 0.273 | 295.0 | 41.3, 83.8, 166.9, 322.5 | 0.88 | 1.14% | 0.145% | 130 |
| ss_hot | 6 | 0.036 (0.975 V) | 2350.97, 2428.38, 2504.17 | 340.5 | 0.736, 0.230 | 283.0 | 42.5, 85.9, 171.3, 331.4 | 1.52 | 0.94% | 0.141% | 143 |
| ff_cold | 14 | 0.161 (0.525 V) | 2348.74, 2448.34, 2527.65 | 342.6 | 0.700, 0.275 | 339.8 | 31.4, 63.5, 125.9, 240.4 | 0.66 | 0.97% | 0.345% | 136 |
| ff_hot | 13 | 0.165 (0.975 V) | 2356.75, 2430.13, 2539.54 | 390.8 | 0.785, 0.231 | 330.1 | 32.3, 65.3, 129.5, 247.4 | 1.46 | 1.37% | 0.172% | 143 |

Every transistor point settled within 0.002% over its window's halves; the model met its own law
within 4e-5% at every corner. CPU: 130 to 153 s a corner over these and later runs, as the
machine's load varied (budget 180 s: 12 points of two runs, the search's 3 or 4 runs and the
growth run). The half-step check (section Time steps) was made before the bank's codes were added;
the row's points and runs are the same.

A denser check at tt (code 9, 15 points from 0.3 to 1.2 V, the same two passes): the fitted law
misses by at most 0.091% anywhere (0.525 to 0.6 V), an arctan C-V by 0.17% and an algebraic S by
0.13%; at ss_cold (code 6) by 0.104% at 0.45 V.

The planted fault varactor_quarter (both varactors a quarter of their size; a copy of the
project, tt): the model follows the faulty circuit, freq_err_pct 0.032% (met), because every
parameter is fitted to the same corner's transistors. The fault shows in the fitted figures:
the code search ends at the bank's end (code 15, 2481.3 MHz at 0.75 V), f_lo 2448.90 and f_hi
2509.67 MHz (a 61 MHz band against 172), Kvco 112.0 MHz/V, c_var 111 fF (315). model_agreement
does not catch it, nor would any row on freq_err_pct; band_typical and tune_cover do, and a row
on the model's kvco_mhz_per_v or its band edges would.

## Crossings

Three corners that the five do not pair: ss at 1.62 V and -40 C with resistors and capacitors low
(x_ss_cold_rclow), ff at 1.62 V and 85 C with them high (x_ff_lowv_hot), and ff at 1.98 V and
-40 C with them high (x_ff_cold_rchigh). The macro's tune bench runs there in CI on the extracted
core (`signoff/fratail_cross.toml`, row tune_cover_crossings, the specification's tune_cover
limit); each block's shortest bench runs there outside CI (`signoff sim signoff/blocks.toml BENCH
--corner C`, schematics of issues 13 and 14):

| Block, bench | x_ss_cold_rclow | x_ff_lowv_hot | x_ff_cold_rchigh | Budget |
|---|---|---|---|---|
| core, core_osc: amplitude, tail 2f0 content | 587 mV, 28.7% | 661 mV, 29.1% | 570 mV, 40.7% | 0.45 V; 2f0 at least 30% |
| core, core_osc: stress_v (core alone) | 1.62 V | 1.62 V | 1.98 V | 1.98 V |
| bias, bias_dc: VBN, VDC, VVB running | 0.924, 1.034, 0.992 V | 0.883, 0.828, 1.027 V | 0.886, 0.933, 0.977 V | (working point) |
| bias, bias_dc: supply current running, asleep | 653 uA, 0.23 nA | 690 uA, 0.44 nA | 709 uA, 0.32 nA | - |
| buffer, buf_swing: output swing (at 0.2 V of tank amplitude) | 655 (596) mVpp | 821 (724) mVpp | 916 (843) mVpp | 600 mVpp |

Misses of a plan budget, none of a row: the tail's 2f0 content is 28.7% and 29.1% at the first two
(budget 30%, R1; the shaping gain is judged by the shaping bench at tt), and the buffer's swing at
0.2 V of tank amplitude is 596 mVpp at x_ss_cold_rclow (budget 600 mVpp; at the core's running
amplitude it is 655 mVpp). VVB is the Vgs of the bias's diode MVB, 0.977 to 1.059 V at the five
corners and the three crossings, whatever the resistors' corner: the crossing with the fastest
tank (ss devices, capacitors low) is covered by code 15, the bank's end (the README and the
datasheet give the margins of the CI run).
