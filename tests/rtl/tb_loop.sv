// Loop top testbench

`timescale 1ns / 1ps

module tb_loop;

    logic        clk = 1'b0;
    logic        ref_clk = 1'b0;
    logic        reset = 1'b1;
    logic        done = 1'b0;
    logic        sign = 1'b0;
    logic [15:0] q = '0;
    logic [3:0]  p;
    logic [6:0]  code;
    logic [7:0]  fine;
    logic [4:0]  coarse;


    eurilo_loop dut (
        .clk           (clk),
        .ref_clk       (ref_clk),
        .reset         (reset),
        .nint          (5'd29),
        .nfrac         (16'd24248),
        .dtc_gain      (16'd17433),
        .alpha         (12'd408),
        .beta          (12'd165),
        .fine_preset   (8'd128),
        .coarse_preset (5'd17),
        .done          (done),
        .sign          (sign),
        .q             (q),
        .p             (p),
        .code          (code),
        .fine          (fine),
        .coarse        (coarse)
    );

    `include "check.svh"

    // Run one reference cycle: ref rises, fb follows 1 ns later, the TDC
    // raises done 1.2 ns after fb when asked to, ref falls at 5 ns
    task automatic cycle(input bit convert, input logic set_sign, input int count);
        ref_clk = 1'b1;
        #1 clk = 1'b1;
        if (convert) begin
            #1.1 sign = set_sign;
            q = 16'((32'd1 << count) - 32'd1);
            #0.1 done = 1'b1;
            #1.8 clk = 1'b0;
            #1 ref_clk = 1'b0;
            done = 1'b0;
            #5;
        end else begin
            #3 clk = 1'b0;
            #1 ref_clk = 1'b0;
            #5;
        end
    endtask

    initial begin
        int fine_before;
        int fine_after_done;

        $display("INFO reset");
        repeat (3)
            cycle(1'b1, 1'b0, 0);
        #0.5 reset = 1'b0;
        check("reset_presets", fine == 8'd128 && coarse == 5'd17 && p == 4'd13 && code == 7'd0,
              $sformatf("fine %0d coarse %0d p %0d code %0d", fine, coarse, p, code));

        // The first code out of reset covers a whole DCO period (~0 residue)
        cycle(1'b0, 1'b0, 0);
        check("first_code", code == 7'd68, $sformatf("code %0d, expected 68", code));

        // A late fb (reference led by 3 steps) moves fine down by
        // alpha x 3.5 steps two fb edges after its done: the first edge
        // registers the decoded word, the second the fine code
        $display("INFO latency and sign");
        cycle(1'b0, 1'b0, 0);
        fine_before = fine;
        cycle(1'b1, 1'b1, 3);
        fine_after_done = fine;
        cycle(1'b0, 1'b0, 0);
        check("latency_two_cycles", fine_after_done == fine_before && fine == fine_before,
              $sformatf("fine moved to %0d in the conversion cycle and %0d one edge later", fine_after_done, fine));
        cycle(1'b0, 1'b0, 0);
        check("late_fb_lowers_fine", fine == 8'd122,
              $sformatf("fine %0d after the next fb edge, expected 122", fine));
        check("coarse_held", coarse == 5'd17, $sformatf("coarse %0d", coarse));

        // The residue ramps, so the code follows the modulator
        begin
            int changes;
            int last;
            changes = 0;
            last = code;
            repeat (20) begin
                cycle(1'b0, 1'b0, 0);
                if (code != last)
                    changes++;
                last = code;
            end
            check("code_follows_residue", changes >= 15, $sformatf("%0d code changes in 20 cycles", changes));
        end

        $display("SUMMARY passed=%0d failed=%0d", passed, failed);
        $finish(0);
    end

endmodule
