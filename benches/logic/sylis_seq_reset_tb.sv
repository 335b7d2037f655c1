`timescale 1ns/100ps

module sylis_seq_reset_tb;

    localparam int CASES = 9;
    localparam real HALF = 25.0;

    // two synchroniser edges and the count of 64
    localparam int RUN_EDGE   = 66;
    localparam int READY_EDGE = 67;

    // the starting levels are declaration values, so no input has an edge at time zero
    localparam logic [CASES-1:0] CLK_START    = 9'b000000010;
    localparam logic [CASES-1:0] PD_START     = 9'b111100111;
    localparam logic [CASES-1:0] BIASOK_START = 9'b111100111;

    logic [CASES-1:0] clk    = CLK_START;
    logic [CASES-1:0] pd     = PD_START;
    logic [CASES-1:0] biasok = BIASOK_START;
    logic [CASES-1:0] dec    = '0;
    wire  [CASES-1:0] phase, lclk, flag, ready;

    string name [CASES] = '{
        "pd high from time zero, clock stopped low",
        "pd high from time zero, clock stopped high",
        "pd high from time zero, clock running",
        "biasok low from time zero, clock stopped low",
        "biasok low from time zero, clock running",
        "pd pulse shorter than a cycle",
        "pd toggled with the clock stopped high",
        "pd toggled with the clock stopped low",
        "biasok pulse shorter than a cycle"
    };

    int checks = 0;
    int failures = 0;
    int unknown_outputs = 0;

    // expected state, rebuilt from the edges each case applies
    int   rises  [CASES];
    logic decided[CASES];
    logic run    [CASES];
    logic ready_expected[CASES];
    logic flag_expected [CASES];

    for (genvar unit = 0; unit < CASES; unit++) begin : dut
        sylis_seq #(.W(64)) seq (
            .clk    (clk[unit]),
            .pd     (pd[unit]),
            .biasok (biasok[unit]),
            .dec    (dec[unit]),
            .phase  (phase[unit]),
            .lclk   (lclk[unit]),
            .flag   (flag[unit]),
            .ready  (ready[unit])
        );
    end

    function automatic logic in_reset(int unit);
        return pd[unit] || !biasok[unit];
    endfunction

    task automatic clear_expected(int unit);
        rises[unit] = 0;
        decided[unit] = 1'b0;
        run[unit] = 1'b0;
        ready_expected[unit] = 1'b0;
        flag_expected[unit] = 1'b0;
    endtask

    task automatic compare(int unit, string what, logic seen, logic expected, string step);
        checks++;
        if ($isunknown(seen)) begin
            unknown_outputs++;
            $display("UNKNOWN %t case %0d (%s): %s is %b %s", $time, unit, name[unit], what, seen, step);
        end else if (seen !== expected) begin
            failures++;
            $display("FAIL %t case %0d (%s): %s is %b, expected %b %s", $time, unit, name[unit], what, seen, expected, step);
        end
    endtask

    task automatic check(int unit, string step);
        logic phase_expected = clk[unit] | ~run[unit];
        logic lclk_expected = clk[unit] & run[unit];
        if (in_reset(unit)) begin
            phase_expected = 1'b1;
            lclk_expected = 1'b0;
        end
        compare(unit, "phase", phase[unit], phase_expected, step);
        compare(unit, "lclk", lclk[unit], lclk_expected, step);
        compare(unit, "flag", flag[unit], flag_expected[unit], step);
        compare(unit, "ready", ready[unit], ready_expected[unit], step);
    endtask

    // edges and level changes, each checked 1 ns after it

    task automatic rise(int unit);
        clk[unit] = 1'b1;
        if (!in_reset(unit)) begin
            rises[unit]++;
            if (run[unit]) decided[unit] = 1'b1;
        end
        #1 check(unit, $sformatf("after rising edge %0d", rises[unit]));
        dec[unit] = ~dec[unit];
    endtask

    task automatic fall(int unit);
        clk[unit] = 1'b0;
        if (!in_reset(unit)) begin
            if (rises[unit] >= RUN_EDGE) run[unit] = 1'b1;
            if (decided[unit]) begin
                ready_expected[unit] = 1'b1;
                flag_expected[unit] = dec[unit];
            end
        end
        #1 check(unit, $sformatf("after falling edge %0d", rises[unit]));
    endtask

    task automatic set_pd(int unit, logic level);
        pd[unit] = level;
        if (in_reset(unit)) clear_expected(unit);
        #1 check(unit, level ? "after pd rose" : "after pd fell");
    endtask

    task automatic set_biasok(int unit, logic level);
        biasok[unit] = level;
        if (in_reset(unit)) clear_expected(unit);
        #1 check(unit, level ? "after biasok rose" : "after biasok fell");
    endtask

    task automatic cycles(int unit, int count);
        repeat (count) begin
            rise(unit);
            #(HALF - 1);
            fall(unit);
            #(HALF - 1);
        end
    endtask

    task automatic hold(int unit, real span);
        #(span - 1) check(unit, "while held");
        #1;
    endtask

    // cases that start in reset at time zero

    task automatic from_time_zero(int unit, logic clock_runs);
        hold(unit, 2);
        hold(unit, 200);
        if (clock_runs) cycles(unit, 4);
        if (clk[unit]) begin
            fall(unit);
            #(HALF - 1);
        end
        if (pd[unit]) set_pd(unit, 1'b0);
        else set_biasok(unit, 1'b1);
        #9;
        cycles(unit, READY_EDGE + 3);
    endtask

    task automatic to_ready(int unit);
        #10 cycles(unit, 2);
        set_pd(unit, 1'b0);
        #9 cycles(unit, READY_EDGE + 3);
    endtask

    // short pulses between edges, in the low phase and then in the high phase

    task automatic short_pulses(int unit, logic on_pd);
        to_ready(unit);
        #5;
        if (on_pd) set_pd(unit, 1'b1); else set_biasok(unit, 1'b0);
        #9;
        if (on_pd) set_pd(unit, 1'b0); else set_biasok(unit, 1'b1);
        #(HALF - 16);
        cycles(unit, READY_EDGE + 3);
        rise(unit);
        #4;
        if (on_pd) set_pd(unit, 1'b1); else set_biasok(unit, 1'b0);
        #9;
        if (on_pd) set_pd(unit, 1'b0); else set_biasok(unit, 1'b1);
        #(HALF - 16);
        fall(unit);
        #(HALF - 1);
        cycles(unit, READY_EDGE + 3);
    endtask

    task automatic stopped_clock(int unit, logic stop_high);
        to_ready(unit);
        if (stop_high) rise(unit);
        hold(unit, 200);
        set_pd(unit, 1'b1);
        hold(unit, 200);
        set_pd(unit, 1'b0);
        hold(unit, 200);
        if (stop_high) begin
            fall(unit);
            #(HALF - 1);
        end
        cycles(unit, READY_EDGE + 3);
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        for (int unit = 0; unit < CASES; unit++) clear_expected(unit);

        fork
            from_time_zero(0, 1'b0);
            from_time_zero(1, 1'b0);
            from_time_zero(2, 1'b1);
            from_time_zero(3, 1'b0);
            from_time_zero(4, 1'b1);
            short_pulses(5, 1'b1);
            stopped_clock(6, 1'b1);
            stopped_clock(7, 1'b0);
            short_pulses(8, 1'b0);
        join

        $display("RESULT checks=%0d failures=%0d unknown_outputs=%0d", checks, failures, unknown_outputs);
        $finish;
    end

endmodule
