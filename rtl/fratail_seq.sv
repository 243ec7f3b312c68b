// ---- fratail_seq: the wake sequencer of the fratail VCO macro ---------------------------------
//
//   en  = !pd, enb = pd            : no clock; the bias and buffer follow PD at once.
//   fc  = 1 in sleep; falls on the 12th gated REFCLK edge after PD falls (2-flop synchroniser,
//         then N_FC = 10 counted edges: 344 to 375 ns at 32 MHz); pd sets it again at once.
//   fcb = !fc
//   ready = 0 in sleep; rises on the 31st gated REFCLK edge after PD falls (N_READY: 938 to
//         969 ns at 32 MHz), 19 edges after FC fell; pd clears it at once. It stays low while
//         REFCLK is absent after PD falls, since it only counts gated edges (review S4).
//
// REFCLK passes a latch-based clock gate enabled by !pd (the kit's sky130_fd_sc_hd__dlclkp after
// synthesis): the enable is latched while REFCLK is low, so a PD edge never makes a runt edge,
// and no flop toggles in sleep (reviews R11, S7). Every flop is set or cleared asynchronously by
// pd, so sleep entry needs no clock (R7). The outputs drive switch gates in the analog blocks
// directly; the analog blocks hold no logic gate of their own (R5).
module fratail_seq #(
    parameter int N_FC    = 10,         // fast-charge edges counted after the synchroniser releases
    parameter int N_READY = 31          // gated edge, counted from PD's fall, on which ready rises
) (
    input  logic clk,                   // REFCLK, 32 MHz; may run in sleep
    input  logic pd,                    // 1 = sleep; asynchronous
    output logic en,
    output logic enb,
    output logic fc,
    output logic fcb,
    output logic ready                  // 1 once the output is usable (plan, section 2)
);
    localparam int CW = $clog2(N_FC + 1);
    localparam int NR = N_READY - N_FC - 2;  // edges after FC falls: 19 (N_READY > N_FC + 2)
    localparam int RW = (NR > 1) ? $clog2(NR) : 1;

    logic          clk_g;               // gated REFCLK
    logic [1:0]    sync;                // pd release synchroniser; both set by pd
    logic [CW-1:0] count;               // fast-charge edges counted after release
    logic          fc_hold;             // window still open
    logic [RW-1:0] rcount;              // edges counted after the window closed, up to NR - 1
    logic          ready_q;             // ready, registered: no decode glitch reaches the pin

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

    // A separate counter, so that count and fc's decode stay exactly as before (the co-simulation
    // wrapper forces sync and count at power-on) and fc never sees the wider count's transitions.
    always_ff @(posedge clk_g or posedge pd) begin
        if (pd) begin
            rcount  <= '0;
            ready_q <= 1'b0;
        end else if (!sync[1] && !fc_hold && !ready_q) begin
            if (rcount == RW'(NR - 1)) ready_q <= 1'b1;
            else                       rcount  <= rcount + 1'b1;
        end
    end

    assign en  = ~pd;
    assign enb = pd;
    assign fc  = pd | sync[1] | fc_hold;
    assign fcb = ~fc;
    // pd gates it as well, so that ready is 0 whenever pd is 1, even before a first pd edge
    // has cleared ready_q (review R6); ready_q is already 0 whenever pd falls.
    assign ready = ready_q & ~pd;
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
