// TDC capture and decode

module eurilo_tdc_capture #(
    // 1: the decoded word and its flag are registered on fb, so a consumer
    // reads a conversion one fb edge after the edge that follows its done.
    // 0: the decode is read straight from the done registers at the next fb
    // edge, as in the first design (eurilo_loop, the transistor loop bench).
    parameter bit PIPELINED = 1'b1
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              reset,
    input  logic              done,
    input  logic              sign,
    input  logic [15:0]       q,
    output logic signed [6:0] error,
    // The same word in registers of its own, for the band tracker
    output logic signed [6:0] error_copy,
    output logic              valid,
    // A full count (16), with the error
    output logic              saturated,
    // Digits of the decoded count for the filter's products, registered
    // with the error: count = 4 high + low, so |error| = 8 high + 2 low + 1.
    // One-hot, split by the sign of the error, all zero with no conversion.
    output logic [3:0]        low_plus,
    output logic [3:0]        low_minus,
    output logic [3:0]        high_plus,
    output logic [3:0]        high_minus,
    output logic              positive,
    // A high digit of a positive error (its term is negative)
    output logic              high_negative,
    // The digits again for the integrator's product, in registers of their
    // own: the low digit by the sign of the error, the high digit by the
    // sign of its term, and the two signs inverted
    output logic [3:0]        low_plus_copy,
    output logic [3:0]        low_minus_copy,
    output logic [3:0]        high_up_copy,
    output logic [3:0]        high_down_copy,
    output logic              positive_n,
    output logic              high_negative_n
);

    logic [15:0] q_held;
    logic        sign_held;
    logic        toggle;
    logic        toggle_seen;

    // Register the conversion on done. The fb domain reads these registers
    // at its next edge, because done always follows fb by a fixed part of
    // the reference cycle. The reset comes from the fb domain for the same
    // reason.
    always_ff @(posedge done or negedge rst_n) begin
        if (!rst_n) begin
            q_held    <= '0;
            sign_held <= 1'b0;
            toggle    <= 1'b0;
        end else if (reset) begin
            q_held    <= '0;
            sign_held <= 1'b0;
            toggle    <= 1'b0;
        end else begin
            q_held    <= q;
            sign_held <= sign;
            toggle    <= ~toggle;
        end
    end

    // Flag a new conversion
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            toggle_seen <= 1'b0;
        else if (reset)
            toggle_seen <= 1'b0;
        else
            toggle_seen <= toggle;
    end

    generate
        if (PIPELINED) begin : registered

            logic [4:0] count;
            logic       bubble;
            logic [6:0] error_inverse;
            logic [3:0] low_plus_inverse;
            logic [3:0] low_minus_inverse;
            logic [3:0] high_up_inverse;
            logic [3:0] high_down_inverse;
            logic       fresh;
            logic       accept;
            logic [6:0] magnitude;
            logic [3:0] low_digit;
            logic [3:0] high_digit;

            // Thermometer to binary. A word with a bubble (a one above a
            // zero) is no conversion of the vernier: a runt done that clocked
            // part of the registers, or a stage that failed. It is flagged
            // rather than decoded.
            assign count[4] = q_held[15];
            assign count[3] = q_held[7] & ~q_held[15];
            assign count[2] = (q_held[3] & ~q_held[7]) | (q_held[11] & ~q_held[15]);
            assign count[1] = (q_held[1] & ~q_held[3]) | (q_held[5] & ~q_held[7]) | (q_held[9] & ~q_held[11])
                            | (q_held[13] & ~q_held[15]);
            assign count[0] = (q_held[0] & ~q_held[1]) | (q_held[2] & ~q_held[3]) | (q_held[4] & ~q_held[5])
                            | (q_held[6] & ~q_held[7]) | (q_held[8] & ~q_held[9]) | (q_held[10] & ~q_held[11])
                            | (q_held[12] & ~q_held[13]) | (q_held[14] & ~q_held[15]);
            assign bubble   = |(q_held[15:1] & ~q_held[14:0]);

            // One done toggle since the last edge is a conversion. None, or
            // two (a runt done before the real one), leave the toggle where
            // it was, so the cycle counts as empty.
            assign fresh  = toggle ^ toggle_seen;
            assign accept = fresh && !bubble;

            // Half steps with no dead zone: sign x (2 count + 1). The
            // negative word is the complement of {0, count, 0}.
            assign magnitude = {1'b0, count, 1'b1};

            // One-hot digits: low 0 to 3, high 1 to 4 (none for 0)
            assign low_digit  = 4'(1) << count[1:0];
            assign high_digit = count[4:2] == 3'd0 ? 4'd0 : 4'(1) << (count[4:2] - 3'd1);

            // Decoded word, zero when the cycle had no conversion, so every
            // consumer can add it as it is
            always_ff @(posedge clk or negedge rst_n) begin
                if (!rst_n) begin
                    error           <= '0;
                    valid           <= 1'b0;
                    saturated       <= 1'b0;
                    low_plus        <= '0;
                    low_minus       <= '0;
                    high_plus       <= '0;
                    high_minus      <= '0;
                    positive        <= 1'b0;
                    high_negative   <= 1'b0;
                    // The copies are held inverted, so that synthesis keeps
                    // them apart from the words they copy and each drives
                    // one product, and they leave the reset at all ones. No
                    // filter or tracker steps on them: out of reset the
                    // sequencer holds both until band search, long after
                    // the first fb edge.
                    error_inverse     <= '0;
                    low_plus_inverse  <= '0;
                    low_minus_inverse <= '0;
                    high_up_inverse   <= '0;
                    high_down_inverse <= '0;
                    positive_n        <= 1'b1;
                    high_negative_n   <= 1'b1;
                end else if (reset || !accept) begin
                    error           <= '0;
                    error_inverse   <= '1;
                    valid           <= 1'b0;
                    saturated       <= 1'b0;
                    low_plus        <= '0;
                    low_minus       <= '0;
                    high_plus       <= '0;
                    high_minus      <= '0;
                    positive        <= 1'b0;
                    high_negative   <= 1'b0;
                    low_plus_inverse  <= '1;
                    low_minus_inverse <= '1;
                    high_up_inverse   <= '1;
                    high_down_inverse <= '1;
                    positive_n        <= 1'b1;
                    high_negative_n   <= 1'b1;
                end else begin
                    error           <= sign_held ? $signed(magnitude) : $signed(~{1'b0, count, 1'b0});
                    error_inverse   <= sign_held ? ~magnitude : {1'b0, count, 1'b0};
                    valid           <= 1'b1;
                    saturated       <= count[4];
                    low_plus        <= sign_held ? low_digit : 4'd0;
                    low_minus       <= sign_held ? 4'd0 : low_digit;
                    high_plus       <= sign_held ? high_digit : 4'd0;
                    high_minus      <= sign_held ? 4'd0 : high_digit;
                    positive        <= sign_held;
                    high_negative   <= sign_held && count[4:2] != 3'd0;
                    low_plus_inverse  <= sign_held ? ~low_digit : 4'hF;
                    low_minus_inverse <= sign_held ? 4'hF : ~low_digit;
                    high_up_inverse   <= sign_held ? 4'hF : ~high_digit;
                    high_down_inverse <= sign_held ? ~high_digit : 4'hF;
                    positive_n        <= !sign_held;
                    high_negative_n   <= !(sign_held && count[4:2] != 3'd0);
                end
            end

            assign error_copy     = ~error_inverse;
            assign low_plus_copy  = ~low_plus_inverse;
            assign low_minus_copy = ~low_minus_inverse;
            assign high_up_copy   = ~high_up_inverse;
            assign high_down_copy = ~high_down_inverse;

        end else begin : direct

            logic [4:0] count;
            logic [6:0] magnitude;

            // Count the thermometer ones
            always_comb begin
                count = '0;
                for (int tap = 0; tap < 16; tap++)
                    count = count + {4'b0000, q_held[tap]};
            end

            // Decode in half steps with no dead zone
            assign magnitude  = {1'b0, count, 1'b1};
            assign error      = sign_held ? $signed(magnitude) : -$signed(magnitude);
            assign valid      = toggle ^ toggle_seen;
            assign error_copy = error;
            assign saturated  = valid && count == 5'd16;
            assign low_plus   = '0;
            assign low_minus  = '0;
            assign high_plus  = '0;
            assign high_minus = '0;
            assign positive   = 1'b0;
            assign high_negative   = 1'b0;
            assign low_plus_copy   = '0;
            assign low_minus_copy  = '0;
            assign high_up_copy    = '0;
            assign high_down_copy  = '0;
            assign positive_n      = 1'b1;
            assign high_negative_n = 1'b1;

        end
    endgenerate

endmodule
