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
  gaussian current across TP-TN (trrandom, 100 ps samples, 0.58 uA rms); never a larger kick,
  except in the phase-noise benches, which judge no wake time (plan section 6).
- PD edges sit 50 ps off the 100 ps grid of the noise source (a PD edge on that grid stopped a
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

Both wake runs take the same 10 ps step, so the frequency error cancels in df. The tune bench
keeps 2 ps in its measuring pass (it reads absolute frequency), checked against 1 ps in the
first cut (f_lo 2382.8 against 2383.0 MHz).

## tune (`benches/tune.sp`, deck)

fratail_vco held awake at one code and one VTUNE end, run twice for each point: pass 1 (50 ns at
a 4 ps step, averages over its last 15 ns) finds how far the slow capacitor-held nodes' averages
(Mc gates G1 G2, varactor nodes V1 V2) move once the tank swings; pass 2 (60 ns at 2 ps) starts G1
G2 at that average (they have a DC path) and V1 V2 as far the other way about their DC level
(charge conservation), so they run at their running averages, and measures frequency over 20
cycles after 45 ns and the buffer swing (differential peak to peak into 50 fF a side). Maximum
step 2 ps in pass 2 (the trapezoidal rule reads 0.2 MHz low there, R14). The code search starts
at code 8 and steps towards the code whose band centre is nearest 2440 MHz while the margin
min(2400 - f_lo, f_hi - 2480) grows; at most 6 codes.

## wake (`scripts/wake.tcl` running `benches/wake_ref.sp` and `benches/wake_woken.sp`)

Two decks, because Icarus's VVP runs once in an ngspice session. Both use one maximum step, so
the trapezoidal rule's frequency error cancels in df (R14).

- The reference holds fratail_vco awake (EN high, FC low throughout) and starts its slow nodes at
  their running averages (second review, case 1): pass 1 (400 ns from the awake operating point;
  averages over 100 whole cycles from 340 ns, once the amplitude has settled) finds where each
  average goes once the tank swings; pass 2 (400 ns) starts the nodes with a DC path there (G1 G2
  behind Rdc and the clamps; the bias's filtered outputs VDC, VVB and VBN) and V1 V2, which have
  none, as far the other way about their DC level. It prints frequency, current and power over 150
  whole cycles from 300 ns, the slow nodes' averages over the same cycles (avg_*), the amplitude
  over 380-400 ns, and the drift: ref_drift_mhz compares the frequency over 150 cycles from
  200 ns with that from 300 ns (project row wake_ref_steady).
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

## pd (`benches/pd.sp`, deck)

The macro with the sequencer's RTL at ff_hot, asleep at power-on; PD falls at 37.2 ns and rises
at 500 ns, from the running oscillator with FC low (second review, case 4): the run fails unless
FC is low 2 ns before PD rises and high 2 ns after, and unless the tank swings at least 200 mV
peak to peak before. I(VDD) is averaged over 600-800 ns after PD rises (idd_ua), and the bench
prints the previous 200 ns too (idd_prev_ua): a current that still falls makes the figure an
upper bound, one that rises by more than 10% fails the run. It also prints the current 100 ns
after PD rises (R7) and the IBIAS pin in sleep (R10). The RTL view of the sequencer draws no
current, so the figure leaves the sequencer out until its gate-level view runs here (R11).

## stability (`benches/stability.sp`, deck)

Each feedback amplifier of the macro (today the bias's VBN fast-charge buffer) with its loop
broken at a high-impedance node and its real load, in .ac; pm_deg is the least phase margin.
The deck's header says how the loop is broken.

## pnoise and shaping (`scripts/pnoise.tcl`, `scripts/shaping.tcl`)

Hajimiri's impulse-sensitivity estimate; the method stands in the header of `scripts/pnoise.tcl`,
step by step (settling start, ISF from charges at 16 phases on TP and CS, densities at frozen
operating points with the 2% current check, white, 1/f³ and FM terms). The FM term counts every
slow node of the plan's section 6: G1 G2 V1 V2 VBN VDC VVB and the VTUNE pin, whose loop-filter
resistor is noiseless in the bench (the loop filter's noise belongs to the synthesiser); the
bench prints K_n for each, k_vtune_mhz_per_v among them, for the datasheet. The shaping bench
makes the same estimate on a copy whose Mc gates sit on VDC (a plain tail) at equal tail current.
