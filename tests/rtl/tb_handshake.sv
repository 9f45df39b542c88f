// Word transfer testbench

`timescale 1ns / 1ps

module tb_handshake;

    logic        source_clk = 1'b0;
    logic        dest_clk = 1'b0;
    logic        source_rst_n;
    logic        dest_rst_n;
    logic        load = 1'b1;
    logic [15:0] source_word;
    logic        busy;
    logic [15:0] dest_word;
    logic        dest_strobe;

    logic [7:0]  counter = '0;
    real         dest_half_period = 4.85;
    logic        dest_running = 1'b1;

    eurilo_handshake #(
        .WIDTH       (16),
        .RESET_VALUE (16'h00FF)
    ) dut (
        .source_clk   (source_clk),
        .source_rst_n (source_rst_n),
        .load         (load),
        .source_word  (source_word),
        .busy         (busy),
        .dest_clk     (dest_clk),
        .dest_rst_n   (dest_rst_n),
        .dest_word    (dest_word),
        .dest_strobe  (dest_strobe)
    );

    `include "check.svh"

    // The source word changes on every source edge, and every word carries
    // its own complement, so a word made of two samples shows at once
    assign source_word = {counter, ~counter};

    always #5 source_clk = ~source_clk;

    always @(posedge source_clk)
        counter <= counter + 1'b1;

    initial forever begin
        #(dest_half_period);
        if (dest_running)
            dest_clk = ~dest_clk;
    end

    int mixed = 0;
    int held_changes = 0;
    int backwards = 0;
    int strobes = 0;
    int longest_wait = 0;
    int since_strobe = 0;
    logic [7:0] last_value = 8'hFF;

    // The held word may only change while no request is open
    logic        busy_before;
    logic [15:0] held_before;

    always @(posedge source_clk) begin
        busy_before = busy;
        held_before = dut.held;
        #0.1;
        if (busy_before && dut.held != held_before)
            held_changes++;
    end

    always @(posedge dest_clk) begin
        #0.1;
        if (dest_word[15:8] != ~dest_word[7:0])
            mixed++;
        since_strobe++;
        if (dest_strobe) begin
            strobes++;
            if (dest_word[15:8] == last_value)
                backwards++;
            last_value = dest_word[15:8];
            if (since_strobe > longest_wait && strobes > 1)
                longest_wait = since_strobe;
            since_strobe = 0;
        end
    end

    task automatic run_case(input real half_period, input string name);
        dest_half_period = half_period;
        mixed = 0;
        backwards = 0;
        strobes = 0;
        longest_wait = 0;
        #5000;
        check($sformatf("never_mixed_%s", name), mixed == 0, $sformatf("%0d mixed words", mixed));
        check($sformatf("new_words_%s", name), strobes > 20 && backwards == 0,
              $sformatf("%0d transfers, %0d repeated", strobes, backwards));
        check($sformatf("latency_%s", name), longest_wait <= 12,
              $sformatf("up to %0d destination cycles between transfers", longest_wait));
    endtask

    initial begin
        source_rst_n = 1'b0;
        dest_rst_n = 1'b0;
        #1;
        check("reset_value", dest_word == 16'h00FF && !busy, $sformatf("word %h busy %b", dest_word, busy));
        #20 source_rst_n = 1'b1;
        dest_rst_n = 1'b1;

        // Destination slower, faster and close to the source
        run_case(4.85, "near");
        run_case(11.3, "slow");
        run_case(1.7, "fast");

        // A stopped destination holds the request, drops later loads and
        // takes the held word whole when it runs again
        $display("INFO destination stopped");
        dest_running = 1'b0;
        #200;
        check("busy_while_stopped", busy, "not busy with the destination stopped");
        mixed = 0;
        strobes = 0;
        dest_running = 1'b1;
        dest_half_period = 4.85;
        #500;
        check("resume_whole", mixed == 0 && strobes > 0, $sformatf("%0d mixed words, %0d transfers after resuming", mixed, strobes));
        check("held_stable_while_busy", held_changes == 0,
              $sformatf("held word changed %0d times with a request open", held_changes));

        $display("SUMMARY passed=%0d failed=%0d", passed, failed);
        $finish(0);
    end

endmodule
