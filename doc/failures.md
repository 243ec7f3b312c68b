# Design failures

Each failure met while building fratail: what failed, its cause and its fix. Attempts on a
limit that is still missed are counted under that limit.

## Benches and views

- **The wake bench as one deck could not run the sequencer twice.** A deck whose `.control`
  ran the reference's operating point and passes and then the woken run failed on the woken
  run: "This VVP simulation has already run and can not be reused" (Icarus under d_cosim runs
  once in an ngspice session). Cause: d_cosim loads Icarus's VVP once per session. Fix: the
  wake bench is two plain decks (`benches/wake_ref.sp`, `benches/wake_woken.sp`), each with one
  co-simulation at most, run and combined by `scripts/wake.tcl` as a sign-off command bench.
- **`.if` around the sequencer broke the kit's models.** Choosing the sequencer or fixed
  sources with `.if (sel == 0)` and `alterparam sel` left every kit model parameter undefined
  ("Undefined parameter [rrdl]", fatal). Cause: ngspice's `.if` handling with the kit's
  `.param` libraries. Fix: the two decks above, no `.if`.
- **Timestep too small at a PD edge.** The woken run stopped at exactly 50 ns, where PD's
  PWL fell, with "trouble with node a.xdut.xseq.aout#branch_1_1"; the pd bench stopped in the
  same way after PD rose. Cause: PD's edge on the same breakpoint grid as the tank-noise source
  and REFCLK; moved 50 ps off it, the run went through. Fix: PD's edges at 50.05 ns, 600.05 ns
  and 2150.05 ns, REFCLK's first edge at 7.013 ns.
- **`{vdd}` inside `.control` is not a parameter.** Lines such as `let p = i*{vdd}` failed
  ("vector {vdd} is not available"). Fix: the benches read VDD from the supply node after the
  run (`mean(v(vdd))`).
- **A nested `.include $ROOT/...` in a command bench.** ngspice read `$ROOT` from the
  environment and found none ("Cannot read environmental variable ROOT"). Fix: `wake.tcl`
  sets ROOT, and writes the sequencer's view into each deck with its compiled RTL named from
  the run's folder (ngspice fills in no variable inside a model's string, and lower-cases it).

## fratail_bias and fratail_buf (first cut)

- **Sleep current 0.395 uA at ff_hot.** An lvt PMOS 4/1 leaks about 7.9 nA at zero Vgs there.
  Fix: ordinary-pfet headers gated by ENB (0.033 uA with one header; 0.098 uA with the split
  pair below; bias_dc at ff_hot).
- **VVB residual -4.9 to -6.6 mV at tt.** The fast-charge current dropped 63 mV across a shared
  header, which moved the PMOS gate line and with it the reference branch while FC was high.
  Fix: separate headers in an 8:1 width ratio for the running and fast branches: -0.40 mV
  (bias_wake at tt). A first try, the reference copy MNR at L = 3, broke the VBN replica ratio
  (+40 mV) and was undone.
- **Scratch runs disagreed with the sign-off's.** The sign-off runs ngspice with
  `ngbehavior=hsa`, which changes res_high_po (VVB 0.7615 V outside against 0.7489 V inside).
  Fix: block benches run through `signoff sim` only.
- **Thin-oxide standard-Vt bypass gates could not pass 0.9 V at ss_cold** (VBN -12%, R9).
  Fix: lvt transmission gates: -1.0%.
- **A standard pfet mirror had no headroom at 1.62 V** (Vsg 1.2 to 1.3 V at 50 uA, L = 1).
  Fix: the PMOS mirror is pfet_01v8_lvt.

## Sequencer co-simulation

- **The fast-charge window was 113 ns, not about 300 ns.** Under the benches' 4 ps maximum step
  FC fell after four REFCLK edges instead of ten; at a 50 ps step it was right. Cause: the
  input adc_bridge had in_low = 0.45 VDD and in_high = 0.55 VDD, and gave X while an edge
  crossed that band; to the RTL, 0 to X and X to 1 are two rising edges, so each REFCLK edge
  counted twice, and PD's fall (through `clk & ~pd`) clocked the synchroniser twice. Fix: one
  threshold, in_low = in_high = VDD/2: no X reaches the RTL, and the window is 270 ns
  (PD falling at 50.05 ns, FC falling at 319.6 ns, at a 4 ps step).

## fratail_core (first cut)

- **Mc as nfet_01v8 at VDC near 1 V hardly shapes.** It is always on and gives under 15% 2f0
  content in the tail current (R1). Fix: Mc is thick-oxide nfet_g5v0d10v5 (Vt about 0.85 V),
  W = 136 L = 0.5 nf = 16: 34.7% 2f0 at tt (core_shape).
- **The shaping fed the amplitude back on itself.** The gate swing drives Mc, and Mc's current
  sets the swing: W = 100 at VDC 1.0 V ran away to 2.3 V; with VDC fixed, code 0 to 15 gave 0.39
  to 1.28 V at tt, ss_cold fell to 0.35 V at 1.8 mA and ff_cold ran to 1.42 V at 7.1 mA
  (core_osc, core_tune). Source degeneration of 100 to 200 ohm on Mc cut the 2f0 content to
  7-14%; a smaller Cdc did not lower the sensitivity. Fix: peak clamps Mcl1/Mcl2 (nfet_03v3_nvt
  W = 2 L = 0.5 diodes from G1/G2 to VDC) and VDC from a replica of Mc in the bias: 0.47 to
  1.02 V across the bank at tt, 516 to 735 mV at the four extreme corners at code 8.
- **The kit's cap_var_lvt has a Q of about 3 at L = 0.5 in its transition.** Fix: L = 0.18,
  W = 2, VM = 420 units: Q about 14.
- **The kit's cap_var_lvt symbol writes both VM = n and m = n**, and ngspice applies both (n²
  units). Fix: the instance's format writes VM only, which keeps the kit's mismatch scaling.
- **MF on a MIM at the top level of a deck is an error ("Too many parameters"), and inside a
  subcircuit it is ignored**; only m multiplies there. Fix: MIM multiples are written with m
  inside the cells; benches place no MIM with MF.
- **A second transient after `alter` kept the varactors' charge state** (f read about 100 MHz
  high, amplitude halved). Fix: `alterparam` and `reset` between runs, and `save` again after
  each `reset` (it forgets the save list).
- **A bank switch gated from VDD with its channel at VSS reads VDD plus ripple (R5).** Fix: while
  awake and on, the switch's channel is lifted to 0.31 V through 100 kohm from an ENB-gated
  divider; off bits sit at VSS, which holds in sleep and needs no charging at wake.

## Phase-noise machinery (first cut)

- **A 2 ps step in the ISF runs scattered Gamma by 5-10%** (12.6% linearity error): the
  trapezoidal phase error differs where the injected and reference runs take different steps.
  Fix: 1 ps maximum step (linearity 0.6%, rms within 0.7% on the ideal oscillator).
- **q_max from steps averaged over all injection slots was 26% wrong**, since earlier slots'
  phase shifts ride on the difference waveform. Fix: the step at the first slot only.
- **ngspice gives no per-device noise unless `.noise` has pts_per_summary.** Fix: given.
- **Unforced bias and buffer nets failed the frozen-point current check** (2.1% on VDC's branch,
  9.9% on the buffer tail). Fix: every net of the bias and buffer is forced at each phase.
- **Moving Cdc's gate end to VSS for the plain-tail reference shifted f0 by -79 MHz** on the
  stand-in. Fix: the plain copy ties the Mc gates to VDC instead (+7 MHz).

## fratail_bias (second cut)

- **The ENB-gated PMOS headers let a node float above VDD.** In sleep the header's drain was
  left floating and ENB's 100 ps edge lifted it: MPBB saw 2.10 V drain-source at sleep entry at
  tt (wake bench, entry_stress_v at 2151.2 ns; limit 1.98 V). Fix: no header; the PMOS
  sources sit on VDD, and the mirror is standard-Vt pfet_01v8 so that sleep leakage stays low
  (0.00093 uA at ff_hot, bias_dc) without a floating node.
