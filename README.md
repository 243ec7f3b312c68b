# fratail

fratail is a 2.4 GHz LC VCO hard macro on SKY130 (sky130_fd_pr; 1.62 to 1.98 V, -40 to 85 C)
for the synthesiser of an IEEE 802.15.4 and Bluetooth radio that sleeps between packets. An
NMOS cross-coupled pair with sinusoidal tail shaping drives a centre-tapped 2 nH tank, tuned by
MIM-coupled MOS varactors (VTUNE 0.3 to 1.2 V) and a 4-bit binary MIM bank; a bias mirror, a
buffer into the divider and a small sequencer that wakes it from PD within 1 us complete it.
Every block is transistors; the core is drawn (a Magic Tcl script) and every bench simulates
its capacitance extraction, with the bias, the buffer and the sequencer's RTL around it, at five
corners and over mismatch. The sequencer's logic has READY, its own self-checking bench and a
reset test in Icarus, and runs through the kit's stock OpenROAD flow, whose gate-level netlist
runs on the kit's transistor cells in the power-down bench; the macro has its READY pin; a
Verilog-A model of the macro (OpenVAF) is fitted and checked against the transistors at every
corner; the datasheet (`doc/datasheet.md`) is generated from a named sign-off run. Every row of
the specification is met at every corner and over mismatch; of its two stretch rows, the
phase noise at typical is missed (`signoff/pending` holds the departures from the plan and a
fault of the kit's Magic deck).

```
                  VDD (centre tap)
                       |
             fratail_ind  2 nH differential, Q 10 (lumped model, not drawn)
                 |           |
                TP           TN --------------------------------+
                 |           |                                  |
  +--------------+-----------+------------------+      +--------+--------+
  | fratail_core                                |      | fratail_buf     |--> OUTP, OUTN
  |  M1 M2 cross-coupled pair -> CS             |      | pair on TP/TN,  |    (divider:
  |  Mc1 Mc2 shaping tail, gates G1 G2 from     |      | resistor loads  |     50 fF each)
  |    TP/TN via Cdc and from VDC via Rdc       |      +--------^--------+
  |  Mb1 Mb2 quiescent tail on VBN; Csh at CS   |               | VBB
  |  varactors on V1 V2, MIM-coupled, from VVB  |<- VTUNE       |
  |  4-bit MIM bank                             |               |
  |  fast-charge switch to V1 V2 across Rvb     |<- EN ENB FC FCB
  +--------------^------------------------------+               |
                 | VBN VDC VVB, BG[3:0]                         |
  +--------------+----------------------------------------------+--+
  | fratail_bias: mirror from IBIAS (50 uA), VVB a diode's Vgs,      |<- IBIAS
  |   power-down, fast charge; the bank code's gate (B to BG awake) |<- B[3:0]
  +--------------^---------------------------------------------------+
                 | EN ENB FC FCB
  +--------------+----------+
  | fratail_seq (SystemVerilog) |<- PD, REFCLK (32 MHz)
  +-------------------------+
```

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit b3357dc, with an
empty HOME, on 8 cores: `make check` ran the tcltest cases (42 passed, 0 failed), `signoff run
signoff/fratail.toml` (SIGNOFF PASS), and beside it the sequencer's flow with `signoff run
signoff/fratail_core.toml` (SIGNOFF OPEN: the kit's Magic deck), `signoff run
signoff/fratail_gl.toml` (SIGNOFF PASS) and `signoff run signoff/fratail_cross.toml` (SIGNOFF
PASS), in 2718 s of wall time. Every bench simulated the drawn core's capacitance extraction
(parallel fingers merged, `layout/merge_parallel.tcl`) with the bias, the buffer and the
sequencer's RTL as schematics: "extracted" below (the sign-off's own table says "on the
schematic" for the bias and the buffer). Met means at every corner and point of the row.

| Row (specification) | Limit | Worst figure, where (extracted) | Status |
|---|---|---|---|
| tune_cover: one code covers 2400-2480 MHz over VTUNE 0.3-1.2 V | ≥ 0 MHz | 25.72 MHz at ss_cold; tt 44.53, ss_hot 26.90, ff_cold 40.92, ff_hot 44.73 | met |
| tune_cover at the crossings (fratail_cross.toml, project row tune_cover_crossings) | ≥ 0 MHz | 12.32 MHz at x_ss_cold_rclow (code 15, the bank's end); x_ff_lowv_hot 42.96, x_ff_cold_rchigh 47.46 | met |
| band_typical (tt) | ≥ 0 MHz | 44.53 MHz (code 9) | met |
| pnoise_1m at 1 MHz | ≤ -110 dBc/Hz | -111.66 at ff_hot; tt -115.72, ss_cold -113.73, ss_hot -117.42, ff_cold -111.99 | met |
| wake_amplitude, 1 us after PD falls | ≤ 10 % | 0.76 % at ss_cold code 15 | met |
| device_stress | ≤ 1.98 V | 1.9586 V at ff_hot, 1.9513 V at ff_cold (codes 0 and 15 alike) | met |
| device stress with the sequencer's gate-level cells (fratail_gl.toml, project row gl_edge_stress, code 15, wake and sleep entry) | ≤ 1.98 V | 1.9586 V at ff_hot, 1.9511 V at ff_cold | met |
| wake_frequency, 2 us after PD falls | ≤ 1 MHz | 0.61 MHz at ss_cold code 0, 0.42 code 15; tt 0.27 and 0.15, ss_hot 0.28 and 0.08, ff 0.14 to 0.29 | met |
| buffer_swing | ≥ 400 mVpp | 692.3 mVpp at ff_hot | met |
| supply_power at tt | ≤ 17 mW | 10.49 mW (code 0), 10.15 (code 15) | met |
| pd_current at ff_hot | ≤ 2 uA | 1.130 uA: the macro 0.835 and the sequencer's gate-level netlist 0.295 (R11) | met |
| loop_stability | ≥ 45 deg | 91.56 deg at ff_hot; tt 99.05, ss_cold 130.68, ss_hot 99.86, ff_cold 98.98 | met |
| wake_amplitude_mc (10 samples) | mean + 3 sigma ≤ 10 % | 0.37 % | met |
| device_stress_mc (10 samples) | ≤ 1.98 V | 1.753 V | met |
| wake_frequency_mc (10 samples) | mean + 3 sigma ≤ 1 MHz | 0.440 MHz | met |
| pd_current_mc (15 samples at each of codes 0 and 15) | ≤ 2 uA | 1.149 uA | met |
| model_agreement (the Verilog-A model against transistors, five VTUNE points) | ≤ 0.5 % | 0.228 % at ff_cold; tt 0.096, ss_cold 0.054, ss_hot 0.090, ff_hot 0.138 | met |
| seq_bench (the sequencer's Icarus bench) | 0 failures | 0 | met |
| seq_reset (power-on and PD-fall unknowns) | 0 | 0 | met |
| seq_route (the OpenROAD flow's routing, antenna and DRC violations) | 0 | 0 | met |
| seq_setup_slack (slow corner, 5% derate) | ≥ 0 ns | 2.987 ns | met |
| seq_hold_slack (fast corner, 5% derate) | ≥ 0 ns | 0.166 ns | met |
| pnoise_typical (stretch) | ≤ -117 dBc/Hz | -115.72 at tt | missed |
| shaping_gain (stretch) | ≥ 3 dB | 6.43 dB at tt | met |
| core_amplitude (fratail_core.toml: the extracted core alone) | ≥ 0.45 V | 0.542 V at tt, 0.605 ss_cold, 0.527 ff_hot | met |

The project's rows: wake_ref_steady met (worst 0.043 MHz at ff_cold code 0, limit 0.1);
pnoise_phases met (worst 0.40% at ff_cold, limit 2%); sleep_entry_stress met (1.9587 V at ff_hot,
1.9513 V at ff_cold; the PD glitch while awake 1.651 and 1.632 V); pd_fc_order met;
ready_amplitude met (0.86% at ss_cold code 15, limit 10%: READY rises with the amplitude settled)
and ready_time met (938.8 ns, limit 1000 ns); gl_edge_stress and tune_cover_crossings, above. The
four planted faults of `signoff/fratail.toml` (varactors a quarter of their size, caught by
band_typical; the IBIAS diversion switch that never closes, caught by pd_current; the ISF charge
doubled, caught by `make test`; READY released with FC, caught by seq_bench) and the layout fault
of `signoff/fratail_core.toml` (the TP strap's via, caught by lvs) were all caught; the core's
configuration also found the committed gate-level view equal to the flow's rebuild. The drawn
core: 149.9 x 148.05 um (22193 um2), KLayout DRC clean, LVS matched, Magic DRC clean but for
licon.16 on the 168 varactor fingers, a fault of the kit's Magic deck (signoff/pending, a
'tool:' row).

At tt (same run, VTUNE 0.75 V): code 0 runs 2633.4 MHz with 655 mV peak differential and
5.83 mA from VDD, code 15 2315.7 MHz, 452 mV, 5.64 mA; Kvco 368 MHz/V at code 9 (the model
bench). READY rises 938.8 ns after PD falls. Wake residuals at FC release: V1 within -1.9 mV of
its running average before FC falls (ss_cold; budget 2 mV), VBN within 0.21%, VDC within 0.74%
(ff_cold; budget 0.5%), VVB -10.0 mV at ss_cold and +11.1 mV at ff_hot just after FC falls
(budget 2 mV; the varactor nodes behind Rvb barely see it: wake_frequency 0.61 MHz at worst).
VVB is the Vgs of the bias's diode MVB (0.977 to 1.059 V at the five corners and the three
crossings, bias_dc), not a current through resistors, and the bank pins reach the core through
the bias's gate (BG, VSS in sleep): doc/failures.md, issues 13 and 14.

Time in that run, one ngspice thread a run (the plan's budget a run in brackets), as the benches
print it: wake 315-349 CPU-s a point (270), pnoise 476-686 CPU-s (360), shaping 1124
CPU-s in two processes (600), model 265-300 CPU-s (180), sequences 184-186 CPU-s (120), pd
47-75 CPU-s with both decks (30), gl_edges 852 CPU-s (no budget in the plan). This machine
takes about 1.5 times the CPU of the host of the earlier runs for the same decks (pnoise at
ff_cold on 1ab2fe3: 570 CPU-s here, 325 to 421 in the CI run of 19d2a26), and make check runs 13
or more processes on its 8 cores; the macro's spec check took 2591 s. CI took 2718 s,
over the plan's 30 minutes (signoff/pending, bench-cpu).

## Use

    make typ      # wake the macro from PD at tt for each bank code: frequency, amplitude, current
    make core     # draw the core, Magic and KLayout DRC, netgen LVS, capacitance extraction
    make check    # what CI runs (.ci/run): the tcltest cases, the whole sign-off of the macro
                  # (signoff/fratail.toml), of the drawn core (signoff/fratail_core.toml), of the
                  # macro with the sequencer's gate-level cells (signoff/fratail_gl.toml) and at
                  # the crossings (signoff/fratail_cross.toml)

Also: `make corners` (every bench at its corners on the schematics), `make mc` (the mismatch
rows), `make core-post` (the benches on the extracted core, as the sign-off runs them),
`make pnoise CORNER=name`, `make netlist`, `make test`, `make core-plot` (the layout's PNG, with
the klayout module of `$PYTHON_EXE`), `make seq` (the sequencer's bench and reset test in
Icarus, then its OpenROAD flow), `make flow` (the flow alone: doc/sequencer.md), `make datasheet RUN=build/signoff/fratail NAME="run name"` (the datasheet from one
sign-off run; its plots need gnuplot, Debian's gnuplot-nox), `make model CORNER=name` (the
model's bench at one corner).

The project needs `signoff`, the sign-off command on this machine (`signoff help`): it judges
every row of the specification at every corner and over mismatch from the benches, and the
drawn core's DRC, LVS and extraction. Only its last line `SIGNOFF PASS` is signed off; `SIGNOFF
OPEN` means that everything that failed is on `signoff/pending`, which CI prints, each row with
its reason and best figure. The specification's rows are in the locked
`signoff/fratail.limits.toml` (a copy of the project's lock, never edited here); the cells, the
benches, the faults and the project's own rows are in `signoff/fratail.toml`, the drawn core
alone in `signoff/fratail_core.toml`, the stress of a wake and a sleep entry with the sequencer's
gate-level cells in `signoff/fratail_gl.toml` (a configuration of its own so that make check
starts its two long runs with the macro's), and the tune bench at three crossings of process,
supply, temperature and passives that the five corners do not pair in
`signoff/fratail_cross.toml`. CI (`.ci/run`) installs what it uses and runs `make check`.

## Files

- `xschem/` leaf cells (fratail_core, fratail_bias, fratail_buf); `make netlist` writes their
  SPICE into `build/` with the kit's xschemrc.
- `layout/` the core's layout script (`fratail_core.tcl`), `core.mk` (make core), the DRC and
  extraction scripts, `merge_parallel.tcl` (the extraction with its parallel fingers as one
  instance each, which the benches simulate) and the plot script.
- `spice/` the levels above: `fratail.spice` (the macro and fratail_vco, the macro without its
  sequencer), `fratail_ind.spice` (the tank inductor), `fratail_seq_cosim.spice` (the
  sequencer's RTL through d_cosim), `fratail_seq_gl.spice` (its gate-level netlist on the kit's
  transistor cells, written by `make flow`).
- `flow/` the sequencer's OpenROAD flow: the ORFS configuration, its SDC and hooks, the script
  that runs it and reads its figures (`run.tcl`, the `flow` bench) and the converter of its
  netlist to SPICE (`gl_spice.tcl`).
- `rtl/` the sequencer (`fratail_seq.sv`, with its latch clock gate and READY) and its
  simulation-only power-on wrapper; `tb/` its self-checking bench and reset test (Icarus), run by
  `scripts/seq.tcl`.
- `model/` the Verilog-A model of fratail_vco (`fratail_vco.va`; `make model` compiles it with
  OpenVAF and checks it against the transistors, `scripts/model.tcl`).
- `benches/` the sign-off's decks (tune, pd, pd_seq, wake_ref, wake_woken, sequences, gl_edges
  with its two starting decks gl_edges_vco and gl_edges_seq, stability, core_alone) and block
  benches (`benches/blocks/`, through `signoff/blocks.toml`).
- `scripts/` Tcl: the wake, pd, sequences and gl_edges benches, the phase-noise and shaping benches and their
  arithmetic, the stress probes, the `make typ` table; `tests/` tcltest cases and the planted
  faults (`tests/faults/`, each a patch applied to a copy).
- `doc/` the bench methods (`benches.md`), the sequencer (`sequencer.md`), the design failures
  with cause and fix (`failures.md`), the review table (`design_review.rst`), the datasheet
  (`datasheet.md`, generated by `scripts/datasheet.tcl`, with its plots in `doc/img/`) and the
  layout's plot.
