// Band search phase tracker

module eurilo_band_tracker (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               active,
    input  logic               window,
    input  logic signed [6:0]  error,
    input  logic               valid,
    output logic signed [16:0] shift,
    output logic signed [23:0] drift,
    output logic               drift_ready
);

    // Loop gain and slew limits in Q0.16 DCO periods a cycle, and the
    // nominal half TDC step used for the end-point correction
    localparam logic signed [16:0] GAIN        = 17'sd160;
    localparam logic [16:0]        SLEW_START  = 17'd65535;
    localparam logic [16:0]        SLEW_WINDOW = 17'd8192;
    localparam logic signed [15:0] HALF_STEP   = 16'sd415;

    logic               window_last;
    logic signed [6:0]  error_used;
    logic signed [6:0]  error_open;
    logic signed [23:0] sum;
    logic [16:0]        slew;
    logic [16:0]        slew_used;
    logic               saturated;
    logic               last_late;
    logic               seen_saturation;
    logic signed [16:0] linear;
    logic signed [7:0]  error_change;
    logic signed [23:0] correction;

    assign error_used = valid ? error : 7'sd0;
    assign saturated  = error_used == 7'sd33 || error_used == -7'sd33;

    // Pull the fb phase towards the reference. After a restart the PFD can
    // pair fb with the reference edge before it and read a whole reference
    // period late, so the pull starts at one DCO period a cycle and halves
    // each time the saturated error changes sign.
    assign slew_used = (window && slew > SLEW_WINDOW) ? SLEW_WINDOW : slew;
    assign linear    = -(GAIN * 17'(error_used));

    always_comb begin
        if (!active)
            shift = 17'sd0;
        else if (error_used == 7'sd33)
            shift = -$signed(slew_used);
        else if (error_used == -7'sd33)
            shift = $signed(slew_used);
        else
            shift = linear;
    end

    // The drift over the window is the phase the tracker took out plus the
    // change of the residual error between its two ends
    assign error_change = 8'(error_used) - 8'(error_open);
    assign correction   = 24'(HALF_STEP * 16'(error_change));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            window_last     <= 1'b0;
            error_open      <= '0;
            sum             <= '0;
            drift           <= '0;
            drift_ready     <= 1'b0;
            slew            <= SLEW_START;
            last_late       <= 1'b0;
            seen_saturation <= 1'b0;
        end else begin
            window_last <= window && active;
            drift_ready <= 1'b0;

            // Narrow the slew on each reversal, restart it for every step
            if (!active) begin
                slew            <= SLEW_START;
                seen_saturation <= 1'b0;
            end else if (saturated) begin
                seen_saturation <= 1'b1;
                last_late       <= error_used > 0;
                if (seen_saturation && last_late != (error_used > 0) && slew > SLEW_WINDOW)
                    slew <= slew >> 1;
            end

            if (window && active && !window_last) begin
                error_open <= error_used;
                sum        <= 24'(-shift);
            end else if (window && active) begin
                sum <= sum - 24'(shift);
            end else if (window_last) begin
                drift       <= sum + correction;
                drift_ready <= 1'b1;
            end
        end
    end

endmodule
