* fratail: 2.4 GHz LC VCO hard macro on SKY130 (1.62 to 1.98 V, -40 to 85 C).
* The levels above the leaf cells, by hand. The leaf cells (fratail_core, fratail_bias,
* fratail_buf) come from the sign-off (their xschem netlists, or the extracted core); the
* inductor model is included here; the sequencer's view is included by each bench
* (spice/fratail_seq_cosim.spice, the RTL through d_cosim).
.include $ROOT/spice/fratail_ind.spice

* fratail_vco: everything but the sequencer, with the sequencer's four controls as ports.
* Benches that need the circuit held awake (tune, pnoise, shaping, the wake bench's reference)
* drive EN ENB FC FCB from sources; the macro below drives them from fratail_seq.
.subckt fratail_vco TP TN VDD VSS B3 B2 B1 B0 VTUNE IBIAS OUTP OUTN EN ENB FC FCB
xind  TP TN VDD VSS fratail_ind
* The bank pins reach the core through the bias's gate as BG3-BG0: B while awake, VSS in sleep.
xcore TP TN VTUNE BG3 BG2 BG1 BG0 VBN VDC VVB EN ENB FC FCB VDD VSS fratail_core
xbias IBIAS EN ENB FC FCB VBN VDC VVB VBB VDD VSS B3 B2 B1 B0 BG3 BG2 BG1 BG0 fratail_bias
xbuf  TP TN VBB OUTP OUTN VDD VSS fratail_buf
.ends fratail_vco

* fratail: the macro, ports as in the plan. PD = 1 is sleep; REFCLK 32 MHz; B3 is the bank's
* MSB; IBIAS takes 50 uA into the pin from the bench's own supply; OUTP/OUTN drive the divider;
* READY is 1 once the output is usable (31st gated REFCLK edge after PD falls), 0 at once with PD.
.subckt fratail VDD VSS PD REFCLK B3 B2 B1 B0 VTUNE IBIAS OUTP OUTN READY
xvco TP TN VDD VSS B3 B2 B1 B0 VTUNE IBIAS OUTP OUTN EN ENB FC FCB fratail_vco
xseq PD REFCLK EN ENB FC FCB READY VDD VSS fratail_seq
.ends fratail
