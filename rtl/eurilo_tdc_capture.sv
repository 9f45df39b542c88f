// TDC capture and decode

module eurilo_tdc_capture (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              reset,
    input  logic              done,
    input  logic              sign,
    input  logic [15:0]       q,
    output logic signed [6:0] error,
    output logic              valid
);

    logic [15:0] q_held;
    logic        sign_held;
    logic        toggle;
    logic        toggle_seen;
    logic [4:0]  count;
    logic [6:0]  magnitude;

    // Register the conversion on done. The fb domain reads these registers
    // directly at its next edge, because done always follows fb by a fixed
    // part of the reference cycle. The reset comes from the fb domain for
    // the same reason.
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

    assign valid = toggle ^ toggle_seen;

    // Count the thermometer ones
    always_comb begin
        count = '0;
        for (int tap = 0; tap < 16; tap++)
            count = count + {4'b0000, q_held[tap]};
    end

    // Decode in half steps with no dead zone
    assign magnitude = {1'b0, count, 1'b1};
    assign error     = sign_held ? $signed(magnitude) : -$signed(magnitude);

endmodule
