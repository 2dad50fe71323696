// Encoder of the fine and coarse comparator words into CODE, with the power-down reset and VALID.
// The comparator bits are registered on the falling edge of CLK, while the SR latches hold a
// settled decision, and the decoded code is registered on the next falling edge. The fine word
// gives the fold parity and, by counting, the position in the fold. The coarse count is moved
// by one where its parity disagrees with the fine word, and the output is ROM[fold] + position
// clamped to 0..63.

module vibfa_encoder #(
    // VALID rises about 67.6 ns after PD falls in the wake bench, 2.7 times the code
    // settling (25 ns at every corner). Ten clocks left the fold bias line 1.2% short of
    // its final value at fast_hot when VALID rose; twelve give it time to come within 1%.
    parameter int WAKE_CYCLES = 12
) (
    input  logic        clk,
    input  logic        pd,
    input  logic [11:0] fine,
    input  logic [4:0]  coarse,
    output logic [5:0]  code,
    output logic        valid
);

    localparam int WakeWidth = $clog2(WAKE_CYCLES + 1);

    // Reset synchroniser
    logic [1:0] release_sync;
    logic       reset;

    always_ff @(negedge clk or posedge pd) begin
        if (pd) release_sync <= 2'b00;
        else    release_sync <= {release_sync[0], 1'b1};
    end

    assign reset = ~release_sync[1];

    // Comparator capture
    logic [11:0] fine_held;
    logic [4:0]  coarse_held;

    always_ff @(negedge clk or posedge reset) begin
        if (reset) begin
            fine_held   <= '0;
            coarse_held <= '0;
        end else begin
            fine_held   <= fine;
            coarse_held <= coarse;
        end
    end

    // Position in the fold
    logic        parity;
    logic [11:0] fine_match;
    logic [3:0]  fine_count;
    logic [3:0]  position;

    assign parity = ~fine_held[0];
    assign fine_match = ~(fine_held ^ {12{fine_held[0]}});

    always_comb begin
        fine_count = '0;
        for (int j = 0; j < 12; j++)
            fine_count = fine_count + 4'(fine_match[j]);
    end

    // fine_held[0] always counts itself, so the count is 1..12.
    assign position = fine_count - 4'd1;

    // Coarse fold with the late/early correction
    logic [2:0]        coarse_count;
    logic              coarse_parity;
    logic signed [3:0] fold;

    always_comb begin
        coarse_count = '0;
        for (int k = 0; k < 5; k++)
            coarse_count = coarse_count + 3'(coarse_held[k]);
    end

    assign coarse_parity = coarse_count[0];

    always_comb begin
        if (coarse_parity == parity)
            fold = $signed({1'b0, coarse_count});
        else if (position < 4'd6)
            fold = $signed({1'b0, coarse_count}) + 4'sd1;
        else
            fold = $signed({1'b0, coarse_count}) - 4'sd1;
    end

    // Fold ROM
    logic signed [7:0] fold_base;

    always_comb begin
        case (fold)
            -4'sd1:  fold_base = -8'sd12;
            4'sd0:   fold_base = 8'sd0;
            4'sd1:   fold_base = 8'sd12;
            4'sd2:   fold_base = 8'sd24;
            4'sd3:   fold_base = 8'sd36;
            4'sd4:   fold_base = 8'sd48;
            4'sd5:   fold_base = 8'sd60;
            4'sd6:   fold_base = 8'sd72;
            default: fold_base = 8'sd0;
        endcase
    end

    // Sum and clamp
    logic signed [7:0] sum;
    logic [5:0]        code_next;

    assign sum = fold_base + $signed({4'b0000, position});
    assign code_next = (sum < 0) ? 6'd0 : (sum > 8'sd63) ? 6'd63 : sum[5:0];

    // Output register
    always_ff @(negedge clk or posedge reset) begin
        if (reset) code <= '0;
        else       code <= code_next;
    end

    // Wake-up count
    logic [WakeWidth-1:0] wake_count;

    always_ff @(negedge clk or posedge reset) begin
        if (reset) begin
            wake_count <= '0;
            valid      <= 1'b0;
        end else if (!valid) begin
            wake_count <= wake_count + 1'b1;
            valid      <= (wake_count == WakeWidth'(WAKE_CYCLES - 1));
        end
    end

endmodule