- **The fast-charge resistor ratio moved with the corner.** A W = 16 resistor against a W = 1
  one reads 15.96 at tt, 15.80 at ss and 16.13 at ff (the kit's width offset): the cause of
  the first cut's VVB residual of +11.5 mV (ss_cold) and -9.0 mV (ff_hot). Fix: identical
  units, four in series for the running branch against four in parallel for the fast one:
  -0.8 to +1.1 mV at the five corners (bias_wake).
- **VVB did not settle in the window** (30 uA with a 12x fast path: 7.7 mV low at ss_cold,
  still moving at 379 ns). Fix: 50 uA and a 16x fast path.
- **An L = 1 PMOS reference made its gate line slow** (VBB 146-151 ns, VVB -34 mV at ss_cold).
  Fix: L = 0.5.
- **Limit still missed (attempt 1 of VBN's 0.5% fast-charge budget):** VBN's residual at FC
  release is -0.62% at tt, -1.54% at ss_cold, -1.24% at ss_hot (bias_wake). Cause: the copy MNR
  of the reference diode has its drain at the PMOS gate line (0.38 V at ss_cold) rather than at
  the diode's 0.92 V, and the fast VBN source sees a different drain voltage again. Open: a
  loop that holds MNR's drain at the diode's voltage.

## Phase-noise machinery (second cut)

- **The frozen-point check missed 2.16% on an off bank switch** (xmsw2 at code 8: transient
  [id] 0.77275 mA, .op at the same terminal voltages 0.75606 mA). Cause: the kit's nfet_01v8
  has diffusion resistance and a body resistor network (rbodymod = 1); in the transient the
  junction and overlap charge currents flow through them, so the device's internal Vgs and Vbs
  differ from its terminals' by fractions of a millivolt, which near threshold is 2%. Fix: in
  each frozen deck every MOSFET's drain, gate and body reach their nets through noiseless DC
  sources set so that the internal Vgs, Vds and Vbs equal the transient's at the slot (largest
  offset 8.19 mV; worst mismatch then 0.17% over the 16 phases, on the pre-clamp core at tt).
  The 2% check and its 10 uA floor are unchanged.
- **The check found a design fault too: off bank bits conduct.** With a bit off its channel
  sits at VSS, and the tank swing through the bank MIM pulls the switch's node to -0.58 V: the
  off switch turns on from that side (0.77 mA near threshold) and its junction is forward
  biased. Open in the core: the off-state bias of the bank.
- **Limit missed (pnoise_1m, attempt 1; pre-clamp core at tt, outside the sign-off):** l1m
  -98.1 dBc/Hz against -110, dominated by FM of slow nodes: G1 and G2 -105.0 dBc/Hz each (K =
  -211 MHz/V, Rdc's noise on the Mc gates) and VBN -106.6 dBc/Hz (K = -197 MHz/V), against the
  plan's -122 dBc/Hz a node (R4); white -125.5, 1/f³ -118.1.
- **The ISF runs began before the amplitude settled** on the clamped core (0.697 V before the
  slots, 0.640 V after; run build/signoff/pn3). Open: a settling start as in the wake
  reference.

## fratail_core (second cut: wake)

- **A narrow transmission gate across a swinging varactor node rectifies.** While FC was high
  the tank already oscillated, and the first cut's bypass (nfet W = 1, pfet W = 2) with V1's
  coupled swing across it held V1 +133 mV off VVB; after FC fell the error decayed with
  Rvb·C = 5.7 us: df_mhz 22.3 at code 0 and 15.75 at code 15 (wake at tt, old bias). Fix: a
  linear path, Rfv about 5 kohm (R·C about 25 ns, so V1 keeps its swing) in series with wide
  gates (nfet W = 8, pfet W = 16) on the VVB side: V1 within -0.6 to -9 mV at FC release, df
  2.48 MHz at code 0 and 0.87 MHz at code 15 (runs build/signoff/core2-wake0 and core2-wake1).
- **A bypass across Rdc to VDC fights the peak clamps.** While FC was high the bypass held G1
  about 0.13 V above its clamped running level, the amplitude ran about 25% high in the window
  and fell at release, and that moved the floating varactor nodes' average. Fix: no bypass
  across Rdc; Rdc 51 k -> 20 k so that G1 and G2 settle through it within the window (R·C about
  42 ns); G1 read 0.8 mV 100 ns after sleep entry. This departs from the plan's bypass across
  Rdc (R9) and from R7's closed bypass in sleep: see signoff/pending.
- **Limit still missed (wake_frequency at tt code 0, attempt 2):** 2.48 MHz against 1 MHz with
  the old bias (VDC 1.0 V, VVB 0.75 V). Causes measured: the reference at code 0 does not settle
  (ref_drift 0.69 MHz), the bias's VVB sits 1.5 mV low while FC is high and steps -4 mV at
  release; the off bank bits conduct (see the phase-noise notes).

## fratail_core (third cut: bank)

- **Off bank bits conducted.** With a bit off, its channel sat at VSS and the tank swing through
  the bank MIMs pulled a switch node to -0.58 V (tt, code 8): the off switch turned on from that
  side and its junction was forward biased. The awake reference at code 0 (all bits off) then
  did not settle (wake.ref_drift_mhz 0.69 MHz). Fix: while awake, an off bit's channel is lifted
  to about VDD/2 by Mofk (pfet W = 1, source on EN, gate on Bk: it conducts only awake with the
  bit off, and carries nothing in sleep) and Rofk (28 kohm) against Rdn (31 kohm); the off nodes
  stay within 0.49 to 1.46 V at ff_cold, code 0 (core_osc), and ref_drift_mhz fell to 0.0046
  MHz at code 0 (run build/signoff/core3-wake0). Bit 2 and 3 channel resistors went 100 k ->
  50 k and 25 k so that they settle within the fast-charge window (estimated by hand).
- **Limit still missed (wake_frequency, attempt 3):** df_mhz 3.62 at tt code 0 and 1.55 at
  code 15 (runs core3-wake0b, core3-wake15). Cause seen: V1/V2 run 5-8 mV above VVB in the
  awake reference, and the woken run's V1/V2 sit 9-16 mV below that at FC release and recover
  with Rvb·C = 5.7 us. The source of the offset is not found yet.
- **The pair's gate-source reached 2.17 V at ff_cold, code 0** (core_osc; limit 1.98 V): the
  amplitude at code 0 is about 1.06 V differential there. Open.

## fratail_bias (third cut: VBN)

- **VBN's filter hardly filtered at 1 MHz** (RFBN 93 k with 1 pF: corner near 1.7 MHz): 42.4
  nV/rtHz on VBN at tt, an FM term of -104.6 dBc/Hz at K = 197 MHz/V (bias_noise) against
  -122 a node (R4). Fix: RFBN 250 k and a 20 pF MOS capacitor (nfet W = 720 L = 4, always
  inverted, no drain current): 1.7 to 2.4 nV/rtHz at the five corners, FM -129.6 to -132.3
  dBc/Hz (bias_noise).
- **VBN's residual at FC release missed 0.5% (attempt 2: fixed).** The copy-and-mirror fast
  path saw other drain voltages than the contract diode. Tried first: a common-gate stage to
  hold MNR's drain at VBN (no headroom at ss_cold; abandoned). Fix: the fast path is a unity
  buffer of the contract diode's own node, on only while FC and EN are high (lvt pair with
  cascodes, lvt loads at L = 4, transmission gates on its input and output): -0.017 to
  -0.137% at the five corners (bias_wake). On the way: standard-Vt loads pushed the pair into
  triode (6-20 mV offset); the buffer's turn-off kicked VBN by +3.4 mV and the diode's node by
  0.1-0.17 V (fixed by the output and input gates); an lvt output gate leaked 9 nA through
  RFBN at ff_hot; native cascodes went into triode at ss_cold (-43 mV); the cascode bias taken
  from the pair deadlocked at start-up at ss_cold; a header at L = 0.15 leaked 1.7 uA in sleep at
  ff_hot (L = 0.35); ENB's edges drove the header's drain VOA to 2.3 V and -0.5 V (6.3 pF MIM on
  VOA and a pull-down in sleep).
- **Limit missed (VVB's 2 mV fast-charge budget, attempt 3):** with VBN's fast path gone from
  the PMOS gate line, VVB's own fast copy settles fully and shows its systematic error: 2.06 mV
  at ss_hot and -2.04 mV at ff_cold (bias_wake; the varactor node stays within 1.53 mV).
  Charge-injection balancing (MTVBP 16 -> 10 um) recovers part of it. Open: VVB's fast copy has
  the same kind of drain-voltage mismatch that VBN's had.
- **VOA and PGF reach 2.000 V at ff_hot for an instant at sleep entry** (20 mV above VDD;
  scratch rail check). Open: watch device_stress at ff_hot.

## Phase-noise machinery (third cut: settling)

- **The ISF runs began while the amplitude still moved** (pn3: 0.697 V before the slots, 0.640
  V after). Cause: from the operating point the clamps' start-up charge lifts VDC to about
  1.025 V, which relaxes over about 150 ns. Fix: a settling start, as in the wake reference
  (a first pass finds each slow node's running average; nodes with a DC path start there, V1
  and V2 mirrored about their DC level; check passes until the amplitude drift over the ISF
  window is under 0.25%; the run fails after four): amplitude drift -0.064% over the ISF
  window (run build/signoff/pn4 at tt).
- **The settle reported 0.061% and the ISF window drifted +1.62%.** Window averages over partial
  periods, stretched by the secant, started G1/G2 72 mV apart. Fix: whole-period windows, pairs
  started at their mean, a limited secant step.
- **The plain-tail search did not converge in 8 steps** (VBN raise swinging -1.8 to +1.6 uA):
  VBN now sits behind a microsecond filter and warm starts kept the previous step's VBN. Fix:
  each step settles from its own operating point.
- **CPU over budget:** pnoise 6.8 min at tt against 6, shaping 14.9 min against 12 (runs pn4,
  sh4, on a shared machine). Open.

## fratail_core (fourth cut) and the wake reference

- **The weak peak clamps let the start-up overshoot for hundreds of ns**: the pair's
  gate-source reached 2.17 V at 13 ns at ff_cold, code 0 (core_osc), and in the macro the
  amplitude was 1.1-1.2 V at 120-150 ns against 0.77-0.86 V running. Fix: Mcl1/Mcl2 W = 4
  nf = 2 (from 2): 1.71 V at ff_cold code 0, amplitude 887 mV (core_osc, run core4-osc-ffc0).
- **The wake reference's pass 1 measured before the amplitude settled.** It took the varactor
  nodes' shift over 120-150 ns, where the amplitude was still far above its running value, and
  over a window that was not a whole number of cycles; pass 2 then ran 6-9 mV above VVB
  (ref_v1_drift_mv 6.1 and ref_v2_drift_mv 8.9 in core3-wake0b), worth about 2 MHz of df at
  code 0 (-0.34 MHz a mV of V1, core-only runs). Fix: pass 1 runs 400 ns and averages over 100
  whole cycles from 340 ns; every window of the reference and of the woken run's residuals is
  whole cycles.
- **Limit missed (wake_frequency, attempt 4):** with the reference fixed, about 1.4 MHz of the
  3.48 MHz at tt code 0 is estimated to remain (run core4-wake0, split by the slope above): V1
  sits 3.85 mV below VVB when FC falls in the macro (0.47 mV core-only with ideal bias), and
  VVB is still 1.1 mV low at 2 us.
- **Tune at ff_cold ran out of its 20 minutes.** At -40 C the operating point was singular at
  the varactor's inner node (xxv1.p2: no DC path), and ngspice fell back to a transient stand-in
  for each `op`. Fix: `rshunt = 1e12` in the sign-off's spice options (a 1 Tohm resistor from
  every node to ground); the same operating point then converged in about a second.

## Device stress at power-on (open)

- **Limit missed (device_stress, attempt 1):** the woken run's stress is set in the first 20 ns
  of sleep by nodes of the bias's VBN buffer (final run: MCA drain-source 2.25 V at tt, 19.5
  ns; 2.43 V at ff_cold, 11.3 ns). Cause: d_cosim starts the sequencer's outputs at zero, so
  the operating point has EN, ENB, FC and FCB all low, a state the sequencer never makes; the
  buffer's DA node is left near VDD with nothing holding it in sleep while its pair node is
  coupled below VSS. Tried (not kept, run build/signoff/fix1, ff_cold code 0): an ENB-gated
  pull-down on DA removed the MCA figure, and the next one was MPCB drain-source 2.24 V at
  13.6 ns (VCG floating); a 0.29 pF MIM from VOA to EN brought VOA's overshoot at sleep entry
  from 1.9988 V to below the limit, and the next entry figure was MTGP gate-drain 1.9887 V
  (PGF above VDD). Open: every node of the bias needs a defined level in sleep and through
  ENB's and FC's edges, and the bench needs a legal power-on state for the sequencer's view.

