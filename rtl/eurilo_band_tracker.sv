// Band search phase tracker

module eurilo_band_tracker (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               active,
    input  logic               window,
    // Registered conversion, zero with no conversion (eurilo_tdc_capture),
    // of which only the sign is used, and a copy of it in registers of its
    // own for the phase
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic signed [6:0]  error,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic signed [6:0]  error_copy,
    input  logic               saturated,
    output logic signed [16:0] shift,
    // Drift over the window, as its sign (early) and magnitude
    output logic               drift_negative,
    output logic [23:0]        drift_size,
    output logic               drift_ready
);

    // Slew limits in Q0.16 DCO periods a cycle. The phase of a half TDC
    // step is taken as 828/65536 DCO periods (4.28 ps at 2.95 GHz, for the
    // 8.57 ps step at tt), in the pull and in the end-point correction. The
    // first design took 415 for the correction, which mattered little
    // while its error sat at the same value at both ends of the window.
    localparam logic [16:0] SLEW_START  = 17'd65535;
    localparam logic [16:0] SLEW_WINDOW = 17'd8192;

    // A shift reaches the error six fb cycles after the error it was made
    // from: the shift register, the modulator's accumulator, which runs a
    // cycle ahead of p, its ratio and p, the fb edge, and the TDC word's
    // register. Five shifts are always on their way.
    localparam int          LATENCY     = 6;

    logic               late;
    logic [16:0]        slew;
    logic [16:0]        slew_used;
    logic [16:0]        slew_step;
    logic               undo_double;
    logic [2:0]         undo_count;
    logic               last_late;
    logic               seen_saturation;
    logic               reversal;
    logic [3:0][16:0]   shift_history;
    logic signed [19:0] in_flight;
    logic [2:0][19:0]   predicted_rows;
    logic [19:0]        predicted_sum;
    logic [19:0]        predicted_carry;
    logic [10:0]        partial_low;
    logic [9:0]         partial_high;
    logic [9:0]         partial_high_next;
    logic signed [19:0] partial;
    logic signed [19:0] predicted;
    logic signed [16:0] linear;
    logic signed [16:0] shift_next;
    logic               window_now;
    logic [LATENCY:1]   window_delay;
    logic               opening;
    logic               ending;
    logic               finishing;
    logic signed [19:0] error_phase;
    logic signed [19:0] phase_open;
    logic signed [19:0] phase_end;
    logic signed [23:0] sum;
    logic [2:0][23:0]   total_rows;
    logic [23:0]        total_sum;
    logic [23:0]        total;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [23:0]        total_carry;
    /* verilator lint_on UNUSEDSIGNAL */

    // The phase of the decoded word in 1/65536 DCO periods. It takes 34
    // values, so it is read from a table rather than multiplied.
    function automatic logic signed [19:0] phase_of(input logic signed [6:0] word);
        case (word)
            -7'sd33: return -20'sd27324;
            -7'sd31: return -20'sd25668;
            -7'sd29: return -20'sd24012;
            -7'sd27: return -20'sd22356;
            -7'sd25: return -20'sd20700;
            -7'sd23: return -20'sd19044;
            -7'sd21: return -20'sd17388;
            -7'sd19: return -20'sd15732;
            -7'sd17: return -20'sd14076;
            -7'sd15: return -20'sd12420;
            -7'sd13: return -20'sd10764;
            -7'sd11: return -20'sd9108;
            -7'sd9 : return -20'sd7452;
            -7'sd7 : return -20'sd5796;
            -7'sd5 : return -20'sd4140;
            -7'sd3 : return -20'sd2484;
            -7'sd1 : return -20'sd828;
             7'sd1 : return  20'sd828;
             7'sd3 : return  20'sd2484;
             7'sd5 : return  20'sd4140;
             7'sd7 : return  20'sd5796;
             7'sd9 : return  20'sd7452;
             7'sd11: return  20'sd9108;
             7'sd13: return  20'sd10764;
             7'sd15: return  20'sd12420;
             7'sd17: return  20'sd14076;
             7'sd19: return  20'sd15732;
             7'sd21: return  20'sd17388;
             7'sd23: return  20'sd19044;
             7'sd25: return  20'sd20700;
             7'sd27: return  20'sd22356;
             7'sd29: return  20'sd24012;
             7'sd31: return  20'sd25668;
             7'sd33: return  20'sd27324;
            default: return 20'sd0;
        endcase
    endfunction

    assign late = !error[6];

    // Within the TDC's range the pull takes out the predicted phase at
    // once: the error's phase plus every shift made since that error's fb
    // edge. Acting on the error alone, the tracker overshot by the shifts
    // on their way and rang; at its gain of 160 a half step it was unstable
    // with this latency. The prediction is formed over two cycles: the
    // error's phase, the shift in the shift register and the four before
    // it (whose sum is kept) are registered, and the shift made in that
    // cycle is added at the next.
    assign error_phase    = phase_of(error_copy);
    assign predicted_rows = {20'(in_flight), 20'(shift), error_phase};

    eurilo_csa #(
        .ROWS  (3),
        .WIDTH (20)
    ) predicted_tree (
        .rows  (predicted_rows),
        .sum   (predicted_sum),
        .carry (predicted_carry)
    );

    // Propagate in two halves, the upper one for both carries from the
    // lower
    assign partial_low       = {1'b0, predicted_sum[9:0]} + {1'b0, predicted_carry[9:0]};
    assign partial_high      = predicted_sum[19:10] + predicted_carry[19:10];
    assign partial_high_next = predicted_sum[19:10] + predicted_carry[19:10] + 1'b1;

    assign predicted = partial + 20'(shift);
    assign linear    = predicted[19:16] == 4'h0 || predicted[19:16] == 4'hF ? 17'(-predicted)
                     : predicted[19] ? 17'sd65535 : -17'sd65535;

    // After a restart the PFD can pair fb with the reference edge before
    // it and read a whole reference period late, so a saturated error
    // slews the phase at one DCO period a cycle, halved each time the
    // saturated error changes sign. The change is seen six cycles after
    // the phase crossed, so the five shifts made meanwhile are first taken
    // back at the slew they were made with, and the halved slew follows.
    assign slew_used = (window && slew > SLEW_WINDOW) ? SLEW_WINDOW : slew;
    assign slew_step = undo_count != '0 && undo_double ? {slew_used[15:0], 1'b1} : slew_used;
    assign reversal  = saturated && seen_saturation && last_late != late;

    always_comb begin
        if (!active)
            shift_next = 17'sd0;
        else if (saturated && late)
            shift_next = -$signed(slew_step);
        else if (saturated)
            shift_next = $signed(slew_step);
        else
            shift_next = linear;
    end

    // The drift over the window is the phase the tracker took out plus the
    // change of the residual error over the same phase steps. The window's
    // sum follows the registered shift one cycle behind the window, and
    // the error's phase is read at the window's ends delayed by five and
    // six cycles, where it has taken up exactly the shifts of the sum.
    assign window_now = window && active;
    assign opening    = window_delay[LATENCY - 1] && !window_delay[LATENCY];
    assign ending     = window_delay[LATENCY] && !window_delay[LATENCY - 1];

    // The magnitude of a negative drift is taken as its complement, one
    // LSB (1/65536 DCO period) short, so no second adder follows the sum
    assign total_rows = {24'(phase_end), ~24'(phase_open), 24'(sum)};

    eurilo_csa #(
        .ROWS  (3),
        .WIDTH (24)
    ) total_tree (
        .rows  (total_rows),
        .sum   (total_sum),
        .carry (total_carry)
    );

    assign total = total_sum + {total_carry[23:1], 1'b1};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            shift           <= '0;
            partial         <= '0;
            shift_history   <= '0;
            in_flight       <= '0;
            slew            <= SLEW_START;
            undo_double     <= 1'b0;
            undo_count      <= '0;
            last_late       <= 1'b0;
            seen_saturation <= 1'b0;
            window_delay    <= '0;
            finishing       <= 1'b0;
            phase_open      <= '0;
            phase_end       <= '0;
            sum             <= '0;
            drift_negative  <= 1'b0;
            drift_size      <= '0;
            drift_ready     <= 1'b0;
        end else begin
            shift   <= shift_next;
            partial <= {partial_low[10] ? partial_high_next : partial_high, partial_low[9:0]};

            // The four shifts before the one in the shift register, and
            // their sum
            shift_history <= {shift_history[2:0], shift};
            in_flight     <= in_flight + 20'(shift) - 20'($signed(shift_history[3]));

            // Narrow the slew on each reversal, take back the shifts on
            // their way, and restart for every step
            if (!active) begin
                slew            <= SLEW_START;
                undo_count      <= '0;
                seen_saturation <= 1'b0;
            end else if (reversal) begin
                undo_double <= slew > SLEW_WINDOW && !window;
                undo_count  <= 3'(LATENCY - 1);
                if (slew > SLEW_WINDOW)
                    slew <= slew >> 1;
            end else if (!saturated) begin
                undo_count <= '0;
            end else if (undo_count != '0) begin
                undo_count <= undo_count - 1'b1;
            end
            if (active && saturated) begin
                seen_saturation <= 1'b1;
                last_late       <= late;
            end

            // Sum the shifts of the window's cycles
            window_delay <= {window_delay[LATENCY-1:1], window_now};
            if (window_delay[1] && !window_delay[2])
                sum <= 24'(-shift);
            else if (window_delay[1])
                sum <= sum - 24'(shift);
            if (opening)
                phase_open <= error_phase;

            // Then correct the sum by the change of the error's phase over
            // the window, and hand the drift over
            if (ending)
                phase_end <= error_phase;
            finishing   <= ending;
            drift_ready <= finishing;
            if (finishing) begin
                drift_negative <= total[23];
                drift_size     <= total ^ {24{total[23]}};
            end
        end
    end

endmodule
