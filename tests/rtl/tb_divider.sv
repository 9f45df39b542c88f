// Serial divider testbench

`timescale 1ns / 1ps

module tb_divider;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        start = 1'b0;
    logic [31:0] dividend = '0;
    logic [20:0] divisor = '0;
    logic [31:0] quotient;
    logic        busy;

    eurilo_divider #(
        .DIVIDEND (32),
        .DIVISOR  (21)
    ) dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (start),
        .dividend (dividend),
        .divisor  (divisor),
        .quotient (quotient),
        .busy     (busy)
    );

    `include "check.svh"

    always #5 clk = ~clk;

    logic [31:0] lfsr = 32'h0BAD_F00D;

    task automatic divide(input logic [31:0] set_dividend, input logic [20:0] set_divisor, output logic [31:0] result,
                          output int cycles);
        @(negedge clk);
        dividend = set_dividend;
        divisor  = set_divisor;
        start    = 1'b1;
        @(negedge clk);
        start    = 1'b0;
        dividend = '1;
        divisor  = '1;
        cycles = 1;
        while (busy) begin
            @(negedge clk);
            cycles++;
        end
        result = quotient;
    endtask

    initial begin
        logic [31:0] result;
        int cycles;
        int wrong;

        rst_n = 1'b0;
        #12 rst_n = 1'b1;

        divide(32'd1000, 21'd7, result, cycles);
        check("small", result == 32'd142 && cycles == 33, $sformatf("1000/7 = %0d in %0d cycles", result, cycles));

        // The alpha-beta scale: 62.0 over 50.0 in Q2.10
        divide({6'd0, 16'h3E00, 10'd0}, 21'(16'h3200), result, cycles);
        check("scale_known", result == 32'd1269, $sformatf("quotient %0d, expected 1269", result));

        divide(32'hFFFF_FFFF, 21'd1, result, cycles);
        check("divide_by_one", result == 32'hFFFF_FFFF, $sformatf("quotient %h", result));

        divide(32'd12345, 21'd0, result, cycles);
        check("divide_by_zero_saturates", result == 32'hFFFF_FFFF, $sformatf("quotient %h", result));

        divide(32'd5, 21'h1F_FFFF, result, cycles);
        check("quotient_zero", result == 32'd0, $sformatf("quotient %0d", result));

        wrong = 0;
        for (int k = 0; k < 300; k++) begin
            logic [31:0] a;
            logic [20:0] b;
            lfsr = {lfsr[30:0], lfsr[31] ^ lfsr[21] ^ lfsr[1] ^ lfsr[0]};
            a = lfsr;
            lfsr = {lfsr[30:0], lfsr[31] ^ lfsr[21] ^ lfsr[1] ^ lfsr[0]};
            b = lfsr[20:0] | 21'd1;
            divide(a, b, result, cycles);
            if (result != a / b)
                wrong++;
        end
        check("random_quotients", wrong == 0, $sformatf("%0d of 300 quotients wrong", wrong));

        $display("SUMMARY passed=%0d failed=%0d", passed, failed);
        $finish(0);
    end

endmodule
