# fratail: 2.4 GHz LC VCO hard macro on SKY130, datasheet

Generated, not written by hand: `tclsh scripts/datasheet.tcl /work/ci3/build/signoff/fratail "CI of 19d2a26"` (`make datasheet`) wrote this page and its plots from
the sign-off run "CI of 19d2a26" (its `spec/values.csv`, `spec/table.md`, `report.json` and the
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
| PD | 1.8 V CMOS in | 1 = sleep; asynchronous, powers down without a clock; must be 1 while VDD rises (no power-on reset) | yes |
| REFCLK | 1.8 V CMOS in | 32 MHz reference; stopped at the first gate in sleep | yes |
| B3 B2 B1 B0 | 1.8 V CMOS in | bank code, B3 the MSB (8 units); static while awake | yes |
| VTUNE | analog in | 0.3 to 1.2 V; higher VTUNE, higher frequency | yes |
| IBIAS | current in | 50 uA into the pin | yes |
| OUTP OUTN | analog out | buffer outputs to the divider's input | yes |
| READY | 1.8 V CMOS out | 1 once the output is usable (31st gated REFCLK edge after PD falls); 0 at once when PD rises | yes |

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
row names), from run "CI of 19d2a26", extracted core; the status is the run's own, over every corner and point.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|
| tune_cover | ≥ 0 MHz | 43.52 | 25.74 | 28.7 | 47.79 | 42.98 | met |
| pnoise_1m | ≤ -110 dBc/Hz | -115.61 | -113.15 | -116 | -110.51 | -112.28 | met |
| wake_amplitude | ≤ 10 % | 0.2086 (code 0) | 0.2823 (code 15) | 0.2471 (code 15) | 0.2856 (code 15) | 0.4794 (code 15) | met |
| device_stress | ≤ 1.98 V | 1.8 (code 15) | 1.62 (code 15) | 1.62 (code 15) | 1.98 (code 15) | 1.98 (code 15) | met |
| wake_frequency | ≤ 1 MHz | 0.85 (code 0) | 2.42 (code 0), missed | 1.5 (code 0), missed | 0.15 (code 15) | 0.2 (code 0) | missed |
| buffer_swing | ≥ 400 mV | 777.91 | 880.61 | 732.45 | 733.42 | 688.23 | met |
| supply_power | ≤ 17 mW | 10.543 (code 0) |  |  |  |  | met |
| pd_current | ≤ 2 uA |  |  |  |  | 1.0776 (code 0) | met |
| band_typical | ≥ 0 MHz | 43.52 |  |  |  |  | met |
| loop_stability | ≥ 45 deg | 99.059 | 130.68 | 99.866 | 98.987 | 91.564 | met |
| model_agreement | ≤ 0.5 % | 0.09119 | 0.081571 | 0.036408 | 0.16119 | 0.16499 | met |
| seq_bench | ≤ 0 | 0 |  |  |  |  | met |
| seq_reset | ≤ 0 | 0 |  |  |  |  | met |
| seq_route | ≤ 0 | 0 |  |  |  |  | met |
| seq_setup_slack | ≥ 0 ns | 2.9874 |  |  |  |  | met |
| seq_hold_slack | ≥ 0 ns | 0.1664 |  |  |  |  | met |
| pnoise_typical | ≤ -117 dBc/Hz | -115.61, missed |  |  |  |  | missed (stretch) |
| shaping_gain | ≥ 3 dB | 4.5928 |  |  |  |  | met (stretch) |

A blank cell is a corner that the row does not name. The mismatch rows, at the typical corner
(power-down current at ff_hot), over fixed seeds:

| Row | Limit | Samples | Figure | Value | Status |
|---|---|---|---|---|---|
| wake_amplitude_mc | ≤ 10 % | 10 samples | mean ± 3 sigma, worst end | 0.33474 | met |
| device_stress_mc | ≤ 1.98 V | 10 samples | worst sample | 1.8 | met |
| wake_frequency_mc | ≤ 1 MHz | 10 samples | mean ± 3 sigma, worst end | 1.1219 | missed |
| pd_current_mc | ≤ 2 uA | 15 samples at each of codes 0 and 15 | worst sample | 1.0997 | met |

The project's own rows, each a check on a bench's method (fratail — architecture and budgets, and
its design review), from the same run:

| Row | Limit | Worst | Status |
|---|---|---|---|
| wake_ref_steady | ≤ 0.1 MHz | 0.043428 at ff_hot code=0 vtune=0.75 | met |
| pnoise_phases | ≤ 2 % | 0.30677 at ff_cold | met |
| sleep_entry_stress | ≤ 1.98 V | 1.9587 at ff_hot code=0 vtune=0.75 | met |
| pd_fc_order | ≥ 1 | 1 at ff_hot code=0 | met |
| ready_amplitude | ≤ 10 % | 0.48 at ff_hot code=15 vtune=0.75 | met |
| ready_time | ≤ 1000 ns | 938.77 at tt code=0 vtune=0.75 | met |

