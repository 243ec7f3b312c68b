* fratail_seq, RTL view: rtl/fratail_seq.sv co-simulated through ngspice's d_cosim (Icarus),
* inside the simulation-only wrapper rtl/fratail_seq_sim.sv that sets its flops at power-on.
* Compiled by `make seq-cosim` to build/seq/fratail_seq_sim.vvp.
* Bridges: inputs switch at one threshold, mid-supply, with no band between in_low and in_high
* (in such a band adc_bridge gives X, and 0 to X to 1 is two rising edges for the RTL); outputs swing 0 to {vdd} with explicit 100 ps edges.
* An X from the RTL comes out as out_undef = vdd/2, a level the benches reject (review R6):
* a run fails if FC sits between 10% and 90% of VDD for over 1 ns.
* This view draws no supply current: the pd bench's figure leaves the sequencer out until the
* gate-level view exists (signoff/pending says so).
.subckt fratail_seq PD REFCLK EN ENB FC FCB VDD VSS
.model seq_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
.model seq_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ input_load=1e-15 t_rise=100p t_fall=100p)
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/fratail_seq_sim.vvp"] delay=10p
ain [%v(PD) %v(REFCLK)] [pd_d clk_d] seq_in
aseq [pd_d clk_d] [en_d enb_d fc_d fcb_d] seq_rtl
aout [en_d enb_d fc_d fcb_d] [%v(EN) %v(ENB) %v(FC) %v(FCB)] seq_out
.ends fratail_seq
