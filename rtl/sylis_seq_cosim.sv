// 100 ps precision, because the co-simulation shim reports an error whenever ngspice
// backs up by more than one tick after a rejected time step
`timescale 1ns/100ps

// d_cosim lists each vector from its top bit down, so the deck writes [dec biasok pd clk]
module sylis_seq_cosim (
    input  logic [3:0] in,
    output logic [3:0] out
);

    sylis_seq #(.W(64)) seq (
        .clk    (in[0]),
        .pd     (in[1]),
        .biasok (in[2]),
        .dec    (in[3]),
        .phase  (out[0]),
        .lclk   (out[1]),
        .flag   (out[2]),
        .ready  (out[3])
    );

endmodule
