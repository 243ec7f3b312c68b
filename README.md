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

RESULTS_TABLE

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
