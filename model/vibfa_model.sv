// VIBFA as a real-number model. The input passes the preamps' pole, and each of the seventeen
// comparator inputs is then a static function of it, read from a DC sweep of the transistor
// front end, scaled by the bias coming up after power-down and passed through the folders' pole
// and the two poles of the comparator's gain stages. Each comparator samples its input plus its
// offset on the rising clock edge and answers after a regeneration delay that grows as the input
// shrinks. The words drive the RTL encoder itself.
`timescale 1ps / 1fs

module vibfa_model #(
    parameter int MAX_POINTS = 2048,
    parameter int MAX_CROSSINGS = 8
) (
    input  real        x,
    input  logic       clk,
    input  logic       pd,
    output logic [5:0] code,
    output logic       valid
);

    // Channels 0 to 11 are the fine signals, 12 to 16 the coarse ones
    localparam int Channels = 17;

    // Front end: transfer[j][i] is channel j at x = grid_start + i * grid_step
    real grid_start, grid_step;
    int  grid_points;
    real transfer [Channels][MAX_POINTS];
    real input_pole_hz, fold_pole_hz, comparator_pole_hz;
    bit  dynamic;
    real wake_delay_ns, wake_tau_ns;

    // Mismatch: each zero crossing of a channel moves by its own shift in x
    real crossing_x [Channels][MAX_CROSSINGS];
    int  crossing_count [Channels];
    real shift_lsb [Channels][MAX_CROSSINGS];
    bit  shifted;

    // Comparators: delay = decision_ns + regeneration_ns * ln(reference_mv / |input|)
    real offset_v [Channels];
    real decision_ns, regeneration_ns, reference_mv;

    real input_x;
    real fold_v [Channels], stage_v [Channels], channel_v [Channels];
    real step_ps;
    realtime release_time;
    logic [Channels-1:0] word;

    // Parameter file
    // One header line (grid start, step and points; the input, fold and comparator poles;
    // wake delay and time constant; decision delay, regeneration constant and its reference
    // input), the seventeen offsets, then one line of seventeen channel voltages for each
    // grid point. A pole of 0 is left out.
    task automatic load(input string path);
        int  file, count, j, i;
        real value;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "vibfa_model: cannot open %s", path);
        count = $fscanf(file, "%f %f %d %f %f %f %f %f %f %f %f", grid_start, grid_step, grid_points,
                        input_pole_hz, fold_pole_hz, comparator_pole_hz, wake_delay_ns, wake_tau_ns,
                        decision_ns, regeneration_ns, reference_mv);
        if (count != 11) $fatal(1, "vibfa_model: %s: header has %0d of 11 values", path, count);
        dynamic = input_pole_hz > 0.0 || fold_pole_hz > 0.0 || comparator_pole_hz > 0.0;
        if (grid_points < 2 || grid_points > MAX_POINTS || grid_step <= 0)
            $fatal(1, "vibfa_model: %s: grid of %0d points, step %g", path, grid_points, grid_step);
        for (j = 0; j < Channels; j++) begin
            if ($fscanf(file, "%f", value) != 1) $fatal(1, "vibfa_model: %s: offsets cut short", path);
            offset_v[j] = value;
        end
        for (i = 0; i < grid_points; i++)
            for (j = 0; j < Channels; j++) begin
                if ($fscanf(file, "%f", value) != 1)
                    $fatal(1, "vibfa_model: %s: transfer cut short at point %0d", path, i);
                transfer[j][i] = value;
            end
        $fclose(file);
        find_crossings();
        clear_shifts();
    endtask

    task automatic find_crossings();
        int j, i;
        for (j = 0; j < Channels; j++) begin
            crossing_count[j] = 0;
            for (i = 0; i + 1 < grid_points; i++)
                if ((transfer[j][i] < 0.0) != (transfer[j][i + 1] < 0.0) && crossing_count[j] < MAX_CROSSINGS) begin
                    crossing_x[j][crossing_count[j]] = grid_start + grid_step *
                        (i + transfer[j][i] / (transfer[j][i] - transfer[j][i + 1]));
                    crossing_count[j]++;
                end
        end
    endtask

    task automatic clear_shifts();
        shifted = 1'b0;
        for (int j = 0; j < Channels; j++)
            for (int m = 0; m < MAX_CROSSINGS; m++)
                shift_lsb[j][m] = 0.0;
    endtask

    // One mismatch draw: seventeen offsets in V, then MAX_CROSSINGS shifts in LSB for each
    // channel, applied to its crossings in order of x
    task automatic load_draw(input int file, output int ok);
        real value;
        ok = 1;
        for (int j = 0; j < Channels; j++) begin
            if ($fscanf(file, "%f", value) != 1) ok = 0;
            offset_v[j] = value;
        end
        for (int j = 0; j < Channels; j++)
            for (int m = 0; m < MAX_CROSSINGS; m++) begin
                if ($fscanf(file, "%f", value) != 1) ok = 0;
                shift_lsb[j][m] = value;
                if (value != 0.0) shifted = 1'b1;
            end
    endtask

    // Static transfer
    // Near each crossing the channel is read at x less that crossing's shift, so the
    // crossing moves and the slope stays.
    function automatic real static_v(int j, real position);
        real shift, distance, nearest, index, fraction;
        int  below;
        shift = 0.0;
        nearest = 1.0e9;
        if (shifted) for (int m = 0; m < crossing_count[j]; m++) begin
            distance = (position > crossing_x[j][m]) ? position - crossing_x[j][m] : crossing_x[j][m] - position;
            if (distance < nearest) begin
                nearest = distance;
                shift = shift_lsb[j][m];
            end
        end
        index = (position - shift - grid_start) / grid_step;
        if (index <= 0.0) return transfer[j][0];
        if (index >= grid_points - 1) return transfer[j][grid_points - 1];
        below = int'($floor(index));
        fraction = index - below;
        return transfer[j][below] + fraction * (transfer[j][below + 1] - transfer[j][below]);
    endfunction

    // Bias after power-down
    function automatic real bias_share(realtime now);
        real elapsed_ns;
        if (pd) return 0.0;
        if (wake_tau_ns <= 0.0) return 1.0;
        elapsed_ns = (now - release_time) / 1000.0 - wake_delay_ns;
        if (elapsed_ns <= 0.0) return 0.0;
        return 1.0 - $exp(-elapsed_ns / wake_tau_ns);
    endfunction

    initial release_time = 0;
    always @(negedge pd) release_time = $realtime;

    // Front end
    // Each pole is stepped exactly for a constant input over the step. With no pole at all the
    // channels follow x at once, for static sweeps.
    function automatic real step_share(real pole);
        if (pole <= 0.0) return 1.0;
        return 1.0 - $exp(-2.0 * 3.141592653589793 * pole * step_ps * 1.0e-12);
    endfunction

    initial begin
        string path;
        real   input_share, fold_share, comparator_share, bias;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "vibfa_model: no +params=FILE");
        load(path);
        if (!$value$plusargs("step_ps=%f", step_ps)) step_ps = 20.0;
        for (int j = 0; j < Channels; j++) begin
            fold_v[j] = 0.0;
            stage_v[j] = 0.0;
            channel_v[j] = 0.0;
        end
        input_x = x;
        if (dynamic) begin
            input_share = step_share(input_pole_hz);
            fold_share = step_share(fold_pole_hz);
            comparator_share = step_share(comparator_pole_hz);
            forever begin
                #(step_ps);
                input_x += input_share * (x - input_x);
                bias = bias_share($realtime);
                for (int j = 0; j < Channels; j++) begin
                    fold_v[j] += fold_share * (bias * static_v(j, input_x) - fold_v[j]);
                    stage_v[j] += comparator_share * (fold_v[j] - stage_v[j]);
                    channel_v[j] += comparator_share * (stage_v[j] - channel_v[j]);
                end
            end
        end
    end

    // Comparators
    // They sample on the rising edge. The clock buffer holds them in precharge while PD
    // is high, and each SR latch keeps its last decision until a new one arrives.
    function automatic real decision_delay_ps(real input_v);
        real magnitude_mv;
        magnitude_mv = 1.0e3 * ((input_v < 0.0) ? -input_v : input_v);
        if (magnitude_mv < 1.0e-6) magnitude_mv = 1.0e-6;
        if (magnitude_mv >= reference_mv) return 1.0e3 * decision_ns;
        return 1.0e3 * (decision_ns + regeneration_ns * $ln(reference_mv / magnitude_mv));
    endfunction

    initial word = '0;

    always @(posedge clk) begin
        real input_v;
        if (!pd) begin
            for (int j = 0; j < Channels; j++) begin
                input_v = (dynamic ? channel_v[j] : bias_share($realtime) * static_v(j, x)) + offset_v[j];
                word[j] <= #(decision_delay_ps(input_v)) (input_v > 0.0);
            end
        end
    end

    // Encoder
    vibfa_encoder encoder (
        .clk    (clk),
        .pd     (pd),
        .fine   (word[11:0]),
        .coarse (word[16:12]),
        .code   (code),
        .valid  (valid)
    );

endmodule
