# fratail

fratail is a 2.4 GHz LC VCO hard macro on SKY130 (sky130_fd_pr; 1.62 to 1.98 V, -40 to 85 C)
for the synthesiser of an IEEE 802.15.4 and Bluetooth radio that sleeps between packets. An
NMOS cross-coupled pair with sinusoidal tail shaping drives a centre-tapped 2 nH tank, tuned by
MIM-coupled MOS varactors (VTUNE 0.3 to 1.2 V) and a 4-bit binary MIM bank; a bias mirror, a
buffer into the divider and a small sequencer that wakes it from PD within 1 us complete it.
Every block is transistors; the core is drawn (a Magic Tcl script) and every bench simulates
its capacitance extraction, with the bias, the buffer and the sequencer's RTL around it, at five
corners and over mismatch. The model of the macro, READY and the rest of the sequencer's logic,
and the datasheet are not built yet (`signoff/pending`).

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

%RESULTS%
## Use

    make typ      # wake the macro from PD at tt for each bank code: frequency, amplitude, current
    make core     # draw the core, Magic and KLayout DRC, netgen LVS, capacitance extraction
    make check    # what CI runs (.ci/run): the tcltest cases, the whole sign-off of the macro
                  # (signoff/fratail.toml) and of the drawn core (signoff/fratail_core.toml)

Also: `make corners` (every bench at its corners on the schematics), `make mc` (the mismatch
rows), `make core-post` (the benches on the extracted core, as the sign-off runs them),
`make pnoise CORNER=name`, `make netlist`, `make test`, `make core-plot` (the layout's PNG, with
the klayout module of `$PYTHON_EXE`). `make model`, `make seq` and `make datasheet` are not built
yet and say so.

The project needs `signoff`, the sign-off command on this machine (`signoff help`): it judges
every row of the specification at every corner and over mismatch from the benches, and the
drawn core's DRC, LVS and extraction. Only its last line `SIGNOFF PASS` is signed off; `SIGNOFF
OPEN` means that everything that failed is on `signoff/pending`, which CI prints, each row with
its reason and best figure. The specification's rows are in the locked
`signoff/fratail.limits.toml` (a copy of the project's lock, never edited here); the cells, the
benches, the faults and the project's own rows are in `signoff/fratail.toml`, and the drawn core
alone in `signoff/fratail_core.toml`. CI (`.ci/run`) installs what it uses and runs `make check`.

## Files

- `xschem/` leaf cells (fratail_core, fratail_bias, fratail_buf); `make netlist` writes their
  SPICE into `build/` with the kit's xschemrc.
- `layout/` the core's layout script (`fratail_core.tcl`), `core.mk` (make core), the DRC and
  extraction scripts, `merge_parallel.tcl` (the extraction with its parallel fingers as one
  instance each, which the benches simulate) and the plot script.
- `spice/` the levels above: `fratail.spice` (the macro and fratail_vco, the macro without its
  sequencer), `fratail_ind.spice` (the tank inductor), `fratail_seq_cosim.spice` (the
  sequencer's RTL through d_cosim).
- `rtl/` the sequencer (`fratail_seq.sv`, with its latch clock gate) and its simulation-only
  power-on wrapper.
- `benches/` the sign-off's decks (tune, pd, wake_ref, wake_woken, sequences, stability,
  core_alone) and block benches (`benches/blocks/`, through `signoff/blocks.toml`).
- `scripts/` Tcl: the wake and sequences benches, the phase-noise and shaping benches and their
  arithmetic, the stress probes, the `make typ` table; `tests/` tcltest cases and the planted
  faults (`tests/faults/`, each a patch applied to a copy).
- `doc/` the bench methods (`benches.md`), the design failures with cause and fix
  (`failures.md`), the review table (`design_review.rst`) and the layout's plot.
