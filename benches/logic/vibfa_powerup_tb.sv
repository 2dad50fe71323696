// Power-up, a calibration and a later burst of the logic top in Icarus, for the
// datasheet's timing diagram. Every change of PD, CAL, CALMODE and VALID is
// printed as "edge TIME_NS NAME VALUE".
`timescale 1ps / 1fs

module vibfa_powerup_tb;

    localparam real PeriodPs = 5000.0;

    logic              clk = 1'b0;
    logic              pd = 1'b1;
    logic              cal = 1'b1;
    logic [11:0]       fine = 12'b1010_1010_1010;
    logic [4:0]        coarse = 5'b10101;
    wire  [5:0]        code;
    wire               valid;
    wire               calmode;
    wire  [16:0][6:0]  trim;

    vibfa_logic logic_top (.*);

    // rising edges at 2.5 ns + 5 ns * k
    initial begin
        #(PeriodPs / 2);
        forever begin
            clk = 1'b1;
            #(PeriodPs / 2) clk = 1'b0;
            #(PeriodPs / 2);
        end
    end

    always @(pd) $display("edge %0.3f pd %b", $realtime / 1000.0, pd);
    always @(cal) $display("edge %0.3f cal %b", $realtime / 1000.0, cal);
    always @(calmode) $display("edge %0.3f calmode %b", $realtime / 1000.0, calmode);
    always @(valid) $display("edge %0.3f valid %b", $realtime / 1000.0, valid);

    initial begin
        $display("edge 0.000 pd 1");
        $display("edge 0.000 cal 1");

        // CAL falls while PD is still high: the calibration becomes pending
        #21000 cal = 1'b0;

        // first release: wake-up count, calibration, then VALID
        #30000 pd = 1'b0;
        @(posedge valid);
        repeat (20) @(posedge clk);

        // end of the burst, and the next one: the trims are held
        #1000 pd = 1'b1;
        #100000 pd = 1'b0;
        @(posedge valid);
        repeat (20) @(posedge clk);
        $display("end %0.3f", $realtime / 1000.0);
        $finish;
    end

endmodule
