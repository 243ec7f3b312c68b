// Simulation-only wrapper of fratail_seq for ngspice's d_cosim (Icarus). Not part of the product.
//
// d_cosim starts the digital side with no event on pd, so an asynchronous set that waits for
// a posedge of pd would never run when PD is high from t = 0 (review R6). On silicon the set
// acts on the level; this wrapper reproduces that by forcing the flops to their sleep values
// for the first nanosecond, then releasing them. One input vector {pd, clk} and one output
// vector {en, enb, fc, fcb}, as the d_cosim instance in spice/fratail_seq_cosim.spice.
`timescale 1ns/1ps
module fratail_seq_sim (
    input  wire pd,
    input  wire clk,
    output wire en,
    output wire enb,
    output wire fc,
    output wire fcb
);
    fratail_seq dut (.clk(clk), .pd(pd), .en(en), .enb(enb), .fc(fc), .fcb(fcb));

    initial begin
        force dut.sync  = 2'b11;
        force dut.count = '0;
        #1;
        release dut.sync;
        release dut.count;
    end
endmodule
