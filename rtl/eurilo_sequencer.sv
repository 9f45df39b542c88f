// Start-up sequencer and band search

module eurilo_sequencer (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               enable,
    input  logic               restart,
    input  logic [15:0]        power_wait,
    input  logic [7:0]         settle_wait,
    input  logic               commit_busy,
    // Drift over the window (eurilo_band_tracker), held with the strobe
    input  logic               drift_negative,
    input  logic [23:0]        drift_size,
    input  logic               drift_strobe,
    input  logic               settled,
    input  logic               stall,
    input  logic               rail_stall_fast,
    input  logic               rail_stall_slow,
    input  logic               quiet,
    input  logic               saturation_alarm,
    input  logic               rail_alarm,
    input  logic               calibration_done,
    input  logic               edge_toggle,
    output logic               bias_en,
    output logic               sync,
    output logic [4:0]         coarse,
    output logic               locked,
    output logic               hold,
    output logic               track,
    output logic               window,
    output logic               acquire,
    output logic               calibrate,
    output logic               detect,
    output logic               lock,
    output logic               fresh_commit,
    output logic [3:0]         status_state,
    output logic [1:0]         tries,
    output logic [1:0]         loss,
    output logic               acquisition_failed
);

    // The tracker's drift comes six cycles later than in the first design
    // (its loop latency). The pull is eight cycles shorter, so a band step
    // takes 98 cycles: with the first design's 56, a retune in acquisition
    // relocked in 20.2 us at tt, over the 20 us limit.
    localparam int PULL_CYCLES     = 48;
    localparam int PULL_TIMEOUT    = 120;
    localparam int WINDOW_CYCLES   = 32;
    localparam int RESULT_TIMEOUT  = 32;
    localparam int BACKSTOP_CYCLES = 2000;
    localparam int EDGE_TIMEOUT    = 8;
    localparam int MAX_TRIES       = 3;

    typedef enum logic [3:0] {
        OFF, POWERUP, SETTLE, PULL, MEASURE, RESULT, ACQUIRE, CALIBRATE, DETECT, LOCKED, FAILED
    } state_t;

    // Loss-of-lock causes
    localparam logic [1:0] LOSS_SATURATION = 2'd1;
    localparam logic [1:0] LOSS_RAIL       = 2'd2;
    localparam logic [1:0] LOSS_EDGES      = 2'd3;

    state_t             state;
    state_t             state_next;
    logic [15:0]        count;
    logic [15:0]        count_next;
    logic [4:0]         code;
    logic [4:0]         code_next;
    logic [4:0]         trial;
    logic [4:0]         trial_next;
    logic [2:0]         step;
    logic [2:0]         step_next;
    logic [4:0]         kept_code;
    logic [4:0]         kept_code_next;
    logic [23:0]        kept_size;
    logic [23:0]        kept_size_next;
    logic               kept_negative;
    logic               kept_negative_next;
    logic [4:0]         coarse_next;
    logic [10:0]        backstop;
    logic [10:0]        backstop_next;
    logic [1:0]         tries_next;
    logic [1:0]         loss_next;
    logic               failed_next;
    logic               fresh_next;
    logic [3:0]         edge_count;
    logic               edge_last;
    logic               edges_stopped;
    logic [4:0]         search_code;
    logic [4:0]         other_code;
    logic               start_search;
    logic               retry;
    logic               hop;
    logic               hopped;
    logic               hopped_next;
    logic               rail_stall;
    logic               can_hop;
    logic [4:0]         hop_code;

    // fb edge watchdog, counted only in lock
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            edge_last  <= 1'b0;
            edge_count <= '0;
        end else begin
            edge_last <= edge_toggle;
            if (state != LOCKED || edge_toggle != edge_last)
                edge_count <= '0;
            else if (!edges_stopped)
                edge_count <= edge_count + 1'b1;
        end
    end

    assign edges_stopped = edge_count == 4'(EDGE_TIMEOUT);

    // The binary search keeps a bit when the DCO ran fast (fb drifted early),
    // because a higher coarse code lowers the frequency
    assign search_code = drift_negative ? trial : code;

    // The band next to the final code that the last binary step did not measure
    assign other_code = (trial == search_code) ? search_code + 5'd1 : search_code;

    // A fine code stuck at an end asks for the neighbouring band on that
    // side, a lower code when it wanted a faster DCO, once after each search
    assign rail_stall = rail_stall_fast || rail_stall_slow;
    assign can_hop    = !hopped && (rail_stall_fast ? coarse != 5'd0 : coarse != 5'd31);
    assign hop_code   = rail_stall_fast ? coarse - 5'd1 : coarse + 5'd1;

    always_comb begin
        state_next      = state;
        count_next      = count + 1'b1;
        code_next       = code;
        trial_next      = trial;
        step_next       = step;
        kept_code_next  = kept_code;
        kept_size_next  = kept_size;
        kept_negative_next = kept_negative;
        coarse_next     = coarse;
        backstop_next   = backstop;
        tries_next      = tries;
        loss_next       = loss;
        failed_next     = acquisition_failed;
        fresh_next      = 1'b0;
        hopped_next     = hopped;
        start_search    = 1'b0;
        retry           = 1'b0;
        hop             = 1'b0;

        case (state)
            OFF: begin
                coarse_next = 5'd16;
                if (enable) begin
                    state_next  = POWERUP;
                    count_next  = '0;
                    fresh_next  = 1'b1;
                    tries_next  = 2'd1;
                    loss_next   = '0;
                    failed_next = 1'b0;
                end
            end

            // Wait for the bias and the DCO at mid-scale codes
            POWERUP: begin
                coarse_next = 5'd16;
                if (count >= power_wait)
                    start_search = 1'b1;
            end

            // Hold the MMD while the DCO settles on the new code
            SETTLE: begin
                if (count + 1'b1 >= {8'd0, settle_wait}) begin
                    state_next = PULL;
                    count_next = '0;
                end
            end

            // Let the tracker pull the fb phase in
            PULL: begin
                if (count >= 16'(PULL_CYCLES - 1) && !commit_busy) begin
                    state_next = MEASURE;
                    count_next = '0;
                end else if (count >= 16'(PULL_TIMEOUT - 1)) begin
                    retry = 1'b1;
                end
            end

            MEASURE: begin
                if (count >= 16'(WINDOW_CYCLES - 1)) begin
                    state_next = RESULT;
                    count_next = '0;
                end
            end

            // Decide on the drift over the window
            RESULT: begin
                if (drift_strobe) begin
                    count_next = '0;
                    if (hopped) begin
                        state_next = ACQUIRE;
                    end else if (step < 3'd5) begin
                        code_next       = search_code;
                        kept_code_next  = trial;
                        kept_size_next  = drift_size;
                        kept_negative_next = drift_negative;
                        step_next       = step + 1'b1;
                        if (step < 3'd4) begin
                            trial_next  = search_code | (5'd8 >> step);
                            coarse_next = search_code | (5'd8 >> step);
                            state_next  = SETTLE;
                        end else if (trial == 5'd31 && search_code == 5'd31) begin
                            coarse_next = search_code;
                            state_next  = ACQUIRE;
                        end else begin
                            trial_next  = other_code;
                            coarse_next = other_code;
                            state_next  = SETTLE;
                        end
                    end else begin
                        // Keep the band measured last when both drifted the same
                        // way, because the target then lies beyond it, and a
                        // saturated tracker's drift size does not grow with the
                        // distance. Otherwise keep the nearer band, and on a tie
                        // the search result.
                        if (drift_negative == kept_negative || drift_size < kept_size
                            || (drift_size == kept_size && trial == code))
                            coarse_next = trial;
                        else
                            coarse_next = kept_code;
                        state_next = ACQUIRE;
                    end
                    if (state_next == ACQUIRE)
                        backstop_next = '0;
                end else if (count >= 16'(RESULT_TIMEOUT - 1)) begin
                    retry = 1'b1;
                end
            end

            // Fine acquisition, then calibration, then lock detection
            ACQUIRE: begin
                backstop_next = backstop + 1'b1;
                if (rail_stall && can_hop)
                    hop = 1'b1;
                else if (stall || rail_stall || backstop >= 11'(BACKSTOP_CYCLES - 1))
                    retry = 1'b1;
                else if (settled)
                    state_next = CALIBRATE;
            end

            CALIBRATE: begin
                if (rail_stall && can_hop) begin
                    hop = 1'b1;
                end else if (stall || rail_stall) begin
                    retry = 1'b1;
                end else if (calibration_done) begin
                    state_next    = DETECT;
                    backstop_next = '0;
                end
            end

            DETECT: begin
                backstop_next = backstop + 1'b1;
                if (rail_stall && can_hop)
                    hop = 1'b1;
                else if (stall || rail_stall || backstop >= 11'(BACKSTOP_CYCLES - 1))
                    retry = 1'b1;
                else if (quiet)
                    state_next = LOCKED;
            end

            LOCKED: begin
                if (saturation_alarm || rail_alarm || edges_stopped) begin
                    loss_next    = saturation_alarm ? LOSS_SATURATION
                                 : rail_alarm       ? LOSS_RAIL
                                 :                    LOSS_EDGES;
                    tries_next   = 2'd1;
                    start_search = 1'b1;
                end
            end

            FAILED: state_next = FAILED;

            default: state_next = OFF;
        endcase

        // Step to the neighbouring band, which settles, pulls and measures
        // like a search step and then acquires whatever the drift
        if (hop) begin
            state_next  = SETTLE;
            count_next  = '0;
            trial_next  = hop_code;
            coarse_next = hop_code;
            hopped_next = 1'b1;
        end

        // Another band search, or give up after three
        if (retry) begin
            if (tries == 2'(MAX_TRIES)) begin
                state_next  = FAILED;
                failed_next = 1'b1;
            end else begin
                tries_next   = tries + 1'b1;
                start_search = 1'b1;
            end
        end

        // First binary step at the middle code
        if (start_search) begin
            state_next  = SETTLE;
            count_next  = '0;
            code_next   = '0;
            trial_next  = 5'd16;
            coarse_next = 5'd16;
            step_next   = '0;
            hopped_next = 1'b0;
        end

        if (restart && state != OFF) begin
            state_next  = POWERUP;
            count_next  = '0;
            coarse_next = 5'd16;
            fresh_next  = 1'b1;
            tries_next  = 2'd1;
            loss_next   = '0;
            failed_next = 1'b0;
        end

        if (!enable) begin
            state_next  = OFF;
            coarse_next = 5'd16;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state              <= OFF;
            count              <= '0;
            code               <= '0;
            trial              <= 5'd16;
            step               <= '0;
            kept_code          <= 5'd16;
            kept_size          <= '0;
            kept_negative      <= 1'b0;
            hopped             <= 1'b0;
            coarse             <= 5'd16;
            backstop           <= '0;
            tries              <= 2'd1;
            loss               <= '0;
            acquisition_failed <= 1'b0;
            fresh_commit       <= 1'b0;
            bias_en            <= 1'b0;
            sync               <= 1'b1;
            locked             <= 1'b0;
            hold               <= 1'b1;
            track              <= 1'b0;
            window             <= 1'b0;
            acquire            <= 1'b0;
            calibrate          <= 1'b0;
            detect             <= 1'b0;
            lock               <= 1'b0;
            status_state       <= 4'd0;
        end else begin
            state              <= state_next;
            count              <= count_next;
            code               <= code_next;
            trial              <= trial_next;
            step               <= step_next;
            kept_code          <= kept_code_next;
            kept_size          <= kept_size_next;
            kept_negative      <= kept_negative_next;
            hopped             <= hopped_next;
            coarse             <= coarse_next;
            backstop           <= backstop_next;
            tries              <= tries_next;
            loss               <= loss_next;
            acquisition_failed <= failed_next;
            fresh_commit       <= fresh_next;

            // Outputs decoded from the next state, so each is a flip-flop
            bias_en   <= state_next != OFF;
            sync      <= state_next == OFF || state_next == POWERUP || state_next == SETTLE
                         || state_next == FAILED;
            locked    <= state_next == LOCKED;
            hold      <= !(state_next == ACQUIRE || state_next == CALIBRATE || state_next == DETECT
                           || state_next == LOCKED);
            track     <= state_next == PULL || state_next == MEASURE;
            window    <= state_next == MEASURE;
            acquire   <= state_next == ACQUIRE || state_next == CALIBRATE || state_next == DETECT;
            calibrate <= state_next == CALIBRATE || state_next == DETECT || state_next == LOCKED;
            detect    <= state_next == DETECT;
            lock      <= state_next == LOCKED;

            case (state_next)
                OFF:                            status_state <= 4'd0;
                POWERUP:                        status_state <= 4'd1;
                SETTLE, PULL, MEASURE, RESULT:  status_state <= 4'd2;
                ACQUIRE:                        status_state <= 4'd3;
                CALIBRATE:                      status_state <= 4'd4;
                DETECT:                         status_state <= 4'd5;
                LOCKED:                         status_state <= 4'd6;
                default:                        status_state <= 4'd7;
            endcase
        end
    end

endmodule
