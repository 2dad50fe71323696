// Power-up and reset of the logic top in Icarus
`timescale 1ps / 1fs

// We run the logic top alone rather than the model: the model's comparator word starts
// at zero, while here the comparator outputs are unknown until the first decision after
// each release, as the SR latches are at power-up. PD and CAL start unknown and are both
// asserted at 1 ns. Every output bit is then read 1 ps after every clock edge and after
// each change of PD or CAL, and unknown_outputs counts the bits (of code[5:0], valid,
// calmode and the 119 trim bits) found X or Z at least once.
module vibfa_reset_tb;

    localparam real PeriodPs = 5000.0;
    localparam real DecisionPs = 1500.0;
    localparam int  Channels = 17;
    localparam int  Outputs = 8 + 7 * Channels;

    logic              clk = 1'b0;
    logic              clock_on = 1'b1;
    logic              pd, cal;
    logic [11:0]       fine = 'x;
    logic [4:0]        coarse = 'x;
    wire  [5:0]        code;
    wire               valid;
    wire               calmode;
    wire  [16:0][6:0]  trim;
    wire  [118:0]      trims;

    // Icarus takes no variable index into a packed array of a net.
    assign trims = trim;

    vibfa_logic logic_top (
        .clk     (clk),
        .pd      (pd),
        .cal     (cal),
        .fine    (fine),
        .coarse  (coarse),
        .code    (code),
        .valid   (valid),
        .calmode (calmode),
        .trim    (trim)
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
    bit unknown [Outputs];
    int samples = 0;

    // Icarus reports a concatenation of nets as unknown, so each bit is read alone.
    function automatic bit is_unknown(input logic value);
        return value !== 1'b0 && value !== 1'b1;
    endfunction

    task automatic note(input int index, input logic value, input string name, input string when);
        if (is_unknown(value) && !unknown[index]) begin
            unknown[index] = 1'b1;
            $display("UNKNOWN at %0.0f ps (%s): %s = %b", $realtime, when, name, value);
        end
    endtask

    task automatic sample(input string when);
        samples++;
        for (int b = 0; b < 6; b++) note(b, code[b], $sformatf("code[%0d]", b), when);
        note(6, valid, "valid", when);
        note(7, calmode, "calmode", when);
        for (int j = 0; j < Channels; j++)
            for (int b = 0; b < 7; b++)
                note(8 + 7 * j + b, trims[7 * j + b], $sformatf("trim[%0d][%0d]", j, b), when);
    endtask

    always @(posedge clk or negedge clk) if (checking) #1 sample("clock edge");
    always @(pd) if (checking) #1 sample("PD change");
    always @(cal) if (checking) #1 sample("CAL change");

    // Comparator words of an ideal front end at x
    function automatic logic [11:0] fine_bits(input real x);
        for (int j = 0; j < 12; j++)
            fine_bits[j] = (int'($floor((x - j) / 12.0)) % 2 == 0);
    endfunction

    function automatic logic [4:0] coarse_bits(input real x);
        for (int k = 1; k <= 5; k++)
            coarse_bits[k - 1] = (x > 12.0 * k);
    endfunction

    // With the inputs shorted, comparator j decides 1 while its trim is below offset[j].
    real offset [Channels] = '{3.5, 17.5, 30.5, 44.5, 58.5, 63.5, 64.5, 70.5, 84.5, 99.5, 111.5,
                               124.5, 0.5, 127.5, 50.5, 77.5, 92.5};

    function automatic logic [16:0] calibration_bits();
        for (int j = 0; j < Channels; j++)
            calibration_bits[j] = offset[j] > real'(trims[7 * j +: 7]);
    endfunction

    // The comparators answer DecisionPs after each rising edge while PD is low.
    real x = 37.5;

    always @(posedge clk) begin
        if (pd === 1'b0) begin
            #(DecisionPs);
            if (calmode === 1'b1) {coarse, fine} = calibration_bits();
            else begin
                fine = fine_bits(x);
                coarse = coarse_bits(x);
            end
        end
    end

    task automatic release_pd(input real after_rising_ps, input int cycles);
        @(posedge clk);
        #(after_rising_ps) pd = 1'b0;
        repeat (cycles) @(negedge clk);
    endtask

    // Unknown comparator outputs after a power-down
    task automatic power_down();
        pd = 1'b1;
        fine = 'x;
        coarse = 'x;
    endtask

    // Calibrations run to their end
    int calibrations = 0;

    always @(negedge calmode) if (checking && pd === 1'b0 && cal === 1'b0) calibrations++;

    int unknown_outputs;

    initial begin
        foreach (unknown[b]) unknown[b] = 1'b0;

        // Power-up with PD and CAL asserted
        #1000 checking = 1'b1;
        pd = 1'b1;
        cal = 1'b1;
        repeat (6) @(posedge clk);

        // CAL held high: the converter wakes with zero correction
        release_pd(1200.0, 20);
        x = 5.2;
        repeat (4) @(posedge clk);

        // CAL released in power-down; the calibration runs after the release
        #700 power_down();
        repeat (3) @(posedge clk);
        #400 cal = 1'b0;
        repeat (3) @(posedge clk);
        x = 63.7;
        release_pd(1200.0, 220);

        // Power-down with unknown comparator outputs, released in the low phase
        #700 power_down();
        repeat (5) @(posedge clk);
        x = 26.9;
        release_pd(3000.0, 20);

        // A calibration cut short by PD, released with the clock stopped
        #300 cal = 1'b1;
        #1000 cal = 1'b0;
        repeat (80) @(negedge clk);
        #300 power_down();
        repeat (2) @(negedge clk);
        clock_on = 1'b0;
        #(4 * PeriodPs) pd = 1'b0;
        #(2 * PeriodPs) clock_on = 1'b1;
        repeat (220) @(negedge clk);

        // CAL raised and released with the clock stopped
        clock_on = 1'b0;
        #(2 * PeriodPs) cal = 1'b1;
        #(2 * PeriodPs) cal = 1'b0;
        #(2 * PeriodPs) clock_on = 1'b1;
        x = 49.1;
        repeat (220) @(negedge clk);

        // Power-down with the clock stopped, released before it restarts
        #300 power_down();
        repeat (2) @(negedge clk);
        clock_on = 1'b0;
        #(4 * PeriodPs) pd = 1'b0;
        #(2 * PeriodPs) clock_on = 1'b1;
        repeat (20) @(negedge clk);

        unknown_outputs = 0;
        foreach (unknown[b]) unknown_outputs += unknown[b];
        $display("calibrations = %0d", calibrations);
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
