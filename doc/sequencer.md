# fratail_seq — the wake sequencer, its bench and its reset test

`rtl/fratail_seq.sv`, synthesisable SystemVerilog. Ports `clk pd en enb fc fcb ready` (plan,
section 3). REFCLK (`clk`, 32 MHz) passes a latch-based clock gate enabled by `!pd` (the kit's
sky130_fd_sc_hd__dlclkp after synthesis), so the gated clock carries only whole high phases of
REFCLK and nothing while PD is high. Every flop is set or cleared asynchronously by `pd`, so sleep
entry needs no clock. `pd` is also the only thing that sets or clears them: the sequencer has no
power-on reset, so PD must be 1 while VDD rises (the datasheet's pin table says so).

## Outputs against PD and gated edges

Gated edges are counted from PD's fall; the first comes 0 to 31.25 ns after it (the first REFCLK
rise after PD falls, whichever REFCLK phase PD falls in).

| State | PD | Gated edges since PD fell | EN | ENB | FC | FCB | READY |
|---|---|---|---|---|---|---|---|
| Sleep | 1 | — | 0 | 1 | 1 | 0 | 0 |
| Synchroniser | 0 | 0 to 1 | 1 | 0 | 1 | 0 | 0 |
| Fast-charge window | 0 | 2 to 11 (N_FC = 10 counted) | 1 | 0 | 1 | 0 | 0 |
| Settling | 0 | 12 to 30 | 1 | 0 | 0 | 1 | 0 |
| Ready | 0 | 31 and on | 1 | 0 | 0 | 1 | 1 |

- EN and ENB follow PD with no clock. FC falls on the 12th gated edge: 343.75 to 375 ns after PD
  falls. READY rises on the 31st: 937.5 to 968.75 ns.
- PD rising clears READY and sets FC at once, with or without REFCLK.
- With REFCLK absent after PD falls, no gated edge comes: FC stays high and READY low until
  REFCLK comes, and the counts then start from its first rise.
- READY is a registered flag: a second counter (`rcount`) counts the 19 edges after FC falls and
  sets the `ready_q` flop, so no counter transition can glitch the pin. `count` and FC's decode
  are unchanged from the first cut: the co-simulation wrapper (`rtl/fratail_seq_sim.sv`) forces
  `sync` and `count` at power-on, and its four outputs are identical to the first cut's. READY is
  also gated by `!pd`, so it reads 0 whenever PD is 1, even before a first PD edge has cleared
  its flop.
- The sequencer has no clock but REFCLK, so it cannot time REFCLK's absence while awake: if
  REFCLK stops after READY, READY and FC hold (the bench's case `clock_stops_awake` records
  this). "READY low while REFCLK is absent" is read, as the plan's section 5 says it, for REFCLK
  absent or late after PD falls.

## The bench: `tb/fratail_seq_tb.sv`

The RTL drives a behavioural model of the macro (`fratail_model`, advanced every 1 ns):

- slow nodes (VBN, VDC, VVB, the Mc gates, the varactor nodes) as one level v, 0 asleep and 1
  running: time constant 60 ns with EN and FC high (the bypassed filters; 344 ns leaves 0.3%),
  5 us with FC low, 5 ns towards VSS with EN low;
- tank amplitude a from the tank's own noise (30 uV) once EN is high, growing with a 45 ns time
  constant and saturating at 0.5 V (90% at 475 ns after EN); decaying with 1.3 ns (2Q/w0) when
  EN is low;