## Benches and sequencer (issue 6)

- **Every bench with the sequencer started with all four controls low** (second review, S2).
  d_cosim holds its outputs at 0 through the operating point, so EN, ENB, FC and FCB were all 0
  there, a state the sequencer never makes, and the bias's VBN buffer started from it (2.43 V at
  ff_cold in the first cut's sign-off). Fix: the simulation-only wrapper hands out ENB and FC
  inverted and two XSPICE inverters restore them; the operating point is then EN 0, ENB 1,
  FC 1, FCB 0 (a 600 ns test deck with the view alone printed those four levels at t = 0 and FC
  falling 364 ns after PD).
- **An `op` command before `tran` in a deck with d_cosim hung ngspice** (0% CPU, no output, in
  that test deck). Fix: no bench with the sequencer runs `op` on its own; `tran` makes its own
  operating point.
- **The fast-charge window was shortened by a runt clock edge** (S7): `clk & ~pd` made an edge
  when PD fell while REFCLK was high. Fix: a latch-based clock gate (the behaviour of the kit's
  sky130_fd_sc_hd__dlclkp), N_FC = 10: FC falls on the 12th gated edge, 344 to 375 ns after PD
  falls; the wake bench's PD falls 1.06 ns before a REFCLK edge, the shortest window (345.0 ns
  measured in the wake bench at tt, run lead-wake-tt0).
- **The phase-noise bench's code search stopped at the slow corners** ("amplitude not settled
  by 20 ns at code 7", first cut's sign-off at ss_cold and ss_hot). Cause: the search's
  frequency runs applied the settling check that only the K_n runs need. Fix: the search checks
  only that the tank oscillates, and runs from the awake operating point; the settling start is
  made once, at the code found (pnoise at ss_cold then ran through: -113.3 dBc/Hz, code 5, run
  lead-pn-ssc).
- **The wake reference drifted at ss_cold and ff_cold code 0** (wake_ref_steady 0.46 and 0.15
  MHz in the first cut's sign-off). Cause: pass 2 started only G1 G2 V1 V2 at their running
  averages; VDC, VVB and VBN started at the operating point and moved behind their filters while
  the frequency was measured (the clamps' rectified current lifts VDC by tens of mV once the
  tank swings). Fix: pass 2 starts VDC, VVB and VBN at their pass-1 averages too.
- **ff_cold code 15 did not simulate ("-1241.09 out of range for cosh", item 6).** Not a runaway
  of the circuit: the woken run's operating point, in sleep, failed plain Newton at ff_cold with
  a bank bit on; in ngspice's dynamic gmin stepping a trial solution overflowed cosh() in the
  kit's cap_var_lvt, which prints an error line that voids the run, and source stepping then
  converged. Reduced by the core's designer to one nfet_01v8 with its diffusion resistance
  (nrd, nrs) between two res_high_po, failing plain Newton at ff_cold alone. The awake
  reference's operating point at ff_cold code 15 failed all three continuations and fell back
  to a transient one. Fix, in the benches: .nodeset at the state's own levels (asleep: tank at
  VDD, varactor and bank nodes at VSS; awake: varactor nodes near VVB, on bank channels near
  0.31 V, off ones near VDD/2). On the decks of that failing run: the woken run's operating
  point then completes in dynamic gmin stepping with no error, and the reference's converges in
  plain Newton (V1 0.863 V, VVB 0.863 V).
- **The wake reference still drifted after the fix above** (0.136 MHz at ss_cold code 0, 0.113
  at ff_cold code 0, runs of issue 6 on the mid-issue netlists). Cause, from pass 2's slow nodes
  written out over 50 ns windows: at ss_cold VDC was still falling (a time constant of about
  120 ns once the clamps load it: pass 1's last average was not its limit) and the amplitude
  with it; at ff_cold VTUNE, behind the loop filter's 10 kohm and 5 pF, was lifted 6.5 mV by the
  tank's common mode through the varactors' wells when the swing started, and settled in about
  100 ns. Fix: pass 1 averages over three windows and starts G1 G2 VDC VVB VBN at Aitken's limit
  of the three; pass 2 runs 500 ns and compares the frequency from 400 ns with that from 300 ns
  (0.013 MHz at ss_cold, 0.041 at ff_cold, 6 CPU-s more a run).

## The drawn core (issue 6)

- **The extracted band sat about 150 MHz below the schematic's.** With the core drawn, tt
  code 8 ran 2273-2427 MHz against 2358-2518 at the schematic's code 10 (run of tune on the
  extracted core at tt). Cause: the drawn tank carries about 0.22 pF more, differential: TP to
  VTUNE 130 fF (the varactors' tap lines under the tank plane), TP to VSS 75 fF, TP to TN 65 fF,
  TP to V1 199 fF beside Cc (the layout's varactor fingers, 84 of 10/0.18 a side, carry about
  10% less charge in the kit's model than the schematic's 420 of 2/0.18 of the same area, in one
  transient deck with both, which works the other way). At ss_cold code 0 sat only 20 MHz above the band's foot at
  mid-tune. Fix: Cfix1 and Cfix2 from 16.1 to 14.5 um square, schematic and layout: tt code 9
  (margin 43.4 MHz), ss_cold code 6 (25.9), ff_hot code 13 (42.9), extracted (runs of tune after
  the change).
- **The tune bench's code search stopped short of the best code on the extracted core.** It
  stepped one code at a time from code 8 and stopped after 6 codes: at tt it ended at code 3
  with the margin still growing. Fix: a search that jumps to the predicted code and proves the
  best code by its two neighbours, failing if it can't within 8 codes (doc/benches.md).
- **The extracted core simulated about seven times slower than the schematic** (tune at tt
  did not end in 16 CPU-minutes against 107 s on the schematic). Cause: Magic writes one
  instance a finger, and each of the 168 varactor fingers is a subcircuit of nonlinear
  behavioural elements. Fix: layout/merge_parallel.tcl writes each group of parallel fingers of
  one size as one instance with m (84 varactor instances and one with m = 84 give the same charge and current to six digits in one transient deck), and the
  sign-off simulates that netlist (extracted in signoff/fratail.toml): tune at tt 169 CPU-s for
  3 codes.
- **Magic's full DRC flags licon.16 ("all taps must be contacted") on every varactor finger (168
  items); KLayout's deck is clean there.** Cause: the kit's Magic rule deck (sky130A.tech of
  open_pdks 1.0.493, Magic 8.3.629) lists the varactor channel type among the n-taps and flags
  every such region not joined to a contacted tap. The kit's own cap_var_lvt from its own Magic
  generator, placed alone, gets the same item once a finger, in memory and after a GDS round
  trip. No fix in the drawing: make core's Magic step fails on every other item and prints these
  as unmet; signoff's drc fails on them (signoff/pending, a 'tool:' row).
