// Loop filter and DCO code register testbench

`timescale 1ns / 1ps

module tb_loop_filter;

    logic              clk = 1'b0;
    logic              reset = 1'b1;
    logic [7:0]        fine_preset = 8'd128;
    logic [4:0]        coarse_preset = 5'd17;
    logic [11:0]       alpha = '0;
    logic [11:0]       beta = '0;
    logic signed [6:0] error = '0;
    logic              valid = 1'b0;
    logic [7:0]        fine_next;
    logic [7:0]        fine;
    logic [4:0]        coarse;


    // Reference model state: integrator in 1/8192 fine codes
    longint model_integrator;
    logic [20:0] integral;

    eurilo_loop_filter filter (
        .clk       (clk),
        .rst_n     (1'b1),
        .reset     (reset),
        .preset    (fine_preset),
        .alpha     (alpha),
        .beta      (beta),
        .error     (error),
        .valid     (valid),
        .fine_next (fine_next),
        .integral  (integral)
    );

    eurilo_dco_ctrl dco_ctrl (
        .clk           (clk),
        .reset         (reset),
        .fine_preset   (fine_preset),
        .coarse_preset (coarse_preset),
        .fine_next     (fine_next),
        .fine          (fine),
        .coarse        (coarse)
    );

    `include "check.svh"

    function automatic longint floor_divide(input longint value, input longint divisor);
        longint quotient;
        quotient = value / divisor;
        if (value % divisor != 0 && value < 0)
            quotient -= 1;
        return quotient;
    endfunction

    function automatic longint clamp(input longint value, input longint low, input longint high);
        return value < low ? low : (value > high ? high : value);
    endfunction

    // Apply one error on an fb edge and return the fine code it produced.
    // The model follows H(z) = alpha + beta / (z - 1) on the error in TDC
    // steps (error / 2), subtracted from the fine code.
    task automatic apply(input int value, input bit is_valid, output int got, output int expected);
        longint used;
        used = is_valid ? value : 0;
        expected = int'(clamp(floor_divide(model_integrator - longint'(alpha) * used * 16 + 4096, 8192), 0, 255));
        model_integrator = clamp(model_integrator - longint'(beta) * used, 0, 2097151);
        error = 7'(value);
        valid = is_valid;
        #1 clk = 1'b1;
        #1 clk = 1'b0;
        #3;
        got = int'(fine);
    endtask

    task automatic restart(input int set_alpha, input int set_beta);
        alpha = 12'(set_alpha);
        beta = 12'(set_beta);
        reset = 1'b1;
        valid = 1'b0;
        #1 clk = 1'b1;
        #1 clk = 1'b0;
        #3 reset = 1'b0;
        model_integrator = 128 * 8192;
    endtask

    initial begin
        int got;
        int expected;
        int first;
        int mismatches;

        $display("INFO reset loads the presets");
        restart(408, 165);
        check("reset_presets", fine == 8'd128 && coarse == 5'd17,
              $sformatf("fine %0d coarse %0d", fine, coarse));

        // Proportional path alone: one step of 10 half steps is 5 TDC steps
        $display("INFO proportional path");
        restart(408, 0);
        apply(10, 1'b1, got, expected);
        check("proportional_step", got == 128 - 8,
              $sformatf("fine %0d, expected %0d (alpha 1.594 x 5 steps)", got, 128 - 8));
        apply(10, 1'b1, got, expected);
        check("proportional_holds", got == 120, $sformatf("fine %0d", got));
        apply(-10, 1'b1, got, expected);
        check("late_reference_raises_fine", got == 136, $sformatf("fine %0d", got));

        // Integral path alone: a ramp of beta x 5 steps a cycle
        $display("INFO integral path");
        restart(0, 165);
        mismatches = 0;
        for (int k = 1; k <= 100; k++) begin
            apply(10, 1'b1, got, expected);
            if (got != expected || longint'(integral) != model_integrator)
                mismatches++;
        end
        check("integral_ramp", mismatches == 0 && got == 108,
              $sformatf("%0d mismatches, fine %0d after 100 cycles (expected 108)", mismatches, got));
        check("integral_output", longint'(integral) == 128 * 8192 - 100 * 165 * 10,
              $sformatf("integral %0d, expected %0d", integral, 128 * 8192 - 100 * 165 * 10));

        // Both paths with unequal gains: the first step shows alpha and the
        // slope shows beta
        $display("INFO alpha and beta together");
        restart(408, 165);
        apply(6, 1'b1, first, expected);
        mismatches = 0;
        for (int k = 0; k < 40; k++) begin
            apply(6, 1'b1, got, expected);
            if (got != expected)
                mismatches++;
        end
        check("alpha_first_step", first == 123, $sformatf("fine %0d after one cycle, expected 123", first));
        check("beta_slope", got == 118 && mismatches == 0,
              $sformatf("fine %0d after 41 cycles (expected 118), %0d mismatches", got, mismatches));

        // Cycles with no conversion drop the proportional term and hold the
        // integrator
        apply(33, 1'b0, first, expected);
        apply(-33, 1'b0, got, expected);
        check("invalid_holds", first == 123 && got == 123 && expected == 123,
              $sformatf("fine %0d then %0d, expected 123", first, got));

        // Saturate at both ends and come back without wrapping
        $display("INFO saturation");
        restart(4095, 4095);
        for (int k = 0; k < 80; k++)
            apply(33, 1'b1, got, expected);
        check("saturate_low", got == 0 && expected == 0, $sformatf("fine %0d", got));
        apply(-1, 1'b1, got, expected);
        check("recover_low", got == expected, $sformatf("fine %0d, expected %0d", got, expected));
        for (int k = 0; k < 120; k++)
            apply(-33, 1'b1, got, expected);
        check("saturate_high", got == 255 && expected == 255, $sformatf("fine %0d", got));
        apply(1, 1'b1, got, expected);
        check("recover_high", got == expected, $sformatf("fine %0d, expected %0d", got, expected));
        check("coarse_held", coarse == 5'd17, $sformatf("coarse %0d", coarse));

        $display("SUMMARY passed=%0d failed=%0d", passed, failed);
        $finish(0);
    end

endmodule
