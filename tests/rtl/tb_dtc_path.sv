// DTC code path testbench

`timescale 1ns / 1ps

module tb_dtc_path;

    logic        clk = 1'b0;
    logic        ref_clk = 1'b0;
    logic        reset = 1'b1;
    logic [15:0] gain = '0;
    logic [15:0] residue = '0;
    logic [6:0]  code;
    logic [6:0]  direct_code;

    int    passed = 0;
    int    failed = 0;
    int    bad_edges = 0;
    real   last_fall = -1.0;
    real   target = 0.0;
    real   target_next = 0.0;
    real   direct_target = 0.0;
    logic [31:0] lfsr = 32'h1234_5678;

    // The pipelined path of eurilo_logic, fed the residue one fb cycle
    // ahead, as the modulator's residue_next
    eurilo_dtc_path dut (
        .clk     (clk),
        .ref_clk (ref_clk),
        .rst_n   (1'b1),
        .reset   (reset),
        .gain    (gain),
        .residue (residue),
        .dither  (12'sd0),
        .code    (code)
    );

    // The first design's path, which eurilo_loop keeps
    eurilo_dtc_path #(
        .PIPELINED (1'b0)
    ) direct (
        .clk     (clk),
        .ref_clk (ref_clk),
        .rst_n   (1'b1),
        .reset   (reset),
        .gain    (gain),
        .residue (residue),
        .dither  (12'sd0),
        .code    (direct_code)
    );

    task automatic check(input string name, input bit ok, input string detail);
        if (ok) begin
            passed++;
            $display("PASS %s", name);
        end else begin
            failed++;
            $display("FAIL %s: %s", name, detail);
        end
    endtask

    // Run one reference cycle: rising ref at 0, fb 1 ns later, falling ref
    // at 5 ns. The residue changes just after fb, as the modulator's does.
    // The pipelined path latches the residue at this fb edge into its
    // product and rounds it at the next, so its code from this falling
    // edge on carries the product latched at the fb edge before. The first
    // design's path carries the product latched at this fb edge.
    task automatic cycle(input logic [15:0] next_residue);
        ref_clk = 1'b1;
        #1 clk = 1'b1;
        target = target_next;
        target_next = real'(gain) * real'(residue) / 16777216.0;
        direct_target = target_next;
        #0.5 residue = next_residue;
        #3.5 ref_clk = 1'b0;
        #1 clk = 1'b0;
        #4;
    endtask

    function automatic logic [15:0] next_random();
        lfsr = {lfsr[30:0], lfsr[31] ^ lfsr[21] ^ lfsr[1] ^ lfsr[0]};
        return lfsr[15:0];
    endfunction

    // Record every code change and when it happened
    always @(code or direct_code) begin
        if ($realtime != last_fall)
            bad_edges++;
    end

    always @(negedge ref_clk)
        last_fall = $realtime;

    // Hold one product and compare the mean code with it
    task automatic constant_case(input logic [15:0] set_gain, input logic [15:0] set_residue,
                                 input int cycles, input string name);
        real sum;
        real direct_sum;
        real expected;
        gain = set_gain;
        residue = set_residue;
        repeat (4)
            cycle(set_residue);
        expected = real'(set_gain) * real'(set_residue) / 16777216.0;
        if (expected > 127.0)
            expected = 127.0;
        sum = 0.0;
        direct_sum = 0.0;
        for (int k = 0; k < cycles; k++) begin
            cycle(set_residue);
            sum += real'(code);
            direct_sum += real'(direct_code);
        end
        check(name, sum / cycles > expected - 0.01 && sum / cycles < expected + 0.01
              && direct_sum / cycles > expected - 0.01 && direct_sum / cycles < expected + 0.01,
              $sformatf("mean code %0.4f (first design %0.4f), expected %0.4f", sum / cycles,
                        direct_sum / cycles, expected));
    endtask

    initial begin
        $display("INFO reset");
        repeat (3)
            cycle('0);
        reset = 1'b0;

        // Random residues at the typical gain
        $display("INFO random residues, gain 68.1");
        begin
            real error;
            real error_sum;
            real worst;
            real direct_worst;
            gain = 16'd17433;
            repeat (3)
                cycle(next_random());
            error_sum = 0.0;
            worst = 0.0;
            direct_worst = 0.0;
            for (int k = 0; k < 20000; k++) begin
                cycle(next_random());
                error = real'(code) - target;
                error_sum += error;
                if (error > worst)
                    worst = error;
                if (-error > worst)
                    worst = -error;
                error = real'(direct_code) - direct_target;
                if (error > direct_worst)
                    direct_worst = error;
                if (-error > direct_worst)
                    direct_worst = -error;
            end
            check("within_one_step", worst <= 1.0,
                  $sformatf("worst |code - gain x residue| %0.3f", worst));
            check("direct_within_one_step", direct_worst <= 1.0,
                  $sformatf("worst |code - gain x residue| %0.3f in the first design's path", direct_worst));
            check("mean_error", error_sum / 20000.0 > -0.01 && error_sum / 20000.0 < 0.01,
                  $sformatf("mean error %0.4f", error_sum / 20000.0));
        end

        // A fixed fraction of a step must come out on average, not rounded
        $display("INFO constant products");
        constant_case(16'd17433, 16'd9868, 4000, "error_feedback_fraction");
        constant_case(16'd7168, 16'd26624, 4000, "error_feedback_eighths");
        constant_case(16'hFFFF, 16'hFFFF, 200, "clamp_high");
        constant_case(16'd0, 16'hFFFF, 200, "gain_zero");

        check("falling_edge_only", bad_edges == 0,
              $sformatf("%0d code changes away from a falling ref_clk edge", bad_edges));

        $display("SUMMARY passed=%0d failed=%0d", passed, failed);
        $finish(0);
    end

endmodule