- the output is usable when EN is high, FC low, a within 10% of its steady value and v within
  0.5% (the plan's amplitude and residual budgets).

REFCLK runs at 32 MHz and can be stopped high or low. PD phases and glitch widths come from
`$random` with a fixed seed, so every run is the same. Each check adds one to the count; a
failed one adds one to `failures` and prints its case, time and the outputs. Monitors run in
every case:

- the gated clock: every rise coincides with a REFCLK rise and every fall with a REFCLK fall (no
  runt), and no gated rise comes while PD is high;
- asleep, at every REFCLK rise: the sleep state (EN 0, ENB 1, FC 1, FCB 0, READY 0), every flop at
  its sleep value and the gated clock low, so nothing toggles in sleep;
- at every change of READY, FC or PD: READY high only with PD and FC low and the model's output
  usable; READY never unknown.

A wake is followed REFCLK rise by REFCLK rise, checking the outputs 10 ps after each: EN 1, ENB
0, FC high up to the 11th gated edge and low from the 12th, FCB = !FC, READY low up to the 30th
and high from the 31st; FC's fall and READY's rise at exactly the 12th and 31st rises; the
model's slow nodes within 0.5% at FC's fall; the model's output usable when READY rises and
while it is high; READY rising once a wake; and, where the clock ran through PD's fall, the
window within 343.75 to 375 ns and READY within 937.5 to 968.75 ns.

| Case | What it does and checks |
|---|---|
| fc_window_phases | PD falls 0.1 ns and 1 ps before a REFCLK rise (shortest windows, 343.85 and 343.751 ns) and 0.1 ns and 1 ps after one (longest, 374.90 and 374.999 ns) (S7); each window checked to 1 ps; PD rises 1 ps before and after a REFCLK rise too |
| wake_random_phases | 24 wakes at seeded PD phases, each to READY and back to sleep at a seeded phase; the window equals the first gated edge's delay plus 11 periods |
| ready_timing | READY held over 300 edges awake, cleared within 1 ps of PD's rise in REFCLK's high and low phases, low over 40 edges asleep |
| sleep_without_clock | REFCLK stopped low or high, PD rises from READY and from 3 and 10 edges into the window: the sleep state and flops within 1 ps and held 200 ns, the model's macro off; REFCLK then returns in sleep and moves nothing; the next wake is whole |
| glitch_asleep | 40 PD glitches shorter than a REFCLK cycle (0.1 to 31.15 ns) while asleep, 32 with REFCLK running at seeded phases, 4 with it stopped low, 4 stopped high: FC high and READY low inside, sleep state and flops after; the next wake is whole |
| glitch_awake | 20 PD glitches shorter than a cycle while awake: 12 after READY, 4 inside the FC window (2 to 11 edges in), 4 with REFCLK stopped: sleep state within 1 ps, then a whole sequence from the glitch's end (from REFCLK's return when it was stopped) |
| clock_absent | PD falls with REFCLK stopped low, then high, for 2000 ns: FC high and READY low each ns; the counts start from REFCLK's return |
| clock_late | REFCLK stops high 2 ns before PD falls and returns 5, 100 and 900 ns later: as clock_absent |
| clock_stops_awake | REFCLK stops for 1000 ns after READY: READY and FC hold; PD then clears READY within 1 ps with no clock |

The bench ends with `seq_bench: N checks in 9 cases` and `failures = N`; a 400 us watchdog ends
it with neither line.

## The reset test: `tb/fratail_seq_reset_tb.sv`

Each power-on is a fresh sequencer, every flop unknown, with PD leaving X for 1 (its driver coming
up asleep); every output is sampled each 1 ns from 10 ps after PD is 1 to 3000 ns, through PD's
fall, the FC window and READY, and each sample of an output that is X or Z counts one unknown.

| Power-on | PD | REFCLK |
|---|---|---|
| clock_running | 1 at 0.5 ns, falls at 400.3 ns | running from t = 0 |
| clock_low | 1 at 0.5 ns, falls at 300 ns | held low until 1200 ns |
| clock_high | 1 at 0.5 ns, falls at 200 ns | held high until 500 ns |
| pd_driver_late | X until 100.2 ns, falls at 700.1 ns | running |
| pd_short_high | 1 at 0.5 ns, falls at 1.3 ns | running |
| clock_starts_in_wake | 1 at 0.5 ns, falls at 7.3 ns | held low until 40 ns |
| cosim_wrapper | `rtl/fratail_seq_sim.sv` as d_cosim starts it: PD 1 from t = 0 with no edge (review R6), falls at 400.3 ns; its four outputs sampled from 1 ns | running |

The RTL's asynchronous set and clear act on PD's rising edge: a PD that is 1 from t = 0 with no
edge leaves the flops unknown in an RTL simulation (on gates the set acts on the level). Outputs
stay known in sleep anyway (FC, FCB and READY are gated by PD), but would go unknown after PD
falls; the co-simulation wrapper's power-on forcing covers that start, and the test checks it.
The test ends with `seq_reset: N samples in 7 power-ons` and `reset_unknowns = N`.

## The command and its figures

`tclsh scripts/seq.tcl` from the project's root (`make seq`, which then runs the flow below)
compiles both with `iverilog -g2012` (Icarus 13) into `$SIGNOFF_DIR`, or `build/seq-bench`
without it, runs them with `vvp -n` and a 300 s time-out, and prints each case's line, the first
ten failures of each, and the figures `failures` and `reset_unknowns`. It exits non-zero and
prints neither figure if a bench does not compile, fails or times out in vvp, or prints no
single result line or no count of checks.

