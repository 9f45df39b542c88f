// Proportional-integral loop filter

module eurilo_loop_filter (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              reset,
    input  logic [7:0]        preset,
    input  logic [11:0]       alpha,
    input  logic [11:0]       beta,
    input  logic signed [6:0] error,
    input  logic              valid,
    output logic [7:0]        fine_next,
    output logic [20:0]       integral
);

    // The integrator holds the fine code in Q8.13. The error is in half TDC
    // steps, so beta (Q0.12) times the error is already Q.13, and alpha
    // (Q4.8) times the error is Q.9.
    localparam int FRACTION = 13;
    localparam logic [20:0] INTEGRATOR_MAX = '1;

    logic [20:0]        integrator;
    logic signed [6:0]  error_used;
    logic signed [19:0] proportional;
    logic signed [19:0] increment;
    logic signed [23:0] integrator_next;
    logic signed [23:0] fine_sum;
    logic signed [23:0] fine_rounded;
    logic [7:0]         fine_low;

    // Skip cycles with no new conversion
    assign error_used = valid ? error : 7'sd0;

    // Scale the error
    assign proportional = $signed({1'b0, alpha}) * error_used;
    assign increment    = $signed({1'b0, beta}) * error_used;

    // Subtract both terms, because a late feedback (positive error) must
    // lower the fine code to raise the DCO frequency
    assign integrator_next = $signed({3'b000, integrator}) - 24'(increment);
    assign fine_sum        = $signed({3'b000, integrator}) - (24'(proportional) <<< 4);

    // Round and saturate the fine code
    assign fine_rounded = (fine_sum + 24'sd4096) >>> FRACTION;
    assign fine_low     = fine_rounded[7:0];

    always_comb begin
        if (fine_rounded < 0)
            fine_next = 8'd0;
        else if (fine_rounded > 24'sd255)
            fine_next = 8'd255;
        else
            fine_next = fine_low;
    end

    assign integral = integrator;

    // Integrate with saturation
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            integrator <= {8'd128, 13'd0};
        else if (reset)
            integrator <= {preset, 13'd0};
        else if (integrator_next < 0)
            integrator <= '0;
        else if (integrator_next > $signed({3'b000, INTEGRATOR_MAX}))
            integrator <= INTEGRATOR_MAX;
        else
            integrator <= integrator_next[20:0];
    end

endmodule
