// Code monitor testbench

`timescale 1ns / 1ps

module tb_code_monitor;

    logic              clk = 1'b0;
    logic              rst_n;
    logic              acquire = 1'b0;
    logic              detect = 1'b0;
    logic signed [6:0] error = 7'sd1;
    logic              valid = 1'b0;
    logic              saturated;
    logic [7:0]        fine = 8'd128;
    logic              settled;
    logic              stall;
    logic              rail_stall_fast;
    logic              rail_stall_slow;
    logic              quiet;
    logic              saturation_alarm;
    logic              rail_alarm;

    eurilo_code_monitor dut (
        .clk              (clk),
        .rst_n            (rst_n),
        .acquire          (acquire),
        .detect           (detect),
        .error            (error),
        .valid            (valid),
        .saturated        (saturated),
        .fine             (fine),
        .settled          (settled),
        .stall            (stall),
        .rail_stall_fast  (rail_stall_fast),
        .rail_stall_slow  (rail_stall_slow),
        .quiet            (quiet),
        .saturation_alarm (saturation_alarm),
        .rail_alarm       (rail_alarm)
    );

    `include "check.svh"

    // The capture registers a full count with the code
    assign saturated = valid && (error == 7'sd33 || error == -7'sd33);

    // One fb cycle with a conversion of the given code
    task automatic code(input int value);
        error = 7'(value);
        valid = 1'b1;
        #1 clk = 1'b1;
        #1 clk = 1'b0;
        valid = 1'b0;
        #1;
    endtask

    // One fb cycle without a conversion
    task automatic idle();
        valid = 1'b0;
        #1 clk = 1'b1;
        #1 clk = 1'b0;
        #1;
    endtask

    task automatic restart_detect();
        detect = 1'b0;
        idle();
        detect = 1'b1;
    endtask

    // A 128-code window with a given number of saturated codes
    task automatic window(input int saturated_codes);
        for (int k = 0; k < 128; k++)
            code(k < saturated_codes ? 33 : (k % 2 == 0 ? 3 : -3));
    endtask

    initial begin
        bit ok;
        int alarm_cycles;

        rst_n = 1'b0;
        #1 rst_n = 1'b1;

        // Lock: 64 codes in a row, mean within one step, none saturated
        $display("INFO lock detection");
        restart_detect();
        ok = 1'b1;
        for (int k = 0; k < 63; k++) begin
            code(k % 2 == 0 ? 1 : -1);
            idle();
            if (quiet)
                ok = 1'b0;
        end
        code(1);
        check("lock_after_64", ok && quiet, $sformatf("quiet %b, early %b", quiet, !ok));

        restart_detect();
        for (int k = 0; k < 40; k++)
            code(k % 2 == 0 ? 3 : -3);
        code(-33);
        for (int k = 0; k < 63; k++)
            code(k % 2 == 0 ? 3 : -3);
        ok = !quiet;
        code(3);
        check("lock_restarts_on_saturation", ok && quiet, $sformatf("quiet %b before the last code %b", quiet, !ok));

        restart_detect();
        for (int k = 0; k < 64; k++)
            code(k % 2 == 0 ? 3 : 1);
        check("lock_mean_at_limit", quiet, "a mean of exactly one step did not lock");

        restart_detect();
        for (int k = 0; k < 64; k++)
            code(k < 33 ? -3 : -1);
        ok = !quiet;
        for (int k = 0; k < 64; k++)
            code(k % 2 == 0 ? -3 : -1);
        check("lock_mean_over_limit", ok && quiet,
              $sformatf("mean of -1.016 steps locked %b, mean of -1 locked %b", !ok, quiet));

        restart_detect();
        for (int k = 0; k < 300; k++)
            code(5);
        check("lock_never_with_offset", !quiet, "a mean of 2.5 steps locked");
        detect = 1'b0;
        idle();
        check("lock_cleared", !quiet, "quiet stayed with detection off");

        // Four saturated codes in a row
        $display("INFO saturation and rails");
        for (int k = 0; k < 3; k++)
            code(33);
        ok = !saturation_alarm;
        code(5);
        idle();
        ok = ok && !saturation_alarm;
        for (int k = 0; k < 3; k++)
            code(-33);
        ok = ok && !saturation_alarm;
        code(-33);
        idle();
        check("saturation_four", ok && saturation_alarm, $sformatf("three raised %b, four raised %b", !ok, saturation_alarm));
        code(1);
        alarm_cycles = 0;
        for (int k = 0; k < 20; k++) begin
            if (saturation_alarm)
                alarm_cycles++;
            idle();
        end
        check("saturation_alarm_held", alarm_cycles >= 4 && alarm_cycles <= 8 && !saturation_alarm,
              $sformatf("alarm held %0d cycles", alarm_cycles));

        fine = 8'd254;
        idle();
        idle();
        ok = !rail_alarm;
        fine = 8'd255;
        idle();
        ok = ok && rail_alarm;
        fine = 8'd128;
        for (int k = 0; k < 10; k++)
            idle();
        ok = ok && !rail_alarm;
        fine = 8'd0;
        idle();
        check("rail_both_ends", ok && rail_alarm, "fine code at an end not flagged, or 254 flagged");
        fine = 8'd128;
        for (int k = 0; k < 10; k++)
            idle();

        // Acquisition ends after 32 codes in a row without saturation
        $display("INFO acquisition");
        acquire = 1'b1;
        for (int k = 0; k < 20; k++)
            code(7);
        code(33);
        for (int k = 0; k < 31; k++) begin
            code(k % 2 == 0 ? 11 : -9);
            idle();
        end
        ok = !settled;
        code(1);
        check("settled_after_32", ok && settled, $sformatf("early %b, settled %b", !ok, settled));

        // Progress: falling saturated counts, then four windows without a
        // new low
        acquire = 1'b0;
        idle();
        acquire = 1'b1;
        window(120);
        window(128);
        window(128);
        window(60);
        window(0);
        window(5);
        window(5);
        window(3);
        idle();
        check("progress_no_stall", !stall, "stalled while the saturated codes fell");
        window(20);
        window(20);
        window(25);
        // A window is judged at the edge after it closes
        idle();
        ok = !stall;
        window(25);
        idle();
        check("stall_four_windows", ok && stall, $sformatf("stall after three %b, after four %b", !ok, stall));

        acquire = 1'b0;
        idle();
        acquire = 1'b1;
        check("stall_cleared", !stall, "stall stayed after acquisition ended");
        fine = 8'd255;
        for (int k = 0; k < 511; k++)
            idle();
        ok = !rail_stall_slow;
        idle();
        check("stall_rail_512", ok && rail_stall_slow && !rail_stall_fast && !stall,
              $sformatf("slow after 511 %b, after 512 %b, fast %b, stall %b", !ok, rail_stall_slow,
                        rail_stall_fast, stall));
        fine = 8'd128;

        // The other end flags the other side
        acquire = 1'b0;
        idle();
        acquire = 1'b1;
        check("rail_stall_cleared", !rail_stall_slow && !rail_stall_fast, "rail stall stayed after acquisition ended");
        fine = 8'd0;
        for (int k = 0; k < 512; k++)
            idle();
        check("stall_rail_fast", rail_stall_fast && !rail_stall_slow && !stall,
              $sformatf("fast %b slow %b stall %b", rail_stall_fast, rail_stall_slow, stall));
        fine = 8'd128;

        // Cycles without a conversion are not counted
        acquire = 1'b0;
        idle();
        acquire = 1'b1;
        for (int k = 0; k < 40; k++)
            idle();
        check("no_conversion_ignored", !settled && !stall && !rail_stall_fast && !rail_stall_slow,
              $sformatf("settled %b stall %b", settled, stall));

        $display("SUMMARY passed=%0d failed=%0d", passed, failed);
        $finish(0);
    end

endmodule
