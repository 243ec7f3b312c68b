# fratail: 2.4 GHz LC VCO hard macro on SKY130, datasheet (first cut)

Generated, not written by hand: `tclsh scripts/datasheet.tcl /work/ci2/build/signoff/fratail "issue 6 CI run, commit be07ad6, clean clone, 8 cores"` (`make datasheet`) wrote this page and its plots from
the sign-off run "issue 6 CI run, commit be07ad6, clean clone, 8 cores" (its `spec/values.csv`, `spec/table.md`, `report.json` and the
benches' run folders). Change the generator, not this page.

Every number and plot below but the layout picture is from that run, which simulated the drawn core's capacitance extraction with fratail_bias and fratail_buf as schematics and the sequencer's RTL: "extracted core" below. The
sign-off's own table calls these figures "on the schematic", for the bias and the buffer.
The sign-off's verdict on the macro was SIGNOFF OPEN, on the drawn core alone SIGNOFF OPEN.

## 1. The macro and its pins

fratail is the 2.4 GHz LC VCO of the synthesiser of an IEEE 802.15.4 and Bluetooth radio that
sleeps between packets: an NMOS cross-coupled pair with sinusoidal tail-current shaping on a
centre-tapped 2 nH tank (Q 10, outside the drawn core), MIM-coupled MOS varactors for VTUNE and a
4-bit binary MIM bank for the code, a bias mirror with power-down and fast-charge paths, a
differential buffer into the divider, and a sequencer that wakes it from PD. The pins are those
of section 2 of fratail — architecture and budgets; the table marks those that
the macro's netlist has today.

| Pin | Kind | Meaning | Built |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V; the inductor's centre tap | yes |
| VSS | supply | ground | yes |
| PD | 1.8 V CMOS in | 1 = sleep; asynchronous, powers down without a clock | yes |
| REFCLK | 1.8 V CMOS in | 32 MHz reference; stopped at the first gate in sleep | yes |
| B3 B2 B1 B0 | 1.8 V CMOS in | bank code, B3 the MSB (8 units); static while awake | yes |
| VTUNE | analog in | 0.3 to 1.2 V; higher VTUNE, higher frequency | yes |
| IBIAS | current in | 50 uA into the pin | yes |
| OUTP OUTN | analog out | buffer outputs to the divider's input | yes |
| READY | 1.8 V CMOS out | 1 once the output is usable (31st gated REFCLK edge after PD falls); 0 at once when PD rises | not built yet |

## 2. Operating conditions

The macro is specified from 1.62 to 1.98 V and from -40 to 85 C. Every row is judged at the five
corners below (or those of them that the row names), which the specification locks.

| Corner | Devices | VDD | Temperature | Resistors / capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.62 V | -40 C | high / high |
| ss_hot | ss | 1.62 V | 85 C | high / high |
| ff_cold | ff | 1.98 V | -40 C | low / low |
| ff_hot | ff | 1.98 V | 85 C | low / low |

The benches drive the pins as a chip would (fratail — architecture and budgets, section 2), and the figures hold with
these sources and loads.

| Pin | Source or load |
|---|---|
| PD, REFCLK, B3-B0 | CMOS driver: 1 kohm, 100 ps edges; REFCLK 32 MHz |
| VTUNE | the loop filter's last section: 10 kohm in series, 5 pF at the pin |
| IBIAS | 50 uA from the bench's own 1.8 V supply (not VDD; supply currents exclude it) |
| OUTP, OUTN | 50 fF each to VSS (the divider's input) |

## 3. Main figures against the specification

The table gives each row's worst value at each corner (over the bank codes and VTUNE points the
row names), from run "issue 6 CI run, commit be07ad6, clean clone, 8 cores", extracted core; the status is the run's own, over every corner and point.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|
| tune_cover | ≥ 0 MHz | 43.66 | 25.55 | 28.83 | 47.58 | 43.12 | met |
| pnoise_1m | ≤ -110 dBc/Hz | -115.61 | -113.15 | -116 | -110.51 | -112.28 | met |
| wake_amplitude | ≤ 10 % | 0.2076 (code 0) | 0.2829 (code 15) | 0.2474 (code 15) | 0.2851 (code 15) | 0.4789 (code 15) | met |
| device_stress | ≤ 1.98 V | 1.8 (code 15) | 1.62 (code 15) | 1.62 (code 15) | 1.98 (code 15) | 1.98 (code 15) | met |
| wake_frequency | ≤ 1 MHz | 0.85 (code 0) | 2.42 (code 0), missed | 1.5 (code 0), missed | 0.15 (code 15) | 0.2 (code 0) | missed |
| buffer_swing | ≥ 400 mV | 778.48 | 881.37 | 734.62 | 733.68 | 689.06 | met |
| supply_power | ≤ 17 mW | 10.543 (code 0) |  |  |  |  | met |
| pd_current | ≤ 2 uA |  |  |  |  | 0.78298 (code 0) | met |
| band_typical | ≥ 0 MHz | 43.66 |  |  |  |  | met |
| loop_stability | ≥ 45 deg | 99.059 | 130.68 | 99.866 | 98.987 | 91.564 | met |
| seq_bench | ≤ 0 | 0 |  |  |  |  | met |
| seq_reset | ≤ 0 | 0 |  |  |  |  | met |
| pnoise_typical | ≤ -117 dBc/Hz | -115.61, missed |  |  |  |  | missed (stretch) |
| shaping_gain | ≥ 3 dB | 4.5928 |  |  |  |  | met (stretch) |

A blank cell is a corner that the row does not name. The mismatch rows, at the typical corner
(power-down current at ff_hot), over fixed seeds:

| Row | Limit | Samples | Figure | Value | Status |
|---|---|---|---|---|---|
| wake_amplitude_mc | ≤ 10 % | 10 samples | mean ± 3 sigma, worst end | 0.33407 | met |
| device_stress_mc | ≤ 1.98 V | 10 samples | worst sample | 1.8 | met |
| wake_frequency_mc | ≤ 1 MHz | 10 samples | mean ± 3 sigma, worst end | 1.1336 | missed |
| pd_current_mc | ≤ 2 uA | 15 samples at each of codes 0 and 15 | worst sample | 0.79254 | met |

The project's own rows, each a check on a bench's method (fratail — architecture and budgets, and
its design review), from the same run:

| Row | Limit | Worst | Status |
|---|---|---|---|
| wake_ref_steady | ≤ 0.1 MHz | 0.043428 at ff_hot code=0 vtune=0.75 | met |
| pnoise_phases | ≤ 2 % | 0.30677 at ff_cold | met |
| sleep_entry_stress | ≤ 1.98 V | 1.9587 at ff_hot code=0 vtune=0.75 | met |
| pd_fc_order | ≥ 1 | 1 at ff_hot code=0 | met |

Rows missed, with the reason that the pending list of the run's checkout gives:

- wake_frequency: 2.42 MHz at ss_cold code 0 (limit 1); missed at 4 of 10 points: ss_cold 2.42 and 1.76, ss_hot 1.50 and 1.09 MHz; met at tt (0.85, 0.61) and ff (0.12 to 0.20) (issue 6's last CI run; 2.34 MHz at ss_cold with the start-up noise sampled every 100 ps, the best recorded). Causes: at ss_cold the varactor nodes V1 V2 end the 344 ns window 6.9 mV low (the core's PMOS switch has little overdrive while VVB rises, and VVB itself settles slowly) and VVB's charge injection at release (-11.8 mV at ss_cold, +6.9 mV at ss_hot) does not track the corners. Attempts in doc/failures.md: the fast-charge path of S1 (low-Vt PMOS, Rfv, Cnf, dummies), the bias's VVB bypass sizes (MTVBP 20 and 40/0.35, with and without an n half), a charge-cancel capacitor in the bias, the FC MIM Cvq in the core
- pnoise_typical: a stretch row, which gates nothing and has no pending reason.
- wake_frequency_mc: mean + 3 sigma 1.134 MHz over 10 samples at tt code 8 (limit 1; samples 0.41 to 1.13 MHz; issue 6's last CI run, 1.158 with 100 ps noise samples): the same residuals as wake_frequency, plus the bias's offsets

Rows not measured in this run (section 9): model_agreement, seq_route, seq_setup_slack, seq_hold_slack.

## 4. Tuning

At each corner the tune bench searches the bank for the code whose band, VTUNE 0.3 to 1.2 V,
covers 2400 to 2480 MHz with the most margin; it measures each code it tries at the two ends of
VTUNE alone. The table lists every code tried (run "issue 6 CI run, commit be07ad6, clean clone, 8 cores", extracted core; * the chosen code):

| Corner | Code | f at 0.3 V (MHz) | f at 1.2 V (MHz) | Margin (MHz) | Buffer at 0.3 / 1.2 V (mVpp) |
|---|---|---|---|---|---|
| tt | 8 | 2376.1 | 2550.9 | 23.88 | 786.45 / 891.58 |
| tt | 9* | 2356.3 | 2527.1 | 43.66 | 778.48 / 884.49 |
| tt | 10 | 2336.7 | 2503.5 | 23.54 | 769.66 / 877.24 |
| ss_cold | 4 | 2398.3 | 2557 | 1.69 | 891.88 / 960.81 |
| ss_cold | 5 | 2375.2 | 2529.2 | 24.83 | 886.36 / 950.75 |
| ss_cold | 6* | 2355.3 | 2505.6 | 25.55 | 881.37 / 943.81 |
| ss_cold | 7 | 2334.4 | 2480.7 | 0.7 | 875.24 / 936.55 |
| ss_cold | 8 | 2315.2 | 2457.9 | -22.12 | 869.41 / 930.14 |
| ss_hot | 4 | 2394.4 | 2554.6 | 5.64 | 752.74 / 955.41 |
| ss_hot | 5* | 2371.2 | 2527.3 | 28.83 | 734.62 / 941.46 |
| ss_hot | 6 | 2351.2 | 2503.9 | 23.91 | 719.54 / 930.27 |
| ss_hot | 8 | 2311 | 2456.7 | -23.35 | 686.33 / 903.93 |
| ff_cold | 8 | 2447.6 | 2648.3 | -47.56 | 742.31 / 796.08 |
| ff_cold | 12 | 2379.7 | 2565.7 | 20.3 | 736.38 / 781.49 |
| ff_cold | 13 | 2362.7 | 2544.8 | 37.35 | 734.8 / 778.17 |
| ff_cold | 14* | 2348.5 | 2527.6 | 47.58 | 733.68 / 774.85 |
| ff_cold | 15 | 2333.1 | 2508.7 | 28.71 | 732.32 / 772 |
| ff_hot | 8 | 2442 | 2640.2 | -42.02 | 719.17 / 814.29 |
| ff_hot | 12 | 2374 | 2558.9 | 26.02 | 695.67 / 795.77 |
| ff_hot | 13* | 2356.9 | 2538.3 | 43.12 | 689.06 / 791.01 |
| ff_hot | 14 | 2342.7 | 2521.2 | 41.25 | 683.42 / 786.89 |

![Frequency against VTUNE](img/tune_points.png)

Figure 1: frequency against VTUNE, extracted core, run "issue 6 CI run, commit be07ad6, clean clone, 8 cores": the tune bench's two points (0.3 and 1.2 V) for
each code it tried at each corner (* the chosen code; grey, the band and the VTUNE range). The
straight lines join the two points and are not the tuning law between them, nor are the codes
that the search did not try drawn: the curve for every code waits for the Verilog-A model
(section 9).

## 5. Wake

PD falls with the macro asleep at its sleep state; the wake bench compares the woken macro with a
run held awake at the same corner, code and VTUNE 0.75 V (run "issue 6 CI run, commit be07ad6, clean clone, 8 cores", extracted core):

| Corner | Code | f awake (MHz) | Amplitude awake (mV peak diff.) | Amplitude error at 1 us (%) | Frequency error at 2 us (MHz) | Stress (V) | FC window (ns) | VVB after FC falls (mV) | V1 before FC falls (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 2646.8 | 677.87 | 0.2076 | 0.85 | 1.7538 | 344.99 | 0.22 | -1.982 |
| tt | 15 | 2326.8 | 466.16 | 0.1281 | 0.61 | 1.8 | 344.99 | 0.239 | -1.652 |
| ss_cold | 0 | 2608.7 | 761.57 | 0.2001 | 2.42 | 1.581 | 345 | -11.792 | -8.178 |
| ss_cold | 15 | 2267.1 | 487.49 | 0.2829 | 1.76 | 1.62 | 345 | -11.58 | -7.603 |
| ss_hot | 0 | 2579 | 562.48 | 0.0098 | 1.5 | 1.5697 | 345 | 6.9 | -4.06 |
| ss_hot | 15 | 2239.7 | 333.02 | 0.2474 | 1.09 | 1.62 | 345 | 6.96 | -3.54 |
| ff_cold | 0 | 2726.8 | 868.36 | 0.2554 | 0.13 | 1.9523 | 344.99 | -4.149 | -0.212 |
| ff_cold | 15 | 2426.6 | 648.47 | 0.2851 | 0.15 | 1.98 | 344.99 | -4.227 | -0.271 |
| ff_hot | 0 | 2690.3 | 708.86 | 0.4674 | 0.2 | 1.9586 | 344.99 | 5.877 | -1.077 |
| ff_hot | 15 | 2393.2 | 509.34 | 0.4789 | 0.12 | 1.98 | 344.99 | 5.776 | -0.895 |

The last two columns are the residuals against the awake run's running averages: the varactors'
bias VVB just after the fast-charge window closes, and the varactor node V1 just before; they set
the frequency error at 2 us. The wake envelope (the tank's amplitude, FC and READY against time)
is not drawn: no bench saves that waveform, and READY is not built (section 9).

## 6. Phase noise

Phase noise at 1 MHz offset is Hajimiri's impulse-sensitivity estimate: the ISF from charge
injected at 16 phases on TP and on CS, the noise densities from .noise at operating points frozen
along the cycle, and the FM of every slow node through its measured frequency sensitivity. At each
corner, at VTUNE 0.75 V and the code nearest 2440 MHz (run "issue 6 CI run, commit be07ad6, clean clone, 8 cores", extracted core):

| Corner | Code | f0 (MHz) | L(1 MHz) (dBc/Hz) | White | Flicker | FM | Largest FM term | Gamma rms, TP | Gamma rms, CS |
|---|---|---|---|---|---|---|---|---|---|
| tt | 9 | 2443.2 | -115.61 | -120.41 | -131.07 | -117.55 | V1, -121.45 | 0.14419 | 0.057056 |
| ss_cold | 6 | 2456.3 | -113.15 | -123.13 | -126.03 | -113.87 | G1, -122.22 | 0.1435 | 0.05681 |
| ss_hot | 6 | 2428.2 | -116 | -118.89 | -132.56 | -119.33 | V1, -123.54 | 0.12695 | 0.042229 |
| ff_cold | 14 | 2447.7 | -110.51 | -123.32 | -126 | -110.88 | V2, -120.94 | 0.14839 | 0.071207 |
| ff_hot | 13 | 2430 | -112.28 | -119.23 | -125.78 | -113.5 | V2, -120 | 0.14142 | 0.058915 |

The three terms are in dBc/Hz and add as powers to L(1 MHz). The shaping bench runs the same
estimate on a plain tail at equal current (run "issue 6 CI run, commit be07ad6, clean clone, 8 cores", extracted core):

| Corner | Shaped tail (dBc/Hz) | Plain tail (dBc/Hz) | Gain (dB) | Tail current, shaped / plain (mA) |
|---|---|---|---|---|
| tt | -115.61 | -111.02 | 4.5928 | 2.9889 / 2.9781 |

![Phase-noise breakdown](img/pnoise_breakdown.png)

Figure 2: the phase-noise breakdown at 1 MHz, extracted core, run "issue 6 CI run, commit be07ad6, clean clone, 8 cores": white, flicker and FM terms at each
corner (pnoise bench) and for the plain tail (shaping bench), with the total (black diamond) and the
specification's limit.

![ISF](img/isf.png)

Figure 3: the impulse-sensitivity function, extracted core, run "issue 6 CI run, commit be07ad6, clean clone, 8 cores": Gamma (phase advance times q_max per
unit charge) at the 16 injected phases on TP and on CS at each corner, read again from the pnoise
bench's reference and full-charge runs with the project's ISF arithmetic; their rms values match
the bench's within 0.5%.

## 7. Power

Running, the supply current and power come from the wake bench's awake run at VTUNE 0.75 V (IBIAS
from its own supply, not counted); power-down current is the pd bench's, after PD rises from a
running oscillator (run "issue 6 CI run, commit be07ad6, clean clone, 8 cores", extracted core):

| Corner | Code | Supply current (mA) | Power (mW) |
|---|---|---|---|
| tt | 0 | 5.8574 | 10.543 |
| tt | 15 | 5.648 | 10.166 |
| ss_cold | 0 | 5.7694 | 9.3464 |
| ss_cold | 15 | 5.5231 | 8.9474 |
| ss_hot | 0 | 5.4854 | 8.8863 |
| ss_hot | 15 | 5.3448 | 8.6585 |
| ff_cold | 0 | 6.3862 | 12.645 |
| ff_cold | 15 | 6.0853 | 12.049 |
| ff_hot | 0 | 6.3485 | 12.57 |
| ff_hot | 15 | 6.1236 | 12.125 |

| Row | Limit | Worst | Status |
|---|---|---|---|
| supply_power | ≤ 17 mW | 10.543 at tt code=0 vtune=0.75 | met |
| pd_current | ≤ 2 uA | 0.78298 at ff_hot code=0 | met |
| pd_current_mc | ≤ 2 uA | 0.79254 at ff_hot code=0 sample 6 | met |

The power-down current leaves out the sequencer: open (review R11): the RTL view of the sequencer draws no current, so pd.idd_ua leaves the sequencer's share out until the gate-level netlist runs in the pd bench as transistors.

## 8. The core's layout

The core (the pair, the shaping tail, Rdc, Cdc, Csh, the fast-charge switches, the varactors and
the bank) is drawn by one Magic Tcl script with a common-centroid pair and symmetric tank nodes.
Its own sign-off in the same run, the drawn core alone, checked:

| Check | Status | Items |
|---|---|---|
| lock | pass | files: 0 of 1 locked files are missing or changed |
| drc | open | fratail_core/licon.16: Magic: 168 of 'All taps must be contacted (licon.16)' at (-72.96, 130.84), (-70.18, 130.84), (-67.4, 130.84) and 165 more |
| lvs | pass | fratail_core: 68 devices and 16 ports match |
| pex | pass | fratail_core: 2878 fF and 0 resistors of wiring in build/signoff/fratail_core/netlists/fratail_core.spice |
| spec | pass | core_amplitude: 0.5397424 V (at least 0.45) at tt; 3 values from 0.53974 to 0.56439; corners: tt, ss_cold, ff_hot |
| faults | pass | layout_tp_strap: caught by lvs:fratail_core: 44 nets in the layout, 43 in the schematic; in the layout, port TP lacks 1 nfet_01v8 source/drain; unmatched nets of the layout: net@(-15.915,39.5) (1 nfet_01v8 source/drain) |

The drawn core's area is 22193 um2.

The core's own bench runs the extracted core alone on the tank inductor, at the corners of the
core's configuration:

| Row | Limit | Where | Value | Status |
|---|---|---|---|---|
| core_amplitude | ≥ 0.45 V | tt | 0.53974 | met |
| core_amplitude | ≥ 0.45 V | ss_cold | 0.56439 | met |
| core_amplitude | ≥ 0.45 V | ff_hot | 0.55144 | met |

Open on the core: fratail_core:drc:*licon.16, tool: Magic's full rules flag licon.16 (all taps must be contacted) on each of the 168 varactor fingers: the kit's Magic deck lists the varactor channel among the n-taps, and the kit's own cap_var_lvt from its own Magic generator, placed alone, gets the same item once a finger; KLayout's deck is clean there. Own check standing in: make core counts every other Magic item as a failure (none) and prints these as unmet.

![The core's layout](fratail_core_layout.png)

Figure 4: the drawn core (layout, not a simulation), as `make core-plot` drew it at commit
0320f50; the core's script is unchanged since commit 0320f50, so this is the layout
that run "issue 6 CI run, commit be07ad6, clean clone, 8 cores" extracted.

## 9. Not built yet

These parts of the specification are open, each with the reason that the pending list of the
run's checkout gives:

- model_agreement: not built: the Verilog-A model of the macro and its check against transistors at five VTUNE points (make model).
- seq_route: not built: the sequencer's OpenROAD flow and its gate-level netlist.
- seq_setup_slack: not built: the sequencer's OpenROAD flow (as seq_route).
- seq_hold_slack: not built: the sequencer's OpenROAD flow (as seq_route).
- ready: not built: the macro's READY pin (plan, sections 2 and 3; review S4): fratail_seq has its ready output (checked by the seq bench), but the analog benches' co-simulated sequencer does not carry it yet, so no bench loads READY with 10 fF and the wake bench prints no ready_ns or amplitude error at READY.
- datasheet-curves: not built: two of the datasheet's curves (issue 7, part 4): frequency against VTUNE for every bank code (it needs the Verilog-A model; the datasheet plots the tune bench's two points a code tried) and the wake envelope with FC and READY (no bench saves that waveform, and the macro has no READY pin yet).
- sequences-awake-glitch: not built: the sequences bench makes a PD glitch asleep only; the glitch while awake (plan, section 5) is checked in the logic (seq bench, case glitch_awake) but not on the transistors.
