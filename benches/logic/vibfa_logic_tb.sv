// Self-checking bench of the encoder inside the real-number model, on an ideal front end
`timescale 1ps / 1fs

module vibfa_logic_tb;

    localparam real PeriodPs = 5000.0;
    localparam int  WakeCycles = 12;
    localparam int  Latency = 2;
    localparam int  Reported = 10;
    localparam int  FirstCoarse = 12;

    real        x;
    logic       clk, pd;
    logic [5:0] code;
    logic       valid;

    vibfa_model dut (.x(x), .clk(clk), .pd(pd), .code(code), .valid(valid));

    int failures = 0;
    int checks = 0;
    bit covered [64];

    task automatic fail(input string message);
        failures++;
        if (failures <= Reported) $display("FAIL at %0.0f ps: %s", $realtime, message);
    endtask

    function automatic int ideal_code(input real position);
        int value;
        value = int'($floor(position));
        return (value < 0) ? 0 : (value > 63) ? 63 : value;
    endfunction

    function automatic string coarse_shifts();
        string text;
        text = "";
        for (int k = 0; k < 5; k++)
            text = {text, (k > 0) ? "/" : "", $sformatf("%0.1f", dut.shift_lsb[FirstCoarse + k][0])};
        return text;
    endfunction

    // Outputs in power-down, 1 ps after every clock edge and after PD rises
    task automatic check_cleared(input string when);
        checks++;
        if (code !== 6'd0 || valid !== 1'b0)
            fail($sformatf("%s: code=%b valid=%b with PD high", when, code, valid));
    endtask

    always @(posedge clk or negedge clk) begin
        #1;
        if (pd) check_cleared("clock edge");
    end

    always @(posedge pd) begin
        #1 check_cleared("PD rising");
    end

    // Each task below starts and ends on a falling edge.
    task automatic cycle();
        #(PeriodPs / 2) clk = 1'b1;
        #(PeriodPs / 2) clk = 1'b0;
    endtask

    // Release PD phase_ps after a rising edge and count falling edges until VALID.
    // The synchroniser lets the logic out of reset on the second falling edge after
    // the release, and VALID follows WakeCycles falling edges later. VALID moves only
    // on falling edges, so it is read at the rising edge after each.
    task automatic release_and_wake(input real phase_ps, input real level);
        int edges;
        x = level;
        #(PeriodPs / 2) clk = 1'b1;
        #(phase_ps) pd = 1'b0;
        #(PeriodPs / 2 - phase_ps) clk = 1'b0;
        edges = 1;
        forever begin
            #(PeriodPs / 2) clk = 1'b1;
            if (valid === 1'b1 || edges >= 4 * WakeCycles) break;
            #(PeriodPs / 2) clk = 1'b0;
            edges++;
        end
        #(PeriodPs / 2) clk = 1'b0;

        checks++;
        if (edges != WakeCycles + 2)
            fail($sformatf("VALID on falling edge %0d after the release at phase %0.0f ps, expected %0d",
                           edges, phase_ps, WakeCycles + 2));
        checks++;
        if (code !== 6'(ideal_code(level)))
            fail($sformatf("x=%0.2f code=%0d when VALID rose, expected %0d", level, code, ideal_code(level)));
        $display("wake: VALID on falling edge %0d after PD fell at phase %0.0f ps", edges, phase_ps);
    endtask

    // Sweep over every code and both clamps
    // Icarus crashes on the size of a queue local to an automatic task, so the
    // positions are kept in a static queue.
    real positions [$];

    task automatic sweep(input string label);
        real position;
        int  expected;
        positions.delete();
        // two points close to each code edge and one in the middle
        for (int c = -2; c < 66; c++) begin
            positions.push_back(c + 0.05);
            positions.push_back(c + 0.1);
            positions.push_back(c + 0.5);
            positions.push_back(c + 0.9);
            positions.push_back(c + 0.95);
        end

        // the code read at edge i + 2 is that of the sample at edge i
        for (int i = 0; i < positions.size() + Latency; i++) begin
            if (i < positions.size()) x = positions[i];
            #(PeriodPs / 2) clk = 1'b1;
            #1;
            if (i >= Latency) begin
                position = positions[i - Latency];
                expected = ideal_code(position);
                checks++;
                if (valid !== 1'b1 || code !== 6'(expected))
                    fail($sformatf("%s, coarse shifts %s LSB: x=%0.2f code=%0d valid=%b, expected %0d",
                                   label, coarse_shifts(), position, code, valid, expected));
                else
                    covered[expected] = 1'b1;
            end
            #(PeriodPs / 2 - 1) clk = 1'b0;
        end
    endtask

    string draws_path;
    int    draws, draw_count, ok, codes_covered;

    initial begin
        x = 20.5;
        clk = 1'b0;
        pd = 1'b1;
        foreach (covered[c]) covered[c] = 1'b0;
        if (!$value$plusargs("draws=%s", draws_path)) $fatal(1, "vibfa_logic_tb: no +draws=FILE");
        if (!$value$plusargs("draw_count=%d", draw_count) || draw_count < 1)
            $fatal(1, "vibfa_logic_tb: no +draw_count=N");
        draws = $fopen(draws_path, "r");
        if (draws == 0) $fatal(1, "vibfa_logic_tb: cannot open %s", draws_path);

        // Power-up in power-down
        repeat (4) cycle();
        release_and_wake(1200.0, 20.5);

        sweep("ideal");

        // Coarse crossings moved late and early
        for (int draw = 1; draw <= draw_count; draw++) begin
            dut.load_draw(draws, ok);
            if (!ok) $fatal(1, "vibfa_logic_tb: %s: draw %0d cut short", draws_path, draw);
            sweep($sformatf("draw %0d", draw));
        end
        $fclose(draws);

        // Power-down while converting, released just before a falling edge
        x = 47.5;
        #(PeriodPs / 2) clk = 1'b1;
        #1000 pd = 1'b1;
        #(PeriodPs / 2 - 1000) clk = 1'b0;
        repeat (6) cycle();
        release_and_wake(2300.0, 47.5);
        dut.clear_shifts();
        sweep("ideal after power-down");

        codes_covered = 0;
        foreach (covered[c]) codes_covered += covered[c];
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("codes_covered = %0d", codes_covered);
        $finish;
    end

endmodule
