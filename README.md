# fratail

fratail is a 2.4 GHz LC VCO hard macro on SKY130 (sky130_fd_pr; 1.62 to 1.98 V, -40 to 85 C)
for the synthesiser of an IEEE 802.15.4 and Bluetooth radio that sleeps between packets. An
NMOS cross-coupled pair with sinusoidal tail shaping drives a centre-tapped 2 nH tank, tuned by
MIM-coupled MOS varactors (VTUNE 0.3 to 1.2 V) and a 4-bit binary MIM bank; a bias mirror, a
buffer into the divider and a small sequencer that wakes it from PD within 1 us complete it.
This is the first cut: every block is transistors, judged at every corner by the sign-off, and
built and tuned at the typical corner; corners, mismatch and layout come next.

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
  |  4-bit MIM bank                             |<- B[3:0]      |
  |  fast-charge bypasses across Rdc and Rvb    |<- EN ENB FC FCB
  +--------------^------------------------------+               |
                 | VBN VDC VVB                                  |
  +--------------+----------------------------------------------+--+
  | fratail_bias: mirror from IBIAS (50 uA), power-down, fast charge |<- IBIAS
  +--------------^---------------------------------------------------+
                 | EN ENB FC FCB
  +--------------+----------+
  | fratail_seq (SystemVerilog) |<- PD, REFCLK (32 MHz)
  +-------------------------+
```

## Results

Every figure below comes from one run of `signoff run signoff/fratail.toml` on the schematics
of commit 90c3d14 (the design that this issue's CI runs; the run took 44 min on 8 cores).
`.ci/run` on a clean clone of main with an empty HOME gave the same table, SIGNOFF OPEN, in
2538 s on 8 cores (tcltest: 19 passed, 0 failed). The
core is not drawn yet, so every row is judged on the schematic. Met means at every corner and
point of the row.

| Row (specification) | Limit | Worst figure, where | Status |
|---|---|---|---|
| tune_cover: one code covers 2400-2480 MHz over VTUNE 0.3-1.2 V | ≥ 0 MHz | 27.93 MHz at ss_cold (code 4); tt 39.77 (code 8); ff 39.62-43.76 (code 13) | met |
| pnoise_1m at 1 MHz | ≤ -110 dBc/Hz | -115.85 at tt, -114.43 at ff_hot; ss_cold, ss_hot, ff_cold not measured | open |
| wake_amplitude, 1 us after PD falls | ≤ 10 % | 7.51 % at ss_cold code 0; ff_cold code 15 not measured | open |
| device_stress | ≤ 1.98 V | 2.43 V at ff_cold code 0 (bias node at power-on); 2.25 V at tt | missed |
| wake_frequency, 2 us after PD falls | ≤ 1 MHz | 22.70 MHz at ss_cold code 0; tt 1.05 (code 0), 0.99 (code 15); ff 0.11-0.32 | missed |
| buffer_swing | ≥ 400 mVpp | 711.8 mVpp at ff_cold; 800.1 at tt | met |
| supply_power at tt | ≤ 17 mW | 9.73 mW (code 0), 9.27 (code 15) | met |
| pd_current at ff_hot | ≤ 2 uA | 0.138 uA (sequencer's share not included, R11) | met |
| wake_amplitude_mc (10 samples) | mean + 3 sigma ≤ 10 % | 2.37 % | met |
| device_stress_mc (10 samples) | ≤ 1.98 V | 2.256 V | missed |
| wake_frequency_mc (10 samples) | mean + 3 sigma ≤ 1 MHz | 8.53 MHz | missed |
| pd_current_mc (15 samples at each of codes 0 and 15) | ≤ 2 uA | 0.149 uA | met |
| pnoise_typical (stretch) | ≤ -117 dBc/Hz | -115.85 at tt | missed |
| shaping_gain (stretch) | ≥ 3 dB | 4.80 dB at tt (plain tail -111.05 dBc/Hz) | met |

At tt (same run): phase noise -115.85 dBc/Hz = white -121.78, 1/f³ -134.06, FM of bias nodes
-117.22 (V1 -122.27, G1 -152.14, VBN -143.37); tail current 2f0 content 33.5%; wake at code 0
2620.96 MHz, 739 mV peak differential, 5.40 mA from VDD, and code 15 at 2305.25 MHz (both at
VTUNE 0.75 V); higher VTUNE gives higher frequency (tune: code 8 runs 2360.23 MHz at 0.3 V and
2523.99 MHz at 1.2 V). The
project's rows: typ_band met (39.77 MHz); pd_fc_order met; wake_ref_steady, pnoise_phases and
sleep_entry_stress open (signoff/pending gives each figure). The verdict is SIGNOFF OPEN: every
miss is on `signoff/pending` with its reason and best figure.

CPU time a point in that run (one ngspice thread each, 8 at once): tune 88 s at tt and 225 s at
ss_cold (budget 5 min); wake 390 s (budget 4 min: two decks, 2.35 us and 0.9 us at 5 ps); pd
91 s (budget 0.5 min: 1.4 us at 10 ps, the oscillator must run before PD rises); pnoise 370 s
at tt, 419 s at ff_hot (budget 6 min); shaping 870 s (budget 12 min).

## Use

    make typ      # wake the macro from PD at tt for each bank code: frequency, amplitude, current
    make check    # what CI runs: the tcltest cases, then `signoff run signoff/fratail.toml`

Also: `make corners`, `make mc`, `make pnoise CORNER=name`, `make netlist`, `make test`.
`make core`, `make core-post`, `make model`, `make seq` and `make datasheet` are not built yet
and say so (signoff/pending lists them).

The project needs `signoff`, the sign-off command on this machine (`signoff help`): it judges
every row of the specification at every corner from the benches. Only its last line
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that fails is on
`signoff/pending`, which CI prints. The specification's rows are in the locked
`signoff/fratail.limits.toml` (a copy of the project's lock; never edited here); the cells,
benches, the fault and the project's own rows are in `signoff/fratail.toml`.

## Files

- `xschem/` leaf cells (fratail_core, fratail_bias, fratail_buf); `make netlist` writes their
  SPICE into `build/` with the kit's xschemrc.
- `spice/` the levels above: `fratail.spice` (the macro and fratail_vco, the macro without its
  sequencer), `fratail_ind.spice` (the tank inductor), `fratail_seq_cosim.spice` (the
  sequencer's RTL through d_cosim).
- `rtl/` the sequencer (`fratail_seq.sv`) and its simulation-only power-on wrapper.
- `benches/` the sign-off's decks (tune, pd, wake_ref, wake_woken) and block benches
  (`benches/blocks/`, through `signoff/blocks.toml`).
- `scripts/` Tcl: the wake bench, the phase-noise and shaping benches and their arithmetic, the
  stress probes, the `make typ` table; `tests/` tcltest cases and the fault patch.
- `docs/failures.md` design failures, with cause and fix; `docs/review.md` the review table.
