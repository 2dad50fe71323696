// Self-checking bench of the encoder inside the real-number model, and of the logic top with
// its offset calibration, both on an ideal front end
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

    // Logic top with testbench comparators
    localparam int Channels = 17;
    localparam int TrimBits = 7;
    localparam int ZeroCode = 64;
    localparam int SearchCycles = 7 * (2 + 23);
    localparam int EndCycles = 2;
    // A trim step is 0.02 LSB here, so the range covers about 1.3 LSB either way and an
    // offset left untrimmed moves codes. The comparators see a trim or CALMODE change 5 ns
    // late, a crude stand-in for the DAC and stage settling.
    localparam real StepLsb = 0.02;
    localparam real SettlePs = 5000.0;
    localparam real DecisionPs = 1500.0;

    logic                               logic_pd, cal;
    logic [11:0]                        fine;
    logic [4:0]                         coarse;
    logic [5:0]                         logic_code;
    logic                               logic_valid, calmode;
    logic [Channels-1:0][TrimBits-1:0]  trim;

    vibfa_logic logic_top (
        .clk     (clk),
        .pd      (logic_pd),
        .cal     (cal),
        .fine    (fine),
        .coarse  (coarse),
        .code    (logic_code),
        .valid   (logic_valid),
        .calmode (calmode),
        .trim    (trim)
    );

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


    // ---------------------------------------------------------------------------------
    // Comparators of the logic top
    // Offset j is the code, in steps, at which comparator j's trip point sits at zero, so
    // that with the inputs shorted it decides 1 while its trim is below that code. Noise is
    // added in CALMODE only, in steps rms.
    real         offset [Channels];
    real         noise_steps = 0.0;
    int          noise_seed = 11;
    real         x_logic = 20.5;
    logic [Channels-1:0][TrimBits-1:0] trim_seen;
    logic        calmode_seen;

    always @(trim) trim_seen <= #(SettlePs) trim;
    always @(calmode) calmode_seen <= #(SettlePs) calmode;

    function automatic logic decide(input int j);
        real residual, level;
        residual = offset[j] - real'(trim_seen[j]);
        if (calmode_seen) begin
            if (noise_steps > 0.0)
                residual += noise_steps * real'($dist_normal(noise_seed, 0, 100000)) / 100000.0;
            return residual > 0.0;
        end
        // converting: the residual offset moves the crossing, at a slope of one
        if (j < 12) level = 12.0 / 3.141592653589793 * $sin(3.141592653589793 * (x_logic - j) / 12.0);
        else        level = x_logic - 12.0 * (j - 11);
        return level + residual * StepLsb > 0.0;
    endfunction

    logic [Channels-1:0] decided;

    always @(posedge clk) begin
        if (logic_pd === 1'b0) begin
            for (int j = 0; j < Channels; j++) decided[j] = decide(j);
            {coarse, fine} <= #(DecisionPs) decided;
        end
    end

    // Free-running clock for this part
    bit clock_running = 1'b0;

    always begin
        wait (clock_running);
        #(PeriodPs / 2) clk = 1'b1;
        #(PeriodPs / 2) clk = 1'b0;
    end

    task automatic falls(input int count);
        repeat (count) @(negedge clk);
        #1;
    endtask

    // Outputs of the logic top, 1 ps after every clock edge
    bit watching = 1'b0;

    task automatic check_logic(input string when);
        checks++;
        if (cal === 1'b1 && (calmode !== 1'b0 || !all_zero_correction()))
            fail($sformatf("%s: CAL high with calmode=%b trim0=%0d", when, calmode, trim[0]));
        checks++;
        if (calmode !== 1'b0 && (logic_code !== 6'd0 || logic_valid !== 1'b0))
            fail($sformatf("%s: code=%0d valid=%b while calmode=%b", when, logic_code, logic_valid, calmode));
        checks++;
        if (logic_pd === 1'b1 && (logic_code !== 6'd0 || logic_valid !== 1'b0 || calmode !== 1'b0))
            fail($sformatf("%s: code=%0d valid=%b calmode=%b with PD high", when, logic_code, logic_valid, calmode));
    endtask

    function automatic bit all_zero_correction();
        for (int j = 0; j < Channels; j++)
            if (trim[j] !== TrimBits'(ZeroCode)) return 1'b0;
        return 1'b1;
    endfunction

    always @(posedge clk or negedge clk) begin
        #1;
        if (watching) check_logic("clock edge");
    end

    // Offsets
    function automatic int ideal_trim(input real code);
        int value;
        value = int'($ceil(code)) - 1;
        return (value < 0) ? 0 : (value > 127) ? 127 : value;
    endfunction

    // Offset sets: small enough for zero correction to give the right codes; at both ends
    // of the range, on either side of zero and 5 steps either side of it; beyond the range
    localparam int SmallSet = 0;
    localparam int EdgeSet = 1;
    localparam int OutsideSet = 2;

    real offset_sets [3][Channels] = '{
        '{63.2, 64.9, 63.7, 65.3, 62.6, 64.1, 65.4, 62.8, 64.5, 63.9, 64.8, 62.9, 64.2, 63.1, 65.2,
          63.6, 64.6},
        '{0.3, 0.9, 1.5, 126.2, 126.8, 127.7, 59.4, 69.6, 63.5, 64.5, 64.05, 63.95, 32.4, 95.6, 10.7,
          117.3, 48.2},
        '{-10.0, 140.0, -0.5, 128.5, -3.2, 131.0, -60.0, 190.0, -1.0, 128.2, -20.0, 150.0, -0.2, 129.9,
          -7.5, 133.3, -45.0}
    };
    int draw_seed = 5;

    task automatic set_offsets(input int set);
        foreach (offset[j]) offset[j] = offset_sets[set][j];
    endtask

    task automatic random_offsets();
        foreach (offset[j]) offset[j] = 0.5 + real'($dist_uniform(draw_seed, 0, 127000)) / 1000.0;
    endtask

    // Icarus can report a select of a net as unknown when it is not, so each bit is read alone.
    function automatic bit known(input logic [TrimBits-1:0] value);
        for (int b = 0; b < TrimBits; b++)
            if (value[b] !== 1'b0 && value[b] !== 1'b1) return 1'b0;
        return 1'b1;
    endfunction

    // Trims against the noise-free search, exactly or within one step
    int trims_checked = 0;

    task automatic check_trims(input string label, input int tolerance);
        int error, worst;
        worst = 0;
        for (int j = 0; j < Channels; j++) begin
            checks++;
            trims_checked++;
            error = int'(trim[j]) - ideal_trim(offset[j]);
            if (error < 0) error = -error;
            if (error > worst) worst = error;
            if (!known(trim[j]) || error > tolerance)
                fail($sformatf("%s: channel %0d trim %0d, offset %0.2f steps, ideal %0d", label, j,
                               trim[j], offset[j], ideal_trim(offset[j])));
        end
        $display("calibration: %s, worst trim error %0d steps", label, worst);
    endtask

    // Count falling edges from a release to CALMODE, through the search and on to VALID
    task automatic check_calibration(input string label);
        int edges;
        edges = 0;
        while (calmode !== 1'b1 && edges < 40) begin
            falls(1);
            edges++;
        end
        checks++;
        if (edges != WakeCycles + 2)
            fail($sformatf("%s: CALMODE rose on falling edge %0d of the release, expected %0d", label, edges,
                           WakeCycles + 2));
        edges = 0;
        while (calmode === 1'b1 && edges < 2 * SearchCycles) begin
            falls(1);
            edges++;
        end
        checks++;
        if (edges != SearchCycles)
            fail($sformatf("%s: CALMODE high for %0d clocks, expected %0d", label, edges, SearchCycles));
        edges = 0;
        while (logic_valid !== 1'b1 && edges < 40) begin
            falls(1);
            edges++;
        end
        checks++;
        if (edges != EndCycles + WakeCycles + 2)
            fail($sformatf("%s: VALID on falling edge %0d after CALMODE fell, expected %0d", label, edges,
                           EndCycles + WakeCycles + 2));
    endtask

    // Release PD after a falling edge; VALID must follow as after any wake-up, with no calibration.
    task automatic wake_without_calibration(input string label);
        int edges;
        #1000 logic_pd = 1'b0;
        edges = 0;
        while (logic_valid !== 1'b1 && edges < 40) begin
            falls(1);
            edges++;
            checks++;
            if (calmode !== 1'b0) fail($sformatf("%s: CALMODE rose", label));
        end
        checks++;
        if (edges != WakeCycles + 2)
            fail($sformatf("%s: VALID on falling edge %0d after PD fell, expected %0d", label, edges,
                           WakeCycles + 2));
    endtask

    // Code sweep of the logic top: the code read after falling edge i + 1 is that of the
    // word decided at the rising edge before falling edge i.
    task automatic logic_sweep(input string label);
        real position;
        int  expected;
        positions.delete();
        for (int c = -2; c < 66; c++) begin
            positions.push_back(c + 0.1);
            positions.push_back(c + 0.5);
            positions.push_back(c + 0.9);
        end
        for (int i = 0; i < positions.size() + 1; i++) begin
            if (i < positions.size()) x_logic = positions[i];
            falls(1);
            if (i >= 1) begin
                position = positions[i - 1];
                expected = ideal_code(position);
                checks++;
                if (logic_valid !== 1'b1 || logic_code !== 6'(expected))
                    fail($sformatf("logic top, %s: x=%0.2f code=%0d valid=%b, expected %0d", label, position,
                                   logic_code, logic_valid, expected));
                else
                    covered[expected] = 1'b1;
            end
        end
        x_logic = 20.5;
    endtask

    // A CAL pulse while converting, with the clock running
    task automatic recalibrate(input string label, input int tolerance);
        #1000 cal = 1'b1;
        #1000 cal = 1'b0;
        check_calibration(label);
        check_trims(label, tolerance);
    endtask

    task automatic calibration_sequences();
        int abandoned_after;
        clock_running = 1'b1;
        watching = 1'b1;
        falls(2);

        // CAL held high: zero correction, no calibration through two power-downs
        set_offsets(SmallSet);
        wake_without_calibration("CAL held high");
        logic_sweep("CAL held high, zero correction");
        #1000 logic_pd = 1'b1;
        falls(5);
        wake_without_calibration("CAL held high after a power-down");

        // CAL falls in power-down, and the calibration runs once PD is low
        set_offsets(EdgeSet);
        #1000 logic_pd = 1'b1;
        falls(3);
        #1200 cal = 1'b0;
        falls(6);
        #1000 logic_pd = 1'b0;
        check_calibration("first calibration");
        check_trims("offsets at the ends and near zero", 0);
        logic_sweep("calibrated");

        // PD alone holds the codes
        #1000 logic_pd = 1'b1;
        falls(8);
        clock_running = 1'b0;
        #(10 * PeriodPs);
        checks++;
        if (calmode !== 1'b0) fail("CALMODE high in power-down");
        check_trims("held through a power-down with the clock stopped", 0);
        clock_running = 1'b1;
        falls(2);
        wake_without_calibration("after a calibration");
        check_trims("held after the wake-up", 0);

        // CAL raised with the clock stopped clears the codes at once, and its release starts
        // a calibration when the clock runs again
        clock_running = 1'b0;
        #(2 * PeriodPs) cal = 1'b1;
        #1;
        checks++;
        if (!all_zero_correction() || calmode !== 1'b0)
            fail($sformatf("CAL with the clock stopped: trim0=%0d calmode=%b", trim[0], calmode));
        random_offsets();
        #(PeriodPs) cal = 1'b0;
        #(PeriodPs) clock_running = 1'b1;
        check_calibration("calibration after CAL with the clock stopped");
        check_trims("random offsets", 0);

        // PD during a calibration leaves zero correction and the calibration pending
        for (int bits = 1; bits <= 7; bits += 3) begin
            random_offsets();
            #1000 cal = 1'b1;
            #1000 cal = 1'b0;
            falls(WakeCycles + 2 + 25 * bits - 3);
            #700 logic_pd = 1'b1;
            #1;
            checks++;
            if (!all_zero_correction() || calmode !== 1'b0)
                fail($sformatf("PD after %0d bits: trim0=%0d calmode=%b", bits, trim[0], calmode));
            falls(4);
            checks++;
            if (!all_zero_correction()) fail($sformatf("PD after %0d bits: trims left at %0d", bits, trim[0]));
            #1000 logic_pd = 1'b0;
            check_calibration($sformatf("calibration again after PD in bit %0d", bits));
            check_trims("after a calibration cut short", 0);
        end

        // Offsets beyond the range stop at its ends
        set_offsets(OutsideSet);
        recalibrate("offsets beyond the range", 0);

        // Noise of 0.3 mV rms against a 0.25 mV step: within one step of the noise-free code
        noise_steps = 0.3 / 0.25;
        for (int draw = 1; draw <= 6; draw++) begin
            random_offsets();
            recalibrate($sformatf("noisy draw %0d", draw), 1);
        end
        set_offsets(EdgeSet);
        recalibrate("noisy, offsets at the ends and near zero", 1);
        logic_sweep("calibrated with noise");
        noise_steps = 0.0;

        watching = 1'b0;
        clock_running = 1'b0;
        $display("calibration: %0d trims checked", trims_checked);
    endtask

    string draws_path;
    int    draws, draw_count, ok, codes_covered;

    initial begin
        x = 20.5;
        clk = 1'b0;
        pd = 1'b1;
        logic_pd = 1'b1;
        cal = 1'b1;
        set_offsets(SmallSet);
        watching = 1'b1;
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

        // The logic top has sat in power-up, PD and CAL high, all along.
        calibration_sequences();

        codes_covered = 0;
        foreach (covered[c]) codes_covered += covered[c];
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("codes_covered = %0d", codes_covered);
        $finish;
    end

endmodule
