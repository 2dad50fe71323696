// The logic top with its ports packed into vectors for d_cosim.
`timescale 1ps/1ps

// The ivlng shim hands the first node of a d_cosim vector to the leftmost bit of the
// Verilog port, so we declare every range ascending. It keeps one 32-bit word a port, so
// the 127 outputs are split over six ports, which the shim joins in the order declared.
// The include's output list is one vector all the same: code0..code5, valid, calmode, then
// trimJ_B at node 8 + 7J + B.
module vibfa_logic_cosim (
    input  wire [0:19] din,
    output wire [0:7]  dout,
    output wire [0:27] dout_trim0,
    output wire [0:27] dout_trim1,
    output wire [0:27] dout_trim2,
    output wire [0:27] dout_trim3,
    output wire [0:6]  dout_trim4
);

    wire [5:0]       code;
    wire             valid;
    wire             calmode;
    wire [16:0][6:0] trim;
    wire [0:118]     trims;

    vibfa_logic logic_top (
        .clk     (din[0]),
        .pd      (din[1]),
        .cal     (din[2]),
        .fine    ({din[14], din[13], din[12], din[11], din[10], din[9],
                   din[8], din[7], din[6], din[5], din[4], din[3]}),
        .coarse  ({din[19], din[18], din[17], din[16], din[15]}),
        .code    (code),
        .valid   (valid),
        .calmode (calmode),
        .trim    (trim)
    );

    assign dout = {code[0], code[1], code[2], code[3], code[4], code[5], valid, calmode};

    for (genvar j = 0; j < 17; j++) begin : channel
        for (genvar b = 0; b < 7; b++) begin : trim_bit
            assign trims[7 * j + b] = trim[j][b];
        end
    end

    assign dout_trim0 = trims[0:27];
    assign dout_trim1 = trims[28:55];
    assign dout_trim2 = trims[56:83];
    assign dout_trim3 = trims[84:111];
    assign dout_trim4 = trims[112:118];

endmodule
