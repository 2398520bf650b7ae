// ------------------------------------------------------------
// seq_cosim.sv : seq behind one input and one output vector
// ------------------------------------------------------------
// ngspice vlnggen reorders scalar ports, so d_cosim sees only vectors.
// d_cosim takes each vector's most significant bit first:
//   A... [pd clk] [en_bias en_vco en_mix ready ready_bb] model

module seq_cosim (
    input  logic [1:0] in,    // {pd, clk}
    output logic [4:0] out    // {en_bias, en_vco, en_mix, ready, ready_bb}
);

    seq core (
        .clk      (in[0]),
        .pd       (in[1]),
        .en_bias  (out[4]),
        .en_vco   (out[3]),
        .en_mix   (out[2]),
        .ready    (out[1]),
        .ready_bb (out[0])
    );

endmodule
