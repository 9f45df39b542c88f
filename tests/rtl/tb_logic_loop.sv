// Closed-loop logic testbench

`timescale 1ns / 1fs

module tb_logic_loop;

    // Block models at the typical corner, overridden by plusargs
    real f_top_ghz      = 3.117;
    real band_step_ghz  = 0.0127;
    real fine_step_ghz  = 113.5e-6;
    real dtc_step_ns    = 5.49e-3;
    real dtc_offset_ns  = 0.300;
    real tdc_step_ns    = 8.57e-3;
    real settle_tau_ns  = 8.0;
    real power_up_ns    = 100.0;
    real done_delay_ns  = 2.2;

    int  nint           = 29;
    int  nfrac          = 24248;
    int  reset_word     = -1;
    int  cycles         = 3600;
    int  stop_fb_at     = 2200;
    int  stop_fb_cycles = 20;
    int  trace          = 0;
    int  fine_gain      = -1;
    int  move_at        = -1;
    real move_factor    = 1.0;

    logic        ref_clk = 1'b0;
    logic        fb = 1'b0;
    logic        mon_clk = 1'b0;
    logic        rst_n;
    logic        done = 1'b0;
    logic        sign = 1'b0;
    logic [15:0] q = '0;
    logic        reg_write = 1'b0;
    logic [4:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic [15:0] reg_rdata;
    logic        bias_en;
    logic        prescaler_en;
    logic        sync;
    logic [3:0]  p;
    logic [6:0]  code;
    logic [7:0]  fine;
    logic [4:0]  coarse;
    logic        locked;

    eurilo_logic dut (
        .ref_clk      (ref_clk),
        .fb           (fb),
        .mon_clk      (mon_clk),
        .rst_n        (rst_n),
        .done         (done),
        .sign         (sign),
        .q            (q),
        .reg_write    (reg_write),
        .reg_addr     (reg_addr),
        .reg_wdata    (reg_wdata),
        .reg_rdata    (reg_rdata),
        .bias_en      (bias_en),
        .prescaler_en (prescaler_en),
        .sync         (sync),
        .p            (p),
        .code         (code),
        .fine         (fine),
        .coarse       (coarse),
        .locked       (locked)
    );

    `include "check.svh"

    // DCO frequency with first-order settling
    real  f_ghz = 0.0;
    real  f_last_time = 0.0;
    real  dco_on_time = -1.0;
    int   cycle = 0;
    logic fb_blocked = 1'b0;
    real  last_interval = 0.0;

    function automatic real target_ghz();
        return f_top_ghz - band_step_ghz * real'(coarse) - fine_step_ghz * real'(fine);
    endfunction

    function automatic real dco_ghz();
        real target;
        target = target_ghz();
        if (f_ghz == 0.0)
            f_ghz = target - 0.005;
        f_ghz = target + (f_ghz - target) * $exp(-($realtime - f_last_time) / settle_tau_ns);
        f_last_time = $realtime;
        return f_ghz;
    endfunction

    always @(posedge bias_en)
        dco_on_time = $realtime + power_up_ns;

    always @(negedge bias_en) begin
        dco_on_time = -1.0;
        f_ghz = 0.0;
    end

    // Reference at 100 MHz
    always #5 ref_clk = ~ref_clk;

    always @(posedge ref_clk) begin
        cycle++;
        if (cycle == move_at)
            dtc_step_ns = dtc_step_ns * move_factor;
        if (cycle == stop_fb_at)
            fb_blocked = 1'b1;
        if (cycle == stop_fb_at + stop_fb_cycles)
            fb_blocked = 1'b0;
        if (trace != 0 && cycle % trace == 0)
            $display("INFO cycle %0d state %0d coarse %0d fine %0d code %0d p %0d locked %0d interval %0.1f ps gain %0d",
                     cycle, dut.sequencer.status_state, coarse, fine, code, p, locked, last_interval * 1000.0,
                     dut.fb_logic.gain);
    end

    // DTC: delay the reference by the code held since the falling edge
    logic dtc_out = 1'b0;

    always @(posedge ref_clk) begin
        dtc_out <= #(dtc_offset_ns + dtc_step_ns * real'(code)) 1'b1;
        dtc_out <= #(dtc_offset_ns + dtc_step_ns * real'(code) + 2.0) 1'b0;
    end

    // MMD: count 16 + p DCO periods, restart on sync. The ratio is read
    // just after the fb edge that starts the period.
    int sync_count = 0;

    always @(posedge sync)
        sync_count++;

    initial begin
        forever begin
            int  seen;
            real edge_time;
            wait (bias_en && !sync && dco_on_time >= 0.0 && $realtime >= dco_on_time && !fb_blocked);
            seen = sync_count;
            edge_time = $realtime;
            #0.05;
            #(edge_time + real'(16 + int'(p)) / dco_ghz() - $realtime);
            while (sync_count == seen && !sync && bias_en && !fb_blocked) begin
                fb = 1'b1;
                edge_time = $realtime;
                #0.05;
                edge_time = edge_time + real'(16 + int'(p)) / dco_ghz();
                #2.95 fb = 1'b0;
                #(edge_time - $realtime);
            end
        end
    end

    // PFD and TDC: the first edge waits for the other, done follows the later
    real  ref_time = -1.0;
    real  fb_time = -1.0;

    task automatic convert(input real interval);
        int count;
        count = int'($floor((interval < 0.0 ? -interval : interval) / tdc_step_ns));
        if (count > 16)
            count = 16;
        last_interval = interval;
        #(done_delay_ns - 0.1);
        sign = interval > 0.0;
        q    = 16'((32'd1 << count) - 32'd1);
        #0.1 done = 1'b1;
        #2 done = 1'b0;
    endtask

    always @(posedge dtc_out) begin
        if (fb_time >= 0.0) begin
            real interval;
            interval = fb_time - $realtime;
            fb_time = -1.0;
            convert(interval);
        end else if (ref_time < 0.0) begin
            ref_time = $realtime;
        end
    end

    always @(posedge fb) begin
        if (ref_time >= 0.0) begin
            real interval;
            interval = $realtime - ref_time;
            ref_time = -1.0;
            convert(interval);
        end else if (fb_time < 0.0) begin
            fb_time = $realtime;
        end
    end

    // FINE read over the register port must always be a whole fine code
    // that the fb domain held at one of its recent edges
    logic [7:0] fine_history [16];
    int         history_index = 0;
    int         readback_checks = 0;
    int         readback_mixed = 0;
    logic       port_busy = 1'b1;

    always @(posedge fb) begin
        #0.5;
        fine_history[history_index] = fine;
        history_index = (history_index + 1) % 16;
    end

    always @(negedge ref_clk) begin
        if (!port_busy && locked) begin
            bit found;
            reg_addr = 5'h0E;
            #1;
            found = 1'b0;
            foreach (fine_history[index])
                if (fine_history[index] === reg_rdata[7:0])
                    found = 1'b1;
            readback_checks++;
            if (!found || reg_rdata[15:8] !== 8'd0)
                readback_mixed++;
        end
    end

    // Register port
    task automatic write_register(input logic [4:0] address, input logic [15:0] data);
        @(negedge ref_clk);
        reg_addr  = address;
        reg_wdata = data;
        reg_write = 1'b1;
        @(negedge ref_clk);
        reg_write = 1'b0;
    endtask

    task automatic read_register(input logic [4:0] address, output logic [15:0] data);
        @(negedge ref_clk);
        reg_addr = address;
        #1 data = reg_rdata;
    endtask

    // Band whose mid fine code lands nearest the target
    function automatic int best_band(input real target);
        int  best;
        real best_distance;
        best = 0;
        best_distance = 1.0e9;
        for (int band = 0; band < 32; band++) begin
            real fine_needed;
            fine_needed = (f_top_ghz - band_step_ghz * real'(band) - target) / fine_step_ghz;
            if ((fine_needed - 127.5) * (fine_needed - 127.5) < best_distance) begin
                best_distance = (fine_needed - 127.5) * (fine_needed - 127.5);
                best = band;
            end
        end
        return best;
    endfunction

    initial begin
        real  target;
        real  true_word;
        int   lock_cycle;
        int   relock_cycle;
        int   unlock_cycle;
        int   band;
        logic [15:0] status;
        logic [15:0] word;

        void'($value$plusargs("nint=%d", nint));
        void'($value$plusargs("nfrac=%d", nfrac));
        void'($value$plusargs("word=%d", reset_word));
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("stop_fb_at=%d", stop_fb_at));
        void'($value$plusargs("stop_fb_cycles=%d", stop_fb_cycles));
        void'($value$plusargs("trace=%d", trace));
        void'($value$plusargs("finegain=%d", fine_gain));
        void'($value$plusargs("move_at=%d", move_at));
        void'($value$plusargs("move_factor=%f", move_factor));
        void'($value$plusargs("dtc_step=%f", dtc_step_ns));
        void'($value$plusargs("tdc_step=%f", tdc_step_ns));
        void'($value$plusargs("band_step=%f", band_step_ghz));
        void'($value$plusargs("f_top=%f", f_top_ghz));

        target    = (real'(nint) + real'(nfrac) / 65536.0) * 0.1;
        true_word = 1.0 / target / dtc_step_ns;
        $display("INFO target %0.6f GHz, best band %0d, true gain word %0.3f", target, best_band(target), true_word);

        rst_n = 1'b0;
        #50 rst_n = 1'b1;
        repeat (4)
            @(posedge ref_clk);
        write_register(5'h01, 16'(nint));
        write_register(5'h02, 16'(nfrac));
        if (reset_word >= 0)
            write_register(5'h04, 16'(reset_word));
        if (fine_gain >= 0)
            write_register(5'h09, 16'(fine_gain));
        write_register(5'h00, 16'h001D);
        port_busy = 1'b0;

        lock_cycle   = -1;
        unlock_cycle = -1;
        relock_cycle = -1;
        while (cycle < cycles) begin
            @(posedge ref_clk);
            if (locked && lock_cycle < 0)
                lock_cycle = cycle;
            if (!locked && lock_cycle >= 0 && unlock_cycle < 0)
                unlock_cycle = cycle;
            if (locked && unlock_cycle >= 0 && relock_cycle < 0)
                relock_cycle = cycle;
        end

        port_busy = 1'b1;
        read_register(5'h0C, status);
        read_register(5'h0F, word);
        band = best_band(target);
        $display("INFO lock at cycle %0d, lost at %0d, relocked at %0d, coarse %0d, fine %0d, status %h, word %0.3f (true %0.3f)",
                 lock_cycle, unlock_cycle, relock_cycle, coarse, fine, status, real'(word) / 256.0, true_word);
        check("cold_start_lock", lock_cycle >= 0 && lock_cycle <= 2000,
              $sformatf("first lock at cycle %0d, expected within 2000 (20 us)", lock_cycle));
        check("band", int'(coarse) == band, $sformatf("coarse %0d, nearest band %0d", coarse, band));
        check("word_calibrated", real'(word) / 256.0 > true_word * 0.99 && real'(word) / 256.0 < true_word * 1.01,
              $sformatf("word %0.3f, true %0.3f", real'(word) / 256.0, true_word));
        if (stop_fb_at >= 0) begin
            check("lost_when_fb_stops", unlock_cycle > stop_fb_at && unlock_cycle <= stop_fb_at + 14
                  && status[9:8] == 2'd3,
                  $sformatf("lock lost at cycle %0d, fb stopped at %0d, loss cause %0d", unlock_cycle, stop_fb_at, status[9:8]));
            check("relocked", relock_cycle > unlock_cycle && locked,
                  $sformatf("relocked at cycle %0d, locked %0d at the end", relock_cycle, locked));
        end
        check("fine_readback_whole", readback_checks > 500 && readback_mixed == 0,
              $sformatf("%0d of %0d FINE reads were not a recent fine code", readback_mixed, readback_checks));
        $display("SUMMARY passed=%0d failed=%0d", passed, failed);
        $finish(0);
    end

endmodule
