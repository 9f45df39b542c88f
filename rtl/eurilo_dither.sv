// High-pass shaped DTC dither

module eurilo_dither (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               enable,
    input  logic [6:0]         amplitude,
    output logic signed [11:0] dither
);

    logic [31:0]           lfsr;
    logic [31:0]           lfsr_next;
    logic [8:0]            amplitude3;
    logic [3:0][14:0]      rows;
    logic [14:0]           scaled_sum;
    logic [14:0]           scaled_carry;
    logic [14:0]           held_sum;
    logic [14:0]           held_carry;
    logic [14:0]           scaled;
    logic [10:0]           level;
    logic [10:0]           level_last;
    logic [10:0]           offset;
    logic [2:0][11:0]      dither_rows;
    logic [11:0]           dither_sum;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [11:0]           dither_carry;
    /* verilator lint_on UNUSEDSIGNAL */

    // Advance the register by eight bits a cycle
    function automatic logic [31:0] advance(input logic [31:0] state);
        logic [31:0] result;
        result = state;
        for (int bit_index = 0; bit_index < 8; bit_index++)
            result = {result[30:0], result[31] ^ result[21] ^ result[1] ^ result[0]};
        return result;
    endfunction

    assign lfsr_next = advance(lfsr);

    // Scale a uniform byte to half the amplitude (Q4.8 steps). The amplitude
    // is peak to peak in Q3.4 steps. The byte is taken two bits at a time,
    // each pair picking 0, 1, 2 or 3 times the amplitude, so the product is
    // four rows of one carry-save level pair.
    function automatic logic [14:0] pick(input logic [1:0] digit, input logic [6:0] once, input logic [8:0] thrice);
        case (digit)
            2'd0:    return '0;
            2'd1:    return 15'(once);
            2'd2:    return 15'(once) << 1;
            default: return 15'(thrice);
        endcase
    endfunction

    always_comb begin
        for (int digit = 0; digit < 4; digit++)
            rows[digit] = pick(lfsr[2 * digit +: 2], amplitude, amplitude3) << (2 * digit);
    end

    eurilo_csa #(
        .ROWS  (4),
        .WIDTH (15)
    ) scale_tree (
        .rows  (rows),
        .sum   (scaled_sum),
        .carry (scaled_carry)
    );

    assign scaled = held_sum + held_carry;
    assign offset = {1'b0, amplitude, 3'b000};

    // Difference of successive levels, lifted by half the amplitude so the
    // code never clamps at zero
    assign dither_rows = {12'(offset), ~12'(level_last), 12'(level)};

    eurilo_csa #(
        .ROWS  (3),
        .WIDTH (12)
    ) difference_tree (
        .rows  (dither_rows),
        .sum   (dither_sum),
        .carry (dither_carry)
    );

    // The product's two rows, the level, the level before and the dither
    // are each registered, so the dither follows the register by three
    // cycles
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lfsr       <= 32'h1D87_2B41;
            amplitude3 <= '0;
            held_sum   <= '0;
            held_carry <= '0;
            level      <= '0;
            level_last <= '0;
            dither     <= '0;
        end else begin
            lfsr       <= lfsr_next;
            amplitude3 <= 9'(amplitude) + (9'(amplitude) << 1);
            held_sum   <= scaled_sum;
            held_carry <= scaled_carry;
            level      <= 11'(scaled >> 5);
            level_last <= level;
            dither     <= enable ? $signed(dither_sum + {dither_carry[11:1], 1'b1}) : 12'sd0;
        end
    end

endmodule
