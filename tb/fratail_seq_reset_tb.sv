// ---- fratail_seq_reset_tb: power-on (reset) test of the wake sequencer ---------------------------
`timescale 1ns/1ps

// ---- fratail_seq_power_on: one sequencer powered on with PD high, its outputs sampled -----------
// Every flop starts unknown. PD leaves X for 1 at PD_ON (its driver coming up asleep) and falls at
// PD_FALL; REFCLK runs from t = 0 (CLK_MODE 0) or is held low (1) or high (2) until CLK_START.
// From PD_ON + 10 ps to the end, every output is sampled each 1 ns; each sample of an output
// that is X or Z counts as one unknown. (Icarus 13's $isunknown reads 1 on a concatenation of
// known nets, so the bits are counted one by one.)
function automatic int n_unknown(input logic [4:0] v);
    int n = 0;
    for (int i = 0; i < 5; i++)
        if (v[i] !== 1'b0 && v[i] !== 1'b1) n++;
    return n;
endfunction

module fratail_seq_power_on #(
    parameter string NAME      = "",
    parameter real   PD_ON     = 0.5,
    parameter real   PD_FALL   = 400.3,
    parameter int    CLK_MODE  = 0,
    parameter real   CLK_START = 0.0
) (
    input  bit run,                     // sampling on
    output int samples,
    output int unknowns
);
    logic pd  = 1'bx;
    logic clk = (CLK_MODE == 2) ? 1'b1 : 1'b0;
    wire  en, enb, fc, fcb, ready;

    fratail_seq dut (.clk(clk), .pd(pd), .en(en), .enb(enb), .fc(fc), .fcb(fcb), .ready(ready));

    initial begin
        samples = 0;
        unknowns = 0;
        #(PD_ON) pd = 1'b1;
        #(PD_FALL - PD_ON) pd = 1'b0;
    end

    initial begin
        if (CLK_MODE != 0) #(CLK_START);
        forever #15.625 clk = ~clk;
    end

    initial begin
        #(PD_ON + 0.01);
        while (run) begin
            samples++;
            if (n_unknown({en, enb, fc, fcb, ready}) > 0) begin
                unknowns += n_unknown({en, enb, fc, fcb, ready});
                if (unknowns <= 10)
                    $display("UNKNOWN [%s] t=%0.3f ns: pd=%b en=%b enb=%b fc=%b fcb=%b ready=%b",
                             NAME, $realtime, pd, en, enb, fc, fcb, ready);
            end
            #1;
        end
    end
endmodule

// ---- fratail_seq_reset_tb ----------------------------------------------------------------------
module fratail_seq_reset_tb;
    localparam int NI = 7;
    bit run = 1'b1;
    int s [0:NI-1];
    int u [0:NI-1];
    string names [0:NI-1];

    // PD high with REFCLK running, stopped low, stopped high; PD's driver late; PD falling less than
    // a nanosecond after it rose; PD falling while REFCLK is still held high.
    fratail_seq_power_on #(.NAME("clock_running"))
        i0 (.run(run), .samples(s[0]), .unknowns(u[0]));
    fratail_seq_power_on #(.NAME("clock_low"), .PD_FALL(300.0), .CLK_MODE(1), .CLK_START(1200.0))
        i1 (.run(run), .samples(s[1]), .unknowns(u[1]));
    fratail_seq_power_on #(.NAME("clock_high"), .PD_FALL(200.0), .CLK_MODE(2), .CLK_START(500.0))
        i2 (.run(run), .samples(s[2]), .unknowns(u[2]));
    fratail_seq_power_on #(.NAME("pd_driver_late"), .PD_ON(100.2), .PD_FALL(700.1))
        i3 (.run(run), .samples(s[3]), .unknowns(u[3]));
    fratail_seq_power_on #(.NAME("pd_short_high"), .PD_FALL(1.3))
        i4 (.run(run), .samples(s[4]), .unknowns(u[4]));
    fratail_seq_power_on #(.NAME("clock_starts_in_wake"), .PD_FALL(7.3), .CLK_MODE(1),
                           .CLK_START(40.0))
        i5 (.run(run), .samples(s[5]), .unknowns(u[5]));

    // The co-simulation wrapper (rtl/fratail_seq_sim.sv) as d_cosim starts it: PD high from t = 0
    // with no edge (review R6); its four outputs from 1 ns, when its power-on forcing ends.
    logic wpd = 1'b1;
    logic wclk = 1'b0;
    wire  wen, wenb_n, wfc_n, wfcb;
    fratail_seq_sim w (.pd(wpd), .clk(wclk), .en(wen), .enb_n(wenb_n), .fc_n(wfc_n), .fcb(wfcb));
    always #15.625 wclk = ~wclk;
    initial #400.3 wpd = 1'b0;
    initial begin
        s[6] = 0;
        u[6] = 0;
        #1.01;
        while (run) begin
            s[6]++;
            if (n_unknown({1'b0, wen, wenb_n, wfc_n, wfcb}) > 0) begin
                u[6] += n_unknown({1'b0, wen, wenb_n, wfc_n, wfcb});
                if (u[6] <= 10)
                    $display("UNKNOWN [cosim_wrapper] t=%0.3f ns: pd=%b en=%b enb_n=%b fc_n=%b fcb=%b",
                             $realtime, wpd, wen, wenb_n, wfc_n, wfcb);
            end
            #1;
        end
    end

    initial begin
        names[0] = "clock_running";  names[1] = "clock_low";      names[2] = "clock_high";
        names[3] = "pd_driver_late"; names[4] = "pd_short_high";  names[5] = "clock_starts_in_wake";
        names[6] = "cosim_wrapper";
        #3000 run = 1'b0;
        #2;
        begin : summary
            int ns, nu;
            ns = 0;
            nu = 0;
            for (int i = 0; i < NI; i++) begin
                $display("power-on %-22s samples %5d  unknown %5d", names[i], s[i], u[i]);
                ns += s[i];
                nu += u[i];
            end
            $display("seq_reset: %0d samples in %0d power-ons", ns, NI);
            $display("reset_unknowns = %0d", nu);
        end
        $finish;
    end
endmodule
