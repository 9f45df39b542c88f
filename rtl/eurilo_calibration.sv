// Sign-LMS DTC gain calibration

module eurilo_calibration (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              hold,
    input  logic              calibrate,
    input  logic              lock,
    input  logic              fresh,
    input  logic              enable,
    input  logic              track_enable,
    input  logic [15:0]       reset_word,
    input  logic [15:0]       step,
    input  logic [15:0]       fine_gain,
    input  logic [4:0]        nint,
    input  logic [15:0]       nfrac,
    input  logic signed [6:0] error,
    input  logic              valid,
    input  logic [15:0]       residue,
    input  logic [7:0]        fine,
    input  logic [20:0]       integral,
    output logic [15:0]       gain,
    output logic [15:0]       nfrac_used,
    output logic [11:0]       scale,
    output logic              done,
    output logic              failed,
    output logic              shifted
);

    // The word is Q8.12 DTC steps per DCO period. It must stay inside
    // 16.0 to 127.0, because above 127 the code cannot span one period.
    localparam logic [19:0]        WORD_MIN       = 20'd16 << 12;
    localparam logic [19:0]        WORD_MAX       = 20'd127 << 12;
    localparam logic [15:0]        NEAR_INTEGER   = 16'd4096;
    localparam logic [15:0]        HALF           = 16'h8000;
    localparam int                 WINDOW_UPDATES = 256;
    localparam int                 CONVERGED_NET  = 16;
    localparam int                 FAST_WINDOWS   = 32;
    localparam int                 SHIFT_CODES    = 128;
    localparam int                 SHIFT_TIMEOUT  = 2048;
    localparam int                 GEAR_RUN       = 12;
    localparam logic [11:0]        SCALE_ONE      = 12'd1024;
    localparam logic signed [20:0] SETTLED_MOVE   = 21'sd256;
    localparam logic signed [21:0] HALF_DRIFT     = 22'sd65536;

    typedef enum logic [3:0] {
        IDLE, SHIFT, FAST, FAIL, RATIO, RATIO_WAIT, RETURN, SCALE, SCALE_WAIT, DONE, TRACK
    } state_t;

    state_t state;

    logic [19:0]        word;
    logic [19:0]        memory;
    logic               memory_valid;
    logic [19:0]        start_word;
    logic [15:0]        word_rounded;
    logic               near;
    logic               near_half;
    logic               shifting;
    logic [15:0]        shifted_value;
    logic               jumped;
    logic [9:0]         track_wait;
    logic [4:0]         mean_shift;
    logic               shift_up;
    logic [15:0]        frac_shifted;
    logic               saturated;
    logic               acquiring;
    logic [3:0]         run_length;
    logic               run_up;
    logic               geared;

    // Residue aligned with the conversion read at this edge
    logic [15:0]        residue_delay1;
    logic [15:0]        residue_delay2;
    logic [15:0]        residue_delay3;
    logic               moved;
    logic               residue_high;

    // Update and convergence bookkeeping
    logic               update;
    logic               up;
    logic [19:0]        step_used;
    logic [19:0]        word_next;
    logic               at_end;
    logic [7:0]         update_count;
    logic [27:0]        word_sum;
    logic [27:0]        word_sum_next;
    logic [19:0]        window_mean;
    logic signed [9:0]  net;
    logic signed [9:0]  net_next;
    logic               quiet_window;
    logic [5:0]         window_count;
    logic [11:0]        wait_count;
    logic [7:0]         quiet_count;

    // Average after a shifted start-up
    logic               averaging;

    // Phase absorbed by the loop in lock
    logic [23:0]        fine_mean;
    logic [7:0]         fine_last;
    logic signed [24:0] mean_difference;
    logic signed [16:0] deviation;
    logic signed [33:0] deviation_product;
    logic signed [31:0] absorbed;
    logic signed [33:0] absorbed_sum;
    logic signed [31:0] absorbed_next;
    logic signed [32:0] error_rebuilt;
    logic signed [32:0] rebuilt_mean;
    logic signed [32:0] error_centred;
    logic signed [25:0] contribution;

    // Correlation in lock
    logic [15:0]        residue_pair;
    logic [15:0]        regressor;
    logic [22:0]        regressor_mean;
    logic signed [16:0] regressor_deviation;
    logic signed [10:0] regressor_sample;
    logic signed [9:0]  error_sample;
    logic [20:0]        integral_start;
    logic signed [21:0] integral_drift;
    logic               half_hold;
    logic               track_sampled;
    logic               track_multiplied;
    logic signed [9:0]  track_error;
    logic signed [10:0] track_deviation;
    logic signed [20:0] track_product;
    logic [31:0]        track_sum;
    logic [11:0]        track_low;
    logic [19:0]        window_start;
    logic signed [20:0] window_move;

    // Divider for the period ratio and the alpha-beta scale
    logic               divide_start;
    logic [31:0]        dividend;
    logic [20:0]        divisor;
    logic [31:0]        quotient;
    logic               divide_busy;

    assign start_word   = memory_valid ? memory : {reset_word, 4'd0};
    assign word_rounded = 16'((word + 20'd8) >> 4);
    assign near_half    = nfrac > HALF - NEAR_INTEGER && nfrac < HALF + NEAR_INTEGER;
    assign near         = nfrac < NEAR_INTEGER || nfrac > 16'(17'h10000 - 17'(NEAR_INTEGER)) || near_half;
    assign saturated    = error == 7'sd33 || error == -7'sd33;

    // Band search runs at the reset word
    assign gain = hold ? reset_word : word_rounded;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            residue_delay1 <= '0;
            residue_delay2 <= '0;
            residue_delay3 <= '0;
            fine_last      <= 8'd128;
        end else begin
            residue_delay1 <= residue;
            residue_delay2 <= residue_delay1;
            residue_delay3 <= residue_delay2;
            fine_last      <= fine;
        end
    end

    assign moved        = residue_delay2 != residue_delay3;
    assign residue_high = residue_delay2[15];

    // Rebuild the phase error in lock: the TDC code plus the phase the
    // loop took out, the running sum of the fine code's deviation from its
    // mean times the fine gain. The sum leaks with a 512-cycle constant, so
    // an error in the mean leaves a small offset instead of a ramp. The
    // mean starts from the filter's integrator, because the fine code
    // itself is too noisy to start from.
    assign mean_difference   = $signed({1'b0, fine_mean}) - $signed({1'b0, fine_last, 16'd0});
    assign deviation         = 17'(mean_difference >>> 8);
    assign deviation_product = 34'(deviation) * $signed({18'd0, fine_gain});
    assign contribution      = 26'(deviation_product >>> 8);
    assign absorbed_sum      = 34'(absorbed) - 34'(absorbed >>> 9) + 34'(contribution);

    // Keep the sum within +-2^30
    assign absorbed_next = absorbed_sum > 34'sh0_4000_0000  ? 32'sh4000_0000
                         : absorbed_sum < -34'sh0_4000_0000 ? -32'sh4000_0000
                         :                                    absorbed_sum[31:0];
    assign error_rebuilt = 33'($signed({error, 16'd0})) + 33'(absorbed_next);

    // Take off a 128-cycle average of the rebuilt error
    assign error_centred = error_rebuilt - rebuilt_mean;

    // Rebuilt error in half TDC steps, Q4.5, rounded and held within 16
    assign error_sample = error_centred > 33'sd1047552  ? 10'sd511
                        : error_centred < -33'sd1047552 ? -10'sd511
                        :                                 10'((error_centred + 33'sd1024) >>> 11);

    // The regressor is the residue less its own 128-cycle average, so a
    // slow drift or offset of the rebuilt error never correlates with it.
    // The two-cycle average leaves out the part at half the reference
    // rate. Near one half each of the two residue classes sees its own
    // fixed lattice of DTC steps, and the TDC, a sign detector in lock,
    // reads the difference of their skews as a gain error. At exactly one
    // half that part is all there is, so the residue is used as it is.
    assign residue_pair        = 16'(({1'b0, residue_delay2} + {1'b0, residue_delay3}) >> 1);
    assign regressor           = nfrac == HALF ? residue_delay2 : residue_pair;
    assign regressor_deviation = $signed({1'b0, regressor}) - $signed({1'b0, regressor_mean[22:7]});
    assign regressor_sample    = 11'((regressor_deviation + 17'sd32) >>> 6);

    // Hold the start-up word at exactly one half until the DCO has moved by
    // more than 8 fine codes since lock. The lattice leaves the word there
    // uncertain by up to 2%, while the shifted start-up is within a few
    // tenths, so only a supply or temperature change is worth following.
    assign integral_drift = $signed({1'b0, integral}) - $signed({1'b0, integral_start});
    assign half_hold      = nfrac == HALF && integral_drift <= HALF_DRIFT && integral_drift >= -HALF_DRIFT;

    // Step in lock: 1/256 DTC step for each half TDC step of rebuilt error
    // and each DCO period of regressor deviation, kept in Q8.24
    assign track_sum = {word, track_low} + (32'(track_product) <<< 1);

    // The mean settles faster for the first 1024 cycles in lock, while the
    // word is left alone
    assign mean_shift = track_wait != '0 ? 5'd8 : 5'd12;

    // A step of the DCO frequency moves the fine code far from its mean, and
    // the mean would take thousands of cycles to follow, so start again
    assign jumped = $signed({1'b0, integral, 3'd0}) - $signed({1'b0, fine_mean}) > 25'sd131072
                 || $signed({1'b0, fine_mean}) - $signed({1'b0, integral, 3'd0}) > 25'sd131072;

    // The fraction in use follows every commit one fb edge later, so NINT,
    // which reaches the modulator one edge after it, pairs with its carries
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            nfrac_used <= 16'h8000;
        else
            nfrac_used <= shifting ? shifted_value : nfrac;
    end

    // Acquisition: the loop is closed but calibration has not started yet.
    // Fast steps are taken here too, because a word far from the right one
    // leaves the cancelled residue wider than the TDC's range, and the
    // saturated conversions would then never fall as pull-in progresses.
    // The sign of an error is uncorrelated with the residue during pull-in,
    // so the pull-in itself moves the word only by a random walk.
    assign acquiring = !hold && !calibrate && enable;

    // Sign-LMS step: a late fb at a high residue means too little delay
    always_comb begin
        update = 1'b0;
        up     = 1'b0;
        if (state == FAST || state == SHIFT || acquiring) begin
            update = valid && moved;
            up     = (error > 0) == residue_high;
        end else if (state == TRACK) begin
            update = track_multiplied;
        end
    end

    // A long run of updates in one direction means the word is far from its
    // value, so the step grows four times until the run breaks. At the right
    // word a run of 12 comes about once in 2000 updates.
    assign geared       = run_length == 4'(GEAR_RUN);
    assign step_used    = geared ? {2'd0, step, 2'd0} : {4'd0, step};
    assign word_next    = state == TRACK ? track_sum[31:12]
                        : up             ? word + step_used
                        :                  word - step_used;
    assign at_end       = word_next >= WORD_MAX || word_next <= WORD_MIN;
    assign net_next     = up ? net + 10'sd1 : net - 10'sd1;
    assign quiet_window = net_next <= 10'(CONVERGED_NET) && net_next >= -10'(CONVERGED_NET);

    // The word wanders by a few steps around its best value, so a converged
    // window gives its mean rather than its last value
    assign word_sum_next = word_sum + {8'd0, word_next};
    assign window_mean   = word_sum_next[27:8];

    // After a shifted start-up nothing refines the word in lock at exactly
    // one half or a few LSB from an integer, so the word is the mean of the
    // window after the first converged one, whose own mean may still lag
    // the approach. (Up to four windows after it made the cold start at ss
    // take over 20 us.)

    // Distance the word has moved over a tracking window
    assign window_move = $signed({1'b0, word_next}) - $signed({1'b0, window_start});

    // Fraction 1/16 further from the integer or from one half
    assign shift_up     = near_half ? nfrac >= HALF : nfrac < HALF;
    assign frac_shifted = shift_up ? nfrac + NEAR_INTEGER : nfrac - NEAR_INTEGER;

    // Sample, then multiply, so the word moves two fb edges after the
    // conversion and no path holds more than the multiplier
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            track_sampled    <= 1'b0;
            track_multiplied <= 1'b0;
            track_error      <= '0;
            track_deviation  <= '0;
            track_product    <= '0;
        end else begin
            track_sampled    <= state == TRACK && calibrate && !hold && valid && !jumped
                             && track_wait == '0 && !half_hold;
            track_multiplied <= track_sampled && state == TRACK;
            track_error      <= error_sample;
            track_deviation  <= regressor_sample;
            track_product    <= 21'(track_error) * 21'(track_deviation);
        end
    end

    // Length of the present run of updates in one direction, outside tracking
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            run_length <= '0;
            run_up     <= 1'b0;
        end else if (fresh || hold || state == TRACK) begin
            run_length <= '0;
        end else if (update) begin
            run_up     <= up;
            run_length <= up != run_up ? 4'd0 : geared ? run_length : run_length + 1'b1;
        end
    end

    // Divider inputs by state
    always_comb begin
        if (state == RATIO || state == RATIO_WAIT) begin
            dividend = {word, 12'd0};
            divisor  = {nint, nfrac};
        end else begin
            dividend = {6'd0, reset_word, 10'd0};
            divisor  = {5'd0, word_rounded};
        end
    end

    assign divide_start = state == RATIO || state == SCALE;

    eurilo_divider #(
        .DIVIDEND (32),
        .DIVISOR  (21)
    ) divider (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (divide_start),
        .dividend (dividend),
        .divisor  (divisor),
        .quotient (quotient),
        .busy     (divide_busy)
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= IDLE;
            word           <= {16'h3E00, 4'd0};
            memory         <= '0;
            memory_valid   <= 1'b0;
            shifting       <= 1'b0;
            shifted_value  <= 16'h8000;
            scale          <= SCALE_ONE;
            done           <= 1'b0;
            failed         <= 1'b0;
            shifted        <= 1'b0;
            update_count   <= '0;
            net            <= '0;
            word_sum       <= '0;
            window_count   <= '0;
            wait_count     <= '0;
            quiet_count    <= '0;
            averaging      <= 1'b0;
            fine_mean      <= {8'd128, 16'd0};
            absorbed       <= '0;
            rebuilt_mean   <= '0;
            regressor_mean <= '0;
            integral_start <= '0;
            track_wait     <= '0;
            track_low      <= '0;
            window_start   <= '0;
        end else if (fresh) begin
            state        <= IDLE;
            word         <= {reset_word, 4'd0};
            memory_valid <= 1'b0;
            shifting     <= 1'b0;
            scale        <= SCALE_ONE;
            done         <= 1'b0;
            failed       <= 1'b0;
            shifted      <= 1'b0;
        end else if (hold || !calibrate) begin
            state    <= IDLE;
            shifting <= 1'b0;
            done     <= 1'b0;
            if (hold)
                word <= start_word;
            else if (update && !at_end)
                word <= word_next;
        end else begin
            case (state)

                // Start at the wanted fraction, or 1/16 further out
                IDLE: begin
                    update_count <= '0;
                    net          <= '0;
                    word_sum     <= '0;
                    window_count <= '0;
                    wait_count   <= '0;
                    quiet_count  <= '0;
                    averaging    <= 1'b0;
                    shifted      <= 1'b0;
                    if (!enable) begin
                        state <= SCALE;
                    end else begin
                        failed <= 1'b0;
                        if (near) begin
                            shifting      <= 1'b1;
                            shifted_value <= frac_shifted;
                            shifted       <= 1'b1;
                            state         <= SHIFT;
                        end else begin
                            state <= FAST;
                        end
                    end
                end

                // Let the loop settle at the shifted fraction. Every conversion
                // whose residue moved already takes a fast step here, because a
                // word more than about 1.8 times off keeps the TDC saturated at
                // the shifted fraction, and the loop would never count the quiet
                // conversions that it waits for. The loop centres the error, so
                // only a few conversions saturate, and steps on those alone
                // moved such a word by about one step in 200 cycles.
                SHIFT: begin
                    wait_count <= wait_count + 1'b1;
                    if (update)
                        word <= word_next;
                    if (update && at_end)
                        state <= FAIL;
                    else if (wait_count == 12'(SHIFT_TIMEOUT - 1))
                        state <= FAIL;
                    else if (valid && saturated)
                        quiet_count <= '0;
                    else if (valid && quiet_count == 8'(SHIFT_CODES - 1))
                        state <= FAST;
                    else if (valid)
                        quiet_count <= quiet_count + 1'b1;
                end

                // Fast steps until a window of 256 updates nearly cancels
                FAST: begin
                    if (update) begin
                        word <= word_next;
                        if (at_end) begin
                            state <= FAIL;
                        end else if (update_count == 8'(WINDOW_UPDATES - 1)) begin
                            update_count <= '0;
                            net          <= '0;
                            word_sum     <= '0;
                            window_count <= window_count + 1'b1;
                            if (averaging) begin
                                word         <= window_mean;
                                memory       <= window_mean;
                                memory_valid <= 1'b1;
                                state        <= RATIO;
                            end else if (quiet_window && shifted) begin
                                averaging      <= 1'b1;
                            end else if (quiet_window) begin
                                word         <= window_mean;
                                memory       <= window_mean;
                                memory_valid <= 1'b1;
                                state        <= SCALE;
                            end else if (window_count == 6'(FAST_WINDOWS - 1)) begin
                                state <= FAIL;
                            end
                        end else begin
                            update_count <= update_count + 1'b1;
                            net          <= net_next;
                            word_sum     <= word_sum_next;
                        end
                    end
                end

                // Restore the last converged word, or the reset word
                FAIL: begin
                    word   <= start_word;
                    failed <= 1'b1;
                    if (shifted)
                        state <= RETURN;
                    else
                        state <= SCALE;
                end

                // Scale the word by the ratio of the two DCO periods
                RATIO: state <= RATIO_WAIT;

                RATIO_WAIT: begin
                    if (!divide_busy) begin
                        if (shift_up)
                            word <= word + quotient[19:0];
                        else
                            word <= word - quotient[19:0];
                        state <= RETURN;
                    end
                end

                // Back to the wanted fraction
                RETURN: begin
                    shifting <= 1'b0;
                    state    <= SCALE;
                end

                // Scale for alpha and beta, reset word over calibrated word (Q2.10)
                SCALE: state <= SCALE_WAIT;

                SCALE_WAIT: begin
                    if (!divide_busy) begin
                        scale <= quotient > 32'd4095 ? 12'd4095 : quotient[11:0];
                        state <= DONE;
                    end
                end

                // Start tracking at lock
                DONE: begin
                    done <= 1'b1;
                    if (lock && enable && track_enable && !failed) begin
                        fine_mean      <= {integral, 3'd0};
                        absorbed       <= '0;
                        rebuilt_mean   <= '0;
                        regressor_mean <= {regressor, 7'd0};
                        integral_start <= integral;
                        track_wait     <= '1;
                        track_low      <= '0;
                        update_count   <= '0;
                        word_sum       <= '0;
                        window_start   <= word;
                        state          <= TRACK;
                    end
                end

                // Track in lock. A window of 256 updates in which the word
                // moved by less than 1/16 step is stored as converged.
                TRACK: begin
                    if (jumped) begin
                        fine_mean      <= {integral, 3'd0};
                        absorbed       <= '0;
                        rebuilt_mean   <= '0;
                        regressor_mean <= {regressor, 7'd0};
                        track_wait     <= '1;
                    end else begin
                        if (track_wait != '0)
                            track_wait <= track_wait - 1'b1;
                        fine_mean <= fine_mean + 24'(($signed({1'b0, fine, 16'd0}) - $signed({1'b0, fine_mean})) >>> mean_shift);
                        absorbed  <= absorbed_next;
                        if (valid) begin
                            rebuilt_mean   <= rebuilt_mean + (error_centred >>> 7);
                            regressor_mean <= regressor_mean + 23'(regressor_deviation);
                        end
                    end
                    if (!lock || !track_enable) begin
                        state <= DONE;
                    end else if (update) begin
                        word      <= word_next;
                        track_low <= track_sum[11:0];
                        if (at_end) begin
                            state <= FAIL;
                        end else if (update_count == 8'(WINDOW_UPDATES - 1)) begin
                            update_count <= '0;
                            word_sum     <= '0;
                            window_start <= word_next;
                            if (window_move <= SETTLED_MOVE && window_move >= -SETTLED_MOVE) begin
                                memory       <= window_mean;
                                memory_valid <= 1'b1;
                            end
                        end else begin
                            update_count <= update_count + 1'b1;
                            word_sum     <= word_sum_next;
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
