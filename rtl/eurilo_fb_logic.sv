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
    output logic               drift_negative,
    output logic [23:0]        drift_size,
    output logic               drift_ready,
    output logic               settled,
    output logic               stall,
    output logic               rail_stall_fast,
    output logic               rail_stall_slow,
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
    logic [15:0]        residue_next;
    logic [4:0]         nint_delay1;
    logic [4:0]         nint_used;
    logic [15:0]        nfrac_used;
    logic signed [16:0] shift;
    logic signed [11:0] dither;
    logic signed [6:0]  error;
    logic signed [6:0]  error_copy;
    logic               valid;
    logic               saturated;
    logic [3:0]         low_plus;
    logic [3:0]         low_minus;
    logic [3:0]         high_plus;
    logic [3:0]         high_minus;
    logic               positive;
    logic               high_negative;
    logic               high_negative_n;
    logic [3:0]         low_plus_copy;
    logic [3:0]         low_minus_copy;
    logic [3:0]         high_up_copy;
    logic [3:0]         high_down_copy;
    logic               positive_n;
    logic [7:0]         fine_next;
    logic [20:0]        integral;
    logic [11:0]        scale;
    logic               narrow;
    logic [6:0]         wide_hold;
    logic [3:0][14:0]   alpha_odd;
    logic [1:0][15:0]   alpha_negative;
    logic [3:0][14:0]   beta_odd;
    logic [1:0][15:0]   beta_negative;

    // The fb domain is pipelined so that every path has a whole fb cycle,
    // except the TDC decode, which has the window from done to the next fb
    // edge. A conversion made at fb edge n is registered at edge n + 1, the
    // fine code moves at edge n + 2, and the loop latency is two cycles.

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
        .clk          (clk),
        .rst_n        (rst_n),
        .reset        (1'b0),
        .nint         (nint_used),
        .nfrac        (nfrac_used),
        .shift        (shift),
        .p            (p),
        .residue      (residue),
        .residue_next (residue_next)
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
        .residue (residue_next),
        .dither  (dither),
        .code    (code)
    );

    eurilo_tdc_capture tdc_capture (
        .clk          (clk),
        .rst_n        (rst_n),
        .reset        (1'b0),
        .done         (done),
        .sign         (sign),
        .q            (q),
        .error        (error),
        .error_copy   (error_copy),
        .valid        (valid),
        .saturated    (saturated),
        .low_plus     (low_plus),
        .low_minus    (low_minus),
        .high_plus    (high_plus),
        .high_minus   (high_minus),
        .positive        (positive),
        .high_negative   (high_negative),
        .low_plus_copy   (low_plus_copy),
        .low_minus_copy  (low_minus_copy),
        .high_up_copy    (high_up_copy),
        .high_down_copy  (high_down_copy),
        .positive_n      (positive_n),
        .high_negative_n (high_negative_n)
    );

    eurilo_band_tracker band_tracker (
        .clk            (clk),
        .rst_n          (rst_n),
        .active         (track),
        .window         (window),
        .error          (error),
        .error_copy     (error_copy),
        .saturated      (saturated),
        .shift          (shift),
        .drift_negative (drift_negative),
        .drift_size     (drift_size),
        .drift_ready    (drift_ready)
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

    assign narrow = lock && wide_hold == '0;

    eurilo_gains #(
        .ALPHA_RESET (12'd443),
        .BETA_RESET  (12'd179)
    ) gains (
        .clk            (clk),
        .rst_n          (rst_n),
        .alpha          (alpha),
        .beta           (beta),
        .scale          (scale),
        .lock_scale     (lock_scale),
        .narrow         (narrow),
        .alpha_used     (alpha_used),
        .beta_used      (beta_used),
        .alpha_odd      (alpha_odd),
        .alpha_negative (alpha_negative),
        .beta_odd       (beta_odd),
        .beta_negative  (beta_negative)
    );

    eurilo_fine_filter loop_filter (
        .clk            (clk),
        .rst_n          (rst_n),
        .reset          (hold),
        .preset         (8'd128),
        .alpha_odd      (alpha_odd),
        .alpha_negative (alpha_negative),
        .beta_odd       (beta_odd),
        .beta_negative  (beta_negative),
        .low_plus       (low_plus),
        .low_minus      (low_minus),
        .high_plus      (high_plus),
        .high_minus     (high_minus),
        .positive        (positive),
        .high_negative   (high_negative),
        .low_plus_copy   (low_plus_copy),
        .low_minus_copy  (low_minus_copy),
        .high_up_copy    (high_up_copy),
        .high_down_copy  (high_down_copy),
        .positive_n      (positive_n),
        .high_negative_n (high_negative_n),
        .fine_next      (fine_next),
        .integral       (integral)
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
        .saturated        (saturated),
        .fine             (fine),
        .settled          (settled),
        .stall            (stall),
        .rail_stall_fast  (rail_stall_fast),
        .rail_stall_slow  (rail_stall_slow),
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
        .saturated    (saturated),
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
