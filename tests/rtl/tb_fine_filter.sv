// Pipelined loop filter and coefficient testbench

`timescale 1ns / 1ps

module tb_fine_filter;

    logic              clk = 1'b0;
    logic              rst_n;
    logic              hold = 1'b1;
    logic [11:0]       alpha = 12'd443;
    logic [11:0]       beta = 12'd179;
    logic [11:0]       scale = 12'd1024;
    logic [10:0]       lock_scale = 11'd343;
    logic              narrow = 1'b0;
    logic signed [6:0] error = '0;
    logic              valid = 1'b0;
    logic [3:0]        low_plus;
    logic [3:0]        low_minus;
    logic [3:0]        high_plus;
    logic [3:0]        high_minus;
    logic              positive;
    logic              high_negative;
    logic [3:0]        low_plus_copy;
    logic [3:0]        low_minus_copy;
    logic [3:0]        high_up_copy;
    logic [3:0]        high_down_copy;
    logic              positive_n;
    logic              high_negative_n;
    logic [11:0]       alpha_used;
    logic [11:0]       beta_used;
    logic [3:0][14:0]  alpha_odd;
    logic [1:0][15:0]  alpha_negative;
    logic [3:0][14:0]  beta_odd;
    logic [1:0][15:0]  beta_negative;
    logic [7:0]        fine_next;
    logic [20:0]       integral;
    logic [7:0]        reference_fine;
    logic [20:0]       reference_integral;

    eurilo_gains gains (
        .clk            (clk),
        .rst_n          (rst_n),
        .alpha          (alpha),
        .beta           (beta),
        .scale          (scale),
        .lock_scale     (lock_scale),
        .narrow         (narrow),
        .alpha_used     (alpha_used),
        .beta_used      (beta_used),
        .alpha_odd      (alpha_odd),
        .alpha_negative (alpha_negative),
        .beta_odd       (beta_odd),
        .beta_negative  (beta_negative)
    );

    eurilo_fine_filter dut (
        .clk             (clk),
        .rst_n           (rst_n),
        .reset           (hold),
        .preset          (8'd128),
        .alpha_odd       (alpha_odd),
        .alpha_negative  (alpha_negative),
        .beta_odd        (beta_odd),
        .beta_negative   (beta_negative),
        .low_plus        (low_plus),
        .low_minus       (low_minus),
        .high_plus       (high_plus),
        .high_minus      (high_minus),
        .positive        (positive),
        .high_negative   (high_negative),
        .low_plus_copy   (low_plus_copy),
        .low_minus_copy  (low_minus_copy),
        .high_up_copy    (high_up_copy),
        .high_down_copy  (high_down_copy),
        .positive_n      (positive_n),
        .high_negative_n (high_negative_n),
        .fine_next       (fine_next),
        .integral        (integral)
    );

    // The first design's filter, with the same error in the same cycle and
    // the words in use, as the reference
    eurilo_loop_filter reference (
        .clk       (clk),
        .rst_n     (rst_n),
        .reset     (hold),
        .preset    (8'd128),
        .alpha     (alpha_used),
        .beta      (beta_used),
        .error     (error),
        .valid     (valid),
        .fine_next (reference_fine),
        .integral  (reference_integral)
    );

    `include "check.svh"

    // The capture's registered digits for the error in this cycle
    int count;
    assign count           = error[6] ? int'(-error - 1) / 2 : int'(error - 1) / 2;
    assign low_plus        = valid && !error[6] ? 4'(1) << (count % 4) : 4'd0;
    assign low_minus       = valid && error[6] ? 4'(1) << (count % 4) : 4'd0;
    assign high_plus       = valid && !error[6] && count >= 4 ? 4'(1) << (count / 4 - 1) : 4'd0;
    assign high_minus      = valid && error[6] && count >= 4 ? 4'(1) << (count / 4 - 1) : 4'd0;
    assign positive        = valid && !error[6];
    assign high_negative   = valid && !error[6] && count >= 4;
    assign low_plus_copy   = low_plus;
    assign low_minus_copy  = low_minus;
    assign high_up_copy    = high_minus;
    assign high_down_copy  = high_plus;
    assign positive_n      = !positive;
    assign high_negative_n = !high_negative;

    logic [20:0] reference_last;
    int          mismatches;
    int          checked;

    // One fb cycle: compare the fine codes of both filters in it, and the
    // integral, which the pipelined filter gives one cycle later
    task automatic cycle(input int value, input bit convert);
        error = convert ? 7'(value) : 7'sd0;
        valid = convert;
        #1;
        if (!hold) begin
            checked++;
            if (fine_next != reference_fine)
                mismatches++;
        end
        reference_last = reference_integral;
        #1 clk = 1'b1;
        #1;
        if (!hold && integral != reference_last)
            mismatches++;
        #1 clk = 1'b0;
    endtask

    function automatic int random_code();
        int c;
        c = $urandom % 17;
        return ($urandom % 2) ? 2 * c + 1 : -(2 * c + 1);
    endfunction

    function automatic int product_word(input int word, input int factor);
        int result;
        result = (word * factor) >> 10;
        return result > 4095 ? 4095 : result;
    endfunction

    initial begin
        int expected_alpha;
        int expected_beta;
        int factor;
        int fine_before;
        int integral_before;
        bit ok;

        rst_n = 1'b0;
        #1 rst_n = 1'b1;
        repeat (4)
            cycle(1, 1'b0);

        // The words in use: alpha and beta times the scale, and in lock
        // also times the lock scale, each saturated at 4095
        $display("INFO coefficients");
        scale = 12'd1500;
        repeat (150)
            cycle(1, 1'b0);
        check("wide_words", alpha_used == 12'(product_word(443, 1500)) && beta_used == 12'(product_word(179, 1500)),
              $sformatf("alpha %0d beta %0d", alpha_used, beta_used));
        factor = product_word(1500, 343);
        narrow = 1'b1;
        cycle(1, 1'b0);
        cycle(1, 1'b0);
        check("narrow_words_in_two_cycles",
              alpha_used == 12'(product_word(443, factor)) && beta_used == 12'(product_word(179, factor)),
              $sformatf("alpha %0d beta %0d", alpha_used, beta_used));
        alpha = 12'd4000;
        scale = 12'd4095;
        narrow = 1'b0;
        repeat (150)
            cycle(1, 1'b0);
        check("words_saturate", alpha_used == 12'd4095, $sformatf("alpha %0d", alpha_used));
        ok = alpha_odd[0] == 15'(alpha_used) && alpha_odd[1] == 15'(3 * alpha_used)
          && alpha_odd[2] == 15'(5 * alpha_used) && alpha_odd[3] == 15'(7 * alpha_used)
          && $signed(alpha_negative[0]) == -16'(alpha_used) && $signed(alpha_negative[1]) == -16'(3 * alpha_used)
          && beta_odd[3] == 15'(7 * beta_used) && $signed(beta_negative[1]) == -16'(3 * beta_used);
        check("multiples", ok, $sformatf("alpha %0d: %0d %0d %0d %0d %0d %0d", alpha_used, alpha_odd[0], alpha_odd[1],
                                         alpha_odd[2], alpha_odd[3], $signed(alpha_negative[0]),
                                         $signed(alpha_negative[1])));

        // The filter against the first design's, conversion by conversion,
        // at several words, away from the rails
        $display("INFO against the first design's filter");
        mismatches = 0;
        checked = 0;
        for (int run = 0; run < 6; run++) begin
            alpha = 12'($urandom % 4096);
            beta = 12'($urandom % 4096);
            scale = 12'd1024;
            narrow = run % 2 == 1;
            hold = 1'b1;
            repeat (150)
                cycle(1, 1'b0);
            hold = 1'b0;
            for (int k = 0; k < 10000; k++) begin
                if (reference_integral > 21'd1800000 || reference_integral < 21'd300000)
                    cycle(reference_integral > 21'd1800000 ? 1 + 2 * ($urandom % 17) : -1 - 2 * ($urandom % 17), 1'b1);
                else
                    cycle(random_code(), $urandom % 8 != 0);
            end
        end
        check("matches_first_design", mismatches == 0 && checked > 50000,
              $sformatf("%0d mismatches in %0d cycles", mismatches, checked));

        // No conversion: nothing moves, once the last conversion's step and
        // the integral's one cycle of delay are past
        cycle(1, 1'b0);
        cycle(1, 1'b0);
        fine_before = fine_next;
        integral_before = integral;
        repeat (5)
            cycle(1, 1'b0);
        check("invalid_holds", fine_next == 8'(fine_before) && integral == 21'(integral_before),
              $sformatf("fine %0d -> %0d, integral %0d -> %0d", fine_before, fine_next, integral_before, integral));

        // A late conversion (positive) lowers the fine code
        alpha = 12'd443;
        beta = 12'd179;
        narrow = 1'b0;
        hold = 1'b1;
        repeat (150)
            cycle(1, 1'b0);
        hold = 1'b0;
        cycle(7, 1'b1);
        check("late_lowers_fine", fine_next < 8'd128 && fine_next == reference_fine,
              $sformatf("fine %0d (first design %0d)", fine_next, reference_fine));

        // The rails: the integrator stops at 0 and at its top, the fine code
        // at 0 and 255, and both come back
        $display("INFO rails");
        beta = 12'd4095;
        repeat (150)
            cycle(1, 1'b0);
        repeat (200)
            cycle(33, 1'b1);
        check("saturate_low", integral == '0 && fine_next == 8'd0,
              $sformatf("integral %0d fine %0d", integral, fine_next));
        repeat (20)
            cycle(-33, 1'b1);
        check("recover_low", integral > '0 && fine_next > 8'd0,
              $sformatf("integral %0d fine %0d", integral, fine_next));
        repeat (400)
            cycle(-33, 1'b1);
        check("saturate_high", integral == '1 && fine_next == 8'd255,
              $sformatf("integral %0d fine %0d", integral, fine_next));
        repeat (20)
            cycle(33, 1'b1);
        check("recover_high", integral < '1 && fine_next < 8'd255,
              $sformatf("integral %0d fine %0d", integral, fine_next));

        // Held at the preset
        hold = 1'b1;
        cycle(33, 1'b1);
        cycle(1, 1'b0);
        check("hold_presets", fine_next == 8'd128 && integral == {8'd128, 13'd0},
              $sformatf("fine %0d integral %0d", fine_next, integral));

        $display("SUMMARY passed=%0d failed=%0d", passed, failed);
        $finish(0);
    end

endmodule
