# fratail: 2.4 GHz LC VCO hard macro on SKY130, datasheet

Generated, not written by hand: `tclsh scripts/datasheet.tcl /tmp/ci3/build/signoff/fratail "CI of b3357dc"` (`make datasheet`) wrote this page and its plots from
the sign-off run "CI of b3357dc" (its `spec/values.csv`, `spec/table.md`, `report.json` and the
benches' run folders). Change the generator, not this page.

Every number and plot below but the layout picture is from that run, which simulated the drawn core's capacitance extraction with fratail_bias and fratail_buf as schematics and the sequencer's RTL: "extracted core" below. The
sign-off's own table calls these figures "on the schematic", for the bias and the buffer.
The sign-off's verdict on the macro was SIGNOFF PASS, on the drawn core alone SIGNOFF OPEN,
with the sequencer's gate-level view (signoff/fratail_gl.toml) SIGNOFF PASS, at the crossings
(signoff/fratail_cross.toml) SIGNOFF PASS.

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
row names), from run "CI of b3357dc", extracted core; the status is the run's own, over every corner and point.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|
| tune_cover | ≥ 0 MHz | 44.53 | 25.72 | 26.9 | 40.92 | 44.73 | met |
| pnoise_1m | ≤ -110 dBc/Hz | -115.72 | -113.73 | -117.42 | -111.99 | -111.66 | met |
| wake_amplitude | ≤ 10 % | 0.0179 (code 0) | 0.7586 (code 15) | 0.6695 (code 15) | 0.3005 (code 15) | 0.5364 (code 15) | met |
| device_stress | ≤ 1.98 V | 1.7526 (code 0) | 1.5687 (code 0) | 1.5427 (code 0) | 1.9513 (code 0) | 1.9586 (code 0) | met |
| wake_frequency | ≤ 1 MHz | 0.27 (code 0) | 0.61 (code 0) | 0.28 (code 0) | 0.24 (code 15) | 0.29 (code 0) | met |
| buffer_swing | ≥ 400 mV | 778.72 | 880.88 | 729.55 | 735.52 | 692.3 | met |
| supply_power | ≤ 17 mW | 10.492 (code 0) |  |  |  |  | met |
| pd_current | ≤ 2 uA |  |  |  |  | 1.1296 (code 0) | met |
| band_typical | ≥ 0 MHz | 44.53 |  |  |  |  | met |
| loop_stability | ≥ 45 deg | 99.047 | 130.68 | 99.856 | 98.985 | 91.556 | met |
| model_agreement | ≤ 0.5 % | 0.096119 | 0.05437 | 0.090489 | 0.2276 | 0.13848 | met |
| seq_bench | ≤ 0 | 0 |  |  |  |  | met |
| seq_reset | ≤ 0 | 0 |  |  |  |  | met |
| seq_route | ≤ 0 | 0 |  |  |  |  | met |
| seq_setup_slack | ≥ 0 ns | 2.9874 |  |  |  |  | met |
| seq_hold_slack | ≥ 0 ns | 0.1664 |  |  |  |  | met |
| pnoise_typical | ≤ -117 dBc/Hz | -115.72, missed |  |  |  |  | missed (stretch) |
| shaping_gain | ≥ 3 dB | 6.4341 |  |  |  |  | met (stretch) |

A blank cell is a corner that the row does not name. The mismatch rows, at the typical corner
(power-down current at ff_hot), over fixed seeds:

| Row | Limit | Samples | Figure | Value | Status |
|---|---|---|---|---|---|
| wake_amplitude_mc | ≤ 10 % | 10 samples | mean ± 3 sigma, worst end | 0.36727 | met |
| device_stress_mc | ≤ 1.98 V | 10 samples | worst sample | 1.7534 | met |
| wake_frequency_mc | ≤ 1 MHz | 10 samples | mean ± 3 sigma, worst end | 0.43991 | met |
| pd_current_mc | ≤ 2 uA | 15 samples at each of codes 0 and 15 | worst sample | 1.1488 | met |

The project's own rows, each a check on a bench's method (fratail — architecture and budgets, and
its design review), from the same run:

