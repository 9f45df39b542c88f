// TDC capture testbench

`timescale 1ns / 1ps

module tb_tdc_capture;

    logic              clk = 1'b0;
    logic              reset = 1'b1;
    logic              done = 1'b0;
    logic              sign = 1'b0;
    logic [15:0]       q = '0;
    logic signed [6:0] error;
    logic              valid;


    eurilo_tdc_capture dut (
        .clk   (clk),
        .rst_n (1'b1),
        .reset (reset),
        .done  (done),
        .sign  (sign),
        .q     (q),
        .error (error),
        .valid (valid)
    );

    `include "check.svh"

    // Run one reference cycle: fb at 0, a conversion 1 ns later when asked
    // for, and the decoded word read just before the next fb edge
    task automatic cycle(input bit convert, input logic set_sign, input logic [15:0] set_q);
        clk = 1'b1;
        #1;
        if (convert) begin
            sign = set_sign;
            q = set_q;
            #0.1 done = 1'b1;
            #2 done = 1'b0;
            q = '0;
            sign = ~set_sign;
        end
        #2 clk = 1'b0;
        #4;
    endtask

    function automatic logic [15:0] thermometer(input int count);
        return 16'((32'd1 << count) - 32'd1);
    endfunction

    initial begin
        int bad;
        int expected;

        $display("INFO reset");
        repeat (2)
            cycle(1'b1, 1'b0, '0);
        #0.5 reset = 1'b0;
        cycle(1'b0, 1'b0, '0);

        // Decode every count for both signs
        $display("INFO counts 0 to 16, both signs");
        bad = 0;
        for (int count = 0; count <= 16; count++) begin
            for (int s = 0; s < 2; s++) begin
                cycle(1'b1, s[0], thermometer(count));
                expected = s ? 2 * count + 1 : -(2 * count + 1);
                if (!valid || int'(error) != expected) begin
                    bad++;
                    $display("INFO count %0d sign %0d gave %0d valid %b, expected %0d",
                             count, s, error, valid, expected);
                end
            end
        end
        check("decode_all_counts", bad == 0, $sformatf("%0d wrong words", bad));

        cycle(1'b1, 1'b1, thermometer(0));
        check("zero_reference_led", valid && error == 7'sd1, $sformatf("error %0d", error));
        cycle(1'b1, 1'b0, thermometer(0));
        check("zero_feedback_led", valid && error == -7'sd1, $sformatf("error %0d", error));
        cycle(1'b1, 1'b1, thermometer(16));
        check("full_reference_led", valid && error == 7'sd33, $sformatf("error %0d", error));
        cycle(1'b1, 1'b0, thermometer(16));
        check("full_feedback_led", valid && error == -7'sd33, $sformatf("error %0d", error));

        // Count ones, so a bubble in the thermometer costs one step only
        cycle(1'b1, 1'b1, 16'b0000_0000_0101_1111);
        check("bubble", valid && error == 7'sd13, $sformatf("error %0d", error));

        // Flag an fb cycle that had no conversion
        cycle(1'b0, 1'b0, '0);
        check("no_conversion", !valid, $sformatf("valid %b", valid));
        cycle(1'b1, 1'b1, thermometer(3));
        check("conversion_after_gap", valid && error == 7'sd7, $sformatf("error %0d", error));

        $display("SUMMARY passed=%0d failed=%0d", passed, failed);
        $finish(0);
    end

endmodule
