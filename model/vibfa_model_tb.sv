// Testbench of the VIBFA model: drives x, CLK and PD and writes the record that the
// transistor benches write (time, clk, pd, x, valid, code bits).
`timescale 1ps / 1fs

module vibfa_model_tb;

    localparam real PeriodPs = 5000.0;
    localparam real Pi = 3.141592653589793;

    real        x;
    logic       clk, pd;
    logic [5:0] code;
    logic       valid;

    vibfa_model dut (.x(x), .clk(clk), .pd(pd), .code(code), .valid(valid));

    string mode, record_path, draws_path, points_path;
    int    record, draws, samples, lead_in, draw_count;
    real   signal_bin, amplitude, phase_deg, level, release_ns;

    // Record rows
    // One row just before and one at each rising edge carry the edge, in seconds.
    task automatic write_row();
        $fwrite(record, "%.6e %0d %0d %.6f %0d %0d %0d %0d %0d %0d %0d\n", $realtime * 1.0e-12, clk, pd, x,
                valid, code[0], code[1], code[2], code[3], code[4], code[5]);
    endtask

    // From 1 ps before a rising edge to 1 ps before the next
    task automatic clock_cycle();
        write_row();
        #1 clk = 1'b1;
        write_row();
        #(PeriodPs / 2) clk = 1'b0;
        #(PeriodPs / 2 - 1);
    endtask

    // Sine, with rising edges at 2.5 ns + k 5 ns as in the transistor bench
    task automatic run_sine();
        real frequency;
        frequency = signal_bin / 128.0 / (PeriodPs * 1.0e-12);
        fork
            forever begin
                x = 32.0 + amplitude * $sin(2.0 * Pi * frequency * $realtime * 1.0e-12 + phase_deg * Pi / 180.0);
                #10;
            end
            begin
                #250 pd = 1'b1;
                #250 pd = 1'b0;
                #(PeriodPs / 2 - 501);
                repeat (samples + lead_in + 2) clock_cycle();
            end
        join_any
        disable fork;
    endtask

    // Wake: PD released half-way between falling edges, DC input
    task automatic run_wake();
        x = level;
        pd = 1'b1;
        clk = 1'b0;
        fork
            #(release_ns * 1000.0) pd = 1'b0;
            begin
                #(PeriodPs / 2 - 1);
                repeat (samples) clock_cycle();
            end
        join
    endtask

    // Static points, one line of x and one of codes a mismatch draw
    // The model has no pole in this mode, so each code is that of the x set before its
    // edge. Four samples ahead let the reset synchroniser release first.
    task automatic run_points();
        int  ok, count, points_file;
        real position;
        real positions [$];
        int  codes [$];
        points_file = $fopen(points_path, "r");
        if (points_file == 0) $fatal(1, "vibfa_model_tb: cannot open %s", points_path);
        if (draws_path != "") begin
            draws = $fopen(draws_path, "r");
            if (draws == 0) $fatal(1, "vibfa_model_tb: cannot open %s", draws_path);
        end
        for (int draw = 0; draw < draw_count; draw++) begin
            if (draws_path != "") begin
                dut.load_draw(draws, ok);
                if (!ok) $fatal(1, "vibfa_model_tb: %s: draw %0d cut short", draws_path, draw);
            end
            if ($fscanf(points_file, "%d", count) != 1 || count < 1)
                $fatal(1, "vibfa_model_tb: %s: no point count for draw %0d", points_path, draw);
            positions.delete();
            for (int i = 0; i < count; i++) begin
                if ($fscanf(points_file, "%f", position) != 1)
                    $fatal(1, "vibfa_model_tb: %s: draw %0d cut short", points_path, draw);
                positions.push_back(position);
            end

            clk = 1'b0;
            pd = 1'b1;
            #1000 pd = 1'b0;
            codes.delete();
            for (int i = -4; i < count + 2; i++) begin
                x = positions[(i < 0) ? 0 : (i < count) ? i : count - 1];
                #(PeriodPs / 2) clk = 1'b1;
                codes.push_back(code);
                #(PeriodPs / 2) clk = 1'b0;
            end

            // the code read at edge i + 2 belongs to the sample of edge i
            for (int i = 0; i < count; i++)
                $fwrite(record, "%0d%s", codes[i + 6], (i + 1 < count) ? " " : "\n");
        end
    endtask

    initial begin
        x = 32.0;
        clk = 1'b0;
        pd = 1'b0;
        if (!$value$plusargs("mode=%s", mode)) $fatal(1, "vibfa_model_tb: no +mode=");
        if (!$value$plusargs("record=%s", record_path)) $fatal(1, "vibfa_model_tb: no +record=");
        if (!$value$plusargs("samples=%d", samples)) samples = 128;
        if (!$value$plusargs("lead_in=%d", lead_in)) lead_in = 8;
        if (!$value$plusargs("bin=%f", signal_bin)) signal_bin = 17;
        if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 30.21;
        if (!$value$plusargs("phase_deg=%f", phase_deg)) phase_deg = 0.0;
        if (!$value$plusargs("level=%f", level)) level = 40.5;
        if (!$value$plusargs("release_ns=%f", release_ns)) release_ns = 102.5;
        if (!$value$plusargs("points=%s", points_path)) points_path = "";
        if (!$value$plusargs("draw_count=%d", draw_count)) draw_count = 1;
        if (!$value$plusargs("draws=%s", draws_path)) draws_path = "";
        record = $fopen(record_path, "w");
        if (record == 0) $fatal(1, "vibfa_model_tb: cannot write %s", record_path);

        if (mode == "sine") begin
            $fwrite(record, "time clk pd x valid code0 code1 code2 code3 code4 code5\n");
            run_sine();
        end else if (mode == "wake") begin
            $fwrite(record, "time clk pd x valid code0 code1 code2 code3 code4 code5\n");
            run_wake();
        end else if (mode == "points") begin
            run_points();
        end else begin
            $fatal(1, "vibfa_model_tb: unknown mode %s", mode);
        end
        $fclose(record);
        $finish;
    end

endmodule
