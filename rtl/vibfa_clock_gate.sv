// Latch-based clock gate. The enable is taken while CLK is low, so the gated clock carries
// only whole high phases and its falling edges are those of CLK. Synthesis places the kit's
// integrated gate; simulation uses the same latch and AND.

module vibfa_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
    sg13g2_lgcp_1 gate (
        .CLK  (clk),
        .GATE (enable),
        .GCLK (gated)
    );
`else
    logic enable_held;

    always_latch begin
        if (!clk) enable_held = enable;
    end

    assign gated = clk & enable_held;
`endif

endmodule
