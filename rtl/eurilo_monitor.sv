// Frequency monitor

module eurilo_monitor (
    input  logic               ref_clk,
    input  logic               ref_rst_n,
    input  logic               rst_n,
    input  logic               mon_clk,
    input  logic               fb,
    input  logic               start,
    input  logic signed [6:0]  tdc_error,
    input  logic               tdc_valid,
    output logic               prescaler_en,
    output logic               busy,
    output logic               done,
    output logic               error,
    output logic               tdc_missing,
    output logic [15:0]        count,
    output logic signed [15:0] tdc_mean,
    output logic [15:0]        tdc_rms
);

    // The lead lets the prescaler start and both counter domains leave
    // their reset. Between 2.88 and 3.02 GHz the count arrives 6 or 7
    // reference cycles after the gate closes, inside the 8-cycle wait.
    localparam int LEAD_CYCLES    = 16;
    localparam int GATE_CYCLES    = 4096;
    localparam int TIMEOUT_CYCLES = 8;
    localparam int ROOT_STEPS     = 15;
    localparam int STATS_WIDTH    = 42;

    typedef enum logic [2:0] {
        IDLE,
        LEAD,
        GATE,
        WAIT,
        ROOT
    } state_t;

    // Reference domain
    state_t      state;
    logic [11:0] timer;
    logic        gate;
    logic        clear;
    logic        run_rst_n;
    logic        count_seen;
    logic        stats_seen;
    logic        got_count;
    logic        got_stats;
    logic [16:0] remainder;
    logic [18:0] remainder_next;
    logic [16:0] trial;
    logic [14:0] root;
    logic [29:0] operand;
    logic [3:0]  steps;

    // Counter domain (mon_clk)
    logic        mon_rst_n;
    logic        mon_gate;
    logic        counting;
    logic        count_pending;
    logic        count_load;
    logic        count_busy;
    logic [15:0] edges;
    logic [15:0] count_word;
    logic        count_strobe;

    // Statistics domain (fb)
    logic                   stats_rst_n;
    logic                   fb_gate;
    logic [12:0]            conversions;
    logic signed [18:0]     sum;
    logic [22:0]            squares;
    logic [4:0]             half_count;
    logic [10:0]            square;
    logic                   stats_ready;
    logic                   stats_pending;
    logic                   stats_load;
    logic                   stats_busy;
    logic [STATS_WIDTH-1:0] stats_word;
    logic                   stats_strobe;
    logic signed [18:0]     mean_sum;

    // Accept words in the gate and the wait
    assign got_count = count_seen || (state == WAIT && count_strobe);
    assign got_stats = stats_seen || ((state == GATE || state == WAIT) && stats_strobe);

    // Scale the sums. The codes are half steps over 4096 conversions, so
    // the mean in 1/1024 step is sum / 8 and the rms is sqrt(64 x squares).
    assign mean_sum       = $signed(stats_word[41:23]) + 19'sd4;
    assign remainder_next = {remainder, operand[29:28]};
    assign trial          = {root, 2'b01};

    // Sequence the run
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            state        <= IDLE;
            timer        <= '0;
            gate         <= 1'b0;
            clear        <= 1'b0;
            prescaler_en <= 1'b0;
            count_seen   <= 1'b0;
            stats_seen   <= 1'b0;
            done         <= 1'b0;
            error        <= 1'b0;
            tdc_missing  <= 1'b0;
            count        <= '0;
            tdc_mean     <= '0;
            tdc_rms      <= '0;
            remainder    <= '0;
            root         <= '0;
            operand      <= '0;
            steps        <= '0;
        end else begin
            clear <= 1'b0;
            if (start) begin
                state        <= LEAD;
                timer        <= 12'(LEAD_CYCLES - 1);
                gate         <= 1'b0;
                clear        <= 1'b1;
                prescaler_en <= 1'b1;
                count_seen   <= 1'b0;
                stats_seen   <= 1'b0;
                done         <= 1'b0;
                error        <= 1'b0;
                tdc_missing  <= 1'b0;
                count        <= '0;
                tdc_mean     <= '0;
                tdc_rms      <= '0;
            end else begin
                case (state)
                    LEAD: begin
                        timer <= timer - 1'b1;
                        if (timer == '0) begin
                            state <= GATE;
                            gate  <= 1'b1;
                            timer <= 12'(GATE_CYCLES - 1);
                        end
                    end

                    GATE: begin
                        timer <= timer - 1'b1;
                        if (timer == '0) begin
                            state <= WAIT;
                            gate  <= 1'b0;
                            timer <= 12'(TIMEOUT_CYCLES - 1);
                        end
                    end

                    // Take the count and the statistics only in their own
                    // run, so a word from an earlier run or from the reset
                    // of a counter domain is never read
                    WAIT: begin
                        timer <= timer - 1'b1;
                        if (count_strobe && !count_seen)
                            count <= count_word;
                        if (timer == '0 || (got_count && got_stats)) begin
                            prescaler_en <= 1'b0;
                            error        <= !got_count;
                            tdc_missing  <= !got_stats;
                            if (got_stats) begin
                                state     <= ROOT;
                                tdc_mean  <= 16'(mean_sum >>> 3);
                                operand   <= {1'b0, stats_word[22:0], 6'd0};
                                remainder <= '0;
                                root      <= '0;
                                steps     <= '0;
                            end else begin
                                state <= IDLE;
                                done  <= 1'b1;
                            end
                        end
                    end

                    // Square root, two operand bits a cycle, rounded to
                    // the nearest
                    ROOT: begin
                        if (steps == 4'(ROOT_STEPS)) begin
                            state   <= IDLE;
                            done    <= 1'b1;
                            tdc_rms <= 16'(root) + 16'(remainder > 17'(root));
                        end else begin
                            operand <= {operand[27:0], 2'b00};
                            steps   <= steps + 1'b1;
                            if (remainder_next >= 19'(trial)) begin
                                remainder <= 17'(remainder_next - 19'(trial));
                                root      <= {root[13:0], 1'b1};
                            end else begin
                                remainder <= remainder_next[16:0];
                                root      <= {root[13:0], 1'b0};
                            end
                        end
                    end

                    default: state <= IDLE;
                endcase
                count_seen <= got_count;
                stats_seen <= got_stats;
            end
        end
    end

    assign busy = state != IDLE;

    // Each start resets both counter domains, so a domain whose clock
    // stopped part way through a run starts afresh when its clock returns
    // and never adds an old partial count to the new one
    assign run_rst_n = rst_n && !clear;

    eurilo_reset_sync counter_reset (
        .clk     (mon_clk),
        .rst_n   (run_rst_n),
        .reset_n (mon_rst_n)
    );

    eurilo_sync_bit counter_gate_sync (.clk (mon_clk), .rst_n (mon_rst_n), .d (gate), .q (mon_gate));

    // Count prescaler edges in the gate
    always_ff @(posedge mon_clk or negedge mon_rst_n) begin
        if (!mon_rst_n) begin
            edges         <= '0;
            counting      <= 1'b0;
            count_pending <= 1'b0;
        end else begin
            counting      <= mon_gate;
            count_pending <= count_load && count_busy;
            if (mon_gate && edges != '1)
                edges <= edges + 1'b1;
        end
    end

    assign count_load = (counting && !mon_gate) || count_pending;

    eurilo_handshake #(
        .WIDTH (16)
    ) count_crossing (
        .source_clk   (mon_clk),
        .source_rst_n (mon_rst_n),
        .load         (count_load),
        .source_word  (edges),
        .busy         (count_busy),
        .dest_clk     (ref_clk),
        .dest_rst_n   (ref_rst_n),
        .dest_word    (count_word),
        .dest_strobe  (count_strobe)
    );

    // TDC statistics over the first 4096 conversions after the gate opens
    eurilo_reset_sync stats_reset (
        .clk     (fb),
        .rst_n   (run_rst_n),
        .reset_n (stats_rst_n)
    );

    eurilo_sync_bit stats_gate_sync (.clk (fb), .rst_n (stats_rst_n), .d (gate), .q (fb_gate));

    // The decoded word is sign x (2 count + 1), so its square is one of
    // 17 values, read from a table of the count
    function automatic logic [10:0] odd_square(input logic [4:0] half);
        case (half)
            5'd0:    return 11'd1;
            5'd1:    return 11'd9;
            5'd2:    return 11'd25;
            5'd3:    return 11'd49;
            5'd4:    return 11'd81;
            5'd5:    return 11'd121;
            5'd6:    return 11'd169;
            5'd7:    return 11'd225;
            5'd8:    return 11'd289;
            5'd9:    return 11'd361;
            5'd10:   return 11'd441;
            5'd11:   return 11'd529;
            5'd12:   return 11'd625;
            5'd13:   return 11'd729;
            5'd14:   return 11'd841;
            5'd15:   return 11'd961;
            default: return 11'd1089;
        endcase
    endfunction

    assign half_count = tdc_error[5:1] ^ {5{tdc_error[6]}};
    assign square     = odd_square(half_count);

    always_ff @(posedge fb or negedge stats_rst_n) begin
        if (!stats_rst_n) begin
            conversions   <= '0;
            sum           <= '0;
            squares       <= '0;
            stats_ready   <= 1'b0;
            stats_pending <= 1'b0;
        end else begin
            stats_ready   <= 1'b0;
            stats_pending <= stats_load && stats_busy;
            if (tdc_valid && (fb_gate || conversions != '0) && conversions != 13'(GATE_CYCLES)) begin
                sum         <= sum + 19'(tdc_error);
                squares     <= squares + 23'(square);
                conversions <= conversions + 1'b1;
                stats_ready <= conversions == 13'(GATE_CYCLES - 1);
            end
        end
    end

    assign stats_load = stats_ready || stats_pending;

    eurilo_handshake #(
        .WIDTH (STATS_WIDTH)
    ) stats_crossing (
        .source_clk   (fb),
        .source_rst_n (stats_rst_n),
        .load         (stats_load),
        .source_word  ({sum, squares}),
        .busy         (stats_busy),
        .dest_clk     (ref_clk),
        .dest_rst_n   (ref_rst_n),
        .dest_word    (stats_word),
        .dest_strobe  (stats_strobe)
    );

endmodule
