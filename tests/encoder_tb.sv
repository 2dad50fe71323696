// Self-checking bench for vibfa_encoder over ideal and shifted comparator patterns.
`timescale 1ps/1ps

module encoder_tb;

    parameter int WAKE_CYCLES = 12;

    localparam int  Latency = 2;
    localparam time Period = 5000;
    localparam time Decision = 1500;

    logic        clk = 1'b0;
    logic        clock_on = 1'b1;
    logic        pd = 1'b1;
    logic [11:0] fine = '0;
    logic [4:0]  coarse = '0;
    wire  [5:0]  code;
    wire         valid;

    vibfa_encoder #(.WAKE_CYCLES(WAKE_CYCLES)) dut (
        .clk    (clk),
        .pd     (pd),
        .fine   (fine),
        .coarse (coarse),
        .code   (code),
        .valid  (valid)
    );

    // Rising edges at 2.5 ns + 5 ns * k
    initial begin
        #(Period / 2);
        forever begin
            if (clock_on) clk = 1'b1;
            #(Period / 2);
            clk = 1'b0;
            #(Period / 2);
        end
    end

    int  checks = 0;
    int  failures = 0;
    time last_fall = 0;
    time last_pd_rise = 0;
    bit  started = 1'b0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0t ps: %s", $time, message);
    endtask

    // Continuous checks
    always @(negedge clk) begin
        last_fall = $time;
        started = 1'b1;
    end

    always @(posedge pd) last_pd_rise = $time;

    always @(posedge clk or negedge clk) begin
        #1;
        if (started) begin
            checks++;
            // Icarus reports a concatenation of nets as unknown, so each is tested alone.
            if ($isunknown(code) || $isunknown(valid))
                fail($sformatf("unknown output code=%b valid=%b", code, valid));
            if (pd && (code !== 6'd0 || valid !== 1'b0))
                fail($sformatf("power-down output code=%0d valid=%b", code, valid));
        end
    end

    // The outputs may move only at a falling edge or when PD rises.
    always @(code or valid) begin
        if (started && $time != last_fall && $time != last_pd_rise)
            fail($sformatf("output changed away from a falling edge, code=%0d valid=%b",
                           code, valid));
    end

    // Ideal comparator patterns
    real shift [1:5];

    function automatic logic [11:0] fine_bits(input real x);
        for (int j = 0; j < 12; j++) begin
            int m;
            m = int'($floor((x - j) / 12.0));
            fine_bits[j] = (m % 2 == 0);
        end
    endfunction

    function automatic logic [4:0] coarse_bits(input real x);
        for (int k = 1; k <= 5; k++)
            coarse_bits[k-1] = (x > 12.0 * k + shift[k]);
    endfunction

    function automatic int ideal_code(input real x);
        int c;
        c = int'($floor(x));
        if (c < 0) c = 0;
        if (c > 63) c = 63;
        return c;
    endfunction

    // Expected codes, newest first; -1 means not checked
    int  expected [0:Latency-1];
    real expected_x [0:Latency-1];
    bit  seen [0:63];

    task automatic clear_expected();
        for (int i = 0; i < Latency; i++) expected[i] = -1;
    endtask

    // One sample: check the code due at this rising edge, then let the comparators decide.
    task automatic sample(input real x, input bit check);
        @(posedge clk);
        #1;
        if (expected[Latency-1] >= 0) begin
            checks++;
            if (valid !== 1'b1)
                fail($sformatf("x=%0.2f valid=%b", expected_x[Latency-1], valid));
            if (code !== expected[Latency-1])
                fail($sformatf("x=%0.2f shifts=%0.2f/%0.2f/%0.2f/%0.2f/%0.2f code=%0d expected %0d",
                               expected_x[Latency-1], shift[1], shift[2], shift[3], shift[4],
                               shift[5], code, expected[Latency-1]));
            else
                seen[code] = 1'b1;
        end
        for (int i = Latency - 1; i > 0; i--) begin
            expected[i]   = expected[i-1];
            expected_x[i] = expected_x[i-1];
        end
        expected[0]   = check ? ideal_code(x) : -1;
        expected_x[0] = x;
        #(Decision - 1);
        fine   = fine_bits(x);
        coarse = coarse_bits(x);
    endtask

    task automatic flush();
        for (int i = 0; i < Latency; i++) sample(32.5, 1'b0);
    endtask

    task automatic sweep(input real s1, input real s2, input real s3, input real s4,
                         input real s5);
        shift[1] = s1; shift[2] = s2; shift[3] = s3; shift[4] = s4; shift[5] = s5;
        for (int i = 0; i <= 272; i++) sample(-2.0 + 0.25 * i, 1'b1);
        flush();
    endtask

    // Release PD mid-period and count falling edges until VALID.
    task automatic wake(input time phase);
        int  edges;
        time released;
        @(posedge clk);
        #(phase);
        pd = 1'b0;
        released = $time;
        edges = 0;
        while (valid !== 1'b1 && edges < 4 * WAKE_CYCLES + 10) begin
            @(negedge clk);
            #1;
            edges++;
        end
        checks++;
        if (edges != WAKE_CYCLES + 2)
            fail($sformatf("VALID after %0d falling edges, expected %0d", edges,
                           WAKE_CYCLES + 2));
        if (WAKE_CYCLES == 10 && $time - released >= 150000)
            fail($sformatf("VALID %0t ps after PD release", $time - released));
        $display("wake: VALID %0d falling edges, %0t ps after PD release", edges,
                 $time - released);
    endtask

    initial begin
        for (int k = 1; k <= 5; k++) shift[k] = 0.0;
        for (int c = 0; c < 64; c++) seen[c] = 1'b0;
        clear_expected();

        // Power-down from the start
        repeat (4) @(posedge clk);
        fine   = fine_bits(20.5);
        coarse = coarse_bits(20.5);
        wake(1200);

        // Ideal patterns, every code and both clamps
        sweep(0.0, 0.0, 0.0, 0.0, 0.0);
        for (int c = 0; c < 64; c++)
            if (!seen[c]) fail($sformatf("code %0d never produced", c));

        // Late and early coarse comparators
        sweep(5.75, 5.75, 5.75, 5.75, 5.75);
        sweep(-5.75, -5.75, -5.75, -5.75, -5.75);
        sweep(3.0, 3.0, 3.0, 3.0, 3.0);
        sweep(-3.0, -3.0, -3.0, -3.0, -3.0);
        sweep(5.75, -5.75, 2.25, -4.5, 5.0);
        sweep(-5.75, 5.75, -1.0, 4.25, -5.5);

        // Power-down while converting, with the clock stopped for part of it
        sweep(0.0, 0.0, 0.0, 0.0, 0.0);
        @(posedge clk);
        #1000;
        pd = 1'b1;
        #1;
        checks++;
        if (code !== 6'd0 || valid !== 1'b0)
            fail($sformatf("PD did not clear at once, code=%0d valid=%b", code, valid));
        repeat (3) @(posedge clk);
        clock_on = 1'b0;
        #(10 * Period);
        checks++;
        if (code !== 6'd0 || valid !== 1'b0)
            fail($sformatf("PD with the clock stopped, code=%0d valid=%b", code, valid));
        clock_on = 1'b1;
        repeat (3) @(posedge clk);
        clear_expected();
        wake(3300);
        sweep(0.0, 0.0, 0.0, 0.0, 0.0);

        $display("encoder_tb: WAKE_CYCLES=%0d, %0d checks, %0d failures", WAKE_CYCLES,
                 checks, failures);
        if (failures == 0) $display("PASS");
        $finish;
    end

    initial begin
        #20ms;
        $display("FAIL: time-out");
        $finish;
    end

endmodule
