// Modulator testbench

`timescale 1ns / 1ps

module tb_modulator;

    logic        clk = 1'b0;
    logic        reset = 1'b1;
    logic [4:0]  nint = 5'd29;
    logic [15:0] nfrac = '0;
    logic [3:0]  p;
    logic [15:0] residue;
    logic [15:0] residue_next;


    eurilo_modulator dut (
        .clk          (clk),
        .rst_n        (1'b1),
        .reset        (reset),
        .nint         (nint),
        .nfrac        (nfrac),
        .shift        (17'sd0),
        .p            (p),
        .residue      (residue),
        .residue_next (residue_next)
    );

    `include "check.svh"

    task automatic tick;
        #5 clk = 1'b1;
        #5 clk = 1'b0;
    endtask

    // Run one accumulator cycle (65536 fb periods) at a setting, after the
    // first two periods out of reset, whose ratios predate any carry (the
    // accumulator runs one period ahead of p). The lateness of each fb
    // edge, in 1/65536 DCO periods, must follow the residue of one edge
    // earlier, and residue_next must be the residue of the next edge.
    task automatic run_case(input int set_nint, input int set_nfrac, input int used_nint);
        longint ratio_sum;
        longint lateness;
        longint offset;
        int     ratio;
        int     ratio_low;
        int     ratio_high;
        int     residue_before;
        int     next_before;
        int     misaligned;
        int     not_ahead;
        string  label;

        label = $sformatf("nint=%0d nfrac=%0d", set_nint, set_nfrac);
        $display("INFO running %s", label);

        nint  = 5'(set_nint);
        nfrac = 16'(set_nfrac);
        reset = 1'b1;
        tick();
        tick();
        reset = 1'b0;
        tick();
        tick();

        ratio_sum  = 0;
        lateness   = 0;
        offset     = 0;
        ratio_low  = 99;
        ratio_high = 0;
        misaligned = 0;
        not_ahead  = 0;

        for (int period = 0; period < 65536; period++) begin
            residue_before = residue;
            next_before    = residue_next;
            tick();
            if (residue != next_before)
                not_ahead++;
            ratio = 16 + int'(p);
            ratio_sum += ratio;
            if (ratio < ratio_low)
                ratio_low = ratio;
            if (ratio > ratio_high)
                ratio_high = ratio;

            lateness += longint'(ratio) * 65536 - (longint'(used_nint) * 65536 + set_nfrac);
            if (period == 0)
                offset = lateness - residue_before;
            else if (lateness - residue_before != offset)
                misaligned++;
        end

        check($sformatf("mean_ratio %s", label),
              ratio_sum == longint'(used_nint) * 65536 + set_nfrac,
              $sformatf("sum of ratios %0d, expected %0d", ratio_sum,
                        longint'(used_nint) * 65536 + set_nfrac));
        check($sformatf("ratio_range %s", label),
              ratio_low >= used_nint && ratio_high <= used_nint + 1
              && ratio_low >= 28 && ratio_high <= 31,
              $sformatf("ratios %0d to %0d", ratio_low, ratio_high));
        check($sformatf("residue_alignment %s", label), misaligned == 0,
              $sformatf("%0d periods where the residue does not track the fb lateness", misaligned));
        check($sformatf("residue_next_ahead %s", label), not_ahead == 0,
              $sformatf("%0d periods where residue_next was not the next residue", not_ahead));
    endtask

    initial begin
        run_case(29, 24248, 29);
        run_case(28, 1, 28);
        run_case(30, 65535, 30);
        run_case(29, 0, 29);
        run_case(27, 40000, 28);
        run_case(31, 40000, 30);
        $display("SUMMARY passed=%0d failed=%0d", passed, failed);
        $finish(0);
    end

endmodule