| Row | Limit | Worst | Status |
|---|---|---|---|
| wake_ref_steady | ≤ 0.1 MHz | 0.0428 at ff_cold code=0 vtune=0.75 | met |
| pnoise_phases | ≤ 2 % | 0.39635 at ff_cold | met |
| sleep_entry_stress | ≤ 1.98 V | 1.9587 at ff_hot code=0 vtune=0.75 | met |
| pd_fc_order | ≥ 1 | 1 at ff_hot code=0 | met |
| ready_amplitude | ≤ 10 % | 0.8608 at ss_cold code=15 vtune=0.75 | met |
| ready_time | ≤ 1000 ns | 938.77 at tt code=0 vtune=0.75 | met |

Rows missed, with the reason that the pending list of the run's checkout gives:

- pnoise_typical: a stretch row, which gates nothing and has no pending reason.

Every row of the specification was measured in this run.

## 4. Tuning

At each corner the tune bench searches the bank for the code whose band, VTUNE 0.3 to 1.2 V,
covers 2400 to 2480 MHz with the most margin; it measures each code it tries at the two ends of
VTUNE alone. The table lists every code tried (run "CI of b3357dc", extracted core; * the chosen code):

| Corner | Code | f at 0.3 V (MHz) | f at 1.2 V (MHz) | Margin (MHz) | Buffer at 0.3 / 1.2 V (mVpp) |
|---|---|---|---|---|---|
| tt | 8 | 2375.2 | 2549.5 | 24.79 | 786.9 / 890.64 |
| tt | 9* | 2355.5 | 2525.9 | 44.53 | 778.72 / 883.08 |
| tt | 10 | 2335.9 | 2502.4 | 22.43 | 770.43 / 875.4 |
| ss_cold | 4 | 2399.4 | 2557.1 | 0.59 | 891.39 / 959.94 |
| ss_cold | 5 | 2376.3 | 2529.4 | 23.74 | 885.95 / 949.38 |
| ss_cold | 6* | 2356.4 | 2505.7 | 25.72 | 880.88 / 941.87 |
| ss_cold | 7 | 2335.4 | 2480.9 | 0.87 | 874.86 / 934.12 |
| ss_cold | 8 | 2316.2 | 2458 | -21.97 | 869.01 / 927.82 |
| ss_hot | 4 | 2396.4 | 2556 | 3.63 | 748.46 / 953.84 |
| ss_hot | 5* | 2373.1 | 2528.6 | 26.9 | 729.55 / 940.12 |
| ss_hot | 6 | 2353.1 | 2505 | 25.01 | 714.48 / 929.04 |
| ss_hot | 8 | 2312.7 | 2457.6 | -22.42 | 681.67 / 902.54 |
| ff_cold | 8 | 2443.5 | 2636.3 | -43.51 | 743.41 / 796.94 |
| ff_cold | 12 | 2376 | 2556.2 | 23.96 | 737.19 / 782.26 |
| ff_cold | 13* | 2359.1 | 2535.9 | 40.92 | 735.52 / 778.67 |
| ff_cold | 14 | 2345 | 2519.2 | 39.22 | 734.37 / 775.53 |
| ff_hot | 8 | 2440.1 | 2625.1 | -40.09 | 722.11 / 809.55 |
| ff_hot | 12 | 2372.3 | 2546.1 | 27.68 | 699 / 790.82 |
| ff_hot | 13* | 2355.3 | 2526.1 | 44.73 | 692.3 / 785.79 |
| ff_hot | 14 | 2341.1 | 2509.5 | 29.53 | 686.96 / 782 |

