// Dither testbench

`timescale 1ns / 1ps

module tb_dither;

    logic               clk = 1'b0;
    logic               rst_n;
    logic               enable = 1'b1;
    logic [6:0]         amplitude = 7'd24;
    logic signed [11:0] dither;

    eurilo_dither dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .enable    (enable),
        .amplitude (amplitude),
        .dither    (dither)
    );

    `include "check.svh"

    // Statistics of the dither less its offset, in DTC steps
    task automatic measure(input int count, output real mean, output real low, output real high,
                           output real lag_correlation, output real lowest_word);
        real value;
        real last;
        real sum;
        real square;
        real lag;
        sum = 0.0;
        square = 0.0;
        lag = 0.0;
        last = 0.0;
        low = 1.0e9;
        high = -1.0e9;
        lowest_word = 1.0e9;
        for (int k = 0; k < count; k++) begin
            #1 clk = 1'b1;
            #1 clk = 1'b0;
            #1;
            if (real'(dither) < lowest_word)
                lowest_word = real'(dither);
            value = real'(dither) / 256.0 - real'(amplitude) / 32.0;
            sum += value;
            square += value * value;
            if (k > 0)
                lag += value * last;
            last = value;
            if (value < low)
                low = value;
            if (value > high)
                high = value;
        end
        mean = sum / count;
        lag_correlation = (lag / (count - 1)) / (square / count);
    endtask

    initial begin
        real mean;
        real low;
        real high;
        real lag;
        real lowest;

        rst_n = 1'b0;
        #1 rst_n = 1'b1;

        // 1.5 steps peak to peak: mean zero, range inside it, and a first
        // difference, so successive values correlate by -1/2
        measure(20000, mean, low, high, lag, lowest);
        check("mean_zero", mean > -0.01 && mean < 0.01, $sformatf("mean %0.4f steps", mean));
        check("peak_to_peak", low >= -0.75 && high <= 0.75 && high - low > 1.4,
              $sformatf("range %0.3f to %0.3f steps", low, high));
        check("high_pass", lag > -0.55 && lag < -0.45, $sformatf("lag-one correlation %0.3f", lag));
        check("never_negative", lowest >= 0.0, $sformatf("lowest word %0.0f", lowest));

        amplitude = 7'd127;
        measure(20000, mean, low, high, lag, lowest);
        check("largest_amplitude", low >= -3.97 && high <= 3.97 && high - low > 7.5 && lowest >= 0.0,
              $sformatf("range %0.3f to %0.3f steps, lowest word %0.0f", low, high, lowest));

        // The dither is registered, so it reads zero from the next edge
        enable = 1'b0;
        #1 clk = 1'b1;
        #1 clk = 1'b0;
        #1;
        check("disabled_zero", dither == 12'sd0, $sformatf("dither %0d", dither));

        $display("SUMMARY passed=%0d failed=%0d", passed, failed);
        $finish(0);
    end

endmodule
