// The encoder with its ports packed into one input and one output vector for d_cosim.
`timescale 1ps/1ps

// The ivlng shim hands the first node of a d_cosim vector to the leftmost bit of the
// Verilog port, so we declare both ranges ascending. Node k of each ngspice list then
// drives din[k] or reads dout[k].
module vibfa_encoder_cosim (
    input  wire [0:18] din,
    output wire [0:6]  dout
);

    wire [5:0] code;
    wire       valid;

    vibfa_encoder encoder (
        .clk    (din[0]),
        .pd     (din[1]),
        .fine   ({din[13], din[12], din[11], din[10], din[9], din[8],
                  din[7], din[6], din[5], din[4], din[3], din[2]}),
        .coarse ({din[18], din[17], din[16], din[15], din[14]}),
        .code   (code),
        .valid  (valid)
    );

    assign dout = {code[0], code[1], code[2], code[3], code[4], code[5], valid};

endmodule
