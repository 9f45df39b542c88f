// Proportional-integral loop filter, one fb cycle from the registered
// conversion to the fine code

module eurilo_fine_filter (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              reset,
    input  logic [7:0]        preset,
    // 1, 3, 5 and 7 times alpha (Q4.8) and beta (Q0.12), and -1 and -3
    // times each (eurilo_gains)
    input  logic [3:0][14:0]  alpha_odd,
    input  logic [1:0][15:0]  alpha_negative,
    input  logic [3:0][14:0]  beta_odd,
    input  logic [1:0][15:0]  beta_negative,
    // Registered conversion as digits: |error| = 8 high + 2 low + 1 half
    // steps, one-hot by the sign of the error (eurilo_tdc_capture)
    input  logic [3:0]        low_plus,
    input  logic [3:0]        low_minus,
    input  logic [3:0]        high_plus,
    input  logic [3:0]        high_minus,
    input  logic              positive,
    input  logic              high_negative,
    // Copies of the digits for the integrator's product: the low digit by
    // the sign of the error, the high digit by the sign of its term, and
    // the two signs inverted
    input  logic [3:0]        low_plus_copy,
    input  logic [3:0]        low_minus_copy,
    input  logic [3:0]        high_up_copy,
    input  logic [3:0]        high_down_copy,
    input  logic              positive_n,
    input  logic              high_negative_n,
    output logic [7:0]        fine_next,
    output logic [20:0]       integral
);

    // The integrator holds the fine code in Q8.13 plus half a code, 4096,
    // so that the rounding of the fine code needs no adder of its own. The
    // error is in half TDC steps, so beta (Q0.12) times the error is
    // already Q.13, and alpha (Q4.8) times the error is Q.9.
    localparam logic [22:0] HALF_CODE = 23'd4096;
    localparam logic [22:0] TOP       = 23'h200FFF;
    localparam int          X_WIDTH   = 20;
    localparam int          Y_WIDTH   = 23;

    logic [22:0]                 integrator;
    logic                        below;
    logic                        above;
    logic [2:0][X_WIDTH-1:0]     x_rows;
    logic [X_WIDTH-1:0]          x_sum;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [X_WIDTH-1:0]          x_carry;
    logic [X_WIDTH-1:0]          x;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [2:0][Y_WIDTH-1:0]     y_rows;
    logic [Y_WIDTH-1:0]          y_sum;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [Y_WIDTH-1:0]          y_carry;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [Y_WIDTH-1:0]          y;
    logic [12:0]                 y_low;
    logic [Y_WIDTH-13:0]         y_high;
    logic [Y_WIDTH-13:0]         y_high_next;
    logic [Y_WIDTH-1:0]          beta_low;
    logic [Y_WIDTH-1:0]          beta_high;

    // The low digit's term: plus or minus 1, 3, 5 or 7 times the word. A
    // negative term is the complement, and its +1 enters in the high
    // term's three free low bits, so the carry-save sum needs no carry in.
    // Its 15 low bits are picked by the digit, the bits above are the sign,
    // registered with the digits.
    function automatic logic [Y_WIDTH-1:0] low_term(input logic [3:0] plus, input logic [3:0] minus,
                                                    input logic negative, input logic [3:0][14:0] odd);
        logic [14:0] term;
        term = '0;
        for (int digit = 0; digit < 4; digit++)
            term = term | ({15{minus[digit]}} & odd[digit]) | ({15{plus[digit]}} & ~odd[digit]);
        return {{(Y_WIDTH - 15){negative}}, term};
    endfunction

    // The high digit's term: plus or minus 1 to 4 times the word, eight
    // times over, its sign also registered with the digits
    function automatic logic [Y_WIDTH-1:0] high_term(input logic [3:0] plus, input logic [3:0] minus,
                                                     input logic negative, input logic [1:0][14:0] odd,
                                                     input logic [1:0][15:0] down);
        logic [3:0][14:0] up_value;
        logic [3:0][14:0] down_value;
        logic [14:0]      term;
        up_value[0]   = odd[0];
        up_value[1]   = odd[0] << 1;
        up_value[2]   = odd[1];
        up_value[3]   = odd[0] << 2;
        down_value[0] = down[0][14:0];
        down_value[1] = down[0][14:0] << 1;
        down_value[2] = down[1][14:0];
        down_value[3] = down[0][14:0] << 2;
        term = '0;
        for (int digit = 0; digit < 4; digit++)
            term = term | ({15{minus[digit]}} & up_value[digit]) | ({15{plus[digit]}} & down_value[digit]);
        return {{(Y_WIDTH - 18){negative}}, term, 3'b000};
    endfunction

    // Fine code: the integrator less 16 alpha x error, rounded to a whole
    // code by the half code held in the integrator. The integrator's four
    // low bits can't carry into the code, so the sum starts at bit 4.
    //   x = integrator / 16 - alpha x error, code = x / 512
    assign x_rows = {X_WIDTH'(high_term(high_plus, high_minus, high_negative, alpha_odd[1:0], alpha_negative))
                     | X_WIDTH'(positive),
                     X_WIDTH'(low_term(low_plus, low_minus, positive, alpha_odd)),
                     X_WIDTH'($signed(integrator[22:4]))};

    eurilo_csa #(
        .ROWS  (3),
        .WIDTH (X_WIDTH)
    ) x_tree (
        .rows  (x_rows),
        .sum   (x_sum),
        .carry (x_carry)
    );

    assign x = x_sum + x_carry;

    // Round and saturate the fine code
    assign fine_next = x[19]            ? 8'd0
                     : x[18:17] != 2'd0 ? 8'd255
                     :                    x[16:9];

    // Integrator: less beta x error. A positive (late) error lowers the
    // fine code, which raises the DCO frequency.
    // The integrator's terms are picked like the code's, from copies of
    // the digits, so no select drives both products
    assign beta_low  = low_term(low_plus_copy, low_minus_copy, !positive_n, beta_odd);
    assign beta_high = high_term(high_down_copy, high_up_copy, !high_negative_n, beta_odd[1:0], beta_negative);
    assign y_rows    = {beta_high | Y_WIDTH'(!positive_n), beta_low, integrator};

    eurilo_csa #(
        .ROWS  (3),
        .WIDTH (Y_WIDTH)
    ) y_tree (
        .rows  (y_rows),
        .sum   (y_sum),
        .carry (y_carry)
    );

    // Propagate in two halves, the upper one for both carries from the
    // lower, so the longest carry chain is half the width
    assign y_low       = {1'b0, y_sum[11:0]} + {1'b0, y_carry[11:0]};
    assign y_high      = y_sum[Y_WIDTH-1:12] + y_carry[Y_WIDTH-1:12];
    assign y_high_next = y_sum[Y_WIDTH-1:12] + y_carry[Y_WIDTH-1:12] + 1'b1;
    assign y           = {y_low[12] ? y_high_next : y_high, y_low[11:0]};

    // The integrator may step past either end of its range for one cycle.
    // It is brought back at the next edge instead of that cycle's step, so
    // no comparison follows the adder. The fine code saturates on its own.
    assign below = integrator[22] || integrator[21:12] == '0;
    assign above = !integrator[22] && integrator[21] && integrator[20:12] != '0;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            integrator <= {2'b00, 8'd128, 13'd0} | HALF_CODE;
        else if (reset || below || above)
            integrator <= reset ? {2'b00, preset, 13'd0} | HALF_CODE : below ? HALF_CODE : TOP;
        else
            integrator <= y;
    end

    // Integrator in Q8.13 without the half code, one cycle behind and held
    // within its range
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            integral <= {8'd128, 13'd0};
        else if (reset)
            integral <= {preset, 13'd0};
        else if (below)
            integral <= '0;
        else if (above)
            integral <= '1;
        else
            integral <= 21'(integrator - HALF_CODE);
    end

endmodule