- **core_amplitude read 0.29 V at ss_cold (limit 0.45), a fault of the bench.** Cause: the
  core-alone bench held VDC at a fixed 0.93 V, while the bias makes VDC from a thick-oxide copy
  of Mc that gives 1.046 V at ss_cold, so the shaping tail was nearly off; and it judged a fixed
  code 8, which at ss_cold lies below the band where the macro never runs. Fix: VDC and VVB from
  stand-ins built as the bias builds them, and the code nearest 2440 MHz found by two short runs
  at codes 0 and 15: 0.573 V at tt (code 2), 0.611 V at ss_cold (code 0), 0.575 V at ff_hot
  (code 6), extracted, before the Cfix change.
- **Mpl2 and Mpl3 gate-source 1.9802 and 1.9804 V in the sequences bench at ff_hot (schematic;
  1.9985 V in an earlier run).** Cause: in sleep at code 0 ENB (their gate) and B (their source)
  sit on opposite rails, exactly VDD; B, driven through 1 kohm, dips below VSS as EN falls
  (through Mof's gate) and again as the off switch's channel nodes discharge through Msw's gate
  overlap, a dip that a capacitor on B cannot stop. Fix: Mpl0-3 thick oxide (pfet_g5v0d10v5
  1/0.5, as strong as the thin 0.42/0.15 at ss_cold), schematic and layout.
- **The fast-charge dummies Mfvdp1/2 and Mvbdp read up to 1.9833 V gate to channel (sequences at
  ff_hot and ff_cold, schematic; 1.9807 V in wake at ff_hot, extracted).** Cause: a pfet on FC
  sits at exactly VDD in sleep (FC high, NF and VVB at VSS), and FC, driven through 1 kohm, rises
  0.6 to 3.3 mV above VDD when VVB starts its charge or EN and ENB switch; thick oxide would not
  cancel the charge (its channel would not form at NF's 1 V). The dummies also took back much less
  than their size suggests (about 4.4 fF worth on each NF, 9 to 10 fF on VVB): their channel forms
  only once FC falls below NF - |Vt|. Tried: four MIMs of 13 fF from FC to NF1, NF2 and VVB (tt
  extracted: V1 -5.1 mV, VVB -11.8 mV, df 2.38 MHz); four of 9.3 fF, the kit's least (schematic:
  V1 -4.9 mV). Fix: no transistor on FC; one MIM, Cvq 2.6 x 2.6 um (15 fF), from FC to VVB, sized
  on the extracted core; NF gets no charge back (V1 sits about 2 mV low before release and Mfvp's
  charge lifts it). Extracted, code 0: sequences stress 1.9587 V (ff_hot) and 1.9523 V (ff_cold),
  set by the bias; wake tt V1 -0.40 mV, VVB +0.24 mV, df 0.88 MHz (with the dummies -2.06, +3.29,
  1.36); ff_hot df 0.20 MHz (1.04). Left open: the MIM's charge follows VDD and the switches' does
  not, so VVB after release reads -11.8 mV at ss_cold (-3.9 mV with the dummies).
- **capm.11: a MIM needs 1.34 um to metal3 of another net.** The first FC feed and VVB stack of
  Cvq sat 0.6 um from Csh's and Cnf's MIMs. Fix: the feed above y = 25.4 um and the stack below
  Cnf's plate.

## fratail_bias and fratail_buf (issue 6: sleep-entry stress, the VBN buffer, stability)

Figures from sequences, wake, bias_wake, bias_offset and stability runs made with signoff sim on
the schematics during issue 6.

- **Buffer tail MT drain-source 2.015 V at wake (sequences, ff_hot, code 0, 61.5 ns).**
  Cause: in sleep the pair's common source CSB floats near VDD - Vt (1.72 V; pair gates at VDD
  through the tank, MT off). When VBB rises at wake (0 to 0.56 V in 4 ns) MT's gate-drain
  capacitance lifts the floating CSB to 2.015 V before MT conducts.
  Fix: a tail cascode MTC (nfet_01v8 80/0.15, gate on VDD) between CSB and MT. MT's drain XT
  stays below VDD - Vt in sleep; VBB's kick lands on XT (max 1.90 V, under the 1.93 budget)
  and no device holds CSB against VSS.
  Figures: xbuf.xmt ds 2.0150 V -> under 1.96 V (not listed over 1.96 V in the diag).
- **Bias devices at exactly VDD overshot by control and coupling edges (sequences, ff_cold/ff_hot).**
  Cause: in sleep (EN 0, ENB 1, FC 1, FCB 0) and while running, about 40 pairs of 1.8 V devices
  sat at exactly VDD (a gate at one rail over a channel at the other: sleep pull-downs on ENB,
  PG pull-up on EN, TG halves on FC with VDC/VVB/VBN at VSS, the PGF gate, the buffer's
  header, MOB with VOA at VDD over VBO at VSS while running). Any millivolt of overshoot on PG,
  FC, ENBH or undershoot on VBB, VBN, VVB (coupling through the 1 kohm control drivers and
  gate capacitances) put them over 1.98 V: worst 2.0062 V (ff_cold, MPBB ds), 2.0032 V (ff_hot,
  MPBB ds), 1.998 V (MTBNN gd in the PD glitch), 1.991 V (MHO gs), 1.985 V (MPU gs).
  Fix: (a) every switch on a control line whose channel can sit at the other rail is thick oxide
  (nfet/pfet_g5v0d10v5, 5 V devices, plan R5): MDIV, MPU, MSBN, MSDC, MSVB, MSBB, MNO, MTGD,
  MPUA, MPDA, MHO, MTBNN, new MHF, MNF, MPK, MPCS; (b) the mirror outputs MPBB, MPVB, MPDC get
  PMOS cascodes with the gate on VSS (MPBC, MPVC, MPDCC) and MNR an NMOS cascode with the gate on
  VDD (MNRC), so PG at VDD is never across one device against a node at VSS; (c) the PGF
  transmission gate (MTGN, MTGP, MPUF) is gone: MPCB sits on PG with a thick switch (MPCS, FCB)
  in its drain; (d) the buffer's header is two thick devices in series (MHO on ENBH, MHF on FCB)
  with two pull-downs (MNO, MNF), so VOA, DA, VBO are low while running as in sleep; MSBO (VBO
  to VSS) is replaced by MPK, which parks VBF at M0's node (= VBN while running) so the output
  TG sees about VBN at both ends; (e) the lvt p halves MTGSP, MDVP (their gates at a rail over
  a channel at the other) are gone.
  Figures: worst bias device 2.0062 V (ff_cold) / 2.0032 V (ff_hot); the next two notes follow them.
- **Floating cascode sources coupled below VSS (iteration 1, ff_hot).**
  Cause: with the cascodes' gates on VSS their sources (YVB, YDC, YBB) float near |Vtp| in
  sleep; PG falling 1 V at wake coupled them to -0.2 V through the mirror devices' gate-drain
  capacitance: MPVB ds 2.1786 V, MPDC 2.1336 V, MPBB 2.1088 V at 54.4 ns.
  Fix: MIM holds on the floating sources: CYVB 1 pF, CYDC 0.25 pF, CYBB 0.25 pF.
  Figures: MPVB ds 2.1786 V -> 1.9632 V (ff_hot); ff_cold 1.9753 V -> under 1.96 V.
