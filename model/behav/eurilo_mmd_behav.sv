// Behavioural multi-modulus divider

`timescale 1ps / 1fs

module eurilo_mmd_behav (
    input  logic       clk,
    input  logic [3:0] p,
    input  logic       sync,
    input  real        delay,
    output logic       fb
);

    int count;
    int ratio;

    initial begin
        count = 0;
        ratio = 31;
        fb = 1'b0;
    end

    // Count DCO edges. The ratio is read eight edges into the output period,
    // late enough that bits changed just after an fb edge set the period
    // that this edge started, as in the 2/3 cell chain.
    always @(posedge clk) begin
        if (sync) begin
            count = 0;
            fb <= #(delay) 1'b0;
        end else begin
            if (count == 8)
                ratio = 16 + int'(p);

            if (count == ratio - 1) begin
                count = 0;
                fb <= #(delay) 1'b1;
            end else begin
                count = count + 1;
                if (count == ratio / 2)
                    fb <= #(delay) 1'b0;
            end
        end
    end

endmodule
