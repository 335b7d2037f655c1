`timescale 1ns/1ps

module trip_search;

    logic       clk = 1'b0;
    logic       pd = 1'b1;
    logic [2:0] code = 3'd0;
    real        drop_v = 0.0;
    real        temp_c = 27.0;
    wire        flag, ready;

    sylis_model model (
        .clk    (clk),
        .pd     (pd),
        .code   (code),
        .drop_v (drop_v),
        .temp_c (temp_c),
        .flag   (flag),
        .ready  (ready)
    );

    // 20 MHz compare clock
    always #25 clk = ~clk;

    // one decision a cycle, the drop set 3 ns after the falling edge that registered the last one
    task automatic decide(input real drop, output logic result);
        drop_v = drop;
        @(negedge clk);
        #1 result = flag;
        #2;
    endtask

    task automatic search(input int code_value, input real temp, input real lo_start,
                          input real hi_start, input int steps, output real trip, output bit found);
        real  lo, hi, middle;
        logic result;
        code = code_value[2:0];
        temp_c = temp;
        lo = lo_start;
        hi = hi_start;
        trip = 0.0;
        found = 1'b0;
        for (int step = 0; step < steps; step++) begin
            middle = (lo + hi) / 2.0;
            decide(middle, result);
            if (result === 1'b1) begin
                hi = middle;
                trip = middle;
                found = 1'b1;
            end else if (result === 1'b0) begin
                lo = middle;
            end else begin
                $fatal(1, "trip_search: FLAG is %b", result);
            end
        end
    endtask

    string mode;
    int    code_arg, steps, decisions, points, flags;
    real   temp_arg, lo_arg, hi_arg, trip, centre, spread, drop, stepped_at, latency, worst;
    bit    found;
    logic  result;

    initial begin
        if (!$value$plusargs("mode=%s", mode)) mode = "trip";
        if (!$value$plusargs("code=%d", code_arg)) code_arg = 4;
        if (!$value$plusargs("temp_c=%f", temp_arg)) temp_arg = 27.0;
        if (!$value$plusargs("steps=%d", steps)) steps = 11;

        // wake from power-down
        #100 pd = 1'b0;
        wait (ready === 1'b1);
        $display("ready_s = %.6e", $realtime * 1e-9);
        #3;

        if (mode == "trip") begin
            if (!$value$plusargs("search_lo=%f", lo_arg) || !$value$plusargs("search_hi=%f", hi_arg))
                $fatal(1, "trip_search: +search_lo and +search_hi are needed");
            search(code_arg, temp_arg, lo_arg, hi_arg, steps, trip, found);
            if (!found) $fatal(1, "trip_search: no flag in the search range");
            $display("trip_v = %.9e", trip);

        end else if (mode == "latency") begin
            // steps to 1 mV beyond the trip point, 30 to 50 ns after a decision, as the latency bench
            if (!$value$plusargs("search_lo=%f", lo_arg) || !$value$plusargs("search_hi=%f", hi_arg))
                $fatal(1, "trip_search: +search_lo and +search_hi are needed");
            search(code_arg, temp_arg, lo_arg, hi_arg, steps, trip, found);
            if (!found) $fatal(1, "trip_search: no flag in the search range");
            worst = 0.0;
            for (int trial = 0; trial < 11; trial++) begin
                decide(0.0, result);
                if (result !== 1'b0) $fatal(1, "trip_search: FLAG did not fall before the step");
                // 28 ns after the last decision here
                #(2 + 2 * trial);
                drop_v = trip + 1e-3;
                stepped_at = $realtime;
                fork
                    @(posedge flag);
                    #400;
                join_any
                disable fork;
                if (flag !== 1'b1) $fatal(1, "trip_search: FLAG never rose after the step");
                latency = $realtime - stepped_at;
                if (latency > worst) worst = latency;
                #3;
            end
            $display("latency_s = %.6e", worst * 1e-9);

        end else if (mode == "codes") begin
            for (int code_value = 0; code_value < 8; code_value++)
                for (int temp = -40; temp <= 125; temp += 5) begin
                    hi_arg = 2e-3 + 2.0 * code_value * 1e-3 * (temp + 273.15) / 300.0;
                    search(code_value, temp, -2e-3, hi_arg, steps, trip, found);
                    if (found) $display("threshold %0d %0d %.9e", code_value, temp, trip);
                    else       $display("threshold %0d %0d none", code_value, temp);
                end

        end else if (mode == "probability") begin
            if (!$value$plusargs("centre=%f", centre) || !$value$plusargs("spread=%f", spread))
                $fatal(1, "trip_search: +centre and +spread are needed");
            if (!$value$plusargs("decisions=%d", decisions)) decisions = 400;
            if (!$value$plusargs("points=%d", points)) points = 33;
            code = code_arg[2:0];
            temp_c = temp_arg;
            for (int point = 0; point < points; point++) begin
                drop = centre + spread * (2.0 * point / (points - 1) - 1.0);
                flags = 0;
                for (int k = 0; k < decisions; k++) begin
                    decide(drop, result);
                    if (result === 1'b1) flags++;
                end
                $display("probability %.9e %0d %0d", drop - centre, flags, decisions);
            end

        end else begin
            $fatal(1, "trip_search: unknown mode %s", mode);
        end
        $finish;
    end

endmodule
