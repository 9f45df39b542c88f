// Frequency monitor testbench

`timescale 1ns / 1ps

module tb_monitor;

    logic               ref_clk = 1'b0;
    logic               rst_n;
    logic               ref_rst_n;
    logic               mon_clk = 1'b0;
    logic               fb = 1'b0;
    logic               start = 1'b0;
    logic signed [6:0]  tdc_error = 7'sd1;
    logic               tdc_valid = 1'b0;
    logic               prescaler_en;
    logic               busy;
    logic               done;
    logic               error;
    logic               tdc_missing;
    logic [15:0]        count;
    logic signed [15:0] tdc_mean;
    logic [15:0]        tdc_rms;

    real  mon_half_ns = 5.424;
    logic mon_running = 1'b1;
    logic fb_running = 1'b1;
    int   pattern_sign = 1;
    int   pattern_index = 0;
    int   prescaler_rises = 0;

    eurilo_reset_sync ref_reset (.clk (ref_clk), .rst_n (rst_n), .reset_n (ref_rst_n));

    eurilo_monitor dut (
        .ref_clk      (ref_clk),
        .ref_rst_n    (ref_rst_n),
        .rst_n        (rst_n),
        .mon_clk      (mon_clk),
        .fb           (fb),
        .start        (start),
        .tdc_error    (tdc_error),
        .tdc_valid    (tdc_valid),
        .prescaler_en (prescaler_en),
        .busy         (busy),
        .done         (done),
        .error        (error),
        .tdc_missing  (tdc_missing),
        .count        (count),
        .tdc_mean     (tdc_mean),
        .tdc_rms      (tdc_rms)
    );

    `include "check.svh"

    // Reference at 100 MHz, fb 0.7 ns after it
    always #5 ref_clk = ~ref_clk;

    always @(posedge ref_clk)
        if (fb_running) begin
            #0.7 fb = 1'b1;
            #5 fb = 1'b0;
        end

    // Prescaler output
    always begin
        #(mon_half_ns);
        if (mon_running)
            mon_clk = ~mon_clk;
    end

    always @(posedge prescaler_en)
        prescaler_rises++;

    // TDC codes in half steps, a new one after each fb edge. Over the
    // pattern the mean is 2 half steps (one TDC step) and the mean square
    // 13, so TDCMEAN reads 1024 and TDCRMS sqrt(13) / 2 x 1024 = 1846.
    int pattern [8] = '{1, 3, -1, 5, 1, -3, 7, 3};

    always @(posedge fb) begin
        tdc_valid <= 1'b1;
        tdc_error <= #0.5 7'(pattern_sign * pattern[pattern_index % 8]);
        pattern_index <= pattern_index + 1;
    end

    task automatic start_monitor();
        @(negedge ref_clk);
        start = 1'b1;
        @(negedge ref_clk);
        start = 1'b0;
    endtask

    // Wait for DONE, at most the lead, the gate, the time-out and the root
    task automatic wait_done(output int cycles);
        cycles = 0;
        while (!done && cycles < 4300) begin
            @(posedge ref_clk);
            cycles++;
        end
        #0.1;
    endtask

    // Expected count for a DCO frequency in GHz
    function automatic real expected_count(input real ghz);
        return ghz * 1e9 / 32.0 * 4096 * 10e-9;
    endfunction

    // Cycles from the gate closing to each word arriving
    int count_arrival = -1;
    int stats_arrival = -1;

    always @(negedge dut.gate) begin
        count_arrival = -1;
        stats_arrival = -1;
        for (int cycle = 1; cycle <= 20; cycle++) begin
            @(posedge ref_clk);
            if (dut.count_strobe && count_arrival < 0)
                count_arrival = cycle;
            if (dut.stats_strobe && stats_arrival < 0)
                stats_arrival = cycle;
        end
    end

    task automatic run_at(input real ghz, input logic stats_wanted, input string name);
        int cycles;
        real wanted;
        mon_half_ns = 16.0 / ghz;
        start_monitor();
        wait_done(cycles);
        wanted = expected_count(ghz);
        $display("INFO %s: count %0d, count seen %0d and statistics %0d cycles after the gate closed", name, count,
                 count_arrival, stats_arrival);
        check(name, done && !error && tdc_missing == !stats_wanted && $itor(count) >= wanted - 2.0
              && $itor(count) <= wanted + 2.0,
              $sformatf("count %0d against %.1f, done %0d error %0d after %0d cycles", count, wanted, done, error,
                        cycles));
    endtask

    initial begin
        int cycles;
        int old_count;
        logic cleared;

        rst_n = 1'b0;
        #23 rst_n = 1'b1;
        repeat (4) @(posedge ref_clk);
        #0.1;
        check("reset_idle", !busy && !done && !error && !prescaler_en && count == 0 && tdc_mean == 0 && tdc_rms == 0,
              "outputs not at reset");

        // Counts at the ends and middle of the range
        run_at(2.88, 1'b1, "count_2p88");
        run_at(2.95, 1'b1, "count_2p95");
        run_at(3.02, 1'b1, "count_3p02");

        check("prescaler_off_after", !prescaler_en && prescaler_rises == 3,
              $sformatf("prescaler_en %0d, %0d rises", prescaler_en, prescaler_rises));

        // Statistics of the known pattern, and its negative
        check("tdc_mean_known", tdc_mean == 16'sd1024, $sformatf("TDCMEAN %0d, expected 1024", tdc_mean));
        check("tdc_rms_known", tdc_rms == 16'd1846, $sformatf("TDCRMS %0d, expected 1846", tdc_rms));
        pattern_sign = -1;
        run_at(2.95, 1'b1, "count_negative_codes");
        check("tdc_mean_negative", tdc_mean == -16'sd1024, $sformatf("TDCMEAN %0d, expected -1024", tdc_mean));
        check("tdc_rms_negative", tdc_rms == 16'd1846, $sformatf("TDCRMS %0d, expected 1846", tdc_rms));
        pattern_sign = 1;

        // A second start clears the results at once
        old_count = count;
        start_monitor();
        #0.1;
        cleared = count == 0 && !done && !error && tdc_mean == 0 && tdc_rms == 0 && busy && prescaler_en;
        check("cleared_at_start", old_count > 3000 && cleared,
              $sformatf("old count %0d, now count %0d done %0d busy %0d", old_count, count, done, busy));
        wait_done(cycles);

        // Prescaler stopped: the count times out, the statistics still come
        mon_running = 1'b0;
        start_monitor();
        wait_done(cycles);
        check("stopped_times_out", done && error && count == 0 && !tdc_missing,
              $sformatf("done %0d error %0d count %0d tdc_missing %0d", done, error, count, tdc_missing));
        check("timeout_within_8", cycles <= 16 + 4096 + 8 + 20,
              $sformatf("done %0d cycles after the start", cycles));
        check("prescaler_off_after_error", !prescaler_en, "prescaler still enabled");

        // A count that comes after the time-out is not taken
        mon_running = 1'b1;
        mon_half_ns = 20.0;
        start_monitor();
        wait_done(cycles);
        repeat (40) @(posedge ref_clk);
        #0.1;
        check("late_count_ignored", done && error && count == 0,
              $sformatf("done %0d error %0d count %0d", done, error, count));

        // Prescaler stops half way through one run and comes back three
        // quarters through the next, which must count only its own quarter
        mon_half_ns = 16.0 / 2.95;
        start_monitor();
        repeat (16 + 2048) @(posedge ref_clk);
        mon_running = 1'b0;
        wait_done(cycles);
        start_monitor();
        repeat (16 + 3072) @(posedge ref_clk);
        mon_running = 1'b1;
        wait_done(cycles);
        check("no_partial_carried", done && !error && $itor(count) < expected_count(2.95) / 4.0 + 3.0,
              $sformatf("count %0d against a quarter window of %.1f", count, expected_count(2.95) / 4.0));

        // fb stopped: the count comes, the statistics are missing
        fb_running = 1'b0;
        run_at(2.95, 1'b0, "count_without_fb");
        check("tdc_missing_without_fb", tdc_missing && tdc_mean == 0 && tdc_rms == 0,
              $sformatf("tdc_missing %0d TDCMEAN %0d TDCRMS %0d", tdc_missing, tdc_mean, tdc_rms));
        fb_running = 1'b1;

        // Reset in the middle of a run
        start_monitor();
        repeat (100) @(posedge ref_clk);
        rst_n = 1'b0;
        #3 rst_n = 1'b1;
        repeat (4) @(posedge ref_clk);
        #0.1;
        check("reset_during_run", !busy && !prescaler_en && !done && count == 0, "run not stopped by reset");

        $display("SUMMARY passed=%0d failed=%0d", passed, failed);
        $finish(0);
    end

endmodule
