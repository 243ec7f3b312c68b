// ---- fratail_seq_sim: simulation-only wrapper of fratail_seq for ngspice's d_cosim -------------
// Not part of the product.
//
// d_cosim starts the digital side with no event on pd, so an asynchronous set that waits for a
// posedge of pd would never run when PD is high from t = 0 (review R6). On silicon the set acts
// on the level; this wrapper reproduces that by forcing the flops and the clock gate's latch to
// their sleep values for the first nanosecond, then releasing them.
// d_cosim also starts every output at 0 and holds it there through the operating point. So that
// the operating point is the sequencer's own sleep state (EN 0, ENB 1, FC 1, FCB 0) and never all
// four controls low (second review, S2), ENB and FC leave this wrapper inverted (enb_n, fc_n: 0
// in sleep) and spice/fratail_seq_cosim.spice inverts them back with XSPICE inverters, whose
// outputs are 1 at the operating point. One input vector {pd, clk} and one output vector
// {en, enb_n, fc_n, fcb, ready}, as the d_cosim instance there (ready is 0 in sleep as it is).
// Precision 100 ps: the Icarus shim stops with "time reversal" when ngspice, after rejecting a
// step, goes back further than one tick behind the digital side (a step rejected at PD's rise
// went back 9 ps under a 1 ps tick); a tick longer than the benches' largest step (20 ps) lets
// the digital side wait there instead. Event times move by under 100 ps.
`timescale 1ns/100ps
module fratail_seq_sim (
    input  wire pd,
    input  wire clk,
    output wire en,
    output wire enb_n,
    output wire fc_n,
    output wire fcb,
    output wire ready
);
    wire enb, fc;
    fratail_seq dut (.clk(clk), .pd(pd), .en(en), .enb(enb), .fc(fc), .fcb(fcb), .ready(ready));
    assign enb_n = ~enb;
    assign fc_n  = ~fc;

    initial begin
        force dut.sync     = 2'b11;
        force dut.count    = '0;
        force dut.rcount   = '0;
        force dut.ready_q  = 1'b0;
        force dut.cg.en_l  = 1'b0;
        #1;
        release dut.sync;
        release dut.count;
        release dut.rcount;
        release dut.ready_q;
        release dut.cg.en_l;
    end
endmodule
