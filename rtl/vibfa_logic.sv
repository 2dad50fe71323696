// VIBFA's logic: the encoder and the offset calibration of its seventeen comparators. The
// encoder keeps its own reset and VALID, and the calibration holds it in power-down while a
// calibration is pending or running, so VALID rises after the encoder's wake-up count.

module vibfa_logic #(
    parameter int WAKE_CYCLES = 12
) (
    input  logic             clk,
    input  logic             pd,
    input  logic             cal,
    input  logic [11:0]      fine,
    input  logic [4:0]       coarse,
    output logic [5:0]       code,
    output logic             valid,
    output logic             calmode,
    output logic [16:0][6:0] trim
);

    logic hold_encoder;
    logic encoder_pd;

    // Channels 0 to 11 are the fine comparators, 12 to 16 the coarse ones
    vibfa_calibration #(
        .CHANNELS    (17),
        .TRIM_BITS   (7),
        .WAKE_CYCLES (WAKE_CYCLES)
    ) calibration (
        .clk          (clk),
        .pd           (pd),
        .cal          (cal),
        .decision     ({coarse, fine}),
        .trim         (trim),
        .calmode      (calmode),
        .hold_encoder (hold_encoder)
    );

    assign encoder_pd = pd | hold_encoder;

    vibfa_encoder #(
        .WAKE_CYCLES (WAKE_CYCLES)
    ) encoder (
        .clk    (clk),
        .pd     (encoder_pd),
        .fine   (fine),
        .coarse (coarse),
        .code   (code),
        .valid  (valid)
    );

endmodule
