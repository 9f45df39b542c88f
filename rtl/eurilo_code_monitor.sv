// TDC code and fine code monitor

module eurilo_code_monitor (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              acquire,
    input  logic              detect,
    input  logic signed [6:0] error,
    input  logic              valid,
    input  logic              saturated,
    input  logic [7:0]        fine,
    output logic              settled,
    output logic              stall,
    output logic              rail_stall_fast,
    output logic              rail_stall_slow,
    output logic              quiet,
    output logic              saturation_alarm,
    output logic              rail_alarm
);

    localparam int SETTLED_CODES  = 32;
    localparam int LOCK_CODES     = 64;
    localparam int PROGRESS_CODES = 128;
    localparam int STALL_WINDOWS  = 4;
    localparam int RAIL_CYCLES    = 512;
    localparam int ALARM_HOLD     = 7;

    logic        at_rail;
    logic [5:0]  settled_count;
    logic [2:0]  run;
    logic [2:0]  saturation_hold;
    logic [2:0]  rail_hold;
    logic [6:0]  window_count;
    logic [7:0]  window_saturated;
    logic        window_closed;
    logic [7:0]  previous;
    logic [2:0]  idle_windows;
    logic [9:0]  rail_count;
    logic [6:0]  lock_count;
    logic signed [12:0] lock_sum;
    logic signed [12:0] lock_sum_next;

    assign at_rail   = fine == 8'd0 || fine == 8'd255;

    // Four saturated codes in a row, and the fine code at an end. Each
    // alarm is held for a few cycles so the reference domain sees it.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            run             <= '0;
            saturation_hold <= '0;
            rail_hold       <= '0;
        end else begin
            if (valid)
                run <= saturated ? (run == 3'd4 ? run : run + 1'b1) : 3'd0;

            if (run == 3'd4)
                saturation_hold <= 3'(ALARM_HOLD);
            else if (saturation_hold != '0)
                saturation_hold <= saturation_hold - 1'b1;

            if (at_rail)
                rail_hold <= 3'(ALARM_HOLD);
            else if (rail_hold != '0)
                rail_hold <= rail_hold - 1'b1;
        end
    end

    assign saturation_alarm = saturation_hold != '0;
    assign rail_alarm       = rail_hold != '0;

    // Acquisition ends after 32 codes in a row without saturation
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            settled_count <= '0;
            settled       <= 1'b0;
        end else if (!acquire) begin
            settled_count <= '0;
            settled       <= 1'b0;
        end else if (valid) begin
            if (saturated)
                settled_count <= '0;
            else if (settled_count == 6'(SETTLED_CODES - 1))
                settled <= 1'b1;
            else
                settled_count <= settled_count + 1'b1;
        end
    end

    // Acquisition makes progress while the saturated codes in a 128-code
    // window fall from the window before, or none saturate. Four windows in
    // a row without progress is a stall. One window alone is not enough,
    // because a pull-in from one band away at the fast corner saturates
    // every code for over 256 cycles. A window's count is judged at the
    // edge after it closes. The fine code at an end for 512 cycles is a
    // rail stall, flagged by the end, so that the sequencer can step to the
    // neighbouring band on that side.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            window_count     <= '0;
            window_saturated <= '0;
            window_closed    <= 1'b0;
            previous         <= 8'd255;
            idle_windows     <= '0;
            rail_count       <= '0;
            stall            <= 1'b0;
            rail_stall_fast  <= 1'b0;
            rail_stall_slow  <= 1'b0;
        end else if (!acquire) begin
            window_count     <= '0;
            window_saturated <= '0;
            window_closed    <= 1'b0;
            previous         <= 8'd255;
            idle_windows     <= '0;
            rail_count       <= '0;
            stall            <= 1'b0;
            rail_stall_fast  <= 1'b0;
            rail_stall_slow  <= 1'b0;
        end else begin
            if (at_rail) begin
                if (rail_count == 10'(RAIL_CYCLES - 1)) begin
                    rail_stall_fast <= fine == 8'd0;
                    rail_stall_slow <= fine == 8'd255;
                end else
                    rail_count <= rail_count + 1'b1;
            end else begin
                rail_count <= '0;
            end

            // Count the saturated codes of the window, then judge it
            window_closed <= valid && window_count == 7'(PROGRESS_CODES - 1);
            if (window_closed)
                window_saturated <= {7'd0, valid && saturated};
            else if (valid)
                window_saturated <= window_saturated + {7'd0, saturated};
            if (valid)
                window_count <= window_count + 1'b1;

            if (window_closed) begin
                previous <= window_saturated;
                if (window_saturated < previous || window_saturated == 8'd0) begin
                    idle_windows <= '0;
                end else if (idle_windows == 3'(STALL_WINDOWS - 1)) begin
                    stall <= 1'b1;
                end else begin
                    idle_windows <= idle_windows + 1'b1;
                end
            end
        end
    end

    // Lock: 64 codes in a row with no saturation and a mean within one
    // TDC step (two half steps) of zero
    assign lock_sum_next = lock_sum + 13'(error);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lock_count <= '0;
            lock_sum   <= '0;
            quiet      <= 1'b0;
        end else if (!detect) begin
            lock_count <= '0;
            lock_sum   <= '0;
            quiet      <= 1'b0;
        end else if (valid && !quiet) begin
            if (saturated) begin
                lock_count <= '0;
                lock_sum   <= '0;
            end else if (lock_count == 7'(LOCK_CODES - 1)) begin
                lock_count <= '0;
                lock_sum   <= '0;
                if (lock_sum_next <= 13'sd128 && lock_sum_next >= -13'sd128)
                    quiet <= 1'b1;
            end else begin
                lock_count <= lock_count + 1'b1;
                lock_sum   <= lock_sum_next;
            end
        end
    end

endmodule