The planted logic fault `tests/faults/seq_ready_with_fc.patch` releases READY with FC (on the
12th gated edge, while the model's tank is still building).

Figures from `tclsh scripts/seq.tcl` on 25 December 2026 (Icarus 13.0):

| Run | failures | reset_unknowns | checks |
|---|---|---|---|
| the design | 0 | 0 | 28517 checks, 20899 samples |
| a copy with `seq_ready_with_fc.patch` applied | 1340 | 0 | 28455 checks, 20899 samples |

## The flow: `flow/`

`tclsh flow/run.tcl` (`make flow`; `make seq` runs it after the bench) runs the kit's stock
OpenROAD flow, ORFS's own Makefile at `$FLOW_HOME` on platform sky130hd, with
`DESIGN_CONFIG=flow/config.mk`, targets `finish` and `drc`, in `$SIGNOFF_DIR` when sign-off runs
it as the `flow` bench and in `build/flow` otherwise. Every run starts from empty folders (ORFS's
make would keep a step whose inputs are older than its result, and a setting changed in
config.mk is not among them). `NUM_CORES` comes from the environment, 1 without it: the design is
small enough that every step is single-threaded in practice (70 s at one core, 73 s at two, the
same netlist and figures).

- **Synthesis.** Yosys with `read_slang` on `rtl/fratail_seq.sv`, top `fratail_seq`. The RTL's
  clock gate `fratail_cg` (a latch open while REFCLK is low, then an AND) becomes the kit's
  integrated clock gate `sky130_fd_sc_hd__dlclkp_1`, the same function with its own gating
  checks, by `flow/clock_gate.tcl` (ORFS's `SYNTH_CANONICALIZE_TCL` hook, after the sources are
  read; `flow/fratail_cg_icg.v` is the instance). `ABC_AREA = 1`: at 32 MHz the logic idles most
  of a cycle, so it is mapped for area (and leakage). ORFS reads the first number after
  `-period` as picoseconds, so config.mk gives `ABC_CLOCK_PERIOD_IN_PS = 31250`.
- **Corners.** `CORNERS = slow fast`: `sky130_fd_sc_hd__ss_100C_1v60.lib` and
  `sky130_fd_sc_hd__ff_n40C_1v95.lib` from `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib`, the
  sign-off's own sky130hd pair and the nearest the kit has to the macro's 1.62 V hot and 1.98 V
  cold. Every repair sees both; `SETUP_SLACK_MARGIN` and `HOLD_SLACK_MARGIN` 0.1 ns.
- **Closing** (`signoff help closing`): `SKIP_CTS_REPAIR_TIMING = 1`, and `flow/post_cts.tcl` as
  `POST_CTS_TCL` sets `::clock_tree_built`, reads the SDC again (from `FRATAIL_SDC`: ORFS unsets
  `SDC_FILE` by then), estimates parasitics, runs `repair_timing_helper` and legalises.
- **Floorplan.** Die 50 x 50 um, core 40 x 40 um, placement density 0.5: room for the tap columns
  and one strap of each grid layer.
- **Constraints** (`flow/constraint.sdc`, read by the flow and by the figures' OpenSTA alike):
  REFCLK 31.25 ns with 0.2 ns setup and 0.05 ns hold uncertainty; 5% derates early and late on
  cells and nets; inputs with 100 ps edges through 1 kohm (the plan's pin drive). PD is
  asynchronous: it has an input delay of 0 against REFCLK only so that its paths are timed, and
  `set_max_delay 5 -ignore_clock_latency -from pd` with `set_false_path -hold -from pd` replaces
  recovery, removal and hold: its release needs no recovery check, since the first gated edge
  after PD falls loads every flop with its own sleep value but the synchroniser's first stage.
  Outputs carry the analog blocks' gate loads from their schematics (FCB 0.5 pF, five lvt PMOS
  with 48 um^2 of gate; ENB 80 fF and EN 50 fF of thick-oxide switches; FC 30 fF; READY the
  bench's 10 fF) and an output delay of 0 (flop to pin within a period).

### Figures

`flow/run.tcl` fails, printing none of its figures, if a step fails or times out (15 minutes) or
a report is missing:

- `violations`: routing + antenna + DRC on the final layout. Routing: the entries of the
  detailed router's last report (`5_route_drc.rpt`). Antenna: the last check after detailed
  routing (`ANT-0001` pin violations in `5_2_route.log`), which must agree with the nets that
  `drt_antennas.log` lists. DRC: the items of KLayout's sky130hd deck on `6_final.gds`
  (`6_drc.lyrdb`, which must be a whole report).
- `setup_slack_ns` at the slow corner and `hold_slack_ns` at the fast one: OpenSTA
  (`flow/sta.tcl`) on `6_final.v` and the flow's OpenRCX `6_final.spef`, one Liberty file loaded
  at a time, with the committed SDC after `::clock_tree_built` (propagated clocks). Any warning
  (an unconstrained endpoint, a port without a delay) fails the run. Also printed: both slacks
  at both corners, the routing, antenna and DRC counts, the cell count and the flow's wall time.

Figures from `signoff sim signoff/fratail.toml flow` on 25 December 2026 (ORFS at
`/opt/orfs/flow`, OpenROAD and OpenSTA 3.1.0, Yosys 0.69, KLayout 0.30.8), one core, 74 s wall:

| Figure | Value | Where |
|---|---|---|
| violations | 0 | routing 0, antenna 0, DRC 0 |
| setup_slack_ns (slow) | 2.987 ns | PD to FCB against the 5 ns bound; REFCLK's worst, count[0] to FCB, 26.87 ns |
| hold_slack_ns (fast) | 0.166 ns | sync[0] to sync[1] |
| setup at fast, hold at slow | 4.184 ns, 0.620 ns | |
| cells | 80 with devices (12 flops, 1 dlclkp, 3 clkbuf_8 after the gate), 136 fill, 16 tap | 787 um^2 of cells, 52% of the core |

REFCLK reaches the clock gate alone: the tree (three clkbuf_8) comes after it, so in sleep only
the gate's clock input switches.

### The gate-level view: `spice/fratail_seq_gl.spice`

The flow's `6_final.v` leaves out the cells without signal pins, so `flow/run.tcl` writes every
placed instance of `6_final.odb` again with OpenROAD's `write_verilog`, and `flow/gl_spice.tcl`
turns it into `.subckt fratail_seq PD REFCLK EN ENB FC FCB READY VDD VSS`: one instance of the
kit's transistor-level cell (`$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice`,
included by the view) per placed cell, VPWR and VPB on VDD, VGND and VNB on VSS, an unconnected
pin on a node of its own. Fill and tap cells have no devices and are left out (the file says how
many); ORFS's sky130hd flow places no decap cells (its fill list holds fill cells only), so
there are none to keep. The converter fails, writing nothing, on a cell the library lacks, a pin
the cell lacks, a constant, a port left out of the map or reaching no cell, or any statement it
does not read (`tests/gl_spice.test`). The cells' devices are the kit's
`sky130_fd_pr__nfet_01v8`, `pfet_01v8_hvt` and `special_nfet_01v8`, which the sign-off's
header loads at each corner (with mismatch in the mismatch samples). The cells drive EN ENB FC FCB
directly (the flow's output buffers): the RTL view's 1 kohm stood for a logic driver, which the
real cells now are, and the wiring between the sequencer and the analog blocks is metal, so the
view adds no series resistance.

`make flow` writes `build/flow/fratail_seq_gl.spice`; the committed view must equal it
(`[[rebuilt]]` in `signoff/fratail_core.toml`, below); after a change to the RTL or the flow,
copy it over. The flow gives the same netlist at one and two cores and from run to run.

Sign-off judges `[[rebuilt]]` as a run starts, side by side with the benches (only levels,
goals, faults and record wait for the rest: `/opt/signoff/signoff/cli.py`, `checks/project.py`,
order 8900, not `last`), so the built view must exist before `signoff run`; the flow bench's own
copy, written during the run, comes too late. `make check` therefore runs `make flow` (about 70 s
on one core) before the drawn core's configuration, which holds the `[[rebuilt]]` entry and runs
beside the macro's long one, so CI waits for nothing more; in `signoff/fratail.toml` the same
entry would need `make flow` before the macro's sign-off, about 70 s more of CI's wall time.

At the operating point with PD high (every flop set or cleared by PD's level, the clock gate's
latch transparent while REFCLK is low and so holding its enable at 0), the view gives EN 0, ENB 1,
FC 1, FCB 0, READY 0 with no wrapper: the pd bench checks this at every run (`seq_sleep_ok`,
doc/benches.md).
