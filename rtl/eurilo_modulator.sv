// Fractional modulator

module eurilo_modulator (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              reset,
    input  logic [4:0]        nint,
    input  logic [15:0]       nfrac,
    input  logic signed [16:0] shift,
    output logic [3:0]        p,
    output logic [15:0]       residue
);

    logic [3:0]         base;
    logic signed [18:0] sum;
    logic [15:0]        accumulator;
    logic signed [2:0]  carry;
    logic signed [5:0]  ratio;

    // Hold the ratio within 28 to 31
    always_comb begin
        if (nint < 5'd28)
            base = 4'd12;
        else if (nint > 5'd30)
            base = 4'd14;
        else
            base = 4'(nint - 5'd16);
    end

    // Accumulate the fraction. A shift moves every later fb edge by
    // shift/65536 DCO periods, so the carry can also be -1 or 2.
    assign sum = $signed({3'b000, accumulator}) + $signed({3'b000, nfrac}) + 19'(shift);

    // Keep the next ratio within the MMD
    assign ratio = $signed({2'b00, base}) + 6'(carry);

    // The accumulator runs one period ahead of p. Its carry sets the ratio
    // of the next period, and its value is the residue that the DTC path
    // needs one fb cycle before the reference edge it corrects.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            accumulator <= '0;
            carry       <= '0;
            p           <= 4'd13;
        end else if (reset) begin
            accumulator <= '0;
            carry       <= '0;
            p           <= base;
        end else begin
            accumulator <= sum[15:0];
            carry       <= sum[18:16];
            if (ratio > 6'sd15)
                p <= 4'd15;
            else if (ratio < 6'sd0)
                p <= 4'd0;
            else
                p <= ratio[3:0];
        end
    end

    // A full accumulator means an early fb edge. The residue is therefore
    // the complement, which is how late the next fb edge will be in DCO
    // periods (Q0.16). The one's complement avoids a jump of a whole period
    // at an accumulator of zero.
    assign residue = ~accumulator;

endmodule
