// Eurilo loop logic

module eurilo_logic (
    input  logic        ref_clk,
    input  logic        fb,
    input  logic        mon_clk,
    input  logic        rst_n,
    input  logic        done,
    input  logic        sign,
    input  logic [15:0] q,
    input  logic        reg_write,
    input  logic [4:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    output logic        bias_en,
    output logic        prescaler_en,
    output logic        sync,
    output logic [3:0]  p,
    output logic [6:0]  code,
    output logic [7:0]  fine,
    output logic [4:0]  coarse,
    output logic        locked
);

    localparam int SETTINGS_WIDTH  = 115;
    localparam int READBACK_WIDTH  = 48;

    // Settings as they leave the reset: LOCKSCALE, fresh flag, enables,
    // FINEGAIN, CALSTEP, DITHER, BETA, ALPHA, DTCGAIN, NFRAC, NINT. The
    // settings register takes the registers' values at the first commit.
    localparam logic [SETTINGS_WIDTH-1:0] SETTINGS_RESET =
        {11'd343, 1'b0, 3'b111, 16'd5884, 16'h0100, 7'd24, 12'd179, 12'd443, 16'h3E00, 16'h8000, 5'd29};
    localparam logic [READBACK_WIDTH-1:0] READBACK_RESET = {8'd128, 16'h3E00, 12'd443, 12'd179};

    logic ref_rst_n;
    logic fb_rst_n;

    // Register settings, reference domain
    logic        enable;
    logic        restart;
    logic        calibration_enable;
    logic        track_enable;
    logic        dither_enable;
    logic [4:0]  nint;
    logic [15:0] nfrac;
    logic [15:0] reset_word;
    logic [11:0] alpha;
    logic [11:0] beta;
    logic [6:0]  dither_amplitude;
    logic [15:0] calibration_step;
    logic [15:0] fine_gain;
    logic [15:0] power_wait;
    logic [7:0]  settle_wait;
    logic [10:0] lock_scale;
    logic        commit;

    // Settings commit
    logic                      fresh_commit;
    logic                      commit_pending;
    logic                      fresh_pending;
    logic                      settings_busy;
    logic                      settings_load;
    logic [SETTINGS_WIDTH-1:0] settings_source;
    logic [SETTINGS_WIDTH-1:0] settings;
    logic                      settings_strobe;

    // Sequencer levels to the fb domain, raw and synchronized
    logic hold;
    logic track;
    logic window;
    logic acquire;
    logic calibrate;
    logic detect;
    logic lock;
    logic fb_hold;
    logic fb_track;
    logic fb_window;
    logic fb_acquire;
    logic fb_calibrate;
    logic fb_detect;
    logic fb_lock;

    // fb domain results, raw and synchronized
    logic               settled;
    logic               stall;
    logic               rail_stall_fast;
    logic               rail_stall_slow;
    logic               quiet;
    logic               saturation_alarm;
    logic               rail_alarm;
    logic               calibration_done;
    logic               calibration_failed;
    logic               calibration_shifted;
    logic               edge_toggle;
    logic               ref_settled;
    logic               ref_stall;
    logic               ref_rail_stall_fast;
    logic               ref_rail_stall_slow;
    logic               ref_quiet;
    logic               ref_saturation_alarm;
    logic               ref_rail_alarm;
    logic               ref_calibration_done;
    logic               ref_calibration_failed;
    logic               ref_calibration_shifted;
    logic               ref_edge_toggle;
    logic               drift_negative;
    logic [23:0]        drift_size;
    logic               drift_ready;
    logic [24:0]        ref_drift;
    logic               drift_strobe;
    logic [15:0]        gain;
    logic [11:0]        alpha_used;
    logic [11:0]        beta_used;
    /* verilator lint_off UNUSEDSIGNAL */
    logic               drift_busy;
    logic               readback_busy;
    logic               readback_strobe;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [READBACK_WIDTH-1:0] readback;

    // Monitor
    logic               monitor_start;
    logic               monitor_busy;
    logic               monitor_done;
    logic               monitor_error;
    logic               monitor_tdc_missing;
    logic [15:0]        monitor_count;
    logic signed [15:0] tdc_mean;
    logic [15:0]        tdc_rms;
    logic signed [6:0]  tdc_error;
    logic               tdc_valid;

    // Status
    logic [3:0]  status_state;
    logic [1:0]  tries;
    logic [1:0]  loss;
    logic        acquisition_failed;
    logic [15:0] status;

    eurilo_reset_sync ref_reset (
        .clk     (ref_clk),
        .rst_n   (rst_n),
        .reset_n (ref_rst_n)
    );

    eurilo_reset_sync fb_reset (
        .clk     (fb),
        .rst_n   (rst_n),
        .reset_n (fb_rst_n)
    );

    eurilo_registers registers (
        .clk                (ref_clk),
        .rst_n              (ref_rst_n),
        .write              (reg_write),
        .address            (reg_addr),
        .write_data         (reg_wdata),
        .read_data          (reg_rdata),
        .status             (status),
        .coarse             (coarse),
        .fine               (readback[47:40]),
        .gain               (readback[39:24]),
        .alpha_used         (readback[23:12]),
        .beta_used          (readback[11:0]),
        .commit_pending     (commit_pending || settings_busy),
        .monitor_status     ({monitor_tdc_missing, monitor_error, monitor_done, monitor_busy}),
        .monitor_count      (monitor_count),
        .tdc_mean           (tdc_mean),
        .tdc_rms            (tdc_rms),
        .enable             (enable),
        .restart            (restart),
        .calibration_enable (calibration_enable),
        .track_enable       (track_enable),
        .dither_enable      (dither_enable),
        .nint               (nint),
        .nfrac              (nfrac),
        .reset_word         (reset_word),
        .alpha              (alpha),
        .beta               (beta),
        .dither_amplitude   (dither_amplitude),
        .calibration_step   (calibration_step),
        .fine_gain          (fine_gain),
        .power_wait         (power_wait),
        .settle_wait        (settle_wait),
        .lock_scale         (lock_scale),
        .commit             (commit),
        .monitor_start      (monitor_start)
    );

    // Queue a commit until the handshake is free, then send every setting
    // at once so NINT and NFRAC land on the same fb edge
    assign settings_load   = commit_pending && !settings_busy;
    assign settings_source = {lock_scale, fresh_pending, dither_enable, track_enable, calibration_enable, fine_gain,
                              calibration_step, dither_amplitude, beta, alpha, reset_word, nfrac, nint};

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            commit_pending <= 1'b0;
            fresh_pending  <= 1'b0;
        end else if (commit || fresh_commit) begin
            commit_pending <= 1'b1;
            fresh_pending  <= fresh_pending || fresh_commit;
        end else if (settings_load) begin
            commit_pending <= 1'b0;
            fresh_pending  <= 1'b0;
        end
    end

    eurilo_handshake #(
        .WIDTH       (SETTINGS_WIDTH),
        .RESET_VALUE (SETTINGS_RESET)
    ) settings_crossing (
        .source_clk   (ref_clk),
        .source_rst_n (ref_rst_n),
        .load         (settings_load),
        .source_word  (settings_source),
        .busy         (settings_busy),
        .dest_clk     (fb),
        .dest_rst_n   (fb_rst_n),
        .dest_word    (settings),
        .dest_strobe  (settings_strobe)
    );

    eurilo_sequencer sequencer (
        .clk                (ref_clk),
        .rst_n              (ref_rst_n),
        .enable             (enable),
        .restart            (restart),
        .power_wait         (power_wait),
        .settle_wait        (settle_wait),
        .commit_busy        (commit_pending || settings_busy),
        .drift_negative     (ref_drift[24]),
        .drift_size         (ref_drift[23:0]),
        .drift_strobe       (drift_strobe),
        .settled            (ref_settled),
        .stall              (ref_stall),
        .rail_stall_fast    (ref_rail_stall_fast),
        .rail_stall_slow    (ref_rail_stall_slow),
        .quiet              (ref_quiet),
        .saturation_alarm   (ref_saturation_alarm),
        .rail_alarm         (ref_rail_alarm),
        .calibration_done   (ref_calibration_done),
        .edge_toggle        (ref_edge_toggle),
        .bias_en            (bias_en),
        .sync               (sync),
        .coarse             (coarse),
        .locked             (locked),
        .hold               (hold),
        .track              (track),
        .window             (window),
        .acquire            (acquire),
        .calibrate          (calibrate),
        .detect             (detect),
        .lock               (lock),
        .fresh_commit       (fresh_commit),
        .status_state       (status_state),
        .tries              (tries),
        .loss               (loss),
        .acquisition_failed (acquisition_failed)
    );

    eurilo_monitor monitor (
        .ref_clk      (ref_clk),
        .ref_rst_n    (ref_rst_n),
        .rst_n        (rst_n),
        .mon_clk      (mon_clk),
        .fb           (fb),
        .start        (monitor_start),
        .tdc_error    (tdc_error),
        .tdc_valid    (tdc_valid),
        .prescaler_en (prescaler_en),
        .busy         (monitor_busy),
        .done         (monitor_done),
        .error        (monitor_error),
        .tdc_missing  (monitor_tdc_missing),
        .count        (monitor_count),
        .tdc_mean     (tdc_mean),
        .tdc_rms      (tdc_rms)
    );

    assign status = {1'b0, monitor_error, monitor_done, commit_pending || settings_busy, tries, loss, ref_calibration_shifted,
                     acquisition_failed, ref_calibration_failed, locked, status_state};

    // Levels into the fb domain
    eurilo_sync_bit #(.RESET_VALUE (1'b1)) hold_sync (.clk (fb), .rst_n (fb_rst_n), .d (hold), .q (fb_hold));
    eurilo_sync_bit track_sync     (.clk (fb), .rst_n (fb_rst_n), .d (track),     .q (fb_track));
    eurilo_sync_bit window_sync    (.clk (fb), .rst_n (fb_rst_n), .d (window),    .q (fb_window));
    eurilo_sync_bit acquire_sync   (.clk (fb), .rst_n (fb_rst_n), .d (acquire),   .q (fb_acquire));
    eurilo_sync_bit calibrate_sync (.clk (fb), .rst_n (fb_rst_n), .d (calibrate), .q (fb_calibrate));
    eurilo_sync_bit detect_sync    (.clk (fb), .rst_n (fb_rst_n), .d (detect),    .q (fb_detect));
    eurilo_sync_bit lock_sync      (.clk (fb), .rst_n (fb_rst_n), .d (lock),      .q (fb_lock));

    eurilo_fb_logic fb_logic (
        .clk                 (fb),
        .ref_clk             (ref_clk),
        .rst_n               (fb_rst_n),
        .done                (done),
        .sign                (sign),
        .q                   (q),
        .nint                (settings[4:0]),
        .nfrac               (settings[20:5]),
        .reset_word          (settings[36:21]),
        .alpha               (settings[48:37]),
        .beta                (settings[60:49]),
        .lock_scale          (settings[114:104]),
        .dither_amplitude    (settings[67:61]),
        .calibration_step    (settings[83:68]),
        .fine_gain           (settings[99:84]),
        .calibration_enable  (settings[100]),
        .track_enable        (settings[101]),
        .dither_enable       (settings[102]),
        .fresh               (settings_strobe && settings[103]),
        .hold                (fb_hold),
        .track               (fb_track),
        .window              (fb_window),
        .acquire             (fb_acquire),
        .calibrate           (fb_calibrate),
        .detect              (fb_detect),
        .lock                (fb_lock),
        .p                   (p),
        .code                (code),
        .fine                (fine),
        .drift_negative      (drift_negative),
        .drift_size          (drift_size),
        .drift_ready         (drift_ready),
        .settled             (settled),
        .stall               (stall),
        .rail_stall_fast     (rail_stall_fast),
        .rail_stall_slow     (rail_stall_slow),
        .quiet               (quiet),
        .saturation_alarm    (saturation_alarm),
        .rail_alarm          (rail_alarm),
        .calibration_done    (calibration_done),
        .calibration_failed  (calibration_failed),
        .calibration_shifted (calibration_shifted),
        .gain                (gain),
        .alpha_used          (alpha_used),
        .beta_used           (beta_used),
        .edge_toggle         (edge_toggle),
        .tdc_error           (tdc_error),
        .tdc_valid           (tdc_valid)
    );

    // Results into the reference domain
    eurilo_sync_bit settled_sync    (.clk (ref_clk), .rst_n (ref_rst_n), .d (settled),             .q (ref_settled));
    eurilo_sync_bit stall_sync      (.clk (ref_clk), .rst_n (ref_rst_n), .d (stall),               .q (ref_stall));
    eurilo_sync_bit fast_sync       (.clk (ref_clk), .rst_n (ref_rst_n), .d (rail_stall_fast),     .q (ref_rail_stall_fast));
    eurilo_sync_bit slow_sync       (.clk (ref_clk), .rst_n (ref_rst_n), .d (rail_stall_slow),     .q (ref_rail_stall_slow));
    eurilo_sync_bit quiet_sync      (.clk (ref_clk), .rst_n (ref_rst_n), .d (quiet),               .q (ref_quiet));
    eurilo_sync_bit saturation_sync (.clk (ref_clk), .rst_n (ref_rst_n), .d (saturation_alarm),    .q (ref_saturation_alarm));
    eurilo_sync_bit rail_sync       (.clk (ref_clk), .rst_n (ref_rst_n), .d (rail_alarm),          .q (ref_rail_alarm));
    eurilo_sync_bit done_sync       (.clk (ref_clk), .rst_n (ref_rst_n), .d (calibration_done),    .q (ref_calibration_done));
    eurilo_sync_bit failed_sync     (.clk (ref_clk), .rst_n (ref_rst_n), .d (calibration_failed),  .q (ref_calibration_failed));
    eurilo_sync_bit shifted_sync    (.clk (ref_clk), .rst_n (ref_rst_n), .d (calibration_shifted), .q (ref_calibration_shifted));
    eurilo_sync_bit edge_sync       (.clk (ref_clk), .rst_n (ref_rst_n), .d (edge_toggle),         .q (ref_edge_toggle));

    eurilo_handshake #(
        .WIDTH (25)
    ) drift_crossing (
        .source_clk   (fb),
        .source_rst_n (fb_rst_n),
        .load         (drift_ready),
        .source_word  ({drift_negative, drift_size}),
        .busy         (drift_busy),
        .dest_clk     (ref_clk),
        .dest_rst_n   (ref_rst_n),
        .dest_word    (ref_drift),
        .dest_strobe  (drift_strobe)
    );

    // FINE, the gain word and the scaled coefficients, refreshed whenever
    // the handshake is free, so a read never mixes two samples
    eurilo_handshake #(
        .WIDTH       (READBACK_WIDTH),
        .RESET_VALUE (READBACK_RESET)
    ) readback_crossing (
        .source_clk   (fb),
        .source_rst_n (fb_rst_n),
        .load         (1'b1),
        .source_word  ({fine, gain, alpha_used, beta_used}),
        .busy         (readback_busy),
        .dest_clk     (ref_clk),
        .dest_rst_n   (ref_rst_n),
        .dest_word    (readback),
        .dest_strobe  (readback_strobe)
    );

endmodule
