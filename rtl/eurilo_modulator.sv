// Fractional modulator

module eurilo_modulator #(
    // 1: the accumulator runs one more fb cycle ahead of p, which passes
    // through one more register, so residue_next reaches the DTC path one
    // cycle before the residue that sets its code. 0: as in the first
    // design (eurilo_loop, the transistor loop bench).
    parameter bit PIPELINED = 1'b1
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              reset,
    input  logic [4:0]        nint,
    input  logic [15:0]       nfrac,
    input  logic signed [16:0] shift,
    output logic [3:0]        p,
    output logic [15:0]       residue,
    output logic [15:0]       residue_next
);

    logic [3:0]         base;
    logic [2:0][18:0]   rows;
    logic [18:0]        row_sum;
    logic [18:0]        row_carry;
    logic signed [18:0] sum;
    logic [15:0]        accumulator;
    logic signed [2:0]  carry;
    logic signed [5:0]  ratio;
    logic [3:0]         ratio_clamped;
    logic [3:0]         ratio_held;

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
    assign rows = {19'(shift), {3'b000, nfrac}, {3'b000, accumulator}};

    eurilo_csa #(
        .ROWS  (3),
        .WIDTH (19)
    ) sum_tree (
        .rows  (rows),
        .sum   (row_sum),
        .carry (row_carry)
    );

    assign sum = $signed(row_sum + row_carry);

    // Keep the next ratio within the MMD
    assign ratio         = $signed({2'b00, base}) + 6'(carry);
    assign ratio_clamped = ratio > 6'sd15 ? 4'd15 : ratio < 6'sd0 ? 4'd0 : ratio[3:0];

    // The accumulator runs ahead of p. Its carry sets the ratio of a later
    // period, and its value is the residue that the DTC path needs before
    // the reference edge it corrects.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            accumulator <= '0;
            carry       <= '0;
            ratio_held  <= 4'd13;
        end else if (reset) begin
            accumulator <= '0;
            carry       <= '0;
            ratio_held  <= base;
        end else begin
            accumulator <= sum[15:0];
            carry       <= sum[18:16];
            ratio_held  <= ratio_clamped;
        end
    end

    // A full accumulator means an early fb edge. The residue is therefore
    // the complement, which is how late the fb edge will be in DCO periods
    // (Q0.16). The one's complement avoids a jump of a whole period at an
    // accumulator of zero.
    assign residue_next = ~accumulator;

    generate
        if (PIPELINED) begin : ahead
            // p and the residue one register behind the accumulator, where
            // they stood in the first design
            always_ff @(posedge clk or negedge rst_n) begin
                if (!rst_n) begin
                    p       <= 4'd13;
                    residue <= '1;
                end else if (reset) begin
                    p       <= base;
                    residue <= '1;
                end else begin
                    p       <= ratio_held;
                    residue <= residue_next;
                end
            end
        end else begin : direct
            assign p       = ratio_held;
            assign residue = residue_next;
        end
    endgenerate

endmodule
