// DTC code path

module eurilo_dtc_path (
    input  logic               clk,
    input  logic               ref_clk,
    input  logic               rst_n,
    input  logic               reset,
    input  logic [15:0]        gain,
    input  logic [15:0]        residue,
    input  logic signed [11:0] dither,
    output logic [6:0]         code
);

    /* verilator lint_off UNUSEDSIGNAL */
    logic signed [33:0] sum;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [25:0]        biased;
    logic [9:0]         rounded;
    logic signed [16:0] error;
    logic signed [16:0] error_next;
    logic [6:0]         code_next;
    logic [6:0]         code_early;

    // Scale the residue to DTC steps (Q8.16), add the dither (Q4.8 steps)
    // and the last rounding error, and round to the nearest step. The terms
    // are summed 8 bits up in one adder tree with the product. Their low
    // bits are zero, so bits 33:8 equal the sum of the truncated product
    // and the terms.
    assign sum        = $signed({2'b00, 32'(gain) * 32'(residue)}) + (34'(dither) <<< 16) + (34'(error) <<< 8)
                      + (34'sd32768 <<< 8);
    assign biased     = unsigned'(sum[33:8]);
    assign rounded    = biased[25:16];
    assign error_next = $signed({1'b0, biased[15:0]}) - 17'sd32768;

    // Clamp to the DTC range
    assign code_next = biased[25]          ? 7'd0
                     : (rounded > 10'd127) ? 7'd127
                     :                       rounded[6:0];

    // Compute one fb cycle ahead
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code_early <= '0;
            error      <= '0;
        end else if (reset) begin
            code_early <= '0;
            error      <= '0;
        end else begin
            code_early <= code_next;
            error      <= error_next;
        end
    end

    // Retime on the falling reference edge. The DTC load then never changes
    // while a rising reference edge is in flight, and the word crosses with
    // half a reference period of margin and no logic in the path.
    always_ff @(negedge ref_clk)
        code <= code_early;

endmodule
