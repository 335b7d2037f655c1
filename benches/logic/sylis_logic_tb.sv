`timescale 1ns/100ps

module sylis_logic_tb;

    localparam real PERIOD = 50.0;
    localparam real HALF = 25.0;

    // two synchroniser edges, the count of 64 and the first decision, with margin
    localparam int WAKE_CYCLES = 72;

    // model parameters that the checks need
    real dac_step;
    real offset;
    real temp_ref;
    real biasok_delay_ns;

    logic       clk = 1'b0;
    logic       pd = 1'b1;
    logic [2:0] code = 3'd4;
    real        drop_v = 0.0;
    real        temp_c = 27.0;
    wire        flag, ready;

    // BIASOK of the model is internal, so it is predicted from PD
    logic predicted_biasok = 1'b0;
    int   pd_changes = 0;
    logic model_decision = 1'b0;
    wire  model_reset = pd | ~predicted_biasok;

    // sequencer driven directly, for the BIASOK cases
    logic direct_biasok = 1'b0;
    logic direct_input = 1'b0;
    logic direct_dec = 1'b0;
    wire  direct_phase, direct_lclk, direct_flag, direct_ready;

    int own_checks = 0;
    int own_failures = 0;

    sylis_model model (
        .clk    (clk),
        .pd     (pd),
        .code   (code),
        .drop_v (drop_v),
        .temp_c (temp_c),
        .flag   (flag),
        .ready  (ready)
    );

    sylis_seq_checker #(.NAME("model")) model_check (
        .clk      (clk),
        .in_reset (model_reset),
        .decision (model_decision),
        .flag     (flag),
        .ready    (ready)
    );

    sylis_seq #(.W(64)) direct (
        .clk    (clk),
        .pd     (1'b0),
        .biasok (direct_biasok),
        .dec    (direct_dec),
        .phase  (direct_phase),
        .lclk   (direct_lclk),
        .flag   (direct_flag),
        .ready  (direct_ready)
    );

    sylis_seq_checker #(.NAME("direct sequencer")) direct_check (
        .clk      (clk),
        .in_reset (~direct_biasok),
        .decision (direct_input),
        .flag     (direct_flag),
        .ready    (direct_ready)
    );

    // the latch decides 1 ns after LCLK rises, on an input that changes 2 ns after each rising edge
    always @(posedge direct_lclk) direct_dec <= #1 direct_input;

    logic [6:0] pattern = 7'h5a;
    always @(posedge clk) begin
        #2 pattern = {pattern[5:0], pattern[6] ^ pattern[5]};
        direct_input = pattern[0];
    end

    // parameter file, the one the model reads
    task automatic read_parameters();
        string path, text, name;
        int file, fields;
        real value;
        bit [3:0] seen = '0;
        if (!$value$plusargs("sylis_params=%s", path))
            $fatal(1, "no +sylis_params=PATH");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);
        while ($fgets(text, file) > 0) begin
            fields = $sscanf(text, "%s %f", name, value);
            if (fields != 2 || name.substr(0, 0) == "#") continue;
            if (name == "dac_step")          begin dac_step = value;              seen[0] = 1'b1; end
            else if (name == "offset")       begin offset = value;                seen[1] = 1'b1; end
            else if (name == "temp_ref")     begin temp_ref = value;              seen[2] = 1'b1; end
            else if (name == "biasok_delay") begin biasok_delay_ns = value * 1e9; seen[3] = 1'b1; end
        end
        $fclose(file);
        if (seen != 4'b1111)
            $fatal(1, "%s lacks dac_step, offset, temp_ref or biasok_delay", path);
    endtask

    task automatic predict_biasok(int change);
        #(biasok_delay_ns);
        if (change == pd_changes && !pd) predicted_biasok = 1'b1;
    endtask

    always @(pd) begin
        pd_changes++;
        predicted_biasok = 1'b0;
        if (pd === 1'b0) fork
            predict_biasok(pd_changes);
        join_none
    end

    // strap drop and code, changed 2 ns after a rising edge as the analog benches do
    task automatic set_inputs(real drop, int new_code);
        drop_v = drop;
        code = new_code[2:0];
        model_decision = drop > new_code * dac_step + offset;
    endtask

    function automatic real between(int step);
        return (step + 0.5) * dac_step;
    endfunction

    task automatic expect_true(logic condition, string what);
        own_checks++;
        if (condition !== 1'b1) begin
            own_failures++;
            $display("FAIL %t: %s", $time, what);
        end
    endtask

    // clock

    task automatic cycles(int count);
        repeat (count) begin
            clk = 1'b1;
            #HALF clk = 1'b0;
            #HALF;
        end
    endtask

    task automatic cycles_changing(int count, real drop, int new_code);
        clk = 1'b1;
        #2 set_inputs(drop, new_code);
        #(HALF - 2) clk = 1'b0;
        #HALF;
        cycles(count - 1);
    endtask

    // one cycle from its rising edge with a level change at a point of it; which 0 is PD, 1 is BIASOK
    task automatic set_level(int which, logic level);
        if (which == 0) pd = level;
        else direct_biasok = level;
    endtask

    task automatic cycle_with_change(real at, int which, logic level);
        clk = 1'b1;
        if (at < HALF) begin
            #at set_level(which, level);
            #(HALF - at) clk = 1'b0;
            #HALF;
        end else begin
            #HALF clk = 1'b0;
            #(at - HALF) set_level(which, level);
            #(PERIOD - at);
        end
    endtask

    task automatic cycle_with_pulse(real at, real width, int which);
        clk = 1'b1;
        if (at + width < HALF) begin
            #at set_level(which, which == 0);
            #width set_level(which, which != 0);
            #(HALF - at - width) clk = 1'b0;
            #HALF;
        end else begin
            #HALF clk = 1'b0;
            #(at - HALF) set_level(which, which == 0);
            #width set_level(which, which != 0);
            #(PERIOD - at - width);
        end
    endtask

    // READY must rise once for each wake of a case
    task automatic expect_wakes(int model_wakes, int direct_wakes, string what);
        expect_true(model_check.ready_rises == model_wakes,
                    $sformatf("%s: model READY rose %0d times, expected %0d", what, model_check.ready_rises, model_wakes));
        expect_true(direct_check.ready_rises == direct_wakes,
                    $sformatf("%s: direct READY rose %0d times, expected %0d", what, direct_check.ready_rises, direct_wakes));
    endtask

    // PD falls 10 ns after a rising edge, so BIASOK never meets a clock edge
    task automatic wake_model();
        cycle_with_change(10, 0, 1'b0);
        cycles(int'(biasok_delay_ns / PERIOD) + WAKE_CYCLES);
    endtask

    task automatic wake_direct();
        cycle_with_change(10, 1, 1'b1);
        cycles(WAKE_CYCLES);
    endtask

    int model_wakes = 0;
    int direct_wakes = 0;

    int  code_steps [9] = '{3, 4, 0, 7, 2, 5, 3, 4, 1};
    real pulse_points [2] = '{5.0, 30.0};

    initial begin
        $timeformat(-9, 1, " ns", 0);
        read_parameters();
        temp_c = temp_ref;
        set_inputs(0.0, 4);
        #10;

        // in reset from time zero, clock running
        cycles(4);

        // wake at zero drop, then at twice the code 4 threshold
        wake_model();
        wake_direct();
        model_wakes++;
        direct_wakes++;
        expect_true(ready === 1'b1 && flag === 1'b0, "model READY with FLAG low at zero drop");

        cycle_with_change(17, 0, 1'b1);
        cycles_changing(3, 8 * dac_step, 4);
        wake_model();
        model_wakes++;
        expect_true(ready === 1'b1 && flag === 1'b1, "model READY with FLAG high at twice the threshold");
        expect_wakes(model_wakes, direct_wakes, "first wakes");

        // drop stepped across the code 4 threshold, held for one, two and three cycles
        for (int hold = 1; hold <= 3; hold++)
            repeat (4) begin
                cycles_changing(hold, between(4), 4);
                cycles_changing(hold, between(3), 4);
            end
        cycles(2);

        // code changed while running, drop held between codes 3 and 4
        foreach (code_steps[index]) cycles_changing(3, between(3), code_steps[index]);
        expect_true(ready === 1'b1 && flag === 1'b1, "model FLAG high at code 1, drop between codes 3 and 4");
        expect_wakes(model_wakes, direct_wakes, "codes");
        set_inputs(between(3), 4);
        cycles(2);

        // PD raised at points across one cycle
        for (int at = 1; at < PERIOD; at += 5) begin
            cycle_with_change(at, 0, 1'b1);
            cycles_changing(2, at % 2 ? between(5) : between(2), 4);
            wake_model();
            model_wakes++;
        end
        expect_wakes(model_wakes, direct_wakes, "pd at points of a cycle");

        // PD pulses of 10 ns, in the high and in the low phase
        foreach (pulse_points[index]) begin
            cycle_with_pulse(pulse_points[index], 10, 0);
            cycles(int'(biasok_delay_ns / PERIOD) + WAKE_CYCLES);
            model_wakes++;
        end
        expect_wakes(model_wakes, direct_wakes, "short pd pulses");

        // clock stopped high, then low: outputs hold, then PD toggles while it is stopped
        for (int high = 1; high >= 0; high--) begin
            clk = 1'b1;
            if (!high) #HALF clk = 1'b0;
            #500 expect_true(ready === 1'b1 && direct_ready === 1'b1, "READY held with the clock stopped");
            pd = 1'b1;
            direct_biasok = 1'b0;
            #200 expect_true(ready === 1'b0 && flag === 1'b0 && direct_ready === 1'b0 && direct_flag === 1'b0,
                             "FLAG and READY low in reset with the clock stopped");
            pd = 1'b0;
            direct_biasok = 1'b1;
            #(biasok_delay_ns + 500);
            if (high) #HALF clk = 1'b0;
            #HALF;
            cycles(WAKE_CYCLES);
            model_wakes++;
            direct_wakes++;
        end
        expect_wakes(model_wakes, direct_wakes, "stopped clock");

        // BIASOK lowered at points across one cycle, on the sequencer alone
        for (int at = 1; at < PERIOD; at += 5) begin
            cycle_with_change(at, 1, 1'b0);
            cycles(2);
            wake_direct();
            direct_wakes++;
        end

        // BIASOK pulses of 10 ns
        foreach (pulse_points[index]) begin
            cycle_with_pulse(pulse_points[index], 10, 1);
            cycles(WAKE_CYCLES);
            direct_wakes++;
        end
        expect_wakes(model_wakes, direct_wakes, "biasok cases");

        $display("RESULT checks=%0d failures=%0d unknown_outputs=%0d",
                 own_checks + model_check.checks + direct_check.checks,
                 own_failures + model_check.failures + direct_check.failures,
                 model_check.unknown_outputs + direct_check.unknown_outputs);
        $finish;
    end

endmodule
