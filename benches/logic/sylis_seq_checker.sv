`timescale 1ns/100ps

module sylis_seq_checker #(
    parameter string NAME = "sequencer"
) (
    input logic clk,
    input logic in_reset,
    input logic decision,
    input logic flag,
    input logic ready
);

    // two synchroniser edges and the count of 64
    localparam int RUN_EDGE = 66;

    int checks = 0;
    int failures = 0;
    int unknown_outputs = 0;
    int ready_rises = 0;

    int   rises = 0;
    logic run = 1'b0;
    logic decided = 1'b0;
    logic last_decision = 1'b0;
    logic ready_expected = 1'b0;
    logic flag_expected = 1'b0;

    realtime last_fall = -1.0;
    realtime last_reset = -1.0;

    task automatic compare(string what, logic seen, logic expected, string step);
        checks++;
        if ($isunknown(seen)) begin
            unknown_outputs++;
            $display("UNKNOWN %t %s: %s is %b %s", $time, NAME, what, seen, step);
        end else if (seen !== expected) begin
            failures++;
            $display("FAIL %t %s: %s is %b, expected %b %s", $time, NAME, what, seen, expected, step);
        end
    endtask

    task automatic check(string step);
        compare("ready", ready, ready_expected, step);
        compare("flag", flag, flag_expected, step);
    endtask

    function automatic void clear();
        rises = 0;
        run = 1'b0;
        decided = 1'b0;
        last_decision = 1'b0;
        ready_expected = 1'b0;
        flag_expected = 1'b0;
    endfunction

    initial #1 check("at 1 ns, in reset from time zero");

    always @(posedge in_reset) begin
        last_reset = $realtime;
        clear();
        #1 check("1 ns after the reset");
    end

    always @(posedge clk) begin
        if (!in_reset) begin
            rises++;
            if (run) begin
                decided = 1'b1;
                last_decision = decision;
            end
        end
        #1 check($sformatf("after rising edge %0d", rises));
    end

    always @(negedge clk) begin
        last_fall = $realtime;
        if (!in_reset) begin
            if (rises >= RUN_EDGE) run = 1'b1;
            if (decided) begin
                if (!ready_expected) ready_rises++;
                ready_expected = 1'b1;
                flag_expected = last_decision;
            end
        end
        #1 check($sformatf("after falling edge %0d", rises));
    end

    // FLAG and READY move only with a falling edge or a reset
    always @(flag or ready) begin
        realtime moved;
        moved = $realtime;
        if (moved > 0.0) begin
            #0.1;
            checks++;
            if (!in_reset && moved - last_fall > 1.0 && moved - last_reset > 1.0) begin
                failures++;
                $display("FAIL %t %s: flag %b, ready %b moved %0.1f ns after the last falling edge",
                         $time, NAME, flag, ready, moved - last_fall);
            end
        end
    end

endmodule
