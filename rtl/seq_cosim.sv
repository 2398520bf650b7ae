// ------------------------------------------------------------
// seq_cosim.sv : seq behind one input and one output vector
// ------------------------------------------------------------
// ngspice vlnggen reorders scalar ports, so d_cosim sees only vectors.
// d_cosim takes each vector's most significant bit first:
//   A... [pd clk] [en_bias en_vco en_mix ready] model

module seq_cosim (
    input  logic [1:0] in,    // {pd, clk}
    output logic [3:0] out    // {en_bias, en_vco, en_mix, ready}
);

    seq core (
        .clk     (in[0]),
        .pd      (in[1]),
        .en_bias (out[3]),
        .en_vco  (out[2]),
        .en_mix  (out[1]),
        .ready   (out[0])
    );

endmodule
