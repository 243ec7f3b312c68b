// ---- fratail_seq_tb: self-checking bench of the wake sequencer around a model of the macro -----
`timescale 1ns/1ps

// ---- fratail_model: the macro as the sequencer's outputs see it, advanced every 1 ns -----------
// The RTL sequencer drives a behavioural macro:
//   slow nodes (VBN, VDC, VVB, the Mc gates, the varactor nodes) as one level v, 0 asleep, 1 running:
//     dv/dt = (1 - v) / TAU_FC   with EN and FC high (filters bypassed: 344 ns leaves 0.3%)
//     dv/dt = (1 - v) / TAU_RUN  with EN high and FC low (filters and Rvb C alone)
//     dv/dt = -v / TAU_OFF       with EN low (the bias's outputs switched to VSS)
//   tank amplitude a, TP-TN peak, from the tank's own noise A_KT once EN is high:
//     da/dt = a / TAU_G * (1 - (a / A_RUN)^2) with EN high; da/dt = -a / TAU_Q with EN low
//   usable = EN, FC low, a within 10% of A_RUN and v within 0.5% of its running level: the plan's
//   amplitude and residual budgets (sections 4 and 5). a reaches 90% of A_RUN about 480 ns after EN.
module fratail_model (
    input  logic pd,
    input  logic refclk,
    output logic en, enb, fc, fcb, ready
);
    localparam real A_RUN   = 0.50;     // V, steady amplitude
    localparam real A_KT    = 30e-6;    // V, kT/C noise the tank starts from
    localparam real TAU_G   = 45.0;     // ns, small-signal growth
    localparam real TAU_Q   = 1.3;      // ns, tank decay with the bias off (2Q / w0, Q = 10)
    localparam real TAU_FC  = 60.0;     // ns, slow nodes with FC high
    localparam real TAU_RUN = 5000.0;   // ns, slow nodes with FC low (Rvb C)
    localparam real TAU_OFF = 5.0;      // ns, slow nodes pulled to VSS in sleep

    real a = 0.0;
    real v = 0.0;

    fratail_seq seq (.clk(refclk), .pd(pd), .en(en), .enb(enb), .fc(fc), .fcb(fcb), .ready(ready));

    always #1 begin
        if (en === 1'b1) begin
            if (a < A_KT) a = A_KT;
            a = a + a / TAU_G * (1.0 - (a / A_RUN) * (a / A_RUN));
            v = v + (1.0 - v) / ((fc === 1'b1) ? TAU_FC : TAU_RUN);
        end else begin
            a = a - a / TAU_Q;
            v = v - v / TAU_OFF;
        end
    end

    function automatic bit usable();
        return en === 1'b1 && fc === 1'b0 && a >= 0.9 * A_RUN && (1.0 - v) <= 0.005;
    endfunction
endmodule

// ---- fratail_seq_tb --------------------------------------------------------------------------
module fratail_seq_tb;
    localparam real     HALF   = 15.625;        // ns: REFCLK 32 MHz
    localparam real     PERIOD = 2 * HALF;
    localparam int      E_FC   = 12;            // gated edge on which FC falls (2 + N_FC)
    localparam int      E_RDY  = 31;            // gated edge on which READY rises
    localparam real     EPS    = 0.002;         // ns, for times on the 1 ps grid
    localparam int      NCASE  = 9;

    logic pd = 1'bx;                            // unpowered until the power-on below
    logic refclk = 1'b0;
    bit   clk_run = 1'b0;
    wire  en, enb, fc, fcb, ready;

    fratail_model m (.pd(pd), .refclk(refclk), .en(en), .enb(enb), .fc(fc), .fcb(fcb), .ready(ready));

    // REFCLK: toggles every HALF while clk_run is set; holds its level while it is cleared.
    always begin
        wait (clk_run);
        #(HALF) if (clk_run) refclk = ~refclk;
    end

    // ---- check counting -----------------------------------------------------------------------
    integer  seed = 32'h5eed0007;               // fixed: every run makes the same phases and widths
    int      ci = 0;
    string   cname [0:NCASE-1];
    int      cchk  [0:NCASE-1];
    int      cfail [0:NCASE-1];
    int      n_checks = 0, n_fail = 0;

    task automatic check(input bit ok, input string what);
        n_checks++;
        cchk[ci]++;
        if (!ok) begin
            n_fail++;
            cfail[ci]++;
            if (n_fail <= 40)
                $display("FAIL [%s] t=%0.3f ns: %s (pd=%b en=%b enb=%b fc=%b fcb=%b ready=%b)",
                         cname[ci], $realtime, what, pd, en, enb, fc, fcb, ready);
        end
    endtask

    function automatic real urand(input real lo, input real hi);
        int unsigned r;
        r = $random(seed);
        return lo + (hi - lo) * (r % 1000000) / 1000000.0;
    endfunction

    function automatic bit asleep();
        return en === 1'b0 && enb === 1'b1 && fc === 1'b1 && fcb === 1'b0 && ready === 1'b0;
    endfunction

    function automatic bit flops_asleep();
        return m.seq.sync === 2'b11 && m.seq.count === '0 && m.seq.rcount === '0
            && m.seq.ready_q === 1'b0;
    endfunction

    // ---- monitors ---------------------------------------------------------------------------
    bit      mon = 1'b0;                        // on after power-on
    realtime t_rise = -1, t_fall = -1;          // REFCLK's last edges
    realtime t_fc_fall = -1, t_rdy_rise = -1;
    real     resid_fc = 1.0;                    // the model's slow-node residual at FC's fall
    bit      usable_rdy = 1'b0;
    int      n_rdy_rises = 0;

    always @(posedge refclk) t_rise = $realtime;
    always @(negedge refclk) t_fall = $realtime;
    always @(negedge fc) begin
        t_fc_fall = $realtime;
        resid_fc  = 1.0 - m.v;
    end
    always @(posedge ready) begin
        t_rdy_rise = $realtime;
        usable_rdy = m.usable();
        n_rdy_rises++;
    end

    // The gated clock carries only whole high phases of REFCLK, and none while PD is high (S7).
    always @(posedge m.seq.clk_g) if (mon) begin
        check(refclk === 1'b1 && t_rise == $realtime, "gated rise without a REFCLK rise (runt)");
        check(pd === 1'b0, "gated edge while PD is high");
    end
    always @(negedge m.seq.clk_g) if (mon)
        check(refclk === 1'b0 && t_fall == $realtime, "gated fall without a REFCLK fall (runt)");

    // Asleep, every REFCLK edge finds the sleep state, the flops at their sleep values and no
    // gated clock: no flop toggles in sleep.
    always @(posedge refclk) if (mon && pd === 1'b1) begin
        #0.01;
        if (pd === 1'b1)
            check(asleep() && flops_asleep() && m.seq.clk_g === 1'b0,
                  "sleep state at a REFCLK edge while PD is high");
    end

    // READY high only with PD low and FC low, and only while the model's macro is usable.
    always @(ready or fc or pd) if (mon) begin
        #0.001;
        if (ready === 1'b1)
            check(pd === 1'b0 && fc === 1'b0 && m.usable(),
                  "READY high with PD or FC high, or before the model's output is usable");
        else
            check(ready === 1'b0, "READY unknown");
    end

    // ---- stimulus helpers ----------------------------------------------------------------------
    realtime te [0:99];                         // REFCLK rises followed after a wake
    realtime last_window;

    task automatic start_case(input int i, input string name);
        ci = i;
        cname[i] = name;
    endtask

    // PD falls d ns after a REFCLK rise (0 < d < PERIOD, the clock running).
    task automatic pd_fall_after_rise(input real d, output realtime t0);
        @(posedge refclk);
        #(d);
        pd = 1'b0;
        t_fc_fall = -1; t_rdy_rise = -1;
        t0 = $realtime;
    endtask

    // PD rises d ns after a REFCLK rise and the sleep state is checked 1 ps later: no clock needed.
    task automatic pd_rise_after_rise(input real d);
        @(posedge refclk);
        #(d);
        pd = 1'b1;
        #0.001;
        check(asleep(), "sleep state 1 ps after PD rose");
    endtask

    task automatic stop_clock(input logic level);
        if (level) @(posedge refclk); else @(negedge refclk);
        clk_run = 1'b0;
        #(PERIOD);
    endtask

    task automatic start_clock();
        clk_run = 1'b1;
    endtask

    // After PD fell (t0, the clock running through it) or after the clock came back (t0 < 0),
    // follows n REFCLK rises and checks the outputs 10 ps after each: FC high up to the 11th gated
    // edge and low from the 12th, READY low up to the 30th and high from the 31st; the FC window
    // and READY in ns against the plan's ranges when t0 is known; the model's slow nodes charged
    // at FC's fall and its output usable whenever READY is high.
    task automatic follow(input int n, input realtime t0);
        int r0;
        realtime w;
        r0 = n_rdy_rises;
        for (int k = 1; k <= n; k++) begin
            @(posedge refclk);
            te[k] = $realtime;
            #0.01;
            check(en === 1'b1 && enb === 1'b0, "EN/ENB awake");
            check(fc === (k < E_FC ? 1'b1 : 1'b0), $sformatf("FC after gated edge %0d", k));
            check(fcb === ~fc && fcb !== 1'bx, "FCB = !FC");
            check(ready === (k < E_RDY ? 1'b0 : 1'b1), $sformatf("READY after gated edge %0d", k));
            if (k == E_FC) begin
                check(t_fc_fall >= 0 && t_fc_fall > te[k] - EPS && t_fc_fall < te[k] + EPS,
                      "FC fell on the 12th gated edge");
                check(resid_fc <= 0.005, $sformatf("slow nodes %0.2f%% short at FC's fall",
                                                   100 * resid_fc));
                if (t0 >= 0) begin
                    w = te[k] - t0;
                    last_window = w;
                    check(w > 343.75 - EPS && w < 375.0 + EPS,
                          $sformatf("FC window %0.3f ns outside 343.75 to 375", w));
                end
            end
            if (k == E_RDY) begin
                check(t_rdy_rise >= 0 && t_rdy_rise > te[k] - EPS && t_rdy_rise < te[k] + EPS,
                      "READY rose on the 31st gated edge");
                check(usable_rdy, "READY rose before the model's output was usable");
                if (t0 >= 0) begin
                    w = te[k] - t0;
                    check(w > 937.5 - EPS && w < 968.75 + EPS,
                          $sformatf("READY at %0.3f ns outside 937.5 to 968.75", w));
                end
            end
        end
        if (n >= E_RDY) check(n_rdy_rises - r0 == 1, "READY rose exactly once");
    endtask

    // n ticks of 1 ns with the clock stopped, PD low: FC high, READY low throughout.
    task automatic hold_awake_without_clock(input int n);
        for (int i = 0; i < n; i++) begin
            #1;
            check(en === 1'b1 && enb === 1'b0 && fc === 1'b1 && fcb === 1'b0 && ready === 1'b0,
                  "FC high and READY low while REFCLK is absent");
        end
    endtask

    // ---- the cases ---------------------------------------------------------------------------
    realtime t0;
    real     d, w;

    initial begin
        // power-on: PD leaves X for 1 (the pin's driver comes up asleep), REFCLK running
        clk_run = 1'b1;
        #0.5 pd = 1'b1;
        mon = 1'b1;
        repeat (8) @(posedge refclk);

        // 0: the shortest and longest FC windows (S7): PD falls 0.1 ns (then 1 ps) before a
        // REFCLK rise, so that rise is the first gated edge, and 0.1 ns (1 ps) after one, so the
        // next rise is; PD rises again 1 ps before and after a REFCLK rise too.
        start_case(0, "fc_window_phases");
        pd_fall_after_rise(PERIOD - 0.1, t0);
        follow(E_RDY + 4, t0);
        check(last_window > 343.85 - EPS && last_window < 343.85 + EPS,
              $sformatf("shortest window %0.3f ns, not 343.85", last_window));
        pd_rise_after_rise(3.0);
        repeat (4) @(posedge refclk);
        pd_fall_after_rise(0.1, t0);
        follow(E_RDY + 4, t0);
        check(last_window > 374.90 - EPS && last_window < 374.90 + EPS,
              $sformatf("longest window %0.3f ns, not 374.90", last_window));
        pd_rise_after_rise(20.0);
        repeat (4) @(posedge refclk);
        // the same at 1 ps from the rise, the bench's resolution
        pd_fall_after_rise(PERIOD - 0.001, t0);
        follow(E_RDY + 1, t0);
        check(last_window > 343.751 - EPS / 2 && last_window < 343.751 + EPS / 2,
              $sformatf("shortest window %0.3f ns, not 343.751", last_window));
        pd_rise_after_rise(PERIOD - 0.001);
        repeat (4) @(posedge refclk);
        pd_fall_after_rise(0.001, t0);
        follow(E_RDY + 1, t0);
        check(last_window > 374.999 - EPS / 2 && last_window < 374.999 + EPS / 2,
              $sformatf("longest window %0.3f ns, not 374.999", last_window));
        pd_rise_after_rise(0.001);
        repeat (4) @(posedge refclk);

        // 1: wakes at 24 seeded PD phases, each to READY and back to sleep at a seeded phase
        start_case(1, "wake_random_phases");
        for (int i = 0; i < 24; i++) begin
            d = urand(0.05, PERIOD - 0.05);
            pd_fall_after_rise(d, t0);
            follow(E_RDY + 2, t0);
            check(last_window > (te[1] - t0) + 343.75 - EPS
                  && last_window < (te[1] - t0) + 343.75 + EPS,
                  "window = first gated edge + 11 periods");
            pd_rise_after_rise(urand(0.05, PERIOD - 0.05));
            repeat (3) @(posedge refclk);
        end

        // 2: READY's timing: held high over 300 edges awake, cleared within 1 ps of PD's rise in
        // either REFCLK phase, never high again in sleep
        start_case(2, "ready_timing");
        for (int i = 0; i < 4; i++) begin
            pd_fall_after_rise(urand(0.05, PERIOD - 0.05), t0);
            follow(E_RDY, t0);
            for (int k = 0; k < 300; k++) begin
                @(posedge refclk);
                #0.01 check(ready === 1'b1 && fc === 1'b0 && m.usable(), "READY held awake");
            end
            pd_rise_after_rise(i < 2 ? 5.0 : 20.0);   // inside the high phase, then the low
            check(ready === 1'b0 && m.seq.ready_q === 1'b0, "READY cleared at once by PD");
            repeat (40) begin
                @(posedge refclk);
                #0.01 check(ready === 1'b0, "READY low in sleep");
            end
        end

        // 3: sleep entry without a clock: REFCLK stopped low or high, from READY and from inside
        // the FC window; the state holds, the tank dies, and a clock coming back in sleep moves
        // nothing; the next wake is whole.
        start_case(3, "sleep_without_clock");
        for (int i = 0; i < 4; i++) begin
            pd_fall_after_rise(urand(0.05, PERIOD - 0.05), t0);
            // i = 3 stops the clock on a rise: 9 followed edges + 1 leaves FC high
            if (i < 2) follow(E_RDY + 2, t0); else follow(i == 2 ? 3 : 9, t0);
            stop_clock(i % 2);
            pd = 1'b1;
            #0.001 check(asleep(), "sleep state 1 ps after PD rose, no clock");
            check(flops_asleep(), "flops at their sleep values at once, no clock");
            for (int k = 0; k < 200; k++) #1 check(asleep() && flops_asleep(), "sleep held, no clock");
            check(m.a < 1e-6 && m.v < 1e-6, "the model's macro is off after 200 ns asleep");
            start_clock();
            repeat (50) @(posedge refclk);
        end
        pd_fall_after_rise(urand(0.05, PERIOD - 0.05), t0);
        follow(E_RDY + 2, t0);
        pd_rise_after_rise(7.0);

        // 4: PD glitches shorter than a REFCLK cycle while asleep, at seeded phases and widths, with
        // the clock running and stopped: FC stays high, READY low, the flops return to sleep, and
        // the next wake is whole.
        start_case(4, "glitch_asleep");
        for (int i = 0; i < 40; i++) begin
            if (i == 32) stop_clock(1'b0);
            if (i == 36) begin start_clock(); stop_clock(1'b1); end
            if (clk_run) begin
                @(posedge refclk);
                #(urand(0.05, PERIOD - 0.05));
            end else
                #(urand(1.0, 40.0));
            w = urand(0.1, PERIOD - 0.1);
            pd = 1'b0;
            #(w / 2) check(fc === 1'b1 && fcb === 1'b0 && ready === 1'b0 && en === 1'b1,
                           "FC high, READY low inside a PD glitch");
            #(w / 2) pd = 1'b1;
            #0.001 check(asleep() && flops_asleep(), "sleep state and flops after a PD glitch");
            if (i == 39) start_clock();
            if (clk_run) repeat (2) @(posedge refclk); else #5;
        end
        pd_fall_after_rise(urand(0.05, PERIOD - 0.05), t0);
        follow(E_RDY + 2, t0);

        // 5: PD glitches shorter than a REFCLK cycle while awake: after READY (clock running and
        // stopped) and inside the FC window: everything goes to sleep at once, and the sequence
        // starts again whole from the glitch's end (from the clock's return if it was stopped).
        start_case(5, "glitch_awake");
        for (int i = 0; i < 20; i++) begin
            if (i < 12) begin
                repeat (i % 3) @(posedge refclk);           // READY high since 0 to 2 edges
            end else if (i < 16) begin
                pd = 1'b1; #0.001;
                pd_fall_after_rise(urand(0.05, PERIOD - 0.05), t0);
                follow(1 + (i % 4) * 3, t0);                 // 1, 4, 7 or 10 edges into the window
            end else begin
                stop_clock(i % 2);
            end
            if (clk_run) begin
                @(posedge refclk);
                #(urand(0.05, PERIOD - 0.05));
            end
            w = urand(0.1, PERIOD - 0.1);
            pd = 1'b1;
            #0.001 check(asleep() && flops_asleep(), "sleep state 1 ps into an awake PD glitch");
            #(w - 0.001) pd = 1'b0;
            t_fc_fall = -1; t_rdy_rise = -1;
            t0 = $realtime;
            if (!clk_run) begin
                hold_awake_without_clock(100);
                start_clock();
                follow(E_RDY + 2, -1);
            end else
                follow(E_RDY + 2, t0);
        end
        pd_rise_after_rise(9.0);

        // 6: REFCLK absent when PD falls, stopped low or high, for 2000 ns: FC high and READY low
        // all through; the sequence counts from the clock's return.
        start_case(6, "clock_absent");
        for (int i = 0; i < 2; i++) begin
            stop_clock(i);
            pd = 1'b0;
            t_fc_fall = -1; t_rdy_rise = -1;
            hold_awake_without_clock(2000);
            start_clock();
            follow(E_RDY + 2, -1);
            pd_rise_after_rise(11.0);
            repeat (3) @(posedge refclk);
        end

        // 7: REFCLK late: it stops 2 ns before PD falls and comes back 5 ns, 100 ns or 900 ns
        // later (inside and beyond the window that a running clock would have made)
        start_case(7, "clock_late");
        for (int i = 0; i < 3; i++) begin
            @(posedge refclk);
            #(HALF - 2.0);
            clk_run = 1'b0;                                   // holds high; the next toggle drops
            #2.0 pd = 1'b0;
            t_fc_fall = -1; t_rdy_rise = -1;
            hold_awake_without_clock(i == 0 ? 5 : (i == 1 ? 100 : 900));
            start_clock();
            follow(E_RDY + 2, -1);
            pd_rise_after_rise(13.0);
            repeat (3) @(posedge refclk);
        end

        // 8: REFCLK stops while awake after READY: the sequencer has no other clock to time its
        // absence, so READY and FC hold; PD still clears READY at once without it.
        start_case(8, "clock_stops_awake");
        pd_fall_after_rise(urand(0.05, PERIOD - 0.05), t0);
        follow(E_RDY + 2, t0);
        stop_clock(1'b0);
        for (int k = 0; k < 1000; k++)
            #1 check(ready === 1'b1 && fc === 1'b0 && en === 1'b1, "READY held, REFCLK stopped");
        pd = 1'b1;
        #0.001 check(asleep() && flops_asleep(), "sleep state 1 ps after PD rose, no clock");
        start_clock();
        repeat (10) @(posedge refclk);

        // ---- summary ------------------------------------------------------------------------
        mon = 1'b0;
        for (int i = 0; i < NCASE; i++)
            $display("case %-20s checks %6d  failed %4d", cname[i], cchk[i], cfail[i]);
        $display("seq_bench: %0d checks in %0d cases", n_checks, NCASE);
        $display("failures = %0d", n_fail);
        $finish;
    end

    // Watchdog in model ticks: a run that does not finish prints no failures line.
    initial begin
        #400000;
        $display("seq_bench: watchdog, the bench did not finish in 400000 ticks of 1 ns");
        $fatal(1);
    end
endmodule