Rows missed, with the reason that the pending list of the run's checkout gives:

- wake_frequency: 2.42 MHz at ss_cold code 0 (limit 1); missed at 4 of 10 points: ss_cold 2.42 and 1.76, ss_hot 1.50 and 1.09 MHz; met at tt (0.85, 0.61) and ff (0.12 to 0.20) (issue 6's last CI run; 2.34 MHz at ss_cold with the start-up noise sampled every 100 ps, the best recorded). Causes: at ss_cold the varactor nodes V1 V2 end the 344 ns window 6.9 mV low (the core's PMOS switch has little overdrive while VVB rises, and VVB itself settles slowly) and VVB's charge injection at release (-11.8 mV at ss_cold, +6.9 mV at ss_hot) does not track the corners. Attempts in doc/failures.md: the fast-charge path of S1 (low-Vt PMOS, Rfv, Cnf, dummies), the bias's VVB bypass sizes (MTVBP 20 and 40/0.35, with and without an n half), a charge-cancel capacitor in the bias, the FC MIM Cvq in the core
- pnoise_typical: a stretch row, which gates nothing and has no pending reason.
- wake_frequency_mc: mean + 3 sigma 1.134 MHz over 10 samples at tt code 8 (limit 1; samples 0.41 to 1.13 MHz; issue 6's last CI run, 1.158 with 100 ps noise samples): the same residuals as wake_frequency, plus the bias's offsets

Every row of the specification was measured in this run.

## 4. Tuning

At each corner the tune bench searches the bank for the code whose band, VTUNE 0.3 to 1.2 V,
covers 2400 to 2480 MHz with the most margin; it measures each code it tries at the two ends of
VTUNE alone. The table lists every code tried (run "CI of 19d2a26", extracted core; * the chosen code):

| Corner | Code | f at 0.3 V (MHz) | f at 1.2 V (MHz) | Margin (MHz) | Buffer at 0.3 / 1.2 V (mVpp) |
|---|---|---|---|---|---|
| tt | 8 | 2376.3 | 2551.1 | 23.73 | 785.99 / 890.76 |
| tt | 9* | 2356.5 | 2527.3 | 43.52 | 777.91 / 883.38 |
| tt | 10 | 2336.9 | 2503.8 | 23.75 | 769.15 / 875.96 |
| ss_cold | 4 | 2398.4 | 2557.2 | 1.56 | 891.09 / 960.38 |
| ss_cold | 5 | 2375.3 | 2529.4 | 24.7 | 885.59 / 949.92 |
| ss_cold | 6* | 2355.4 | 2505.7 | 25.74 | 880.61 / 942.57 |
| ss_cold | 7 | 2334.5 | 2480.9 | 0.89 | 874.54 / 934.75 |
| ss_cold | 8 | 2315.3 | 2458.1 | -21.94 | 868.64 / 928.38 |
| ss_hot | 4 | 2394.5 | 2554.9 | 5.51 | 751.02 / 953.94 |
| ss_hot | 5* | 2371.3 | 2527.6 | 28.7 | 732.45 / 940.28 |
| ss_hot | 6 | 2351.4 | 2504.1 | 24.1 | 717.41 / 929.39 |
| ss_hot | 8 | 2311.1 | 2456.8 | -23.18 | 684.4 / 902.94 |
| ff_cold | 8 | 2447.7 | 2648.5 | -47.72 | 741.9 / 796.38 |
| ff_cold | 12 | 2379.8 | 2565.9 | 20.16 | 736.07 / 781.48 |
| ff_cold | 13 | 2362.8 | 2545 | 37.21 | 734.53 / 778.13 |
| ff_cold | 14* | 2348.7 | 2527.8 | 47.79 | 733.42 / 774.74 |
| ff_cold | 15 | 2333.2 | 2508.9 | 28.93 | 732.09 / 771.82 |
| ff_hot | 8 | 2442.2 | 2640.4 | -42.19 | 718.78 / 814.36 |
| ff_hot | 12 | 2374.1 | 2559.1 | 25.87 | 695 / 795.38 |
| ff_hot | 13* | 2357 | 2538.6 | 42.98 | 688.23 / 790.18 |
| ff_hot | 14 | 2342.8 | 2521.5 | 41.48 | 682.48 / 786.23 |

![Frequency against VTUNE](img/tune_points.png)

Figure 1: frequency against VTUNE at each corner, run "CI of 19d2a26". Lines: the Verilog-A model (model, fitted
to the extracted core at that corner; the table below) for all 16 codes, code 0 on top, the code the tune
bench chose in black; dots: the tune bench's points on the extracted core, the two ends of VTUNE for
each code it tried (* the chosen code). Grey box: the band and the VTUNE range. The model's
curves at codes other than its fitted one take that code's C-V and the bank's four branches
fitted at VTUNE 0.75 V (bank_err_pct below).

The model, model/fratail_vco.va (OpenVAF), is fitted at each corner inside the model bench, at the
code nearest 2440 MHz, to the band edges, the mid-range frequency and Kvco and the bank's four
branches of the extracted core, and checked against it at five VTUNE points (row model_agreement):

| Corner | Code | 0.3 V (MHz) | 0.525 V | 0.75 V | 0.975 V | 1.2 V | Worst error (%) | A linear law's (%) | Kvco at 0.75 V (MHz/V) | Growth time constant (ns) | Bank's worst at 0.75 V (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 9 | 2356 / 2356 | 2375 / 2377.2 | 2443.6 / 2443.6 | 2506.8 / 2508 | 2527.8 / 2527.8 | 0.09119 | 1.0086 | 362.62 | 1.0998 | 0.011564 |
| ss_cold | 6 | 2355.1 / 2355.1 | 2390.3 / 2392.2 | 2457 / 2457 | 2496.4 / 2495.2 | 2505.6 / 2505.6 | 0.081571 | 1.1393 | 258.34 | 0.8805 | 0.14525 |
| ss_hot | 6 | 2351 / 2351 | 2367.1 / 2368 | 2428.4 / 2428.4 | 2486.9 / 2487.8 | 2504.2 / 2504.2 | 0.036408 | 0.93643 | 340.54 | 1.5245 | 0.14064 |
| ff_cold | 14 | 2348.7 / 2348.7 | 2374.5 / 2378.4 | 2448.3 / 2448.3 | 2507.3 / 2507.7 | 2527.6 / 2527.6 | 0.16119 | 0.97188 | 342.6 | 0.6593 | 0.34541 |
| ff_hot | 13 | 2356.8 / 2356.8 | 2370 / 2370.6 | 2430.1 / 2430.1 | 2507.2 / 2511.3 | 2539.5 / 2539.5 | 0.16499 | 1.3708 | 390.77 | 1.4628 | 0.17225 |

Each point reads transistors / model. The worst error is model_agreement's figure (limit 0.5%);
a straight line through the band edges would miss by the next column's; the growth time
constant is the envelope's, from a kicked start-up on the extracted core; the last column is the
model's worst miss at the bank's fitted codes (0, 1, 2, 4, 8).

## 5. Wake

PD falls with the macro asleep at its sleep state; the wake bench compares the woken macro with a
run held awake at the same corner, code and VTUNE 0.75 V (run "CI of 19d2a26", extracted core):

| Corner | Code | f awake (MHz) | Amplitude awake (mV peak diff.) | Amplitude error at 1 us (%) | Frequency error at 2 us (MHz) | Stress (V) | FC window (ns) | VVB after FC falls (mV) | V1 before FC falls (mV) | READY (ns after PD falls) | Amplitude error at READY (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 2646.8 | 677.87 | 0.2086 | 0.85 | 1.7538 | 344.99 | 0.22 | -1.982 | 938.77 | 0.1981 |
| tt | 15 | 2326.8 | 466.16 | 0.1285 | 0.61 | 1.8 | 344.99 | 0.239 | -1.652 | 938.77 | 0.0982 |
| ss_cold | 0 | 2608.7 | 761.57 | 0.2021 | 2.42 | 1.581 | 345 | -11.792 | -8.178 | 938.77 | 0.1404 |
| ss_cold | 15 | 2267.1 | 487.49 | 0.2823 | 1.76 | 1.62 | 345 | -11.58 | -7.603 | 938.77 | 0.3926 |
| ss_hot | 0 | 2579 | 562.48 | 0.0094 | 1.5 | 1.5697 | 345 | 6.9 | -4.06 | 938.77 | 0.0766 |
| ss_hot | 15 | 2239.7 | 333.02 | 0.2471 | 1.09 | 1.62 | 345 | 6.96 | -3.54 | 938.77 | 0.3648 |
| ff_cold | 0 | 2726.8 | 868.36 | 0.2592 | 0.13 | 1.9523 | 344.99 | -4.149 | -0.212 | 938.77 | 0.2574 |
| ff_cold | 15 | 2426.6 | 648.47 | 0.2856 | 0.15 | 1.98 | 344.99 | -4.227 | -0.271 | 938.77 | 0.2993 |
| ff_hot | 0 | 2690.3 | 708.86 | 0.4677 | 0.2 | 1.9586 | 344.99 | 5.877 | -1.077 | 938.77 | 0.464 |
| ff_hot | 15 | 2393.2 | 509.34 | 0.4794 | 0.12 | 1.98 | 344.99 | 5.776 | -0.895 | 938.77 | 0.48 |

The two residual columns are against the awake run's running averages: the varactors' bias VVB
just after the fast-charge window closes, and the varactor node V1 just before; they set the
frequency error at 2 us. The last two columns: when READY rose (10 fF on the pin), and how far the
amplitude over the 10 ns before it was from the awake run's.

![The wake envelope](img/wake_envelope.png)

Figure 2: the wake at tt, codes 0 and 15, extracted core, run "CI of 19d2a26": the peak of TP - TN in each nanosecond
(left axis), FC and READY (right axis), from the wake bench's woken run (the tank grows from its
own noise inside the fast-charge window; READY rises on the 31st gated REFCLK edge).

## 6. Phase noise

Phase noise at 1 MHz offset is Hajimiri's impulse-sensitivity estimate: the ISF from charge
injected at 16 phases on TP and on CS, the noise densities from .noise at operating points frozen
along the cycle, and the FM of every slow node through its measured frequency sensitivity. At each
corner, at VTUNE 0.75 V and the code nearest 2440 MHz (run "CI of 19d2a26", extracted core):

| Corner | Code | f0 (MHz) | L(1 MHz) (dBc/Hz) | White | Flicker | FM | Largest FM term | Gamma rms, TP | Gamma rms, CS |
|---|---|---|---|---|---|---|---|---|---|
| tt | 9 | 2443.2 | -115.61 | -120.41 | -131.07 | -117.55 | V1, -121.45 | 0.14419 | 0.057056 |
| ss_cold | 6 | 2456.3 | -113.15 | -123.13 | -126.03 | -113.87 | G1, -122.22 | 0.1435 | 0.05681 |
| ss_hot | 6 | 2428.2 | -116 | -118.89 | -132.56 | -119.33 | V1, -123.54 | 0.12695 | 0.042229 |
| ff_cold | 14 | 2447.7 | -110.51 | -123.32 | -126 | -110.88 | V2, -120.94 | 0.14839 | 0.071207 |
| ff_hot | 13 | 2430 | -112.28 | -119.23 | -125.78 | -113.5 | V2, -120 | 0.14142 | 0.058915 |

The three terms are in dBc/Hz and add as powers to L(1 MHz). The shaping bench runs the same
estimate on a plain tail at equal current (run "CI of 19d2a26", extracted core):

| Corner | Shaped tail (dBc/Hz) | Plain tail (dBc/Hz) | Gain (dB) | Tail current, shaped / plain (mA) |
|---|---|---|---|---|
| tt | -115.61 | -111.02 | 4.5928 | 2.9889 / 2.9781 |

![Phase-noise breakdown](img/pnoise_breakdown.png)

Figure 3: the phase-noise breakdown at 1 MHz, extracted core, run "CI of 19d2a26": white, flicker and FM terms at each
corner (pnoise bench) and for the plain tail (shaping bench), with the total (black diamond) and the
specification's limit.

![ISF](img/isf.png)

Figure 4: the impulse-sensitivity function, extracted core, run "CI of 19d2a26": Gamma (phase advance times q_max per
unit charge) at the 16 injected phases on TP and on CS at each corner, read again from the pnoise
bench's reference and full-charge runs with the project's ISF arithmetic; their rms values match
the bench's within 0.5%.

## 7. Power

Running, the supply current and power come from the wake bench's awake run at VTUNE 0.75 V (IBIAS
from its own supply, not counted); power-down current is the pd bench's, after PD rises from a
running oscillator (run "CI of 19d2a26", extracted core):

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
| pd_current | ≤ 2 uA | 1.0776 at ff_hot code=0 | met |
| pd_current_mc | ≤ 2 uA | 1.0997 at ff_hot code=0 sample 11 | met |

The power-down current is the sum of two decks of the pd bench: the macro with the sequencer's RTL,
asleep after PD rose from the running oscillator, and the sequencer's gate-level netlist from its
OpenROAD flow on the kit's transistor cells, asleep with REFCLK running (run "CI of 19d2a26", extracted core):

| Corner | Code | Macro (uA) | Sequencer (uA) | pd current (uA) |
|---|---|---|---|---|
| ff_hot | 0 | 0.78298 | 0.29462 | 1.0776 |
| ff_hot | 15 | 0.78253 | 0.29462 | 1.0772 |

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
| rebuilt | pass | spice/fratail_seq_gl.spice: equals build/flow/fratail_seq_gl.spice |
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

Figure 5: the drawn core (layout, not a simulation), as `make core-plot` drew it at commit
0320f50; the core's script is unchanged since commit 0320f50, so this is the layout
that run "CI of 19d2a26" extracted.

## 9. Not built yet

None: every row of the specification was measured in this run, and the pending list of the
run's checkout names no part not built.
