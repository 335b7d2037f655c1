`timescale 1ns/100ps

module sylis_seq #(
    parameter int W = 64
) (
    input  logic clk,
    input  logic pd,
    input  logic biasok,
    input  logic dec,
    output logic phase,
    output logic lclk,
    output logic flag,
    output logic ready
);

    localparam int CW = $clog2(W + 1);

    logic       reset_n;
    logic [1:0] sync;
    logic       released;
    logic [CW-1:0] count;
    logic       done;
    logic       run;
    logic       decided;

    // PD high or BIASOK low clears every flop, even with the clock stopped. always_comb runs once at
    // time zero after the flops' processes have started, so a reset held from time zero still clears them
    always_comb reset_n = biasok & ~pd;

    // release synchroniser
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) sync <= '0;
        else          sync <= {sync[0], 1'b1};

    assign released = sync[1];

    // wake count
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)              count <= '0;
        else if (released && !done) count <= count + 1'b1;

    assign done = (count == CW'(W));

    // run changes only while clk is low, so the gated phases cannot glitch
    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n)  run <= 1'b0;
        else if (done) run <= 1'b1;

    assign phase = clk | ~run;
    assign lclk  = clk & run;

    // first decision
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) decided <= 1'b0;
        else if (run) decided <= 1'b1;

    // result registers
    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) begin
            ready <= 1'b0;
            flag  <= 1'b0;
        end else if (decided) begin
            ready <= 1'b1;
            flag  <= dec;
        end

endmodule
