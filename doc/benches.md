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

Both wake runs take the same 10 ps step, so the frequency error cancels in df. The tune bench
keeps 2 ps in its measuring pass (it reads absolute frequency), checked against 1 ps in the
first cut (f_lo 2382.8 against 2383.0 MHz).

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
(Mc gates G1 G2, varactor nodes V1 V2) move once the tank swings; pass 2 (60 ns at 2 ps) starts G1
G2 at that average (they have a DC path) and V1 V2 as far the other way about their DC level
(charge conservation), so they run at their running averages, and measures frequency over 20
cycles after 45 ns and the buffer swing (differential peak to peak into 50 fF a side). Maximum
step 2 ps in pass 2 (the trapezoidal rule reads 0.2 MHz low there, R14). The code search judges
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
the window. It prints the stress of each entry and of the whole run with the device and terminal
pair that set it, and fails unless FC was low before the entry from running and high through both
entries inside the window.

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

- Code: 40 ns runs at VTUNE 0.75 V (2 ps maximum step) from the awake operating point and a
  0.5 pC kick find the bank code whose frequency is nearest 2440 MHz; that code alone is settled.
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

## Crossings (issue 6, item 10)

Each block's shortest bench, run once outside CI (`signoff sim signoff/blocks.toml BENCH --corner
C`, schematics of issue 6's final cut) at three corners that the five do not pair: ss at 1.62 V
and -40 C with resistors and capacitors low (x_ss_cold_rclow), ff at 1.62 V and 85 C with them
high (x_ff_lowv_hot), and ff at 1.98 V and -40 C with them high (x_ff_cold_rchigh).

| Block, bench | x_ss_cold_rclow | x_ff_lowv_hot | x_ff_cold_rchigh | Budget |
|---|---|---|---|---|
| core, core_osc: amplitude, tail 2f0 content | 587 mV, 28.7% | 661 mV, 29.1% | 570 mV, 40.7% | 0.45 V; 2f0 at least 30% |
| core, core_osc: stress_v (core alone) | 1.62 V | 1.62 V | 1.98 V | 1.98 V |
| bias, bias_dc: VBN, VDC, VVB running | 0.924, 1.034, 0.758 V | 0.883, 0.828, 1.138 V | 0.886, 0.933, 1.114 V | (working point) |
| bias, bias_dc: supply current running, asleep | 655 uA, 0.19 nA | 682 uA, 0.40 nA | 706 uA, 0.28 nA | - |
| buffer, buf_swing: output swing (at 0.2 V of tank amplitude) | 655 (596) mVpp | 821 (724) mVpp | 916 (843) mVpp | 600 mVpp |

Every block works at the three crossings. Misses of a plan budget, none of a row: the tail's 2f0
content is 28.7% and 29.1% at the first two (budget 30%, R1; the shaping gain is judged by the
shaping bench at tt), and the buffer's swing at 0.2 V of tank amplitude is 596 mVpp at
x_ss_cold_rclow (budget 600 mVpp; at the core's running amplitude it is 655 mVpp). VVB, made from
a resistor ratio, falls to 0.758 V with resistors low at ss: the varactors' working point moves
with it (tune_cover is judged at the five corners).
