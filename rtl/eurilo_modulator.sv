// Fractional modulator

module eurilo_modulator (
    input  logic        clk,
    input  logic        reset,
    input  logic [4:0]  nint,
    input  logic [15:0] nfrac,
    output logic [3:0]  p,
    output logic [15:0] residue
);

    logic [3:0]  base;
    logic [16:0] sum;
    logic [15:0] accumulator;
    logic        carry;

    // Hold the ratio within 28 to 31
    always_comb begin
        if (nint < 5'd28)
            base = 4'd12;
        else if (nint > 5'd30)
            base = 4'd14;
        else
            base = 4'(nint - 5'd16);
    end

    // Accumulate the fraction
    assign sum = {1'b0, accumulator} + {1'b0, nfrac};

    // The accumulator runs one period ahead of p. Its carry sets the ratio
    // of the next period, and its value is the residue that the DTC path
    // needs one fb cycle before the reference edge it corrects.
    always_ff @(posedge clk) begin
        if (reset) begin
            accumulator <= '0;
            carry       <= 1'b0;
            p           <= base;
        end else begin
            accumulator <= sum[15:0];
            carry       <= sum[16];
            p           <= base + {3'b000, carry};
        end
    end

    // A full accumulator means an early fb edge. The residue is therefore
    // the complement, which is how late the next fb edge will be in DCO
    // periods (Q0.16). The one's complement avoids a jump of a whole period
    // at an accumulator of zero.
    assign residue = ~accumulator;

endmodule
