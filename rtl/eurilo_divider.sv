// Serial divider

module eurilo_divider #(
    parameter int DIVIDEND = 32,
    parameter int DIVISOR  = 16
) (
    input  logic                clk,
    input  logic                rst_n,
    input  logic                start,
    input  logic [DIVIDEND-1:0] dividend,
    input  logic [DIVISOR-1:0]  divisor,
    output logic [DIVIDEND-1:0] quotient,
    output logic                busy
);

    localparam int COUNT_WIDTH = $clog2(DIVIDEND + 1);

    logic [DIVISOR-1:0]     remainder;
    logic [DIVISOR:0]       trial;
    logic [DIVISOR-1:0]     divisor_held;
    logic [COUNT_WIDTH-1:0] count;

    // Restoring division, one quotient bit a cycle. The dividend shifts out
    // of the quotient register as the quotient bits shift in, and the
    // remainder always stays below the divisor.
    assign trial = {remainder, quotient[DIVIDEND-1]} - {1'b0, divisor_held};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            remainder    <= '0;
            quotient     <= '0;
            divisor_held <= '0;
            count        <= '0;
        end else if (start && count == '0) begin
            remainder    <= '0;
            quotient     <= dividend;
            divisor_held <= divisor;
            count        <= COUNT_WIDTH'(DIVIDEND);
        end else if (count != '0) begin
            count <= count - 1'b1;
            if (!trial[DIVISOR]) begin
                remainder <= trial[DIVISOR-1:0];
                quotient  <= {quotient[DIVIDEND-2:0], 1'b1};
            end else begin
                remainder <= {remainder[DIVISOR-2:0], quotient[DIVIDEND-1]};
                quotient  <= {quotient[DIVIDEND-2:0], 1'b0};
            end
        end
    end

    assign busy = count != '0;

endmodule
