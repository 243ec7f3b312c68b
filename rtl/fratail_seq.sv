// fratail_seq: the wake sequencer of the fratail VCO macro.
//
//   en  = !pd, enb = pd            : no clock; the bias and buffer follow PD at once.
//   fc  = 1 in sleep, and for N_FC REFCLK cycles after a 2-flop synchroniser releases pd
//         (about 10 to 11 cycles, 330 ns at 32 MHz); pd sets it again at once.
//   fcb = !fc
//
// In sleep REFCLK is stopped by a plain AND gate at the pin, ahead of any flop, so no flop
// toggles while asleep (review R11). Every flop is set or cleared asynchronously by pd, so
// sleep entry needs no clock (R7). The outputs drive switch gates in the analog blocks
// directly; the analog blocks hold no logic gate of their own (R5).
module fratail_seq #(
    parameter int N_FC = 8              // fast-charge cycles after the synchroniser releases
) (
    input  logic clk,                   // REFCLK, 32 MHz; may run in sleep
    input  logic pd,                    // 1 = sleep; asynchronous
    output logic en,
    output logic enb,
    output logic fc,
    output logic fcb
);
    localparam int CW = $clog2(N_FC + 1);

    logic          clk_g;               // REFCLK stopped at the pin while pd is high
    logic [1:0]    sync;                // pd release synchroniser; both set by pd
    logic [CW-1:0] count;               // fast-charge cycles counted after release
    logic          fc_hold;             // window still open

    assign clk_g = clk & ~pd;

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
