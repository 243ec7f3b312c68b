* ---- fratail_seq, RTL view: rtl/fratail_seq.sv through ngspice's d_cosim (Icarus) ----------------
* Inside the simulation-only wrapper rtl/fratail_seq_sim.sv, which sets its flops at power-on and
* hands out ENB and FC inverted; compiled by `make seq-cosim` to build/seq/fratail_seq_sim.vvp.
* Bridges: inputs switch at one threshold, mid-supply, with no band between in_low and in_high
* (in such a band adc_bridge gives X, and 0 to X to 1 is two rising edges for the RTL).
* d_cosim holds its outputs at 0 through the operating point: the wrapper's outputs are all 0 in
* sleep, and two inverters (outputs 1 at the operating point) restore ENB and FC, so every bench
* starts in the sequencer's own sleep state, EN 0, ENB 1, FC 1, FCB 0 (second review, S2).
* Outputs: 0 to {vdd} with 100 ps edges, each through 1 kohm, the drive of the pin-side logic
* that the plan gives CMOS controls (plan section 2); READY, the macro's own output pin, alike. An X from the RTL comes out as
* out_undef = vdd/2, a level the benches reject (review R6): a run fails if FC sits between 10%
* and 90% of VDD for over 1 ns.
* This view draws no supply current: the pd bench's figure leaves the sequencer out until the
* gate-level view exists (signoff/pending says so).
.subckt fratail_seq PD REFCLK EN ENB FC FCB READY VDD VSS
.model seq_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
.model seq_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ input_load=1e-15 t_rise=100p t_fall=100p)
.model seq_inv d_inverter(rise_delay=1p fall_delay=1p input_load=1e-15)
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/fratail_seq_sim.vvp"] delay=10p
ain [%v(PD) %v(REFCLK)] [pd_d clk_d] seq_in
aseq [pd_d clk_d] [en_d enbn_d fcn_d fcb_d ready_d] seq_rtl
ainv1 enbn_d enb_d seq_inv
ainv2 fcn_d fc_d seq_inv
aout [en_d enb_d fc_d fcb_d ready_d] [en_s enb_s fc_s fcb_s ready_s] seq_out
ren  en_s  EN  1k
renb enb_s ENB 1k
rfc  fc_s  FC  1k
rfcb fcb_s FCB 1k
rrdy ready_s READY 1k
.ends fratail_seq