- **FC kicked over VDD by the bias's own TG halves (iteration 2, ff_hot).**
  Cause: the thick n halves of the VVB and VDC bypass TGs (gate FC) are on while VVB and VDC
  rise at 0.1 V/ns at wake; their gate-channel capacitance lifted the shared FC net (1 kohm
  driver) to 1.9833 V at 62 ns, and the core's FC-gated dummies (xcore.xmfvdp1/2, channel at
  VSS) read 1.9833 V.
  Fix: the VVB and VDC bypasses are their lvt p halves alone (MTVBN, MTDCN and the dummy MDVN
  removed); MTBNN cut to 8/0.5; the thick FC gates left in the bias (MTBNN, MPUA) hang on FCI,
  FC through 10 k (RFCI). MSVB moved from VVB to NVB, so ENB's falling edge no longer pulls VVB
  (and the core's xmvbdp, channel on VVB) below VSS.
  Figures: FC over VDD at 62 ns 3.3 mV -> 0; worst stress 1.98332 -> 1.98153 V (core devices,
  at the wake edge, see open items).
- **Stability bench voided by a varactor-model error.**
  Cause: gmin stepping on the way to the operating point drove the core varactor model's
  argument out of range ("-806.683 out of range for cosh" in xxv2); the operating point then
  converged, but the error voids the run.
  Fix: `.option gminsteps=0` in benches/stability.sp (source stepping; same operating point);
  superseded in issue 6 by the starting levels and ngspice's own gmin stepping (below).
  Figures: no value -> pm_deg 82.77 deg at tt on the old bias.
- **Buffer offset from the header's drop and unequal mirror Vsd (S10).**
  Cause: after the header change above the two thick-oxide header devices (80/0.5 each) dropped 0.22 V at 400 uA at
  ss_cold; with MOA (lvt 160/4) needing 1.06 V of Vsg, DA fell to 0.34 V, below the NMOS
  cascodes' drain limit: offset -13.9 mV (ss_cold), -8.5 mV (ss_hot). The mirror sides' Vsd
  differed by -574 to +192 mV across corners (S10).
  Fix: header devices 240/0.5 each (MHF on top, on FCB; MHO below, on ENBH, so VOA's rise at wake
  no longer couples into the shared FCB net: FCB had been lifted 52 mV); MOA/MOB 320/2 (Vsg 0.87 V
  at ss_cold); PMOS cascodes MQA/MQB (lvt 320/0.5) on one gate VCP from a diode MQD (5/0.5) fed by
  MQS (copy of M0 on GA), so MOA and MOB sit at equal Vsd; pair MBA/MBB 480/1 (the pair's Vt
  mismatch was nearly all of the spread).
  Figures (bias_offset): systematic -13.9..+0.36 mV -> -0.67..+0.72 mV; mirror Vsd difference
  -574..+540 mV -> -9..+26 mV; sigma at tt 0.46 mV (3-sigma 1.38) -> 0.277 mV (0.83), ss_cold
  0.294 (0.88), ff_hot 0.273 (0.82), 30 samples each.
- **Input TG n half alone at threshold at ss_cold (GA 0.17 V over IBIAS).**
  Cause: The header change above removed the lvt p half MTGSP; at ss_cold the lvt n half (gate 1.62 V, IBIAS
  0.93 V) sits at its threshold, and TL rising at wake lifted GA through the pair's 2.7 pF of
  Cgs; GA stayed at 1.10 V against IBIAS 0.93 V, VBN 88 mV high at release (bias_wake ss_cold).
  Fix: MTGSP back (lvt 4/0.35). Its gate sits at VDD over GA at VSS only while running, a state
  with no edges (worst seen 1.978 V).
  Figures: bias_wake ss_cold VBN residual 88.8 mV (9.6%) -> -0.15 mV.
- **Parking switches and the amplifier's turn-off loaded M0's node at FC release.**
  Cause: MPK parked VBF, and MPV the cascode gate VCP, on IBIAS (M0's node) while the amplifier
  was still turning off, and MTGD (on FCB) pulled GA down while MTGSN (on FCI, 100 ns later)
  still tied GA to IBIAS: IBIAS fell 80 to 116 mV at release, PG and every branch with it (NVB
  0.93 -> 0.47 V) for about 50 ns, and VVB after release drifted through RFVB. While running, the
  path IBIAS - MPK - VBO - MQB - MOB - VOA took current from M0 (tt: running VBN 13 mV below the
  window's).
  Fix: MPK and MPV park on VBB (the buffer tail diode, near VBN); MPV puts MQB's gate at VBB so
  that path is off; the amplifier's turn-off (MTGD, MPK, MPV, MPCS, MHF, MNF, MTGSP) moves to FCBD,
  FCB through 100 k and 1 pF, so it starts after the output TG (FCB) and the input n half (FCI)
  have opened.
  Figures (bias_wake): IBIAS dip at release 80 mV -> 0.5 mV; VVB window vs running 68 mV (tt)
  -> 0.05 mV (ff_hot); ss_hot VVB residual 4.3 -> 2.6 mV.
- **VVB charge injection of the lone PMOS bypass (R8: VVB <= 2 mV).**
  Cause: with the n halves and both dummies gone, MTVBP (lvt 20/0.35) alone leaves its
  channel and overlap charge on VVB as FCB rises: bias_wake injection 3.2 to 3.4 mV (ss_hot,
  ff_hot); in the macro's wake bench res_vvb_after 4.9 mV (ss_hot) and 7.2 mV (ff_hot), df 1.9 and
  1.35 MHz. A slow FCB edge on MTVBP alone (200 k) helped at ss_hot (2.6 mV) and hurt at ff_hot
  (4.9 mV); 3.6 pF on VVB gave 2.5/2.7 mV and left ss_cold 2.7 mV short of settling.
  Fix: CCVB, a 4.2 fF MIM from FC to VVB: FC falling by VDD takes back the bypass's charge; a
  capacitor, so no device holds FC at VDD over VVB at VSS in sleep (the core's own FC-gated dummy
  xmvbdp does). Injection then tracks VDD as the channel charge does.
  Figures (bias_wake, VVB residual): ss_hot 3.4 -> 1.8 mV, ff_hot 3.2 -> 2.0 mV, tt 3.0 -> 0.95 mV,
  ss_cold -1.46 mV (CCVB 3.6 fF; 4.2 fF in the final cut).
- **Input TG p half at VDD over GA at VSS while running (wake ff_hot: 1.9803 V).**
  Cause: restoring MTGSP with its gate on FCBD put VDD (plus the FCB net's 0.3 mV) over GA
  at VSS while running: xbias.xmtgsp gd 1.9803 V in wake at ff_hot. Without it the lone n
  half, even 40/0.15, left GA 100 mV over IBIAS for 150 ns at ss_cold (VBN 0.61%, VVB 17.8 mV).
  Fix: MTGSP's gate on GSP: VSS while FC is high (MGP, thick, on FCI), a thick diode (MGD) below
  FCBD while running (about 1.3 V at ff, 0.8 V at ss: still off, since IBIAS is 0.9 V).
  Figures: bias_wake ss_cold VBN -0.023%, VVB -1.46 mV; stress: see the sequences and wake runs of the sign-off.
- **A charge-cancel capacitor from FC to VVB kicked FC at wake (tried, removed).**
  Cause: CCVB (FC to VVB, 4.2 then 15 fF) cancelled the bypass's injection in the bias alone,
  but in the macro VVB rising at 0.1 V/ns at wake drove it into the shared FC net again:
  the core's xmfvdp2 read 1.9803 V at ff_hot; and the macro's VVB injection (bias and core
  bypasses, 4.5 mV at ff_hot with MTVBP 40/0.35) did not scale with it.
  Fix: CCVB removed. MTVBP widened to 40/0.35 for settling (VVB before release at ss_hot -3.6 ->
  -2.4 mV, V1/V2 -7.3 -> -5.3 mV). VVB after release stays over 2 mV at the hot corners: open.
- **Wake frequency (df) over 1 MHz: the varactor nodes end the window low (open).**
  Cause: at FC release the core's varactor nodes V1/V2, charged from VVB through the core's own
  bypass (p half only, XMfvp1/2, and Rfv), are still 9 to 14 mV below their running average at
  ss_cold; they load VVB through the bias's bypass and branch (1.7 k), and the running VVB itself
  sits a little higher (the varactor nodes' rectified current through Rvb and RFVB). The bias's
  share is VVB's sag in the window.
  Attempts at ss_cold code 0: the bias before this cut on the same core, df 2.59 MHz (VVB before
  release -4.62 mV, V1 -9.15 mV); MTVBP 20/0.35 with the thick n half, df 4.29 MHz (VVB -7.57 mV,
  V1 -14.19 mV); MTVBP 40/0.35 without the n half, df 3.30 MHz (VVB -4.87, V1 -9.93 mV).
  Fix tried: MTVBP 40/0.35 with the thick n half: df 2.99 MHz at ss_cold, 1.41 at ff_hot.
  The rest is the core's charging path (its bypass has no n half and no overdrive below 0.6 V at
  ss_cold) and stays open.


## Phase-noise machinery (issue 6: every corner)

Figures from pnoise runs made with signoff sim during issue 6, most on a frozen copy of the
netlists of 11:37 UTC; the final figures are the sign-off run's (README).

- **"ISF: oscillation not settled" at ff_cold and ss_cold.**
  Seen: ff_cold +1.383% (0.34956 -> 0.3544 V over the slots), ss_cold +0.753%, limit 0.5%;
  3.7 CPU-min to the failure.
  Cause: the settling passes ran at 5 ps (LTE-controlled), the ISF runs at 1 ps. The step moves
  the amplitude (0.6865 V at 5 ps against 0.689+ V at 1 ps at ff_cold), so the clamps pump VDC
  to another level: VDC crept 0.9303 -> 0.9359 V over the ISF window (tau ~140 ns). Each ISF run
  also restarted from .ic of the slow nodes with a kick, so its own start-up transient moved them
  (VDC +27 mV in the first 20 ns).
  Fix: every run after the first settling pass continues the previous one's state (all nets and
  the inductor currents, `pn::state_*`), at one fixed step (2 ps, `option trtol=1e6`) for the
  settling passes, the ISF runs and the K_n runs; the ISF runs start at the settled state itself
  (no kick), first slot after 18 periods.
- **ISF: "the half run did not take the reference run's time points".**
  Seen at ff_cold, from the new time-point check.
  Cause: the half-charge run has no CS sources, so after its last TP slot the reference run has
  breakpoints (72.41 ns) that it lacks. Its measurement ends before them.
  Fix: the check compares the half run up to its last slot's window only.
- **Settling diverged (amplitude 0.55 -> 0.83 -> 0.56 V over passes).**
  Seen at ff_cold and ss_cold.
  Cause: the first corrections moved G1 G2 with VDC ("followers", a fixed G-VDC offset); the
  offset is set by the swing (0.22 V at 1.07 V amplitude, 0.12 V at 0.66 V), so G was put 100 mV
  off and the coupled G/VDC mode rang.
  Fix: the first pass holds each filtered output (VDC, VVB, VBN, the VTUNE pin)
  at its feed's level while the swing builds and the core's gates settle, so that only the
  fast modes act; later passes move VDC VBN VVB VTUNE to their feed's average (no other DC path
  into them once the gates have settled), G1 G2 and the bank's nets along their own geometric
  trend, V1 V2 (and NF1 NF2) to VVB's average.
- **"Error: 1127.06 out of range for cosh" in the first settling pass at ss_cold.**
  Seen with the holds as 0 V sources (and as 1 to 100 ohm resistors); run ss_cold_3.
  Cause: the extra branch changed the operating point's Newton path, and an iterate sent the
  kit's varactor (cap_var_lvt, a charge expression with cosh) out of range; the point converged,
  but the bench rightly fails on any ngspice error line.
  Fix: the hold is a behavioural current v(n, feed) x 10 mS x min(time/1 ps, 1): zero at the
  operating point, which stays as it was.
- **The settling passes moved VBN by +1.7 mV each time.**
  Seen at ff_cold: passes 3 to 6 stuck at 2.1-2.2% amplitude drift, VBN +1.9 mV
  and VDC +4 mV off their feeds.
  Cause: `isf::average` integrated between the first and last samples inside the window but
  divided by the whole window: short windows read low by up to 2 steps' share (over two periods
  at 2 ps, -0.49%: 4 mV on 0.89 V). The level at a pass's end (2 periods) and the window means
  (20 ns) were then biased differently.
  Fix: `isf::average` integrates the linear record clipped at the window's ends (exact for a
  linear record); tests/faults/isf_charge_x2.patch moved to the new line (311).
