// Offset calibration of the comparators. With their inputs shorted (CALMODE) we find every
// trim code at once by successive approximation over the signed range in offset binary, where
// code 2^(TRIM_BITS-1) is zero correction. For each bit from the MSB the trial code settles,
// and a majority of the decisions captured on the falling edge keeps the bit when it is 1,
// because a 1 means that the trip point is still below zero. Only CAL clears the codes and
// the pending flag, so a power-down holds them.

module vibfa_calibration #(
    parameter int CHANNELS = 17,
    parameter int TRIM_BITS = 7,
    // as the encoder's count, so that the search starts on a settled fold bias line
    parameter int WAKE_CYCLES = 12,
    // S: the first counted decision comes 1.5 clocks (7.5 ns) after the edge that changes
    // a trial code, and the flow delivers the code within half a clock. The 5 ns or more
    // that are left are several time constants of the two gain stages (18 kOhm loads). Even
    // the whole path from the converter's input to the StrongARM has 159 MHz (bandwidth bench).
    parameter int SETTLE_CYCLES = 2,
    // V: with 0.3 mV rms of comparator noise at the input and a 0.25 mV step, one decision
    // one step from the threshold is wrong 20% of the time and a majority of 23 is wrong
    // 7e-4 of the time, so a wrong majority costs more than one step only rarely. V must
    // be odd.
    parameter int VOTES = 23,
    // W: after CALMODE falls the first stage takes a few ns to leave the shorted input, so
    // the encoder is released only after two clocks and never counts a word from that step.
    parameter int END_CYCLES = 2
) (
    input  logic                               clk,
    input  logic                               pd,
    input  logic                               cal,
    input  logic [CHANNELS-1:0]                decision,
    output logic [CHANNELS-1:0][TRIM_BITS-1:0] trim,
    output logic                               calmode,
    output logic                               hold_encoder
);

    localparam logic [TRIM_BITS-1:0] Zero = 1 << (TRIM_BITS - 1);
    localparam int BitCycles = SETTLE_CYCLES + VOTES;
    localparam int Majority = (VOTES + 1) / 2;
    localparam int CountLimit = (BitCycles > WAKE_CYCLES) ? BitCycles : WAKE_CYCLES;
    localparam int CountWidth = $clog2(((CountLimit > END_CYCLES) ? CountLimit : END_CYCLES) + 1);
    localparam int VoteWidth = $clog2(VOTES + 1);

    typedef enum logic [1:0] {Waking, Searching, Ending, Idle} phase_t;

    // CAL released
    logic [1:0] cal_sync;

    always_ff @(negedge clk or posedge cal) begin
        if (cal) cal_sync <= '0;
        else     cal_sync <= {cal_sync[0], 1'b1};
    end

    // Engine reset, held by CAL or PD
    logic       stop;
    logic [1:0] run_sync;
    logic       reset;

    assign stop = cal | pd;

    always_ff @(negedge clk or posedge stop) begin
        if (stop) run_sync <= '0;
        else      run_sync <= {run_sync[0], 1'b1};
    end

    assign reset = ~run_sync[1];

    // Sequence
    phase_t                             phase;
    logic [CountWidth-1:0]              count;
    logic [TRIM_BITS-1:0]               trial;
    logic [CHANNELS-1:0]                word;
    logic [CHANNELS-1:0][VoteWidth-1:0] votes;
    logic                               active;
    logic                               pending;
    logic                               start, counting, decide;

    assign start = phase == Waking && count == CountWidth'(WAKE_CYCLES - 1);
    assign counting = phase == Searching && count >= CountWidth'(SETTLE_CYCLES);
    assign decide = phase == Searching && count == CountWidth'(BitCycles - 1);

    // Progress flags
    // They pick zero correction for the trims, whose path to the pins is half a clock,
    // so they stay on CLK rather than behind the engine's clock gate. They change only
    // on edges that the engine sees as well.
    always_ff @(negedge clk or posedge cal) begin
        if (cal)                      pending <= 1'b1;
        else if (decide && trial[0])  pending <= 1'b0;
    end

    always_ff @(negedge clk or posedge reset) begin
        if (reset)                    active <= 1'b0;
        else if (start)               active <= 1'b1;
        else if (phase == Ending && count == CountWidth'(END_CYCLES - 1))
                                      active <= 1'b0;
    end

    // Engine clock
    // The search and the codes can change only while a calibration is pending or running
    // and the engine is out of reset, so their clock is stopped otherwise: with CAL high,
    // during PD and once a calibration has ended. The enable comes from falling-edge
    // registers on CLK.
    logic engine_clk;

    vibfa_clock_gate engine_gate (
        .clk    (clk),
        .enable (run_sync[1] & (pending | active)),
        .gated  (engine_clk)
    );

    // The engine is clocked in Waking only while a calibration is pending.
    always_ff @(negedge engine_clk or posedge reset) begin
        if (reset) begin
            phase   <= Waking;
            count   <= '0;
            trial   <= '0;
            word    <= '0;
            votes   <= '0;
            calmode <= 1'b0;
        end else begin
            count <= count + 1'b1;
            case (phase)
                Waking:
                    if (start) begin
                        count <= '0;
                        phase <= Searching;
                        calmode <= 1'b1;
                        trial <= Zero;
                        votes <= '0;
                    end
                Searching: begin
                    word <= decision;
                    if (decide) begin
                        count <= '0;
                        votes <= '0;
                        trial <= trial >> 1;
                        if (trial[0]) begin
                            phase <= Ending;
                            calmode <= 1'b0;
                        end
                    end else if (counting) begin
                        for (int j = 0; j < CHANNELS; j++)
                            votes[j] <= votes[j] + VoteWidth'(word[j]);
                    end
                end
                Ending:
                    if (count == CountWidth'(END_CYCLES - 1))
                        phase <= Idle;
                default:
                    count <= count;
            endcase
        end
    end

    // Majority, the last decision taken straight from the capture register
    logic [CHANNELS-1:0] keep;

    always_comb begin
        for (int j = 0; j < CHANNELS; j++)
            keep[j] = ({1'b0, votes[j]} + (VoteWidth + 1)'(word[j])) >= (VoteWidth + 1)'(Majority);
    end

    // Trim codes
    logic [CHANNELS-1:0][TRIM_BITS-1:0] code;

    always_ff @(negedge engine_clk or posedge cal) begin
        if (cal)
            code <= {CHANNELS{Zero}};
        else if (start)
            code <= {CHANNELS{Zero}};
        else if (decide)
            for (int j = 0; j < CHANNELS; j++)
                code[j] <= (keep[j] ? code[j] : code[j] & ~trial) | (trial >> 1);
    end

    // A calibration cut short by PD leaves zero correction. pending falls at the last
    // decision and active END_CYCLES later, so the select never changes with the codes.
    always_comb begin
        for (int j = 0; j < CHANNELS; j++)
            trim[j] = (pending && !active) ? Zero : code[j];
    end

    // Encoder hold
    // It keeps the encoder in power-down from CAL's release to the end of the settling
    // after a calibration. It follows the synchronised release of CAL, because CAL can fall
    // at any time, and it is cleared by CAL itself so that CAL held high converts.
    always_ff @(negedge clk or posedge cal) begin
        if (cal) hold_encoder <= 1'b0;
        else     hold_encoder <= cal_sync[1]
                                 && (pending || (phase == Ending && count != CountWidth'(END_CYCLES - 1)));
    end

endmodule
