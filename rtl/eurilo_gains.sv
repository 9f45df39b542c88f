// Loop filter coefficients in use and their multiples

module eurilo_gains #(
    parameter logic [11:0] ALPHA_RESET = 12'd443,
    parameter logic [11:0] BETA_RESET  = 12'd179
) (
    input  logic                   clk,
    input  logic                   rst_n,
    input  logic [11:0]            alpha,
    input  logic [11:0]            beta,
    input  logic [11:0]            scale,
    input  logic [10:0]            lock_scale,
    input  logic                   narrow,
    output logic [11:0]            alpha_used,
    output logic [11:0]            beta_used,
    // 1, 3, 5 and 7 times the word in use, and -1 and -3 times it
    output logic [3:0][14:0]       alpha_odd,
    output logic [1:0][15:0]       alpha_negative,
    output logic [3:0][14:0]       beta_odd,
    output logic [1:0][15:0]       beta_negative
);

    // The words change only with a commit, a calibration or a change of
    // gain at lock, so their products are formed one bit a cycle, each
    // scaled by 1/1024 and saturated at 4095 as before:
    //   factor       = scale x lock_scale (the lock-scaled calibration scale)
    //   alpha_narrow = alpha x factor,  beta_narrow = beta x factor
    //   alpha_wide   = alpha x scale,   beta_wide   = beta x scale
    // One round of the five takes 70 fb cycles and the rounds repeat, so a
    // changed word is in use within 140 cycles. Both the wide and the narrow
    // words are kept, so the change of gain at lock and the return to the
    // acquisition words after a wide conversion take one cycle.
    localparam int STEPS = 12;

    typedef enum logic [2:0] {
        FACTOR, ALPHA_NARROW, BETA_NARROW, ALPHA_WIDE, BETA_WIDE
    } job_t;

    job_t        job;
    logic [3:0]  step;
    logic [11:0] multiplicand;
    logic [23:0] product;
    logic [12:0] partial;
    logic [11:0] result;
    logic [11:0] factor;
    logic [11:0] alpha_narrow;
    logic [11:0] beta_narrow;
    logic [11:0] alpha_wide;
    logic [11:0] beta_wide;
    logic [11:0] alpha_word;
    logic [11:0] beta_word;

    // Shift-and-add, least significant bit first: the multiplier sits in
    // the low half of the product and shifts out as the sum shifts in
    assign partial = {1'b0, product[23:12]} + (product[0] ? {1'b0, multiplicand} : 13'd0);
    assign result  = product[23:22] != 2'b00 ? 12'd4095 : product[21:10];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            job          <= FACTOR;
            step         <= '0;
            multiplicand <= '0;
            product      <= '0;
            factor       <= 12'd1024;
            alpha_narrow <= ALPHA_RESET;
            beta_narrow  <= BETA_RESET;
            alpha_wide   <= ALPHA_RESET;
            beta_wide    <= BETA_RESET;
        end else if (step == '0) begin
            // Load the operands of the job
            step <= 4'd1;
            case (job)
                FACTOR: begin
                    multiplicand <= 12'(lock_scale);
                    product      <= {12'd0, scale};
                end
                ALPHA_NARROW: begin
                    multiplicand <= alpha;
                    product      <= {12'd0, factor};
                end
                BETA_NARROW: begin
                    multiplicand <= beta;
                    product      <= {12'd0, factor};
                end
                ALPHA_WIDE: begin
                    multiplicand <= alpha;
                    product      <= {12'd0, scale};
                end
                default: begin
                    multiplicand <= beta;
                    product      <= {12'd0, scale};
                end
            endcase
        end else if (step != 4'(STEPS + 1)) begin
            step    <= step + 1'b1;
            product <= {partial, product[11:1]};
        end else begin
            // Store the result and go on to the next job
            step <= '0;
            case (job)
                FACTOR: begin
                    factor <= result;
                    job    <= ALPHA_NARROW;
                end
                ALPHA_NARROW: begin
                    alpha_narrow <= result;
                    job          <= BETA_NARROW;
                end
                BETA_NARROW: begin
                    beta_narrow <= result;
                    job         <= ALPHA_WIDE;
                end
                ALPHA_WIDE: begin
                    alpha_wide <= result;
                    job        <= BETA_WIDE;
                end
                default: begin
                    beta_wide <= result;
                    job       <= FACTOR;
                end
            endcase
        end
    end

    // The word in use, then its multiples, registered together so the
    // filter never mixes two words
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            alpha_word <= ALPHA_RESET;
            beta_word  <= BETA_RESET;
        end else begin
            alpha_word <= narrow ? alpha_narrow : alpha_wide;
            beta_word  <= narrow ? beta_narrow : beta_wide;
        end
    end

    function automatic logic [3:0][14:0] odd_of(input logic [11:0] word);
        logic [3:0][14:0] odd;
        odd[0] = 15'(word);
        odd[1] = 15'(word) + (15'(word) << 1);
        odd[2] = 15'(word) + (15'(word) << 2);
        odd[3] = (15'(word) << 3) - 15'(word);
        return odd;
    endfunction

    // -w and -3w, each the complement plus one: -3w = ~w + ~2w + 2
    function automatic logic [1:0][15:0] negative_of(input logic [11:0] word);
        logic [1:0][15:0] negative;
        negative[0] = ~16'(word) + 16'd1;
        negative[1] = ~16'(word) + ~(16'(word) << 1) + 16'd2;
        return negative;
    endfunction

    // The multiples clear in reset, which keeps them fast flip-flops, and
    // take the reset words at the first fb edge, long before the filter
    // runs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            alpha_odd      <= '0;
            alpha_negative <= '0;
            beta_odd       <= '0;
            beta_negative  <= '0;
        end else begin
            alpha_odd      <= odd_of(alpha_word);
            alpha_negative <= negative_of(alpha_word);
            beta_odd       <= odd_of(beta_word);
            beta_negative  <= negative_of(beta_word);
        end
    end

    assign alpha_used = alpha_word;
    assign beta_used  = beta_word;

endmodule
