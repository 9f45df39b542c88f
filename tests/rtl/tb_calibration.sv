// Gain calibration testbench

`timescale 1ns / 1ps

module tb_calibration;

    logic              clk = 1'b0;
    logic              rst_n;
    logic              hold = 1'b1;
    logic              calibrate = 1'b0;
    logic              lock = 1'b0;
    logic              fresh = 1'b0;
    logic              enable = 1'b1;
    logic              track_enable = 1'b1;
    logic [15:0]       reset_word = 16'h3E00;
    logic [15:0]       step = 16'h0100;
    logic [15:0]       fine_gain = 16'd0;
    logic [4:0]        nint = 5'd29;
    logic [15:0]       nfrac = 16'h8000;
    logic signed [6:0] error = 7'sd1;
    logic              valid = 1'b0;
    logic              saturated;
    logic [15:0]       residue = '0;
    logic [7:0]        fine = 8'd128;
    logic [20:0]       integral = {8'd128, 13'd0};
    logic [15:0]       gain;
    logic [15:0]       nfrac_used;
    logic [11:0]       scale;
    logic              done;
    logic              calibration_failed;
    logic              shifted;

    eurilo_calibration dut (
        .clk          (clk),
        .rst_n        (rst_n),
        .hold         (hold),
        .calibrate    (calibrate),
        .lock         (lock),
        .fresh        (fresh),
        .enable       (enable),
        .track_enable (track_enable),
        .reset_word   (reset_word),
        .step         (step),
        .fine_gain    (fine_gain),
        .nint         (nint),
        .nfrac        (nfrac),
        .error        (error),
        .valid        (valid),
        .saturated    (saturated),
        .residue      (residue),
        .fine         (fine),
        .integral     (integral),
        .gain         (gain),
        .nfrac_used   (nfrac_used),
        .scale        (scale),
        .done         (done),
        .failed       (calibration_failed),
        .shifted      (shifted)
    );

    `include "check.svh"

    // The capture registers this flag with the error
    assign saturated = valid && (error == 7'sd33 || error == -7'sd33);

    // Synthetic loop: the residue follows the fraction in use, and the TDC
    // sign is the correlation a gain error leaves (late when the word is
    // too small and the residue high), with a seeded noise. The error is
    // the registered conversion, three fb edges after the residue that set
    // its DTC code. A saturated code can be forced.
    real         true_word = 62.0;
    logic [15:0] accumulator = '0;
    logic [15:0] residue_delay1 = '0;
    logic [15:0] residue_delay2 = '0;
    logic [15:0] residue_delay3 = '0;
    logic [31:0] lfsr = 32'h5EED_1234;
    logic        force_saturated = 1'b0;
    int          forced_error = 0;
    logic        wide_codes = 1'b0;
    logic        frozen_residue = 1'b0;

    int          updates = 0;
    int          wrong_steps = 0;
    int          expected_step = 0;
    int          largest_step = 0;
    int          geared_steps = 0;
    logic        geared_before;
    logic [19:0] word_before;

    function automatic real noise();
        lfsr = {lfsr[30:0], lfsr[31] ^ lfsr[21] ^ lfsr[1] ^ lfsr[0]};
        return (real'(lfsr[15:0]) / 65536.0 - 0.5) * 0.02;
    endfunction

    task automatic cycle();
        real value;
        value = (true_word - real'(dut.word) / 4096.0) / true_word * (real'(residue_delay3) / 65536.0 - 0.5) + noise();
        error = forced_error != 0 ? 7'(forced_error)
              : force_saturated   ? 7'sd33
              : wide_codes        ? (value > 0.0 ? 7'sd31 : -7'sd31)
              :                     (value > 0.0 ? 7'sd1 : -7'sd1);
        valid = 1'b1;
        word_before = dut.word;
        geared_before = dut.geared;
        #1 clk = 1'b1;
        #1 clk = 1'b0;
        if (dut.word != word_before) begin
            updates++;
            // A geared step (after a run of 12 in one direction) is four times
            // the fast step
            if (expected_step != 0 && dut.word - word_before != 20'(geared_before ? 4 * expected_step : expected_step)
                && word_before - dut.word != 20'(geared_before ? 4 * expected_step : expected_step))
                wrong_steps++;
            if (geared_before)
                geared_steps++;
            if (int'(dut.word) - int'(word_before) > largest_step)
                largest_step = int'(dut.word) - int'(word_before);
            if (int'(word_before) - int'(dut.word) > largest_step)
                largest_step = int'(word_before) - int'(dut.word);
        end
        residue_delay3 = residue_delay2;
        residue_delay2 = residue_delay1;
        residue_delay1 = residue;
        if (!frozen_residue)
            accumulator = accumulator + nfrac_used;
        residue = ~accumulator;
        #1;
    endtask

    task automatic cycles(input int count);
        repeat (count)
            cycle();
    endtask

    task automatic start_calibration();
        hold = 1'b1;
        calibrate = 1'b0;
        lock = 1'b0;
        cycles(3);
        hold = 1'b0;
        cycles(3);
        calibrate = 1'b1;
    endtask

    task automatic wait_done(input int limit);
        for (int k = 0; k < limit && !done; k++)
            cycle();
    endtask

    task automatic fresh_start();
        fresh = 1'b1;
        cycle();
        fresh = 1'b0;
    endtask

    initial begin
        real  got;
        int   scale_expected;
        logic [19:0] word_calibrated;
        logic [19:0] word_held;
        longint ratio_expected;

        rst_n = 1'b0;
        #1 rst_n = 1'b1;
        fresh_start();

        // Band search uses the reset word
        check("hold_uses_reset_word", gain == 16'h3E00, $sformatf("gain %h", gain));

        // Acquisition (loop closed, calibration not started): fast steps
        // already, toward the right word
        $display("INFO acquisition");
        nfrac = 16'h5E35;
        true_word = 50.0;
        hold = 1'b0;
        calibrate = 1'b0;
        enable = 1'b0;
        updates = 0;
        cycles(50);
        check("acquisition_calibration_off", updates == 0 && dut.word == {16'h3E00, 4'd0},
              $sformatf("%0d updates with calibration off", updates));
        enable = 1'b1;
        expected_step = 256;
        cycles(50);
        got = real'(dut.word) / 4096.0;
        check("acquisition_steps", wrong_steps == 0 && updates > 40 && got < 62.0 && dut.state == dut.IDLE,
              $sformatf("%0d updates, %0d of a wrong size, word %0.3f", updates, wrong_steps, got));
        expected_step = 0;

        // Fast steps of CALSTEP on every update, four times that in a long
        // run one way, from 62 down to 50
        $display("INFO start-up calibration");
        true_word = 50.0;
        hold = 1'b1;
        cycles(3);
        start_calibration();
        expected_step = 256;
        updates = 0;
        wrong_steps = 0;
        geared_steps = 0;
        cycles(100);
        check("fast_step_size", wrong_steps == 0 && updates > 80 && geared_steps > 0,
              $sformatf("%0d updates, %0d geared, %0d not of 256/4096 steps or four times that",
                        updates, geared_steps, wrong_steps));
        wait_done(6000);
        expected_step = 0;
        got = real'(gain) / 256.0;
        check("fast_converges", done && !calibration_failed && got > 49.25 && got < 50.75,
              $sformatf("done %b failed %b word %0.3f, expected 50 within 1.5%%", done, calibration_failed, got));
        word_calibrated = dut.word;

        // Scale for alpha and beta: reset word over calibrated word, Q2.10
        scale_expected = int'(real'(16'h3E00) * 1024.0 / real'(gain));
        check("scale_ratio", int'(scale) >= scale_expected - 1 && int'(scale) <= scale_expected + 1,
              $sformatf("scale %0d, expected %0d", scale, scale_expected));

        // In lock each step is 1/256 of the rebuilt error (here the TDC's
        // half step less its mean) times the residue deviation, so never
        // above 1/128 step. Nothing moves in the first 1024 cycles.
        $display("INFO tracking in lock");
        lock = 1'b1;
        cycles(3);
        updates = 0;
        largest_step = 0;
        true_word = 52.0;
        cycles(1000);
        check("track_waits", updates == 0, $sformatf("%0d updates in the first 1000 cycles", updates));
        cycles(12000);
        got = real'(gain) / 256.0;
        check("track_step_bounded", largest_step <= 32 && updates > 1000,
              $sformatf("%0d updates, largest %0d/4096 steps", updates, largest_step));
        check("track_follows", got > 51.74 && got < 52.26 && dut.state == dut.TRACK,
              $sformatf("word %0.3f, expected 52 within 0.5%% (state %0d)", got, dut.state));

        // No update once the mean of a still residue has caught up
        frozen_residue = 1'b1;
        cycles(2000);
        updates = 0;
        cycles(500);
        check("no_update_still_residue", updates == 0, $sformatf("%0d updates with a constant residue", updates));

        // The rebuilt error pairs each conversion with the phase of every
        // fine code before its fb edge. With a fine gain of one half step a
        // code, a fine code 2 above its mean for one cycle moves every later
        // conversion by 2 half steps, from the conversion registered two
        // cycles after that fine code. An error that makes up for it must
        // leave the rebuilt error flat; a pairing one cycle off would show a
        // step of 2 half steps for one cycle.
        $display("INFO rebuilt error alignment");
        begin
            int lowest;
            int highest;
            fine_gain = 16'hFFFF;
            forced_error = -1;
            cycles(40);
            lowest = 1 << 30;
            highest = -(1 << 30);
            fine = 8'd130;
            cycle();
            fine = 8'd128;
            cycle();
            forced_error = 1;
            for (int k = 0; k < 24; k++) begin
                cycle();
                if (int'(dut.rebuilt) < lowest)
                    lowest = int'(dut.rebuilt);
                if (int'(dut.rebuilt) > highest)
                    highest = int'(dut.rebuilt);
            end
            check("rebuilt_aligned", highest - lowest < 128,
                  $sformatf("rebuilt error moved between %0d and %0d (1/256 half steps)", lowest, highest));
            forced_error = 0;
            fine_gain = 16'd0;
            cycles(3000);
        end
        frozen_residue = 1'b0;

        // Tracking into the top end fails and restores the last converged
        // word. Codes of 31 half steps get there sooner.
        $display("INFO failure in lock");
        true_word = 200.0;
        wide_codes = 1'b1;
        for (int k = 0; k < 100000 && !calibration_failed; k++)
            cycle();
        wide_codes = 1'b0;
        cycles(100);
        got = real'(gain) / 256.0;
        check("track_fail_restores", calibration_failed && got > 51.0 && got < 53.0 && dut.state == dut.DONE,
              $sformatf("failed %b word %0.3f state %0d", calibration_failed, got, dut.state));

        // Start-up into the top end with no converged word restores the reset word
        $display("INFO failure at start-up");
        fresh_start();
        true_word = 150.0;
        start_calibration();
        wait_done(20000);
        check("startup_fail_restores_reset", done && calibration_failed && gain == 16'h3E00,
              $sformatf("done %b failed %b gain %h", done, calibration_failed, gain));

        // And into the bottom end
        true_word = 10.0;
        start_calibration();
        wait_done(20000);
        check("startup_fail_low", done && calibration_failed && gain == 16'h3E00,
              $sformatf("done %b failed %b gain %h", done, calibration_failed, gain));

        // Near an integer: calibrate 1/16 further in, then scale the word by
        // the ratio of the two periods and return. The fraction moves to the
        // shifted one over 16 cycles.
        $display("INFO near an integer");
        fresh_start();
        lock = 1'b0;
        nfrac = 16'd100;
        true_word = 58.0;
        start_calibration();
        cycles(20);
        check("shift_in", nfrac_used == 16'd4196 && shifted, $sformatf("fraction in use %0d", nfrac_used));
        for (int k = 0; k < 6000 && dut.state != dut.RATIO; k++)
            cycle();
        word_calibrated = dut.word;
        ratio_expected = longint'(word_calibrated) + (longint'(word_calibrated) * 4096) / (29 * 65536 + 100);
        wait_done(200);
        check("ratio_scaled", done && !calibration_failed && longint'(dut.word) == ratio_expected,
              $sformatf("word %0d, expected %0d from %0d", dut.word, ratio_expected, word_calibrated));
        check("shift_returned", nfrac_used == 16'd100, $sformatf("fraction in use %0d", nfrac_used));

        nfrac = 16'd65000;
        start_calibration();
        cycles(20);
        check("shift_down", nfrac_used == 16'd60904, $sformatf("fraction in use %0d", nfrac_used));

        // Saturated codes at the shifted fraction never settle: fail
        force_saturated = 1'b1;
        wait_done(3000);
        force_saturated = 1'b0;
        check("shift_timeout_fails", done && calibration_failed && nfrac_used == 16'd65000,
              $sformatf("done %b failed %b fraction %0d", done, calibration_failed, nfrac_used));

        // Near one half: calibrate 1/16 further out, average the window
        // after the first converged one, scale and return
        $display("INFO near one half");
        fresh_start();
        nfrac = 16'h8000;
        true_word = 61.0;
        start_calibration();
        cycles(20);
        check("shift_half_up", nfrac_used == 16'h9000 && shifted, $sformatf("fraction in use %h", nfrac_used));
        updates = 0;
        for (int k = 0; k < 6000 && dut.state != dut.RATIO; k++)
            cycle();
        check("shift_averages", updates >= 512, $sformatf("%0d updates before the ratio", updates));
        word_calibrated = dut.word;
        ratio_expected = longint'(word_calibrated) + (longint'(word_calibrated) * 4096) / (29 * 65536 + 32768);
        wait_done(200);
        check("ratio_scaled_half", done && !calibration_failed && longint'(dut.word) == ratio_expected,
              $sformatf("word %0d, expected %0d from %0d", dut.word, ratio_expected, word_calibrated));
        check("shift_half_returned", nfrac_used == 16'h8000, $sformatf("fraction in use %h", nfrac_used));

        // At exactly one half the word holds in lock until the DCO moves by
        // more than 8 fine codes, and then tracks
        $display("INFO exactly one half in lock");
        true_word = 63.0;
        lock = 1'b1;
        updates = 0;
        cycles(3000);
        check("half_holds", updates == 0 && dut.state == dut.TRACK,
              $sformatf("%0d updates (state %0d)", updates, dut.state));
        word_held = dut.word;
        fine = 8'd137;
        integral = {8'd137, 13'd0};
        updates = 0;
        cycles(6000);
        got = real'(gain) / 256.0;
        check("half_tracks_after_drift", updates > 1000 && got > real'(word_held) / 4096.0 + 0.5,
              $sformatf("%0d updates, word %0.3f from %0.3f", updates, got, real'(word_held) / 4096.0));
        lock = 1'b0;
        fine = 8'd128;
        integral = {8'd128, 13'd0};

        nfrac = 16'h7800;
        start_calibration();
        cycles(20);
        check("shift_half_down", nfrac_used == 16'h6800, $sformatf("fraction in use %h", nfrac_used));

        // Calibration off keeps the word
        fresh_start();
        nfrac = 16'h8000;
        enable = 1'b0;
        true_word = 40.0;
        start_calibration();
        wait_done(200);
        cycles(200);
        check("disabled_keeps_word", done && !calibration_failed && gain == 16'h3E00 && scale == 12'd1024,
              $sformatf("gain %h scale %0d", gain, scale));

        $display("SUMMARY passed=%0d failed=%0d", passed, failed);
        $finish(0);
    end

endmodule
