// Reset testbench for the loop logic

`timescale 1ns / 1ps

module tb_logic_reset;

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

    logic        fb_running = 1'b0;
    logic        mon_running = 1'b0;
    int          total = 0;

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

    // Reference at 100 MHz, fb 1 ns after it while the DCO runs, and done
    // 2 ns after fb
    always #5 ref_clk = ~ref_clk;

    always @(posedge ref_clk) begin
        if (fb_running) begin
            #1 fb = 1'b1;
            #2 done = 1'b1;
            #2 fb = 1'b0;
            done = 1'b0;
        end
    end

    // Prescaler output at 2.95 GHz / 32
    always begin
        #5.424;
        if (mon_running)
            mon_clk = ~mon_clk;
    end

    function automatic int unknown_bits(input logic [15:0] value, input int width);
        int count;
        count = 0;
        for (int bit_index = 0; bit_index < width; bit_index++)
            if ($isunknown(value[bit_index]))
                count++;
        return count;
    endfunction

    // Count every unknown output bit and every unknown bit read back from
    // the 32 addresses, and report each signal that has any
    task automatic count_unknowns(input string checkpoint);
        int unknowns;
        int bits;
        unknowns = 0;

        bits = unknown_bits(16'(bias_en), 1);      if (bits > 0) $display("UNKNOWN %s bias_en %0d", checkpoint, bits);      unknowns += bits;
        bits = unknown_bits(16'(prescaler_en), 1); if (bits > 0) $display("UNKNOWN %s prescaler_en %0d", checkpoint, bits); unknowns += bits;
        bits = unknown_bits(16'(sync), 1);         if (bits > 0) $display("UNKNOWN %s sync %0d", checkpoint, bits);         unknowns += bits;
        bits = unknown_bits(16'(p), 4);            if (bits > 0) $display("UNKNOWN %s p %0d", checkpoint, bits);            unknowns += bits;
        bits = unknown_bits(16'(code), 7);         if (bits > 0) $display("UNKNOWN %s code %0d", checkpoint, bits);         unknowns += bits;
        bits = unknown_bits(16'(fine), 8);         if (bits > 0) $display("UNKNOWN %s fine %0d", checkpoint, bits);         unknowns += bits;
        bits = unknown_bits(16'(coarse), 5);       if (bits > 0) $display("UNKNOWN %s coarse %0d", checkpoint, bits);       unknowns += bits;
        bits = unknown_bits(16'(locked), 1);       if (bits > 0) $display("UNKNOWN %s locked %0d", checkpoint, bits);       unknowns += bits;

        for (int address = 0; address < 32; address++) begin
            reg_addr = 5'(address);
            #0.1;
            bits = unknown_bits(reg_rdata, 16);
            if (bits > 0)
                $display("UNKNOWN %s reg_rdata[%0d] %0d", checkpoint, address, bits);
            unknowns += bits;
        end
        reg_addr = '0;

        $display("CHECKPOINT %s unknowns=%0d", checkpoint, unknowns);
        total += unknowns;
    endtask

    // Report what every address reads
    task automatic report_values(input string checkpoint);
        for (int address = 0; address < 32; address++) begin
            reg_addr = 5'(address);
            #0.1;
            $display("VALUE %s %02h %04h", checkpoint, address[4:0], reg_rdata);
        end
        reg_addr = '0;
    endtask

    initial begin
        // Reset and release with the reference running and no fb edge at
        // all, as before the DCO starts
        rst_n = 1'b0;
        $display("INFO reset asserted, reference running, no fb");
        repeat (20)
            @(posedge ref_clk);
        #2.5 rst_n = 1'b1;
        $display("INFO reset released, still no fb");
        repeat (20)
            @(posedge ref_clk);
        #2 count_unknowns("released_no_fb");
        report_values("released_no_fb");

        $display("INFO fb running");
        fb_running = 1'b1;
        repeat (20)
            @(posedge ref_clk);
        #2 count_unknowns("released_fb");

        // Reset again while fb runs, and release it with fb running
        #2 rst_n = 1'b0;
        $display("INFO reset asserted again while fb runs");
        repeat (10)
            @(posedge ref_clk);
        #2.5 rst_n = 1'b1;
        repeat (20)
            @(posedge ref_clk);
        #2 count_unknowns("second_reset_fb");

        // Run the frequency monitor once with the prescaler running
        $display("INFO monitor started, prescaler running");
        mon_running = 1'b1;
        @(negedge ref_clk);
        reg_addr  = 5'h13;
        reg_wdata = 16'h0001;
        reg_write = 1'b1;
        @(negedge ref_clk);
        reg_write = 1'b0;
        reg_addr  = '0;
        reg_wdata = '0;
        repeat (4200)
            @(posedge ref_clk);
        #2 count_unknowns("monitor_run");
        mon_running = 1'b0;

        // Stop fb and let the reference run on
        $display("INFO fb stopped");
        fb_running = 1'b0;
        repeat (20)
            @(posedge ref_clk);
        #2 count_unknowns("fb_stopped");

        $display("SUMMARY unknowns=%0d", total);
        $finish(0);
    end

endmodule