The same bench runs at the crossings that the five corners do not pair (signoff/fratail_cross.toml,
row tune_cover_crossings, the specification's tune_cover limit; run "CI of b3357dc", extracted core):

| Crossing | Devices, VDD, temperature, resistors / capacitors | Code | f at 0.3 V (MHz) | f at 1.2 V (MHz) | Margin (MHz) |
|---|---|---|---|---|---|
| x_ss_cold_rclow | ss, 1.62 V, -40 C, low / low | 15 | 2387.7 | 2530.6 | 12.32 |
| x_ff_lowv_hot | ff, 1.62 V, 85 C, high / high | 3 | 2357 | 2549.2 | 42.96 |
| x_ff_cold_rchigh | ff, 1.98 V, -40 C, high / high | 4 | 2337.3 | 2527.5 | 47.46 |

![Frequency against VTUNE](img/tune_points.png)

Figure 1: frequency against VTUNE at each corner, run "CI of b3357dc". Lines: the Verilog-A model (model, fitted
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
| tt | 9 | 2355 / 2355 | 2369.9 / 2371.1 | 2431.6 / 2431.5 | 2500.5 / 2502.9 | 2526.5 / 2526.5 | 0.096119 | 1.1788 | 367.55 | 1.1524 | 0.010496 |
| ss_cold | 7 | 2335.1 / 2335.1 | 2372.2 / 2373.4 | 2437.7 / 2437.7 | 2473.5 / 2472.2 | 2480.8 / 2480.8 | 0.05437 | 1.2219 | 244.33 | 0.90119 | 0.18704 |
| ss_hot | 6 | 2352.7 / 2352.7 | 2376.5 / 2378.6 | 2446.2 / 2446.2 | 2494 / 2493.6 | 2505 / 2505 | 0.090489 | 1.088 | 313.29 | 1.3809 | 0.1365 |
| ff_cold | 12 | 2376 / 2376 | 2385.9 / 2386.5 | 2434.2 / 2434.2 | 2512.3 / 2518 | 2556.8 / 2556.8 | 0.2276 | 1.4785 | 342.48 | 0.70439 | 0.19077 |
| ff_hot | 10 | 2403 / 2403 | 2408.7 / 2408.2 | 2440.4 / 2440.4 | 2525.6 / 2529.1 | 2584.4 / 2584.4 | 0.13848 | 2.1832 | 278.41 | 1.4905 | 0.002573 |

Each point reads transistors / model. The worst error is model_agreement's figure (limit 0.5%);
a straight line through the band edges would miss by the next column's; the growth time
constant is the envelope's, from a kicked start-up on the extracted core; the last column is the
model's worst miss at the bank's fitted codes (0, 1, 2, 4, 8).

## 5. Wake

PD falls with the macro asleep at its sleep state; the wake bench compares the woken macro with a
run held awake at the same corner, code and VTUNE 0.75 V (run "CI of b3357dc", extracted core):

| Corner | Code | f awake (MHz) | Amplitude awake (mV peak diff.) | Amplitude error at 1 us (%) | Frequency error at 2 us (MHz) | Stress (V) | FC window (ns) | VVB after FC falls (mV) | V1 before FC falls (mV) | READY (ns after PD falls) | Amplitude error at READY (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 2633.4 | 654.93 | 0.0179 | 0.27 | 1.7526 | 344.99 | 1.02 | -1.01 | 938.77 | 0.0089 |
| tt | 15 | 2315.7 | 451.61 | 0.0115 | 0.15 | 1.7526 | 344.99 | 0.99 | -0.8 | 938.77 | 0.0512 |
| ss_cold | 0 | 2612.6 | 771.61 | 0.4054 | 0.61 | 1.5687 | 345 | -9.955 | -1.875 | 938.77 | 0.4756 |
| ss_cold | 15 | 2270.3 | 490.49 | 0.7586 | 0.42 | 1.5687 | 345 | -9.917 | -1.652 | 938.77 | 0.8608 |
| ss_hot | 0 | 2597.8 | 602.96 | 0.4183 | 0.28 | 1.5427 | 345 | 3.7 | -1.37 | 938.77 | 0.5034 |
| ss_hot | 15 | 2255.9 | 354.42 | 0.6695 | 0.08 | 1.5427 | 345 | 3.71 | -1.03 | 938.77 | 0.7858 |
| ff_cold | 0 | 2670.8 | 781.96 | 0.2926 | 0.14 | 1.9513 | 344.99 | -2.994 | -0.249 | 938.77 | 0.2753 |
| ff_cold | 15 | 2379.6 | 589.32 | 0.3005 | 0.24 | 1.9513 | 344.99 | -3.083 | -0.397 | 938.77 | 0.2656 |
| ff_hot | 0 | 2640.3 | 634.39 | 0.4781 | 0.29 | 1.9586 | 344.99 | 11.05 | -1.08 | 938.77 | 0.4822 |
| ff_hot | 15 | 2354.2 | 464.04 | 0.5364 | 0.18 | 1.9586 | 344.99 | 10.83 | -0.99 | 938.77 | 0.5114 |

The two residual columns are against the awake run's running averages: the varactors' bias VVB
just after the fast-charge window closes, and the varactor node V1 just before; they set the
frequency error at 2 us. The last two columns: when READY rose (10 fF on the pin), and how far the
amplitude over the 10 ns before it was from the awake run's.

With the sequencer's gate-level netlist on the kit's cells driving EN, ENB, FC and FCB (its own
output cells' skews and strengths; signoff/fratail_gl.toml, bench gl_edges, row gl_edge_stress,
at most 1.98 V), the macro at code 15 is woken at its shortest window and put to sleep again
420 ns later, the oscillator running (run "CI of b3357dc", extracted core):

| Corner | Stress waking (V) | Set by | Stress at the sleep entry (V) | Set by | EN's lowest (mV) | B3 over VDD (mV) |
|---|---|---|---|---|---|---|
| ff_cold | 1.9511 | xdut.xvco.xbias.xmtgsn:gs, 0.17 ns after PD falls | 1.7006 | xdut.xvco.xcore.x26:gs, 0.63 ns after PD rises | -35.828 | 14.033 |
| ff_hot | 1.9586 | xdut.xvco.xbias.xmpvb:ds, 35.72 ns after PD falls | 1.7122 | xdut.xvco.xcore.x26:gd, 0.70 ns after PD rises | -33.336 | 12.641 |

Devices are named as in the simulated netlist, the terminal pair after the colon: xdut.xvco.xbias.xNAME
a bias device by its schematic name, xdut.xvco.xcore.xN an instance of the extracted core.

![The wake envelope](img/wake_envelope.png)

Figure 2: the wake at tt, codes 0 and 15, extracted core, run "CI of b3357dc": the peak of TP - TN in each nanosecond
(left axis), FC and READY (right axis), from the wake bench's woken run (the tank grows from its
own noise inside the fast-charge window; READY rises on the 31st gated REFCLK edge).

## 6. Phase noise

Phase noise at 1 MHz offset is Hajimiri's impulse-sensitivity estimate: the ISF from charge
injected at 16 phases on TP and on CS, the noise densities from .noise at operating points frozen
along the cycle, and the FM of every slow node through its measured frequency sensitivity. At each
corner, at VTUNE 0.75 V and the code nearest 2440 MHz (run "CI of b3357dc", extracted core):

| Corner | Code | f0 (MHz) | L(1 MHz) (dBc/Hz) | White | Flicker | FM | Largest FM term | Gamma rms, TP | Gamma rms, CS |
|---|---|---|---|---|---|---|---|---|---|
| tt | 9 | 2431.5 | -115.72 | -120.12 | -126.49 | -118.29 | V1, -125.43 | 0.14407 | 0.059676 |
| ss_cold | 7 | 2437.1 | -113.73 | -122.91 | -124.79 | -114.69 | G1, -121.85 | 0.14204 | 0.057913 |
| ss_hot | 6 | 2446.1 | -117.42 | -118.57 | -134.36 | -124.15 | V1, -126.76 | 0.14103 | 0.043817 |
| ff_cold | 12 | 2433.8 | -111.99 | -122.15 | -121.46 | -113.01 | G2, -121.58 | 0.15312 | 0.093597 |
| ff_hot | 10 | 2440.3 | -111.66 | -118.6 | -123.82 | -112.98 | G2, -121.85 | 0.14871 | 0.063843 |

The three terms are in dBc/Hz and add as powers to L(1 MHz). The shaping bench runs the same
estimate on a plain tail at equal current (run "CI of b3357dc", extracted core):

| Corner | Shaped tail (dBc/Hz) | Plain tail (dBc/Hz) | Gain (dB) | Tail current, shaped / plain (mA) |
|---|---|---|---|---|
| tt | -115.72 | -109.28 | 6.4341 | 2.9726 / 2.9598 |

![Phase-noise breakdown](img/pnoise_breakdown.png)

Figure 3: the phase-noise breakdown at 1 MHz, extracted core, run "CI of b3357dc": white, flicker and FM terms at each
corner (pnoise bench) and for the plain tail (shaping bench), with the total (black diamond) and the
specification's limit.

![ISF](img/isf.png)

Figure 4: the impulse-sensitivity function, extracted core, run "CI of b3357dc": Gamma (phase advance times q_max per
unit charge) at the 16 injected phases on TP and on CS at each corner, read again from the pnoise
bench's reference and full-charge runs with the project's ISF arithmetic; their rms values match
the bench's within 0.5%.

## 7. Power

Running, the supply current and power come from the wake bench's awake run at VTUNE 0.75 V (IBIAS
from its own supply, not counted); power-down current is the pd bench's, after PD rises from a
running oscillator (run "CI of b3357dc", extracted core):

| Corner | Code | Supply current (mA) | Power (mW) |
|---|---|---|---|
| tt | 0 | 5.8289 | 10.492 |
| tt | 15 | 5.6363 | 10.145 |
| ss_cold | 0 | 5.7796 | 9.3629 |
| ss_cold | 15 | 5.5275 | 8.9545 |
| ss_hot | 0 | 5.5241 | 8.949 |
| ss_hot | 15 | 5.3567 | 8.6778 |
| ff_cold | 0 | 6.2537 | 12.382 |
| ff_cold | 15 | 6.0088 | 11.898 |
| ff_hot | 0 | 6.2516 | 12.378 |
| ff_hot | 15 | 6.075 | 12.028 |

| Row | Limit | Worst | Status |
|---|---|---|---|
| supply_power | ≤ 17 mW | 10.492 at tt code=0 vtune=0.75 | met |
| pd_current | ≤ 2 uA | 1.1296 at ff_hot code=0 | met |
| pd_current_mc | ≤ 2 uA | 1.1488 at ff_hot code=0 sample 10 | met |

The power-down current is the sum of two decks of the pd bench: the macro with the sequencer's RTL,
asleep after PD rose from the running oscillator, and the sequencer's gate-level netlist from its
OpenROAD flow on the kit's transistor cells, asleep with REFCLK running (run "CI of b3357dc", extracted core):

| Corner | Code | Macro (uA) | Sequencer (uA) | pd current (uA) |
|---|---|---|---|---|
| ff_hot | 0 | 0.83502 | 0.29462 | 1.1296 |
| ff_hot | 15 | 0.8337 | 0.29462 | 1.1283 |

## 8. The core's layout

The core (the pair, the shaping tail, Rdc, Cdc, Csh, the fast-charge switches, the varactors and
the bank) is drawn by one Magic Tcl script with a common-centroid pair and symmetric tank nodes.
Its own sign-off in the same run, the drawn core alone, checked:

| Check | Status | Items |
|---|---|---|
| drc | open | fratail_core/licon.16: Magic: 168 of 'All taps must be contacted (licon.16)' at (-72.96, 130.84), (-70.18, 130.84), (-67.4, 130.84) and 165 more |
| lvs | pass | fratail_core: 68 devices and 16 ports match |
| pex | pass | fratail_core: 2888 fF and 0 resistors of wiring in build/signoff/fratail_core/netlists/fratail_core.spice |
| spec | pass | core_amplitude: 0.5273433 V (at least 0.45) at ff_hot; 3 values from 0.52734 to 0.60549; corners: tt, ss_cold, ff_hot |
| rebuilt | pass | spice/fratail_seq_gl.spice: equals build/flow/fratail_seq_gl.spice |
| faults | pass | layout_tp_strap: caught by lvs:fratail_core: 44 nets in the layout, 43 in the schematic; in the layout, port TP lacks 1 nfet_01v8 source/drain; unmatched nets of the layout: net@(-15.915,39.5) (1 nfet_01v8 source/drain) |

The drawn core's area is 22193 um2.

The core's own bench runs the extracted core alone on the tank inductor, at the corners of the
core's configuration:

| Row | Limit | Where | Value | Status |
|---|---|---|---|---|
| core_amplitude | ≥ 0.45 V | tt | 0.54168 | met |
| core_amplitude | ≥ 0.45 V | ss_cold | 0.60549 | met |
| core_amplitude | ≥ 0.45 V | ff_hot | 0.52734 | met |

Open on the core: fratail_core:drc:*licon.16, tool: Magic's full rules flag licon.16 (all taps must be contacted) on each of the 168 varactor fingers: the kit's Magic deck lists the varactor channel among the n-taps, and the kit's own cap_var_lvt from its own Magic generator, placed alone, gets the same item once a finger; KLayout's deck is clean there. Own check standing in: make core counts every other Magic item as a failure (none) and prints these as unmet.

![The core's layout](fratail_core_layout.png)

Figure 5: the drawn core (layout, not a simulation), as `make core-plot` drew it at commit
5b2f030; the core's script is unchanged since commit cca07b3, so this is the layout
that run "CI of b3357dc" extracted.

## 9. Not built yet

None: every row of the specification was measured in this run, and the pending list of the
run's checkout names no part not built.