- **ff_cold misses -110 dBc/Hz: the FM term (open, not fixed).**
  Seen: ff_cold -109.71  and -109.63 dBc/Hz : white -123.56, flicker -125.14, FM -109.94 dBc/Hz. The per-node FM terms (G1 G2
  -121.0, V1 -122.2, V2 -120.8, VDC -122.9) sum in power to about -114.6; the rest is their
  correlation (the bias mirror's noise reaches VDC and VVB, hence G1 G2 and V1 V2, together).
  Cause found: each K_n comes from one run with its node moved, and the other slow nodes follow
  within the run (printed per run since ff_cold_7): in the G1 run VDC rises 7.7 mV (the current
  into G1 leaves through the clamp into VDC), in the VDC run G1 G2 follow by 1.7 mV, in the VBN
  run VDC moves 11 mV and G1 G2 -5.8 mV, in the VTUNE run V1 V2 follow by 1.7 mV. Solving the
  eight runs for each node's own sensitivity (others held) gives V1 = V2 = -172 MHz/V (the runs
  gave -151 and -176), VTUNE +342 (= -(V1 + V2), as the varactor's C(V_gate - V_well) says; the
  run gave +193), G1 G2 +92, VDC -156, VBN +137 MHz/V. VDC's noise, which G1 G2 follow at 1 MHz,
  then acts with -156 + 2 x 92 = +28 MHz/V, where the bench's sum gives it -42 - 2 x 51 = -144
  MHz/V: the bench very likely overstates the bias path. It was not changed: pairing the
  own-sensitivities with the densities of the DC point (clamps off) overstates G1 G2's own
  noise instead (under the swing the clamps hold G1 3 times nearer VDC), and a consistent form
  (sensitivities to noise currents with the running circuit's impedance matrix) was not built.
  Tried: K_n from the linear solve ; reverted.
  Since the core of 11:37 (Cfix 14.5 um, the drawn core's wire loads gone from the schematic)
  the schematic view runs 124 MHz high at ff_cold (code 15 gives 2564 MHz) and reads -107.62
  dBc/Hz (FM -107.87; run F_ff_cold); on the extracted core it reads -110.45 dBc/Hz.
  Also seen: the floating nodes' K runs hold no 10 mV (V1 moved 11.16 mV, V2 9.36 mV at
  ff_cold, run F_ff_cold), yet K is taken per the nominal 10 mV: part of K_V1 != K_V2.
- **At 1 ps the settling stalled (0.77-0.79% each pass, five passes).**
  Seen in the step check at ff_cold : each pass moved VDC -1.8 mV to
  its feed's average, and within 2 ns VDC was back +1.2 mV, then rose on (+0.7 mV over 60 ns)
  with G1 G2 and the amplitude.
  Cause: VDC was moved alone; the clamps hold G1 G2's peaks to VDC, so they pumped VDC back at
  once. (At 2 ps the first correction happened to be small.)
  Fix: G1 G2 move with VDC by as much (see the ss_cold note below for the offset's extrapolation, dropped).
- **ff_cold: "phase 5: xcore.xmsw2 conduction current 4.031e-06 A frozen against 4.29e-06 A (2.58% > 2%)".**
  Seen with the core of 11:31 (smaller Cfix, amplitude 0.76 V; run ff_cold_9, 206 CPU-s).
  Cause: the on bank switch of bit 2 carries 4.3 uA at -24 uV drain-source; the internal-bias
  offsets closed its gap by about half each pass (2.88, 3.68, 4.03 uA) and the loop stopped after
  two corrections (the 10 uA floor makes 0.26 uA read 2.6%).
  Fix: up to five corrections while any current is over 0.2% off; the 2% check is unchanged.
- **ss_cold: settling stalled at 0.42-0.68% for six passes (bench failed).**
  Seen on the netlists of 11:37.
  Causes: (a) G1 G2 were sent to VDC's level plus the limit of their offset from it; the offset
  drifts with the amplitude, which the last move itself had disturbed, so every pass moved G
  0.7-1.1 mV down and VDC dipped with it; (b) with that gone, every pass moved VDC 0.33 mV down
  to its feed's average, and VDC rose 0.3 mV again within the pass: at ss_cold VDC runs 0.35 mV
  above NDC (some 3 nA into it under the swing), so the feed rule is not exact there.
  Fix: G1 G2 move by VDC's move and keep their offset; the feed rule is used once, after the
  held pass 0, and later passes take every DC-path node's own geometric limit (none when its
  steps do not shrink). ss_cold then settled in 2 passes (0.238%), ff_cold in 4 (0.213%) (runs
  F_ss_cold, F_ff_cold).
- **The extracted core: 494 CPU-s at ff_cold, over the 360 s budget (open).**
  Seen without --schematic at ff_cold: -110.45 dBc/Hz, phases 0.24%,
  code 14, 2447.9 MHz, but 502 CPU-s: the settling passes wrote and read every parasitic net of
  the extraction (720 capacitors), and took 5 passes.
  Fix (part): only nets on capacitor devices (MIM, varactor) are slow nets for the settling
  passes; plain capacitors (wire loads, parasitics) still hold nets for the freeze. Same figures,
  454 CPU-s; the schematic runs are unchanged (tt -115.55, run F_tt2).
  Still open: the geometric extrapolation of VDC overshoots on the extracted core (amplitude
  0.657, 0.675, 0.665, 0.671, 0.668 V over passes 1-5), so it takes 5 passes of 80 ns.

## fratail_seq's bench and reset test (issue 7, first cut)

- **The reset test counted every sample as unknown.** Every sample was reported unknown while
  the printed outputs were all 0 or 1 and `$countbits` gave 0. Cause: Icarus 13's `$isunknown`
  returns 1 on a concatenation of nets whose bits are all known (shown on two nets `a = p`,
  `b = ~p`); on a single net or a variable it is right. Fix: the reset test counts unknown bits
  one at a time in a function (`n_unknown`, `!== 0 && !== 1`); the benches use no `$isunknown`.

## fratail_seq's flow and gate-level view (issue 7)

- **The clock-gate hook found no `fratail_cg`.** `flow/clock_gate.tcl` stopped synthesis:
  "selection contains 0 modules instead of the asserted 1: fratail_cg". Cause: `read_slang`
  with `--keep-hierarchy` names a module by its instance, `fratail_cg$fratail_seq.cg`. Fix: the
  hook selects the instance in `fratail_seq` by its type, `t:fratail_cg$*` (exactly one), moves
  it to `fratail_cg_icg` (the kit's dlclkp) and deletes the RTL's module.
- **PD left the clock gate unconstrained.** OpenSTA's `check_setup` on the final layout: one
  input without a delay (pd), two outputs without one (en, enb) and three unconstrained
  endpoints, among them `cg.icg/GATE`: a bare `set_max_delay -from pd` does not time a path
  from an unclocked input into a check against REFCLK. Fix: PD gets an input delay of 0 against
  REFCLK, the bound becomes `set_max_delay 5 -ignore_clock_latency` with no hold check, and
  every output gets an output delay; `flow/run.tcl` fails on any OpenSTA warning.
- **pd with the gate-level sequencer in the same deck (rejected for its cost).** The macro and
  the 80-cell sequencer on the kit's transistors in one deck (ff_hot, code 0): idd_ua 1.0801 uA
  over six whole REFCLK periods (1.0628 over the deck's 1100-1300 ns, which holds 6.4), but
  284 CPU-s a run against 37 (the plan's budget is 30; 32 runs in the sign-off). The
  sequencer is 862 transistors and about 4,600 of the 5,300 equations, and every one of the
  tank's 34,600 time points evaluated them (matrix load 199 of 284 s). Its operating point also
  failed plain Newton and went to gmin stepping, which overflowed the varactor model ("19333 out
  of range for cosh", an error that voids the run); `.option itl1=400 gminsteps=0` reached it.
  Fix: two decks, the macro with the sequencer's RTL and the sequencer's gate-level netlist alone
  asleep, added by `scripts/pd.tcl` (doc/benches.md): 1.0776 uA, 40 CPU-s.

- **The pd deck's guards never fired.** With the planted fault `ibias_divert_en` the pd run
  printed idd_ua with a swing of 0.14 mV before PD rose, under its own 200 mV guard. Cause:
  ngspice's control language has no else-if: an `if ... else if ... else ... end` chain runs its
  first branch or its last `else`, so the checks for a rising sleep current and a stopped
  oscillator were never made (shown on a three-branch test deck). Fix: the branches nested in
  `benches/pd.sp`. The fault, which wired the divert switch to EN and so also starved the macro
  awake, then gave no figure, which a fault check does not count as a catch; it is now
  `ibias_divert_open` (the switch's gate on VSS: it never closes, the macro runs awake, and in
  sleep the 50 uA runs into the mirror): pd_current 128.27 uA at ff_hot against 1.0776.

## Sign-off runs (issue 6)

- **pd at ff_hot code 15 stopped with "time reversal ... in Icarus Shim VPI!"** (the sequencer's
  co-simulation). Cause: at PD's rise ngspice rejected a step after the digital side had
  advanced and went back 9 ps, more than one tick of the sequencer's 1 ps precision, which the
  Icarus shim refuses. Fix: the simulation wrapper's precision is 100 ps, longer than any
  bench's largest step (20 ps), so the digital side waits for the analog time instead; event
  times move by under 100 ps (pd ff_hot code 15 then 0.782 uA, fc_window_ns 345.0 ns at every
  wake point).
- **The stability bench timed out at ff_cold on the extracted core (open).** Its operating
  point fails plain Newton and source stepping there, and ngspice's transient stand-in runs past
  the bench's 5 minutes; with the tank's nodes at VDD and the bank's channels at their own levels
  as starting points, gmin stepping converges at ff_cold (99.97 deg) but at tt its steps drive the
  varactor model out of range ("out of range for cosh"), an error that voids a run. The bench
  keeps source stepping: loop_stability is met at the other four corners extracted and at all
  five on the schematic, and stays on signoff/pending at ff_cold.
- **The shaping bench found no shaping MOSFETs on the extracted core** ("found 0 shaping
  MOSFETs (drain CS, gate G1/G2, source VSS)"). Cause: layout/merge_parallel.tcl wrote each
  group with its drain and source in sorted order, VSS first. Fix: a terminal on the body's net
  is written as the source (shaping gain 4.64 dB at tt, extracted).

- **The sign-off ran over 30 minutes on 8 cores (2543 s).** Causes: the stability bench's
  300 s time-out at ff_cold (above), ngspice's default sparse solver, and the start-up noise's
  100 ps samples, at each of which ngspice cuts its time step (about a quarter more steps at a
  10 ps maximum); shaping, one run of about 11 minutes, is dispatched last, so every CPU-second
  before it counts an eighth and its own count whole. Fixes: KLU in every transient deck (same
  figures), 1 ns noise samples at the same density at f0 in wake, pd and sequences, pd's maximum
  step 50 ps (doc/benches.md), the core's configuration beside the macro's in make check, and
  the shaping bench's first VBN raise from the gain seen at tt. Figures: CI 1797 s with the
  first three (wake 172-194 CPU-s a run from 273-300, pnoise 315-410 from 374-532, shaping 656
  from 911); the final figure in the README. The noise samples moved wake_frequency at ss_cold
  code 0 from 2.34 to 2.42 MHz and at tt from 0.88 to 0.85 (both runs' steps changed alike).

- **The shaping bench's first raise from the operating point (a CPU attempt, rejected).** The
  tail's DC gain to a raise, from two operating points 10 nA apart, came out negative (-7.3 A/A
  at tt: 1.1222 to 1.1221 mA while VBN rose 2.5 mV), since without a swing the plain tail
  does not follow VBN; the settled tail does (2.88 mA per uA, 2880 A/A). The bench takes its first raise
  from that settled gain instead, with the secant after it.
- **Settling passes at 5 ps (a CPU attempt, rejected).** The pnoise bench at ff_cold with
  `PNOISE_SETTLE_STEP=5e-12` (`signoff sim`, issue 6) stopped: "ISF: oscillation not settled:
  amplitude 0.33544 V before the slots, 0.33917 V after (+1.115%, more than 0.5%)". Cause: a state
  settled at 5 ps is not the steady state at the ISF runs' 2 ps. The settling passes keep 2 ps.

## Sign-off time (issue 7)

- **The wake bench at a 20 ps maximum step (a CPU attempt, rejected).** Both runs at 20 ps (one
  copy of the project, `signoff sim` at tt code 0): df 8.01 MHz against 0.85 at 10 ps. Cause: the
  error control cut the two runs' steps below 20 ps unequally, so the trapezoidal rule's frequency
  error (18.6 MHz in the reference, 11.5 in the woken run) no longer cancelled in df; and the CPU
  time fell by a fifth only. The wake bench keeps 10 ps.
- **The tune bench's measuring pass at 2 ps** took most of its time. Fix: 5 ps with the
  (wh)²/12 correction; every point 0.13 to 0.22 MHz above the 2 ps run's, which is that run's own
  uncorrected error (doc/benches.md, time steps); tt 78 s of wall time against 178.
- **The ISF probes took 19 s of each reference run** (a `let` and a `print` for each of about
  7,600 values, every `let` a new vector in the plot). Fix: one print of every vector a slot, the
  same values to the last digit (6 s).
- **The shaping bench, one process of 700 s dispatched last, set the sign-off's end.** Fix: its
  two estimates run side by side once the shaped tail current is known, and the plain tail's
  first settle beside the shaped one; the same figures in 459 s of wall time (doc/benches.md).
  Two decks it had shared (st_names) now carry the estimate's tag, so the two processes do not
  write the same file.
  Its first run stopped at once: "can't read output from command: standard output was
  redirected" (a part opened as a pipe for reading, its output sent to a file). Fix: the part is
  opened for writing, which Tcl allows with the output redirected; closing it still waits for it
  and reports its exit status.

## Sign-off time (issues 13 and 14)

- **The gate-level edges bench set the sign-off's end.** As a row of signoff/fratail.toml it came
  last and its two runs (about 800 CPU-s each) were dispatched after every other: gl_edges from
  1817 s to 2640 s of a 2766 s CI run (a clean clone of cab6397). Fix: the sleep entry 420 ns
  after PD falls (600 ns in the issue's case: FC falls near 382 ns either way) and a configuration
  of its own (signoff/fratail_gl.toml), which make check starts beside the macro's sign-off:
  2551 s (e8cf6e1), the rest of the difference from issue 7's 1453 s being this machine (the same
  pnoise deck, ff_cold on 1ab2fe3, took 570 CPU-s here against 325 to 421 there).
- **core_alone at ff_hot ran past its 8-minute time-out** in that run, beside the macro's
  sign-off and the gate-level runs (13 or more processes on 8 cores); it had passed with the
  core's other runs before. Fix: 20 minutes (a wall-clock time-out).

## Attempts on the limits still missed (issue 6)

- **wake_frequency (limit 1 MHz), six recorded attempts on the extracted or schematic macro:**
  (1) the core's fast-charge path of S1 (low-Vt PMOS switch, Rfv, Cnf, charge dummies): ss_cold
  code 0 from 22.7 to 2.59 MHz; (2) the bias's VVB bypass MTVBP 20/0.35 with a thick n half: 4.29
  MHz; (3) MTVBP 40/0.35 without the n half: 3.30 MHz; (4) a charge-cancel capacitor from FC to
  VVB in the bias: removed (it kicked FC into the core's dummies); (5) MTVBP 40/0.35 with the
  thick n half: 2.99 MHz; (6) the core's FC MIM Cvq in place of the dummies: 2.34 MHz at ss_cold,
  0.88 at tt (from 1.36), 0.20 at ff_hot (from 1.04). Best: 2.34 MHz (CI run of issue 6).
  Met since issue 13, whose fix was for band coverage: (7) VVB the Vgs of a diode (MVB) in place of
  the branch current through resistors, which VVB's fast charge now drives at its whole 600 uA
  until the diode conducts: V1 ends the window within 1.9 mV of its running average (-6.9 mV
  before), wake_frequency 0.61 MHz at ss_cold code 0 and wake_frequency_mc 0.440 MHz (CI run of
  b3357dc).
- **loop_stability at ff_cold on the extracted core, five recorded attempts, met at the fifth** (each a copy of the
  run's deck): (1) the tank at VDD and the bank's channels at their own levels as starting
  points, source stepping: fails; (2) the same with gmin stepping: converges at ff_cold (99.97
  deg) but errors at tt ("out of range for cosh"); (3) source stepping with 100 steps and 500
  iterations: fails; (4) every node started at the schematic's ff_cold operating point: fails.
  (5) ngspice's own dynamic gmin stepping, with the bias's and buffer's nodes also started near
  their levels (what differs from attempt 2): converges at all five corners with no model error.
  Under signoff's start-up file (`ngbehavior=hsa`) plain Newton fails at every corner from these
  levels and source stepping fails at ff_cold, the two homotopies that `gminsteps=0` left. Fix:
  the bench drops
  `.option gminsteps=0`. Figures (signoff sim signoff/fratail.toml stability, extracted core,
  all five corners): tt 99.06 deg, ss_cold 130.68, ss_hot 99.87, ff_cold 98.99, ff_hot 91.56;
  a few CPU-seconds a run, against the 300 s time-out at ff_cold before.

## Band coverage at the crossings (issue 13)

- **No code reached 2400 MHz at ss, 1.62 V, -40 C with resistors and capacitors low
  (x_ss_cold_rclow).** The tune bench on the extracted core there (signoff/fratail_cross.toml,
  signoff sim): code 15, the bank's end, ran 2425.9 to 2531.5 MHz, margin -25.87 MHz. Cause: VVB
  was the bias's mirrored 600 uA through three res_high_po 1/14.9, so it followed the resistors'
  absolute value (0.758 V there against 1.007 V at ss_cold), and the varactors held less
  capacitance at the bottom of the tune; the crossings of issue 6 ran the block benches only, not
  tune. Fix: VVB is the Vgs of a diode, MVB (nfet_01v8 160/8) at the same 600 uA, 0.977 to 1.059 V
  at the five corners and the three crossings (bias_dc). Attempts (signoff sim, extracted core):
  (1) the diode 200/8, VVB 0.949 V at ss_cold: 8.65 MHz at x_ss_cold_rclow, under the plan's
  10 MHz budget; (2) 160/8, VVB 0.992 V: 12.18 MHz (kept). The varactor nodes now also end the
  fast-charge window within 2 mV of VVB at ss_cold (-6.9 mV before): VVB charges at the branch's
  whole 600 uA until the diode conducts, where the resistors took their share from the start.

## Device stress with the sequencer's gate-level cells (issue 14)

- **Mof0-3 over 1.98 V at ff, code 15, when EN switches.** The gl_edges bench (the macro with
  the sequencer's gate-level netlist on the kit's cells; signoff sim, extracted core): 2.0145 V at
  ff_cold and 2.0118 V at ff_hot at the sleep entry, 1.9846 and 1.9886 V waking. Cause: Mof
  (pfet_01v8, gate on the bank pin, source on EN) held the whole supply in sleep with its bit high;
  ENB's buf_2 switches about 0.34 ns before EN's clkdlybuf4s15_1 and pulls EN 39 to 41 mV below
  VSS, and B3 is kicked 11 to 18 mV above VDD at the entry. Every other bench drove EN and ENB
  from ideal bridges with simultaneous edges. Attempt 1: Mof thick oxide (pfet_g5v0d10v5 4/0.5,
  its off channel within 11 mV of the thin 1/0.15's): 1.9801 V at both ff corners, now the bank
  switch Msw0 (nfet_01v8, gate on B0, channel at VSS in sleep, so exactly VDD), whose pin was
  kicked 0.18 mV above VDD through Mpl0's gate when ENB's buf_2 overshot VDD by 22 mV at PD's
  fall. Attempt 2: the bias gates the code, B3-B0 in and BG3-BG0 to the core, a thick
  transmission gate while awake and a thick pull-down in sleep, so that no 1.8 V device holds a
  pin and the switches' gates sit at VSS in sleep: 1.9515 V at ff_cold and 1.9586 V at ff_hot
  (signoff sim), but in CI pnoise at ff_cold stopped on its own check (the gate's thick nfet
  halves, fully on with no drain voltage for the low bits, where the kit's nfet_g5v0d10v5 gives a
  negative thermal noise) and the stability bench's operating point at tt overflowed cosh().
  Attempt 3 (kept with 1): the gate is a thick pfet 8/0.5 on ENB and 500 kohm from BG to VSS, no
  nfet: gl_edge_stress 1.9511 V at ff_cold (the bias's MTGSN gate-source, waking) and 1.9586 V at
  ff_hot (MPVB drain-source), pnoise and stability converge at every corner (signoff sim).
- **The gate-level deck's operating point at ff_cold.** From the wake bench's starting levels
  ngspice fell back to gmin stepping, and one of its trials overflowed cosh() in the kit's varactor
  model ("out of range for cosh", an error that fails the run); levels for the core, the bias, the
  sequencer or the pins alone did not let plain Newton converge, all of them together did. Fix:
  the bench first runs the two parts alone (gl_edges_vco.sp, gl_edges_seq.sp) and starts Newton
  at all 390 of their levels, which match the full deck's solution within 0.1 mV.

## The Verilog-A model and its bench (model/fratail_vco.va, scripts/model.tcl)

- **The phase node written with ddt had no operating point.** `I(phi) <+ ddt(V(phi)) - 2 pi f`
  gave "singular matrix: check nodes n1#phi" at the operating point, and a branch for it under
  `analysis("static")` changed nothing (the same warning; a test oscillator of 2520 MHz then
  read 2486.8). Cause: at DC the node holds a current source and nothing else. Fix: the phase and
  the envelope as `idt(..., 0)`, integrators whose operating-point value is given; the model's
  frequency then meets its law within 3e-5% (law_dev_pct).
- **VTUNE not held in the first bench run.** At tt (code 9) mid-range read 2444.83 MHz with its
  two halves 0.009% apart, and freq_err_pct 0.101%. Cause: VTUNE behind the loop filter's 10 kohm
  and 5 pF (50 ns) is moved by the start-up through the varactors' wells and was still settling
  in the window (Kvco 363 MHz/V: 3.5 mV is 1.27 MHz). Fix: VTUNE held at its source with the
  bias's outputs until 20 ns: 2443.56 MHz, halves 0.00006% apart, freq_err_pct 0.091%.
- **The bank's step from the code search put code 0 0.6% off.** c_u as the slope over the
  search's codes (8 to 10 at tt, 37.3 fF) gave code 0 2663.1 MHz at 0.75 V against 2652.2
  settled; at ff_cold (codes 8, 9, 13, 14) the slope was 26.6 fF. Causes: the search's runs are
  not settled (+3.1 MHz at tt, -14.6 MHz at ff_cold at the chosen code), and the binary
  branches are not in ratio (at ff_cold 8 to 9 added 28 fF, 13 to 14 24 fF). Fix: four
  branches c_b0..c_b3 from settled runs at codes 0, 1, 2, 4 and 8; the model meets those codes
  within bank_err_pct (0.011% at tt, 0.145% at ss_cold, 0.345% at ff_cold: the branches do not
  add exactly at large swing, which a bank linear in its bits cannot follow).
- **The model bench's transistor runs from a kT/C start (rejected; the review's rule on kicks).**
  In place of the 0.5 pC kick (`signoff sim` at all five corners each time): the start-up noise
  (4kT/R, running throughout) with pass 2 measured over 30-60 ns, three corners of five stopped on
  the bench's settling check (tt 0.0104%, ff_cold 0.0145%: the frequency over the window's halves,
  limit 0.01%); the same over 40-80 ns, two (tt 0.0119%, ff_cold 0.0115%); 94 aC across the tank
  (its kT/C, 44 uV) over 40-80 ns, four (0.0101 to 0.0130%; ss_hot alone passed). Cause: from small swing the tank
  overshoots as it grows and the slow nodes (G1 G2 through Cdc, V1 V2) carry that into the
  window; a longer window would take the bench past its 3 CPU-minute budget. Kept: the kick for
  the frequency runs (a departure on signoff/pending, model-kick); the growth run, whose start
  level is what a wake sees, now starts at kT/C (tau as before: tt 1.100, ff_cold 0.659 ns).
- **Shorter runs for the bank's codes (a CPU attempt, rejected).** Pass 1 of 25 ns and pass 2 of
  2 x 15 ns (holds released at 12 ns) read codes 0 to 8 at ss_cold 0.5 to 0.75 MHz (0.02 to
  0.03%) below the full-length runs, their halves 0.005% apart. Cause: the slow nets still moving
  at the slow corner. Kept: the row's run lengths for every code (40 ns; 2 x 30 ns), 25 CPU-s
  more a corner.
