// Sequencer testbench

`timescale 1ns / 1ps

module tb_sequencer;

    logic               clk = 1'b0;
    logic               rst_n;
    logic               enable = 1'b0;
    logic               restart = 1'b0;
    logic [15:0]        power_wait = 16'd20;
    logic [7:0]         settle_wait = 8'd5;
    logic               commit_busy = 1'b0;
    logic signed [23:0] drift = '0;
    logic               drift_negative;
    logic [23:0]        drift_size;
    logic               drift_strobe = 1'b0;
    logic               settled = 1'b0;
    logic               stall = 1'b0;
    logic               rail_stall_fast = 1'b0;
    logic               rail_stall_slow = 1'b0;
    logic               quiet = 1'b0;
    logic               saturation_alarm = 1'b0;
    logic               rail_alarm = 1'b0;
    logic               calibration_done = 1'b0;
    logic               edge_toggle = 1'b0;
    logic               bias_en;
    logic               sync;
    logic [4:0]         coarse;
    logic               locked;
    logic               hold;
    logic               track;
    logic               window;
    logic               acquire;
    logic               calibrate;
    logic               detect;
    logic               lock;
    logic               fresh_commit;
    logic [3:0]         status_state;
    logic [1:0]         tries;
    logic [1:0]         loss;
    logic               acquisition_failed;

    eurilo_sequencer dut (
        .clk                (clk),
        .rst_n              (rst_n),
        .enable             (enable),
        .restart            (restart),
        .power_wait         (power_wait),
        .settle_wait        (settle_wait),
        .commit_busy        (commit_busy),
        .drift_negative     (drift_negative),
        .drift_size         (drift_size),
        .drift_strobe       (drift_strobe),
        .settled            (settled),
        .stall              (stall),
        .rail_stall_fast    (rail_stall_fast),
        .rail_stall_slow    (rail_stall_slow),
        .quiet              (quiet),
        .saturation_alarm   (saturation_alarm),
        .rail_alarm         (rail_alarm),
        .calibration_done   (calibration_done),
        .edge_toggle        (edge_toggle),
        .bias_en            (bias_en),
        .sync               (sync),
        .coarse             (coarse),
        .locked             (locked),
        .hold               (hold),
        .track              (track),
        .window             (window),
        .acquire            (acquire),
        .calibrate          (calibrate),
        .detect             (detect),
        .lock               (lock),
        .fresh_commit       (fresh_commit),
        .status_state       (status_state),
        .tries              (tries),
        .loss               (loss),
        .acquisition_failed (acquisition_failed)
    );

    `include "check.svh"

    always #5 clk = ~clk;

    // Made-up phase: the drift over a window grows by one band (about 4 DCO
    // periods over 32 cycles) per code away from the target and saturates
    // near one band, as the tracker's slew does. A higher code is a slower
    // DCO, so the fb edge drifts late above the target.
    real target_band = 16.0;
    logic respond = 1'b1;
    logic edges_run = 1'b1;

    // With fold set, the size falls again past saturation with its sign
    // kept, as the tracker's does once the phase slips faster than its
    // slew (the top band at ff, 125 C and 1.89 V)
    logic fold = 1'b0;

    function automatic logic signed [23:0] drift_at(input int code);
        real value;
        real size;
        value = (real'(code) - target_band) * 266000.0;
        size = value < 0.0 ? -value : value;
        if (fold && size > 262144.0)
            size = 524288.0 - size < 65536.0 ? 65536.0 : 524288.0 - size;
        else if (size > 262144.0)
            size = 262144.0;
        return 24'(int'(value < 0.0 ? -size : size));
    endfunction

    // The crossing hands over the drift as its sign and magnitude
    assign drift_negative = drift < 0;
    assign drift_size     = drift < 0 ? 24'(-drift) : 24'(drift);

    // The fb domain answers a few cycles after each window
    always @(negedge window) begin
        if (respond) begin
            repeat (5)
                @(posedge clk);
            drift <= drift_at(int'(coarse));
            drift_strobe <= 1'b1;
            @(posedge clk);
            drift_strobe <= 1'b0;
        end
    end

    always @(posedge clk)
        if (edges_run)
            edge_toggle <= ~edge_toggle;

    // Step bookkeeping for the search checks
    int releases = 0;
    int sync_high = 0;
    int sync_high_bad = 0;
    int window_high = 0;
    int window_bad = 0;
    int pull_cycles = 0;
    int pull_bad = 0;

    always @(posedge clk) begin
        if (sync && bias_en && status_state == 4'd2)
            sync_high++;
        if (!sync && sync_high != 0) begin
            if (sync_high != int'(settle_wait))
                sync_high_bad++;
            sync_high = 0;
        end
        if (window)
            window_high++;
        if (!window && window_high != 0) begin
            if (window_high != 32)
                window_bad++;
            window_high = 0;
        end
        if (track && !window)
            pull_cycles++;
        if (window && pull_cycles != 0) begin
            if (pull_cycles != 48)
                pull_bad++;
            pull_cycles = 0;
        end
    end

    // Each step releases the MMD once
    always @(negedge sync)
        if (status_state == 4'd2)
            releases++;

    task automatic wait_cycles(input int count);
        repeat (count)
            @(posedge clk);
    endtask

    // Wait for a state, up to a number of cycles
    task automatic wait_state(input logic [3:0] state, input int limit, output bit reached);
        reached = 1'b0;
        for (int k = 0; k < limit && !reached; k++) begin
            @(posedge clk);
            reached = status_state == state;
        end
    endtask

    task automatic search_case(input real set_target, input int expected, input int expected_steps, input string label);
        bit reached;
        target_band = set_target;
        releases = 0;
        sync_high_bad = 0;
        window_bad = 0;
        pull_bad = 0;
        @(negedge clk);
        restart = 1'b1;
        @(negedge clk);
        restart = 1'b0;
        wait_state(4'd3, 2000, reached);
        check($sformatf("search_band_%s", label),
              reached && int'(coarse) == expected,
              $sformatf("coarse %0d, expected %0d for band %0.2f (state %0d)", coarse, expected, set_target, status_state));
        check($sformatf("search_steps_%s", label),
              releases == expected_steps && sync_high_bad == 0 && window_bad == 0 && pull_bad == 0,
              $sformatf("%0d restarts (expected %0d), %0d bad settle holds, %0d bad windows, %0d bad pull-ins",
                        releases, expected_steps, sync_high_bad, window_bad, pull_bad));
    endtask

    // Walk from acquisition to lock
    task automatic acquire_and_lock(output bit reached);
        wait_state(4'd3, 2000, reached);
        if (!reached)
            return;
        wait_cycles(50);
        settled = 1'b1;
        wait_state(4'd4, 10, reached);
        if (!reached)
            return;
        wait_cycles(40);
        calibration_done = 1'b1;
        wait_state(4'd5, 10, reached);
        if (!reached)
            return;
        wait_cycles(70);
        quiet = 1'b1;
        wait_state(4'd6, 10, reached);
    endtask

    // Hold a rail stall from one end for three cycles
    task automatic rail_stall(input bit at_fast_end);
        rail_stall_fast = at_fast_end;
        rail_stall_slow = !at_fast_end;
        wait_cycles(3);
        rail_stall_fast = 1'b0;
        rail_stall_slow = 1'b0;
    endtask

    task automatic clear_levels();
        settled = 1'b0;
        calibration_done = 1'b0;
        quiet = 1'b0;
        stall = 1'b0;
    endtask

    initial begin
        bit reached;
        int count;

        rst_n = 1'b0;
        #20 rst_n = 1'b1;
        wait_cycles(3);

        // Power-up: bias on, mid-scale code, sync held for the wait
        $display("INFO power-up");
        check("reset_off", !bias_en && sync && coarse == 5'd16 && !locked && status_state == 4'd0,
              $sformatf("bias_en %b sync %b coarse %0d locked %b state %0d", bias_en, sync, coarse, locked, status_state));
        enable = 1'b1;
        wait_cycles(2);
        check("fresh_commit_on_enable", fresh_commit || dut.fresh_commit, "no fresh commit");
        count = 0;
        while (status_state == 4'd1 && count < 100) begin
            @(posedge clk);
            count++;
        end
        check("power_wait", count >= 19 && count <= 21 && bias_en,
              $sformatf("%0d cycles in power-up, expected 20", count));
        wait_state(4'd3, 2000, reached);
        check("first_search", reached && coarse == 5'd16, $sformatf("coarse %0d", coarse));

        // Band search on made-up phase sequences, including band edges
        $display("INFO band search");
        search_case(12.4, 12, 6, "12_4");
        search_case(12.6, 13, 6, "12_6");
        search_case(15.55, 16, 6, "15_55");
        search_case(16.45, 16, 6, "16_45");
        search_case(0.3, 0, 6, "0_3");
        search_case(-3.0, 0, 6, "above_range");
        search_case(30.8, 31, 6, "30_8");
        search_case(31.4, 31, 5, "31_4");
        search_case(40.0, 31, 5, "below_range");

        // Saturated readings in both bands at the ends of the range
        fold = 1'b1;
        search_case(-1.2, 0, 6, "top_saturated");
        search_case(-0.6, 0, 6, "top_half_saturated");
        search_case(32.4, 31, 5, "bottom_saturated");
        fold = 1'b0;

        // A missing answer from the fb domain is a failed try
        $display("INFO no answer");
        respond = 1'b0;
        target_band = 9.0;
        @(negedge clk);
        restart = 1'b1;
        @(negedge clk);
        restart = 1'b0;
        wait_cycles(180);
        check("no_answer_retries", tries == 2'd2 && status_state == 4'd2,
              $sformatf("tries %0d state %0d", tries, status_state));
        respond = 1'b1;

        // Lock, then loss of lock by saturation, and relock
        $display("INFO lock and loss of lock");
        acquire_and_lock(reached);
        check("lock", reached && locked && lock && calibrate && !acquire && tries == 2'd2,
              $sformatf("state %0d locked %b tries %0d", status_state, locked, tries));
        clear_levels();
        wait_cycles(100);
        check("lock_held", locked, "lock dropped with no alarm");
        saturation_alarm = 1'b1;
        wait_cycles(2);
        saturation_alarm = 1'b0;
        check("loss_saturation", !locked && loss == 2'd1 && status_state == 4'd2 && sync && tries == 2'd1,
              $sformatf("locked %b loss %0d state %0d tries %0d", locked, loss, status_state, tries));

        // Alarms during band search are ignored, because the detector is
        // disarmed until the next lock
        $display("INFO detector disarmed in band search");
        target_band = 20.2;
        wait_cycles(150);
        rail_alarm = 1'b1;
        saturation_alarm = 1'b1;
        edges_run = 1'b0;
        wait_cycles(30);
        rail_alarm = 1'b0;
        saturation_alarm = 1'b0;
        edges_run = 1'b1;
        check("disarmed_in_search", status_state == 4'd2 && tries == 2'd1 && dut.step != 3'd0,
              $sformatf("state %0d tries %0d step %0d", status_state, tries, dut.step));
        acquire_and_lock(reached);
        check("relock", reached && locked && coarse == 5'd20, $sformatf("state %0d coarse %0d", status_state, coarse));
        clear_levels();

        // No fb edge for eight cycles
        $display("INFO fb edges stop");
        wait_cycles(20);
        edges_run = 1'b0;
        count = 0;
        while (locked && count < 40) begin
            @(posedge clk);
            count++;
        end
        check("loss_no_edges", !locked && loss == 2'd3 && count >= 8 && count <= 12,
              $sformatf("lock dropped after %0d cycles, loss %0d", count, loss));
        edges_run = 1'b1;
        acquire_and_lock(reached);
        clear_levels();

        // Fine code at an end
        wait_cycles(10);
        rail_alarm = 1'b1;
        wait_cycles(3);
        rail_alarm = 1'b0;
        check("loss_rail", !locked && loss == 2'd2, $sformatf("locked %b loss %0d", locked, loss));

        // Fine code stuck at an end in acquisition: one step to the band on
        // that side, then a whole search
        $display("INFO rail stalls");
        wait_state(4'd3, 2000, reached);
        wait_cycles(100);
        releases = 0;
        rail_stall(1'b1);
        wait_state(4'd3, 400, reached);
        check("rail_hop_fast", reached && coarse == 5'd19 && tries == 2'd1 && releases == 1,
              $sformatf("state %0d coarse %0d tries %0d releases %0d", status_state, coarse, tries, releases));
        settled = 1'b1;
        wait_state(4'd4, 10, reached);
        wait_cycles(40);
        rail_stall(1'b1);
        clear_levels();
        check("rail_hop_once", status_state == 4'd2 && tries == 2'd2 && coarse == 5'd16,
              $sformatf("state %0d coarse %0d tries %0d", status_state, coarse, tries));
        wait_state(4'd3, 2000, reached);
        wait_cycles(100);
        rail_stall(1'b0);
        wait_state(4'd3, 400, reached);
        check("rail_hop_slow", reached && coarse == 5'd21 && tries == 2'd2,
              $sformatf("state %0d coarse %0d tries %0d", status_state, coarse, tries));

        // At the end of the range there is no band to step to
        target_band = -3.0;
        @(negedge clk);
        restart = 1'b1;
        @(negedge clk);
        restart = 1'b0;
        wait_state(4'd3, 2000, reached);
        wait_cycles(100);
        rail_stall(1'b1);
        check("rail_at_end_searches", reached && status_state == 4'd2 && tries == 2'd2 && coarse == 5'd16,
              $sformatf("state %0d coarse %0d tries %0d", status_state, coarse, tries));
        target_band = 20.2;
        @(negedge clk);
        restart = 1'b1;
        @(negedge clk);
        restart = 1'b0;

        // Stalled acquisition three times gives up
        $display("INFO stalls");
        for (int attempt = 1; attempt <= 3; attempt++) begin
            wait_state(4'd3, 2000, reached);
            wait_cycles(100);
            stall = 1'b1;
            wait_cycles(3);
            stall = 1'b0;
            if (attempt < 3)
                check($sformatf("stall_retry_%0d", attempt), status_state == 4'd2 && tries == 2'(attempt + 1),
                      $sformatf("state %0d tries %0d", status_state, tries));
        end
        check("acquisition_failed", status_state == 4'd7 && acquisition_failed && sync && !locked,
              $sformatf("state %0d failed %b", status_state, acquisition_failed));

        // Backstop: lock detection that never succeeds
        $display("INFO backstop");
        @(negedge clk);
        restart = 1'b1;
        @(negedge clk);
        restart = 1'b0;
        wait_state(4'd3, 2000, reached);
        settled = 1'b1;
        wait_state(4'd4, 10, reached);
        calibration_done = 1'b1;
        wait_state(4'd5, 10, reached);
        count = 0;
        while (status_state == 4'd5 && count < 3000) begin
            @(posedge clk);
            count++;
        end
        check("backstop", status_state == 4'd2 && tries == 2'd2 && count >= 1999 && count <= 2001,
              $sformatf("left lock detection after %0d cycles, state %0d tries %0d", count, status_state, tries));
        clear_levels();

        // Disable returns everything to rest
        enable = 1'b0;
        wait_cycles(2);
        check("disable", !bias_en && sync && status_state == 4'd0 && coarse == 5'd16,
              $sformatf("bias_en %b sync %b state %0d", bias_en, sync, status_state));

        $display("SUMMARY passed=%0d failed=%0d", passed, failed);
        $finish(0);
    end

endmodule
