`timescale 1ns/1ps

module sylis_model (
    input  logic       clk,
    input  logic       pd,
    input  logic [2:0] code,
    input  real        drop_v,   // strap drop, pad minus core, volts
    input  real        temp_c,   // die temperature, C
    output logic       flag,
    output logic       ready
);

    // parameters in SI units, from the block runs at one corner
    real dac_step;         // V a code at temp_ref
    real dac_step_slope;   // V a code per K
    real temp_ref;         // C
    real offset;           // V, residual offset at the input
    real input_noise;      // V rms at the input
    real compare_delay;    // s, PHASE falling to compare switches closed
    real decision_delay;   // s, LCLK rising to the latch clock
    real biasok_delay;     // s, PD falling to BIASOK rising

    logic loaded = 1'b0;
    logic noiseless;
    int   seed;

    // parameter file
    function automatic string trimmed(input string text);
        int first, last;
        first = 0;
        last = text.len() - 1;
        for (int i = 0; i < text.len(); i++)
            if (text[i] == "#") begin
                last = i - 1;
                break;
            end
        while (first <= last && (text[first] == " " || text[first] == "\t")) first++;
        while (last >= first && (text[last] == " " || text[last] == "\t" || text[last] == "\n" ||
                                 text[last] == "\r")) last--;
        if (last < first) return "";
        return text.substr(first, last);
    endfunction

    initial begin : read_parameters
        static string names [0:7] = '{"dac_step", "dac_step_slope", "temp_ref", "offset", "input_noise",
                                      "compare_delay", "decision_delay", "biasok_delay"};
        real   values [0:7];
        bit    seen [0:7];
        string path, text, name, extra;
        int    file, line, fields, index;
        real   value;

        if (!$value$plusargs("sylis_params=%s", path))
            $fatal(1, "sylis_model: no +sylis_params=PATH");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "sylis_model: cannot open %s", path);

        foreach (seen[i]) seen[i] = 1'b0;
        line = 0;
        while ($fgets(text, file) > 0) begin
            line++;
            text = trimmed(text);
            if (text.len() == 0) continue;
            fields = $sscanf(text, "%s %f %s", name, value, extra);
            if (fields != 2)
                $fatal(1, "sylis_model: %s line %0d is not 'name value': %s", path, line, text);
            index = -1;
            foreach (names[i])
                if (name == names[i]) index = i;
            if (index < 0)
                $fatal(1, "sylis_model: %s line %0d: unknown parameter %s", path, line, name);
            if (seen[index])
                $fatal(1, "sylis_model: %s line %0d: %s given twice", path, line, name);
            values[index] = value;
            seen[index] = 1'b1;
        end
        $fclose(file);

        foreach (seen[i])
            if (!seen[i]) $fatal(1, "sylis_model: %s has no %s", path, names[i]);
        dac_step       = values[0];
        dac_step_slope = values[1];
        temp_ref       = values[2];
        offset         = values[3];
        input_noise    = values[4];
        compare_delay  = values[5];
        decision_delay = values[6];
        biasok_delay   = values[7];
        if (!(dac_step > 0.0) || input_noise < 0.0 || compare_delay < 0.0 || decision_delay < 0.0 ||
            biasok_delay < 0.0)
            $fatal(1, "sylis_model: %s holds a step, noise or delay out of range", path);

        // noise is off for the agreement search, which the transistors make noise-free
        noiseless = $test$plusargs("sylis_noiseless");
        if (!$value$plusargs("sylis_seed=%d", seed)) seed = 1;
        loaded = 1'b1;
    end

    // sequencer
    logic biasok = 1'b0;
    logic dec = 1'b0;
    logic phase, lclk;

    sylis_seq sequencer (
        .clk    (clk),
        .pd     (pd),
        .biasok (biasok),
        .dec    (dec),
        .phase  (phase),
        .lclk   (lclk),
        .flag   (flag),
        .ready  (ready)
    );

    // bias start
    int wake = 0;

    task automatic start_bias(input int id);
        wait (loaded);
        #(biasok_delay * 1e9);
        if (id == wake) biasok = 1'b1;
    endtask

    always @(pd) begin
        wake++;
        biasok = 1'b0;
        if (pd === 1'b0)
            fork
                start_bias(wake);
            join_none
    end

    // running integral of the strap drop
    real integral = 0.0;
    real changed_at = 0.0;
    real held_drop = 0.0;

    function automatic real drop_integral();
        return integral + held_drop * ($realtime - changed_at);
    endfunction

    always @(drop_v) begin
        integral = drop_integral();
        changed_at = $realtime;
        held_drop = drop_v;
    end

    // threshold at the die temperature
    function automatic real threshold();
        return code * (dac_step + dac_step_slope * (temp_c - temp_ref)) + offset;
    endfunction

    // compare window
    real window_start = 0.0;
    real window_integral = 0.0;
    real average, noise;

    always @(negedge phase) begin
        #(compare_delay * 1e9);
        window_start = $realtime;
        window_integral = drop_integral();
    end

    // decision at the latch clock
    always @(posedge lclk) begin
        #(decision_delay * 1e9);
        if ($realtime > window_start)
            average = (drop_integral() - window_integral) / ($realtime - window_start);
        else
            average = drop_v;
        noise = noiseless ? 0.0 : input_noise * $dist_normal(seed, 0, 1000000) * 1e-6;
        dec = average + noise > threshold();
    end

endmodule
