// ---- fratail_cg_icg: fratail_cg on sky130_fd_sc_hd: the kit's latch-based clock gate (flow/clock_gate.tcl) ----
module fratail_cg_icg (
    input  wire clk,
    input  wire en,
    output wire gclk
);
    sky130_fd_sc_hd__dlclkp_1 icg (.CLK(clk), .GATE(en), .GCLK(gclk));
endmodule
