// TDC capture testbench

`timescale 1ns / 1ps

module tb_tdc_capture;

    logic              clk = 1'b0;
    logic              reset = 1'b1;
    logic              done = 1'b0;
    logic              sign = 1'b0;
    logic [15:0]       q = '0;
    logic signed [6:0] error;
    logic signed [6:0] error_copy;
    logic              valid;
    logic              saturated;
    logic [3:0]        low_plus;
    logic [3:0]        low_minus;
    logic [3:0]        high_plus;
    logic [3:0]        high_minus;
    logic              positive;
    logic              high_negative;
    logic [3:0]        low_plus_copy;
    logic [3:0]        low_minus_copy;
    logic [3:0]        high_up_copy;
    logic [3:0]        high_down_copy;
    logic              positive_n;
    logic              high_negative_n;
    logic signed [6:0] direct_error;
    logic              direct_valid;

    // The pipelined capture of eurilo_logic
    eurilo_tdc_capture dut (
        .clk             (clk),
        .rst_n           (1'b1),
        .reset           (reset),
        .done            (done),
        .sign            (sign),
        .q               (q),
        .error           (error),
        .error_copy      (error_copy),
        .valid           (valid),
        .saturated       (saturated),
        .low_plus        (low_plus),
        .low_minus       (low_minus),
        .high_plus       (high_plus),
        .high_minus      (high_minus),
        .positive        (positive),
        .high_negative   (high_negative),
        .low_plus_copy   (low_plus_copy),
        .low_minus_copy  (low_minus_copy),
        .high_up_copy    (high_up_copy),
        .high_down_copy  (high_down_copy),
        .positive_n      (positive_n),
        .high_negative_n (high_negative_n)
    );

    // The first design's capture, which eurilo_loop keeps
    /* verilator lint_off PINCONNECTEMPTY */
    eurilo_tdc_capture #(
        .PIPELINED (1'b0)
    ) direct (
        .clk             (clk),
        .rst_n           (1'b1),
        .reset           (reset),
        .done            (done),
        .sign            (sign),
        .q               (q),
        .error           (direct_error),
        .error_copy      (),
        .valid           (direct_valid),
        .saturated       (),
        .low_plus        (),
        .low_minus       (),
        .high_plus       (),
        .high_minus      (),
        .positive        (),
        .high_negative   (),
        .low_plus_copy   (),
        .low_minus_copy  (),
        .high_up_copy    (),
        .high_down_copy  (),
        .positive_n      (),
        .high_negative_n ()
    );
    /* verilator lint_on PINCONNECTEMPTY */

    `include "check.svh"

    // Run one reference cycle: fb at 0, done 1.1 ns later when asked for
    // (twice for a runt done before the real one), and the first design's
    // word read just before the next fb edge
    task automatic cycle(input bit convert, input logic set_sign, input logic [15:0] set_q, input bit twice = 1'b0);
        clk = 1'b1;
        #1;
        if (convert) begin
            sign = set_sign;
            q = set_q;
            if (twice) begin
                #0.05 done = 1'b1;
                #0.05 done = 1'b0;
            end
            #0.1 done = 1'b1;
            #2 done = 1'b0;
            q = '0;
            sign = ~set_sign;
        end
        #2 clk = 1'b0;
        #4;
    endtask

    // The registered word of a conversion appears after the fb edge that
    // follows its done, so it is read one cycle later
    task automatic convert_and_register(input logic set_sign, input logic [15:0] set_q, input bit twice = 1'b0);
        cycle(1'b1, set_sign, set_q, twice);
        cycle(1'b0, 1'b0, '0);
    endtask

    function automatic logic [15:0] thermometer(input int count);
        return 16'((32'd1 << count) - 32'd1);
    endfunction

    // The digits and signs the filter reads, against the count and sign
    function automatic bit digits_right(input int count, input bit reference_led);
        logic [3:0] low;
        logic [3:0] high;
        low  = 4'(1) << (count % 4);
        high = count / 4 == 0 ? 4'd0 : 4'(1) << (count / 4 - 1);
        return low_plus == (reference_led ? low : 4'd0) && low_minus == (reference_led ? 4'd0 : low)
            && high_plus == (reference_led ? high : 4'd0) && high_minus == (reference_led ? 4'd0 : high)
            && positive == reference_led && high_negative == (reference_led && high != 0)
            && low_plus_copy == low_plus && low_minus_copy == low_minus && high_up_copy == high_minus
            && high_down_copy == high_plus && positive_n == !reference_led
            && high_negative_n == !(reference_led && high != 0) && saturated == (count == 16)
            && error_copy == error;
    endfunction

    initial begin
        int bad;
        int bad_digits;
        int bad_direct;
        int expected;

        $display("INFO reset");
        repeat (2)
            cycle(1'b1, 1'b0, '0);
        #0.5 reset = 1'b0;
        cycle(1'b0, 1'b0, '0);

        // Decode every count for both signs, with the digits of the filter,
        // one fb edge after the edge that read the first design's word
        $display("INFO counts 0 to 16, both signs");
        bad = 0;
        bad_digits = 0;
        bad_direct = 0;
        for (int count = 0; count <= 16; count++) begin
            for (int s = 0; s < 2; s++) begin
                expected = s ? 2 * count + 1 : -(2 * count + 1);
                cycle(1'b1, s[0], thermometer(count));
                if (!direct_valid || int'(direct_error) != expected)
                    bad_direct++;
                cycle(1'b0, 1'b0, '0);
                if (!valid || int'(error) != expected || error_copy != error) begin
                    bad++;
                    $display("INFO count %0d sign %0d gave %0d valid %b, expected %0d",
                             count, s, error, valid, expected);
                end
                if (!digits_right(count, s[0]))
                    bad_digits++;
            end
        end
        check("decode_all_counts", bad == 0, $sformatf("%0d wrong words", bad));
        check("digits_all_counts", bad_digits == 0, $sformatf("%0d wrong digit sets", bad_digits));
        check("direct_decode_all_counts", bad_direct == 0, $sformatf("%0d wrong words", bad_direct));

        // The word is registered on fb: one cycle after the first design's
        cycle(1'b1, 1'b1, thermometer(2));
        check("registered_one_edge_later", direct_valid && direct_error == 7'sd5 && !valid && error == 7'sd0,
              $sformatf("direct %0d (valid %b), registered %0d (valid %b)", direct_error, direct_valid, error, valid));
        cycle(1'b0, 1'b0, '0);

        convert_and_register(1'b1, thermometer(0));
        check("zero_reference_led", valid && error == 7'sd1, $sformatf("error %0d", error));
        convert_and_register(1'b0, thermometer(0));
        check("zero_feedback_led", valid && error == -7'sd1, $sformatf("error %0d", error));
        convert_and_register(1'b1, thermometer(16));
        check("full_reference_led", valid && error == 7'sd33, $sformatf("error %0d", error));
        convert_and_register(1'b0, thermometer(16));
        check("full_feedback_led", valid && error == -7'sd33, $sformatf("error %0d", error));

        // A thermometer word with a bubble is no conversion: no word, no
        // digits. The first design counted its ones.
        cycle(1'b1, 1'b1, 16'b0000_0000_0101_1111);
        check("direct_bubble_counts_ones", direct_valid && direct_error == 7'sd13, $sformatf("error %0d", direct_error));
        cycle(1'b0, 1'b0, '0);
        check("bubble_flagged", !valid && error == 7'sd0 && error_copy == 7'sd0 && low_plus == 4'd0
              && low_plus_copy == 4'd0 && low_minus_copy == 4'd0 && positive_n, $sformatf("valid %b error %0d", valid, error));

        // Two done edges in one cycle (a runt done, then the real one) are
        // no conversion
        convert_and_register(1'b1, thermometer(3), 1'b1);
        check("double_done_flagged", !valid && error == 7'sd0, $sformatf("valid %b error %0d", valid, error));

        // Flag an fb cycle that had no conversion: a zero word
        cycle(1'b0, 1'b0, '0);
        cycle(1'b0, 1'b0, '0);
        check("no_conversion", !valid && error == 7'sd0 && !saturated && low_minus == 4'd0 && high_minus == 4'd0,
              $sformatf("valid %b error %0d", valid, error));
        convert_and_register(1'b1, thermometer(3));
        check("conversion_after_gap", valid && error == 7'sd7, $sformatf("error %0d", error));

        $display("SUMMARY passed=%0d failed=%0d", passed, failed);
        $finish(0);
    end

endmodule
