// High-pass shaped DTC dither

module eurilo_dither (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               enable,
    input  logic [6:0]         amplitude,
    output logic signed [11:0] dither
);

    logic [31:0] lfsr;
    logic [31:0] lfsr_next;
    logic [14:0] scaled;
    logic [10:0] level;
    logic [10:0] level_last;
    logic [10:0] offset;

    // Advance the register by eight bits a cycle
    function automatic logic [31:0] advance(input logic [31:0] state);
        logic [31:0] result;
        result = state;
        for (int bit_index = 0; bit_index < 8; bit_index++)
            result = {result[30:0], result[31] ^ result[21] ^ result[1] ^ result[0]};
        return result;
    endfunction

    assign lfsr_next = advance(lfsr);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lfsr       <= 32'h1D87_2B41;
            level_last <= '0;
        end else begin
            lfsr       <= lfsr_next;
            level_last <= level;
        end
    end

    // Scale a uniform byte to half the amplitude (Q4.8 steps). The amplitude
    // is peak to peak in Q3.4 steps.
    assign scaled = {7'd0, lfsr[7:0]} * {8'd0, amplitude};
    assign level  = 11'(scaled >> 5);
    assign offset = {1'b0, amplitude, 3'b000};

    // Difference of successive levels, lifted by half the amplitude so the
    // code never clamps at zero
    assign dither = enable ? $signed({1'b0, level}) - $signed({1'b0, level_last}) + $signed({1'b0, offset})
                           : 12'sd0;

endmodule
