// Power-up and reset of the encoder in Icarus
`timescale 1ps / 1fs

// We run the encoder alone rather than the model: the model's comparator word
// starts at zero, while here the comparator outputs are unknown until the first
// decision after each release, as the SR latches are at power-up. PD itself starts
// unknown and is asserted at 1 ns. Every output bit is then read 1 ps after every
// clock edge and after each change of PD, and unknown_outputs counts the bits
// (of code[5:0] and valid) found X or Z at least once.
module vibfa_reset_tb;

    localparam real PeriodPs = 5000.0;
    localparam real DecisionPs = 1500.0;

    logic        clk = 1'b0;
    logic        clock_on = 1'b1;
    logic        pd;
    logic [11:0] fine = 'x;
    logic [4:0]  coarse = 'x;
    wire  [5:0]  code;
    wire         valid;

    vibfa_encoder encoder (
        .clk    (clk),
        .pd     (pd),
        .fine   (fine),
        .coarse (coarse),
        .code   (code),
        .valid  (valid)
    );

    // Rising edges at 2.5 ns + 5 ns * k, none while clock_on is low
    initial begin
        #(PeriodPs / 2);
        forever begin
            if (clock_on) clk = 1'b1;
            #(PeriodPs / 2) clk = 1'b0;
            #(PeriodPs / 2);
        end
    end

    bit checking = 1'b0;
    bit unknown [7];
    int samples = 0;

    // Icarus reports a concatenation of nets as unknown, so each bit is read alone.
    task automatic sample(input string when);
        samples++;
        for (int b = 0; b < 6; b++)
            if ($isunknown(code[b]) && !unknown[b]) begin
                unknown[b] = 1'b1;
                $display("UNKNOWN at %0.0f ps (%s): code[%0d] = %b", $realtime, when, b, code[b]);
            end
        if ($isunknown(valid) && !unknown[6]) begin
            unknown[6] = 1'b1;
            $display("UNKNOWN at %0.0f ps (%s): valid = %b", $realtime, when, valid);
        end
    endtask

    always @(posedge clk or negedge clk) if (checking) #1 sample("clock edge");
    always @(pd) if (checking) #1 sample("PD change");

    // Comparator words of an ideal front end at x
    function automatic logic [11:0] fine_bits(input real x);
        for (int j = 0; j < 12; j++)
            fine_bits[j] = (int'($floor((x - j) / 12.0)) % 2 == 0);
    endfunction

    function automatic logic [4:0] coarse_bits(input real x);
        for (int k = 1; k <= 5; k++)
            coarse_bits[k - 1] = (x > 12.0 * k);
    endfunction

    // The comparators answer DecisionPs after each rising edge while PD is low.
    real x = 37.5;

    always @(posedge clk) begin
        if (!pd) begin
            #(DecisionPs);
            fine = fine_bits(x);
            coarse = coarse_bits(x);
        end
    end

    task automatic release_pd(input real after_rising_ps, input int cycles);
        @(posedge clk);
        #(after_rising_ps) pd = 1'b0;
        repeat (cycles) @(negedge clk);
    endtask

    int unknown_outputs;

    initial begin
        foreach (unknown[b]) unknown[b] = 1'b0;

        // Power-up with PD asserted
        #1000 checking = 1'b1;
        pd = 1'b1;
        repeat (6) @(posedge clk);
        release_pd(1200.0, 20);
        x = 5.2;
        repeat (4) @(posedge clk);
        x = 63.7;
        repeat (4) @(posedge clk);

        // Power-down with unknown comparator outputs, released in the low phase
        #700 pd = 1'b1;
        fine = 'x;
        coarse = 'x;
        repeat (5) @(posedge clk);
        x = 26.9;
        release_pd(3000.0, 20);

        // Power-down with the clock stopped, released before it restarts
        #300 pd = 1'b1;
        fine = 'x;
        coarse = 'x;
        repeat (2) @(negedge clk);
        clock_on = 1'b0;
        #(4 * PeriodPs) pd = 1'b0;
        #(2 * PeriodPs) clock_on = 1'b1;
        x = 49.1;
        repeat (20) @(negedge clk);

        unknown_outputs = 0;
        foreach (unknown[b]) unknown_outputs += unknown[b];
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
