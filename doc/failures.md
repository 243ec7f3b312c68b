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
