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
    // FINEGAIN, of which the 12 high bits are used
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [15:0]       fine_gain,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic [4:0]        nint,
    input  logic [15:0]       nfrac,
    // Registered conversion (eurilo_tdc_capture): zero with no conversion,
    // and positive when the reference led
    input  logic signed [6:0] error,
    input  logic              valid,
    input  logic              saturated,
    // Residue of the modulator, where it stood in the first design: the
    // residue after an fb edge set the DTC code of the second reference
    // edge after it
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
    localparam int                 MEAN_CODES     = 128;
    localparam logic [11:0]        SCALE_ONE      = 12'd1024;
    localparam logic signed [9:0]  HALF_DRIFT     = 10'sd16;

    // Widths of the phase the loop absorbed in lock: the fine code's
    // deviation from its mean in Q6.4 codes, held within 64 codes, its
    // product with the 12 high bits of FINEGAIN (Q0.12), which is Q.16 half
    // TDC steps, and the leaky sum, held within 1024 half steps (the rebuilt
    // error is used within 16). Every bound is a test of the top bits, so
    // no comparator follows an adder.
    localparam int                 DEVIATION_WIDTH = 11;
    localparam int                 PRODUCT_WIDTH   = 23;
    localparam int                 ABSORBED_WIDTH  = 28;

    typedef enum logic [3:0] {
        IDLE, SHIFT, FAST, FAIL, RATIO, RATIO_WAIT, RATIO_ADD, RETURN, SCALE, SCALE_WAIT, DONE, TRACK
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
    logic [15:0]        shift_base;
    logic signed [13:0] shift_target;
    logic signed [13:0] shift_offset;
    logic [9:0]         track_wait;
    logic [4:0]         mean_shift;
    logic               shift_up;
    logic               acquiring;
    logic [3:0]         run_length;
    logic [3:0]         run_next;
    logic               run_up;
    logic               geared;
    logic               geared_next;
    logic               restart_track;

    // Residue flags aligned with the conversion in the error register: the
    // residue after edge n set the code of the conversion that is
    // registered at edge n + 3
    logic [15:0]        residue_delay1;
    logic [2:0]         moved_delay;
    logic [2:0]         high_delay;
    logic               moved;
    logic               residue_high;

    // Update and convergence bookkeeping
    logic               update;
    logic               up;
    logic               fast_update;
    logic               fast_up;
    logic               correlated;
    logic signed [11:0] error_mean;
    logic signed [12:0] error_above;
    logic [19:0]        step_used;
    logic [19:0]        step_signed;
    logic               at_half;
    logic [19:0]        word_step;
    logic [19:0]        word_track;
    logic               at_top;
    logic               at_bottom;
    logic               at_end;
    logic [7:0]         update_count;
    logic [28:0]        word_sum;
    logic [28:0]        window_total;
    logic [19:0]        window_mean;
    logic [19:0]        pair_mean;
    logic signed [9:0]  net;
    logic signed [9:0]  net_next;
    logic               quiet_window;
    logic [5:0]         window_count;
    logic [11:0]        wait_count;
    logic [7:0]         quiet_count;

    // Average after a shifted start-up
    logic               averaging;

    // Phase absorbed by the loop in lock, one stage a cycle
    logic [23:0]                       fine_mean;
    logic signed [16:0]                mean_step;
    logic signed [24:0]                mean_difference;
    logic signed [DEVIATION_WIDTH-1:0] deviation;
    logic signed [DEVIATION_WIDTH-1:0] deviation_held;
    logic [10:0][PRODUCT_WIDTH-1:0]    deviation_rows;
    logic [PRODUCT_WIDTH-1:0]          deviation_sum;
    logic [PRODUCT_WIDTH-1:0]          deviation_carry;
    logic [PRODUCT_WIDTH-1:0]          product_sum;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [PRODUCT_WIDTH-1:0]          product_carry;
    /* verilator lint_on UNUSEDSIGNAL */
    logic                              product_negative;
    logic [PRODUCT_WIDTH-1:0]          product;
    logic signed [22:0]                contribution;
    logic [2:0][ABSORBED_WIDTH-1:0]    absorbed_rows;
    logic [ABSORBED_WIDTH-1:0]         absorbed_sum;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [ABSORBED_WIDTH-1:0]         absorbed_carry;
    /* verilator lint_on UNUSEDSIGNAL */
    logic signed [ABSORBED_WIDTH-1:0]  absorbed_total;
    logic signed [ABSORBED_WIDTH-1:0]  absorbed;

    // Rebuilt error and its 128-conversion mean, in Q.8 half TDC steps
    logic signed [6:0]  error_delay1;
    logic signed [6:0]  error_delay2;
    logic [2:0]         valid_delay;
    logic signed [19:0] rebuilt;
    logic signed [20:0] centred;
    logic signed [26:0] rebuilt_sum;
    logic signed [26:0] rebuilt_sum_next;
    logic signed [19:0] rebuilt_offset;
    logic [6:0]         rebuilt_count;
    logic signed [8:0]  error_sample;

    // Regressor in lock: the residue (or the sum of two) less its own
    // 128-cycle mean, aligned with the rebuilt error
    logic [16:0]        regressor;
    logic [16:0]        regressor_next;
    logic signed [17:0] regressor_offset;
    logic signed [24:0] regressor_sum;
    logic signed [24:0] regressor_sum_next;
    logic [6:0]         regressor_count;
    logic signed [18:0] regressor_centred;
    logic signed [8:0]  regressor_early;
    logic [4:0][8:0]    regressor_delay;

    // Correlation in lock
    logic [8:0]         integral_start;
    logic signed [9:0]  integral_drift;
    logic               half_hold;
    logic               jumped;
    logic               track_sampled;
    logic               track_rowed;
    logic               track_multiplied;
    logic signed [8:0]  track_error;
    logic signed [8:0]  track_deviation;
    logic [8:0][17:0]   track_rows;
    logic [17:0]        track_rows_sum;
    logic [17:0]        track_rows_carry;
    logic [17:0]        track_held_sum;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [17:0]        track_held_carry;
    /* verilator lint_on UNUSEDSIGNAL */
    logic               track_negative;
    logic signed [17:0] track_product;
    logic [31:0]        track_sum;
    logic [11:0]        track_low;
    logic [19:0]        window_start;
    /* verilator lint_off UNUSEDSIGNAL */
    logic signed [20:0] window_move;
    /* verilator lint_on UNUSEDSIGNAL */
    logic               settled;

    // Divider for the period ratio and the alpha-beta scale
    logic               divide_start;
    logic [31:0]        dividend;
    logic [20:0]        divisor;
    logic [31:0]        quotient;
    logic               divide_busy;

    assign start_word   = memory_valid ? memory : {reset_word, 4'd0};
    assign word_rounded = 16'((word + 20'd8) >> 4);

    // The word in use is registered on its way to the DTC path. Band search
    // runs at the reset word.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            gain <= 16'h3E00;
        else
            gain <= hold ? reset_word : word_rounded;
    end

    // The residue's flags, three edges behind, meet the conversion of the
    // DTC code that the residue set when that conversion is registered
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            residue_delay1 <= '0;
            moved_delay    <= '0;
            high_delay     <= '0;
        end else begin
            residue_delay1 <= residue;
            moved_delay    <= {moved_delay[1:0], residue != residue_delay1};
            high_delay     <= {high_delay[1:0], residue[15]};
        end
    end

    assign moved        = moved_delay[2];
    assign residue_high = high_delay[2];

    // Rebuild the phase error in lock: the TDC code plus the phase the
    // loop took out, the running sum of the fine code's deviation from its
    // mean times the fine gain. The sum leaks with a 512-cycle constant, so
    // an error in the mean leaves a small offset instead of a ramp. The
    // mean starts from the filter's integrator, because the fine code
    // itself is too noisy to start from.
    //
    // The fine code after edge m enters the sum at edge m + 4 (deviation,
    // product rows, product, sum). The conversion of fb edge n, registered
    // at edge n + 1, is delayed to edge n + 3, where the sum holds every
    // fine code before that fb edge.
    assign mean_difference = $signed({1'b0, fine_mean}) - $signed({1'b0, fine, 16'd0});
    assign deviation       = mean_difference[24:22] == 3'b000 || mean_difference[24:22] == 3'b111
                           ? 11'(mean_difference >>> 12)
                           : mean_difference[24] ? -11'sd1024 : 11'sd1023;

    // deviation x FINEGAIN: ten rows and the complement of the sign bit's
    // row, whose +1 joins the sum one stage later
    for (genvar bit_index = 0; bit_index < 10; bit_index++) begin : deviation_row
        assign deviation_rows[bit_index] = deviation_held[bit_index] ? PRODUCT_WIDTH'(fine_gain[15:4]) << bit_index : '0;
    end
    assign deviation_rows[10] = deviation_held[10] ? ~(PRODUCT_WIDTH'(fine_gain[15:4]) << 10) : '0;

    eurilo_csa #(
        .ROWS  (11),
        .WIDTH (PRODUCT_WIDTH)
    ) deviation_tree (
        .rows  (deviation_rows),
        .sum   (deviation_sum),
        .carry (deviation_carry)
    );

    assign product = product_sum + {product_carry[PRODUCT_WIDTH-1:1], product_negative};

    // Leaky sum, held within ABSORBED_LIMIT
    assign absorbed_rows  = {~ABSORBED_WIDTH'(absorbed >>> 9), ABSORBED_WIDTH'(contribution),
                             ABSORBED_WIDTH'(absorbed)};

    eurilo_csa #(
        .ROWS  (3),
        .WIDTH (ABSORBED_WIDTH)
    ) absorbed_tree (
        .rows  (absorbed_rows),
        .sum   (absorbed_sum),
        .carry (absorbed_carry)
    );

    assign absorbed_total = $signed(absorbed_sum + {absorbed_carry[ABSORBED_WIDTH-1:1], 1'b1});

    // Rebuilt error, Q.8 half steps, and the same less its mean, rounded to
    // Q4.4 and held within 16 half steps. rebuilt_offset is 8 less the mean
    // of the last 128 conversions (the 8 rounds the Q.4 sample).
    assign centred      = 21'(rebuilt) + 21'(rebuilt_offset);
    assign error_sample = centred[20:12] == 9'h000 || centred[20:12] == 9'h1FF ? 9'(centred >>> 4)
                        : centred[20] ? -9'sd256 : 9'sd255;

    // The mean is the sum of 128 rebuilt errors, taken off in blocks: the
    // sum starts at 1024 (8 x 128) and each error is subtracted
    assign rebuilt_sum_next = rebuilt_sum - 27'(rebuilt);

    // The regressor is the residue less its own 128-cycle average, in
    // 1/256 DCO periods, so a slow drift or offset of the rebuilt error
    // never correlates with it.
    // The sum of two successive residues leaves out the part at half the
    // reference rate. Near one half each of the two residue classes sees
    // its own fixed lattice of DTC steps, and the TDC, a sign detector in
    // lock, reads the difference of their skews as a gain error. At exactly
    // one half that part is all there is, so the residue is used twice.
    // The residue after edge n and the one before it set the codes of the
    // conversion registered at edge n + 3.
    assign regressor_next     = {1'b0, residue} + {1'b0, at_half ? residue : residue_delay1};
    assign regressor_centred  = $signed({2'b00, regressor}) + 19'(regressor_offset);
    assign regressor_early    = regressor_centred[18] == regressor_centred[17] ? 9'(regressor_centred >>> 9)
                              : regressor_centred[18] ? -9'sd256 : 9'sd255;
    assign regressor_sum_next = regressor_sum - 25'($signed({1'b0, regressor}));

    // Hold the start-up word at exactly one half until the DCO has moved by
    // more than 8 fine codes since lock. The lattice leaves the word there
    // uncertain by up to 2%, while the shifted start-up is within a few
    // tenths, so only a supply or temperature change is worth following.
    assign integral_drift = $signed({1'b0, integral[20:12]}) - $signed({1'b0, integral_start});

    // Signed product of the sampled error and regressor: eight rows and
    // the complement of the regressor's sign row
    for (genvar bit_index = 0; bit_index < 8; bit_index++) begin : track_row
        assign track_rows[bit_index] = track_deviation[bit_index] ? 18'(track_error) << bit_index : '0;
    end
    assign track_rows[8] = track_deviation[8] ? ~(18'(track_error) << 8) : '0;

    eurilo_csa #(
        .ROWS  (9),
        .WIDTH (18)
    ) track_tree (
        .rows  (track_rows),
        .sum   (track_rows_sum),
        .carry (track_rows_carry)
    );

    // Step in lock: 1/256 DTC step for each half TDC step of rebuilt error
    // (Q4.4) and each DCO period of regressor deviation (1/256), kept in
    // Q8.24
    assign track_sum = {word, track_low} + (32'(track_product) <<< 4);

    // The mean settles faster for the first 1024 cycles in lock, while the
    // word is left alone
    assign mean_shift = track_wait != '0 ? 5'd8 : 5'd12;

    // The fraction in use follows every commit one fb edge later, so NINT,
    // which reaches the modulator one edge after it, pairs with its carries.
    // The shift of 1/16 and the return from it move the fraction by 256 a
    // cycle, over 16 cycles, about two time constants of the loop: a step
    // of it made the loop, with its two cycles of latency, overshoot by
    // over 400 ps (and the fb edge slip past the reference edge).
    assign shift_target = !shifting ? 14'sd0 : shift_up ? 14'sd4096 : -14'sd4096;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            shift_offset <= '0;
            nfrac_used   <= 16'h8000;
        end else begin
            if (shift_offset < shift_target)
                shift_offset <= shift_offset + 14'sd256;
            else if (shift_offset > shift_target)
                shift_offset <= shift_offset - 14'sd256;
            nfrac_used <= shift_offset == '0 ? nfrac : shift_base + 16'($signed(shift_offset));
        end
    end

    // Acquisition: the loop is closed but calibration has not started yet.
    // Fast steps are taken here too, because a word far from the right one
    // leaves the cancelled residue wider than the TDC's range, and the
    // saturated conversions would then never fall as pull-in progresses.
    // The sign of an error is uncorrelated with the residue during pull-in,
    // so the pull-in itself moves the word only by a random walk.
    // Registered, so the settings and the sequencer's levels reach the
    // step one cycle later
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            acquiring <= 1'b0;
        else
            acquiring <= !hold && !calibrate && enable;
    end

    // Sign-LMS step: a late fb at a high residue means too little delay.
    // The decision is registered, so the word moves two fb edges after the
    // conversion is registered.
    // The error is compared with its own mean over about 16 conversions
    // (Q7.5) rather than with zero. At a fraction such as 0.8 the high and
    // low residues come in unequal numbers, so the offset of the error
    // while the loop settles after pull-in stepped the word one way, and
    // the first quiet window stopped up to 1% short.
    assign error_above = $signed({error, 5'd0}) - 13'(error_mean);
    assign correlated  = (error_above > 13'sd0) == residue_high;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            error_mean <= '0;
        else if (valid)
            error_mean <= error_mean + 12'(error_above >>> 4);
    end

    always_comb begin
        update = 1'b0;
        if (state == FAST || state == SHIFT || acquiring)
            update = fast_update;
        else if (state == TRACK)
            update = track_multiplied;
    end

    assign up = fast_up;

    // A long run of updates in one direction means the word is far from its
    // value, so the step grows four times until the run breaks. At the right
    // word a run of 12 comes about once in 2000 updates.
    assign run_next     = up != run_up ? 4'd0 : geared ? run_length : run_length + 1'b1;
    assign step_used    = geared_next ? {2'd0, step, 2'd0} : {4'd0, step};
    assign word_step    = word + step_signed;
    assign word_track   = track_sum[31:12];

    // A word at or beyond either end fails the calibration at the next
    // edge. The test reads the word register, so no comparator follows the
    // step's adder; the word stands one step beyond the end for one cycle
    // before it is restored. Outside calibration a step beyond the end is
    // refused.
    assign at_top       = word >= WORD_MAX;
    assign at_bottom    = word <= WORD_MIN;
    assign at_end       = at_top || at_bottom;
    assign net_next     = up ? net + 10'sd1 : net - 10'sd1;

    // The window is quiet when the net count after this update is within
    // CONVERGED_NET, which is read from the count before it
    assign quiet_window = up ? net <= 10'(CONVERGED_NET - 1) && net >= -10'(CONVERGED_NET + 1)
                             : net <= 10'(CONVERGED_NET + 1) && net >= -10'(CONVERGED_NET - 1);

    // The word wanders by a few steps around its best value, so a converged
    // window gives its mean rather than its last value. The sum takes the
    // word as each update finds it, so no adder follows the step's.
    assign window_total = word_sum + {9'd0, word};
    assign window_mean  = window_total[27:8];
    assign pair_mean    = window_total[28:9];

    // After a shifted start-up nothing refines the word in lock at exactly
    // one half or a few LSB from an integer, so the word is the mean of the
    // first converged window and the one after it, 512 updates. (The window
    // after it alone, as the logic with one cycle of loop latency took,
    // read the word at one half at ss within 0.47% rms with two cycles;
    // up to four windows after it made the cold start at ss take over
    // 20 us.)

    // Distance the word has moved over a tracking window, settled within
    // 1/16 step (-256 to 255 in Q8.12)
    assign window_move = $signed({1'b0, word}) - $signed({1'b0, window_start});
    assign settled     = window_move[20:8] == 13'h0000 || window_move[20:8] == 13'h1FFF;

    // Whether the fraction is near an integer or one half, and which way
    // is 1/16 further from it, registered from the committed fraction
    assign near_half = nfrac > HALF - NEAR_INTEGER && nfrac < HALF + NEAR_INTEGER;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            near     <= 1'b1;
            shift_up <= 1'b1;
        end else begin
            near     <= nfrac < NEAR_INTEGER || nfrac > 16'(17'h10000 - 17'(NEAR_INTEGER)) || near_half;
            shift_up <= near_half ? nfrac >= HALF : nfrac < HALF;
        end
    end

    // Tracking restarts its averages at lock and after a jump
    assign restart_track = (state == DONE && lock && enable && track_enable && !failed)
                        || (state == TRACK && jumped);

    // The pipeline of the rebuilt error, from the fine code to the word.
    // The word moves seven fb edges after the conversion is registered.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mean_step        <= '0;
            deviation_held   <= '0;
            product_sum      <= '0;
            product_carry    <= '0;
            product_negative <= 1'b0;
            contribution     <= '0;
            error_delay1     <= '0;
            error_delay2     <= '0;
            valid_delay      <= '0;
            rebuilt          <= '0;
            regressor        <= '0;
            regressor_delay  <= '0;
            jumped           <= 1'b0;
            half_hold        <= 1'b0;
            fast_update      <= 1'b0;
            fast_up          <= 1'b0;
            at_half          <= 1'b0;
            track_sampled    <= 1'b0;
            track_rowed      <= 1'b0;
            track_multiplied <= 1'b0;
            track_error      <= '0;
            track_deviation  <= '0;
            track_held_sum   <= '0;
            track_held_carry <= '0;
            track_negative   <= 1'b0;
            track_product    <= '0;
        end else begin
            // Step of the fine code's mean, added at the next edge
            mean_step        <= restart_track ? 17'sd0
                              : 17'(($signed({1'b0, fine, 16'd0}) - $signed({1'b0, fine_mean})) >>> mean_shift);

            // deviation x FINEGAIN in two stages, then Q.16 half steps
            deviation_held   <= deviation;
            product_sum      <= deviation_sum;
            product_carry    <= deviation_carry;
            product_negative <= deviation_held[10];
            contribution     <= $signed(product);

            // The conversion meets the absorbed phase of every fine code
            // before its fb edge
            error_delay1     <= error;
            error_delay2     <= error_delay1;
            valid_delay      <= {valid_delay[1:0], valid};
            rebuilt          <= (20'(error_delay2) <<< 8) + 20'(absorbed >>> 8);

            // Regressor, early and then delayed to meet the rebuilt error
            regressor        <= regressor_next;
            regressor_delay  <= {regressor_delay[3:0], regressor_early};

            fast_update      <= valid && moved;
            fast_up          <= correlated;
            at_half          <= nfrac == HALF;

            // A step of the DCO frequency moves the fine code far from its
            // mean, and the mean would take thousands of cycles to follow,
            // so the averages start again
            jumped           <= $signed({1'b0, integral, 3'd0}) - $signed({1'b0, fine_mean}) > 25'sd131072
                             || $signed({1'b0, fine_mean}) - $signed({1'b0, integral, 3'd0}) > 25'sd131072;
            half_hold        <= nfrac == HALF && integral_drift <= HALF_DRIFT && integral_drift >= -HALF_DRIFT;

            // Sample, form the product's rows, add them, so the word moves
            // three fb edges after the sample
            track_sampled    <= state == TRACK && calibrate && !hold && valid_delay[2] && !jumped
                             && track_wait == '0 && !half_hold;
            track_rowed      <= track_sampled && state == TRACK;
            track_multiplied <= track_rowed && state == TRACK;
            track_error      <= error_sample;
            track_deviation  <= regressor_delay[4];
            track_held_sum   <= track_rows_sum;
            track_held_carry <= track_rows_carry;
            track_negative   <= track_deviation[8];
            track_product    <= $signed(track_held_sum + {track_held_carry[17:1], track_negative});
        end
    end

    // Length of the present run of updates in one direction, outside
    // tracking, and the gear, set while the run is GEAR_RUN long. The step
    // of the next update is registered with the gear and the direction.
    assign geared_next = fresh || hold || state == TRACK ? 1'b0
                       : update                          ? run_next == 4'(GEAR_RUN)
                       :                                   geared;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            run_length <= '0;
            run_up     <= 1'b0;
            geared      <= 1'b0;
            step_signed <= '0;
        end else begin
            if (fresh || hold || state == TRACK) begin
                run_length <= '0;
            end else if (update) begin
                run_up     <= up;
                run_length <= run_next;
            end
            // The step of the next update, signed by its direction
            geared      <= geared_next;
            step_signed <= correlated ? step_used : -step_used;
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

    // Averages of tracking: the fine code's mean (delayed by the one edge
    // of its step), the absorbed phase, and the block means of the rebuilt
    // error and of the regressor
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fine_mean        <= {8'd128, 16'd0};
            absorbed         <= '0;
            rebuilt_sum      <= 27'sd1024;
            rebuilt_offset   <= 20'sd8;
            rebuilt_count    <= '0;
            regressor_sum    <= 25'sd32768;
            regressor_offset <= -18'sd65280;
            regressor_count  <= '0;
        end else if (restart_track) begin
            fine_mean        <= {integral, 3'd0};
            absorbed         <= '0;
            rebuilt_sum      <= 27'sd1024;
            rebuilt_offset   <= 20'sd8;
            rebuilt_count    <= '0;
            regressor_sum    <= 25'sd32768;
            regressor_offset <= -18'sd65280;
            regressor_count  <= '0;
        end else if (state == TRACK) begin
            fine_mean <= fine_mean + 24'(mean_step);
            // Brought back within 2^26 at the edge after it steps beyond
            absorbed  <= absorbed[27:26] == 2'b01 ? 28'sh3FF_FFFF
                       : absorbed[27:26] == 2'b10 ? -28'sh400_0000
                       :                            absorbed_total;
            if (valid_delay[2]) begin
                rebuilt_count <= rebuilt_count + 1'b1;
                if (rebuilt_count == 7'(MEAN_CODES - 1)) begin
                    rebuilt_offset <= 20'(rebuilt_sum_next >>> 7);
                    rebuilt_sum    <= 27'sd1024;
                end else begin
                    rebuilt_sum <= rebuilt_sum_next;
                end
            end
            regressor_count <= regressor_count + 1'b1;
            if (regressor_count == 7'(MEAN_CODES - 1)) begin
                regressor_offset <= 18'(regressor_sum_next >>> 7);
                regressor_sum    <= 25'sd32768;
            end else begin
                regressor_sum <= regressor_sum_next;
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= IDLE;
            word           <= {16'h3E00, 4'd0};
            memory         <= '0;
            memory_valid   <= 1'b0;
            shifting       <= 1'b0;
            shift_base     <= 16'h8000;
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
            else if (update && !(up && at_top) && !(!up && at_bottom))
                word <= word_step;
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
                            shift_base    <= nfrac;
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
                        word <= word_step;
                    if (at_end)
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
                    if (at_end) begin
                        state <= FAIL;
                    end else if (update) begin
                        word <= word_step;
                        if (update_count == 8'(WINDOW_UPDATES - 1)) begin
                            update_count <= '0;
                            net          <= '0;
                            word_sum     <= '0;
                            window_count <= window_count + 1'b1;
                            if (averaging) begin
                                word         <= pair_mean;
                                memory       <= pair_mean;
                                memory_valid <= 1'b1;
                                state        <= RATIO;
                            end else if (quiet_window && shifted) begin
                                averaging    <= 1'b1;
                                word_sum     <= window_total;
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
                            word_sum     <= window_total;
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

                // The signed step waits in the window sum, whose adder then
                // adds it to the word
                RATIO_WAIT: begin
                    if (!divide_busy) begin
                        word_sum <= shift_up ? 29'(quotient[19:0]) : -29'(quotient[19:0]);
                        state    <= RATIO_ADD;
                    end
                end

                RATIO_ADD: begin
                    word     <= window_total[19:0];
                    word_sum <= '0;
                    state    <= RETURN;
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
                        integral_start <= integral[20:12];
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
                    if (jumped)
                        track_wait <= '1;
                    else if (track_wait != '0)
                        track_wait <= track_wait - 1'b1;
                    if (at_end) begin
                        state <= FAIL;
                    end else if (!lock || !track_enable) begin
                        state <= DONE;
                    end else if (update) begin
                        word      <= word_track;
                        track_low <= track_sum[11:0];
                        if (update_count == 8'(WINDOW_UPDATES - 1)) begin
                            update_count <= '0;
                            word_sum     <= '0;
                            window_start <= word;
                            if (settled) begin
                                memory       <= window_mean;
                                memory_valid <= 1'b1;
                            end
                        end else begin
                            update_count <= update_count + 1'b1;
                            word_sum     <= window_total;
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
