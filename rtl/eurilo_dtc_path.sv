// DTC code path

module eurilo_dtc_path #(
    // 1: the product of the gain word and the residue is formed in a stage
    // of its own, one fb cycle before the rounding, so residue and dither
    // must come one fb cycle ahead of the reference edge they serve, and
    // the gain two cycles ahead. 0: product and rounding in one cycle, as
    // in the first design (eurilo_loop, the transistor loop bench).
    parameter bit PIPELINED = 1'b1
) (
    input  logic               clk,
    input  logic               ref_clk,
    input  logic               rst_n,
    input  logic               reset,
    input  logic [15:0]        gain,
    input  logic [15:0]        residue,
    input  logic signed [11:0] dither,
    output logic [6:0]         code
);

    localparam int WIDTH = 34;

    // Rounding offset, half a DTC step 8 bits above the product's fraction
    localparam logic [WIDTH-1:0] OFFSET = WIDTH'(32'd32768) << 8;

    logic [WIDTH-1:0]      product_sum;
    logic [WIDTH-1:0]      product_carry;
    logic [WIDTH-1:0]      held_sum;
    logic [WIDTH-1:0]      held_carry;
    logic [2:0][WIDTH-1:0] final_rows;
    logic [WIDTH-1:0]      final_sum;
    logic [WIDTH-1:0]      final_carry;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [WIDTH-1:0]      total;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [25:0]           biased;
    logic [9:0]            rounded;
    logic signed [16:0]    error;
    logic signed [16:0]    error_next;
    logic [6:0]            code_next;
    logic [6:0]            code_early;

    // Scale the residue to DTC steps (Q8.16) and add the dither (Q4.8
    // steps) and the rounding offset, 8 bits above the product's fraction,
    // as the rows of one carry-save tree.
    generate
        if (PIPELINED) begin : stage
            logic [15:0]           gain_held;
            logic [17:0]           gain_thrice;
            logic [8:0][WIDTH-1:0] rows;

            // The gain and three times it are registered together, so the
            // residue is taken two bits at a time: eight rows that each pick
            // 0, 1, 2 or 3 times the gain, with the offset in the first
            // row's free bits, and the dither. Nine rows are four
            // carry-save levels deep.
            always_ff @(posedge clk or negedge rst_n) begin
                if (!rst_n) begin
                    gain_held   <= '0;
                    gain_thrice <= '0;
                end else begin
                    gain_held   <= gain;
                    gain_thrice <= 18'(gain) + (18'(gain) << 1);
                end
            end

            function automatic logic [WIDTH-1:0] pick(input logic [1:0] pair, input logic [15:0] once,
                                                      input logic [17:0] thrice, input int shift);
                case (pair)
                    2'd0:    return '0;
                    2'd1:    return WIDTH'(once) << shift;
                    2'd2:    return WIDTH'(once) << (shift + 1);
                    default: return WIDTH'(thrice) << shift;
                endcase
            endfunction

            for (genvar digit = 0; digit < 8; digit++) begin : row
                assign rows[digit] = pick(residue[2 * digit +: 2], gain_held, gain_thrice, 2 * digit)
                                   | (digit == 0 ? OFFSET : '0);
            end
            assign rows[8] = WIDTH'(dither) << 16;

            eurilo_csa #(
                .ROWS  (9),
                .WIDTH (WIDTH)
            ) product_tree (
                .rows  (rows),
                .sum   (product_sum),
                .carry (product_carry)
            );

            // The tree's two rows are registered, so the product has a
            // cycle of its own. Out of reset they hold the offset alone.
            always_ff @(posedge clk or negedge rst_n) begin
                if (!rst_n) begin
                    held_sum   <= OFFSET;
                    held_carry <= '0;
                end else if (reset) begin
                    held_sum   <= OFFSET;
                    held_carry <= '0;
                end else begin
                    held_sum   <= product_sum;
                    held_carry <= product_carry;
                end
            end
        end else begin : direct
            logic [17:0][WIDTH-1:0] rows;

            // The product's sixteen rows, the dither and the offset
            for (genvar bit_index = 0; bit_index < 16; bit_index++) begin : row
                assign rows[bit_index] = residue[bit_index] ? WIDTH'(gain) << bit_index : '0;
            end
            assign rows[16] = WIDTH'(dither) << 16;
            assign rows[17] = OFFSET;

            eurilo_csa #(
                .ROWS  (18),
                .WIDTH (WIDTH)
            ) product_tree (
                .rows  (rows),
                .sum   (product_sum),
                .carry (product_carry)
            );

            assign held_sum   = product_sum;
            assign held_carry = product_carry;
        end
    endgenerate

    // Add the last rounding error in one more carry-save level and
    // propagate once. Bits 33:8 equal the sum of the truncated product and
    // the terms, because the low bits of the terms are zero.
    assign final_rows = {WIDTH'(error) << 8, held_carry, held_sum};

    eurilo_csa #(
        .ROWS  (3),
        .WIDTH (WIDTH)
    ) error_tree (
        .rows  (final_rows),
        .sum   (final_sum),
        .carry (final_carry)
    );

    assign total      = final_sum + final_carry;
    assign biased     = total[33:8];
    assign rounded    = biased[25:16];
    assign error_next = 17'($signed({~biased[15], biased[14:0]}));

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
