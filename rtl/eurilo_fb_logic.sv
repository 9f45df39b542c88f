// Loop logic in the fb domain

module eurilo_fb_logic (
    input  logic               clk,
    input  logic               ref_clk,
    input  logic               rst_n,
    input  logic               done,
    input  logic               sign,
    input  logic [15:0]        q,
    input  logic [4:0]         nint,
    input  logic [15:0]        nfrac,
    input  logic [15:0]        reset_word,
    input  logic [11:0]        alpha,
    input  logic [11:0]        beta,
    input  logic [10:0]        lock_scale,
    input  logic [6:0]         dither_amplitude,
    input  logic [15:0]        calibration_step,
    input  logic [15:0]        fine_gain,
    input  logic               calibration_enable,
    input  logic               track_enable,
    input  logic               dither_enable,
    input  logic               fresh,
    input  logic               hold,
    input  logic               track,
    input  logic               window,
    input  logic               acquire,
    input  logic               calibrate,
    input  logic               detect,
    input  logic               lock,
    output logic [3:0]         p,
    output logic [6:0]         code,
    output logic [7:0]         fine,
    output logic signed [23:0] drift,
    output logic               drift_ready,
    output logic               settled,
    output logic               stall,
    output logic               quiet,
    output logic               saturation_alarm,
    output logic               rail_alarm,
    output logic               calibration_done,
    output logic               calibration_failed,
    output logic               calibration_shifted,
    output logic [15:0]        gain,
    output logic [11:0]        alpha_used,
    output logic [11:0]        beta_used,
    output logic               edge_toggle,
    output logic signed [6:0]  tdc_error,
    output logic               tdc_valid
);

    logic [15:0]        residue;
    logic [4:0]         nint_delay1;
    logic [4:0]         nint_used;
    logic [15:0]        nfrac_used;
    logic signed [16:0] shift;
    logic signed [11:0] dither;
    logic signed [6:0]  error;
    logic               valid;
    logic [7:0]         fine_next;
    logic [20:0]        integral;
    logic [11:0]        scale;
    logic [11:0]        factor;
    logic               narrow;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [22:0]        lock_product;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [6:0]         wide_hold;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [23:0]        alpha_product;
    logic [23:0]        beta_product;
    /* verilator lint_on UNUSEDSIGNAL */

    // NINT reaches the modulator one fb edge after NFRAC, because the carry
    // made from a fraction sets the ratio one period later. A commit of
    // 29.99 to 30.01 then never adds the new base to an old carry.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            nint_delay1 <= 5'd29;
            nint_used   <= 5'd29;
        end else begin
            nint_delay1 <= nint;
            nint_used   <= nint_delay1;
        end
    end

    eurilo_modulator modulator (
        .clk     (clk),
        .rst_n   (rst_n),
        .reset   (1'b0),
        .nint    (nint_used),
        .nfrac   (nfrac_used),
        .shift   (shift),
        .p       (p),
        .residue (residue)
    );

    eurilo_dither dither_source (
        .clk       (clk),
        .rst_n     (rst_n),
        .enable    (dither_enable),
        .amplitude (dither_amplitude),
        .dither    (dither)
    );

    eurilo_dtc_path dtc_path (
        .clk     (clk),
        .ref_clk (ref_clk),
        .rst_n   (rst_n),
        .reset   (1'b0),
        .gain    (gain),
        .residue (residue),
        .dither  (dither),
        .code    (code)
    );

    eurilo_tdc_capture tdc_capture (
        .clk   (clk),
        .rst_n (rst_n),
        .reset (1'b0),
        .done  (done),
        .sign  (sign),
        .q     (q),
        .error (error),
        .valid (valid)
    );

    eurilo_band_tracker band_tracker (
        .clk         (clk),
        .rst_n       (rst_n),
        .active      (track),
        .window      (window),
        .error       (error),
        .valid       (valid),
        .shift       (shift),
        .drift       (drift),
        .drift_ready (drift_ready)
    );

    // Scale alpha and beta by the calibration (Q2.10), and in lock also by
    // the lock scale (Q1.10). Large errors during acquisition see the TDC's
    // nominal gain of one code a step, but in lock the error stays within a
    // step, where the gain is about three times higher (model/lock_gain.py).
    // A conversion of 4 steps or more in lock (32 ps at tt, against about
    // one step in lock) is a disturbance such as a supply step: the filter
    // then runs at the acquisition words for the next 64 conversions, so it
    // is corrected at the acquisition bandwidth rather than drop lock.
    localparam logic [6:0] WIDE_CONVERSIONS = 7'd64;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            wide_hold <= '0;
        else if (!lock)
            wide_hold <= '0;
        else if (valid && (error > 7'sd7 || error < -7'sd7))
            wide_hold <= WIDE_CONVERSIONS;
        else if (valid && wide_hold != '0)
            wide_hold <= wide_hold - 1'b1;
    end

    assign narrow        = lock && wide_hold == '0;
    assign lock_product  = 23'(scale) * 23'(lock_scale);
    assign factor        = !narrow ? scale : lock_product[22:22] != 1'b0 ? 12'd4095 : lock_product[21:10];
    assign alpha_product = 24'(alpha) * 24'(factor);
    assign beta_product  = 24'(beta) * 24'(factor);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            alpha_used <= 12'd577;
            beta_used  <= 12'd234;
        end else begin
            alpha_used <= alpha_product[23:22] != 2'b00 ? 12'd4095 : alpha_product[21:10];
            beta_used  <= beta_product[23:22] != 2'b00 ? 12'd4095 : beta_product[21:10];
        end
    end

    eurilo_loop_filter loop_filter (
        .clk       (clk),
        .rst_n     (rst_n),
        .reset     (hold),
        .preset    (8'd128),
        .alpha     (alpha_used),
        .beta      (beta_used),
        .error     (error),
        .valid     (valid),
        .fine_next (fine_next),
        .integral  (integral)
    );

    // Hold the fine code at mid-scale until acquisition
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            fine <= 8'd128;
        else if (hold)
            fine <= 8'd128;
        else
            fine <= fine_next;
    end

    eurilo_code_monitor code_monitor (
        .clk              (clk),
        .rst_n            (rst_n),
        .acquire          (acquire),
        .detect           (detect),
        .error            (error),
        .valid            (valid),
        .fine             (fine),
        .settled          (settled),
        .stall            (stall),
        .quiet            (quiet),
        .saturation_alarm (saturation_alarm),
        .rail_alarm       (rail_alarm)
    );

    eurilo_calibration calibration (
        .clk          (clk),
        .rst_n        (rst_n),
        .hold         (hold),
        .calibrate    (calibrate),
        .lock         (lock),
        .fresh        (fresh),
        .enable       (calibration_enable),
        .track_enable (track_enable),
        .reset_word   (reset_word),
        .step         (calibration_step),
        .fine_gain    (fine_gain),
        .nint         (nint),
        .nfrac        (nfrac),
        .error        (error),
        .valid        (valid),
        .residue      (residue),
        .fine         (fine),
        .integral     (integral),
        .gain         (gain),
        .nfrac_used   (nfrac_used),
        .scale        (scale),
        .done         (calibration_done),
        .failed       (calibration_failed),
        .shifted      (calibration_shifted)
    );

    assign tdc_error = error;
    assign tdc_valid = valid;

    // Toggle on every edge for the watchdog in the reference domain
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            edge_toggle <= 1'b0;
        else
            edge_toggle <= ~edge_toggle;
    end

endmodule
