// ---- fratail_seq: the wake sequencer of the fratail VCO macro ---------------------------------
//
//   en  = !pd, enb = pd            : no clock; the bias and buffer follow PD at once.
//   fc  = 1 in sleep; falls on the 12th gated REFCLK edge after PD falls (2-flop synchroniser,
//         then N_FC = 10 counted edges: 344 to 375 ns at 32 MHz); pd sets it again at once.
//   fcb = !fc
//
// REFCLK passes a latch-based clock gate enabled by !pd (the kit's sky130_fd_sc_hd__dlclkp after
// synthesis): the enable is latched while REFCLK is low, so a PD edge never makes a runt edge,
// and no flop toggles in sleep (reviews R11, S7). Every flop is set or cleared asynchronously by
// pd, so sleep entry needs no clock (R7). The outputs drive switch gates in the analog blocks
// directly; the analog blocks hold no logic gate of their own (R5).
module fratail_seq #(
    parameter int N_FC = 10             // fast-charge edges counted after the synchroniser releases
) (
    input  logic clk,                   // REFCLK, 32 MHz; may run in sleep
    input  logic pd,                    // 1 = sleep; asynchronous
    output logic en,
    output logic enb,
    output logic fc,
    output logic fcb
);
    localparam int CW = $clog2(N_FC + 1);

    logic          clk_g;               // gated REFCLK
    logic [1:0]    sync;                // pd release synchroniser; both set by pd
    logic [CW-1:0] count;               // fast-charge edges counted after release
    logic          fc_hold;             // window still open

    fratail_cg cg (.clk(clk), .en(~pd), .gclk(clk_g));

    always_ff @(posedge clk_g or posedge pd) begin
        if (pd) sync <= 2'b11;
        else    sync <= {sync[0], 1'b0};
    end

    always_ff @(posedge clk_g or posedge pd) begin
        if (pd)                        count <= '0;
        else if (!sync[1] && fc_hold)  count <= count + 1'b1;
    end

    assign fc_hold = (count != CW'(N_FC));

    assign en  = ~pd;
    assign enb = pd;
    assign fc  = pd | sync[1] | fc_hold;
    assign fcb = ~fc;
endmodule

// ---- fratail_cg: latch-based clock gate (behaviour of sky130_fd_sc_hd__dlclkp) -----------------
// The enable passes while clk is low and is held while clk is high: gclk only ever carries whole
// high phases of clk.
module fratail_cg (
    input  logic clk,
    input  logic en,
    output logic gclk
);
    logic en_l;
    always_latch begin
        if (!clk) en_l = en;
    end
    assign gclk = clk & en_l;
endmodule
